"""Saturation margin, V_DS less vdss, of every saturated device in the conveyor, the core and the output mirror.

The deck runs the whole shelf_ip at mid code with the mux off, and sweeps its DC input
from rest to plus and to minus HEADROOM_INPUT in 0.1 uA steps. The devices are read at
rest and at both ends of the sweeps. At fast, a cold operating point at +2.7 uA fails
even with gmin and source stepping, while the sweep reaches it step by step. Devices
are read from the cells' netlist as signoff hands it over, so a drawn core is read
device by device as extracted, one finger a device.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from kahshelf import MeasurementError, command_environment, run_ngspice
from kahshelf.loop import SWEEP_MATCH, SWEEP_MODE, circuit, failure, read_sweep

HEADROOM_INPUT = 2.7e-6
SWEEP_STEP = 1e-7
QUANTITIES = ("vds", "vdss", "ids")

# Both sweeps count up from rest, the sink drawing the input out of iin
SWEEPS = (("iin_src", "headroom_source.txt"), ("iin_sink", "headroom_sink.txt"))

BOLTZMANN_OVER_Q = 8.617333e-5

# Where each scanned cell sits in shelf_ip
SCANNED = {"conveyor": "xdut.xfilt.xconv", "logcore": "xdut.xfilt.xcore", "output_mirror": "xdut.xfilt.xout"}

# Switches, and the test leg, which is off while the mux is off
NOT_SATURATED = {"xdut.xfilt.xout.xtn", "xdut.xfilt.xout.xtp", "xdut.xfilt.xout.xpu",
                 "xdut.xfilt.xout.xpm3", "xdut.xfilt.xout.xpc3"}

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
FINGER = re.compile(r"^x\d+$")


def joined_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name: (ports, [instance words])} of every .subckt in a netlist."""
    found = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasurementError(f"garbled line {line!r}")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            found[current][1].append([word.lower() for word in words])
    return found


def _model_of(words):
    """Model or subcircuit name of an X line: the last word before the first parameter."""
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2:
        raise MeasurementError(f"garbled instance {' '.join(words)!r}")
    return plain[-1], plain[1:-1]


CAPACITORS = ("cap_cmim", "cparasitic")


def _walk(text, scanned):
    """Every lv MOS under the scanned cells as (path, model, (d, g, s, b)), and the nodes that
    something else than a MOS or a capacitor touches, the scanned cells' ports among them."""
    cells = subcircuits(text)
    found = []
    fixed = set()

    def walk(cell, path, mapping):
        if cell not in cells:
            raise MeasurementError(f"the netlist has no .subckt {cell}")
        ports, instances = cells[cell]
        for words in instances:
            model, nodes = _model_of(words)
            local = [mapping.get(node, f"{path}.{node}") for node in nodes]
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise MeasurementError(f"{cell}: {words[0]} has {len(nodes)} nodes, 4 expected")
                # drawn dummies have drain and source on one net
                if local[0] != local[2]:
                    found.append((f"{path}.{words[0]}", model, tuple(local)))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(local):
                    raise MeasurementError(f"{cell}: {words[0]} gives {len(local)} nodes to {model}")
                walk(model, f"{path}.{words[0]}", dict(zip(inner_ports, local)))
            elif model not in CAPACITORS:
                fixed.update(local)

    for cell, path in scanned.items():
        if cell in cells:
            fixed.update(f"{path}.{port}" for port in cells[cell][0])
        walk(cell, path, {})
    if not found:
        raise MeasurementError("no lv MOS device found in the scanned cells")
    return found, fixed


def devices(text, scanned=SCANNED):
    """[(path, model, nets)] of every lv MOS under the scanned cells, nets as (d, g, s, b) inside the cell."""
    return _walk(text, scanned)[0]


