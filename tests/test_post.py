import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kahshelf import MeasurementError, post

ROOT = Path(__file__).resolve().parents[1]
NOISE_DENSITY = 1e-12
CURVE = 1e-3


def listing(devices):
    """A noise listing as ngspice prints it after .noise: the input-referred lines, the output's
    total at the root-sum-square of every source, then each device's own line (the sum of its
    sources, as the OSDI devices give it) and its sources."""
    lines = ["inoise_total = 4.8e-09"]
    output = math.sqrt(sum(rms ** 2 for sources in devices.values() for _, rms in sources))
    tail = [f"onoise_total = {output:.10e}"]
    for device, sources in devices.items():
        lines.append(f"inoise_total_{device} = {sum(rms for _, rms in sources) * 1e3:.10e}")
        tail.append(f"onoise_total_{device} = {sum(rms for _, rms in sources):.10e}")
        for source, rms in sources:
            lines.append(f"inoise_total_{device}_{source} = {rms * 1e3:.10e}")
            tail.append(f"onoise_total_{device}_{source} = {rms:.10e}")
    return "\n".join(lines + tail) + "\n"


def mos(flicker, thermal):
    return [("flicker", 0.0), ("flicker", flicker), ("ibd", 1e-14), ("idid", thermal), ("igig", 0.0)]


DEVICES = {
    "n.xa.nsg13_lv_nmos": mos(0.3e-9, 0.4e-9),
    "n.xb.nsg13_lv_pmos": mos(0.0, 0.6e-9),
    "rbias": [("1overf", 0.0), ("thermal", 0.1e-9)],
    "n.xdut.xmux.xr0.nr1": [("body 1/f noise", 0.05e-9), ("body thermal noise", 0.12e-9)],
    "d.xdut.xpad.xdn.diodevss_2kv": [("1overf", 0.0), ("id", 1e-20), ("rs", 0.0)],
}
CONTRIBUTORS = listing(DEVICES)


MEAN = 3e-6
RAMP = 10e-6


def tran_record(directory, time_grid, write_record, low=200e-9, high=100e-9,
                surge=20e-6, tau=0.3e-3, stop=8e-3, mean=MEAN):
    t = time_grid(stop, 2e-6)
    y = mean + low * np.sin(2 * np.pi * 500 * t) + high * np.sin(2 * np.pi * 6000 * t + 0.5)
    y += np.where(t >= RAMP, surge * np.exp(-(t - RAMP) / tau), 0.0)
    supply = 1.2 * np.clip(t / RAMP, 0, 1)
    return write_record(directory / "tran.txt", ["time", "iout", "vsupply"], t, y, supply)


def settle_time(surge=20e-6, tau=0.3e-3):
    return tau * math.log(surge / (0.05 * MEAN))


def thd_record(path, time_grid, write_record, amplitude, seed=1):
    # second harmonic grows as amplitude squared, so THD = amplitude / CURVE
    t = time_grid(7e-3, 2e-6, seed)
    w = 2 * np.pi * 1000 * t
    y = 2e-6 + amplitude * np.sin(w) + amplitude ** 2 / CURVE * np.cos(2 * w)
    return write_record(path, ["time", "i(vload)"], t, y)


def dr_records(directory, time_grid, write_record, amplitudes):
    (directory / "dr_amps.txt").write_text("".join(f"{a:.6e}\n" for a in amplitudes))
    for index, amplitude in enumerate(amplitudes):
        thd_record(directory / f"dr_a{index}.txt", time_grid, write_record, amplitude, index)
    f = np.logspace(1, 5, 41)
    write_record(directory / "dr_noise.txt", ["frequency", "onoise_spectrum"],
                 f, np.full(f.size, NOISE_DENSITY))
    (directory / "dr_contributors.txt").write_text(CONTRIBUTORS)


def run(capsys, *argv):
    code = post.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def parse(out):
    figures = {}
    for line in out.splitlines():
        if line.startswith("noise contributor "):
            assert " = " not in line
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_tran(tmp_path, capsys, time_grid, write_record):
    tran_record(tmp_path, time_grid, write_record)
    code, out, err = run(capsys, "tran", "--dir", str(tmp_path))
    assert code == 0, err
    figures = parse(out)
    assert list(figures) == ["a500_na", "a6k_na", "shelf_db", "iout_mean_ua",
                             "surge_peak_ua", "settle_ms"]
    assert figures["a500_na"] == pytest.approx(200, rel=1e-4)
    assert figures["a6k_na"] == pytest.approx(100, rel=1e-4)
    assert figures["shelf_db"] == pytest.approx(6.0206, abs=0.01)
    assert figures["iout_mean_ua"] == pytest.approx(3.0, rel=1e-4)
    assert figures["surge_peak_ua"] == pytest.approx(23.0, abs=0.1)
    assert figures["settle_ms"] == pytest.approx(settle_time() * 1e3, rel=5e-3)


