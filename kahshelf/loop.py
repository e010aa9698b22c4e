"""Loop gain and phase margin of the feedback loops of shelf_ip, by Middlebrook's double injection.

Each loop is broken at one gate inside its cell's netlist, as signoff hands it over, by a
series voltage source and a shunt current source (a Tian probe). Both sources carry no DC,
so the operating point is that of the closed loop. The loop gain comes from the voltage
and current return ratios: T = (Tv*Ti - 1) / (Tv + Ti + 2). The conveyor loop is measured
over a sweep of DC input current from 0 to the top of the dr bench's THD ladder.

A loop whose gain never reaches 1 has no crossing, so no margin. It prints its peak gain
and enters the worst margin, phase_margin_deg, as 0 degrees, so it fails the stability row:
the conveyor has then lost the regulation that holds its input, which is a fault of the
loop and not a stable point.

An extracted logcore comes flat, one device a finger. There every finger whose drain,
gate and source match the schematic device is cut, and their widths must add up to the
schematic width read from circuits/logcore.sp; the follower nets go by their flat names
(xf1_ob). Each loop runs in its own ngspice process.

Past I_DC a cold operating point of the extracted core can stall for half an hour, so
every loop in the sweep's test mode starts from a seed: the node voltages of that
input, reached from a cold operating point at zero input by a DC sweep in fine steps
and, where the sweep loses the solution, by single operating points each started
from the last. A deck gets its seed as a .nodeset, which is released before the
solution, so the operating point is the circuit's own. The seeds are found on the
cells without probes, which carry no DC. Near clipping at slow and 1.32 V the
probe on the gate of the bias generator's XNS stops the climb, and without the
probes it gets through.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kahshelf import MeasurementError, command_environment, run_ngspice, wave

FREQUENCIES = "dec 20 10 100meg"
TESTER_PF = 100

LOOP_WORKERS = 3

# Top of the THD ladder in benches/dr.sp (a test holds the two equal)
DR_LADDER_TOP = 3.3e-6

# Margin that a loop without a unity crossing counts as in the worst
NO_CROSSING_DEG = 0.0

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Two widths agree within this share; a missing finger of a 4-finger device is 25 %
WIDTH_TOLERANCE = 0.005

# Seeds. In 0.1 uA steps the DC sweep loses the solution at tt between 3.1 and
# 3.2 uA, where the core clips. In 10 nA steps it gets through at tt, and single
# operating points take over where it stops (3.18 uA at slow, 2.99 uA at fast).
SWEEP_STEP = 1e-8
SWEEP_MODE = (0, 0, 0)
SWEEP_MATCH = 0.01
SMALLEST_STEP = 1e-13
STEP_LIMIT = 200
START_RECORD = "loop_start.txt"
SWEEP_RECORD = "loop_sweep.txt"
STEP_RECORD = "loop_step.txt"
SEED_CELLS = "seed_cells.spice"


def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current return ratios (complex arrays)."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def _checked_gain(f, gain):
    f = np.asarray(f, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if f.ndim != 1 or f.size < 3 or f.size != gain.size or not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain record is short or not finite")
    return f, gain


def peak_gain(f, gain):
    """Largest |T| of a checked record."""
    _, gain = _checked_gain(f, gain)
    return float(np.abs(gain).max())


def phase_margin(f, gain):
    """Phase margin in degrees at the last unity crossing of |T| from above, and that frequency.

    The margin is 180 degrees less the phase lag of T there, with the lag taken in
    [0, 360), so a lag past 180 degrees or a loop with positive feedback gives a
    negative margin. A loop that another loop holds at low frequency has a band-pass
    loop gain, which is why only the crossing is looked at.
    """
    f, gain = _checked_gain(f, gain)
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


def ladder_top(text):
    """Largest amplitude, in amperes, of the 'set amps = ( ... )' list of a dr deck."""
    match = re.search(r"(?im)^\s*set\s+amps\s*=\s*\(([^)]*)\)", text)
    if not match or not match.group(1).split():
        raise MeasurementError("the dr deck has no amplitude list")
    return max(spice_number(word) for word in match.group(1).split())


def conveyor_inputs(top=DR_LADDER_TOP):
    """DC inputs of the conveyor sweep, in amperes: 0.3 uA steps, then 0.1 uA over the top 0.9 uA."""
    tenths = round(top / 1e-7)
    if tenths <= 0 or abs(tenths * 1e-7 - top) > 1e-12:
        raise MeasurementError(f"the sweep top {top:g} A is not a positive multiple of 0.1 uA")

    # the common-gate current, and with it the margin, is smallest at the top
    fine = max(tenths - 9, 0)
    return [step * 1e-7 for step in list(range(0, fine, 3)) + list(range(fine, tenths + 1))]


def input_label(current):
    """Figure label of a DC input, 3.3e-6 -> 'i3p3u'."""
    return "i" + f"{current * 1e6:.1f}".replace("-", "m").replace(".", "p") + "u"


# Loops: (name, cell, instance, gate node, DC input, test mode (test_en, test_sel1, test_sel0)).
# The gate of that instance moves to a new node inside its cell, and the probe joins the two.
# An E-cell loop is cut at its lift's gate, ahead of both halves of the pair. A cut
# at the reference gate alone leaves the return through the output half, the state
# capacitor and the follower closed, and that path sets the margin of E-cell 2.
LOOPS = [(f"conveyor_{input_label(dc)}", "conveyor", "xmcg", "vreg", dc, (0, 0, 0)) for dc in conveyor_inputs()] + [
    ("conveyor_tester", "conveyor", "xmcg", "vreg", 0.0, (1, 0, 0)),
    ("compressor", "logcore", "xmf", "mfg", 0.0, (0, 0, 0)),
    ("ecell1", "logcore", "xme1f", "g1d", 0.0, (0, 0, 0)),
    ("ecell2", "logcore", "xme2f", "g2d", 0.0, (0, 0, 0)),
    ("bias", "bias_gen", "xns", "vg", 0.0, (0, 0, 0)),
    ("follower1", "state_follower#xf1", "xms", "ob", 0.0, (0, 0, 0)),
    ("follower2", "state_follower#xf2", "xms", "ob", 0.0, (0, 0, 0)),
    ("follower1_tester", "state_follower#xf1", "xms", "ob", 0.0, (1, 0, 1)),
    ("follower2_tester", "state_follower#xf2", "xms", "ob", 0.0, (1, 1, 0)),
    ("mirror", "output_mirror", "xpm1", "vgm", 0.0, (0, 0, 0)),
]

# The core's loops and the output mirror's again near the top of the class-A range, where the
# states carry least, the followers' output poles sit lowest and ey carries 0.3 uA. Past I_DC
# the core clips and its states are off. They print their own worst, core_top_margin_deg,
# beside phase_margin_deg.
CORE_TOP_INPUT = 2.7e-6
CORE_TOP_LABEL = input_label(CORE_TOP_INPUT)
CORE_TOP_LOOPS = ("compressor", "ecell1", "ecell2", "bias", "follower1", "follower2", "mirror")
LOOPS += [(f"{name}_{CORE_TOP_LABEL}", cell, instance, gate, CORE_TOP_INPUT, mode)
          for name, cell, instance, gate, _, mode in LOOPS if name in CORE_TOP_LOOPS]

# Where each cell sits in shelf_ip
PATHS = {"conveyor": "xdut.xfilt.xconv", "bias_gen": "xdut.xfilt.xbias", "logcore": "xdut.xfilt.xcore",
         "output_mirror": "xdut.xfilt.xout",
         "state_follower#xf1": "xdut.xfilt.xcore.xf1", "state_follower#xf2": "xdut.xfilt.xcore.xf2"}

# Cells that an extracted logcore holds flat; the others stay schematic
FLAT_CELLS = ("logcore", "state_follower")


def spice_number(word):
    """A SPICE value with an optional scale suffix, '5u' -> 5e-6."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise MeasurementError(f"garbled value {word!r}")
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
             "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1)) * scale


