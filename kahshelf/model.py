"""The Verilog-A model of the core against the transistors of shelf_ip, at one corner."""

import argparse
import csv
import io
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kahshelf import MeasurementError, command_environment, fit, post, run_ngspice, spectrum, wave
from kahshelf.headroom import BOLTZMANN_OVER_Q, joined_lines
from kahshelf.loop import schematic_device, spice_number

MID_CODE = 16
CODES = range(32)

# response figures, as benches/ac.sp takes them
DC_AT_HZ = 1.0
GAIN_AT_HZ = 6000.0
SHELF_AT_HZ = (500.0, 6000.0)
UPPER_FROM_HZ, UPPER_DROP_DB = 100.0, 4.0
LOWER_FROM_HZ, LOWER_DROP_DB = 500.0, 1.0

CAP_AT_HZ = 1e3
STATE_NETS = ("v1c", "v2c")

# Log devices whose law the model takes: (device, its cascode, source currents swept).
# Each is swept at its source with its cascode in place, so the drain moves as in the core.
LAW_DEVICES = {
    "array": ("xmx1", ("xmxc1",), np.geomspace(30e-9, 4.5e-6, 31)),
    "e1": ("xme1o", ("xme1oca", "xme1ocb"), np.geomspace(0.8e-9, 80e-9, 31)),
    "e2": ("xme2o", ("xme2oc",), np.geomspace(8e-9, 800e-9, 31)),
}
LAW_FIT_LIMIT = 0.01

# The array's source voltage falls faster than the ln^2 law as the current rises, as if
# about 600 ohm sat in series with the source, so its law also carries that resistance.
SERIES_LAWS = ("array",)

# State followers, capacitor net and output net. Both capacitor nets move together in the
# sweep, so E-cell 1 keeps its output current and each follower carries its own load.
FOLLOWERS = {"f1": ("v1c", "v1"), "f2": ("v2c", "v2")}
FOLLOWER_SWING = np.linspace(-0.03, 0.03, 13)
FOLLOWER_FIT_LIMIT_V = 1e-4

# The pinch-off of the log devices moves with their gate and with their cascode's drain. Each group,
# (units, cascodes, units of I_DC/2 at rest), is swept about its levels with its source current held
# at rest, and the source voltage read. The gate is swept on the x1 expander only, as the law is.
PINCH_GROUPS = {
    "x": (("xmx1",), ("xmxc1",), 1),
    "c": (("xmc1", "xmc2"), ("xmcc1", "xmcc2"), 2),
}
PINCH_SWEEPS = (("x", "gate"), ("x", "drain"), ("c", "drain"))
PINCH_SWING = np.linspace(-0.03, 0.03, 7)
PINCH_FIT_LIMIT_V = 1e-5

# The state capacitors come out of the core for the gate's admittance run, because the model
# returns C1 and C2 to vg itself. The run sweeps the band of the THD checks' harmonics.
GATE_NET = "vg"
GATE_SWEEP = "ac dec 5 100 100k"
ADMITTANCE_FIT_LIMIT = 0.02

# Compressor shunt, its gate follower and the follower's bias, each a series stack from its top
# device down. The law is fitted from 1 uA up, because below that the bias leaves saturation
# at fast and the law bends away.
SHUNT_DEVICES = (("xmf",), ("xmfsa", "xmfsb"), ("xmfba", "xmfbb", "xmfbc", "xmfbd", "xmfbe"))
SHUNT_SWEEP = np.arange(-0.2, 0.1501, 0.01)
SHUNT_CURRENTS = (1e-6, 8e-6)

# conveyor input and output mirror swing about their operating points, as shares of I_DC
TRANSFER_SWING = np.linspace(-0.5, 0.5, 9)
CONVEYOR_STEP_V = 0.02
TRANSFER_FIT_LIMIT = 1e-4

# The conveyor's lag is read at 10 kHz against its response at 10 Hz, below the regulator's doublet
# near 200 Hz. From 4 to 60 kHz, where the THD checks' harmonics lie, it moves by under 2 % at tt.
LAG_SWEEP = "ac dec 1 10 10k"
LAG_AT_HZ = 1e4
LAG_FIT_LIMIT = 0.02
CONDUCTANCE_FIT_LIMIT = 0.05
MIRROR_SWEEP = "ac dec 5 100 100k"

# DAC outputs as the model card names them, and the core ports they feed
DAC_OUTPUTS = {"itun1c": "v1c", "itun1e": "g1d", "itun2c": "v2c", "itun2e": "g2d"}
CORE_INPUT = "in"
CORE_OUTPUT = "ey"

# shelf_filter's instances, and where shelf_filter sits in the benches
CORE_INSTANCE = "xcore"
CONVEYOR_INSTANCE = "xconv"
MIRROR_INSTANCE = "xout"
BIAS_INSTANCE = "xbias"
FILTER_PATH = "xdut.xfilt"

# A sweep is recorded only where the model meets the transistors at its checked points: the
# 6 kHz gain within the specification's model-agreement limit, and THD within 3 dB at the thd
# bench's tone and at the same amplitude at 3 kHz.
GAIN_AGREEMENT_DB = 0.5
THD_AGREEMENT_DB = 3.0
SECOND_CHECK_HZ = 3e3

# model sweeps
SWEEP_AMPLITUDES = (0.1e-6, 0.2e-6, 0.3e-6, 0.5e-6, 0.7e-6, 1.0e-6, 1.5e-6, 2.0e-6, 2.5e-6, 2.8e-6, 3.0e-6)
SWEEP_FREQUENCIES = (100.0, 200.0, 300.0, 500.0, 700.0, 1e3, 1.5e3, 2e3, 3e3, 4e3, 5e3, 6e3, 8e3)
SWEEP_AMPLITUDE = 1e-6
SWEEP_SETTLE_S = 2e-3
SWEEP_PERIODS = 5
SWEEP_POINTS_PER_PERIOD = 500
SWEEP_STEP_S = 2e-6

# the transistor THD runs beside the block simulations
WORKERS = 2

CAPACITOR_MODELS = ("cap_cmim", "cparasitic")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
WIDTH_TOLERANCE = 0.005

PRINTED = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


# ngspice output


