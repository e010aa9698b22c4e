import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kahshelf import MeasurementError, model
from kahshelf.fit import shelf_db

ROOT = Path(__file__).resolve().parents[1]
CASE = (Path(__file__).parent / "cases" / "model_core_small.sp").read_text()
FILTER = (ROOT / "circuits" / "shelf_filter.sp").read_text()
PORTS, CORE = model.subcircuit(CASE, "logcore")

F = np.logspace(0, 5, 201)


def shelf(f, f1, f2, sign=-1):
    s = 2j * np.pi * np.asarray(f)
    w1, w2 = 2 * np.pi * f1, 2 * np.pi * f2
    return sign * (w2 / 2) * (s + 2 * w1) / ((s + w1) * (s + w2))


# ngspice output


def test_printed_known_values():
    output = "Circuit: model\nop_vg = 3.616568e-01\n  idc = 3.105e-06  \nother = 1\n"
    found = model.printed(output, ["op_vg", "idc"])
    assert found == {"op_vg": pytest.approx(0.3616568), "idc": pytest.approx(3.105e-6)}


@pytest.mark.parametrize("output", ["op_vg = 0.36\n", "op_vg = 0.36\nidc = 3.1x\n", "op_vg = 0.36\nidc = nan\n"])
def test_printed_missing_or_garbled_fails(output):
    with pytest.raises(MeasurementError):
        model.printed(output, ["op_vg", "idc"])


def test_printed_points_in_order():
    output = "code 0\nidc = 1e-6\nitun1c = 2e-9\ncode 16\nidc = 3e-6\nitun1c = 4e-9\n"
    points = model.printed_points(output, "code", ["idc", "itun1c"])
    assert [key for key, _ in points] == ["0", "16"]
    assert points[1][1] == {"idc": 3e-6, "itun1c": 4e-9}


@pytest.mark.parametrize("output", ["idc = 1e-6\nitun1c = 2e-9\n", "code 0\nidc = 1e-6\ncode 1\nidc = 2e-6\nitun1c = 1e-9\n"])
def test_printed_points_missing_fails(output):
    with pytest.raises(MeasurementError):
        model.printed_points(output, "code", ["idc", "itun1c"])


# netlists


def test_capacitors_on_state_nets():
    kept = model.capacitors_on(CORE, ("v1c", "v2c"))
    by_name = {line.split()[0]: line.split() for line in kept}
    assert set(by_name) == {"X0", "X1", "X2", "Cw0", "Cw1", "Cw2", "Cw4"}
    assert by_name["X1"][:4] == ["X1", "v1c", "0", "cap_cmim"]
    assert by_name["Cw0"] == ["Cw0", "v1c", "0", "8.5e-14"]
    # a capacitor between the two state nets stays between them
    assert by_name["Cw1"][1:3] == ["v1c", "v2c"]


def test_capacitors_on_missing_net_fails():
    with pytest.raises(MeasurementError):
        model.capacitors_on(CORE, ("v1c", "v9"))


def test_fingers_either_way_round():
    kept = model.fingers(CORE, ("dx1", "vg", "v1", 10e-6), {"dx1": "d_a", "vg": "g_a", "v1": "s_a"})
    assert [line.split()[:6] for line in kept] == [["X4", "d_a", "g_a", "s_a", "0", "sg13_lv_nmos"],
                                                   ["X5", "s_a", "g_a", "d_a", "0", "sg13_lv_nmos"]]
    assert "pre_layout=0" in kept[0]


def test_fingers_across_a_continuation():
    kept = model.fingers(CORE, ("ey", "vbc", "dx1", 10e-6), {"ey": "cd_a", "vbc": "cg_a", "dx1": "d_a"})
    assert kept[0].split()[:5] == ["X7", "cd_a", "cg_a", "d_a", "0"]


@pytest.mark.parametrize("device", [("dx1", "vg", "v1", 15e-6), ("dx1", "vg", "v1", 5e-6), ("dx3", "vg", "v1", 10e-6)])
def test_fingers_wrong_width_or_none_fails(device):
    with pytest.raises(MeasurementError):
        model.fingers(CORE, device, {"dx1": "d", "dx3": "d", "vg": "g", "v1": "s"})


def test_core_nets_as_shelf_filter_names_them():
    outside = model.core_nets(CASE, FILTER)
    assert list(outside) == PORTS
    assert outside["in"] == "comp" and outside["vbn"] == "ibias" and outside["v1c"] == "tun1c"
    assert outside["g2d"] == "tun2e" and outside["v2"] == "v2" and outside["vss"] == "vss"


def test_probe_paths_ports_and_inner_nets():
    paths = model.probe_paths(CASE, FILTER, ["vg", "v1c", "g1d", "in", "dx1"])
    assert paths == {"vg": "xdut.xfilt.vg", "v1c": "xdut.xfilt.tun1c", "g1d": "xdut.xfilt.tun1e",
                     "in": "xdut.xfilt.comp", "dx1": "xdut.xfilt.xcore.dx1"}


def test_probed_filter_cuts_both_sides_of_the_core():
    probed = model.probed_filter(FILTER, PORTS)
    lines = {line.split()[0].lower(): line.split() for line in probed.split("\n") if line.strip()}
    assert lines["xconv"][4] == "comp_probe"
    assert lines["xout"][3] == "ey_probe"
    assert lines["xcore"][3:5] == ["comp", "ey"]
    assert lines["vprobe_u"][1:] == ["comp_probe", "comp", "0"]
    assert lines["vprobe_y"][1:] == ["ey_probe", "ey", "0"]


