from pathlib import Path

import pytest

from kahshelf import MeasurementError
from kahshelf.headroom import devices, group_of, margins, read_log, worst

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


def log_of(values):
    lines = []
    for condition, entries in enumerate(values):
        lines.append(f"condition {condition}")
        for path, (vds, vdss, ids) in entries.items():
            kind = "pmos" if "xpd" in path else "nmos"
            for name, value in (("vds", vds), ("vdss", vdss), ("ids", ids)):
                lines.append(f"@n.{path}.nsg13_lv_{kind}[{name}] = {value:e}")
    return "\n".join(lines)


LISTED = [("xdut.xfilt.xconv.xnd1", "sg13_lv_nmos", ()), ("xdut.xfilt.xconv.xpd", "sg13_lv_pmos", ())]


def test_margins_known_answer_and_reversed_device():
    log = log_of([{"xdut.xfilt.xconv.xnd1": (0.30, 0.10, 1e-6), "xdut.xfilt.xconv.xpd": (-0.25, -0.12, -1e-6)}])
    found = margins(read_log(log, LISTED, conditions=1))
    assert found[(0, "xdut.xfilt.xconv.xnd1")] == pytest.approx(0.20)
    assert found[(0, "xdut.xfilt.xconv.xpd")] == pytest.approx(0.13)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_either_order(order):
    values = [(0.30, 0.10, 1e-6), (0.15, 0.11, 1e-6)]
    if order:
        values.reverse()
    log = log_of([dict(zip((path for path, _, _ in LISTED), values))])
    margin, condition, path = worst(margins(read_log(log, LISTED, conditions=1)), skip=set())
    assert margin == pytest.approx(0.04)
    assert path == LISTED[1 - order][0]


def test_missing_condition_fails():
    log = log_of([{"xdut.xfilt.xconv.xnd1": (0.3, 0.1, 1e-6), "xdut.xfilt.xconv.xpd": (0.3, 0.1, 1e-6)}])
    with pytest.raises(MeasurementError):
        read_log(log, LISTED, conditions=2)


def test_garbled_value_fails():
    log = log_of([{"xdut.xfilt.xconv.xnd1": (0.3, 0.1, 1e-6), "xdut.xfilt.xconv.xpd": (0.3, 0.1, 1e-6)}])
    with pytest.raises(MeasurementError):
        read_log(log.replace("3.000000e-01", "nan", 1), LISTED, conditions=1)


def test_flat_core_fingers_kept_and_dummies_skipped():
    found = [path for path, _, _ in devices(CASE, {"flatcore": "xdut.xfilt.xcore"})]
    assert found == ["xdut.xfilt.xcore.x0", "xdut.xfilt.xcore.x2"]


def test_fingers_group_by_nets_and_named_devices_stand_alone():
    nets = ("xdut.xfilt.xcore.vu", "xdut.xfilt.xcore.vg", "xdut.xfilt.xcore.dc", "xdut.xfilt.xcore.vss")
    swapped = (nets[2], nets[1], nets[0], nets[3])
    assert group_of("xdut.xfilt.xcore.x0", nets) == group_of("xdut.xfilt.xcore.x7", swapped)
    assert group_of("xdut.xfilt.xcore.x0", nets) == "xdut.xfilt.xcore.dc.vg.vu"
    assert group_of("xdut.xfilt.xcore.xmc1", nets) == "xdut.xfilt.xcore.xmc1"
