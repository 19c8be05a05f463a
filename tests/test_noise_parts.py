# ------------------------------------------------------------------------------
# test_noise_parts.py    noise grouping on made-up parts
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vanlin.noise_parts import (NoiseError, analyse, corner_hz, group_of, path_of,
                                read_raw, resistor_names)

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = [1e3, 1e6, 20e6]

# Known parts: generator densities (V/rtHz at each frequency) and integrals
# (Vrms). PSP names two generators "flicker", and the second carries it here.
PARTS = {
    "n.xdut.xcore.xota.xm1.nsg13_hv_pmos": [
        ("flicker", [30e-9, 0.3e-9, 0.1e-9], 3e-6),
        ("idid",    [0.4e-9, 0.4e-9, 0.4e-9], 4e-6),
    ],
    "n.xdut.xcore.xota.xmsfp.nsg13_hv_nmos": [
        ("flicker", [0.0, 0.0, 0.0], 0.0),
        ("flicker", [120e-9, 1.2e-9, 0.3e-9], 12e-6),
        ("idid",    [0.5e-9, 0.5e-9, 0.5e-9], 5e-6),
    ],
    "rsp": [
        ("1overf",  [0.0, 0.0, 0.0], 0.0),
        ("thermal", [0.6e-9, 0.6e-9, 0.6e-9], 6e-6),
    ],
    "n.xdut.xbias.xr1.nr1": [
        ("body 1/f noise",     [0.0, 0.0, 0.0], 0.0),
        ("body thermal noise", [0.2e-9, 0.2e-9, 0.2e-9], 2e-6),
    ],
}


# ------------------------------------------------------------------------------
# Made-up raw files
# ------------------------------------------------------------------------------