def test_probed_filter_without_mirror_fails():
    text = "\n".join(line for line in FILTER.split("\n") if not line.startswith("XOUT"))
    with pytest.raises(MeasurementError):
        model.probed_filter(text, PORTS)


@pytest.mark.parametrize("code, bits", [(16, [1, 0, 0, 0, 0]), (5, [0, 0, 1, 0, 1]), (31, [1] * 5), (0, [0] * 5)])
def test_code_bits(code, bits):
    assert model.code_bits(code) == bits


@pytest.mark.parametrize("code", [32, -1, 2.5])
def test_code_outside_fails(code):
    with pytest.raises(MeasurementError):
        model.code_bits(code)


def test_stimuli_of_the_benches():
    source, tran = model.bench_lines((ROOT / "benches" / "thd.sp").read_text(), "thd.sp")
    _, sweep = model.bench_lines((ROOT / "benches" / "ac.sp").read_text(), "ac.sp")
    assert model.source_value(source) == "sin(0 1u 1k)"
    assert tran.split()[0] == "tran"
    assert sweep.split()[:2] == ["ac", "dec"]


def test_two_sources_in_a_bench_fail():
    with pytest.raises(MeasurementError):
        model.bench_lines("iin_src 0 iin dc 0\niin_src 0 iin dc 1\ntran 1u 1m\n", "deck")


def test_sweep_tran_holds_whole_periods():
    assert model.sweep_tran(1e3) == "tran 1e-06 0.007 0 2e-06"
    words = model.sweep_tran(100.0).split()
    assert float(words[2]) - model.SWEEP_SETTLE_S == pytest.approx(model.SWEEP_PERIODS / 100.0)
    assert float(words[4]) == pytest.approx(2e-6)
    assert float(model.sweep_tran(8e3).split()[4]) == pytest.approx(1 / (8e3 * model.SWEEP_POINTS_PER_PERIOD))


def test_va_declares_every_card_parameter():
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", (ROOT / "model" / "shelf_core.va").read_text()))
    block = {"idc": 3e-6, **{name: 1e-8 for name in model.DAC_OUTPUTS}}
    laws = {tag: (1e-5, 0.1, 1.0, 600.0) for tag in [*model.LAW_DEVICES, "shunt"]}
    followers = {f"{tag}_{name}": 1.0 for tag in model.FOLLOWERS for name in ("in", "out", "gain", "curv")}
    followers["fspan"] = 0.03
    transfers = dict.fromkeys(["conv_gain", "conv_curv", "conv_level", "conv_g", "conv_g_slope", "conv_g_curv",
                               "conv_tau", "conv_tau_exp", "ispec_m", "vp_m", "slope_m", "c_ey", "ey_level",
                               "mirror_offset", "mirror_gain", "mirror_curv"], 1.0)
    gate = dict.fromkeys(["gate_n", "drain_c", "drain_x", "vg_level", "g_vg", "c_vg"], 1.0)
    common = {"c1": 1e-10, "c2": 4e-11, "cin": 2e-11, **model.law_parameters(laws), **followers, **transfers, **gate}
    card = model.model_parameters(block, common)
    assert set(card) <= declared
    assert card["vp_sh"] == -0.1 and card["rs"] == 600.0


def test_follower_deck_sweeps_both_states_together():
    outside = model.core_nets(CASE, FILTER)
    levels = {"in": 0.747, "ey": 0.641, "v1c": 0.510, "v2c": 0.509}
    deck = model.follower_deck("h.spice", "cells.spice", ROOT, 1.2, outside, levels, {"g1d": 16e-9, "g2d": 161e-9})
    lines = deck.split("\n")
    core = [line.split() for line in lines if line.startswith("xcore ")][0]
    assert core[1:3] == ["vdd", "0"] and core[-1] == "logcore"
    assert "vhold_in comp 0 0.747" in lines and "vhold_ey ey 0 0.641" in lines
    assert "ifeed_g1d 0 tun1e 1.6e-08" in lines and "ifeed_g2d 0 tun2e 1.61e-07" in lines
    first = lines.index("alter vsweep_v1c dc = 0.48")
    assert lines[first + 1] == "alter vsweep_v2c dc = 0.479"
    assert deck.count("echo point") == model.FOLLOWER_SWING.size
    assert "let out_v1 = v(v1)" in lines and "let out_v2 = v(v2)" in lines


def test_transfer_deck_runs_every_point():
    points = [(-1e-6, 0.747, 2e-6), (0.0, 0.727, 3e-6)]
    lines = model.transfer_deck("h.spice", "cells.spice", ROOT, 1.2, 0.747, points, 3.1e-6).split("\n")
    assert "alter isweep_in dc = -1.000000e-06" in lines
    assert lines[lines.index("echo point 1") - 4:lines.index("echo point 1")] == [
        "alter isweep_in dc = 0.000000e+00", "alter vhold_comp dc = 0.727", "alter isweep_y dc = 3.000000e-06", "op"]
    assert "vleg_off leg_off 0 1.2" in lines and "vleg_on leg_on 0 0" in lines
    assert lines.count("print lag") == 2 and lines.count(model.LAG_SWEEP) == 2
    # the mirror's current transfer is taken at I_DC, with only the mirror's source driven
    tail = lines[lines.index("alter isweep_y dc = 3.100000e-06"):]
    assert tail[:4] == ["alter isweep_y dc = 3.100000e-06", "alter @isweep_in[acmag] = 0",
                        "alter @isweep_y[acmag] = 1", model.MIRROR_SWEEP]
    assert "wrdata mirror_ac.txt hmirror" in tail


