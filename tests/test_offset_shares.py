# ------------------------------------------------------------------------------
# test_offset_shares.py    device groups, copies and sigmas of the shares
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from vanlin import offset_shares

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

CHAIN = """.subckt core VOP sense VSS
X1 VOP n1 VSS rppd l=19.4u w=1u
X2 n1 n2 VSS rppd l=19.4u w=1u
Cw0 n1 VSS 1e-16
X3 n2 sense VSS rppd l=19.4u w=1u
X4 sense VOP cap_cmim l=10u w=10u
X5 sense VSS VSS rppd l=5u w=1u
xcmfb.xmpa.1 VOP sense VSS VSS sg13_hv_pmos w=10u l=0.4u
.ends
"""


def test_groups_by_name_and_block():
    assert offset_shares.group_of("core", "xcmfb.xmta") == "cmfb_tails"
    assert offset_shares.group_of("core", "xota.xmbp") == "core_bias"
    assert offset_shares.group_of("bias", "xmop") == "bias_outputs"
    assert offset_shares.group_of("bias", "xm1") == "bias_core"
    assert offset_shares.group_of("feedback", "xr2nd") == "feedback"
    with pytest.raises(ValueError):
        offset_shares.group_of("top", "xm1")


def test_segments_joined_through_wire_capacitors():
    lines = [line.split() for line in CHAIN.splitlines()[1:-1]]
    chains = offset_shares.resistor_chains(lines, {"vop", "sense", "vss"})
    assert chains["X1"] == chains["X2"] == chains["X3"] == ("sense", "vop")
    assert chains["X5"] == ("sense", "vss")


def test_switched_off_keeps_one_group():
    text = offset_shares.switched_off(CHAIN, {"X1", "X2", "X3"})
    lines = text.splitlines()
    assert [line.endswith("mm_ok=0") for line in lines[1:8]] == [
        False, False, False, False, False, True, True]
    assert lines[3] == "Cw0 n1 VSS 1e-16"
    with pytest.raises(ValueError, match="mm_ok"):
        offset_shares.switched_off(text, set())


def write_sample(folder, sample, vcm, offset):
    path = folder / "spec" / "offset" / f"tt_sample_{sample}"
    path.mkdir(parents=True)
    (path / "command.log").write_text(f"vcm_error_mv = {vcm}\noffset_mv = {offset}\ncode = 8\n")


def test_sigmas_of_known_samples(tmp_path):
    for sample, (vcm, offset) in enumerate([(1.0, -2.0), (3.0, 2.0), (5.0, 0.0)], 1):
        write_sample(tmp_path, sample, vcm, offset)
    sigma = offset_shares.sigmas(tmp_path, 3, "tt")
    assert sigma["vcm_error_mv"] == pytest.approx(2.0)
    assert sigma["offset_mv"] == pytest.approx(2.0)


def test_missing_or_garbled_sample_fails(tmp_path):
    write_sample(tmp_path, 1, 1.0, 2.0)
    with pytest.raises(ValueError, match="sample 2"):
        offset_shares.sigmas(tmp_path, 2, "tt")
    (tmp_path / "spec" / "offset" / "tt_sample_1" / "command.log").write_text("vcm_error_mv = 1\n")
    with pytest.raises(ValueError, match="offset_mv"):
        offset_shares.sigmas(tmp_path, 1, "tt")
    (tmp_path / "spec" / "offset" / "tt_sample_1" / "command.log").write_text(
        "vcm_error_mv = nan\noffset_mv = 1\n")
    with pytest.raises(ValueError, match="finite"):
        offset_shares.sigmas(tmp_path, 1, "tt")
