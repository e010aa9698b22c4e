"""Saturation margin, V_DS less vdss, of every saturated device in the conveyor, the core and the output mirror.

The deck runs the whole shelf_ip at mid code with the mux off, and takes the operating
point at rest and at a DC input of plus and minus HEADROOM_INPUT. Devices are read from
the cells' netlist as signoff hands it over, so a drawn core is read device by device as
extracted, one finger a device.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from kahshelf import MeasurementError, command_environment, run_ngspice

HEADROOM_INPUT = 2.7e-6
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


def devices(text, scanned=SCANNED):
    """[(path, model, nets)] of every lv MOS under the scanned cells, nets as (d, g, s, b) inside the cell."""
    cells = subcircuits(text)
    found = []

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

    for cell, path in scanned.items():
        walk(cell, path, {})
    if not found:
        raise MeasurementError("no lv MOS device found in the scanned cells")
    return found


def deck(vdd, root, listed):
    bench = root / "benches"
    lines = [
        "* headroom: operating point of shelf_ip at rest and at a DC input of either sign",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {bench / '..' / 'circuits' / 'shelf_filter.sp'}",
        f".include {bench / '..' / 'circuits' / 'shelf_ip.sp'}",
        f".include {bench / 'fixture.inc'}",
        f"vdd vdd 0 {vdd}",
        "iin_src 0 iin dc 0",
        f".include {bench / 'mid_code.inc'}",
        ".control",
    ]
    for index, dc in enumerate((0.0, HEADROOM_INPUT, -HEADROOM_INPUT)):
        lines += [f"alter @iin_src[dc] = {dc}", "op", f"echo condition {index}"]
        for path, model, _ in listed:
            instance = f"@n.{path}.n{model}"
            lines.append(f"print {instance}[vds] {instance}[vdss] {instance}[ids]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


VALUE = re.compile(r"^@n\.(\S+)\.nsg13_lv_[np]mos\[(vds|vdss|ids)\]\s*=\s*(\S+)\s*$")


def read_log(log, listed, conditions=3):
    """{(condition, path): (vds, vdss, ids)} from the printed operating points."""
    values = {}
    condition = None
    for line in log.split("\n"):
        line = line.strip()
        if line.startswith("condition "):
            condition = int(line.split()[1])
            continue
        match = VALUE.match(line)
        if match:
            if condition is None:
                raise MeasurementError(f"value before any condition: {line!r}")
            try:
                number = float(match.group(3))
            except ValueError:
                raise MeasurementError(f"garbled value in {line!r}") from None
            if not math.isfinite(number):
                raise MeasurementError(f"non-finite value in {line!r}")
            values.setdefault((condition, match.group(1)), {})[match.group(2)] = number
    result = {}
    for condition in range(conditions):
        for path, _, _ in listed:
            found = values.get((condition, path), {})
            if set(found) != {"vds", "vdss", "ids"}:
                raise MeasurementError(f"{path}: no operating point in condition {condition}")
            result[(condition, path)] = (found["vds"], found["vdss"], found["ids"])
    return result


def margins(values):
    """{(condition, path): V_DS less vdss, volts}; a reversed device counts with its own sign."""
    return {key: abs(vds) - abs(vdss) for key, (vds, vdss, _) in values.items()}


def worst(found, skip=NOT_SATURATED):
    """(margin, condition, path) of the smallest margin, the skipped paths left out."""
    kept = [(margin, key[0], key[1]) for key, margin in found.items() if key[1] not in skip]
    if not kept:
        raise MeasurementError("no saturated device to judge")
    return min(kept)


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
        folder, netlist, _, vdd, temp = command_environment()
    except MeasurementError as error:
        print(f"kahshelf.headroom: error: {error}", file=sys.stderr)
        return 2
    try:
        listed = devices(netlist)
        (folder / "headroom.sp").write_text(deck(vdd, Path.cwd(), listed))
        code, output, errors = run_ngspice(folder, "headroom.sp")
        if code or errors:
            raise MeasurementError(f"ngspice failed (exit {code}): {errors[:2]}; see headroom.log")
        if "Transient op" in output:
            raise MeasurementError("the operating point fell back to a transient one; see headroom.log")
        found = margins(read_log(output, listed))
    except MeasurementError as error:
        print(f"kahshelf.headroom: error: {error}", file=sys.stderr)
        return 1

    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    least = {}
    for path, _, nets in listed:
        if path not in NOT_SATURATED:
            name = figure_name(group_of(path, nets))
            margin = min(found[(condition, path)] for condition in range(3))
            least[name] = min(margin, least.get(name, margin))
    for name, margin in least.items():
        print(f"{name} = {margin * 1e3:.4g}")
    margin, condition, path = worst(found)
    nets = {device: nets for device, _, nets in listed}[path]
    print(f"worst saturation margin: {path} (drain, gate, source {' '.join(nets[:3])}), "
          f"condition {('rest', '+input', '-input')[condition]}")
    print(f"{figure_name(path).replace('hr_', 'worst_hr_', 1)} = {margin * 1e3:.4g}")
    print(f"headroom_worst_mv = {margin * 1e3:.4g}")
    print(f"headroom_worst_ut = {margin / thermal:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