@pytest.mark.parametrize("tau", [2e-6, 5e-8])
def test_fit_pole_known_answer(tau):
    f = np.geomspace(100, 1e5, 16)
    transfer = -0.98 / (1 + 2j * np.pi * f * tau)
    found, miss = model.fit_pole(f[::-1], transfer[::-1])
    assert found == pytest.approx(tau, rel=1e-6) and miss < 1e-9


def test_fit_pole_rejects_a_zero_and_bad_input():
    f = np.geomspace(100, 1e5, 16)
    with pytest.raises(MeasurementError):
        model.fit_pole(f, 1 + 2j * np.pi * f * 1e-6)
    with pytest.raises(MeasurementError):
        model.fit_pole(f[:2], np.ones(2))
    with pytest.raises(MeasurementError):
        model.fit_pole(f, np.full(f.size, np.nan))


def test_law_slope_matches_a_difference():
    parameters = (2e-7, 0.9, 1.2, 0.0259)
    step = 1e-6
    numeric = (model.law(0.6 - step, *parameters) - model.law(0.6 + step, *parameters)) / (2 * step)
    assert model.law_slope(0.6, *parameters) == pytest.approx(float(numeric), rel=1e-6)


def test_block_decks_take_bias_gen_and_mirror_as_shelf_filter_places_them():
    lines = model.transfer_deck("h.spice", "cells.spice", ROOT, 1.2, 0.747, [(0.0, 0.747, 3e-6)], 3e-6).split("\n")
    filter_lines = {line.split()[0].lower(): line.split() for line in FILTER.split("\n") if line.startswith("X")}
    for name in ("xbias", "xconv", "xout"):
        placed = [line.split() for line in lines if line.startswith(name + " ")]
        assert len(placed) == 1
        assert placed[0][1:] == ["0" if word == "vss" else word for word in filter_lines[name][1:]]


def test_filter_instance_missing_fails():
    with pytest.raises(MeasurementError):
        model.filter_instance(ROOT, "xnone")


def test_shunt_deck_holds_the_drain_and_sweeps_the_gate():
    lines = model.shunt_deck("h.spice", "cells.spice", ROOT, 1.2, ["X1 vu_shunt mfg_shunt 0 0 sg13_lv_nmos w=1u"],
                             "vu_shunt", 0.203, "in_shunt", np.array([0.7, 0.71])).split("\n")
    assert "vhold_drain vu_shunt 0 0.203" in lines
    assert lines.count("op") == 2 and "alter vsweep_gate dc = 0.71" in lines
    assert "let ishunt = -i(vhold_drain)" in lines


def test_without_capacitors_drops_the_state_capacitors_only():
    kept = model.without_capacitors(CORE, ("v1c", "v2c"), "vg")
    names = {line.split()[0] for line in kept}
    assert not names & {"X0", "X1", "X2", "Cw0"}
    # the capacitor between the states, those to ground and the devices on vg stay
    assert {"Cw1", "Cw2", "Cw4", "X3", "X4", "X7"} <= names
    assert len(kept) == len(CORE) - 4


def test_without_capacitors_missing_fails():
    lines = [line for line in CORE if not line.startswith("X0 ")]
    with pytest.raises(MeasurementError):
        model.without_capacitors(lines, ("v1c", "v2c"), "vg")


def test_gate_deck_drives_vg_with_the_states_held():
    outside = model.core_nets(CASE, FILTER)
    levels = {"in": 0.747, "ey": 0.641, "v1c": 0.510, "v2c": 0.509}
    load = model.without_capacitors(CORE, ("v1c", "v2c"), "vg")
    lines = model.gate_deck("h.spice", "cells.spice", ROOT, 1.2, outside, levels, {"g1d": 16e-9, "g2d": 161e-9},
                            PORTS, load).split("\n")
    assert lines[lines.index(".subckt logcore_load " + " ".join(PORTS)) + 1:lines.index(".ends logcore_load")] == load
    core = [line.split() for line in lines if line.startswith("xcore ")][0]
    assert core[-1] == "logcore_load" and core[5] == "vg"
    assert "vhold_v1c tun1c 0 0.51" in lines and "vhold_v2c tun2c 0 0.509" in lines
    assert "iac_vg 0 vg dc 0 ac 1" in lines and "let zgate = v(vg)" in lines


def test_pinch_deck_sweeps_each_net_and_restores_it():
    groups = [("x", ["X4 d_x g_x s_x 0 sg13_lv_nmos w=5u"], {"g_x": 0.36, "cd_x": 0.64}, 1.5e-6,
               {"gate": "g_x", "drain": "cd_x"}),
              ("c", ["X9 d_c g_c s_c 0 sg13_lv_nmos w=5u"], {"g_c": 0.36, "cd_c": 0.75}, 3e-6,
               {"gate": "g_c", "drain": "cd_c"})]
    lines = model.pinch_deck("h.spice", groups, np.array([-0.01, 0.0, 0.01])).split("\n")
    assert "isource_x s_x 0 dc 1.500000e-06" in lines and "isource_c s_c 0 dc 3.000000e-06" in lines
    assert [line for line in lines if line.startswith("echo point")] == [
        f"echo point {tag}_{what}_{index}" for tag, what in model.PINCH_SWEEPS for index in range(3)]
    first = lines.index("echo point x_drain_0")
    assert lines[first - 2] == "alter vhold_cd_x dc = 0.63"
    assert lines[first - 3] == "alter vhold_g_x dc = 0.36"
    assert lines[lines.index("echo point c_drain_0") - 2] == "alter vhold_cd_c dc = 0.74"