def test_tran_swapped_tones(tmp_path, capsys, time_grid, write_record):
    tran_record(tmp_path, time_grid, write_record, low=100e-9, high=200e-9)
    code, out, _ = run(capsys, "tran", "--dir", str(tmp_path))
    assert code == 0
    assert parse(out)["shelf_db"] == pytest.approx(-6.0206, abs=0.01)


def test_tran_slower_start(tmp_path, capsys, time_grid, write_record):
    tran_record(tmp_path, time_grid, write_record, surge=10e-6, tau=0.4e-3)
    code, out, _ = run(capsys, "tran", "--dir", str(tmp_path))
    assert code == 0
    figures = parse(out)
    assert figures["surge_peak_ua"] == pytest.approx(13.0, abs=0.1)
    assert figures["settle_ms"] == pytest.approx(settle_time(10e-6, 0.4e-3) * 1e3, rel=5e-3)


def test_tran_without_surge_settles_at_once(tmp_path, capsys, time_grid, write_record):
    tran_record(tmp_path, time_grid, write_record, surge=0.0)
    code, out, _ = run(capsys, "tran", "--dir", str(tmp_path))
    assert code == 0
    figures = parse(out)
    assert figures["settle_ms"] == 0.0
    assert figures["surge_peak_ua"] == pytest.approx(3.3, abs=0.01)


@pytest.mark.parametrize("change, message", [
    ({"tau": 1.0e-3}, "inside the final window"),
    ({"tau": 3e-3}, "ends outside"),
    ({"mean": -3e-6}, "not positive"),
])
def test_tran_rejects_bad_start(tmp_path, capsys, time_grid, write_record, change, message):
    tran_record(tmp_path, time_grid, write_record, **change)
    code, out, err = run(capsys, "tran", "--dir", str(tmp_path))
    assert code != 0 and out == "" and message in err


@pytest.mark.parametrize("names, supply", [
    (["time", "iout", "vdd"], "ramp"),
    (["time", "i(vload)", "vsupply"], "ramp"),
    (["time", "iout", "vsupply"], "flat"),
])
def test_tran_rejects_bad_columns(tmp_path, capsys, time_grid, write_record, names, supply):
    t = time_grid(6e-3, 2e-6)
    y = MEAN + 200e-9 * np.sin(2 * np.pi * 500 * t) + 100e-9 * np.sin(2 * np.pi * 6000 * t)
    v = np.full(t.size, 1.2) if supply == "flat" else 1.2 * np.clip(t / RAMP, 0, 1)
    write_record(tmp_path / "tran.txt", names, t, y, v)
    code, out, err = run(capsys, "tran", "--dir", str(tmp_path))
    assert code != 0 and out == "" and "error" in err


def test_thd_from_environment(tmp_path, capsys, monkeypatch, time_grid, write_record):
    thd_record(tmp_path / "thd.txt", time_grid, write_record, 1e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, err = run(capsys, "thd")
    assert code == 0, err
    figures = parse(out)
    assert figures["fund_ua"] == pytest.approx(1.0, rel=1e-4)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.05)


def test_dr(tmp_path, capsys, time_grid, write_record):
    amplitudes = [5e-5, 2e-6, 2e-5, 5e-6]
    dr_records(tmp_path, time_grid, write_record, amplitudes)
    code, out, err = run(capsys, "dr", "--dir", str(tmp_path))
    assert code == 0, err
    figures = parse(out)
    for index, amplitude in enumerate(amplitudes):
        assert figures[f"thd_a{index}_db"] == pytest.approx(
            20 * math.log10(amplitude / CURVE), abs=0.05)
    signal_rms = 1e-5 / math.sqrt(2)
    noise_rms = NOISE_DENSITY * math.sqrt(9900)
    assert figures["a1pct_ua_rms"] == pytest.approx(signal_rms * 1e6, rel=1e-3)
    assert figures["noise_na_rms"] == pytest.approx(noise_rms * 1e9, rel=1e-6)
    assert figures["dr_db"] == pytest.approx(20 * math.log10(signal_rms / noise_rms), abs=0.01)
    assert "noise contributor n.xb.nsg13_lv_pmos: 0.6 nA rms, flicker 0 nA rms" in out
    assert "noise contributor n.xa.nsg13_lv_nmos: 0.5 nA rms, flicker 0.3 nA rms" in out