def printed(output, names):
    """{name: value} of ngspice's 'name = value' lines; every name must appear, finite."""
    found = {}
    for line in output.split("\n"):
        match = PRINTED.match(line)
        if match and match.group(1).lower() in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"garbled value in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"non-finite value in {line.strip()!r}")
            found[match.group(1).lower()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no {', '.join(missing)}")
    return found


def printed_points(output, marker, names):
    """[(key, {name: value})] of the values printed after each 'MARKER key' line, in order."""
    points = []
    key, block = None, []
    for line in output.split("\n"):
        words = line.split()
        if len(words) == 2 and words[0] == marker:
            if key is not None:
                points.append((key, printed("\n".join(block), names)))
            key, block = words[1], []
        elif key is not None:
            block.append(line)
    if key is None:
        raise MeasurementError(f"ngspice printed no '{marker}' line")
    points.append((key, printed("\n".join(block), names)))
    return points


def ngspice(folder, name, text):
    """Write and run one deck, and return its output; any error fails."""
    (folder / f"{name}.sp").write_text(text)
    code, output, errors = run_ngspice(folder, f"{name}.sp")
    if code or errors:
        raise MeasurementError(f"ngspice failed on {name}.sp (exit {code}): {errors[:2]}; see {name}.log")
    return output


# netlists


def subcircuit(text, name):
    """(ports, element lines) of one .subckt, continuations joined and comments dropped."""
    ports, body = None, []
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, body = [word.lower() for word in words[2:] if "=" not in word], []
        elif keyword == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(line)
    raise MeasurementError(f"the netlist has no complete .subckt {name}")


def core_nets(netlist, filter_text):
    """{core port: the net of shelf_filter on it}."""
    ports, _ = subcircuit(netlist, "logcore")
    _, lines = subcircuit(filter_text, "shelf_filter")
    instance = [line.split() for line in lines if line.split()[0].lower() == CORE_INSTANCE]
    if len(instance) != 1 or instance[0][-1].lower() != "logcore" or len(instance[0]) != len(ports) + 2:
        raise MeasurementError(f"shelf_filter has no instance {CORE_INSTANCE} of logcore with {len(ports)} nets")
    return dict(zip(ports, (word.lower() for word in instance[0][1:-1])))


def probe_paths(netlist, filter_text, nets):
    """{core net: its name in the benches}; a port takes shelf_filter's net, an inner net the core's path."""
    outside = core_nets(netlist, filter_text)
    return {net: f"{FILTER_PATH}.{outside[net]}" if net in outside
            else f"{FILTER_PATH}.{CORE_INSTANCE}.{net}" for net in nets}


def probed_filter(text, core_ports):
    """shelf_filter with a 0 V source from the conveyor into the core (vprobe_u, carrying u) and one
    from the output mirror into the core (vprobe_y, carrying x1 + x2)."""
    _, lines = subcircuit(text, "shelf_filter")
    instances = {line.split()[0].lower(): line.split() for line in lines}
    for name in (CORE_INSTANCE, CONVEYOR_INSTANCE, MIRROR_INSTANCE):
        if name not in instances:
            raise MeasurementError(f"shelf_filter has no instance {name}")
    core = [word.lower() for word in instances[CORE_INSTANCE][1:-1]]
    if len(core) != len(core_ports):
        raise MeasurementError(f"shelf_filter gives the core {len(core)} nets for {len(core_ports)} ports")
    cut = {CONVEYOR_INSTANCE: core[core_ports.index(CORE_INPUT)], MIRROR_INSTANCE: core[core_ports.index(CORE_OUTPUT)]}
    probed = []
    for line in joined_lines(text):
        words = line.split()
        name = words[0].lower()
        if name in cut:
            nets = [word.lower() for word in words[1:-1]]
            if nets.count(cut[name]) != 1:
                raise MeasurementError(f"{name} does not meet the core on {cut[name]} once")
            words = [f"{word}_probe" if word.lower() == cut[name] else word for word in words]
        elif name == ".ends":
            probed += [f"vprobe_u {cut[CONVEYOR_INSTANCE]}_probe {cut[CONVEYOR_INSTANCE]} 0",
                       f"vprobe_y {cut[MIRROR_INSTANCE]}_probe {cut[MIRROR_INSTANCE]} 0"]
        probed.append(" ".join(words))
    return "\n".join(probed) + "\n"


def element(line):
    """(name, nets, model or None, parameter words) of a C or X line, or None for any other line."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "c":
        if len(words) < 4:
            raise MeasurementError(f"garbled capacitor {line!r}")
        return words[0], [word.lower() for word in words[1:3]], None, words[3:]
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise MeasurementError(f"garbled instance {line!r}")
        return words[0], [word.lower() for word in plain[:-1]], plain[-1].lower(), [w for w in words if "=" in w]
    return None


def capacitors_on(lines, nets):
    """Every capacitor with a plate on one of the nets, its other plate moved to ground."""
    kept = []
    for line in lines:
        found = element(line)
        if found is None:
            continue
        name, nodes, model, parameters = found
        if model is not None and model not in CAPACITOR_MODELS:
            continue
        if len(nodes) != 2:
            raise MeasurementError(f"capacitor with {len(nodes)} nets: {line!r}")
        if not set(nodes) & set(nets):
            continue
        moved = [node if node in nets else "0" for node in nodes]
        if moved[0] != moved[1]:
            kept.append(" ".join([name, *moved, *([model] if model else []), *parameters]))
    for net in nets:
        if not any(net in line.split()[1:3] for line in kept):
            raise MeasurementError(f"no capacitor on {net}")
    return kept


def without_capacitors(lines, nets, other):
    """The lines less every capacitor between one of `nets` and the net `other`; each of `nets` must lose one."""
    kept, dropped = [], set()
    for line in lines:
        found = element(line)
        if found is not None and (found[2] is None or found[2] in CAPACITOR_MODELS):
            nodes = found[1]
            if len(nodes) != 2:
                raise MeasurementError(f"capacitor with {len(nodes)} nets: {line!r}")
            shared = set(nodes) & set(nets)
            if other in nodes and shared:
                dropped |= shared
                continue
        kept.append(line)
    missing = [net for net in nets if net not in dropped]
    if missing:
        raise MeasurementError(f"no capacitor between {other} and {', '.join(missing)}")
    return kept


def fingers(lines, device, rename):
    """Every MOS with the drain, gate and source of a schematic device, nets renamed by `rename`.

    `device` is (drain, gate, source, width). Drain and source may be swapped, and the
    widths must add up to the schematic width; the bulk goes to ground.
    """
    drain, gate, source, width = device
    kept = []
    total = 0.0
    for line in lines:
        found = element(line)
        if found is None or found[2] not in MOS_MODELS:
            continue
        name, nodes, model, parameters = found
        if len(nodes) != 4:
            raise MeasurementError(f"MOS with {len(nodes)} nets: {line!r}")
        if nodes[1] != gate or {nodes[0], nodes[2]} != {drain, source}:
            continue
        values = dict(word.lower().split("=", 1) for word in parameters)
        if "w" not in values:
            raise MeasurementError(f"MOS without a width: {line!r}")
        total += spice_number(values["w"])
        nets = [rename[net] for net in nodes[:3]] + ["0"]
        kept.append(" ".join([name, *nets, model, *parameters]))
    if not kept:
        raise MeasurementError(f"no device with drain {drain}, gate {gate} and source {source}")
    if abs(total - width) > WIDTH_TOLERANCE * width:
        raise MeasurementError(f"devices on {drain} {gate} {source} add up to {total * 1e6:.4g} um, "
                               f"the schematic has {width * 1e6:.4g} um")
    return kept


def code_bits(code):
    """Bits 4 down to 0 of a DAC code."""
    if int(code) != code or not 0 <= code < 32:
        raise MeasurementError(f"code {code} is outside 0 to 31")
    return [(int(code) >> bit) & 1 for bit in range(4, -1, -1)]


def bench_lines(text, path):
    """(iin_src line, analysis line) of a bench deck, each found exactly once."""
    lines = [line.split("$")[0].strip() for line in text.split("\n")]
    source = [line for line in lines if line.lower().startswith("iin_src ")]
    analysis = [line for line in lines if re.match(r"(?i)^(ac|tran)\s", line)]
    if len(source) != 1 or len(analysis) != 1:
        raise MeasurementError(f"{path}: expected one iin_src line and one ac or tran line")
    return source[0], analysis[0]


# decks


def whole_circuit(header, netlist, root, vdd, source, filter_path=None):
    return [
        f".include {header}",
        f".include {netlist}",
        f".include {filter_path or root / 'circuits' / 'shelf_filter.sp'}",
        f".include {root / 'circuits' / 'shelf_ip.sp'}",
        f".include {root / 'benches' / 'fixture.inc'}",
        f"vdd vdd 0 {vdd}",
        source,
        f".include {root / 'benches' / 'mid_code.inc'}",
    ]


def circuit_ac_deck(header, netlist, root, vdd, sweep, paths, filter_path):
    """Operating point and response of the whole circuit, with u and x1 + x2 read at the probes."""
    return "\n".join([
        "* model: whole circuit at mid code, operating point and response",
        *whole_circuit(header, netlist, root, vdd, "iin_src 0 iin dc 0 ac 1", filter_path),
        ".control",
        "op",
        *(f"let op_{net} = v({path})" for net, path in paths.items()),
        "print " + " ".join(f"op_{net}" for net in paths),
        sweep,
        "set wr_singlescale",
        "set wr_vecnames",
        "let h = i(vload)",
        f"let hu = i(v.{FILTER_PATH}.vprobe_u)",
        f"let hy = i(v.{FILTER_PATH}.vprobe_y)",
        "wrdata circuit_ac.txt h hu hy",
        ".endc",
        ".end",
        "",
    ])


def circuit_thd_deck(header, netlist, root, vdd, source, tran, record):
    return "\n".join([
        "* model: whole circuit at mid code, a tone of the THD checks",
        *whole_circuit(header, netlist, root, vdd, source),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        tran,
        "let iout = i(vload)",
        f"wrdata {record} iout",
        ".endc",
        ".end",
        "",
    ])


def filter_instance(root, name):
    """An instance line of shelf_filter as it stands, on shelf_filter's nets with vss at ground."""
    path = root / "circuits" / "shelf_filter.sp"
    try:
        _, lines = subcircuit(path.read_text(), "shelf_filter")
    except OSError as error:
        raise MeasurementError(f"cannot read {path} ({error})") from None
    found = [line.split() for line in lines if line.split()[0].lower() == name]
    if len(found) != 1:
        raise MeasurementError(f"shelf_filter has no single instance {name}")
    return " ".join([name, *("0" if word.lower() == "vss" else word for word in found[0][1:])])


def block_lines(title, header, netlist, root, vdd):
    """First lines of a block deck: its title, the corner, the cells, the fixture, the supply and bias_gen."""
    return [
        f"* model: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'benches' / 'fixture.inc'}",
        f"vdd vdd 0 {vdd}",
        filter_instance(root, BIAS_INSTANCE),
    ]


def block_deck(header, netlist, root, vdd, levels, codes):
    """Conveyor with its bias at zero input, and the DAC at each code, outputs held at the core's levels."""
    lines = [
        *block_lines("conveyor and tuning DAC as blocks, outputs held where the core holds them",
                     header, netlist, root, vdd),
        filter_instance(root, CONVEYOR_INSTANCE),
        f"vhold_idc comp 0 {levels[CORE_INPUT]:.6g}",
        *(f"vhold_{name} {name} 0 {levels[net]:.6g}" for name, net in DAC_OUTPUTS.items()),
        *(f"vcode{bit} code{bit} 0 0" for bit in range(5)),
        *(f"vcode_b{bit} code_b{bit} 0 0" for bit in range(5)),
        "xdac vdd 0 iref " + " ".join(DAC_OUTPUTS) + " code4 code3 code2 code1 code0",
        "+ code_b4 code_b3 code_b2 code_b1 code_b0 tuning_dac",
        ".control",
    ]
    for code in codes:
        for bit, value in zip(range(4, -1, -1), code_bits(code)):
            lines += [f"alter vcode{bit} dc = {value * vdd}", f"alter vcode_b{bit} dc = {(1 - value) * vdd}"]
        lines += ["op", f"echo code {code}", "let idc = i(vhold_idc)"]
        lines += [f"let {name} = i(vhold_{name})" for name in DAC_OUTPUTS]
        lines.append("print idc " + " ".join(DAC_OUTPUTS))
    return "\n".join(lines + [".endc", ".end", ""])


def held_core(outside, levels, feeds, cell="logcore", states="vsweep"):
    """A core instance, its input and output held at their levels, the E-cell references fed their
    DAC currents ({port: amperes}) and both capacitor nets held by sources named `states`.
    `outside` names shelf_filter's net on each core port."""
    return [
        "xcore " + " ".join("0" if net == "vss" else net for net in outside.values()) + f" {cell}",
        *(f"vhold_{port} {outside[port]} 0 {levels[port]:.6g}" for port in (CORE_INPUT, CORE_OUTPUT)),
        *(f"ifeed_{port} 0 {outside[port]} {current:.6g}" for port, current in feeds.items()),
        *(f"{states}_{port} {outside[port]} 0 {levels[port]:.6g}" for port in STATE_NETS),
    ]


def follower_deck(header, netlist, root, vdd, outside, levels, feeds):
    """The core as the netlist holds it, with bias_gen, held as held_core() holds it, and both
    capacitor nets swept together about their levels."""
    swept = [net for net, _ in FOLLOWERS.values()]
    outputs = [net for _, net in FOLLOWERS.values()]
    lines = [
        *block_lines("state followers in the core, both capacitor nets swept together",
                     header, netlist, root, vdd),
        *held_core(outside, levels, feeds),
        ".control",
    ]
    for index, offset in enumerate(FOLLOWER_SWING):
        lines += [f"alter vsweep_{port} dc = {levels[port] + offset:.6g}" for port in swept]
        lines += ["op", f"echo point {index}"]
        lines += [f"let out_{port} = v({outside[port]})" for port in outputs]
        lines.append("print " + " ".join(f"out_{port}" for port in outputs))
    return "\n".join(lines + [".endc", ".end", ""])


def gate_deck(header, netlist, root, vdd, outside, levels, feeds, ports, load):
    """bias_gen with the core as its load, less its state capacitors (the element lines `load` under the
    core's `ports`), held as held_core() holds it, and 1 A of AC into vg; its voltage goes to gate_ac.txt."""
    return "\n".join([
        *block_lines("bias_gen with the core as its load, the state capacitors left out", header, netlist, root, vdd),
        ".subckt logcore_load " + " ".join(ports),
        *load,
        ".ends logcore_load",
        *held_core(outside, levels, feeds, "logcore_load", "vhold"),
        f"iac_{GATE_NET} 0 {outside[GATE_NET]} dc 0 ac 1",
        ".control",
        GATE_SWEEP,
        "set wr_singlescale",
        "set wr_vecnames",
        f"let zgate = v({outside[GATE_NET]})",
        "wrdata gate_ac.txt zgate",
        ".endc",
        ".end",
        "",
    ])


def pinch_deck(header, groups, swing):
    """Source voltage of each log device group against its gate or its cascode's drain.

    A group is (tag, device lines, {held net: volts}, source current, {what: held net}), its source
    named s_TAG. For each (tag, what) of PINCH_SWEEPS that held net steps through `swing` about its level.
    """
    lines = ["* model: pinch-off of the log devices against their gate and cascode drain", f".include {header}"]
    found = {}
    for tag, devices, held, current, swept in groups:
        lines += devices
        lines += [f"vhold_{net} {net} 0 {volts:.6g}" for net, volts in held.items()]
        lines.append(f"isource_{tag} s_{tag} 0 dc {current:.6e}")
        found[tag] = (held, swept)
    lines.append(".control")
    for tag, what in PINCH_SWEEPS:
        held, swept = found[tag]
        net = swept[what]
        for index, offset in enumerate(swing):
            lines += [f"alter vhold_{net} dc = {held[net] + offset:.6g}", "op", f"echo point {tag}_{what}_{index}",
                      f"let vsource = v(s_{tag})", "print vsource"]
        lines.append(f"alter vhold_{net} dc = {held[net]:.6g}")
    return "\n".join(lines + [".endc", ".end", ""])


def shunt_deck(header, netlist, root, vdd, devices, drain, drain_level, gate, gate_levels):
    """Shunt current into `drain`, held at its level, against the voltage on `gate`, with bias_gen."""
    lines = [
        *block_lines("compressor shunt as drawn, its current against the core input's level",
                     header, netlist, root, vdd),
        *devices,
        f"vhold_drain {drain} 0 {drain_level:.6g}",
        f"vsweep_gate {gate} 0 {gate_levels[0]:.6g}",
        ".control",
    ]
    for index, level in enumerate(gate_levels):
        lines += [f"alter vsweep_gate dc = {level:.6g}", "op", f"echo point {index}",
                  "let ishunt = -i(vhold_drain)", "print ishunt"]
    return "\n".join(lines + [".endc", ".end", ""])


def transfer_deck(header, netlist, root, vdd, level, points, idc):
    """Conveyor with its output held and output mirror into the bench load, as blocks.

    Each point is (i_in, conveyor output level, current drawn from the mirror input); both
    blocks run at every point, and u, iout, the mirror input's level ey and the conveyor's lag
    behind its response at 10 Hz are printed. Last, with I_DC drawn, 1 A of AC is drawn from
    the mirror input and the output current goes to mirror_ac.txt.
    """
    lines = [
        *block_lines("conveyor and output mirror as blocks",
                     header, netlist, root, vdd),
        filter_instance(root, CONVEYOR_INSTANCE),
        f"vhold_comp comp 0 {level:.6g}",
        "isweep_in 0 iin dc 0 ac 1",
        filter_instance(root, MIRROR_INSTANCE),
        "vleg_on leg_on 0 0",
        f"vleg_off leg_off 0 {vdd}",
        f"vhold_tleg tleg 0 {vdd / 2:.6g}",
        "isweep_y ey 0 dc 0 ac 0",
        ".control",
    ]
    for index, (i_in, output, drawn) in enumerate(points):
        lines += [f"alter isweep_in dc = {i_in:.6e}", f"alter vhold_comp dc = {output:.6g}",
                  f"alter isweep_y dc = {drawn:.6e}", "op", f"echo point {index}",
                  "let u = i(vhold_comp)", "let iout = i(vload)", "let ey = v(ey)", "print u iout ey",
                  LAG_SWEEP, "let gconv = i(vhold_comp)",
                  f"let lag = imag(gconv[0]/gconv[length(gconv)-1])/(2*pi*{LAG_AT_HZ:g})", "print lag"]
    lines += ["alter isweep_in dc = 0", f"alter vhold_comp dc = {level:.6g}", f"alter isweep_y dc = {idc:.6e}",
              "alter @isweep_in[acmag] = 0", "alter @isweep_y[acmag] = 1", MIRROR_SWEEP,
              "set wr_singlescale", "set wr_vecnames", "let hmirror = i(vload)", "wrdata mirror_ac.txt hmirror"]
    return "\n".join(lines + [".endc", ".end", ""])


def capacitance_deck(header, capacitors, nets=STATE_NETS):
    """Each net driven in turn, the others held, so a capacitor between two of them counts for both."""
    lines = [
        "* model: capacitance of the state nets as the netlist holds them",
        f".include {header}",
        *capacitors,
        *(f"vdrive_{net} {net} 0 dc 0 ac 0" for net in nets),
        ".control",
    ]
    for net in nets:
        lines += [f"alter @vdrive_{other}[acmag] = {int(other == net)}" for other in nets]
        lines += [f"ac lin 1 {CAP_AT_HZ:g} {CAP_AT_HZ:g}",
                  f"let cap_{net} = -imag(i(vdrive_{net}))/(2*pi*{CAP_AT_HZ:g})", f"print cap_{net}"]
    return "\n".join(lines + [".endc", ".end", ""])


def law_deck(header, groups):
    """Source voltage of each device group against its source current.

    A group is (tag, device lines, {held net: volts}, currents), its swept source named s_TAG.
    """
    lines = ["* model: source voltage of the log devices against their current", f".include {header}"]
    sizes = {currents.size for *_, currents in groups}
    if len(sizes) != 1:
        raise MeasurementError("every device group needs as many currents")
    for tag, devices, held, _ in groups:
        lines += devices
        lines += [f"vhold_{net} {net} 0 {volts:.6g}" for net, volts in held.items()]
        lines.append(f"isource_{tag} s_{tag} 0 dc 1n")
    lines.append(".control")
    for index in range(sizes.pop()):
        lines += [f"alter isource_{tag} dc = {currents[index]:.6e}" for tag, _, _, currents in groups]
        lines += ["op", f"echo point {index}"]
        lines += [f"let vsource_{tag} = v(s_{tag})" for tag, *_ in groups]
        lines.append("print " + " ".join(f"vsource_{tag}" for tag, *_ in groups))
    return "\n".join(lines + [".endc", ".end", ""])


def model_card(name, parameters):
    return f".model {name} shelf_core " + " ".join(f"{key}={value:.10g}" for key, value in parameters.items())


def model_deck(header, cases, analysis, record):
    """One model instance a case of (parameters, input source value); their outputs are out0, out1 ..."""
    lines = ["* model: Verilog-A core at the corner", f".include {header}", "btemp tk 0 v=temper+273.15"]
    for index, (parameters, value) in enumerate(cases):
        lines += [f"n{index} iin{index} iout{index} shelf_model{index}",
                  model_card(f"shelf_model{index}", parameters),
                  f"vload{index} iout{index} 0 0",
                  f"iin_src{index} 0 iin{index} {value}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op", "let model_tk = v(tk)", "print model_tk",
              analysis]
    lines += [f"let out{index} = i(vload{index})" for index in range(len(cases))]
    lines.append(f"wrdata {record} " + " ".join(f"out{index}" for index in range(len(cases))))
    return "\n".join(lines + [".endc", ".end", ""])


def source_value(line):
    """The value of an iin_src line, 'iin_src 0 iin sin(0 1u 1k)' -> 'sin(0 1u 1k)'."""
    words = line.split(None, 3)
    if len(words) != 4:
        raise MeasurementError(f"garbled source {line!r}")
    return words[3]


def sweep_tran(frequency):
    """tran line of a sweep point: the settling time, then whole periods."""
    stop = SWEEP_SETTLE_S + SWEEP_PERIODS / frequency
    step = min(SWEEP_STEP_S, 1 / (frequency * SWEEP_POINTS_PER_PERIOD))
    return f"tran {step / 2:.6g} {stop:.6g} 0 {step:.6g}"


# measurements


def responses(path, count):
    """(frequency, [complex response]) of a wrdata record of `count` complex vectors."""
    names, data = wave.read(path)
    if len(names) != 1 + 2 * count:
        raise MeasurementError(f"{path}: {len(names)} columns, {1 + 2 * count} expected")
    return data[:, 0], [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(count)]


def gain_db(response):
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if not np.all(magnitude > 0):
        raise MeasurementError("the response is zero at some frequency")
    return 20 * np.log10(magnitude)


def _checked(f, y):
    f, y = np.asarray(f, dtype=float), np.asarray(y, dtype=float)
    if f.ndim != 1 or f.shape != y.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasurementError("a response needs at least 2 increasing frequencies, one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise MeasurementError("a response holds a non-finite value")
    return f, y


def value_at(f, y, at):
    """y at frequency `at`, linear in frequency between the neighbouring points, as meas find."""
    f, y = _checked(f, y)
    if not f[0] <= at <= f[-1]:
        raise MeasurementError(f"{at:g} Hz lies outside the record, {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(at, f, y))


def falling_crossing(f, y, level):
    """First frequency at which y falls through `level`, linear between the points, as meas when fall=1."""
    f, y = _checked(f, y)
    above = y - level
    for index in range(f.size - 1):
        if above[index] > 0 >= above[index + 1]:
            share = above[index] / (above[index] - above[index + 1])
            return float(f[index] + share * (f[index + 1] - f[index]))
    raise MeasurementError(f"the response never falls through {level:.4g} dB")


def response_figures(f, response):
    """DC and 6 kHz gain, shelf, f_upper, f_lower, the fitted f1 and f2, and whether it inverts."""
    gain = gain_db(response)
    low, high = (value_at(f, gain, at) for at in SHELF_AT_HZ)
    shelf = fit.fit(f, gain)
    lowest = float(np.real(response[int(np.argmin(np.abs(np.asarray(f) - DC_AT_HZ)))]))
    return {
        "gain_dc_db": value_at(f, gain, DC_AT_HZ),
        "gain500_db": low,
        "gain6k_db": value_at(f, gain, GAIN_AT_HZ),
        "shelf_db": low - high,
        "f_upper_hz": falling_crossing(f, gain, value_at(f, gain, UPPER_FROM_HZ) - UPPER_DROP_DB),
        "f_lower_hz": falling_crossing(f, gain, value_at(f, gain, LOWER_FROM_HZ) - LOWER_DROP_DB),
        "f1_fit_hz": shelf.f1_hz,
        "f2_fit_hz": shelf.f2_hz,
        "inverts": lowest < 0,
    }


def agreement(model_db, circuit_db):
    """Magnitude of the model's figure less the transistors'."""
    for name, value in (("model", model_db), ("transistor", circuit_db)):
        if not math.isfinite(value):
            raise MeasurementError(f"the {name} figure is not finite ({value})")
    return abs(model_db - circuit_db)


def worst_agreement(pairs):
    """The largest agreement() of (model, transistor) figure pairs."""
    pairs = list(pairs)
    if not pairs:
        raise MeasurementError("no figures to compare")
    return max(agreement(model_db, circuit_db) for model_db, circuit_db in pairs)


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def law(voltage, ispec, vp, slope, thermal):
    """Current of a log device at source voltage V: ispec ln^2(1 + exp((vp - V)/(2 slope U_T)))."""
    return ispec * np.logaddexp(0.0, (vp - np.asarray(voltage, dtype=float)) / (2 * slope * thermal)) ** 2


def law_voltage(current, ispec, vp, slope, thermal):
    """Source voltage at which law() gives `current`."""
    return vp - 2 * slope * thermal * np.log(np.expm1(np.sqrt(np.asarray(current, dtype=float) / ispec)))


def law_points(current, voltage, thermal):
    """The points of a law sweep, checked and in rising current."""
    current, voltage = np.asarray(current, dtype=float), np.asarray(voltage, dtype=float)
    if current.ndim != 1 or current.shape != voltage.shape or current.size < 8:
        raise MeasurementError("the log law needs at least 8 points of current and voltage")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))) or np.any(current <= 0):
        raise MeasurementError("the log-law points must be finite, with positive currents")
    if not (math.isfinite(thermal) and thermal > 0):
        raise MeasurementError(f"U_T must be positive, not {thermal}")
    order = np.argsort(current)
    current, voltage = current[order], voltage[order]
    if np.any(np.diff(current) == 0) or np.any(np.diff(voltage) >= 0):
        raise MeasurementError("the source voltage must fall as the current rises")
    return current, voltage