# measurements


def test_value_at_linear_in_frequency():
    assert model.value_at([1.0, 2.0, 4.0], [0.0, 10.0, 30.0], 3.0) == pytest.approx(20.0)


@pytest.mark.parametrize("f, at", [([1.0, 2.0, 4.0], 0.5), ([1.0, 2.0, 2.0], 1.5)])
def test_value_at_outside_or_unordered_fails(f, at):
    with pytest.raises(MeasurementError):
        model.value_at(f, [0.0, 1.0, 2.0], at)


def test_falling_crossing_first_one():
    f = np.arange(1.0, 21.0)
    y = np.where(f <= 10, 10 - f, f - 20)
    assert model.falling_crossing(f, y, 4.5) == pytest.approx(5.5)


def test_falling_crossing_never_falls_fails():
    with pytest.raises(MeasurementError):
        model.falling_crossing(np.arange(1.0, 11.0), np.arange(1.0, 11.0), 4.5)


def test_response_figures_of_the_transfer_function():
    found = model.response_figures(F, shelf(F, 1e3, 25e3))
    assert found["gain6k_db"] == pytest.approx(shelf_db(6000, 1e3, 25e3), abs=2e-3)
    assert found["shelf_db"] == pytest.approx(float(np.diff(shelf_db([6000, 500], 1e3, 25e3))[0]), abs=2e-3)
    assert found["gain_dc_db"] == pytest.approx(0, abs=1e-4)
    assert found["f1_fit_hz"] == pytest.approx(1e3, rel=1e-3)
    assert found["f2_fit_hz"] == pytest.approx(25e3, rel=1e-3)
    upper = brentq(lambda f: shelf_db(f, 1e3, 25e3) - shelf_db(100, 1e3, 25e3) + 4, 200, 1e4)
    lower = brentq(lambda f: shelf_db(f, 1e3, 25e3) - shelf_db(500, 1e3, 25e3) + 1, 500, 5e3)
    assert found["f_upper_hz"] == pytest.approx(upper, rel=2e-3)
    assert found["f_lower_hz"] == pytest.approx(lower, rel=2e-3)
    assert found["inverts"]
    assert not model.response_figures(F, shelf(F, 1e3, 25e3, sign=1))["inverts"]


def test_response_figures_follow_f1():
    base = model.response_figures(F, shelf(F, 1e3, 25e3))
    doubled = model.response_figures(F, shelf(F, 2e3, 25e3))
    assert doubled["f1_fit_hz"] == pytest.approx(2e3, rel=1e-3)
    assert doubled["gain6k_db"] - base["gain6k_db"] == pytest.approx(
        shelf_db(6000, 2e3, 25e3) - shelf_db(6000, 1e3, 25e3), abs=2e-3)


def test_split_gains_known_ratios():
    ones = np.ones(F.size)
    found = dict(model.split_gains(F, 0.9 * ones, 0.9 * ones, 0.45 * ones))
    assert found["conveyor_dc_gain_db"] == pytest.approx(20 * math.log10(0.9))
    assert found["logcore_dc_gain_db"] == pytest.approx(20 * math.log10(0.5))
    assert found["mirror_dc_gain_db"] == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("first, second", [(-5.9, -6.2), (-6.2, -5.9)])
def test_agreement_either_order(first, second):
    assert model.agreement(first, second) == pytest.approx(0.3)


@pytest.mark.parametrize("pairs", [[(-61.7, -61.1), (-75.9, -77.5)], [(-75.9, -77.5), (-61.7, -61.1)]])
def test_worst_agreement_either_order(pairs):
    assert model.worst_agreement(pairs) == pytest.approx(1.6)


@pytest.mark.parametrize("pairs", [[], [(-61.7, -61.1), (float("nan"), -77.5)]])
def test_worst_agreement_empty_or_not_finite_fails(pairs):
    with pytest.raises(MeasurementError):
        model.worst_agreement(pairs)


def test_thd_figures_name_each_tone():
    figures = model.thd_figures({"": -61.7, "3k": -75.9}, {"": -61.1, "3k": -77.5})
    assert [name for name, _ in figures] == ["model_thd_db", "circuit_thd_db", "model_thd3k_db", "circuit_thd3k_db",
                                             "thd_delta_db"]
    assert dict(figures)["thd_delta_db"] == pytest.approx(1.6)


def test_agreement_not_finite_fails():
    with pytest.raises(MeasurementError):
        model.agreement(float("nan"), -6.0)


def test_fit_admittance_known_answer():
    f = np.geomspace(100, 1e5, 16)
    found = model.fit_admittance(f, 9.63e-6 + 2j * np.pi * f * 12.9e-12)
    assert found[:2] == pytest.approx((9.63e-6, 12.9e-12), rel=1e-9)
    assert found[2] < 1e-12