def test_dr_rejects_mismatched_runs(tmp_path, capsys, time_grid, write_record):
    dr_records(tmp_path, time_grid, write_record, [2e-6, 5e-6, 2e-5])
    (tmp_path / "dr_a2.txt").unlink()
    code, out, err = run(capsys, "dr", "--dir", str(tmp_path))
    assert code != 0 and out == "" and "dr_a2.txt" in err

    dr_records(tmp_path, time_grid, write_record, [2e-6, 5e-6, 2e-5])
    (tmp_path / "dr_amps.txt").write_text("2e-6\n5e-6\n")
    code, out, err = run(capsys, "dr", "--dir", str(tmp_path))
    assert code != 0 and out == "" and "dr_a2.txt" in err


def test_dr_rejects_no_crossing(tmp_path, capsys, time_grid, write_record):
    dr_records(tmp_path, time_grid, write_record, [1e-6, 2e-6, 5e-6])
    code, out, err = run(capsys, "dr", "--dir", str(tmp_path))
    assert code != 0 and out == "" and "never reaches" in err


@pytest.mark.parametrize("name, text", [
    ("dr_amps.txt", "2e-6\nfive\n2e-5\n"),
    ("dr_amps.txt", "2e-6\nnan\n2e-5\n"),
    ("dr_amps.txt", ""),
    ("dr_noise.txt", " frequency       onoise_spectrum\n 1.0e+03  1.0e-12 \n 1.0e+04  1.0e-12 \n"),
])
def test_dr_rejects_bad_inputs(tmp_path, capsys, time_grid, write_record, name, text):
    dr_records(tmp_path, time_grid, write_record, [2e-6, 5e-6, 2e-5])
    (tmp_path / name).write_text(text)
    code, out, _ = run(capsys, "dr", "--dir", str(tmp_path))
    assert code != 0 and out == ""


