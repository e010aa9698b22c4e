import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kahshelf import MeasurementError, loop
from kahshelf.loop import loop_gain, phase_margin, probed_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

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
    text, sites = probed_netlist(NETLIST)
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
    assert sites["conveyor"] == ("xdut.xfilt.xconv", "vreg")
    assert sites["follower2"] == ("xdut.xfilt.xcore.xf2", "ob")


def test_missing_instance_fails():
    with pytest.raises(MeasurementError):
        probed_netlist(NETLIST.replace("XMCG dcg vreg", "XMCX dcg vreg"))


def test_wrong_gate_fails():
    with pytest.raises(MeasurementError):
        probed_netlist(NETLIST.replace("XMF vu mfg vss", "XMF vu inx vss"))


# conveyor sweep and loops without a crossing

def test_ladder_top_is_that_of_the_dr_bench():
    assert loop.ladder_top((ROOT / "benches" / "dr.sp").read_text()) == pytest.approx(loop.DR_LADDER_TOP, rel=1e-9)


def test_ladder_top_takes_the_largest():
    assert loop.ladder_top("set amps = ( 2u 3.5u 1u )\n") == pytest.approx(3.5e-6)


@pytest.mark.parametrize("text", ["set amp = ( 1u )\n", "set amps = ( )\n", "set amps = ( 1u two )\n"])
def test_garbled_ladder_fails(text):
    with pytest.raises(MeasurementError):
        loop.ladder_top(text)


def test_sweep_reaches_the_top():
    points = loop.conveyor_inputs(3.3e-6)
    assert points[0] == 0 and points[-1] == pytest.approx(3.3e-6)
    assert np.all(np.diff(points) > 0)
    assert np.allclose(np.diff(points[-10:]), 1e-7)
    assert max(np.diff(points)) == pytest.approx(3e-7)


def test_sweep_top_off_the_grid_fails():
    with pytest.raises(MeasurementError):
        loop.conveyor_inputs(3.25e-6)


def test_every_sweep_point_is_a_loop():
    names = [name for name, *_ in loop.LOOPS]
    assert "conveyor_i0p0u" in names and "conveyor_i3p3u" in names and "conveyor_i2p1u" in names
    assert len(names) == len(set(names))
    assert loop.input_label(2.5e-6) == "i2p5u"


def test_loop_without_crossing_reports_its_peak():
    margin, crossing, peak = loop.judge(F, two_pole(F, 0.5, 1e3, 1e6))
    assert margin is None and crossing is None
    assert peak == pytest.approx(0.5, rel=1e-3)


def test_loop_without_crossing_counts_as_zero():
    good = loop.judge(F, two_pole(F, 1000, 1e3, 1e6))
    dead = loop.judge(F, two_pole(F, 0.2, 1e3, 1e6))
    assert loop.worst_margin({"a": good, "b": dead}) == 0
    assert loop.worst_margin({"b": dead, "a": good}) == 0
    lines = loop.report({"conveyor_i3p3u": dead})
    assert any("never reaches 1" in line for line in lines)
    assert "peak_conveyor_i3p3u = 0.2" in lines
    assert lines[-1] == "phase_margin_deg = 0"


def test_worst_margin_in_both_orders():
    low = loop.judge(F, two_pole(F, 1000, 1e3, 3e5))
    high = loop.judge(F, two_pole(F, 1000, 1e3, 2e6))
    assert low[0] < high[0]
    assert loop.worst_margin({"a": low, "b": high}) == low[0]
    assert loop.worst_margin({"a": high, "b": low}) == low[0]


def test_no_loop_fails():
    with pytest.raises(MeasurementError):
        loop.worst_margin({})


# extracted, flat logcore

SCHEMATIC = (CASES / "logcore_schematic.sp").read_text()
FLAT = (CASES / "logcore_flat_small.sp").read_text()
CONVEYOR = """.subckt conveyor vdd vss iin out vbn vbp
XMCG dcg vreg iin vss sg13_lv_nmos w=40u l=1u ng=4
.ends conveyor
"""


def test_schematic_widths_are_read_from_the_logcore():
    assert loop.schematic_device(SCHEMATIC, "logcore", "xmf") == ("vu", "mfg", "vss", pytest.approx(40e-6))
    assert loop.schematic_device(SCHEMATIC, "logcore", "xme1r") == ("d1r", "g1", "v1", pytest.approx(18e-6))
    ports = loop._instance_ports(SCHEMATIC, "xf2")
    assert loop.schematic_device(SCHEMATIC, "state_follower", "xms", ports, "xf2_") == (
        "v2", "xf2_ob", "vss", pytest.approx(10e-6))