def test_fit_admittance_of_a_series_resistance_misses():
    f = np.geomspace(100, 1e5, 16)
    bent = 1 / (1 / (9.63e-6 + 2j * np.pi * f * 12.9e-12) + 50e3)
    assert model.fit_admittance(f, bent)[2] > model.ADMITTANCE_FIT_LIMIT


@pytest.mark.parametrize("f, admittance", [
    (np.geomspace(100, 1e5, 16), -9.63e-6 + 2j * np.pi * np.geomspace(100, 1e5, 16) * 12.9e-12),
    (np.geomspace(100, 1e5, 16), 9.63e-6 - 2j * np.pi * np.geomspace(100, 1e5, 16) * 12.9e-12),
    (np.array([100.0, 1e3]), np.array([1e-5 + 1e-8j, 1e-5 + 1e-7j])),
    (np.geomspace(100, 1e5, 4), np.array([1e-5, np.nan, 1e-5, 1e-5]) + 1e-7j),
])
def test_fit_admittance_negative_short_or_garbled_fails(f, admittance):
    with pytest.raises(MeasurementError):
        model.fit_admittance(f, admittance)


def test_pinch_slope_known_answer():
    assert model.pinch_slope(model.PINCH_SWING, 0.215 + model.PINCH_SWING / 1.16) == pytest.approx(1 / 1.16, rel=1e-9)
    assert model.pinch_slope(model.PINCH_SWING, 0.215 + 0.0012 * model.PINCH_SWING) == pytest.approx(0.0012, rel=1e-6)


@pytest.mark.parametrize("voltage", [
    0.215 - 0.0012 * model.PINCH_SWING,
    0.215 + 1.2 * model.PINCH_SWING,
    0.215 + 0.0012 * model.PINCH_SWING + 1e-4 * (model.PINCH_SWING > 0),
])
def test_pinch_slope_falling_steep_or_bent_fails(voltage):
    with pytest.raises(MeasurementError):
        model.pinch_slope(model.PINCH_SWING, voltage)


def test_joint_device_adds_the_units():
    units = [("dc", "vg", "vu", 110e-6), ("dc", "vg", "vu", 110e-6)]
    assert model.joint_device(units) == ("dc", "vg", "vu", pytest.approx(220e-6))
    with pytest.raises(MeasurementError):
        model.joint_device([units[0], ("dx1", "vg", "v1", 110e-6)])


def test_sine_and_check_tones():
    assert model.sine("sin(0 1u 1k)") == pytest.approx((0.0, 1e-6, 1e3))
    tones = model.check_tones("iin_src 0 iin sin(0 1u 1k)", "tran 1u 7m 0 2u")
    assert tones[0] == ("", "sin(0 1u 1k)", "tran 1u 7m 0 2u", 1e3, 5e-3)
    tag, value, tran, f0, window = tones[1]
    assert (tag, value, f0) == ("3k", "sin(0 1e-06 3000)", 3e3)
    assert tran == model.sweep_tran(3e3) and window * f0 == pytest.approx(model.SWEEP_PERIODS)


@pytest.mark.parametrize("value", ["pulse(0 1u 1k)", "sin(0 1u)", "sin(0 0 1k)", "sin(0 1u k)"])
def test_sine_garbled_fails(value):
    with pytest.raises(MeasurementError):
        model.sine(value)


def test_check_tones_off_the_thd_frequency_fails():
    with pytest.raises(MeasurementError):
        model.check_tones("iin_src 0 iin sin(0 1u 2k)", "tran 1u 7m 0 2u")


def test_thermal_voltage_at_27c():
    assert model.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


@pytest.mark.parametrize("ispec, vp, slope, low, high", [
    (60e-6, 0.10, 1.04, 30e-9, 4.5e-6),
    (8e-6, 0.02, 1.05, 0.8e-9, 80e-9),
    (120e-6, 0.08, 0.99, 30e-9, 4.5e-6),
])
def test_fit_law_recovers_known_law(ispec, vp, slope, low, high):
    thermal = model.thermal_voltage(27)
    current = np.geomspace(low, high, 31)
    voltage = model.law_voltage(current, ispec, vp, slope, thermal)
    assert model.law(voltage, ispec, vp, slope, thermal) == pytest.approx(current, rel=1e-9)
    found = model.fit_law(current, voltage, thermal)
    assert found[0] == pytest.approx(ispec, rel=1e-3)
    assert found[1] == pytest.approx(vp, abs=1e-4)
    assert found[2] == pytest.approx(slope, rel=1e-4)
    assert found[3] < 1e-6


def test_fit_law_error_of_a_kinked_law():
    thermal = model.thermal_voltage(27)
    current = np.geomspace(30e-9, 4.5e-6, 31)
    voltage = model.law_voltage(current, 60e-6, 0.1, 1.0, thermal)
    voltage[current > 1e-6] -= 0.005
    assert model.fit_law(current, voltage, thermal)[3] > 0.01


@pytest.mark.parametrize("current, voltage", [
    (np.geomspace(30e-9, 4.5e-6, 31), np.linspace(0.1, 0.3, 31)),
    (np.geomspace(30e-9, 4.5e-6, 5), np.linspace(0.3, 0.1, 5)),
    (np.linspace(-1e-6, 4.5e-6, 31), np.linspace(0.3, 0.1, 31)),
])
def test_fit_law_rejects_garbled_points(current, voltage):
    with pytest.raises(MeasurementError):
        model.fit_law(current, voltage, model.thermal_voltage(27))