def fit_law(current, voltage, thermal):
    """(ispec, vp, slope, rms error as a share of the current) of law() through the points.

    The fit runs on the log of the current, so every point counts alike. It starts from
    several values of ispec, because in weak inversion ispec and vp trade off along a valley.
    """
    current, voltage = law_points(current, voltage, thermal)

    def residual(parameters):
        log_ispec, vp, log_slope = parameters
        return np.log(law(voltage, math.exp(log_ispec), vp, math.exp(log_slope), thermal) / current)

    best = None
    for share in (1, 3, 10, 30, 100, 300, 1000, 3000):
        ispec = share * current[-1]
        vp = float(np.mean(voltage - law_voltage(current, ispec, 0.0, 1.0, thermal)))
        result = least_squares(residual, [math.log(ispec), vp, 0.0], method="lm", xtol=1e-14, ftol=1e-14)
        cost = float(np.sum(result.fun ** 2))
        if best is None or cost < best[0]:
            best = (cost, result)
    log_ispec, vp, log_slope = best[1].x
    rms = float(np.sqrt(np.mean(np.expm1(best[1].fun) ** 2)))
    return math.exp(log_ispec), float(vp), math.exp(log_slope), rms


def series_law_voltage(current, ispec, vp, slope, rs, thermal):
    """Source voltage of a log device with rs in series, which carries `current`."""
    return law_voltage(current, ispec, vp, slope, thermal) - rs * np.asarray(current, dtype=float)


