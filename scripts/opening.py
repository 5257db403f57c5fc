#!/usr/bin/env python3
# Main-switch opening time

import numpy

import table


def rising_crossings(time, signal, level):
    above = signal > level
    edges = numpy.flatnonzero(~above[:-1] & above[1:]) + 1
    return [time[i - 1] + (time[i] - time[i - 1]) * (level - signal[i - 1]) / (signal[i] - signal[i - 1])
            for i in edges]


def opening_delay(time, overdrive, instant, below):
    # First time after the instant at which gate less input is below the level
    after = time >= instant
    low = after & (overdrive < below)
    if not numpy.any(low):
        return None
    i = int(numpy.argmax(low))
    if i == 0 or not after[i - 1]:
        return time[i] - instant
    fraction = (overdrive[i - 1] - below) / (overdrive[i - 1] - overdrive[i])
    return time[i - 1] + (time[i] - time[i - 1]) * fraction - instant


def measure(folder, arguments):
    pairs = [(gate.lower(), source.lower()) for gate, source in arguments.pair]
    if not pairs:
        raise table.MeasureError("no --pair GATE INPUT given")
    instant_node = arguments.instant.lower()
    plates = [plate.lower() for plate in arguments.plate]
    sampled = arguments.sampled.lower() if arguments.sampled else None
    if plates and not sampled:
        raise table.MeasureError("--plate needs --sampled, the node whose rise ends each floating window")
    required = ["time", arguments.vdd.lower(), instant_node] + [node for pair in pairs for node in pair]
    if plates:
        required += plates + [sampled]
    columns = table.read_table(folder / arguments.table, required, min_rows=2)
    time = columns["time"]
    vdd = columns[arguments.vdd.lower()]

    # Sampling instants after the start
    level = vdd / 2
    instants = [t for t in rising_crossings(time, columns[instant_node] - level, 0.0) if t >= arguments.start]
    if not instants:
        raise table.MeasureError(f"{instant_node} never rises through VDD/2 after {arguments.start:g} s")
    table.log(f"{len(instants)} sampling instants from {instants[0] * 1e9:.3f} ns")

    # Worst opening over every instant and side
    worst = None
    for gate, source in pairs:
        overdrive = columns[gate] - columns[source]
        for instant in instants:
            delay = opening_delay(time, overdrive, instant, arguments.below)
            if delay is None:
                raise table.MeasureError(f"{gate} stays {arguments.below:g} V above {source} after {instant * 1e9:.3f} ns")
            table.log(f"{gate} opens {delay * 1e9:.3f} ns after the instant at {instant * 1e9:.3f} ns")
            if worst is None or delay > worst[0]:
                worst = (delay, gate, instant)
    table.log(f"latest opening: {worst[1]}, {worst[0] * 1e9:.3f} ns after {worst[2] * 1e9:.3f} ns")
    figures = [("open_ns", worst[0] * 1e9, 3)]
    if plates:
        figures.append(("float_plate_min_v", floating_minimum(time, columns, level, instants, plates, sampled), 4))
    return figures


def floating_minimum(time, columns, level, instants, plates, sampled):
    # Windows from each sampling instant to the next rise of sampled
    rises = rising_crossings(time, columns[sampled] - level, 0.0)
    lowest = None
    for number, instant in enumerate(instants):
        later = [rise for rise in rises if rise > instant]
        if not later:
            raise table.MeasureError(f"{sampled} does not rise after the instant at {instant * 1e9:.3f} ns")
        end = later[0]
        following = instants[number + 1] if number + 1 < len(instants) else None
        if following is not None and end > following:
            raise table.MeasureError(
                f"{sampled} does not rise between the instants at {instant * 1e9:.3f} ns and {following * 1e9:.3f} ns"
            )
        inside = (time >= instant) & (time <= end)
        if not numpy.any(inside):
            raise table.MeasureError(f"no time point between {instant * 1e9:.3f} ns and {end * 1e9:.3f} ns")

        # Lowest plate in the window
        for plate in plates:
            voltage = numpy.where(inside, columns[plate], numpy.inf)
            i = int(numpy.argmin(voltage))
            table.log(f"{plate} floats down to {voltage[i]:.4f} V at {time[i] * 1e9:.3f} ns, "
                      f"window {instant * 1e9:.3f} ns to {end * 1e9:.3f} ns")
            if lowest is None or voltage[i] < lowest[0]:
                lowest = (voltage[i], plate, time[i])
    table.log(f"lowest floating plate: {lowest[1]}, {lowest[0]:.4f} V at {lowest[2] * 1e9:.3f} ns")
    return lowest[0]


if __name__ == "__main__":
    parser = table.command("Delay from the sampling instant until each main-switch gate falls below its input plus a level")
    parser.add_argument("--table", default="stress.txt", help="wrdata file in the run folder, default stress.txt")
    parser.add_argument("--vdd", default="vdd", metavar="NODE", help="supply node, default vdd")
    parser.add_argument("--instant", required=True, metavar="NODE", help="node whose rise through VDD/2 is the sampling instant")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("GATE", "INPUT"), help="main-switch gate and its input node")
    parser.add_argument("--below", type=float, default=0.3, metavar="V", help="gate less input at which the switch counts as open, default 0.3 V")
    parser.add_argument("--plate", action="append", default=[], metavar="NODE", help="top plate whose lowest voltage while floating is printed")
    parser.add_argument("--sampled", metavar="NODE", help="node whose rise through VDD/2 ends each floating window")
    parser.add_argument("--start", type=float, default=0.0, metavar="T", help="seconds to skip")
    table.run(parser, measure)