@pytest.mark.parametrize("ispec, vp, slope, rs", [
    (8e-3, -0.03, 1.06, 600.0),
    (60e-6, 0.10, 1.04, 300.0),
    (10e-3, -0.05, 1.05, 1200.0),
])
def test_fit_series_law_recovers_known_law(ispec, vp, slope, rs):
    thermal = model.thermal_voltage(27)
    current = np.geomspace(30e-9, 4.5e-6, 31)
    voltage = model.series_law_voltage(current, ispec, vp, slope, rs, thermal)
    found = model.fit_series_law(current, voltage, thermal)
    assert found[2] == pytest.approx(slope, rel=2e-3)
    assert found[3] == pytest.approx(rs, rel=0.02)
    assert found[4] < 1e-5
    # the fitted law gives back the voltages, wherever ispec and vp settle in their valley
    assert model.series_law_voltage(current, *found[:4], thermal) == pytest.approx(voltage, abs=2e-6)


def test_series_resistance_bends_the_plain_law():
    thermal = model.thermal_voltage(27)
    current = np.geomspace(30e-9, 4.5e-6, 31)
    voltage = model.series_law_voltage(current, 8e-3, -0.03, 1.06, 600.0, thermal)
    assert model.fit_law(current, voltage, thermal)[3] > 10 * model.fit_series_law(current, voltage, thermal)[4]


def test_series_law_step_in_weak_inversion():
    thermal = model.thermal_voltage(27)
    step = model.series_law_step(np.array([1e-6, 2e-6]), 1e3, 1.05, 600.0, thermal)
    assert step == pytest.approx([1.05 * thermal + 6e-4, 1.05 * thermal + 1.2e-3], rel=1e-4)


@pytest.mark.parametrize("current, voltage", [
    (np.geomspace(30e-9, 4.5e-6, 31), np.linspace(0.1, 0.3, 31)),
    (np.geomspace(30e-9, 4.5e-6, 5), np.linspace(0.3, 0.1, 5)),
    (np.full(31, np.nan), np.linspace(0.3, 0.1, 31)),
])
def test_fit_series_law_rejects_garbled_points(current, voltage):
    with pytest.raises(MeasurementError):
        model.fit_series_law(current, voltage, model.thermal_voltage(27))


def test_quadratic_known_coefficients():
    x = np.linspace(-0.03, 0.03, 13)
    value, slope, curvature, rms = model.quadratic(x, 0.2 + 0.97 * x + 0.1 * x ** 2)
    assert (value, slope, curvature) == pytest.approx((0.2, 0.97, 0.1), rel=1e-9)
    assert rms < 1e-12


@pytest.mark.parametrize("x, y", [
    (np.arange(4.0), np.arange(4.0)),
    (np.array([0.0, 1.0, 1.0, 2.0, 3.0]), np.arange(5.0)),
    (np.arange(5.0), np.array([0.0, 1.0, np.inf, 3.0, 4.0])),
])
def test_quadratic_garbled_points_fail(x, y):
    with pytest.raises(MeasurementError):
        model.quadratic(x, y)


def test_follower_transfer_known_answer():
    swing = model.FOLLOWER_SWING
    found = model.follower_transfer(swing, 0.203 + 0.971 * swing + 0.067 * swing ** 2)
    assert found == pytest.approx((0.203, 0.971, 0.067), rel=1e-9)


@pytest.mark.parametrize("output", [
    0.203 - 0.971 * model.FOLLOWER_SWING,
    0.203 + 0.971 * model.FOLLOWER_SWING - 20.0 * model.FOLLOWER_SWING ** 2,
    0.203 + 0.971 * model.FOLLOWER_SWING + 0.002 * (model.FOLLOWER_SWING > 0),
])
def test_follower_transfer_falling_or_bent_fails(output):
    with pytest.raises(MeasurementError):
        model.follower_transfer(model.FOLLOWER_SWING, output)


def test_conveyor_transfer_known_answer():
    inputs = model.TRANSFER_SWING * 3.1e-6
    u = 3.1e-6 - 0.9967 * inputs - 192.0 * inputs ** 2
    assert model.conveyor_transfer(inputs, u) == pytest.approx((0.9967, 192.0), rel=1e-6)


def test_conveyor_transfer_rising_output_fails():
    inputs = model.TRANSFER_SWING * 3.1e-6
    with pytest.raises(MeasurementError):
        model.conveyor_transfer(inputs, 3.1e-6 + 0.9967 * inputs)


def test_conveyor_conductance_known_answer():
    u = 3.1e-6 * (1 - model.TRANSFER_SWING)
    conductance = 72e-9 + 0.023 * (u - 3.1e-6) - 280.0 * (u - 3.1e-6) ** 2
    assert model.conveyor_conductance(u, conductance, 3.1e-6) == pytest.approx((72e-9, 0.023, -280.0), rel=1e-6)


@pytest.mark.parametrize("conductance", [
    -72e-9 + 0.0 * model.TRANSFER_SWING,
    72e-9 * (1 + 0.2 * (-1.0) ** np.arange(model.TRANSFER_SWING.size)),
    np.where(model.TRANSFER_SWING > 0, np.nan, 72e-9),
])
def test_conveyor_conductance_rising_bent_or_garbled_fails(conductance):
    with pytest.raises(MeasurementError):
        model.conveyor_conductance(3.1e-6 * (1 - model.TRANSFER_SWING), conductance, 3.1e-6)