def _joined(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def _subcircuit_span(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text, re.S)
    if not match:
        raise MeasurementError(f"the netlist has no .subckt {name}")
    return match.span()


def _with_probe(joined, net, tag):
    probe = [f"vtian_{tag} {net}_{tag} {net} dc 0 ac 0", f"itian_{tag} 0 {net}_{tag} dc 0 ac 0"]
    end = next(index for index in range(len(joined) - 1, -1, -1) if joined[index].lower().startswith(".ends"))
    return "\n".join(joined[:end] + probe + joined[end:])


def _cut_gate(body, instance, gate, tag):
    """Move the gate of one instance to a new node and put the probe between it and the old one."""
    joined = _joined(body.split("\n"))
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
    return _with_probe(joined, gate, tag)


def _mos(words):
    """(nodes, model, parameters) of a MOS line, or None for any other line."""
    plain = [word.lower() for word in words if "=" not in word]
    if len(plain) != 6 or plain[5] not in MOS_MODELS or not plain[0].startswith(("x", "m")):
        return None
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
    return plain[1:5], plain[5], parameters


def schematic_device(text, cell, instance, mapping=None, prefix=""):
    """(drain, gate, source, total width) of one MOS of a schematic cell, nets as seen from outside.

    mapping takes the cell's ports to the nets of the cell above; the inner nets
    get the flat prefix (ob of instance xf1 is xf1_ob).
    """
    start, end = _subcircuit_span(text, cell)
    body = _joined(text[start:end].split("\n"))
    ports = [word.lower() for word in body[0].split()[2:] if "=" not in word]
    for line in body[1:]:
        words = line.split("$")[0].split()
        if words and words[0].lower() == instance:
            device = _mos(words)
            if device is None or "w" not in device[2]:
                raise MeasurementError(f"{cell}: {instance} is no MOS with a width: {line.strip()}")
            nets = []
            for net in device[0][:3]:
                if mapping is not None and net in ports:
                    nets.append(mapping[net])
                else:
                    nets.append(prefix + net)
            return (*nets, spice_number(device[2]["w"]))
    raise MeasurementError(f"{cell} has no instance {instance}")


def is_flat(text):
    """True when the logcore of the netlist holds no state_follower instance, as an extracted one."""
    start, end = _subcircuit_span(text, "logcore")
    for line in _joined(text[start:end].split("\n"))[1:]:
        words = [word.lower() for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0].startswith("x") and words[-1] == "state_follower":
            return False
    return True


def cut_fingers(body, drain, gate, source, width, tag):
    """Cut the gate of every device of a flat cell that has these drain, gate and source nets.

    Drain and source may be swapped. The widths of the devices found must add up to
    the schematic width, or a finger is missing or foreign. Returns the body with the
    probe in it and the number of devices cut.
    """
    joined = _joined(body.split("\n"))
    found = []
    for index, line in enumerate(joined):
        words = line.split()
        device = _mos(words) if words else None
        if device is None:
            continue
        (d, g, s, _), _, parameters = device
        if g != gate or {d, s} != {drain, source}:
            continue
        if "w" not in parameters:
            raise MeasurementError(f"device without a width: {line.strip()}")
        if parameters.get("ng", "1") not in ("1", "1.0"):
            raise MeasurementError(f"an extracted device has more than one finger: {line.strip()}")
        found.append((index, spice_number(parameters["w"])))
    if not found:
        raise MeasurementError(f"no device with drain {drain}, gate {gate} and source {source}")
    total = sum(share for _, share in found)
    if abs(total - width) > WIDTH_TOLERANCE * width:
        raise MeasurementError(f"devices on {drain} {gate} {source} add up to {total * 1e6:.4g} um, "
                               f"the schematic has {width * 1e6:.4g} um")
    for index, _ in found:
        words = joined[index].split()
        words[2] = f"{gate}_{tag}"
        joined[index] = " ".join(words)
    return _with_probe(joined, gate, tag), len(found)


def _instance_ports(text, owner, base="state_follower"):
    """{port: net} of a follower instance in the schematic logcore."""
    start, end = _subcircuit_span(text, "logcore")
    for line in _joined(text[start:end].split("\n"))[1:]:
        words = [word.lower() for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0] == owner and words[-1] == base:
            follower_start, follower_end = _subcircuit_span(text, base)
            header = text[follower_start:follower_end].split("\n")[0].split()
            ports = [word.lower() for word in header[2:] if "=" not in word]
            if len(ports) != len(words) - 2:
                raise MeasurementError(f"{owner} gives {len(words) - 2} nets to {base} of {len(ports)} ports")
            return dict(zip(ports, words[1:-1]))
    raise MeasurementError(f"logcore has no instance {owner} of {base}")


def probed_netlist(text, schematic=None):
    """The cells' netlist with one Tian probe in every loop of LOOPS, all at zero.

    Returns the netlist and {probe tag: (path, net)} of each cut. A flat logcore is cut
    finger by finger against the schematic logcore text (circuits/logcore.sp).
    """
    flat = is_flat(text)
    if flat and schematic is None:
        raise MeasurementError("the logcore is flat, and no schematic logcore was given to cut it by")
    sites = {}
    for name, cell, instance, gate, _, _ in LOOPS:
        tag = name.split("_")[0]
        if tag in sites:
            continue
        if flat and cell.split("#")[0] in FLAT_CELLS:
            if "#" in cell:
                base, owner = cell.split("#")
                drain, cut, source, width = schematic_device(
                    schematic, base, instance, _instance_ports(schematic, owner, base), f"{owner}_")
            else:
                drain, cut, source, width = schematic_device(schematic, cell, instance)
            start, end = _subcircuit_span(text, "logcore")
            try:
                body, _ = cut_fingers(text[start:end], drain, cut, source, width, tag)
            except MeasurementError as error:
                raise MeasurementError(f"loop {name}: {error}") from None
            text = text[:start] + body + "\n" + text[end:]
            sites[tag] = (PATHS["logcore"], cut)
        elif "#" in cell:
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
            sites[tag] = (PATHS[cell], gate)
        else:
            start, end = _subcircuit_span(text, cell)
            text = text[:start] + _cut_gate(text[start:end], instance, gate, tag) + "\n" + text[end:]
            sites[tag] = (PATHS[cell], gate)
    return text, sites


# Solver settings tried in turn on a loop whose operating point fails. Just past
# clipping at slow (3.2 uA), Newton with Sparse 1.3 does not converge even from the
# exact solution, and with KLU it does. At fast, KLU leaves the nodes of the idle DAC
# units stepping by more than the tolerance, and Sparse does not. Newton from a cold
# start can run into non-finite iterates near I_DC. Skipping the first Newton pass
# does not move the operating point. The 1 Tohm node shunt is set for every deck by
# the bench fixture, so it is no retry of its own here.
SOLVER_OPTIONS = ["", ".option klu", ".option noopiter"]
SOLVERS = SOLVER_OPTIONS[:2]

# When Newton, gmin and source stepping all fail, ngspice runs a short transient and
# goes on from wherever it stopped, which is no DC solution. Such a run counts as failed.
TRANSIENT_OP = "Transient op"

# Newton alone from the seed, so that a step which fails is halved at once
NEWTON_ONLY = "optran 1 0 0 0 0 0"


def circuit(vdd, root, header, dc, mode, cells="probed_cells.spice"):
    """The netlist lines of shelf_ip in its bench, at one DC input and test mode, with the cells from cells."""
    enable, high, low = mode
    bench = root / "benches"
    return [
        f".include {header}",
        f".include {cells}",
        f".include {bench / '..' / 'circuits' / 'shelf_filter.sp'}",
        f".include {bench / '..' / 'circuits' / 'shelf_ip.sp'}",
        f".include {bench / 'fixture.inc'}",
        f"vdd vdd 0 {vdd}",
        f"iin_src 0 iin dc {dc:.10g}",
        f"ctester tpad 0 {TESTER_PF}p",
        *([f".include {bench / 'idle_pad.inc'}"] if not enable else []),
        f"vc4 dac_code4 0 {vdd}",
        *(f"vc{bit} dac_code{bit} 0 0" for bit in range(4)),
        f"ven test_en 0 {enable * vdd}", f"vs1 test_sel1 0 {high * vdd}", f"vs0 test_sel0 0 {low * vdd}",
        f"vrst rst_n 0 {vdd}",
        "xdut vdd 0 iin iout ibias iref dac_code4 dac_code3 dac_code2 dac_code1 dac_code0",
        "+ test_en test_sel1 test_sel0 rst_n tpad shelf_ip",
    ]


def deck(vdd, root, sites, header, loop, options="", seed=None):
    """An ngspice deck that runs both injections for one loop of LOOPS and writes its Tv and Ti records.

    The driven side of a cut sits one volt below its gate side across the unit AC
    source, so a cut net that is a port of its cell needs no outer name.
    """
    name, _, _, _, dc, mode = loop
    tag = name.split("_")[0]
    path, net = sites[tag]
    source = f"v.{path}.vtian_{tag}"
    current = f"i.{path}.itian_{tag}"
    x = f"{path}.{net}_{tag}"
    lines = [
        f"* loop: Tian probe in loop {name} of shelf_ip",
        *circuit(vdd, root, header, dc, mode),
        *([f".include {seed}"] if seed else []),
        *([options] if options else []),
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"alter @{source}[acmag] = 1", f"ac {FREQUENCIES}",
        f"let tv = -(v({x}) - 1)/v({x})", f"wrdata loop_{name}_tv.txt tv", "destroy all",
        f"alter @{source}[acmag] = 0", f"alter @{current}[acmag] = 1", f"ac {FREQUENCIES}",
        f"let ti = i({source})/(1 - i({source}))", f"wrdata loop_{name}_ti.txt ti",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def failure(code, output, errors, records):
    """Why an ngspice run gave no operating point or no records, or None when it did."""
    if code or errors:
        return f"exit {code}, {errors[:1]}"
    if TRANSIENT_OP in output:
        return "operating point left by the transient fallback"
    missing = [Path(record).name for record in records if not Path(record).exists()]
    if missing:
        return f"no {', '.join(missing)}"
    return None


def run_loop(folder, vdd, root, sites, header, loop, seed=None):
    """Simulate one loop, trying SOLVER_OPTIONS in turn; returns the setting that got through."""
    name = loop[0]
    records = [folder / f"loop_{name}_tv.txt", folder / f"loop_{name}_ti.txt"]
    tried = []
    for options in SOLVER_OPTIONS:
        for record in records:
            record.unlink(missing_ok=True)
        (folder / f"loop_{name}.sp").write_text(deck(vdd, root, sites, header, loop, options, seed))
        reason = failure(*run_ngspice(folder, f"loop_{name}.sp"), records)
        if reason is None:
            return options
        tried.append(f"{options or 'defaults'}: {reason}")
    raise MeasurementError(f"loop {name}: ngspice failed with every solver setting ({'; '.join(tried)}); "
                           f"see loop_{name}.log")


# seeds

def _seed_deck(title, vdd, root, header, dc, seed, analysis, record, options=""):
    return "\n".join([
        f"* loop: {title}",
        *circuit(vdd, root, header, dc, SWEEP_MODE, SEED_CELLS),
        *([options] if options else []),
        *([f".include {seed}", ".control", NEWTON_ONLY] if seed else [".control"]),
        "set wr_singlescale", "set wr_vecnames", analysis, f"wrdata {record} all",
        ".endc", ".end", "",
    ])


def start_deck(vdd, root, header):
    """An ngspice deck that finds the cold operating point at zero input in the sweep's test mode."""
    return _seed_deck("operating point at zero input that starts the seeds", vdd, root, header, 0.0, None,
                      "op", START_RECORD)


def sweep_deck(vdd, root, header, top, seed, step=SWEEP_STEP):
    """An ngspice deck that sweeps the input from zero, seeded at zero, and writes every node at every step."""
    return _seed_deck("DC sweep of the conveyor input that seeds the loop operating points", vdd, root,
                      header, 0.0, seed, f"dc iin_src 0 {top:.10g} {step:.10g}", SWEEP_RECORD)


def step_deck(vdd, root, header, current, seed, options=""):
    """An ngspice deck that finds the operating point at one input from the seed of a neighbour."""
    return _seed_deck(f"operating point at {current:.10g} A of input from its neighbour", vdd, root, header,
                      current, seed, "op", STEP_RECORD, options)


def _voltages(names, values, path):
    voltages = {}
    for name, value in zip(names, values):
        # branch currents and device-internal nodes
        if "#" in name:
            continue
        if re.search(r"[\s()=,]", name):
            raise MeasurementError(f"{path}: node name {name!r} cannot go in a .nodeset")
        voltages.setdefault(name, float(value))
    if not voltages:
        raise MeasurementError(f"{path}: no node voltages in the record")
    return voltages


def read_solution(path):
    """{node: voltage} of an operating point that ngspice wrote with wrdata: a line of names, a line of values."""
    try:
        lines = [line.split() for line in Path(path).read_text(encoding="ascii").split("\n") if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read operating point ({error})") from None
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasurementError(f"{path}: expected one line of names and one of as many values")
    return _voltages(lines[0], [wave.read_number(token, path, 2) for token in lines[1]], path)


def read_sweep(path):
    """[(input, {node: voltage})] of every point of a DC sweep record, in order."""
    names, data = wave.read(path)
    columns = [index for index, name in enumerate(names) if index and name != names[0]]
    return [(float(row[0]), _voltages([names[index] for index in columns], row[columns], path)) for row in data]


def nodeset(voltages):
    """.nodeset lines of {node: voltage}."""
    if not voltages:
        raise MeasurementError("no node voltages to seed")
    return "".join(f".nodeset v({name})={value:.10g}\n" for name, value in voltages.items())


def climb(run, start, voltages, targets, step=SWEEP_STEP):
    """Operating points at every target above start, each reached from the last one.

    run(current, voltages) returns the operating point at current found from the seed
    voltages, or None. A step that fails is halved and one that passes doubled, up to
    ten sweep steps. Returns ({target: voltages}, number of runs).
    """
    found = {}
    current = start
    runs = 0
    for target in sorted(targets):
        while current < target - SWEEP_MATCH * SWEEP_STEP:
            if runs >= STEP_LIMIT or step < SMALLEST_STEP:
                raise MeasurementError(f"no operating point past {current:.10g} A of input after {runs} steps "
                                       f"(step {step:.3g} A)")
            following = target if current + step >= target - SWEEP_MATCH * SWEEP_STEP else current + step
            reached = run(following, voltages)
            runs += 1
            if reached is None:
                step /= 2
                continue
            current, voltages = following, reached
            step = min(2 * step, 10 * SWEEP_STEP)
        found[target] = voltages
    return found, runs


def seed_points(folder, vdd, root, header, inputs):
    """Operating points of the sweep's test mode at every input, as {input: seed file}, and how they were found.

    A cold operating point at zero input starts a DC sweep in SWEEP_STEP steps. Where
    the sweep loses the solution, the rest of the inputs are reached by single
    operating points, each from the last.
    """
    records = [folder / name for name in (START_RECORD, SWEEP_RECORD, STEP_RECORD)]
    for record in records:
        record.unlink(missing_ok=True)
    (folder / "loop_start.sp").write_text(start_deck(vdd, root, header))
    reason = failure(*run_ngspice(folder, "loop_start.sp"), records[:1])
    if reason:
        raise MeasurementError(f"no operating point at zero input ({reason}); see loop_start.log")
    points = [(0.0, read_solution(records[0]))]
    (folder / "loop_seed_start.inc").write_text(nodeset(points[0][1]))

    # the sweep stops where Newton loses the solution, and the points before stand
    (folder / "loop_sweep.sp").write_text(sweep_deck(vdd, root, header, max(inputs), "loop_seed_start.inc"))
    stopped = failure(*run_ngspice(folder, "loop_sweep.sp"), records[1:2])
    try:
        points += read_sweep(records[1])
    except MeasurementError:
        if not stopped:
            raise
    reached = points[-1][0]

    def solve(current, voltages):
        (folder / "loop_step.inc").write_text(nodeset(voltages))
        for options in SOLVERS:
            records[2].unlink(missing_ok=True)
            (folder / "loop_step.sp").write_text(step_deck(vdd, root, header, current, "loop_step.inc", options))
            if not failure(*run_ngspice(folder, "loop_step.sp"), records[2:]):
                return read_solution(records[2])
        return None

    found = {}
    for current in inputs:
        if current <= reached + SWEEP_MATCH * SWEEP_STEP:
            nearest = min(points, key=lambda point: abs(point[0] - current))
            if abs(nearest[0] - current) > SWEEP_MATCH * SWEEP_STEP:
                raise MeasurementError(f"the seeding sweep has no point at {current:.4g} A")
            found[current] = nearest[1]
    climbed, runs = climb(solve, reached, points[-1][1], [current for current in inputs if current not in found])
    found.update(climbed)

    files = {}
    for current, voltages in found.items():
        files[current] = f"loop_seed_{input_label(current)}.inc"
        (folder / files[current]).write_text(nodeset(voltages))
    return files, (f"loop: seeds from a DC sweep up to {reached * 1e6:.3f} uA"
                   + (f" and {runs} single operating points above" if runs else ""))


def run_all(folder, vdd, root, sites, header):
    """Simulate every loop of LOOPS; returns {loop: solver setting} and how the seeds were found.

    The seeds and the loops in other test modes start at once. The seeded loops wait
    for their seeds.
    """
    seeded = [loop for loop in LOOPS if loop[5] == SWEEP_MODE]
    with ThreadPoolExecutor(max_workers=LOOP_WORKERS) as pool:
        seeds = pool.submit(seed_points, folder, vdd, root, header, sorted({loop[4] for loop in seeded}))
        futures = {loop[0]: pool.submit(run_loop, folder, vdd, root, sites, header, loop)
                   for loop in LOOPS if loop[5] != SWEEP_MODE}
        files, summary = seeds.result()
        for loop in seeded:
            futures[loop[0]] = pool.submit(run_loop, folder, vdd, root, sites, header, loop, files[loop[4]])
        return {name: futures[name].result() for name, *_ in LOOPS}, summary


def _complex(path):
    names, data = wave.read(path)
    if len(names) != 3:
        raise MeasurementError(f"{path}: expected frequency, real and imaginary columns, found {len(names)}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def judge(f, gain):
    """(margin, crossing, None) of a loop with a unity crossing, or (None, None, peak) of one without."""
    peak = peak_gain(f, gain)
    if peak <= 1:
        return None, None, peak
    margin, crossing = phase_margin(f, gain)
    return margin, crossing, peak


def margins(folder):
    """{loop: (phase margin in degrees or None, crossing in Hz or None, peak |T|)} from the records in folder."""
    found = {}
    for name, *_ in LOOPS:
        f, tv = _complex(Path(folder) / f"loop_{name}_tv.txt")
        f_i, ti = _complex(Path(folder) / f"loop_{name}_ti.txt")
        if f.shape != f_i.shape or not np.allclose(f, f_i):
            raise MeasurementError(f"loop {name}: the two injections have different frequencies")
        try:
            found[name] = judge(f, loop_gain(tv, ti))
        except MeasurementError as error:
            raise MeasurementError(f"loop {name}: {error}") from None
    return found


def worst_margin(found):
    """Smallest margin of every loop, a loop without a unity crossing counting as NO_CROSSING_DEG."""
    if not found:
        raise MeasurementError("no loop measured")
    return min(NO_CROSSING_DEG if margin is None else margin for margin, _, _ in found.values())


def report(found):
    """The lines that the bench prints."""
    lines = []
    for name, (margin, crossing, peak) in found.items():
        if margin is None:
            lines.append(f"loop {name}: the loop gain peaks at {peak:.3g} and never reaches 1, "
                         f"counted as {NO_CROSSING_DEG:g} deg in the worst margin")
            lines.append(f"peak_{name} = {peak:.4g}")
        else:
            lines.append(f"pm_{name}_deg = {margin:.4g}")
            lines.append(f"ugf_{name}_khz = {crossing / 1e3:.4g}")
    core_top = {name: value for name, value in found.items() if name.endswith("_" + CORE_TOP_LABEL)
                and not name.startswith("conveyor_")}
    rest = {name: value for name, value in found.items() if name not in core_top}
    lines.append(f"phase_margin_deg = {worst_margin(rest):.4g}")
    if core_top:
        lines.append(f"core_top_margin_deg = {worst_margin(core_top):.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kahshelf.loop", description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    try:
        folder, netlist, header, vdd, _ = command_environment()
    except MeasurementError as error:
        print(f"kahshelf.loop: error: {error}", file=sys.stderr)
        return 2
    try:
        schematic = None
        if is_flat(netlist):
            try:
                schematic = (Path.cwd() / "circuits" / "logcore.sp").read_text()
            except OSError as error:
                raise MeasurementError(f"the logcore is flat and its schematic cannot be read ({error})") from None
        probed, sites = probed_netlist(netlist, schematic)
        (folder / "probed_cells.spice").write_text(probed)
        (folder / SEED_CELLS).write_text(netlist)
        settings, summary = run_all(folder, vdd, Path.cwd(), sites, header)
        lines = report(margins(folder))
    except MeasurementError as error:
        print(f"kahshelf.loop: error: {error}", file=sys.stderr)
        return 1
    print(summary)
    for name, options in settings.items():
        if options:
            print(f"loop {name}: operating point found with '{options}'")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
