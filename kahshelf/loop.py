"""Loop gain and phase margin of the feedback loops of shelf_ip, by Middlebrook's double injection.

Each loop is broken at one gate inside its cell's netlist, as signoff hands it over, by a
series voltage source and a shunt current source (a Tian probe). Both sources carry no DC,
so the operating point is that of the closed loop. The loop gain comes from the voltage
and current return ratios: T = (Tv*Ti - 1) / (Tv + Ti + 2).
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kahshelf import MeasurementError, wave

FREQUENCIES = "dec 20 10 100meg"
TESTER_PF = 100


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current return ratios (complex arrays)."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(f, gain):
    """Phase margin in degrees at the last unity crossing of |T| from above, and that frequency.

    The margin is 180 degrees less the phase lag of T there, with the lag taken in
    [0, 360), so a lag past 180 degrees or a loop with positive feedback gives a
    negative margin. A loop that another loop holds at low frequency has a band-pass
    loop gain, which is why only the crossing is looked at.
    """
    f = np.asarray(f, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.size < 3 or f.size != gain.size or not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain record is short or not finite")
    magnitude = np.abs(gain)
    if magnitude.max() <= 1:
        raise MeasurementError(f"loop gain peaks at {magnitude.max():.3g}, below 1, so no crossing can be judged")
    if magnitude[-1] >= 1:
        raise MeasurementError(f"loop gain is still {magnitude[-1]:.3g} at {f[-1]:g} Hz")
    above = np.nonzero(magnitude >= 1)[0]
    index = above[-1] + 1

    # interpolate the crossing in log frequency and log magnitude
    x0, x1 = math.log10(f[index - 1]), math.log10(f[index])
    y0, y1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    step = np.angle(gain[index] / gain[index - 1])
    at_crossing = np.angle(gain[index - 1]) + share * step
    lag = math.degrees(-at_crossing) % 360
    return 180 - lag, crossing


# Loops: (name, cell, instance, gate node, condition). The gate of that instance is cut.
# Every cut gate is an inner node of its cell, so it is probed under the cell's path.
# An E-cell loop is cut at the reference gate, which keeps its integrator's loop
# closed, since an open integrator would put a right-half-plane pole in the loop gain.
# The closed integrator holds the E-cell loop at low frequency.
LOOPS = [
    ("conveyor_rest", "conveyor", "xmcg", "vreg", "rest"),
    ("conveyor_trough", "conveyor", "xmcg", "vreg", "trough"),
    ("conveyor_tester", "conveyor", "xmcg", "vreg", "mode00"),
    ("compressor", "logcore", "xmf", "mfg", "rest"),
    ("ecell1", "logcore", "xme1r", "g1", "rest"),
    ("ecell2", "logcore", "xme2r", "g2", "rest"),
    ("follower1", "state_follower#xf1", "xms", "ob", "rest"),
    ("follower2", "state_follower#xf2", "xms", "ob", "rest"),
    ("follower1_tester", "state_follower#xf1", "xms", "ob", "mode01"),
    ("follower2_tester", "state_follower#xf2", "xms", "ob", "mode10"),
]

# Where each cell sits in shelf_ip, for probing its nodes.
PATHS = {"conveyor": "xdut.xfilt.xconv", "logcore": "xdut.xfilt.xcore",
         "state_follower#xf1": "xdut.xfilt.xcore.xf1", "state_follower#xf2": "xdut.xfilt.xcore.xf2"}

# DC input current and test mode (test_en, test_sel1, test_sel0) of each condition.
# The trough is the input peak at 1% THD, 2.1 uA, which leaves 0.9 uA in the common gate.
CONDITIONS = {"rest": (0.0, (0, 0, 0)), "trough": (2.1e-6, (0, 0, 0)),
              "mode00": (0.0, (1, 0, 0)), "mode01": (0.0, (1, 0, 1)), "mode10": (0.0, (1, 1, 0))}


def _subcircuit_span(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text, re.S)
    if not match:
        raise MeasurementError(f"the netlist has no .subckt {name}")
    return match.span()


def _cut_gate(body, instance, gate, tag):
    """Move the gate of one instance to a new node and put the probe between it and the old one."""
    lines = body.split("\n")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    found = 0
    for index, line in enumerate(joined):
        words = line.split()
        if words and words[0].lower() == instance:
            if len(words) < 5 or words[2].lower() != gate:
                raise MeasurementError(f"{instance} does not have its gate on {gate}: {line.strip()}")
            words[2] = f"{gate}_{tag}"
            joined[index] = " ".join(words)
            found += 1
    if found != 1:
        raise MeasurementError(f"instance {instance} found {found} times")
    probe = [f"vtian_{tag} {gate}_{tag} {gate} dc 0 ac 0", f"itian_{tag} 0 {gate}_{tag} dc 0 ac 0"]
    end = next(index for index in range(len(joined) - 1, -1, -1) if joined[index].lower().startswith(".ends"))
    return "\n".join(joined[:end] + probe + joined[end:])


def probed_netlist(text):
    """The cells' netlist with one Tian probe in every loop of LOOPS, all at zero."""
    done = set()
    for name, cell, instance, gate, _ in LOOPS:
        if (cell, instance) in done:
            continue
        done.add((cell, instance))
        tag = name.split("_")[0]
        if "#" in cell:
            # each follower instance gets a copy of the follower with its own probe
            base, owner = cell.split("#")
            start, end = _subcircuit_span(text, base)
            copy = re.sub(rf"(?im)^\.subckt\s+{base}\b", f".subckt {base}_{owner}", text[start:end])
            copy = re.sub(rf"(?im)^\.ends\b.*$", f".ends {base}_{owner}", copy)
            copy = _cut_gate(copy, instance, gate, tag)
            start, end = _subcircuit_span(text, "logcore")
            core = re.sub(rf"(?im)^({owner}\s.*\s){base}\s*$", rf"\g<1>{base}_{owner}", text[start:end])
            if core == text[start:end]:
                raise MeasurementError(f"logcore has no instance {owner} of {base}")
            text = text[:start] + core + "\n" + copy + "\n" + text[end:]
        else:
            start, end = _subcircuit_span(text, cell)
            text = text[:start] + _cut_gate(text[start:end], instance, gate, tag) + "\n" + text[end:]
    return text