def test_conveyor_lag_known_answer():
    u = 3.1e-6 * (1 - model.TRANSFER_SWING)
    found = model.conveyor_lag(u, 170e-9 * (3.1e-6 / u) ** 0.5, 3.1e-6)
    assert found == pytest.approx((170e-9, 0.5), rel=1e-9)


@pytest.mark.parametrize("lag", [
    170e-9 * (1 + 0.1 * (-1.0) ** np.arange(model.TRANSFER_SWING.size)),
    np.where(model.TRANSFER_SWING > 0, -170e-9, 170e-9),
    np.full(model.TRANSFER_SWING.size, np.inf),
])
def test_conveyor_lag_bent_or_garbled_fails(lag):
    with pytest.raises(MeasurementError):
        model.conveyor_lag(3.1e-6 * (1 - model.TRANSFER_SWING), lag, 3.1e-6)


def test_mirror_transfer_known_answer():
    swing = model.TRANSFER_SWING * 3.1e-6
    idc = 3.1e-6
    iout = 2e-9 + 0.999 * (idc + swing) - 95.0 * swing ** 2
    assert model.mirror_transfer(idc, swing, iout) == pytest.approx((2e-9, 0.999, -95.0), rel=1e-6)


def test_mirror_transfer_falling_fails():
    swing = model.TRANSFER_SWING * 3.1e-6
    with pytest.raises(MeasurementError):
        model.mirror_transfer(3.1e-6, swing, 3.1e-6 - 0.999 * swing)


def test_table_says_where_it_comes_from():
    text = model.table("make model-codes", ["a note"], ["code", "shelf_db"], [[16, 5.2051234]])
    lines = text.split("\n")
    assert lines[0].startswith("# generated by make model-codes")
    assert lines[1] == "# a note"
    assert lines[2:4] == ["code,shelf_db", "16,5.20512"]


def test_main_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2
    assert " = " not in capsys.readouterr().out


