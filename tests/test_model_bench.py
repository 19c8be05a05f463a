# ------------------------------------------------------------------------------
# test_model_bench.py    netlist reader, raw files and the model bench's parsers
# ------------------------------------------------------------------------------

import struct
import subprocess

import numpy as np
import pytest

from vanlin import circuit, model_bench, rawfile, taylor

# ------------------------------------------------------------------------------
# Netlist reader
# ------------------------------------------------------------------------------

NETLIST = """\
* two levels
.subckt inner a b vss
XM1 a g1 b vss sg13_hv_nmos w=1u
+ l=0.45u ng=1
XR1 a mid vss rppd w=1u l=5u
.ends inner
.subckt outer in out vdd vss
Xi in out vss inner
XM2 out in vdd vdd sg13_hv_pmos w=2u l=0.5u
XC1 in out cap_cmim w=5u l=5u
.ends outer
"""


def test_elements_follow_ports_to_the_deck():
    cells = circuit.read_subcircuits(NETLIST)
    found = circuit.elements(cells, "outer", "xdut", ["p", "q", "vdd", "0"])
    by_name = {element.name: element for element in found}

    assert set(by_name) == {"xdut.xi.xm1", "xdut.xi.xr1", "xdut.xm2"}
    assert by_name["xdut.xi.xm1"].nodes == ("p", "xdut.xi.g1", "q", "0")
    assert by_name["xdut.xi.xm1"].params["l"] == "0.45u"
    assert by_name["xdut.xi.xr1"].nodes == ("p", "xdut.xi.mid", "0")
    assert by_name["xdut.xm2"].is_pmos
    assert by_name["xdut.xm2"].probe("gm") == "@n.xdut.xm2.nsg13_hv_pmos[gm]"
    assert by_name["xdut.xm2"].model_probe("efo") == "@xdut.xm2:sg13g2_hv_pmos_psp[efo]"


def test_missing_subcircuit_fails():
    cells = circuit.read_subcircuits(NETLIST.replace(".subckt inner", ".subckt other")
                                     .replace(".ends inner", ".ends other"))
    with pytest.raises(circuit.NetlistError):
        circuit.elements(cells, "outer", "xdut", ["p", "q", "vdd", "0"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(circuit.NetlistError):
        circuit.read_subcircuits(NETLIST.replace(".ends outer", ""))


def test_wrong_node_count_fails():
    cells = circuit.read_subcircuits(NETLIST)
    with pytest.raises(circuit.NetlistError):
        circuit.elements(cells, "outer", "xdut", ["p", "q", "0"])


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def raw_bytes(names, rows, complex_data):
    header = ["Title: test", "Plotname: AC Analysis",
              f"Flags: {'complex' if complex_data else 'real'}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b""
    for row in rows:
        for value in row:
            if complex_data:
                body += struct.pack("<dd", value.real, value.imag)
            else:
                body += struct.pack("<d", value)
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["frequency", "v(out)"], [[1e3, 1 - 2j], [2e3, 3 + 4j]], True))
    table = rawfile.read(path)
    assert table["v(out)"] == pytest.approx(np.array([1 - 2j, 3 + 4j]))
    assert table["frequency"].real == pytest.approx([1e3, 2e3])


def test_raw_file_written_by_ngspice(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nV1 in 0 DC 0 AC 1\nR1 in out 1k\nC1 out 0 1n\n"
                    ".control\nset filetype=binary\nac lin 1 159.15494k 159.15494k\n"
                    "write rc.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    table = rawfile.read(tmp_path / "rc.raw")
    assert table["v(out)"][0] == pytest.approx(0.5 - 0.5j, rel=1e-5)


def test_cut_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["frequency", "v(out)"], [[1e3, 1j], [2e3, 2j]], True)[:-8])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_raw_file_without_counts_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nFlags: real\nVariables:\nBinary:\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "none.raw")


# ------------------------------------------------------------------------------
# Device sweep order
# ------------------------------------------------------------------------------
# A behavioural current with unequal terms in vg and vd, swept by the very
# command that sweeps the device copies, must come back with each term on its
# own control. Swapped sweeps would swap K3 and the cross term.