def stacks(listed, fixed):
    """Series stacks as [(members, (end, end))]: devices of one model, gate and bulk joined in
    series through nodes that only their channels touch.

    A device longer than a PCell allows is drawn as such a stack, and only its top device is
    saturated, so the stack is judged as one device.
    """
    touching = {}
    gates = set()
    for path, model, (drain, gate, source, bulk) in listed:
        gates.update((gate, bulk))
        for node in (drain, source):
            touching.setdefault(node, []).append((path, (model, gate, bulk)))
    inner = {node for node, members in touching.items()
             if node not in fixed and node not in gates and len(members) >= 2
             and len({kind for _, kind in members}) == 1}

    # devices joined through inner nodes, by union-find
    parent = {path: path for path, _, _ in listed}

    def root(path):
        while parent[path] != path:
            parent[path] = parent[parent[path]]
            path = parent[path]
        return path

    for node in inner:
        first = touching[node][0][0]
        for path, _ in touching[node][1:]:
            parent[root(path)] = root(first)
    groups = {}
    for path, _, _ in listed:
        groups.setdefault(root(path), []).append(path)
    nets = {path: nodes for path, _, nodes in listed}
    found = []
    for members in groups.values():
        if len(members) < 2:
            continue
        ends = sorted({node for path in members for node in (nets[path][0], nets[path][2]) if node not in inner})
        if len(ends) != 2:
            raise MeasurementError(f"a series stack of {', '.join(sorted(members))} has ends {ends}, 2 expected")
        found.append((sorted(members), tuple(ends)))
    return found


def stack_margin(members, ends, nets, values):
    """V_DS of a stack from end to end less the largest vdss of its members, at one condition.

    values gives (vds, vdss, ids) of each member, vds from its drain to its source.
    """
    level = {ends[0]: 0.0}
    pending = list(members)
    while pending:
        for path in pending:
            drain, _, source, _ = nets[path]
            vds = values[path][0]
            if drain in level:
                level.setdefault(source, level[drain] - vds)
            elif source in level:
                level.setdefault(drain, level[source] + vds)
            else:
                continue
            pending.remove(path)
            break
        else:
            raise MeasurementError(f"the stack of {', '.join(members)} is not joined from {ends[0]}")
    if ends[1] not in level:
        raise MeasurementError(f"the stack of {', '.join(members)} does not reach {ends[1]}")
    return abs(level[ends[1]]) - max(abs(values[path][1]) for path in members)


def judged(listed, fixed, values, conditions=3, skip=NOT_SATURATED):
    """{unit: {condition: margin}} of every device alone and of every series stack as one
    device, each unit named as its figure is; the skipped paths left out."""
    nets = {path: nodes for path, _, nodes in listed}
    single = margins(values)
    units = {}

    def judge(name, found):
        least = units.setdefault(name, found)
        for condition, margin in found.items():
            least[condition] = min(least[condition], margin)

    stacked = set()
    for members, ends in stacks(listed, fixed):
        stacked.update(members)
        if not any(path in skip for path in members):
            judge(stack_name(members, ends, nets), {
                condition: stack_margin(members, ends, nets, {path: values[(condition, path)] for path in members})
                for condition in range(conditions)})
    for path, _, nodes in listed:
        if path not in skip and path not in stacked:
            judge(group_of(path, nodes), {condition: single[(condition, path)] for condition in range(conditions)})
    if not units:
        raise MeasurementError("no saturated device to judge")
    return units


def stack_name(members, ends, nets):
    """A stack of named devices by their names, one of extracted fingers by its ends and gate."""
    cell = members[0].rsplit(".", 1)[0]
    if all(FINGER.match(path.rsplit(".", 1)[-1]) for path in members):
        gate = nets[members[0]][1].rsplit(".", 1)[-1]
        low, high = (end.rsplit(".", 1)[-1] for end in ends)
        return f"{cell}.{low}.{gate}.{high}"
    return cell + "." + "+".join(path.rsplit(".", 1)[-1] for path in members)


def worst(units):
    """(margin, condition, unit) of the smallest margin of any unit."""
    if not units:
        raise MeasurementError("no saturated device to judge")
    return min((margin, condition, unit) for unit, found in units.items() for condition, margin in found.items())


def sweep_inputs(top=HEADROOM_INPUT, step=SWEEP_STEP):
    """The DC inputs of one sweep, from rest to top, in amperes."""
    count = round(top / step)
    if count <= 0 or abs(count * step - top) > 1e-3 * step:
        raise MeasurementError(f"the sweep top {top:g} A is not a positive multiple of {step:g} A")
    return [index * step for index in range(count + 1)]


def vector(path, model, quantity):
    return f"@n.{path}.n{model}[{quantity}]"


