#!/usr/bin/env python3
# SAR conversion of the held sample

import numpy

import table

BITS = 8
DECISION_SLACK = 0.1
TRIAL_LEVEL = 1e-3
READ_BEFORE_RISE = 1e-9
SETTLED_V = 0.01
STEADY_V = 1e-6

LINES = [f"dac_{side}{bit}" for side in "pn" for bit in [*range(BITS - 1, -1, -1), "d"]]
DECISIONS = ["sign"] + [f"decision{bit}" for bit in range(BITS - 1, -1, -1)]
REPLICA = ["replica_sign"] + [f"replica{bit}" for bit in range(BITS - 1, -1, -1)]
COLUMNS = [
    "time", "vdd", "clock", "sampled", "source_p", "source_n",
    "plate_p", "plate_n", "replica_p", "replica_n", "trial",
    *DECISIONS, *REPLICA, *LINES,
]


def crossings(time, level, rising):
    above = level > 0
    edges = numpy.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:]) + 1
    before, after = level[edges - 1], level[edges]
    return time[edges - 1] + (time[edges] - time[edges - 1]) * before / (before - after)


def first_after(instants, start, what):
    later = instants[instants > start]
    if len(later) == 0:
        raise table.MeasureError(f"no {what} after {start * 1e9:.3f} ns")
    return later[0]


def code(levels, what):
    # Sign first, then bits 7 to 0, each 1 where plate_p was the higher one
    bits = []
    for name, level in levels:
        if abs(level) <= DECISION_SLACK:
            bits.append(0)
        elif abs(level - 1) <= DECISION_SLACK:
            bits.append(1)
        else:
            raise table.MeasureError(f"{what}: decision {name} held at {level:.4f} V, neither 0 nor 1")
    sign, rest = bits[0], bits[1:]

    # A bit is kept where the searching side stayed the higher one
    magnitude = sum(1 << (BITS - 1 - i) for i, bit in enumerate(rest) if bit == sign)
    return -magnitude - 1 if sign else magnitude