def series_law_step(current, ispec, slope, rs, thermal):
    """-dV/d ln(I) of series_law_voltage(), the volts that move the current by 1 neper."""
    root = np.sqrt(np.asarray(current, dtype=float) / ispec)
    return slope * thermal * root / -np.expm1(-root) + rs * np.asarray(current, dtype=float)


def fit_series_law(current, voltage, thermal):
    """(ispec, vp, slope, rs, rms error as a share of the current) of law() behind rs through the points.

    The fit runs on the voltage over U_T, which is the log of the current to first order, and
    starts from several ispec and rs, since a large ispec and a large rs both bend the law.
    """
    current, voltage = law_points(current, voltage, thermal)

    def residual(parameters):
        log_ispec, vp, log_slope, log_rs = parameters
        return (series_law_voltage(current, math.exp(log_ispec), vp, math.exp(log_slope), math.exp(log_rs),
                                   thermal) - voltage) / thermal

    best = None
    for share in (1, 10, 100, 1000, 10000):
        for rs in (10.0, 300.0, 3000.0):
            ispec = share * current[-1]
            vp = float(np.mean(voltage - series_law_voltage(current, ispec, 0.0, 1.0, rs, thermal)))
            # a step far out along the valley overflows; the start that took it is no candidate
            with np.errstate(over="ignore", invalid="ignore"):
                result = least_squares(residual, [math.log(ispec), vp, 0.0, math.log(rs)], method="lm",
                                       xtol=1e-14, ftol=1e-14)
            cost = float(np.sum(result.fun ** 2))
            if math.isfinite(cost) and (best is None or cost < best[0]):
                best = (cost, result)
    if best is None:
        raise MeasurementError("no fit of the law behind a series resistance converged")
    log_ispec, vp, log_slope, log_rs = best[1].x
    ispec, slope, rs = math.exp(log_ispec), math.exp(log_slope), math.exp(log_rs)
    share = best[1].fun * thermal / series_law_step(current, ispec, slope, rs, thermal)
    return ispec, float(vp), slope, rs, float(np.sqrt(np.mean(share ** 2)))


def quadratic(x, y):
    """(value, slope, curvature, rms error) of y = value + slope*x + curvature*x^2 through the points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 5:
        raise MeasurementError("a quadratic needs at least 5 points, one value each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a quadratic's points must be finite")
    if np.unique(x).size != x.size:
        raise MeasurementError("a quadratic's points must lie at distinct places")
    curvature, slope, value = np.polyfit(x, y, 2)
    rms = float(np.sqrt(np.mean((y - np.polyval([curvature, slope, value], x)) ** 2)))
    return float(value), float(slope), float(curvature), rms


def follower_transfer(swing, output):
    """(output at the level, gain, curvature) of a follower swept `swing` about its input level.

    The gain must stay positive over the whole swing, since the model carries the transfer on
    along its tangent beyond it.
    """
    value, gain, curvature, rms = quadratic(swing, output)
    span = float(np.max(np.abs(swing)))
    low, high = gain - 2 * curvature * span, gain + 2 * curvature * span
    if not (low > 0 and high > 0):
        raise MeasurementError(f"the follower's output falls as its input rises (gain {low:.4g} to {high:.4g})")
    if rms > FOLLOWER_FIT_LIMIT_V:
        raise MeasurementError(f"a quadratic misses the follower by {rms * 1e6:.3g} uV rms, "
                               f"more than {FOLLOWER_FIT_LIMIT_V * 1e6:.3g} uV")
    return value, gain, curvature


def conveyor_transfer(inputs, outputs):
    """(ratio, curvature) of u = I_DC - ratio*i_in - curvature*i_in^2 through the points."""
    value, slope, curvature, rms = quadratic(inputs, outputs)
    if not value > 0 or not slope < 0:
        raise MeasurementError(f"the conveyor gives u = {value:.4g} A at zero input with slope {slope:.4g}, "
                               "not a current that falls as i_in rises")
    if rms > TRANSFER_FIT_LIMIT * value:
        raise MeasurementError(f"a quadratic misses the conveyor by {rms / value:.2%} rms")
    return -slope, -curvature


def conveyor_conductance(current, conductance, idc):
    """(g, slope, curvature) of the conveyor's output conductance g + slope*(u - idc) + curvature*(u - idc)^2."""
    value, slope, curvature, rms = quadratic(np.asarray(current, dtype=float) - idc, conductance)
    if not value > 0:
        raise MeasurementError(f"the conveyor's output current rises with its level ({value:.4g} S at I_DC)")
    if rms > CONDUCTANCE_FIT_LIMIT * value:
        raise MeasurementError(f"a quadratic misses the conveyor's output conductance by {rms / value:.1%} rms, "
                               f"more than {CONDUCTANCE_FIT_LIMIT:.0%}")
    return value, slope, curvature


