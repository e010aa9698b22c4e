import math
import re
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
.subckt bias_gen vdd vss ibias vbp vg vbc
XNG vg vg sr vss sg13_lv_nmos w=40u l=2u ng=4
XNS sr vg vss vss sg13_lv_nmos w=1.9u l=10u
.ends bias_gen
.subckt logcore vdd vss in ey vg vbc vbn vbp itun1 itun2 v1 v2
XMF vu mfg vss vss sg13_lv_nmos w=40u l=2u ng=4
XME1R d1r g1 v1 vss sg13_lv_nmos w=18u l=6u ng=2
XME1F vdd g1d g1 vss sg13_lv_nmos w=0.15u l=10u
XME2R d2r g2 v2 vss sg13_lv_nmos w=60u l=2u ng=6
XME2F vdd g2d g2 vss sg13_lv_nmos w=0.28u l=10u
XME2OC v2c g2d d2o vss sg13_lv_nmos w=3u l=10u
XF1 vdd vss v1c v1 vbp state_follower
XF2 vdd vss v2c v2 vbp state_follower
.ends logcore
.subckt state_follower vdd vss inp out vbp
XMS out ob vss vss sg13_lv_nmos w=10u l=2u
.ends state_follower
.subckt output_mirror vdd vss ey iout tleg vbn vbp leg_on leg_off
XPM1 n1 vgm vdd vdd sg13_lv_pmos w=100u l=4u ng=10
XPM2 n2 vgm vdd vdd sg13_lv_pmos w=100u l=4u ng=10
.ends output_mirror
"""


def test_probes_cut_each_loop():
    text, sites = probed_netlist(NETLIST)
    assert "XMCG dcg vreg_conveyor iin vss" in text
    assert "vtian_conveyor vreg_conveyor vreg dc 0 ac 0" in text
    assert "XMF vu mfg_compressor vss vss" in text
    # each E-cell at its lift, ahead of both halves of the pair, and not at the output cascode
    assert "XME1F vdd g1d_ecell1 g1 vss" in text and "XME2F vdd g2d_ecell2 g2 vss" in text
    assert "XME1R d1r g1 v1 vss" in text and "XME2R d2r g2 v2 vss" in text
    assert "XME2OC v2c g2d d2o vss" in text
    assert sites["ecell2"] == ("xdut.xfilt.xcore", "g2d")

    # the bias generator's vg loop at the gate of its sink, and not at the diode on the same net
    assert "XNS sr vg_bias vss vss" in text and "XNG vg vg sr vss" in text
    assert sites["bias"] == ("xdut.xfilt.xbias", "vg")
    assert "XF1 vdd vss v1c v1 vbp state_follower_xf1" in text
    assert "XF2 vdd vss v2c v2 vbp state_follower_xf2" in text
    assert ".subckt state_follower_xf1" in text and ".subckt state_follower_xf2" in text
    assert "XMS out ob_follower1 vss vss" in text and "XMS out ob_follower2 vss vss" in text
    # the original follower stays as it was
    assert "XMS out ob vss vss" in text
    assert sites["conveyor"] == ("xdut.xfilt.xconv", "vreg")
    assert sites["follower2"] == ("xdut.xfilt.xcore.xf2", "ob")

    # only the input device of the mirror leaves vgm
    assert "XPM1 n1 vgm_mirror vdd vdd" in text and "XPM2 n2 vgm vdd vdd" in text
    assert "vtian_mirror vgm_mirror vgm dc 0 ac 0" in text
    assert sites["mirror"] == ("xdut.xfilt.xout", "vgm")


def test_missing_instance_fails():
    with pytest.raises(MeasurementError):
        probed_netlist(NETLIST.replace("XMCG dcg vreg", "XMCX dcg vreg"))


def test_wrong_gate_fails():
    with pytest.raises(MeasurementError):
        probed_netlist(NETLIST.replace("XMF vu mfg vss", "XMF vu inx vss"))


def test_mirror_with_its_input_on_another_gate_fails():
    with pytest.raises(MeasurementError, match="xpm1"):
        probed_netlist(NETLIST.replace("XPM1 n1 vgm vdd", "XPM1 n1 ey vdd"))


def test_netlist_without_the_mirror_fails():
    start = NETLIST.index(".subckt output_mirror")
    with pytest.raises(MeasurementError, match="output_mirror"):
        probed_netlist(NETLIST[:start])


def test_mirror_is_measured_at_rest_and_at_the_top_of_the_swing():
    mirror = {name: (cell, instance, gate, dc) for name, cell, instance, gate, dc, _ in loop.LOOPS
              if name.startswith("mirror")}
    assert mirror == {"mirror": ("output_mirror", "xpm1", "vgm", 0.0),
                      "mirror_i2p7u": ("output_mirror", "xpm1", "vgm", pytest.approx(2.7e-6))}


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


def test_core_loops_at_the_top_of_the_swing_have_their_own_worst():
    low = loop.judge(F, two_pole(F, 1000, 1e3, 3e5))
    high = loop.judge(F, two_pole(F, 1000, 1e3, 2e6))
    for core, rest in ((low, high), (high, low)):
        lines = loop.report({"follower2_i2p7u": core, "conveyor_i2p7u": rest, "follower2": rest})
        assert f"phase_margin_deg = {rest[0]:.4g}" in lines
        assert f"core_top_margin_deg = {core[0]:.4g}" in lines
    assert "follower1_i2p7u" in [name for name, *_ in loop.LOOPS]


def test_no_loop_fails():
    with pytest.raises(MeasurementError):
        loop.worst_margin({})


# extracted, flat logcore

SCHEMATIC = (CASES / "logcore_schematic.sp").read_text()
FLAT = (CASES / "logcore_flat_small.sp").read_text()
CONVEYOR = """.subckt conveyor vdd vss iin out vbn vbp
XMCG dcg vreg iin vss sg13_lv_nmos w=40u l=1u ng=4
.ends conveyor
.subckt bias_gen vdd vss ibias vbp vg vbc
XNS sr vg vss vss sg13_lv_nmos w=1.9u l=10u
.ends bias_gen
.subckt output_mirror vdd vss ey iout tleg vbn vbp leg_on leg_off
XPM1 n1 vgm vdd vdd sg13_lv_pmos w=100u l=4u ng=10
XPM2 n2 vgm vdd vdd sg13_lv_pmos w=100u l=4u ng=10
.ends output_mirror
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

    # the E-cell lifts, both fingers of the second one, and neither half of a pair nor the cascode
    assert "X21 vdd g1d_ecell1 g1" in text
    assert "X22 g2 g2d_ecell2 vdd" in text and "X23 vdd g2d_ecell2 g2" in text
    assert sum(line.startswith("X") and "_ecell" in line for line in lines) == 3
    assert "X5 d1r g1 v1" in text and "X7 d1o g1 v2" in text and "X15 d2o g2 vu" in text
    assert "X24 v2c g2d d2o" in text

    # followers by their flat inner nets
    assert "X16 v1 xf1_ob_follower1 vss" in text and "X18 vss xf2_ob_follower2 v2" in text
    assert "X17 xf1_ob xf1_na" in text
    assert sites["follower1"] == ("xdut.xfilt.xcore", "xf1_ob")
    assert sites["ecell2"] == ("xdut.xfilt.xcore", "g2d")
    assert sites["conveyor"] == ("xdut.xfilt.xconv", "vreg")
    assert sites["bias"] == ("xdut.xfilt.xbias", "vg")

    # the schematic mirror beside a flat core is cut as drawn in its own cell
    assert "XPM1 n1 vgm_mirror vdd vdd" in text and "XPM2 n2 vgm vdd vdd" in text
    assert sites["mirror"] == ("xdut.xfilt.xout", "vgm")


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
    wrong = FLAT.replace("X23 vdd g2d g2 vss sg13_lv_nmos w=1.75u", "X23 vdd g2d g2 vss sg13_lv_nmos w=0.875u")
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