def raw_text(plot, names, rows):
    lines = ["Title: made-up parts", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def write_parts(folder, parts=PARTS, spectrum_scale=1.0):
    """Density and total files as the bench writes them."""
    names, columns = ["frequency"], [FREQUENCY]
    total_names, totals = [], []
    spectrum, power = np.zeros(len(FREQUENCY)), 0.0
    for device, sources in parts.items():
        device_density = np.sqrt(sum(np.square(d) for _, d, _ in sources))
        names.append("onoise_" + device)
        columns.append(device_density)
        total_names.append("v(onoise_total_" + device + ")")
        totals.append(np.sqrt(sum(t * t for _, _, t in sources)))
        for source, density, total in sources:
            names.append(f"onoise_{device}_{source}")
            columns.append(density)
            total_names.append(f"v(onoise_total_{device}_{source})")
            totals.append(total)
            spectrum += np.square(density)
            power += total * total
    names.append("onoise_spectrum")
    columns.append(spectrum_scale * np.sqrt(spectrum))
    total_names.append("v(onoise_total)")
    totals.append(np.sqrt(power))

    # ngspice writes one generator of the total plot first, as its scale
    total_names.insert(0, total_names.pop(2))
    totals.insert(0, totals.pop(2))

    rows = np.array(columns, dtype=float).T
    (folder / "noise_parts_density.raw").write_text(
        raw_text("Noise Spectral Density Curves", names, rows))
    (folder / "noise_parts_total.raw").write_text(
        raw_text("Integrated Noise", total_names, [totals]))


def figures(folder):
    rows, whole = analyse(read_raw(folder / "noise_parts_density.raw"),
                          read_raw(folder / "noise_parts_total.raw"))
    return {row["group"]: row for row in rows}, whole


# ------------------------------------------------------------------------------
# Grouping and sums
# ------------------------------------------------------------------------------

def test_groups_sum_in_power(tmp_path):
    write_parts(tmp_path)
    groups, whole = figures(tmp_path)

    assert groups["pair"]["uv"] == pytest.approx(5.0, rel=1e-6)
    assert groups["fixedsink"]["uv"] == pytest.approx(13.0, rel=1e-6)
    assert groups["resistors"]["uv"] == pytest.approx(6.0, rel=1e-6)
    assert groups["bias"]["uv"] == pytest.approx(2.0, rel=1e-6)
    assert groups["cmfbsink"]["uv"] == 0.0

    assert whole["parts_uv"] == pytest.approx(np.sqrt(234.0), rel=1e-6)
    assert whole["onoise_uv"] == pytest.approx(np.sqrt(234.0), rel=1e-6)
    assert groups["fixedsink"]["share_pct"] == pytest.approx(100 * 169 / 234, rel=1e-6)
    assert sum(row["share_pct"] for row in groups.values()) == pytest.approx(100.0)


def test_thermal_and_flicker_parts(tmp_path):
    write_parts(tmp_path)
    groups, whole = figures(tmp_path)

    assert groups["pair"]["flicker_uv"] == pytest.approx(3.0, rel=1e-6)
    assert groups["pair"]["thermal_uv"] == pytest.approx(4.0, rel=1e-6)
    assert groups["fixedsink"]["flicker_uv"] == pytest.approx(12.0, rel=1e-6)
    assert whole["flicker_uv"] == pytest.approx(np.sqrt(153.0), rel=1e-6)
    assert whole["thermal_uv"] == pytest.approx(9.0, rel=1e-6)

    # 1 MHz densities, nV/rtHz
    assert groups["pair"]["nv"] == pytest.approx(0.5, rel=1e-6)
    assert groups["fixedsink"]["nv"] == pytest.approx(1.3, rel=1e-6)
    assert groups["fixedsink"]["flicker_nv"] == pytest.approx(1.2, rel=1e-6)
    assert groups["fixedsink"]["thermal_nv"] == pytest.approx(0.5, rel=1e-6)


def test_corner_of_flicker_and_thermal():
    frequency = np.logspace(3, np.log10(20e6), 201)
    thermal = np.full(frequency.shape, 1e-18)
    assert corner_hz(frequency, 1e-18 * 200e3 / frequency, thermal) == pytest.approx(200e3, rel=1e-6)
    assert corner_hz(frequency, 1e-18 * 500.0 / frequency, thermal) == 0.0
    assert corner_hz(frequency, 1e-18 * 40e6 / frequency, thermal) == float("inf")


def test_paths_and_groups():
    assert path_of("n.xdut.xcore.xota.xm1.nsg13_hv_pmos") == "xcore.xota.xm1"
    assert path_of("n.xdut.xcore.x714.nr1") == "xcore.x714"
    assert path_of("r.xdut.xcore.rfloat0") == "xcore.rfloat0"
    assert path_of("rsp") == "rsp"

    assert group_of("xcore.xota.xm2") == "pair"
    assert group_of("xcore.xota.xmscn") == "cmfbsink"
    assert group_of("xcore.xcmfb.xrsn") == "sense"
    assert group_of("xcore.xcmfb.xmpa") == "cmfb"
    assert group_of("xbias.xmon") == "bias"
    assert group_of("xfeedback.xr2n") == "resistors"
    assert group_of("xfeedback.xr1pe") == "resistors"
    assert group_of("xfeedback.xcfp.r1") == "other"
    assert group_of("rocm") == "other"


# ------------------------------------------------------------------------------
# Extracted resistor segments
# ------------------------------------------------------------------------------

SCHEMATIC = """\
.subckt core VOP VSS
Xota VOP VSS ota
.ends core
.subckt ota OUT VSS
XRA   OUT  mid  VSS rppd w=1u l=20u
XM1   mid  mid  VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends ota
"""

DRAWN = """\
.subckt core VOP VSS
X11 net_1_2 VOP VSS rppd l=10u w=1u
X12 net_1_2 xota_mid VSS rppd l=10u w=1u
xota.xm1 xota_mid xota_mid VSS VSS sg13_hv_nmos w=1e-06 m=1 l=1u
.ends core
"""


def test_segments_take_the_schematic_name():
    assert resistor_names(DRAWN, SCHEMATIC) == {"xcore.x11": "xcore.xota.xra",
                                                "xcore.x12": "xcore.xota.xra"}


def test_renamed_segment_joins_its_group(tmp_path):
    segment = [("body 1/f noise", [0.0, 0.0, 0.0], 0.0),
               ("body thermal noise", [0.3e-9, 0.3e-9, 0.3e-9], 3e-6)]
    write_parts(tmp_path, dict(PARTS, **{"n.xdut.xcore.x714.nr1": segment}))
    density = read_raw(tmp_path / "noise_parts_density.raw")
    total = read_raw(tmp_path / "noise_parts_total.raw")

    rows, _ = analyse(density, total, {"xcore.x714": "xcore.xcmfb.xrsp"})
    assert {row["group"]: row for row in rows}["sense"]["uv"] == pytest.approx(3.0, rel=1e-6)
    with pytest.raises(NoiseError):
        analyse(density, total)


def test_segment_with_no_schematic_resistor_fails():
    drawn = DRAWN.replace("X12 net_1_2 xota_mid", "X12 net_1_2 xota_other")
    with pytest.raises(NoiseError):
        resistor_names(drawn, SCHEMATIC)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    write_parts(tmp_path)
    (tmp_path / "noise_parts_total.raw").unlink()
    with pytest.raises(NoiseError):
        figures(tmp_path)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("1.000000000000000e+06", "1.0e+0x", 1),
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("No. Points: 3", "No. Points: 4"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
])
def test_garbled_file_fails(tmp_path, damage):
    write_parts(tmp_path)
    path = tmp_path / "noise_parts_density.raw"
    path.write_text(damage(path.read_text()))
    with pytest.raises(NoiseError):
        figures(tmp_path)


def test_parts_off_the_total_fail(tmp_path):
    write_parts(tmp_path, spectrum_scale=2.0)
    with pytest.raises(NoiseError):
        figures(tmp_path)


def test_unknown_generator_fails(tmp_path):
    parts = dict(PARTS, rsn=[("popcorn", [1e-9, 1e-9, 1e-9], 1e-6)])
    write_parts(tmp_path, parts)
    with pytest.raises(NoiseError):
        figures(tmp_path)


def test_post_exits_nonzero_without_files(tmp_path):
    result = subprocess.run([sys.executable, "-m", "vanlin.noise_parts"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr
