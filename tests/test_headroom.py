from pathlib import Path

import numpy as np
import pytest

from kahshelf import MeasurementError, headroom
from kahshelf.headroom import deck, devices, group_of, judged, margins, read_sweeps, stacks, worst

ROOT = Path(__file__).resolve().parents[1]
CASE = (Path(__file__).parent / "cases" / "headroom_cells.sp").read_text()
SCANNED = {"conveyor": "xdut.xfilt.xconv", "logcore": "xdut.xfilt.xcore", "output_mirror": "xdut.xfilt.xout"}


def test_devices_walk_into_instances():
    found = {path: (model, nets) for path, model, nets in devices(CASE, SCANNED)}
    assert set(found) == {"xdut.xfilt.xconv.xnd1", "xdut.xfilt.xconv.xpd", "xdut.xfilt.xcore.xmc1",
                          "xdut.xfilt.xcore.xf1.xms", "xdut.xfilt.xout.xtn"}
    assert found["xdut.xfilt.xconv.xpd"][0] == "sg13_lv_pmos"
    # the buffer's port inp is the core's node in, its output v1
    assert found["xdut.xfilt.xcore.xf1.xms"][1] == ("xdut.xfilt.xcore.v1", "xdut.xfilt.xcore.in",
                                                     "xdut.xfilt.xcore.vss", "xdut.xfilt.xcore.vss")


def test_missing_cell_fails():
    with pytest.raises(MeasurementError):
        devices(CASE, {"tuning_dac": "xdut.xfilt.xdac"})


CONVEYOR = "xdut.xfilt.xconv."
LISTED = [("xdut.xfilt.xconv.xnd1", "sg13_lv_nmos", tuple(CONVEYOR + net for net in ("iin", "vbn", "vss", "vss"))),
          ("xdut.xfilt.xconv.xpd", "sg13_lv_pmos", tuple(CONVEYOR + net for net in ("dcg", "dcg", "vdd", "vdd")))]
GOOD = (0.30, 0.10, 1e-6)


def sweep_record(path, write_record, rest, end, listed=LISTED, inputs=None):
    """A wrdata record of one sweep: rest at the first point, end at the last, rest between."""
    inputs = headroom.sweep_inputs() if inputs is None else inputs
    names, columns = ["i-sweep"], [np.array(inputs)]
    for device, model, _ in listed:
        for index, quantity in enumerate(headroom.QUANTITIES):
            names.append(headroom.vector(device, model, quantity))
            column = np.full(len(inputs), rest.get(device, GOOD)[index])
            column[-1] = end.get(device, GOOD)[index]
            columns.append(column)
    return write_record(path, names, *columns)


def sweeps(folder, write_record, rest=None, top=None, bottom=None, listed=LISTED):
    """Both sweep records in folder, every device at GOOD unless given."""
    rest = rest or {}
    sweep_record(folder / "headroom_source.txt", write_record, rest, top or {}, listed)
    sweep_record(folder / "headroom_sink.txt", write_record, rest, bottom or {}, listed)


def test_deck_sweeps_from_rest_to_either_sign():
    text = deck(1.2, ROOT, "header.spice", "cells.spice", LISTED)
    lines = text.split("\n")
    assert "iin_src 0 iin dc 0" in lines and "iin_sink iin 0 dc 0" in lines
    assert ".include cells.spice" in lines
    assert lines.index("dc iin_src 0 2.7e-06 1e-07") < lines.index("wrdata headroom_source.txt all")
    assert lines.index("dc iin_sink 0 2.7e-06 1e-07") < lines.index("wrdata headroom_sink.txt all")
    assert "save @n.xdut.xfilt.xconv.xpd.nsg13_lv_pmos[vds] @n.xdut.xfilt.xconv.xpd.nsg13_lv_pmos[vdss] " \
           "@n.xdut.xfilt.xconv.xpd.nsg13_lv_pmos[ids]" in lines
    assert not any(line == "op" or line.startswith("alter") for line in lines)


def test_sweep_steps_through_every_tenth_of_a_microampere():
    inputs = headroom.sweep_inputs()
    assert len(inputs) == 28
    assert inputs[0] == 0 and inputs[1] == pytest.approx(1e-7) and inputs[-1] == pytest.approx(2.7e-6)
    with pytest.raises(MeasurementError):
        headroom.sweep_inputs(2.75e-6)


def test_margins_known_answer_and_reversed_device(tmp_path, write_record):
    sweeps(tmp_path, write_record,
           rest={"xdut.xfilt.xconv.xnd1": (0.30, 0.10, 1e-6), "xdut.xfilt.xconv.xpd": (-0.25, -0.12, -1e-6)})
    found = margins(read_sweeps(tmp_path, LISTED))
    assert found[(0, "xdut.xfilt.xconv.xnd1")] == pytest.approx(0.20)
    assert found[(0, "xdut.xfilt.xconv.xpd")] == pytest.approx(0.13)


def test_each_end_is_its_own_condition(tmp_path, write_record):
    sweeps(tmp_path, write_record, top={"xdut.xfilt.xconv.xnd1": (0.25, 0.10, 2e-6)},
           bottom={"xdut.xfilt.xconv.xnd1": (0.18, 0.10, 0.5e-6)})
    values = read_sweeps(tmp_path, LISTED)
    assert values[(0, "xdut.xfilt.xconv.xnd1")] == pytest.approx(GOOD)
    assert values[(1, "xdut.xfilt.xconv.xnd1")] == pytest.approx((0.25, 0.10, 2e-6))
    assert values[(2, "xdut.xfilt.xconv.xnd1")] == pytest.approx((0.18, 0.10, 0.5e-6))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_either_order(tmp_path, write_record, order):
    values = [(0.30, 0.10, 1e-6), (0.15, 0.11, 1e-6)]
    if order:
        values.reverse()
    sweeps(tmp_path, write_record, rest=dict(zip((path for path, _, _ in LISTED), values)))
    margin, condition, unit = worst(judged(LISTED, set(), read_sweeps(tmp_path, LISTED), skip=set()))
    assert margin == pytest.approx(0.04)
    assert unit == LISTED[1 - order][0]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_across_the_two_ends(tmp_path, write_record, order):
    tight, loose = {"xdut.xfilt.xconv.xpd": (0.20, 0.17, 1e-6)}, {"xdut.xfilt.xconv.xpd": (0.20, 0.12, 1e-6)}
    top, bottom = (tight, loose) if order == 0 else (loose, tight)
    sweeps(tmp_path, write_record, top=top, bottom=bottom)
    margin, condition, unit = worst(judged(LISTED, set(), read_sweeps(tmp_path, LISTED), skip=set()))
    assert (margin, condition, unit) == (pytest.approx(0.03), 1 + order, "xdut.xfilt.xconv.xpd")


# a tail of three devices in series, the middle one drawn with drain and source swapped
CORE = "xdut.xfilt.xcore.xf1."
STACK = [(CORE + "xnta", "sg13_lv_nmos", (CORE + "tail", CORE + "vbn", CORE + "xnt_1", CORE + "vss")),
         (CORE + "xntb", "sg13_lv_nmos", (CORE + "xnt_2", CORE + "vbn", CORE + "xnt_1", CORE + "vss")),
         (CORE + "xntc", "sg13_lv_nmos", (CORE + "xnt_2", CORE + "vbn", CORE + "vss", CORE + "vss")),
         (CORE + "xna", "sg13_lv_nmos", (CORE + "na", CORE + "inp", CORE + "tail", CORE + "vss"))]
STACK_VALUES = {CORE + "xnta": (0.20, 0.05, 1e-7), CORE + "xntb": (-0.02, -0.08, -1e-7),
                CORE + "xntc": (0.01, 0.10, 1e-7), CORE + "xna": (0.30, 0.10, 1e-7)}


@pytest.mark.parametrize("order", [1, -1])
def test_stack_judged_as_one_device(order):
    listed = STACK[::order]
    values = {(condition, path): value for path, value in STACK_VALUES.items() for condition in range(3)}
    found = stacks(listed, {CORE + "vss"})
    assert found == [([CORE + "xnta", CORE + "xntb", CORE + "xntc"], (CORE + "tail", CORE + "vss"))]
    units = judged(listed, {CORE + "vss"}, values, skip=set())
    # 0.20 + 0.02 + 0.01 V from tail to vss, against the largest vdss of 0.10 V
    assert units[CORE + "xnta+xntb+xntc"][0] == pytest.approx(0.13)
    assert units[CORE + "xna"][0] == pytest.approx(0.20)
    assert worst(units)[0] == pytest.approx(0.13)


def test_port_or_gate_ends_a_stack():
    assert stacks(STACK, {CORE + "vss", CORE + "xnt_1"}) == [
        ([CORE + "xntb", CORE + "xntc"], (CORE + "vss", CORE + "xnt_1"))]
    gated = STACK + [(CORE + "xg", "sg13_lv_nmos", (CORE + "na", CORE + "xnt_2", CORE + "vss", CORE + "vss"))]
    assert stacks(gated, {CORE + "vss"}) == [([CORE + "xnta", CORE + "xntb"], (CORE + "tail", CORE + "xnt_2"))]