def conveyor_lag(current, lag, idc):
    """(tau, exponent) of lag = tau*(idc/u)^exponent through the points, fitted on the logs."""
    current, lag = np.asarray(current, dtype=float), np.asarray(lag, dtype=float)
    if current.ndim != 1 or current.shape != lag.shape or current.size < 3:
        raise MeasurementError("the conveyor's lag needs at least 3 currents, one lag each")
    values = np.append(np.append(current, lag), idc)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("the conveyor's currents, lags and I_DC must be finite and above zero")
    if np.unique(current).size != current.size:
        raise MeasurementError("the conveyor's lag needs distinct currents")
    exponent, log_tau = np.polyfit(np.log(idc / current), np.log(lag), 1)
    rms = float(np.sqrt(np.mean(np.expm1(np.log(lag) - log_tau - exponent * np.log(idc / current)) ** 2)))
    if rms > LAG_FIT_LIMIT:
        raise MeasurementError(f"a power of the current misses the conveyor's lag by {rms:.2%} rms, "
                               f"more than {LAG_FIT_LIMIT:.0%}")
    return math.exp(log_tau), float(exponent)


def fit_admittance(f, admittance):
    """(conductance, capacitance, rms error as a share of |Y|) of Y = g + j*2*pi*f*C through the points."""
    f = np.asarray(f, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if f.ndim != 1 or f.shape != admittance.shape or f.size < 3:
        raise MeasurementError("an admittance needs at least 3 frequencies, one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(admittance))) or np.any(f <= 0):
        raise MeasurementError("an admittance needs finite values at positive frequencies")
    omega = 2 * math.pi * f
    weight = 1 / np.abs(admittance) ** 2
    conductance = float(np.sum(weight * admittance.real) / np.sum(weight))
    capacitance = float(np.sum(weight * omega * admittance.imag) / np.sum(weight * omega ** 2))
    if not (conductance > 0 and capacitance > 0):
        raise MeasurementError(f"the admittance gives {conductance:.4g} S and {capacitance:.4g} F, "
                               "not a conductance and a capacitance")
    share = np.abs(admittance - conductance - 1j * omega * capacitance) / np.abs(admittance)
    return conductance, capacitance, float(np.sqrt(np.mean(share ** 2)))


def fit_pole(f, transfer):
    """(time constant, rms error as a share of |H|) of H = H0/(1 + j*2*pi*f*tau) through the points."""
    f = np.asarray(f, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if f.ndim != 1 or f.shape != transfer.shape or f.size < 3:
        raise MeasurementError("a pole needs at least 3 frequencies, one value each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(transfer))) or np.any(f <= 0) or np.any(transfer == 0):
        raise MeasurementError("a pole needs finite, non-zero values at positive frequencies")
    omega = 2 * math.pi * f

    # 1/H = (1 + j*omega*tau)/H0 is linear in 1/H0 and tau/H0
    columns = np.stack([np.ones_like(omega), 1j * omega], axis=1) * np.abs(transfer)[:, None]
    (a, b), *_ = np.linalg.lstsq(columns, np.abs(transfer) / transfer, rcond=None)
    tau = float((b / a).real)
    if not tau >= 0:
        raise MeasurementError(f"the transfer gives a time constant of {tau:.4g} s, not a pole")
    share = np.abs(transfer - (1 / a) / (1 + 1j * omega * tau)) / np.abs(transfer)
    return tau, float(np.sqrt(np.mean(share ** 2)))


def law_slope(voltage, ispec, vp, slope, thermal):
    """Magnitude of d law / dV at `voltage`, in siemens."""
    x = (vp - voltage) / (2 * slope * thermal)
    return float(ispec * 2 * np.logaddexp(0.0, x) * 0.5 * (1 + np.tanh(x / 2)) / (2 * slope * thermal))


def pinch_slope(swing, voltage):
    """Source volts per volt of gate or cascode drain, from a pinch-off sweep about the level."""
    _, slope, _, rms = quadratic(swing, voltage)
    if rms > PINCH_FIT_LIMIT_V:
        raise MeasurementError(f"a quadratic misses the source voltage by {rms * 1e6:.3g} uV rms")
    if not 0 <= slope < 1:
        raise MeasurementError(f"the source moves {slope:.4g} V per volt, outside 0 to 1")
    return slope


def joint_device(devices):
    """(drain, gate, source, total width) of schematic devices that share their nets."""
    nets = {device[:3] for device in devices}
    if len(nets) != 1:
        raise MeasurementError(f"devices on different nets: {sorted(nets)}")
    return (*nets.pop(), sum(device[3] for device in devices))


def sine(value):
    """(offset, amplitude, frequency) of a source value 'sin(0 1u 1k)'."""
    match = re.fullmatch(r"\s*sin\s*\(\s*(\S+)\s+(\S+)\s+(\S+)\s*\)\s*", value, re.IGNORECASE)
    if not match:
        raise MeasurementError(f"not a sine of offset, amplitude and frequency: {value!r}")
    offset, amplitude, frequency = (spice_number(word) for word in match.groups())
    if not (amplitude > 0 and frequency > 0):
        raise MeasurementError(f"a sine needs its amplitude and frequency above zero: {value!r}")
    return offset, amplitude, frequency


def check_tones(source, tran):
    """[(tag, source value, tran line, f0, window)] of the THD checks: the thd bench's stimulus, then
    its amplitude at SECOND_CHECK_HZ with a sweep point's settling and window."""
    value = source_value(source)
    offset, amplitude, frequency = sine(value)
    if frequency != post.THD_F0_HZ:
        raise MeasurementError(f"the thd bench runs at {frequency:g} Hz, its figures at {post.THD_F0_HZ:g} Hz")
    return [("", value, tran, frequency, post.THD_WINDOW_S),
            (f"{SECOND_CHECK_HZ / 1e3:g}k", f"sin({offset:g} {amplitude:g} {SECOND_CHECK_HZ:g})",
             sweep_tran(SECOND_CHECK_HZ), SECOND_CHECK_HZ, SWEEP_PERIODS / SECOND_CHECK_HZ)]


def mirror_transfer(idc, swing, outputs):
    """(offset, gain, curvature) of iout = offset + gain*y + curvature*(y - idc)^2, y swept about idc."""
    value, gain, curvature, rms = quadratic(swing, outputs)
    if not gain > 0 or not value > 0:
        raise MeasurementError(f"the mirror gives {value:.4g} A at I_DC with gain {gain:.4g}")
    if rms > TRANSFER_FIT_LIMIT * value:
        raise MeasurementError(f"a quadratic misses the mirror by {rms / value:.2%} rms")
    return value - gain * idc, gain, curvature


def thd_of(t, y, f0, window):
    thd_db, _ = spectrum.thd(t, y, f0, window, post.THD_HARMONICS)
    return thd_db


def model_parameters(block, common):
    """Model card of shelf_core at one code: the DAC currents and I_DC of its block run, and the rest."""
    return {**{name: block[name] for name in DAC_OUTPUTS}, "idc": block["idc"], **common}


def law_parameters(laws):
    """Card parameters of the fitted laws {tag: (ispec, vp, slope, rs, error)}; the E-cells take their ispec
    and slope only, since each reference sets its own vp, and the shunt's law rises with its gate."""
    return {"ispec": laws["array"][0], "vp": laws["array"][1], "slope": laws["array"][2], "rs": laws["array"][3],
            "ispec_e1": laws["e1"][0], "slope_e1": laws["e1"][2],
            "ispec_e2": laws["e2"][0], "slope_e2": laws["e2"][2],
            "ispec_sh": laws["shunt"][0], "vp_sh": -laws["shunt"][1], "slope_sh": laws["shunt"][2]}


# block simulations at one corner


class Corner:
    """The block simulations of one corner, from signoff's header and netlist, in its folder."""

    def __init__(self, folder, netlist_path, netlist, header, vdd, temp, root):
        self.folder, self.netlist_path, self.header = folder, netlist_path, header
        self.vdd, self.temp, self.root = vdd, temp, root
        self.thermal = thermal_voltage(temp)
        self.core_ports, self.core = subcircuit(netlist, "logcore")
        schematic = self.read(root / "circuits" / "logcore.sp")
        names = [name for device, cascode, _ in LAW_DEVICES.values() for name in (device, *cascode)]
        names += [name for units, cascodes, _ in PINCH_GROUPS.values() for name in (*units, *cascodes)]
        names += [name for stack in SHUNT_DEVICES for name in stack]
        self.devices = {name: schematic_device(schematic, "logcore", name) for name in names}
        levels = {CORE_INPUT, CORE_OUTPUT, GATE_NET, *DAC_OUTPUTS.values(), self.devices[SHUNT_DEVICES[0][0]][0]}
        for instance, cascode, _ in LAW_DEVICES.values():
            levels |= {self.devices[instance][1], *self.devices[cascode[0]][:2]}
        for units, cascodes, _ in PINCH_GROUPS.values():
            levels |= {self.devices[units[0]][1], *self.devices[cascodes[0]][:2]}
        filter_text = self.read(root / "circuits" / "shelf_filter.sp")
        self.outside = core_nets(netlist, filter_text)
        self.paths = probe_paths(netlist, filter_text, sorted(levels))
        self.sweep, source, tran = self.stimuli()
        self.tones = check_tones(source, tran)

    @staticmethod
    def read(path):
        try:
            return Path(path).read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {path} ({error})") from None

    def stimuli(self):
        """The ac line of benches/ac.sp, and the source and tran lines of benches/thd.sp."""
        _, sweep = bench_lines(self.read(self.root / "benches" / "ac.sp"), "benches/ac.sp")
        source, tran = bench_lines(self.read(self.root / "benches" / "thd.sp"), "benches/thd.sp")
        if not sweep.lower().startswith("ac ") or not tran.lower().startswith("tran "):
            raise MeasurementError("benches/ac.sp needs an ac line and benches/thd.sp a tran line")
        return sweep, source, tran

    def circuit_ac(self):
        """(levels of the core nets at rest, frequency, [iout, u, x1 + x2 over i_in]) of the whole circuit."""
        probed = self.folder / "shelf_filter_probed.sp"
        probed.write_text(probed_filter(self.read(self.root / "circuits" / "shelf_filter.sp"), self.core_ports))
        output = ngspice(self.folder, "circuit_ac", circuit_ac_deck(
            self.header, self.netlist_path, self.root, self.vdd, self.sweep, self.paths, probed))
        levels = {name[3:]: value for name, value in printed(output, [f"op_{net}" for net in self.paths]).items()}
        f, found = responses(self.folder / "circuit_ac.txt", 3)
        return levels, f, found

    def circuit_thds(self):
        """{tag: THD of the whole circuit} at each tone of the THD checks, one after the other."""
        found = {}
        for tag, value, tran, f0, window in self.tones:
            name = f"circuit_thd{tag}"
            ngspice(self.folder, name, circuit_thd_deck(
                self.header, self.netlist_path, self.root, self.vdd, f"iin_src 0 iin {value}", tran, f"{name}.txt"))
            t, y = wave.trace(self.folder / f"{name}.txt")
            found[tag] = thd_of(t, y, f0, window)
        return found

    def model_thds(self, card):
        """{tag: THD of the model} at each tone of the THD checks."""
        found = {}
        for tag, value, tran, f0, window in self.tones:
            _, data = wave.read(self.model(f"model_thd{tag}", [(card, value)], tran))
            found[tag] = thd_of(data[:, 0], data[:, 1], f0, window)
        return found

    def blocks(self, levels, codes):
        """{code: {idc, itun1c, itun1e, itun2c, itun2e}} in amperes."""
        output = ngspice(self.folder, "blocks", block_deck(
            self.header, self.netlist_path, self.root, self.vdd, levels, codes))
        points = printed_points(output, "code", ["idc", *DAC_OUTPUTS])
        if [key for key, _ in points] != [str(code) for code in codes]:
            raise MeasurementError(f"the block deck printed codes {[key for key, _ in points]}")
        for key, values in points:
            for name, value in values.items():
                if not value > 0:
                    raise MeasurementError(f"{name} at code {key} is {value:.4g} A, not sourced into the core")
        return {int(key): values for key, values in points}

    def capacitance(self):
        """(C1, C2, C of the compressor input) in farads."""
        nets = (*STATE_NETS, CORE_INPUT)
        output = ngspice(self.folder, "capacitance", capacitance_deck(self.header, capacitors_on(self.core, nets), nets))
        found = printed(output, [f"cap_{net}" for net in nets])
        for name, value in found.items():
            if not value > 0:
                raise MeasurementError(f"{name} is {value:.4g} F")
        return tuple(found[f"cap_{net}"] for net in nets)

    def feeds(self, block):
        """{core port: amperes} of the E-cell references, checked with the other ports the held core needs."""
        feeds = {DAC_OUTPUTS[name]: block[name] for name in ("itun1e", "itun2e")}
        for port in (CORE_INPUT, CORE_OUTPUT, GATE_NET, *feeds, *(net for pair in FOLLOWERS.values() for net in pair)):
            if port not in self.outside:
                raise MeasurementError(f"the core has no port {port}")
        return feeds

    def gate(self, levels, block):
        """(conductance, capacitance) that hold vg, from bias_gen with the core as its load."""
        load = without_capacitors(self.core, STATE_NETS, GATE_NET)
        ngspice(self.folder, "gate", gate_deck(self.header, self.netlist_path, self.root, self.vdd, self.outside,
                                               levels, self.feeds(block), self.core_ports, load))
        f, (impedance,) = responses(self.folder / "gate_ac.txt", 1)
        conductance, capacitance, rms = fit_admittance(f, 1 / impedance)
        if rms > ADMITTANCE_FIT_LIMIT:
            raise MeasurementError(f"a conductance and a capacitance miss the admittance of vg by {rms:.2%} rms, "
                                   f"more than {ADMITTANCE_FIT_LIMIT:.0%}")
        return conductance, capacitance

    def pinch(self, levels, idc):
        """{card parameter: value} of the gate and cascode-drain terms of the log devices' pinch-off."""
        groups = []
        for tag, (units, cascodes, share) in PINCH_GROUPS.items():
            device = joint_device([self.devices[name] for name in units])
            cascode = joint_device([self.devices[name] for name in cascodes])
            drain, gate, source, _ = device
            outer, cascode_gate, inner, _ = cascode
            if inner != drain:
                raise MeasurementError(f"{cascodes[0]} does not sit on the drain of {units[0]}")
            lines = fingers(self.core, device, {drain: f"d_{tag}", gate: f"g_{tag}", source: f"s_{tag}"})
            lines += fingers(self.core, cascode, {outer: f"cd_{tag}", cascode_gate: f"cg_{tag}", inner: f"d_{tag}"})
            held = {f"g_{tag}": levels[gate], f"cg_{tag}": levels[cascode_gate], f"cd_{tag}": levels[outer]}
            groups.append((tag, lines, held, share * idc / 2, {"gate": f"g_{tag}", "drain": f"cd_{tag}"}))
        output = ngspice(self.folder, "pinch", pinch_deck(self.header, groups, PINCH_SWING))
        points = dict(printed_points(output, "point", ["vsource"]))
        slopes = {}
        for tag, what in PINCH_SWEEPS:
            keys = [f"{tag}_{what}_{index}" for index in range(PINCH_SWING.size)]
            if any(key not in points for key in keys):
                raise MeasurementError(f"the pinch-off deck printed no full sweep of {tag} {what}")
            try:
                slopes[tag, what] = pinch_slope(PINCH_SWING, [points[key]["vsource"] for key in keys])
            except MeasurementError as error:
                raise MeasurementError(f"{PINCH_GROUPS[tag][0][0]} against its {what}: {error}") from None
        if not slopes["x", "gate"] > 0:
            raise MeasurementError(f"the source of {PINCH_GROUPS['x'][0][0]} does not follow its gate")
        return {"gate_n": 1 / slopes["x", "gate"], "drain_x": slopes["x", "drain"], "drain_c": slopes["c", "drain"]}

    def followers(self, levels, block):
        """{card parameter: value} of both state followers, swept in the core as the netlist holds it."""
        output = ngspice(self.folder, "followers", follower_deck(
            self.header, self.netlist_path, self.root, self.vdd, self.outside, levels, self.feeds(block)))
        points = printed_points(output, "point", [f"out_{net}" for _, net in FOLLOWERS.values()])
        if len(points) != FOLLOWER_SWING.size:
            raise MeasurementError(f"the follower deck printed {len(points)} of {FOLLOWER_SWING.size} points")
        card = {}
        for tag, (into, out) in FOLLOWERS.items():
            swept = np.array([values[f"out_{out}"] for _, values in points])
            try:
                level, gain, curvature = follower_transfer(FOLLOWER_SWING, swept)
            except MeasurementError as error:
                raise MeasurementError(f"{into} to {out}: {error}") from None
            card |= {f"{tag}_in": levels[into], f"{tag}_out": level, f"{tag}_gain": gain, f"{tag}_curv": curvature}
        return {**card, "fspan": float(np.max(np.abs(FOLLOWER_SWING)))}

    def shunt(self, levels):
        """(ispec, vp, slope, rms error) of the compressor shunt's current against the core input's level,
        the law's voltage taken with its sign turned, since the current rises with it."""
        shunt, follower, bias = ([self.devices[name] for name in stack] for stack in SHUNT_DEVICES)
        stacked = [*shunt, *follower, *bias]
        shunt = shunt[0]
        if follower[0][1] != CORE_INPUT or follower[-1][2] != shunt[1] or bias[0][0] != shunt[1]:
            raise MeasurementError("the shunt's gate is not driven by a follower of the core input")
        rename = {}
        for net in {net for device in stacked for net in device[:3]}:
            if net == "vss":
                rename[net] = "0"
            elif net in self.outside and net != CORE_INPUT:
                rename[net] = self.outside[net]
            else:
                rename[net] = f"{net}_shunt"
        lines = [line for device in stacked for line in fingers(self.core, device, rename)]
        gate_levels = levels[CORE_INPUT] + SHUNT_SWEEP
        output = ngspice(self.folder, "shunt", shunt_deck(
            self.header, self.netlist_path, self.root, self.vdd, lines, rename[shunt[0]], levels[shunt[0]],
            rename[CORE_INPUT], gate_levels))
        points = printed_points(output, "point", ["ishunt"])
        if len(points) != gate_levels.size:
            raise MeasurementError(f"the shunt deck printed {len(points)} of {gate_levels.size} points")
        current = np.array([values["ishunt"] for _, values in points])
        kept = (current >= SHUNT_CURRENTS[0]) & (current <= SHUNT_CURRENTS[1])
        try:
            found = fit_law(current[kept], -gate_levels[kept], self.thermal)
        except MeasurementError as error:
            raise MeasurementError(f"compressor shunt: {error}") from None
        if found[3] > LAW_FIT_LIMIT:
            raise MeasurementError(f"the log law misses the compressor shunt by {found[3]:.2%} rms, "
                                   f"more than {LAW_FIT_LIMIT:.0%}")
        return found

    def transfers(self, levels, idc):
        """({card parameter: value}, law fit error of the mirror input) of the conveyor and the output mirror
        as blocks. The conveyor's output is held at its level and a step either side at every input."""
        level = levels[CORE_INPUT]
        swing = TRANSFER_SWING * idc
        steps = (0.0, -CONVEYOR_STEP_V, CONVEYOR_STEP_V)
        points = [(current, level + step, idc + current) for current in swing for step in steps]
        output = ngspice(self.folder, "transfers", transfer_deck(
            self.header, self.netlist_path, self.root, self.vdd, level, points, idc))
        names = ["u", "iout", "ey", "lag"]
        found = printed_points(output, "point", names)
        if len(found) != len(points):
            raise MeasurementError(f"the transfer deck printed {len(found)} of {len(points)} points")
        table = np.array([[values[name] for name in names] for _, values in found]).reshape(swing.size, len(steps), 4)
        u, iout, ey, lag = table[:, 0, :].T
        conductance = (table[:, 1, 0] - table[:, 2, 0]) / (2 * CONVEYOR_STEP_V)
        ratio, curvature = conveyor_transfer(swing, u)
        tau, exponent = conveyor_lag(u, lag, idc)
        offset, gain, bend = mirror_transfer(idc, swing, iout)
        try:
            ispec, vp, slope, rms = fit_law(idc + swing, ey, self.thermal)
        except MeasurementError as error:
            raise MeasurementError(f"output mirror input: {error}") from None
        if rms > LAW_FIT_LIMIT:
            raise MeasurementError(f"the log law misses the output mirror's input by {rms:.2%} rms, "
                                   f"more than {LAW_FIT_LIMIT:.0%}")
        # The mirror's input is held by a loop, so it is no diode and capacitance. Its current
        # pole is measured, and c_ey gives the model that pole on the fitted law's slope.
        f, (transfer,) = responses(self.folder / "mirror_ac.txt", 1)
        tau, miss = fit_pole(f, transfer)
        if miss > ADMITTANCE_FIT_LIMIT:
            raise MeasurementError(f"a single pole misses the output mirror's current transfer by {miss:.2%} rms, "
                                   f"more than {ADMITTANCE_FIT_LIMIT:.0%}")
        capacitance = tau * law_slope(levels[CORE_OUTPUT], ispec, vp, slope, self.thermal)
        go, go_slope, go_curv = conveyor_conductance(u, conductance, idc)
        card = {"conv_gain": ratio, "conv_curv": curvature, "conv_level": level,
                "conv_g": go, "conv_g_slope": go_slope, "conv_g_curv": go_curv, "conv_tau": tau, "conv_tau_exp": exponent,
                "ispec_m": ispec, "vp_m": vp, "slope_m": slope, "c_ey": capacitance, "ey_level": levels[CORE_OUTPUT],
                "mirror_offset": offset, "mirror_gain": gain, "mirror_curv": bend}
        return card, rms

    def laws(self, levels):
        """{tag: (ispec, vp, slope, rms error)} of every device of LAW_DEVICES."""
        groups = []
        for tag, (instance, cascode, currents) in LAW_DEVICES.items():
            drain, gate, source, _ = self.devices[instance]
            stack = [self.devices[name] for name in cascode]
            outer, cascode_gate, inner = stack[0][0], stack[0][1], stack[-1][2]
            if inner != drain:
                raise MeasurementError(f"{cascode[-1]} does not sit on the drain of {instance}")
            lines = fingers(self.core, self.devices[instance],
                            {drain: f"d_{tag}", gate: f"g_{tag}", source: f"s_{tag}"})
            rename = {outer: f"cd_{tag}", cascode_gate: f"cg_{tag}", inner: f"d_{tag}"}
            for device in stack:
                rename |= {net: f"{net}_{tag}" for net in device[:3] if net not in rename}
                lines += fingers(self.core, device, rename)
            held = {f"g_{tag}": levels[gate], f"cg_{tag}": levels[cascode_gate], f"cd_{tag}": levels[outer]}
            groups.append((tag, lines, held, currents))
        output = ngspice(self.folder, "law", law_deck(self.header, groups))
        points = printed_points(output, "point", [f"vsource_{tag}" for tag in LAW_DEVICES])
        found = {}
        for tag, (instance, _, currents) in LAW_DEVICES.items():
            if len(points) != currents.size:
                raise MeasurementError(f"the law deck printed {len(points)} of {currents.size} points")
            voltage = np.array([values[f"vsource_{tag}"] for _, values in points])
            try:
                if tag in SERIES_LAWS:
                    ispec, vp, slope, rs, rms = fit_series_law(currents, voltage, self.thermal)
                else:
                    (ispec, vp, slope, rms), rs = fit_law(currents, voltage, self.thermal), 0.0
            except MeasurementError as error:
                raise MeasurementError(f"{instance}: {error}") from None
            if rms > LAW_FIT_LIMIT:
                raise MeasurementError(f"the log law misses {instance} by {rms:.2%} rms, "
                                       f"more than {LAW_FIT_LIMIT:.0%}")
            found[tag] = (ispec, vp, slope, rs, rms)
        return found

    def parameters(self, levels, codes):
        """({code: model card parameters}, {tag: law fit error})."""
        if MID_CODE not in codes:
            raise MeasurementError(f"the block runs must take in code {MID_CODE}")
        c1, c2, cin = self.capacitance()
        blocks = self.blocks(levels, codes)
        idc = blocks[MID_CODE]["idc"]
        laws = self.laws(levels)
        ispec, vp, slope, rms = self.shunt(levels)
        laws["shunt"] = (ispec, vp, slope, 0.0, rms)
        conductance, capacitance = self.gate(levels, blocks[MID_CODE])
        transfers, mirror_error = self.transfers(levels, idc)
        common = {"c1": c1, "c2": c2, "cin": cin, **law_parameters(laws), **self.pinch(levels, idc),
                  "vg_level": levels[GATE_NET], "g_vg": conductance, "c_vg": capacitance,
                  **self.followers(levels, blocks[MID_CODE]), **transfers}
        cards = {code: model_parameters(values, common) for code, values in blocks.items()}
        return cards, {**{tag: law[4] for tag, law in laws.items()}, "mirror": mirror_error}

    def model(self, name, cases, analysis):
        """Run the model cases; returns the record's path."""
        output = ngspice(self.folder, name, model_deck(self.header, cases, analysis, f"{name}.txt"))
        # every node of the model has a DC path, so a fall-back to a transient start means no operating point
        if "transient op started" in output.lower():
            raise MeasurementError(f"the model found no operating point in {name}.sp")
        kelvin = printed(output, ["model_tk"])["model_tk"]
        if abs(kelvin - (self.temp + 273.15)) > 0.01:
            raise MeasurementError(f"the model ran at {kelvin - 273.15:.2f} C, the corner is at {self.temp:g} C")
        return self.folder / f"{name}.txt"


def parameter_figures(card, errors, temp):
    return [
        ("itun1c_na", card["itun1c"] * 1e9),
        ("itun1e_na", card["itun1e"] * 1e9),
        ("itun2c_na", card["itun2c"] * 1e9),
        ("itun2e_na", card["itun2e"] * 1e9),
        ("c1_pf", card["c1"] * 1e12),
        ("c2_pf", card["c2"] * 1e12),
        ("cin_pf", card["cin"] * 1e12),
        ("idc_ua", card["idc"] * 1e6),
        ("temp_c", temp),
        ("conveyor_gain", card["conv_gain"]),
        ("conveyor_curv_per_ua", card["conv_curv"] * 1e-6),
        ("conveyor_go_ns", card["conv_g"] * 1e9),
        ("conveyor_go_slope_per_v", card["conv_g_slope"]),
        ("conveyor_tau_ns", card["conv_tau"] * 1e9),
        ("conveyor_tau_exp", card["conv_tau_exp"]),
        ("mirror_gain", card["mirror_gain"]),
        ("mirror_curv_per_ua", card["mirror_curv"] * 1e-6),
        ("mirror_ispec_ua", card["ispec_m"] * 1e6),
        ("mirror_slope", card["slope_m"]),
        ("mirror_c_pf", card["c_ey"] * 1e12),
        ("vg_v", card["vg_level"]),
        ("vg_g_us", card["g_vg"] * 1e6),
        ("vg_c_pf", card["c_vg"] * 1e12),
        ("f1_gain", card["f1_gain"]),
        ("f1_curv_per_v", card["f1_curv"]),
        ("f2_gain", card["f2_gain"]),
        ("f2_curv_per_v", card["f2_curv"]),
        ("law_ispec_ua", card["ispec"] * 1e6),
        ("law_vp_v", card["vp"]),
        ("law_slope", card["slope"]),
        ("law_rs_ohm", card["rs"]),
        ("law_ic", card["idc"] / 2 / card["ispec"]),
        ("law_gate_n", card["gate_n"]),
        ("law_drain_c_mv_per_v", card["drain_c"] * 1e3),
        ("law_drain_x_mv_per_v", card["drain_x"] * 1e3),
        ("law_e1_ispec_ua", card["ispec_e1"] * 1e6),
        ("law_e1_slope", card["slope_e1"]),
        ("law_e1_ic", card["itun1e"] / card["ispec_e1"]),
        ("law_e2_ispec_ua", card["ispec_e2"] * 1e6),
        ("law_e2_slope", card["slope_e2"]),
        ("law_e2_ic", card["itun2e"] / card["ispec_e2"]),
        ("law_shunt_ispec_ua", card["ispec_sh"] * 1e6),
        ("law_shunt_slope", card["slope_sh"]),
        *((f"law_{tag}_fit_pct", error * 100) for tag, error in errors.items()),
    ]


# modes


def split_gains(f, response, through_u, through_y):
    """DC gain of the conveyor (u over i_in), the core (x1 + x2 over u) and the output mirror."""
    stages = (("conveyor", through_u, 1.0), ("logcore", through_y, through_u), ("mirror", response, through_y))
    return [(f"{name}_dc_gain_db", value_at(f, gain_db(np.asarray(output) / np.asarray(into)), DC_AT_HZ))
            for name, output, into in stages]


def thd_figures(model_thd, circuit_thd):
    """Figures of the THD checks, model and transistors at each tone, then the worse agreement."""
    figures = []
    for tag in model_thd:
        figures += [(f"model_thd{tag}_db", model_thd[tag]), (f"circuit_thd{tag}_db", circuit_thd[tag])]
    return figures + [("thd_delta_db", worst_agreement((model_thd[tag], circuit_thd[tag]) for tag in model_thd))]


def run_agreement(corner, typical):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        circuit_thd = pool.submit(corner.circuit_thds) if typical else None
        levels, f, (response, through_u, through_y) = corner.circuit_ac()
        cards, errors = corner.parameters(levels, [MID_CODE])
        card = cards[MID_CODE]
        model_f, (model_response,) = responses(corner.model("model_h", [(card, "dc 0 ac 1")], corner.sweep), 1)
        if typical:
            model_thd = corner.model_thds(card)
            circuit_thd = circuit_thd.result()

    model = response_figures(model_f, model_response)
    circuit = response_figures(f, response)
    if model["inverts"] != circuit["inverts"]:
        raise MeasurementError("the model and the transistors disagree on the sign of the response")
    (corner.folder / "model_ac.txt").write_text("frequency_hz gain_db\n" + "".join(
        f"{x:.6e} {y:.6e}\n" for x, y in zip(model_f, gain_db(model_response))))
    (corner.folder / "model_params.json").write_text(json.dumps(
        {"temp_c": corner.temp, "parameters": card, "law_fit_error": errors, "levels_v": levels}, indent=2) + "\n")

    figures = [
        ("gain6k_delta_db", agreement(model["gain6k_db"], circuit["gain6k_db"])),
        ("model_gain6k_db", model["gain6k_db"]),
        ("circuit_gain6k_db", circuit["gain6k_db"]),
        ("core_dc_gain_db", circuit["gain_dc_db"]),
        *split_gains(f, response, through_u, through_y),
        ("model_dc_gain_db", model["gain_dc_db"]),
        ("model_shelf_db", model["shelf_db"]),
        ("circuit_shelf_db", circuit["shelf_db"]),
        ("model_f1_fit_hz", model["f1_fit_hz"]),
        ("circuit_f1_fit_hz", circuit["f1_fit_hz"]),
        *((f"{side}_f2_fit_hz", figures["f2_fit_hz"]) for side, figures in (("model", model), ("circuit", circuit))
          if math.isfinite(figures["f2_fit_hz"])),
        *parameter_figures(card, errors, corner.temp),
    ]
    if typical:
        figures += thd_figures(model_thd, circuit_thd)
    return figures


def run_codes(corner):
    levels, f, (response, _, _) = corner.circuit_ac()
    cards, _ = corner.parameters(levels, list(CODES))
    cases = [(cards[code], "dc 0 ac 1") for code in CODES]
    model_f, found = responses(corner.model("model_codes", cases, corner.sweep), len(cases))
    rows = []
    for code, model_response in zip(CODES, found):
        figures = response_figures(model_f, model_response)
        rows.append([code, cards[code]["itun1c"] * 1e9, cards[code]["itun2c"] * 1e9,
                     *(figures[name] for name in ("f1_fit_hz", "f2_fit_hz", "f_lower_hz", "f_upper_hz",
                                                  "shelf_db", "gain500_db", "gain6k_db"))])
    model = response_figures(model_f, found[list(CODES).index(MID_CODE)])
    circuit = response_figures(f, response)
    delta = agreement(model["gain6k_db"], circuit["gain6k_db"])
    if delta > GAIN_AGREEMENT_DB:
        raise MeasurementError(f"the model's 6 kHz gain at mid code is {delta:.3f} dB from the transistors', "
                               f"more than {GAIN_AGREEMENT_DB} dB, so the sweep is not recorded")
    notes = [f"6 kHz gain at code {MID_CODE}: model {model['gain6k_db']:.3f} dB, transistors "
             f"{circuit['gain6k_db']:.3f} dB, {delta:.3f} dB apart"]
    header = ["code", "itun1c_na", "itun2c_na", "f1_fit_hz", "f2_fit_hz", "f_lower_hz", "f_upper_hz",
              "shelf_db", "gain500_db", "gain6k_db"]
    return notes, header, rows, [("codes_gain6k_delta_db", delta)]


def run_thd(corner):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        circuit_thd = pool.submit(corner.circuit_thds)
        levels, _, _ = corner.circuit_ac()
        cards, _ = corner.parameters(levels, [MID_CODE])
        card = cards[MID_CODE]
        model_thd = corner.model_thds(card)
        circuit_thd = circuit_thd.result()
    notes = []
    for tag, value, _, f0, _ in corner.tones:
        notes.append(f"THD at {f0 / 1e3:g} kHz, {sine(value)[1] * 1e6:g} uA peak: model {model_thd[tag]:.2f} dB, "
                     f"transistors {circuit_thd[tag]:.2f} dB, {agreement(model_thd[tag], circuit_thd[tag]):.2f} dB apart")
    figures = thd_figures(model_thd, circuit_thd)
    if dict(figures)["thd_delta_db"] > THD_AGREEMENT_DB:
        raise MeasurementError("; ".join(notes) + f"; more than {THD_AGREEMENT_DB:g} dB apart, "
                               "so the sweep is not recorded")

    rows = []
    f0 = post.THD_F0_HZ
    cases = [(card, f"sin(0 {amplitude:.4g} {f0:g})") for amplitude in SWEEP_AMPLITUDES]
    _, data = wave.read(corner.model("model_amplitudes", cases, sweep_tran(f0)))
    for index, amplitude in enumerate(SWEEP_AMPLITUDES):
        thd_db = thd_of(data[:, 0], data[:, 1 + index], f0, SWEEP_PERIODS / f0)
        rows.append(["amplitude", amplitude * 1e6, f0, thd_db])
    for index, frequency in enumerate(SWEEP_FREQUENCIES):
        cases = [(card, f"sin(0 {SWEEP_AMPLITUDE:.4g} {frequency:g})")]
        _, data = wave.read(corner.model(f"model_frequency{index}", cases, sweep_tran(frequency)))
        thd_db = thd_of(data[:, 0], data[:, 1], frequency, SWEEP_PERIODS / frequency)
        rows.append(["frequency", SWEEP_AMPLITUDE * 1e6, frequency, thd_db])
    notes.append(f"a sweep is recorded where both lie within {THD_AGREEMENT_DB:g} dB")
    header = ["sweep", "amplitude_ua_peak", "frequency_hz", "thd_db"]
    return notes, header, rows, figures


def table(command, notes, header, rows):
    """CSV text with the generator and the notes on # lines ahead of the header."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(header)
    for row in rows:
        writer.writerow([value if isinstance(value, str) else f"{value:.6g}" for value in row])
    lines = [f"# generated by {command} (kahshelf/model.py) on the model at tt; do not edit"]
    return "\n".join(lines + [f"# {note}" for note in notes]) + "\n" + buffer.getvalue()


SWEEPS = {
    "codes": ("model_codes.csv", "make model-codes", run_codes),
    "thd": ("model_thd.csv", "make model-thd", run_thd),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kahshelf.model", description=__doc__.split("\n")[0])
    parser.add_argument("mode", nargs="?", default="agreement", choices=["agreement", *SWEEPS],
                        help="the model bench (default) or a sweep written as a CSV table")
    arguments = parser.parse_args(argv)
    try:
        folder, netlist, header, vdd, temp = command_environment()
    except MeasurementError as error:
        print(f"kahshelf.model: error: {error}", file=sys.stderr)
        return 2
    try:
        corner = Corner(folder, Path(os.environ["SIGNOFF_NETLIST"]), netlist, header, vdd, temp, Path.cwd())
        if arguments.mode == "agreement":
            figures = run_agreement(corner, os.environ.get("SIGNOFF_CORNER") == "tt")
        else:
            name, command, run = SWEEPS[arguments.mode]
            notes, columns, rows, figures = run(corner)
            (folder / name).write_text(table(command, notes, columns, rows))
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
    except MeasurementError as error:
        print(f"kahshelf.model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