# seeds

SOLUTION = CASES / "loop_operating_point.txt"
SWEEP = CASES / "loop_sweep_small.txt"


def test_operating_point_keeps_only_node_voltages():
    voltages = loop.read_solution(SOLUTION)
    assert voltages == {"iin": pytest.approx(0.32027599073), "dac_code0": 0.0, "vdd": pytest.approx(1.08),
                        "xdut.xfilt.ey": pytest.approx(0.91454432082)}


@pytest.mark.parametrize("change", [("9.1454432082e-01", "9.14544x2082e-01"), ("9.1454432082e-01", "nan"),
                                    ("xdut.xfilt.ey", "v(xdut.xfilt.ey)"), ("dac_code0         ", "")])
def test_garbled_operating_point_fails(tmp_path, change):
    path = tmp_path / "op.txt"
    path.write_text(SOLUTION.read_text().replace(*change))
    with pytest.raises(MeasurementError):
        loop.read_solution(path)


def test_operating_point_with_two_rows_or_none_fails(tmp_path):
    text = SOLUTION.read_text()
    for body in (text + text.split("\n")[1] + "\n", text.split("\n")[0] + "\n"):
        (tmp_path / "op.txt").write_text(body)
        with pytest.raises(MeasurementError):
            loop.read_solution(tmp_path / "op.txt")
    with pytest.raises(MeasurementError):
        loop.read_solution(tmp_path / "missing.txt")


def test_sweep_gives_every_point_without_its_scale():
    points = loop.read_sweep(SWEEP)
    assert [current for current, _ in points] == pytest.approx([0, 1e-8, 2e-8])
    assert points[1][1] == {"iin": pytest.approx(0.319091), "xdut.xfilt.ey": pytest.approx(0.6412)}


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP.read_text().replace("6.4120000000e-01", "6.41200000q0e-01"))
    with pytest.raises(MeasurementError):
        loop.read_sweep(path)


def test_nodeset_lines():
    assert loop.nodeset({"xdut.xfilt.ey": 0.91454432082, "iin": 3.2e-1}) == (
        ".nodeset v(xdut.xfilt.ey)=0.9145443208\n.nodeset v(iin)=0.32\n")
    with pytest.raises(MeasurementError):
        loop.nodeset({})


def stepper(largest, barrier=None):
    """A run for climb that passes steps up to `largest` and never past `barrier`; node a holds the input in uA."""
    calls = []

    def run(current, voltages):
        calls.append(current)
        if current - voltages["a"] * 1e-6 > largest * (1 + 1e-9) or (barrier and current > barrier):
            return None
        return {"a": current * 1e6}
    return run, calls


def test_climb_reaches_every_target_from_its_neighbour():
    run, calls = stepper(4e-9)
    found, runs = loop.climb(run, 3.0e-6, {"a": 3.0}, [3.1e-6, 3.05e-6])
    assert sorted(found) == [3.05e-6, 3.1e-6]
    assert found[3.05e-6]["a"] == pytest.approx(3.05) and found[3.1e-6]["a"] == pytest.approx(3.1)
    assert runs == len(calls)

    # 10 nA fails, 5 nA fails, 2.5 nA passes, then the step doubles and halves again
    assert calls[:4] == pytest.approx([3.01e-6, 3.005e-6, 3.0025e-6, 3.0075e-6])
    assert max(calls) == pytest.approx(3.1e-6)


def test_climb_that_passes_every_step_takes_sweep_steps_growing():
    run, calls = stepper(1)
    found, runs = loop.climb(run, 0.0, {"a": 0.0}, [1.5e-7])
    assert calls == pytest.approx([1e-8, 3e-8, 7e-8, 1.5e-7])
    assert found[1.5e-7]["a"] == pytest.approx(0.15)


def test_climb_against_a_barrier_fails():
    run, calls = stepper(1, barrier=3.19e-6)
    with pytest.raises(MeasurementError, match="past 3.19e-06"):
        loop.climb(run, 3.18e-6, {"a": 3.18}, [3.2e-6, 3.3e-6])
    assert len(calls) <= loop.STEP_LIMIT


def test_failure_reasons():
    records = [SOLUTION]
    assert loop.failure(0, "Note: Dynamic gmin stepping completed", [], records) is None
    assert "transient" in loop.failure(0, "Note: Transient op finished successfully", [], records)
    assert loop.failure(1, "", [], records) and loop.failure(0, "", ["Error: x"], records)
    assert "missing.txt" in loop.failure(0, "", [], [CASES / "missing.txt"])


def test_transient_operating_point_tries_the_next_setting(tmp_path, monkeypatch):
    name = "conveyor_i3p2u"
    point = next(entry for entry in loop.LOOPS if entry[0] == name)
    notes = ["Note: Transient op finished successfully", ""]

    def run(*args, **kwargs):
        for suffix in ("tv", "ti"):
            (tmp_path / f"loop_{name}_{suffix}.txt").write_text("frequency re im\n")
        return FakeRun(0, notes.pop(0))

    monkeypatch.setattr(subprocess, "run", run)
    sites = {"conveyor": ("xdut.xfilt.xconv", "vreg")}
    assert loop.run_loop(tmp_path, 1.08, ROOT, sites, "header.spice", point, "seed.inc") == loop.SOLVER_OPTIONS[1]
    text = (tmp_path / f"loop_{name}.sp").read_text()
    assert ".include seed.inc" in text and ".option klu" in text


