#!/usr/bin/env python3
# Sample record SFDR

import math

import numpy

import table

SAMPLE_RATE = 10e6
HIGHEST_HARMONIC = 9
FLOOR_DBC = -240


def harmonic_bin(order, tone_bin, samples):
    alias = order * tone_bin % samples
    return samples - alias if alias > samples // 2 else alias


def harmonic_on(spur_bin, tone_bin, samples):
    for order in range(2, HIGHEST_HARMONIC + 1):
        if harmonic_bin(order, tone_bin, samples) == spur_bin:
            return order, order * tone_bin % samples > samples // 2
    return None, False


def harmonic_dbc(amplitude, order, tone_bin, samples):
    level = amplitude[harmonic_bin(order, tone_bin, samples)] / amplitude[tone_bin]
    if level <= 10 ** (FLOOR_DBC / 20):
        table.log(f"harmonic {order} below {FLOOR_DBC} dBc, printed at that floor")
        return FLOOR_DBC
    return 20 * math.log10(level)


def spur_phase(spectrum, spur_bin, tone_bin, samples):
    tone = spectrum[tone_bin] / abs(spectrum[tone_bin])
    spur = spectrum[spur_bin]
    order, folded = harmonic_on(spur_bin, tone_bin, samples)
    if order is None:
        table.log(f"no harmonic up to {HIGHEST_HARMONIC} on bin {spur_bin}, phase against the tone")
        reference = tone
    else:
        table.log(f"bin {spur_bin} holds harmonic {order}" + (", folded" if folded else ""))
        reference = tone**order
        if folded:
            spur = spur.conjugate()
    degrees = math.degrees(numpy.angle(spur * reference.conjugate()))
    return degrees + 360 if degrees <= -180 else degrees


def plot(path, amplitude, tone_bin, samples):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # Floor empty bins so the log stays finite
    level = 20 * numpy.log10(numpy.maximum(amplitude / amplitude[tone_bin], 1e-12))
    frequency = numpy.arange(len(amplitude)) * SAMPLE_RATE / samples / 1e6
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    bottom = min(-120, level[1:].min() - 10)
    axes.vlines(frequency[1:], bottom, level[1:], linewidth=2)
    axes.set_ylim(bottom, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"{samples} samples at {SAMPLE_RATE / 1e6:g} MS/s")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    try:
        figure.savefig(path)
    except OSError as error:
        raise table.MeasureError(f"cannot write plot {path} ({error})") from None
    finally:
        pyplot.close(figure)
    table.log(f"spectrum written to {path}")


def measure(folder, arguments):
    samples, tone_bin = arguments.samples, arguments.bin
    if samples < 8 or samples % 2:
        raise table.MeasureError(f"--samples {samples} must be even and at least 8")
    if not 0 < tone_bin < samples // 2:
        raise table.MeasureError(f"--bin {tone_bin} must lie between 0 and {samples // 2}")

    # Read the record
    path = folder / "sfdr_samples.txt"
    columns = table.read_table(path, ["index", "value"])
    index, values = columns["index"], columns["value"]
    if len(values) != samples:
        raise table.MeasureError(f"{path}: {len(values)} samples, exactly {samples} needed")
    if not numpy.all(numpy.diff(index) == 1):
        raise table.MeasureError(f"{path}: index does not count up by one")
    table.log(f"read {samples} samples from {path}")

    # Single-sided spectrum
    spectrum = numpy.fft.rfft(values)
    amplitude = 2 * numpy.abs(spectrum) / samples
    amplitude[samples // 2] /= 2
    fundamental = amplitude[tone_bin]
    if fundamental == 0:
        raise table.MeasureError(f"nothing on bin {tone_bin}")

    # Largest spur, DC excluded
    others = amplitude.copy()
    others[0] = others[tone_bin] = -1
    spur_bin = int(numpy.argmax(others))
    if amplitude[spur_bin] == 0:
        raise table.MeasureError("no spur at all, SFDR undecided")
    sfdr_db = 20 * math.log10(fundamental / amplitude[spur_bin])
    table.log(f"tone {fundamental:.6f} V on bin {tone_bin}, largest spur on bin {spur_bin}")
    phase = spur_phase(spectrum, spur_bin, tone_bin, samples)

    if arguments.plot:
        plot(arguments.plot, amplitude, tone_bin, samples)
    return [
        ("sfdr_db", sfdr_db, 2),
        ("spur_bin", spur_bin, 0),
        ("spur_phase_deg", phase, 2),
        ("fundamental_v", fundamental, 6),
        ("hd2_dbc", harmonic_dbc(amplitude, 2, tone_bin, samples), 2),
        ("hd3_dbc", harmonic_dbc(amplitude, 3, tone_bin, samples), 2),
    ]


if __name__ == "__main__":
    parser = table.command("Spectrum and SFDR of a coherent sample record")
    parser.add_argument("--samples", type=int, default=64, help="record length")
    parser.add_argument("--bin", type=int, default=31, help="tone bin")
    parser.add_argument("--plot", metavar="PNG", help="write the spectrum to PNG")
    table.run(parser, measure)