def test_stack_with_three_ends_fails():
    branch = STACK + [(CORE + "xntd", "sg13_lv_nmos", (CORE + "out", CORE + "vbn", CORE + "xnt_1", CORE + "vss"))]
    with pytest.raises(MeasurementError, match="ends"):
        stacks(branch, {CORE + "vss"})


def test_point_not_reached_fails(tmp_path, write_record):
    sweeps(tmp_path, write_record)
    sweep_record(tmp_path / "headroom_sink.txt", write_record, {}, {}, inputs=headroom.sweep_inputs()[:20])
    with pytest.raises(MeasurementError, match="20 of 28"):
        read_sweeps(tmp_path, LISTED)


def test_sweep_off_the_grid_fails(tmp_path, write_record):
    sweeps(tmp_path, write_record)
    inputs = [2 * current for current in headroom.sweep_inputs()]
    sweep_record(tmp_path / "headroom_source.txt", write_record, {}, {}, inputs=inputs)
    with pytest.raises(MeasurementError):
        read_sweeps(tmp_path, LISTED)


def test_missing_record_fails(tmp_path, write_record):
    sweeps(tmp_path, write_record)
    (tmp_path / "headroom_sink.txt").unlink()
    with pytest.raises(MeasurementError):
        read_sweeps(tmp_path, LISTED)


def test_missing_device_fails(tmp_path, write_record):
    sweeps(tmp_path, write_record, listed=LISTED[:1])
    with pytest.raises(MeasurementError, match="xpd"):
        read_sweeps(tmp_path, LISTED)


@pytest.mark.parametrize("token", ["3.0000000q-01", "nan"])
def test_garbled_value_fails(tmp_path, write_record, token):
    sweeps(tmp_path, write_record)
    path = tmp_path / "headroom_source.txt"
    lines = path.read_text().split("\n")
    lines[5] = lines[5].replace("3.00000000e-01", token, 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        read_sweeps(tmp_path, LISTED)


def bench(tmp_path, monkeypatch, write_record, output="", errors=(), code=0, top=None, written=True):
    """Run main on the small netlist with ngspice replaced by records written here."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CASE)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    listed = devices(CASE)

    def ngspice(folder, name):
        assert "dc iin_sink" in (folder / name).read_text()
        if written:
            sweeps(folder, write_record, top=top, listed=listed)
        return code, output, list(errors)
    monkeypatch.setattr(headroom, "run_ngspice", ngspice)
    return headroom.main([])


def test_bench_prints_the_worst(tmp_path, monkeypatch, write_record, capsys):
    code = bench(tmp_path, monkeypatch, write_record, top={"xdut.xfilt.xcore.xf1.xms": (0.20, 0.15, 1e-6)})
    out = capsys.readouterr().out
    assert code == 0
    assert "worst_hr_xcore_xf1_xms_mv = 50" in out
    assert "headroom_worst_mv = 50" in out
    assert "headroom_worst_ut = 1.933" in out
    assert "hr_xconv_xnd1_mv = 200" in out


@pytest.mark.parametrize("output, errors, code, written", [
    ("Note: Transient op started", (), 0, True),
    ("", ("Error: dc sweep failed",), 0, True),
    ("", (), 1, True),
    ("", (), 0, False),
])
def test_bench_fails_on_a_bad_run(tmp_path, monkeypatch, write_record, capsys, output, errors, code, written):
    assert bench(tmp_path, monkeypatch, write_record, output, errors, code, written=written) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and "headroom.log" in captured.err


def test_flat_core_fingers_kept_and_dummies_skipped():
    found = [path for path, _, _ in devices(CASE, {"flatcore": "xdut.xfilt.xcore"})]
    assert found == ["xdut.xfilt.xcore.x0", "xdut.xfilt.xcore.x2"]


def test_fingers_group_by_nets_and_named_devices_stand_alone():
    nets = ("xdut.xfilt.xcore.vu", "xdut.xfilt.xcore.vg", "xdut.xfilt.xcore.dc", "xdut.xfilt.xcore.vss")
    swapped = (nets[2], nets[1], nets[0], nets[3])
    assert group_of("xdut.xfilt.xcore.x0", nets) == group_of("xdut.xfilt.xcore.x7", swapped)
    assert group_of("xdut.xfilt.xcore.x0", nets) == "xdut.xfilt.xcore.dc.vg.vu"
    assert group_of("xdut.xfilt.xcore.xmc1", nets) == "xdut.xfilt.xcore.xmc1"