def measure(folder, arguments):
    path = folder / "conversion.txt"
    columns = table.read_table(path, COLUMNS, min_rows=2)
    time = columns["time"]
    if numpy.any(numpy.diff(time) <= 0):
        raise table.MeasureError(f"{path}: time does not increase")
    table.log(f"read {len(time)} time points from {path}")

    def at(name, instant):
        return float(numpy.interp(instant, time, columns[name]))

    # Hold phases after the warm-up
    half = columns["vdd"] / 2
    clock_falls = crossings(time, columns["clock"] - half, rising=False)
    clock_rises = crossings(time, columns["clock"] - half, rising=True)
    sampled_rises = crossings(time, columns["sampled"] - half, rising=True)
    sampled_falls = crossings(time, columns["sampled"] - half, rising=False)
    trial_starts = crossings(time, columns["trial"] - TRIAL_LEVEL, rising=True)
    holds = []
    for fall in clock_falls[clock_falls >= arguments.start]:
        later = clock_rises[clock_rises > fall]
        if len(later) == 0:
            table.log(f"hold from {fall * 1e9:.3f} ns runs past the record")
            break
        holds.append((fall, later[0]))
    if len(holds) != arguments.cases:
        raise table.MeasureError(
            f"{len(holds)} complete holds after {arguments.start * 1e9:g} ns, {arguments.cases} cases expected"
        )

    results = []
    for case, (fall, rise) in enumerate(holds, start=1):
        what = f"case {case}"

        # Check the order of sampled and the first trial
        sampled_rise = first_after(sampled_rises, fall, f"rise of sampled in {what}")
        trial_start = first_after(trial_starts, fall, f"first trial in {what}")
        if not sampled_rise < trial_start < rise:
            raise table.MeasureError(
                f"{what}: sampled rose at {sampled_rise * 1e9:.3f} ns and the first trial began at "
                f"{trial_start * 1e9:.3f} ns, in the hold from {fall * 1e9:.3f} to {rise * 1e9:.3f} ns"
            )
        within = (time >= trial_start) & (time <= rise)
        if not numpy.any(within):
            raise table.MeasureError(f"{what}: no time point between the first trial and the clock rise")
        if numpy.any(columns["sampled"][within] < half[within]):
            raise table.MeasureError(f"{what}: sampled fell during the conversion")

        # Check that the input held still while sampled was high
        sampled_fall = first_after(sampled_falls, rise, f"fall of sampled after {what}")
        steady = (time >= sampled_rise) & (time <= sampled_fall)
        for name in ("source_p", "source_n"):
            values = columns[name][steady]
            if values.max() - values.min() > STEADY_V:
                raise table.MeasureError(f"{what}: {name} moved while sampled was high")

        # Check that every bit line is back at VDD
        after = rise - READ_BEFORE_RISE
        supply = at("vdd", after)
        for name in LINES:
            if abs(at(name, after) - supply) > SETTLED_V:
                raise table.MeasureError(
                    f"{what}: {name} at {at(name, after):.4f} V, not back at VDD, "
                    f"{READ_BEFORE_RISE * 1e9:g} ns before the clock rises"
                )

        # Read the codes from the held decisions
        sampler = code([(name, at(name, after)) for name in DECISIONS], what)
        replica = code([(name, at(name, after)) for name in REPLICA], what)

        # Read the held difference before the first trial and after the return
        # The first reading takes the last point before the trial ramp, since
        # interpolating across the ramp would mix in the first switching.
        last = numpy.searchsorted(time, trial_start, side="right") - 1
        before_mv = (columns["plate_p"][last] - columns["plate_n"][last]) * 1e3
        after_mv = (at("plate_p", after) - at("plate_n", after)) * 1e3

        # Find the plate range and the bit-line kick from the first trial
        plates = numpy.concatenate([columns["plate_p"][within], columns["plate_n"][within]])
        kicks = numpy.array([columns[name][within] - columns["vdd"][within] for name in LINES])
        line, point = numpy.unravel_index(numpy.argmax(kicks), kicks.shape)

        result = {
            "case": case,
            "in_p": at("source_p", after),
            "in_n": at("source_n", after),
            "code": sampler,
            "replica": replica,
            "error": sampler - replica,
            "plate_min": plates.min(),
            "plate_max": plates.max(),
            "before_mv": before_mv,
            "after_mv": after_mv,
            "change_mv": after_mv - before_mv,
            "kick_mv": kicks[line, point] * 1e3,
            "kick_line": LINES[line],
            "kick_time": time[within][point],
        }
        results.append(result)
        table.log(
            f"{what}: in_p {result['in_p']:.4f} V, in_n {result['in_n']:.4f} V, code {sampler} "
            f"(replica {replica}), error {result['error']} LSB, plates {result['plate_min']:.4f} to "
            f"{result['plate_max']:.4f} V, held {before_mv:.3f} mV before, {after_mv:.3f} mV after, "
            f"change {result['change_mv']:.3f} mV, bit lines up to {result['kick_mv']:.1f} mV above VDD"
        )

    # Worst of the cases
    worst_kick = max(results, key=lambda result: result["kick_mv"])
    table.log(
        f"largest bit-line kick {worst_kick['kick_mv']:.1f} mV above VDD on {worst_kick['kick_line']} "
        f"at {worst_kick['kick_time'] * 1e9:.3f} ns"
    )
    return [
        ("code_error_lsb", max(abs(result["error"]) for result in results), 0),
        ("held_change_mv", max(abs(result["change_mv"]) for result in results), 3),
        ("plate_min_v", min(result["plate_min"] for result in results), 4),
        ("plate_max_v", max(result["plate_max"] for result in results), 4),
    ]


if __name__ == "__main__":
    parser = table.command("Codes, held difference and plate range of SAR conversions")
    parser.add_argument("--cases", type=int, required=True, help="number of conversions after --start")
    parser.add_argument("--start", type=float, default=0.0, metavar="T", help="seconds of warm-up to skip")
    table.run(parser, measure)
