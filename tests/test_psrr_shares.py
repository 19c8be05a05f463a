# ------------------------------------------------------------------------------
# test_psrr_shares.py    held copies, probes and shares of the supply
# ------------------------------------------------------------------------------

import math

import pytest

from vanlin import psrr_shares

CORE = """.subckt core IREFN VSS VDD
X1 IREFN xota_replica VSS rppd l=33.5u w=1u
X2 xota_replica xota_replicaf VSS rppd l=144u w=0.5u
xota.xmsfp xota_foldp xota_replicaf VSS VSS sg13_hv_nmos w=4.7u l=0.45u m=28
.ends core
"""

BENCH = """vanlin psrr
.control
let cm_out = (v(outp) + v(outn)) / 2
* curves for the datasheet
wrdata psrr.dat cm_out
.endc
"""


def test_hold_goes_inside_its_subcircuit():
    text = psrr_shares.held(CORE, "xota_replicaf", "VSS")
    lines = text.splitlines()
    assert lines[-2] == "Chold xota_replicaf VSS 10n"
    assert lines[-1] == ".ends core"
    with pytest.raises(ValueError, match="no net"):
        psrr_shares.held(CORE, "xota_biasp5", "VDD")


def test_filtered_gate_taken_before_the_diode_node():
    nets = psrr_shares.nets_of(CORE)
    assert psrr_shares.chosen_net(("xota_replicaf", "xota_replica"), nets) == "xota_replicaf"
    assert psrr_shares.chosen_net(("psumf", "IREFN"), nets) == "IREFN"
    with pytest.raises(ValueError):
        psrr_shares.chosen_net(("psumf", "psum"), nets)


def test_probe_names_of_ports_and_inner_nets():
    assert psrr_shares.probe_name("core", "IREFN") == "xdut.irefn"
    assert psrr_shares.probe_name("core", "xota_biasp5") == "xdut.xcore.xota_biasp5"
    assert psrr_shares.probe_name("bias", "psumf") == "xdut.xbias.psumf"


def test_probe_deck_measures_each_line_against_its_rail():
    deck = psrr_shares.probe_deck(BENCH, [("irefn", "xdut.irefn", "VSS"), ("irefp", "xdut.irefp", "VDD")])
    assert "let line_irefn = v(xdut.irefn)" in deck
    assert "let line_irefp = v(vddpin) - v(xdut.irefp)" in deck
    assert "meas ac cm_im_10m find cm_im at=10meg" in deck
    assert "meas ac irefn_re_100k find irefn_re at=100k" in deck
    assert deck.index("meas ac") < deck.index("* curves for the datasheet")
    with pytest.raises(ValueError):
        psrr_shares.probe_deck("vanlin psrr\n.control\n.endc\n", [])


def log_of(values):
    return "\n".join(f"{name:20s} =  {value:e}" for name, value in values.items()) + "\n"


def test_values_read_as_complex_numbers():
    log = log_of({"cm_re_100k": 0.001, "cm_im_100k": 0.0, "cm_re_1m": 0.03, "cm_im_1m": -0.04, "cm_re_10m": 0.1, "cm_im_10m": 0.0})
    values = psrr_shares.probe_values(log, ["cm"])
    assert values[("cm", "1m")] == complex(0.03, -0.04)
    assert psrr_shares.db(values[("cm", "1m")]) == pytest.approx(20 * math.log10(0.05))
    assert values[("cm", "100k")] == complex(0.001, 0.0)


@pytest.mark.parametrize("log", [
    "cm_re_1m = 0.03\ncm_im_1m = -0.04\ncm_re_10m = 0.1\ncm_im_10m = 0\n",
    "cm_re_100k = 0\ncm_im_100k = 0\ncm_re_1m = 0.03\ncm_im_1m = -0.04\ncm_re_10m = 0.1\n",
    "cm_re_1m = 0.03\ncm_im_1m = nan\ncm_re_10m = 0.1\ncm_im_10m = 0\n",
    "cm_re_1m = 0.03\ncm_im_1m = x1\ncm_re_10m = 0.1\ncm_im_10m = 0\n",
    "cm_re_1m = 0.03\ncm_re_1m = 0.03\ncm_im_1m = 0\ncm_re_10m = 0.1\ncm_im_10m = 0\n",
    "",
])
def test_missing_or_garbled_values_fail(log):
    with pytest.raises(ValueError):
        psrr_shares.probe_values(log, ["cm"])


def test_share_is_the_difference_from_the_whole_circuit():
    whole = {("cm", "100k"): 0.01, ("cm", "1m"): complex(0.03, 0.0), ("cm", "10m"): complex(0.1, 0.0)}
    held = {
        "irefn": {("cm", "100k"): 0.01, ("cm", "1m"): complex(0.01, 0.0), ("cm", "10m"): complex(0.1, 0.0)},
        "irefp": {("cm", "100k"): 0.01, ("cm", "1m"): complex(0.05, 0.0), ("cm", "10m"): complex(0.0, 0.1)},
    }
    found = psrr_shares.shares(whole, held)
    share, rejection = found[("irefn", "1m")]
    assert share == pytest.approx(0.02)
    assert rejection == pytest.approx(40.0)
    # a line whose share opposes the rest leaves more once it is held
    assert found[("irefp", "1m")][0] == pytest.approx(-0.02)
    assert found[("irefp", "10m")][0] == pytest.approx(complex(0.1, -0.1))
    assert found[("irefn", "10m")][0] == 0