def deck(vdd, root, header, cells, listed):
    """An ngspice deck that sweeps the input from rest to either end and writes every device's quantities."""
    lines = [
        "* headroom: DC sweeps of the shelf_ip input from rest to either sign",
        *circuit(vdd, root, header, 0.0, SWEEP_MODE, cells),
        "iin_sink iin 0 dc 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for path, model, _ in listed:
        lines.append("save " + " ".join(vector(path, model, quantity) for quantity in QUANTITIES))
    for source, record in SWEEPS:
        lines += [f"dc {source} 0 {HEADROOM_INPUT:.10g} {SWEEP_STEP:.10g}", f"wrdata {record} all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_ends(path, listed):
    """{path: (vds, vdss, ids)} at rest and at the top of one sweep record, as a pair.

    Every point of the sweep must be in the record, since ngspice ends a sweep at the
    first point that it cannot solve and writes what it has.
    """
    points = read_sweep(path)
    expected = sweep_inputs()
    reached = [current for current, _ in points]
    if len(reached) != len(expected) or any(abs(got - want) > SWEEP_MATCH * SWEEP_STEP
                                            for got, want in zip(reached, expected)):
        raise MeasurementError(f"{Path(path).name}: the sweep reached {len(reached)} of {len(expected)} points, "
                               f"up to {reached[-1]:.4g} A, where {expected[-1]:.4g} A is needed")
    ends = []
    for _, values in (points[0], points[-1]):
        found = {}
        for device, model, _ in listed:
            names = [vector(device, model, quantity) for quantity in QUANTITIES]
            missing = [name for name in names if name not in values]
            if missing:
                raise MeasurementError(f"{Path(path).name}: no {missing[0]}")
            found[device] = tuple(values[name] for name in names)
        ends.append(found)
    return ends


def read_sweeps(folder, listed):
    """{(condition, path): (vds, vdss, ids)} at rest, at +HEADROOM_INPUT and at -HEADROOM_INPUT."""
    (rest, top), (_, bottom) = (read_ends(Path(folder) / record, listed) for _, record in SWEEPS)
    values = {}
    for condition, found in enumerate((rest, top, bottom)):
        for device, quantities in found.items():
            values[(condition, device)] = quantities
    return values


def margins(values):
    """{(condition, path): V_DS less vdss, volts}; a reversed device counts with its own sign."""
    return {key: abs(vds) - abs(vdss) for key, (vds, vdss, _) in values.items()}


def group_of(path, nets):
    """A named device is its own group; the fingers of an extracted device group by their nets."""
    if not FINGER.match(path.rsplit(".", 1)[-1]):
        return path
    cell = path.rsplit(".", 1)[0]
    drain, gate, source = (net.rsplit(".", 1)[-1] for net in nets[:3])
    drain, source = sorted((drain, source))
    return f"{cell}.{drain}.{gate}.{source}"


def figure_name(path):
    return "hr_" + re.sub(r"[^a-z0-9]+", "_", path.removeprefix("xdut.xfilt.")) + "_mv"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kahshelf.headroom", description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    try:
        folder, netlist, header, vdd, temp = command_environment()
    except MeasurementError as error:
        print(f"kahshelf.headroom: error: {error}", file=sys.stderr)
        return 2
    try:
        listed, fixed = _walk(netlist, SCANNED)
        records = [folder / record for _, record in SWEEPS]
        for record in records:
            record.unlink(missing_ok=True)
        (folder / "headroom.sp").write_text(deck(vdd, Path.cwd(), header, os.environ["SIGNOFF_NETLIST"], listed))
        reason = failure(*run_ngspice(folder, "headroom.sp"), records)
        if reason:
            raise MeasurementError(f"the sweeps failed ({reason}); see headroom.log")
        units = judged(listed, fixed, read_sweeps(folder, listed))
    except MeasurementError as error:
        print(f"kahshelf.headroom: error: {error}", file=sys.stderr)
        return 1

    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    for unit, found in units.items():
        print(f"{figure_name(unit)} = {min(found.values()) * 1e3:.4g}")
    margin, condition, unit = worst(units)
    print(f"worst saturation margin: {unit}, condition {('rest', '+input', '-input')[condition]}")
    print(f"{figure_name(unit).replace('hr_', 'worst_hr_', 1)} = {margin * 1e3:.4g}")
    print(f"headroom_worst_mv = {margin * 1e3:.4g}")
    print(f"headroom_worst_ut = {margin / thermal:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