def damage(path, how):
    lines = path.read_text().splitlines()
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "header only":
        path.write_text(lines[0] + "\n")
    elif how == "garbled":
        lines[len(lines) // 2] = " 3.0e-03  1.0e-0?x "
        path.write_text("\n".join(lines) + "\n")
    elif how == "short row":
        lines[-1] = lines[-1].split()[0]
        path.write_text("\n".join(lines) + "\n")
    elif how == "nan":
        lines[len(lines) // 2] = lines[len(lines) // 2].split()[0] + "  nan "
        path.write_text("\n".join(lines) + "\n")
    elif how == "too short":
        path.write_text("\n".join(lines[:len(lines) // 3]) + "\n")


@pytest.mark.parametrize("how", ["missing", "empty", "header only", "garbled",
                                 "short row", "nan", "too short"])
@pytest.mark.parametrize("bench", ["tran", "thd", "dr"])
def test_bad_record_prints_no_figure(tmp_path, capsys, time_grid, write_record, bench, how):
    if bench == "tran":
        path = tran_record(tmp_path, time_grid, write_record)
    elif bench == "thd":
        path = thd_record(tmp_path / "thd.txt", time_grid, write_record, 1e-6)
    else:
        dr_records(tmp_path, time_grid, write_record, [2e-6, 5e-6, 2e-5, 5e-5])
        path = tmp_path / "dr_a1.txt"
    damage(path, how)
    code, out, err = run(capsys, bench, "--dir", str(tmp_path))
    assert code != 0
    assert out == ""
    assert "error" in err


def test_bad_directory(tmp_path, capsys, monkeypatch):
    code, out, err = run(capsys, "thd", "--dir", str(tmp_path / "absent"))
    assert code != 0 and out == "" and "not a directory" in err

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(capsys, "thd")
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err

    with pytest.raises(SystemExit) as exit_info:
        post.main(["noise", "--dir", str(tmp_path)])
    assert exit_info.value.code != 0
    assert capsys.readouterr().out == ""


def test_module_entry(tmp_path, time_grid, write_record):
    thd_record(tmp_path / "thd.txt", time_grid, write_record, 1e-6)
    command = [sys.executable, "-m", "kahshelf.post", "thd", "--dir", str(tmp_path)]
    good = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert parse(good.stdout)["thd_db"] == pytest.approx(-60.0, abs=0.05)

    (tmp_path / "thd.txt").write_text("")
    bad = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "empty" in bad.stderr


def parts_of(tmp_path, text):
    path = tmp_path / "parts.txt"
    path.write_text(text)
    return post.noise_parts(path)


def test_noise_parts_take_the_root_sum_square_of_each_device(tmp_path):
    parts = parts_of(tmp_path, CONTRIBUTORS)
    assert [name for name, _, _ in parts] == ["n.xb.nsg13_lv_pmos", "n.xa.nsg13_lv_nmos", "n.xdut.xmux.xr0.nr1",
                                              "rbias", "d.xdut.xpad.xdn.diodevss_2kv"]
    found = {name: (total, flicker) for name, total, flicker in parts}
    assert found["n.xa.nsg13_lv_nmos"] == pytest.approx((0.5e-9, 0.3e-9), rel=1e-6)
    assert found["n.xb.nsg13_lv_pmos"] == pytest.approx((0.6e-9, 0.0), rel=1e-6)
    assert found["n.xdut.xmux.xr0.nr1"] == pytest.approx((0.13e-9, 0.05e-9), rel=1e-6)
    assert found["rbias"] == pytest.approx((0.1e-9, 0.0), rel=1e-6)


@pytest.mark.parametrize("louder", ["n.xa.nsg13_lv_nmos", "n.xb.nsg13_lv_pmos"])
def test_noise_parts_rank_unequal_devices_in_either_order(tmp_path, louder):
    quieter = ({"n.xa.nsg13_lv_nmos", "n.xb.nsg13_lv_pmos"} - {louder}).pop()
    devices = {"n.xa.nsg13_lv_nmos": mos(0.3e-9, 0.4e-9), "n.xb.nsg13_lv_pmos": mos(0.3e-9, 0.4e-9)}
    devices[louder] = mos(0.6e-9, 0.8e-9)
    parts = parts_of(tmp_path, listing(devices))
    assert [name for name, _, _ in parts] == [louder, quieter]
    assert parts[0][1:] == pytest.approx((1.0e-9, 0.6e-9), rel=1e-6)
    assert parts[1][1:] == pytest.approx((0.5e-9, 0.3e-9), rel=1e-6)


def test_noise_parts_split_a_device_named_inside_another(tmp_path):
    devices = {"rsrc": [("1overf", 0.0), ("thermal", 0.2e-9)],
               "rsrc_ref": [("1overf", 0.3e-9), ("thermal", 0.4e-9)]}
    parts = parts_of(tmp_path, listing(devices))
    assert [(name, round(total * 1e12), round(flicker * 1e12)) for name, total, flicker in parts] == [
        ("rsrc_ref", 500, 300), ("rsrc", 200, 0)]


def test_noise_parts_keep_the_count(tmp_path):
    assert len(parts_of(tmp_path, CONTRIBUTORS)) == 5
    assert len(post.noise_parts(tmp_path / "parts.txt", count=2)) == 2


def without(text, part):
    return "".join(line + "\n" for line in text.splitlines() if part not in line)


@pytest.mark.parametrize("text", [
    "",
    "inoise_total = 1e-9\n",
    "onoise_total = 1e-9\nonoise_total_n.xa = garbage\n",
    CONTRIBUTORS.replace("onoise_total_rbias_thermal = 1.0000000000e-10", "onoise_total_rbias_thermal = nan"),
    CONTRIBUTORS.replace("onoise_total_rbias_thermal = 1.0000000000e-10", "onoise_total_rbias_thermal = -1e-10"),
    CONTRIBUTORS.replace("onoise_total_rbias_thermal = 1.0000000000e-10", "onoise_total_rbias_thermal"),
    CONTRIBUTORS + "onoise_total = 1e-9\n",
    without(CONTRIBUTORS, "onoise_total ="),
    without(CONTRIBUTORS, "onoise_total_n.xb.nsg13_lv_pmos_idid"),
    without(CONTRIBUTORS, "onoise_total_n.xa.nsg13_lv_nmos ="),
])
def test_noise_parts_reject_a_bad_listing(tmp_path, text):
    with pytest.raises(MeasurementError):
        parts_of(tmp_path, text)


def test_noise_parts_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        post.noise_parts(tmp_path / "none.txt")