def test_flat_core_is_cut_finger_by_finger():
    assert loop.is_flat(FLAT) and not loop.is_flat(SCHEMATIC)
    text, sites = probed_netlist(CONVEYOR + FLAT, SCHEMATIC)
    lines = text.split("\n")

    # the four shunt fingers, two of them reversed, and nothing else on mfg
    assert sum(line.startswith("X") and " mfg_compressor " in line for line in lines) == 4
    assert "X4 mfg vbn vss vss" in text
    assert "vtian_compressor mfg_compressor mfg dc 0 ac 0" in text

    # the E-cell references, and not the outputs on the same gate
    assert "X5 d1r g1_ecell1 v1" in text and "X6 v1 g1_ecell1 d1r" in text
    assert "X7 d1o g1 v2" in text and "X8 v2 g1 d1o" in text
    assert sum(line.startswith("X") and " g2_ecell2 " in line for line in lines) == 6
    assert "X15 d2o g2 vu" in text

    # followers by their flat inner nets
    assert "X16 v1 xf1_ob_follower1 vss" in text and "X18 vss xf2_ob_follower2 v2" in text
    assert "X17 xf1_ob xf1_na" in text
    assert sites["follower1"] == ("xdut.xfilt.xcore", "xf1_ob")
    assert sites["ecell2"] == ("xdut.xfilt.xcore", "g2")
    assert sites["conveyor"] == ("xdut.xfilt.xconv", "vreg")


def test_flat_cut_counts_fingers():
    _, count = loop.cut_fingers(FLAT, "vu", "mfg", "vss", 40e-6, "compressor")
    assert count == 4
    _, count = loop.cut_fingers(FLAT, "d2r", "g2", "v2", 60e-6, "ecell2")
    assert count == 6


def test_flat_cut_with_a_missing_finger_fails():
    missing = FLAT.replace("X3 vu mfg vss vss", "X3 vu mfgx vss vss")
    with pytest.raises(MeasurementError, match="add up"):
        probed_netlist(CONVEYOR + missing, SCHEMATIC)


def test_flat_cut_with_a_wrong_width_fails():
    wrong = FLAT.replace("X6 v1 g1 d1r vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=9u",
                         "X6 v1 g1 d1r vss sg13_lv_nmos ad=1p pd=8u as=1p ps=8u w=4.5u")
    assert wrong != FLAT
    with pytest.raises(MeasurementError, match="add up"):
        probed_netlist(CONVEYOR + wrong, SCHEMATIC)


def test_flat_cut_with_a_missing_device_fails():
    missing = FLAT.replace("X16 v1 xf1_ob vss", "X16 v1 xf1_oc vss")
    with pytest.raises(MeasurementError, match="no device"):
        probed_netlist(CONVEYOR + missing, SCHEMATIC)


def test_flat_cut_of_a_multi_finger_device_fails():
    with pytest.raises(MeasurementError):
        loop.cut_fingers(FLAT.replace("w=10u l=2u pre_layout=0\nX1", "w=10u l=2u ng=2 pre_layout=0\nX1"),
                         "vu", "mfg", "vss", 40e-6, "compressor")


def test_flat_core_without_a_schematic_fails():
    with pytest.raises(MeasurementError):
        probed_netlist(CONVEYOR + FLAT)


# one ngspice run per loop

class FakeRun:
    def __init__(self, returncode=0, stdout="", stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def test_failed_operating_point_tries_every_setting_then_fails(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: calls.append(args) or FakeRun(
        0, "Error: The operating point could not be simulated successfully."))
    sites = {"conveyor": ("xdut.xfilt.xconv", "vreg")}
    with pytest.raises(MeasurementError, match="every solver setting"):
        tester = next(entry for entry in loop.LOOPS if entry[0] == "conveyor_tester")
        loop.run_loop(tmp_path, 1.2, ROOT, sites, "header.spice", tester)
    assert len(calls) == len(loop.SOLVER_OPTIONS)


def test_second_setting_is_kept(tmp_path, monkeypatch):
    name = "conveyor_i3p3u"
    point = next(entry for entry in loop.LOOPS if entry[0] == name)
    attempts = []

    def run(*args, **kwargs):
        attempts.append(1)
        if len(attempts) == 1:
            return FakeRun(1, "", "")
        for suffix in ("tv", "ti"):
            (tmp_path / f"loop_{name}_{suffix}.txt").write_text("frequency re im\n")
        return FakeRun()

    monkeypatch.setattr(subprocess, "run", run)
    sites = {"conveyor": ("xdut.xfilt.xconv", "vreg")}
    assert loop.run_loop(tmp_path, 1.2, ROOT, sites, "header.spice", point) == loop.SOLVER_OPTIONS[1]
    text = (tmp_path / f"loop_{name}.sp").read_text()
    assert "iin_src 0 iin dc 3.3e-06" in text and loop.SOLVER_OPTIONS[1] in text
    assert "alter @v.xdut.xfilt.xconv.vtian_conveyor[acmag] = 1" in text


def test_idle_tester_holds_the_pad_only_with_the_mux_off():
    sites = {"conveyor": ("xdut.xfilt.xconv", "vreg")}
    idle = next(item for item in loop.LOOPS if item[0] == "conveyor_i3p3u")
    routed = next(item for item in loop.LOOPS if item[0] == "conveyor_tester")
    assert "idle_pad.inc" in loop.deck(1.2, ROOT, sites, "header.spice", idle)
    assert "idle_pad.inc" not in loop.deck(1.2, ROOT, sites, "header.spice", routed)
