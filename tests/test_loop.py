import math

import numpy as np
import pytest
from scipy.optimize import brentq

from kahshelf import MeasurementError
from kahshelf.loop import loop_gain, phase_margin, probed_netlist

F = np.logspace(1, 8, 561)


def two_pole(f, gain, first, second):
    s = 2j * np.pi * f
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain, first, second):
    magnitude = lambda f: abs(two_pole(f, gain, first, second)) - 1
    crossing = brentq(magnitude, 10, 1e9)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


def test_double_injection_gives_return_ratio():
    amplifier = two_pole(F, 300, 1e3, 1e6)
    inner = 1 / (2j * np.pi * F * 1e-12) + 5e4
    outer = 2e4 + 0 * F
    voltage_ratio = amplifier + outer / inner
    current_ratio = (1 + amplifier) * inner / outer
    expected = amplifier * inner / (inner + outer)
    assert np.allclose(loop_gain(voltage_ratio, current_ratio), expected, rtol=1e-9)


@pytest.mark.parametrize("second", [3e5, 1e6, 2e6])
def test_margin_of_two_pole_loop(second):
    margin, crossing = phase_margin(F, two_pole(F, 1000, 1e3, second))
    expected, expected_crossing = exact_margin(1000, 1e3, second)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)


def test_margin_of_band_pass_loop():
    s = 2j * np.pi * F
    held = (s / (2 * np.pi * 100)) / (1 + s / (2 * np.pi * 100))
    margin, crossing = phase_margin(F, held * two_pole(F, 1000, 1e3, 1e6))
    expected, expected_crossing = exact_margin(1000, 1e3, 1e6)
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.02)


def test_unstable_loop_gives_negative_margin():
    s = 2j * np.pi * F
    margin, _ = phase_margin(F, two_pole(F, 1000, 1e3, 2e4) / (1 + s / (2 * np.pi * 2e4)))
    assert margin < 0


def test_margin_moves_with_second_pole():
    low, _ = phase_margin(F, two_pole(F, 1000, 1e3, 5e5))
    high, _ = phase_margin(F, two_pole(F, 1000, 1e3, 1e6))
    assert high - low > 10


def test_positive_feedback_gives_negative_margin():
    margin, _ = phase_margin(F, -two_pole(F, 1000, 1e3, 1e6))
    assert margin < 0


def test_gain_below_one_fails():
    with pytest.raises(MeasurementError):
        phase_margin(F, two_pole(F, 0.5, 1e3, 1e6))


def test_gain_never_falling_fails():
    with pytest.raises(MeasurementError):
        phase_margin(F[:100], two_pole(F[:100], 1e9, 1e9, 1e10))


def test_garbled_gain_fails():
    gain = two_pole(F, 1000, 1e3, 1e6)
    gain[10] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(F, gain)


NETLIST = """* cells
.subckt conveyor vdd vss iin out vbn vbp
XMA vreg iin vss vss sg13_lv_nmos w=2u l=4u
XMCG dcg vreg iin vss sg13_lv_nmos w=40u l=1u ng=4
.ends conveyor
.subckt logcore vdd vss in ey vg vbc vbn vbp itun1 itun2 v1 v2
XMF vu mfg vss vss sg13_lv_nmos w=40u l=2u ng=4
XME1R d1r g1 v1 vss sg13_lv_nmos w=18u l=6u ng=2
XME2R d2r g2 v2 vss sg13_lv_nmos w=60u l=2u ng=6
XF1 vdd vss v1c v1 vbp state_follower
XF2 vdd vss v2c v2 vbp state_follower
.ends logcore
.subckt state_follower vdd vss inp out vbp
XMS out ob vss vss sg13_lv_nmos w=10u l=2u
.ends state_follower
"""


def test_probes_cut_each_loop():
    text = probed_netlist(NETLIST)
    assert "XMCG dcg vreg_conveyor iin vss" in text
    assert "vtian_conveyor vreg_conveyor vreg dc 0 ac 0" in text
    assert "XMF vu mfg_compressor vss vss" in text
    assert "XME1R d1r g1_ecell1 v1 vss" in text and "XME2R d2r g2_ecell2 v2 vss" in text
    assert "XF1 vdd vss v1c v1 vbp state_follower_xf1" in text
    assert "XF2 vdd vss v2c v2 vbp state_follower_xf2" in text
    assert ".subckt state_follower_xf1" in text and ".subckt state_follower_xf2" in text
    assert "XMS out ob_follower1 vss vss" in text and "XMS out ob_follower2 vss vss" in text
    # the original follower stays as it was
    assert "XMS out ob vss vss" in text


def test_missing_instance_fails():
    with pytest.raises(MeasurementError):
        probed_netlist(NETLIST.replace("XMCG dcg vreg", "XMCX dcg vreg"))


def test_wrong_gate_fails():
    with pytest.raises(MeasurementError):
        probed_netlist(NETLIST.replace("XMF vu mfg vss", "XMF vu inx vss"))
