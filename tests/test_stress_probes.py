# ------------------------------------------------------------------------------
# test_stress_probes.py    gate-voltage probes on a known circuit
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vanlin.stress_probes import main

KIT       = Path("ihp-sg13g2") / "libs.tech" / "ngspice"
TOLERANCE = 3e-3
VDD       = 3.3

# XMB's netlist drain sits at ground, below its source, so the model
# interchanges the two. XMC is a diode only through the nets of the level above.
CIRCUIT = """\
.subckt vanlin ga gb da sb dc vdd vss
XMA   da  ga  vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMB   vss gb  sb  vss sg13_hv_nmos w=1u l=0.45u ng=1
Xload dc  dc  vdd load
.ends

.subckt load d g s
XMC   d   g   s   s   sg13_hv_pmos w=1u l=0.45u ng=1
.ends
"""

# The kit's PSP model is an OSDI library, which ngspice loads from the
# .spiceinit of the folder it runs in.
SPICEINIT = """\
set num_threads=1
osdi {kit}/osdi/psp103.osdi
"""

BENCH = """\
stress probes on a known circuit
.lib {kit}/models/cornerMOShv.lib mos_tt
.include circuit.sp
.include save.inc

VGA  ga   0  {ga}
VGB  gb   0  {gb}
VDA  da   0  {da}
VSB  sb   0  {sb}
VDC  dc   0  {dc}
VDD  vdd  0  {vdd}
Xdut ga gb da sb dc vdd 0 vanlin

.control
set num_threads=1
tran 1n 10n
.endc

.include gates.inc
.end
"""


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT / "models" / "cornerMOShv.lib").is_file():
        pytest.fail("PDK_ROOT does not hold the SG13G2 models, so the probes can't be simulated")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the probes can't be simulated")
    return Path(root) / KIT


def simulate(tmp_path, voltages, circuit=CIRCUIT):
    """Probes typed out from CIRCUIT, run on a bench holding circuit."""
    path = kit()

    # probe files
    (tmp_path / "probed.sp").write_text(CIRCUIT)
    argv = ["stress_probes", str(tmp_path / "save.inc"), str(tmp_path / "gates.inc"),
            str(tmp_path / "probed.sp")]
    assert main(argv) == 0

    # bench
    (tmp_path / "circuit.sp").write_text(circuit)
    (tmp_path / ".spiceinit").write_text(SPICEINIT.format(kit=path))
    (tmp_path / "bench.sp").write_text(BENCH.format(kit=path, vdd=VDD, **voltages))
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, timeout=60,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return done.returncode, done.stdout


def figures(output):
    values = {name: float(value)
              for name, value in re.findall(r"^(\w+)_v = (\S+)$", output, re.M)}
    worst = dict(re.findall(r"^largest \|(Vg[sd])\| \S+ V at (\w+)$", output, re.M))
    return values, worst


# ------------------------------------------------------------------------------
# Known gate voltages
# ------------------------------------------------------------------------------

def expected(v):
    """|Vgs| and |Vgd| at the netlist's terminals, set by the sources."""
    return {
        "vgs_xma":       abs(v["ga"]),
        "vgd_xma":       abs(v["ga"] - v["da"]),
        "vgs_xmb":       abs(v["gb"] - v["sb"]),
        "vgd_xmb":       abs(v["gb"]),
        "vgs_xload_xmc": abs(VDD - v["dc"]),
        "vgd_xload_xmc": 0.0,
    }


@pytest.mark.parametrize("voltages, worst_vgs, worst_vgd", [
    (dict(ga=3.0, gb=1.6, da=0.5, sb=0.4, dc=2.0), "xma",       "xma"),
    (dict(ga=1.0, gb=3.0, da=0.5, sb=0.4, dc=2.0), "xmb",       "xmb"),
    (dict(ga=1.0, gb=1.6, da=0.5, sb=0.4, dc=0.3), "xload_xmc", "xmb"),
], ids=["xma_high", "xmb_high", "xmc_high"])
def test_gate_voltages_and_worst_device(tmp_path, voltages, worst_vgs, worst_vgd):
    status, output = simulate(tmp_path, voltages)
    assert status == 0, output
    values, worst = figures(output)

    # every device
    for name, value in expected(voltages).items():
        assert values[name] == pytest.approx(value, abs=TOLERANCE), name

    # largest of all
    largest_vgs = max(v for k, v in expected(voltages).items() if k.startswith("vgs"))
    largest_vgd = max(v for k, v in expected(voltages).items() if k.startswith("vgd"))
    assert values["vgs_worst"] == pytest.approx(largest_vgs, abs=TOLERANCE)
    assert values["vgd_worst"] == pytest.approx(largest_vgd, abs=TOLERANCE)
    assert values["gate_worst"] == pytest.approx(max(largest_vgs, largest_vgd), abs=TOLERANCE)
    assert worst == {"Vgs": worst_vgs, "Vgd": worst_vgd}


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, label", [
    ("XMB   vss", "XMZ   vss", "xmb"),
    ("vss vss sg13_hv_nmos", "vss vss sg13_hv_pmos", "xma"),
], ids=["renamed", "wrong_model"])
def test_absent_device_stops_the_run(tmp_path, old, new, label):
    status, output = simulate(tmp_path, dict(ga=1.0, gb=1.6, da=0.5, sb=0.4, dc=2.0),
                              circuit=CIRCUIT.replace(old, new))
    assert status != 0
    assert f"Error: no gate voltages of {label}" in output
    assert "vgs_worst_v" not in output


@pytest.mark.parametrize("netlist, message", [
    (CIRCUIT.replace("subckt vanlin", "subckt core"), "no subcircuit vanlin"),
    (".subckt vanlin a vss\nR1 a vss 1k\nXwire a vss cparasitic c=20f\n.ends\n",
     "no transistor found"),
], ids=["no_top", "no_transistor"])
def test_unusable_netlist_fails(tmp_path, capsys, netlist, message):
    (tmp_path / "netlist.sp").write_text(netlist)
    argv = ["stress_probes", str(tmp_path / "save.inc"), str(tmp_path / "gates.inc"),
            str(tmp_path / "netlist.sp")]
    assert main(argv) != 0
    assert message in capsys.readouterr().err
    assert not (tmp_path / "gates.inc").exists()