def deck(vdd, root):
    """An ngspice deck that runs both injections for every loop and writes Tv and Ti records."""
    bench = root / "benches"
    lines = [
        "* loop: Tian probes in every feedback loop of shelf_ip",
        f".include {os.environ['SIGNOFF_HEADER']}",
        ".include probed_cells.spice",
        f".include {bench / '..' / 'circuits' / 'shelf_filter.sp'}",
        f".include {bench / '..' / 'circuits' / 'shelf_ip.sp'}",
        f".include {bench / 'fixture.inc'}",
        f"vdd vdd 0 {vdd}",
        "iin_src 0 iin dc 0",
        f"ctester tpad 0 {TESTER_PF}p",
        f"vc4 dac_code4 0 {vdd}",
        *(f"vc{bit} dac_code{bit} 0 0" for bit in range(4)),
        "ven test_en 0 0", "vs1 test_sel1 0 0", "vs0 test_sel0 0 0", f"vrst rst_n 0 {vdd}",
        "xdut vdd 0 iin iout ibias iref dac_code4 dac_code3 dac_code2 dac_code1 dac_code0",
        "+ test_en test_sel1 test_sel0 rst_n tpad shelf_ip",
        ".control", "set wr_singlescale", "set wr_vecnames",
    ]
    for name, cell, _, gate, condition in LOOPS:
        tag = name.split("_")[0]
        path = PATHS[cell]
        source = f"v.{path}.vtian_{tag}"
        current = f"i.{path}.itian_{tag}"
        x, y = f"{path}.{gate}_{tag}", f"{path}.{gate}"
        dc, (enable, high, low) = CONDITIONS[condition]
        lines += [f"alter @iin_src[dc] = {dc}", f"alter @ven[dc] = {enable * vdd}",
                  f"alter @vs1[dc] = {high * vdd}", f"alter @vs0[dc] = {low * vdd}",
                  f"alter @{source}[acmag] = 1", f"ac {FREQUENCIES}",
                  f"let tv = -v({y})/v({x})", f"wrdata loop_{name}_tv.txt tv", "destroy all",
                  f"alter @{source}[acmag] = 0", f"alter @{current}[acmag] = 1", f"ac {FREQUENCIES}",
                  f"let ti = i({source})/(1 - i({source}))", f"wrdata loop_{name}_ti.txt ti", "destroy all",
                  f"alter @{current}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _complex(path):
    names, data = wave.read(path)
    if len(names) != 3:
        raise MeasurementError(f"{path}: expected frequency, real and imaginary columns, found {len(names)}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def margins(folder):
    """{loop: (phase margin in degrees, crossing in Hz)} from the records in folder."""
    found = {}
    for name, *_ in LOOPS:
        f, tv = _complex(Path(folder) / f"loop_{name}_tv.txt")
        f_i, ti = _complex(Path(folder) / f"loop_{name}_ti.txt")
        if f.shape != f_i.shape or not np.allclose(f, f_i):
            raise MeasurementError(f"loop {name}: the two injections have different frequencies")
        try:
            found[name] = phase_margin(f, loop_gain(tv, ti))
        except MeasurementError as error:
            raise MeasurementError(f"loop {name}: {error}") from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kahshelf.loop", description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, OSError, ValueError) as error:
        print(f"kahshelf.loop: error: needs SIGNOFF_DIR, SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_VDD ({error})", file=sys.stderr)
        return 2
    try:
        (folder / "probed_cells.spice").write_text(probed_netlist(netlist))
        (folder / "loop.sp").write_text(deck(vdd, Path.cwd()))
        run = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "loop.log").write_text(run.stdout + run.stderr)
        errors = [line for line in run.stdout.split("\n") if re.match(r"\s*(Error|error:)", line)]
        if run.returncode or errors:
            raise MeasurementError(f"ngspice failed (exit {run.returncode}): {errors[:2]}; see loop.log")
        found = margins(folder)
    except MeasurementError as error:
        print(f"kahshelf.loop: error: {error}", file=sys.stderr)
        return 1
    for name, (margin, crossing) in found.items():
        print(f"pm_{name}_deg = {margin:.4g}")
        print(f"ugf_{name}_khz = {crossing / 1e3:.4g}")
    print(f"phase_margin_deg = {min(margin for margin, _ in found.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