# the Verilog-A model itself


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    run = subprocess.run(["openvaf", str(ROOT / "model" / "shelf_core.va"), "-o", str(folder / "shelf_core.osdi")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def run_model(folder, parameters, analysis, source="dc 0 ac 1", name="model"):
    deck = model.model_deck("/dev/null", [(parameters, source)], analysis, f"{name}.txt")
    deck = deck.replace(".include /dev/null", ".temp 27").replace(".control", f".control\npre_osdi {folder / 'shelf_core.osdi'}")
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0 and "error" not in run.stdout.lower(), run.stdout + run.stderr
    return folder / f"{name}.txt"


# Exponential law everywhere: ispec so far above every current that ln^2(1 + exp(z)) is exp(2 z).
# The compressor input has no capacitance, rs drops nanovolts, vg is held by 1 S, and followers,
# conveyor and mirror take their defaults, which pass the signal unchanged.
EXPONENTIAL = {"itun1c": 16e-9, "itun1e": 16e-9, "itun2c": 160e-9, "itun2e": 160e-9, "c1": 100e-12, "c2": 40e-12,
               "idc": 3e-6, "ispec": 1e3, "vp": 0.0, "slope": 1.0, "rs": 1e-3, "cin": 0.0,
               "ispec_e1": 1e3, "slope_e1": 1.0, "ispec_e2": 1e3, "slope_e2": 1.0, "g_vg": 1.0}


def test_model_response_is_the_transfer_function(compiled):
    f, (response,) = model.responses(run_model(compiled, EXPONENTIAL, "ac dec 40 1 100k"), 1)
    thermal = model.thermal_voltage(27)
    f1 = 16e-9 / (thermal * 100e-12) / (2 * math.pi)
    f2 = 160e-9 / (thermal * 40e-12) / (2 * math.pi)
    assert np.allclose(response, shelf(f, f1, f2), rtol=1e-4, atol=1e-9)


def test_model_e_cell_ratio_moves_the_dc_gain(compiled):
    parameters = {**EXPONENTIAL, "itun1e": 8e-9}
    f, (response,) = model.responses(run_model(compiled, parameters, "ac dec 10 1 10", name="ratio"), 1)
    # x1 falls to half of x2 at DC
    assert abs(response[0]) == pytest.approx(0.75, rel=1e-4)


def test_model_is_linear_with_exponentials_and_clips_at_idc(compiled):
    tran = "tran 1u 7m 0 2u"
    _, data = model.wave.read(run_model(compiled, EXPONENTIAL, tran, "sin(0 1u 1k)", "linear"))
    linear = model.thd_of(data[:, 0], data[:, 1], 1e3, 5e-3)
    _, data = model.wave.read(run_model(compiled, EXPONENTIAL, tran, "sin(0 4u 1k)", "clipped"))
    clipped = model.thd_of(data[:, 0], data[:, 1], 1e3, 5e-3)
    assert linear < -80
    assert clipped > -30


def test_model_follower_gain_scales_both_corners(compiled):
    parameters = {**EXPONENTIAL, "f1_gain": 0.5, "f2_gain": 0.5, "f1_out": 0.1, "f2_out": 0.1}
    f, (response,) = model.responses(run_model(compiled, parameters, "ac dec 40 1 100k", name="followers"), 1)
    thermal = model.thermal_voltage(27)
    f1 = 0.5 * 16e-9 / (thermal * 100e-12) / (2 * math.pi)
    f2 = 0.5 * 160e-9 / (thermal * 40e-12) / (2 * math.pi)
    assert np.allclose(response, shelf(f, f1, f2), rtol=1e-4, atol=1e-9)


def test_model_conveyor_and_mirror_gains_multiply(compiled):
    parameters = {**EXPONENTIAL, "conv_gain": 0.5, "mirror_gain": 0.8}
    f, (response,) = model.responses(run_model(compiled, parameters, "ac dec 10 1 10", name="gains"), 1)
    assert abs(response[0]) == pytest.approx(0.4, rel=1e-4)


def test_model_series_resistance_keeps_the_drawn_gain(compiled):
    # compressor and expanders share the law, rs included, so the DC gain stays 1 though the law bends
    parameters = {**EXPONENTIAL, "ispec": 100e-6, "vp": 0.1, "slope": 1.05, "rs": 600.0}
    f, (response,) = model.responses(run_model(compiled, parameters, "ac dec 10 1 10", name="series"), 1)
    assert abs(response[0]) == pytest.approx(1.0, rel=1e-4)


def test_model_compressor_input_capacitance_takes_the_top(compiled):
    parameters = {**EXPONENTIAL, "cin": 100e-12}
    f, (loaded,) = model.responses(run_model(compiled, parameters, "ac dec 10 100 100k", name="cin"), 1)
    _, (bare,) = model.responses(run_model(compiled, EXPONENTIAL, "ac dec 10 100 100k", name="bare"), 1)
    ratio = np.abs(loaded / bare)
    assert ratio[0] == pytest.approx(1.0, abs=1e-4)
    assert ratio[-1] < 0.99


def test_model_gate_at_unit_slope_leaves_the_transfer_function(compiled):
    # with n = 1 the pinch-off moves with vg exactly as the states do, so a soft vg drops out
    parameters = {**EXPONENTIAL, "g_vg": 1e-6, "c_vg": 1e-12, "gate_n": 1.0}
    f, (response,) = model.responses(run_model(compiled, parameters, "ac dec 40 1 100k", name="gate_unit"), 1)
    thermal = model.thermal_voltage(27)
    f1 = 16e-9 / (thermal * 100e-12) / (2 * math.pi)
    f2 = 160e-9 / (thermal * 40e-12) / (2 * math.pi)
    assert np.allclose(response, shelf(f, f1, f2), rtol=1e-4, atol=1e-9)


def test_model_gate_term_distorts_on_a_soft_gate(compiled):
    tran = "tran 1u 7m 0 2u"
    found = {}
    for n in (1.0, 1.2):
        parameters = {**EXPONENTIAL, "g_vg": 1e-6, "c_vg": 1e-12, "gate_n": n}
        _, data = model.wave.read(run_model(compiled, parameters, tran, "sin(0 1u 1k)", f"gate_{n:g}"))
        found[n] = model.thd_of(data[:, 0], data[:, 1], 1e3, 5e-3)
    assert found[1.0] < -80
    assert found[1.2] > -60


def mirror_conductance(idc, parameters):
    """dI/dV of the model's mirror law at idc."""
    thermal = model.thermal_voltage(27)
    return idc / model.series_law_step(idc, parameters["ispec_m"], parameters["slope_m"], 0.0, thermal)


MIRROR = {"ispec_m": 0.2e-6, "vp_m": 0.9, "slope_m": 1.1}


def test_model_expander_drain_term_known_gain(compiled):
    # x1 + x2 carries exp(drain_x*dV_ey/U_T) and V_ey falls by dy/g_m, so dy = du/(1 + idc*drain_x/(U_T*g_m))
    thermal = model.thermal_voltage(27)
    level = float(model.law_voltage(3e-6, MIRROR["ispec_m"], MIRROR["vp_m"], MIRROR["slope_m"], thermal))
    expected = 1 / (1 + 3e-6 * 0.01 / (thermal * mirror_conductance(3e-6, MIRROR)))
    for drain, gain in ((0.01, expected), (-0.01, 1 / (2 - 1 / expected))):
        parameters = {**EXPONENTIAL, **MIRROR, "ey_level": level, "drain_x": drain}
        f, (response,) = model.responses(run_model(compiled, parameters, "ac dec 10 1 10", name="drain"), 1)
        assert abs(response[0]) == pytest.approx(gain, rel=1e-4)


def test_model_mirror_capacitance_known_pole(compiled):
    parameters = {**EXPONENTIAL, **MIRROR, "c_ey": 100e-12}
    f, (loaded,) = model.responses(run_model(compiled, parameters, "ac dec 10 100 100k", name="mirror_c"), 1)
    _, (bare,) = model.responses(run_model(compiled, {**EXPONENTIAL, **MIRROR}, "ac dec 10 100 100k",
                                           name="mirror_bare"), 1)
    expected = 1 / (1 + 2j * np.pi * f * 100e-12 / mirror_conductance(3e-6, MIRROR))
    assert np.allclose(loaded / bare, expected, rtol=1e-4)


def test_model_conveyor_lag_known_answer(compiled):
    parameters = {**EXPONENTIAL, "conv_tau": 1e-6, "conv_tau_exp": 0.5}
    f, (lagged,) = model.responses(run_model(compiled, parameters, "ac dec 10 100 100k", name="lag"), 1)
    _, (bare,) = model.responses(run_model(compiled, EXPONENTIAL, "ac dec 10 100 100k", name="lag_bare"), 1)
    assert np.allclose(lagged / bare, 1 - 2j * np.pi * f * 1e-6, rtol=1e-4)