def test_sweep_order_matches_ngspice(tmp_path):
    gate_span, drain_span = 0.05, 0.3
    deck = tmp_path / "order.sp"
    deck.write_text(
        "* sweep order\n"
        "VSWEEPG sweepg 0 0\nVSWEEPD sweepd 0 0\n"
        f"EG g 0 sweepg 0 {gate_span}\nED d 0 sweepd 0 {drain_span}\n"
        "VM x 0 0\n"
        "B1 x 0 I = 1e-3*v(g) + 2e-4*v(d) + 5e-2*v(g)*v(g)*v(g) + 3e-3*v(g)*v(d)*v(d)\n"
        ".options reltol=1e-9\n"
        ".control\nset filetype=binary\n"
        f"{model_bench.sweep_command()}\nwrite order.raw i(vm)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    # the probe source carries the behavioural current back, so its sign flips
    current = -rawfile.read(tmp_path / "order.raw")["i(vm)"]

    gate_level, drain_level = model_bench.sweep_offsets()
    offsets = np.column_stack([gate_level * gate_span, drain_level * drain_span])
    fit = taylor.fit(offsets, current, 5, (gate_span, drain_span))
    assert fit[(1, 0)] == pytest.approx(1e-3, rel=1e-6)
    assert fit[(0, 1)] == pytest.approx(2e-4, rel=1e-6)
    assert fit[(3, 0)] == pytest.approx(5e-2, rel=1e-6)
    assert fit[(1, 2)] == pytest.approx(3e-3, rel=1e-6)


# ------------------------------------------------------------------------------
# Log parsers
# ------------------------------------------------------------------------------

def test_prints_are_read():
    values = model_bench.parse_prints(
        "v(outp) = 1.3019248089\n@n.xdut.xm1.nsg13_hv_pmos[ids] = 6.0663e-04\nother = 3\n")
    assert values == {"v(outp)": 1.3019248089, "@n.xdut.xm1.nsg13_hv_pmos[ids]": 6.0663e-04}


def test_garbled_print_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_prints("v(outp) = one\n")


def test_print_that_is_not_finite_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_prints("v(outp) = nan\n")


def test_trim_code_is_read_once():
    assert model_bench.trim_code("a\ntrim_code = 12\nb\n") == 12
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_code("no code here\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_code("trim_code = 8\ntrim_code = 8\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.trim_code("trim_code = 16\n")


def test_temperature_law_recovers_tc1_and_tc2():
    tc1, tc2, ohm = 170e-6, 0.4e-6, 1000.0
    lines = []
    for temperature in model_bench.TEMPERATURES:
        delta = temperature - 27.0
        resistance = ohm * (1 + tc1 * delta + tc2 * delta * delta)
        lines.append(f"r2_temp {temperature:g} {-0.1 / resistance:.12e}")
    law = model_bench.temperature_law("\n".join(lines))
    assert law["tc1"] == pytest.approx(tc1, rel=1e-6)
    assert law["tc2"] == pytest.approx(tc2, rel=1e-6)


def test_incomplete_temperature_law_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.temperature_law("r2_temp 27 -1e-4\nr2_temp 85 -0.99e-4\n")


def test_operating_state_is_checked():
    tail = f"@n.{model_bench.TAIL}.nsg13_hv_pmos[ids]"
    good = {"v(outp)": 1.30, "v(outn)": 1.31, "v(vocm)": 1.30, tail: 1.2e-3}
    assert model_bench.check_state(good)[2] == []
    stuck = dict(good, **{"v(outp)": 3.3, "v(outn)": 3.3})
    assert model_bench.check_state(stuck)[2]
    starved = dict(good, **{tail: 0.2e-3})
    assert model_bench.check_state(starved)[2]


@pytest.mark.parametrize("name, group", [
    ("xdut.xcore.xota.xm4p", "M4"),
    ("xdut.xcore.xota.xm5n", "M5"),
    ("xdut.xcore.xota.xmcasp", "NMOS cascodes"),
    ("xdut.xcore.xota.xmcp", "top cascodes"),
    ("xdut.xcore.xota.xmsfn", "fixed sinks"),
    ("xdut.xcore.xota.xmscp", "CMFB sinks"),
    ("xdut.xcore.xota.xm1", "M1, M2 (pair)"),
    ("xdut.xcore.xcmfb.xmpa", "CMFB amplifier"),
    ("xdut.xfeedback.xr2pa", "R1, R2 (rppd)"),
    ("xdut.xbias.xm1", "bias block"),
])
def test_device_groups(name, group):
    assert model_bench.group_of(name) == group
