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


CONTRIBUTORS = """onoise_total = 3.0e-09
onoise_total_n.xa.nsg13_lv_nmos = 1.0e-09
onoise_total_n.xa.nsg13_lv_nmos_flicker = 0.6e-09
onoise_total_n.xa.nsg13_lv_nmos_idid = 0.8e-09
onoise_total_n.xb.nsg13_lv_pmos = 2.0e-09
onoise_total_n.xb.nsg13_lv_pmos_idid = 2.0e-09
"""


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
    assert "noise contributor n.xb.nsg13_lv_pmos: 2 nA rms, flicker 0 nA rms" in out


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


def test_noise_parts_ranks_devices(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(CONTRIBUTORS)
    parts = post.noise_parts(path)
    assert [name for name, _, _ in parts] == ["n.xb.nsg13_lv_pmos", "n.xa.nsg13_lv_nmos"]
    assert parts[1][1] == pytest.approx(1e-9) and parts[1][2] == pytest.approx(0.6e-9)
    assert parts[0][2] == 0.0


@pytest.mark.parametrize("text", ["", "onoise_total_n.xa = garbage\n", "inoise_total = 1e-9\n"])
def test_noise_parts_rejects_bad_listing(tmp_path, text):
    path = tmp_path / "parts.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        post.noise_parts(path)


def test_noise_parts_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        post.noise_parts(tmp_path / "none.txt")
