#!/usr/bin/env python3
# Device voltage stress

import re
from pathlib import Path

import numpy

import table

MOS_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
GROUND = {"0", "gnd"}
MAX_DEPTH = 50
REPORTED = 5


class Netlist:
    def __init__(self):
        self.cells = {}
        self.top = []
        self.globals = set()


def logical_lines(path, is_deck):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise table.MeasureError(f"{path}: cannot read ({error})") from None
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        # Skip the deck title, which may look like an element
        if is_deck and number == 1:
            continue
        line = re.sub(r"(^|\s)\$(\s.*|$)", "", line.split(";", 1)[0]).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise table.MeasureError(f"{path}:{number}: continuation with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match.group()), line)
    return line.split()


def read_netlist(path, folder, netlist, seen, is_deck=False):
    if path.resolve() in seen:
        raise table.MeasureError(f"{path} is included more than once")
    seen.add(path.resolve())
    table.log(f"reading {path}")
    inside = None
    in_control = False
    for line in logical_lines(path, is_deck):
        words = tokens(line)
        card = words[0].lower()

        # Control block
        if in_control:
            in_control = card != ".endc"
            continue
        if card == ".control":
            in_control = True
            continue

        # Included files
        if card in (".include", ".inc"):
            if len(words) < 2:
                raise table.MeasureError(f"{path}: {card} without a file")
            name = words[1].strip("'\"")
            # Look in the run folder, then in the project root as ngspice does
            targets = [place / name for place in (folder, Path.cwd()) if (place / name).is_file()]
            if targets:
                read_netlist(targets[0], folder, netlist, seen)
            else:
                table.log(f"not following {card} {name}")
            continue
        words = [word.lower() for word in words]

        # Subcircuit definitions
        if card == ".subckt":
            if inside is not None:
                raise table.MeasureError(f"{path}: nested .subckt {words[1]} inside {inside}")
            if len(words) < 2:
                raise table.MeasureError(f"{path}: .subckt without a name")
            inside = words[1]
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            netlist.cells[inside] = (ports, [])
            continue
        if card == ".ends":
            if inside is None:
                raise table.MeasureError(f"{path}: .ends outside a subcircuit")
            inside = None
            continue
        if card == ".global":
            netlist.globals.update(words[1:])
            continue
        if card == ".end":
            break
        if card.startswith("."):
            continue

        # Instances
        if card.startswith("x"):
            fields = [word for word in words[1:] if "=" not in word and word != "params:"]
            if not fields:
                raise table.MeasureError(f"{path}: instance {card} without a subcircuit")
            body = netlist.top if inside is None else netlist.cells[inside][1]
            body.append((card, fields[:-1], fields[-1]))
    if inside is not None:
        raise table.MeasureError(f"{path}: .subckt {inside} has no .ends")


def flatten(netlist):
    devices = []
    others = set()

    def expand(instances, prefix, ports, depth):
        if depth > MAX_DEPTH:
            raise table.MeasureError(f"hierarchy deeper than {MAX_DEPTH} levels at {prefix}")
        for name, nodes, cell in instances:
            resolved = []
            for node in nodes:
                if node in GROUND:
                    resolved.append("0")
                elif node in netlist.globals:
                    resolved.append(node)
                else:
                    resolved.append(ports.get(node, prefix + node))
            path = prefix + name
            if cell in MOS_KINDS:
                if len(resolved) != 4:
                    raise table.MeasureError(f"{path}: {len(resolved)} nodes on a MOS, d g s b expected")
                devices.append((path, MOS_KINDS[cell], resolved))
            elif cell in netlist.cells:
                cell_ports, body = netlist.cells[cell]
                if len(cell_ports) != len(resolved):
                    raise table.MeasureError(
                        f"{path}: {len(resolved)} nodes on {cell}, which has {len(cell_ports)} ports"
                    )
                expand(body, path + ".", dict(zip(cell_ports, resolved)), depth + 1)
            else:
                others.add(cell)

    expand(netlist.top, "", {}, 0)
    if others:
        table.log(f"cells without a definition, skipped: {', '.join(sorted(others))}")
    return devices


def measure(folder, arguments):
    supply = arguments.vdd.lower()
    substrate = arguments.substrate.lower()
    substrate = "0" if substrate in GROUND else substrate
    plates = [plate.lower() for plate in arguments.plate]

    # Flat device list
    netlist = Netlist()
    deck = folder / "run.sp"
    if not deck.is_file():
        raise table.MeasureError(f"{deck}: no such file")
    read_netlist(deck, folder, netlist, set(), is_deck=True)
    devices = flatten(netlist)
    if arguments.under:
        prefix = arguments.under.lower() + "."
        devices = [device for device in devices if device[0].startswith(prefix)]
    if not devices:
        raise table.MeasureError(f"no sg13_lv_nmos or sg13_lv_pmos in {deck} under '{arguments.under}'")
    table.log(f"{len(devices)} MOS devices in the flat netlist")

    # Node voltages after the start time
    columns = table.read_table(folder / "stress.txt", ["time", supply])
    nodes = {node for _, _, terminals in devices for node in terminals} | set(plates) | {substrate}
    missing = sorted(node for node in nodes if node != "0" and node not in columns)
    if missing:
        shown = ", ".join(missing[:10]) + (" ..." if len(missing) > 10 else "")
        raise table.MeasureError(f"{len(missing)} nodes missing from stress.txt: {shown}")
    keep = columns["time"] >= arguments.start
    if not numpy.any(keep):
        raise table.MeasureError(f"no time point at or after --start {arguments.start:g}")
    time = columns["time"][keep]
    vdd = columns[supply][keep]
    voltage = {node: columns[node][keep] for node in nodes if node != "0"}
    voltage["0"] = numpy.zeros_like(time)
    table.log(f"{len(time)} time points from {time[0]:.4g} s")

    # Worst instant of each device pair
    worst = []
    for path, kind, (drain, gate, source, bulk) in devices:
        vgs = voltage[gate] - voltage[source]
        vgd = voltage[gate] - voltage[drain]
        off = (vgs <= 0) & (vgd <= 0) if kind == "nmos" else (vgs >= 0) & (vgd >= 0)
        pairs = {
            "gs": (vgs, None),
            "gd": (vgd, None),
            "ds": (voltage[drain] - voltage[source], None),
            "gb": (voltage[gate] - voltage[bulk], off),
        }
        for pair, (volts, valid) in pairs.items():
            excess = numpy.abs(volts) - vdd
            if valid is not None:
                if not numpy.any(valid):
                    continue
                excess = numpy.where(valid, excess, -numpy.inf)
            i = int(numpy.argmax(excess))
            worst.append((excess[i], path, pair, time[i], volts[i]))
    for plate in plates:
        i = int(numpy.argmin(voltage[plate]))
        worst.append((-voltage[plate][i], plate, "plate", time[i], voltage[plate][i]))

    # Most forward junction of each device and n-well
    # An extracted device may list source and drain the other way round
    # from the schematic, so a junction is named as the netlist has it.
    junctions = []
    wells = set()
    for path, kind, (drain, gate, source, bulk) in devices:
        for terminal, node in (("source", source), ("drain", drain)):
            forward = voltage[bulk] - voltage[node] if kind == "nmos" else voltage[node] - voltage[bulk]
            i = int(numpy.argmax(forward))
            junctions.append((forward[i], f"{path} {terminal}", node, bulk, time[i], i))
        if kind == "pmos":
            wells.add(bulk)
    for well in sorted(wells):
        forward = voltage[substrate] - voltage[well]
        i = int(numpy.argmax(forward))
        junctions.append((forward[i], f"n-well {well}", substrate, well, time[i], i))
    table.log(f"{len(wells)} n-wells against the substrate node {substrate}")

    junctions.sort(key=lambda entry: entry[0], reverse=True)
    for forward, label, anode, cathode, instant, i in junctions[:REPORTED]:
        table.log(
            f"{forward * 1e3:8.2f} mV forward  {label} junction, {anode} = {voltage[anode][i]:.4f} V, "
            f"{cathode} = {voltage[cathode][i]:.4f} V at {instant:.6g} s"
        )

    worst.sort(key=lambda entry: entry[0], reverse=True)
    for excess, path, pair, instant, volts in worst[:REPORTED]:
        table.log(f"{excess * 1e3:8.2f} mV  {path} {pair} = {volts:.4f} V at {instant:.6g} s")
    return [("excess_mv", worst[0][0] * 1e3, 2), ("junction_mv", junctions[0][0] * 1e3, 2)]


if __name__ == "__main__":
    parser = table.command("Device voltages beyond the instantaneous VDD, and forward junctions")
    parser.add_argument("--vdd", default="vdd", metavar="NODE", help="supply node, default vdd")
    parser.add_argument("--plate", action="append", default=[], metavar="NODE", help="plate node that must stay above 0 V")
    parser.add_argument("--under", default="", metavar="PATH", help="only devices inside this instance, such as xbench.xdut")
    parser.add_argument("--substrate", default="0", metavar="NODE", help="substrate node for the n-well junctions, default ground")
    parser.add_argument("--start", type=float, default=0.0, metavar="T", help="seconds to skip")
    table.run(parser, measure)