def test_seed_decks():
    sweep = loop.sweep_deck(1.2, ROOT, "header.spice", 3.3e-6, "loop_seed_start.inc")
    assert "dc iin_src 0 3.3e-06 1e-08" in sweep and ".include loop_seed_start.inc" in sweep
    assert loop.NEWTON_ONLY in sweep and "wrdata loop_sweep.txt all" in sweep
    step = loop.step_deck(1.08, ROOT, "header.spice", 3.19625e-6, "loop_step.inc", ".option klu")
    assert "iin_src 0 iin dc 3.19625e-06" in step and ".option klu" in step and loop.NEWTON_ONLY in step
    start = loop.start_deck(1.2, ROOT, "header.spice")
    assert loop.NEWTON_ONLY not in start and ".nodeset" not in start and "\nop\n" in start
    assert "idle_pad.inc" in start

    # the seeds come from the cells without probes, the loops from the probed ones
    for seed_deck in (sweep, step, start):
        assert f".include {loop.SEED_CELLS}" in seed_deck and "probed_cells" not in seed_deck
    sites = {"conveyor": ("xdut.xfilt.xconv", "vreg")}
    point = next(entry for entry in loop.LOOPS if entry[0] == "conveyor_i3p3u")
    assert ".include probed_cells.spice" in loop.deck(1.2, ROOT, sites, "header.spice", point, "", "seed.inc")


def fake_ngspice(top, barrier=None):
    """A run_ngspice whose circuit has node a at the input in uA; the sweep stops at `top`."""
    def run(folder, deck):
        text = (folder / deck).read_text()
        current = float(re.search(r"iin_src 0 iin dc (\S+)", text).group(1))
        if deck == "loop_sweep.sp":
            steps = np.arange(0, top + 5e-9, 1e-8)
            rows = "".join(f" {x:.10e}  {x:.10e}  {x * 1e6:.10e}\n" for x in steps)
            (folder / "loop_sweep.txt").write_text(" i-sweep  i-sweep  a\n" + rows)
            return 1, "", ["Error: The operating point could not be simulated successfully."]
        if barrier and current > barrier:
            return 1, "", ["Error: The operating point could not be simulated successfully."]
        record = "loop_start.txt" if deck == "loop_start.sp" else "loop_step.txt"
        (folder / record).write_text(f" a  b#branch\n {current * 1e6:.10e}  1e-6\n")
        return 0, "", []
    return run


def test_seeds_come_from_the_sweep_then_from_single_steps(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "run_ngspice", fake_ngspice(3.18e-6))
    inputs = loop.conveyor_inputs()
    files, summary = loop.seed_points(tmp_path, 1.08, ROOT, "header.spice", inputs)
    assert sorted(files) == sorted(inputs)
    for current in inputs:
        text = (tmp_path / files[current]).read_text()
        assert float(re.fullmatch(r"\.nodeset v\(a\)=(\S+)\n", text).group(1)) == pytest.approx(current * 1e6)
    assert "3.180 uA" in summary and "single operating points" in summary


def test_seeds_that_cannot_climb_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "run_ngspice", fake_ngspice(2.0e-6, barrier=3.05e-6))
    with pytest.raises(MeasurementError):
        loop.seed_points(tmp_path, 1.08, ROOT, "header.spice", loop.conveyor_inputs())


def test_seeds_without_a_start_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "run_ngspice", lambda folder, deck: (1, "", ["Error: no convergence"]))
    with pytest.raises(MeasurementError, match="zero input"):
        loop.seed_points(tmp_path, 1.08, ROOT, "header.spice", loop.conveyor_inputs())


def test_circuit_takes_the_probed_cells_unless_told():
    assert ".include probed_cells.spice" in loop.circuit(1.2, ROOT, "header.spice", 0.0, (0, 0, 0))
    lines = loop.circuit(1.2, ROOT, "header.spice", 0.0, (0, 0, 0), "cells.spice")
    assert ".include cells.spice" in lines and ".include probed_cells.spice" not in lines
