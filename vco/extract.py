"""Frequency, amplitude, spur and start-up figures from ngspice raw files."""

import argparse
import os
import sys

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Return the plots of an ngspice raw file as a list of dicts of arrays."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty file")

    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _read_plot(data, offset, path)
        plots.append(plot)
    return plots


def _read_plot(data, offset, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[offset:end].decode("ascii", errors="replace")
        offset = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1].lower()
            break
        if line.startswith("\t") or line.startswith(" "):
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{path}: bad variable line {line!r}")
            names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks counts ({error})") from error
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")

    is_complex = "complex" in header.get("flags", "")
    width = 16 if is_complex else 8

    # read the values block
    if kind == "binary":
        size = count * points * width
        if offset + size > len(data):
            raise RawError(f"{path}: truncated, {len(data) - offset} of {size} value bytes")
        values = np.frombuffer(data, dtype="<f8", count=count * points * width // 8, offset=offset)
        offset += size
        if is_complex:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
    else:
        table, offset = _read_ascii(data, offset, count, points, is_complex, path)

    plot = {"plotname": header.get("plotname", ""), "vectors": {}}
    for index, name in enumerate(names):
        plot["vectors"][name] = np.array(table[:, index])
    return plot, offset


def _read_ascii(data, offset, count, points, is_complex, path):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    lines = data[offset:].decode("ascii", errors="replace").split("\n")
    used = 0
    tokens = []
    for line in lines:
        used += len(line) + 1
        if line.strip():
            tokens.extend(line.split())
        if len(tokens) >= points * (count + 1):
            break
    if len(tokens) < points * (count + 1):
        raise RawError(f"{path}: truncated ASCII values")
    for point in range(points):
        row = tokens[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for index, token in enumerate(row):
            if is_complex:
                real, imag = token.split(",")
                table[point, index] = complex(float(real), float(imag))
            else:
                table[point, index] = float(token)
    return table, offset + used


def transient(path):
    """Return the first transient plot of a raw file, with its time axis."""
    for plot in read_raw(path):
        if "transient" in plot["plotname"].lower():
            vectors = plot["vectors"]
            if "time" not in vectors:
                raise RawError(f"{path}: transient plot has no time vector")
            return vectors
    raise RawError(f"{path}: no transient plot")


def vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise RawError(f"vector {name} missing; have {', '.join(sorted(vectors))}")
    return np.real(vectors[key])


def window(time, signal, start, stop=None):
    mask = time >= start
    if stop is not None:
        mask &= time <= stop
    if mask.sum() < 16:
        raise RawError(f"window {start:.3g} to {stop} s holds {mask.sum()} points")
    return time[mask], signal[mask]


def rising_crossings(time, signal):
    """Times at which signal rises through its mean, by linear interpolation."""
    level = signal - np.mean(signal)
    below = level[:-1] < 0
    above = level[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -level[index] / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal):
    """Mean frequency over the whole record, from its rising crossings."""
    crossings = rising_crossings(time, signal)
    if len(crossings) < 10:
        raise RawError(f"only {len(crossings)} rising crossings; no steady oscillation")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def cycle_amplitudes(time, signal):
    """Half the peak-to-peak value of each whole cycle, with the cycle's start time."""
    crossings = rising_crossings(time, signal)
    starts = []
    amplitudes = []
    edges = np.searchsorted(time, crossings)
    for first, last, start in zip(edges[:-1], edges[1:], crossings[:-1]):
        if last - first < 4:
            continue
        segment = signal[first:last]
        starts.append(start)
        amplitudes.append(0.5 * (segment.max() - segment.min()))
    return np.array(starts), np.array(amplitudes)


def amplitude(time, signal):
    """Mean peak amplitude over the whole cycles of the record."""
    _, amplitudes = cycle_amplitudes(time, signal)
    if len(amplitudes) < 5:
        raise RawError(f"only {len(amplitudes)} whole cycles; no steady oscillation")
    return float(np.mean(amplitudes))


def cubic_resample(time, signal, uniform):
    """Four-point Lagrange interpolation on the simulator's own time points.

    Linear interpolation of a 21 GHz sine on a 2 ps grid errs by up to 0.9% of the amplitude, in a
    pattern that beats with the grid; the cubic error is under 2e-4 of the amplitude.
    """
    if len(time) < 4:
        raise RawError("too few time points to interpolate")
    index = np.clip(np.searchsorted(time, uniform, side="right") - 1, 1, len(time) - 3)
    nodes = [time[index + shift] for shift in (-1, 0, 1, 2)]
    values = [signal[index + shift] for shift in (-1, 0, 1, 2)]
    result = np.zeros_like(uniform)
    for j in range(4):
        term = values[j]
        for m in range(4):
            if m != j:
                term = term * (uniform - nodes[m]) / (nodes[j] - nodes[m])
        result = result + term
    return result


def blackman_harris(count):
    """Four-term window with sidelobes 92 dB down. A Hann window's leakage reaches -50 dBc four bins
    from a carrier that does not fill a whole number of cycles."""
    angle = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(angle) + 0.14128 * np.cos(2 * angle) - 0.01168 * np.cos(3 * angle)


def spur_dbc(time, signal, carrier, guard_bins=5):
    """Strongest tone that is not the carrier or a harmonic, in dB below the carrier."""
    step = 1.0 / (40 * carrier)
    uniform = np.arange(time[0], time[-1], step)
    samples = cubic_resample(time, signal, uniform)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * blackman_harris(len(samples))))
    bins = np.fft.rfftfreq(len(samples), step)
    resolution = bins[1]
    if carrier < 10 * resolution:
        raise RawError("record too short for a spur measurement")

    carrier_bin = int(np.argmax(spectrum * (np.abs(bins - carrier) < 0.1 * carrier)))
    carrier_level = spectrum[carrier_bin]
    fundamental = bins[carrier_bin]

    # mask DC, the carrier and its harmonics
    keep = bins > guard_bins * resolution
    for harmonic in range(1, int(bins[-1] / fundamental) + 2):
        keep &= np.abs(bins - harmonic * fundamental) > guard_bins * resolution
    if not keep.any():
        raise RawError("no spectrum left outside the carrier and its harmonics")
    return float(20 * np.log10(spectrum[keep].max() / carrier_level))


def settle_time(time, signal, start, final, share=0.9):
    """Time from start after which every cycle's amplitude stays at or above share of final."""
    starts, amplitudes = cycle_amplitudes(time, signal)
    if len(amplitudes) < 5:
        raise RawError("no oscillation in the start-up record")
    low = np.nonzero(amplitudes < share * final)[0]
    if len(low) == 0:
        return 0.0
    if low[-1] == len(amplitudes) - 1:
        raise RawError("amplitude still below its final share at the end of the record")
    return float(starts[low[-1] + 1] - start)


def tone(time, signal, frequency_hz):
    """Complex amplitude of one tone over a window that holds whole periods of it."""
    step = 1.0 / (200 * frequency_hz)
    uniform = np.arange(time[0], time[-1], step)
    if len(uniform) < 200:
        raise RawError("window shorter than one period of the tone")
    samples = np.interp(uniform, time, signal)
    phasor = np.exp(-2j * np.pi * frequency_hz * uniform)
    return 2 * np.mean(samples * phasor)


def loop_gain(time, forward, returned, tones):
    """Loop gain T = -returned/forward at each tone, for series voltage injection."""
    return [-tone(time, returned, tone_hz) / tone(time, forward, tone_hz) for tone_hz in tones]


def phase_margin(tones, gains):
    """Unity-gain frequency and phase margin, interpolated in log frequency.

    A crossing outside the tones is extrapolated by at most one octave, else it fails.
    """
    tones = np.asarray(tones, dtype=float)
    gains = np.asarray(gains)
    order = np.argsort(tones)
    tones, gains = tones[order], gains[order]
    logf = np.log(tones)
    logmag = np.log(np.abs(gains))
    phase = np.unwrap(np.angle(gains))

    crossing = None
    for index in range(len(tones) - 1):
        if logmag[index] >= 0 > logmag[index + 1]:
            crossing = index
            break
    if crossing is None:
        crossing = 0 if logmag[0] < 0 else len(tones) - 2
    first, second = crossing, crossing + 1
    slope = (logmag[second] - logmag[first]) / (logf[second] - logf[first])
    if slope >= 0:
        raise RawError("loop gain does not fall with frequency")
    at = logf[first] - logmag[first] / slope
    if at < logf[0] - np.log(2) or at > logf[-1] + np.log(2):
        raise RawError(f"unity gain near {np.exp(at) / 1e6:.3g} MHz, over an octave outside the tones")
    share = (at - logf[first]) / (logf[second] - logf[first])
    phase_at = phase[first] + share * (phase[second] - phase[first])
    margin = 180.0 + np.degrees(phase_at)
    margin = (margin + 180.0) % 360.0 - 180.0
    return float(np.exp(at)), float(margin)


def settle_change(time, signal):
    """Change of the mean amplitude from the first to the second half of a window, in % of the mean."""
    middle = 0.5 * (time[0] + time[-1])
    first = amplitude(*window(time, signal, time[0], middle))
    second = amplitude(*window(time, signal, middle, time[-1]))
    return float(100 * abs(second - first) / (0.5 * (first + second)))


OP_FAILURES = ("Transient op started", "simulation(s) aborted", "Transient op failed")


def check_operating_point(log_path):
    """Fail unless the run log shows an operating point found without the transient fallback."""
    if not os.path.exists(log_path):
        raise RawError(f"{log_path}: no run log to check the operating point")
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise RawError(f"{log_path}: empty run log")
    for failure in OP_FAILURES:
        if failure in text:
            raise RawError(f"{log_path}: operating point did not converge ('{failure}')")


def tune_figures(path, settle):
    vectors = transient(path)
    time = vector(vectors, "time")
    tank = vector(vectors, "v(xvco.tankp)") - vector(vectors, "v(xvco.tankn)")
    out = vector(vectors, "v(outp)") - vector(vectors, "v(outn)")
    span, tank = window(time, tank, settle)
    _, out = window(time, out, settle)
    carrier = frequency(span, tank)
    return {
        "fosc_ghz": carrier / 1e9,
        "amp_diff_v": amplitude(span, tank),
        "amp_settle_pct": settle_change(span, tank),
        "out_amp_v": amplitude(span, out),
        "spur_dbc": spur_dbc(span, out, carrier),
    }


def startup_figures(path, enable, final_from):
    vectors = transient(path)
    time = vector(vectors, "time")
    tank = vector(vectors, "v(xvco.tankp)") - vector(vectors, "v(xvco.tankn)")
    span, settled = window(time, tank, final_from)
    final = amplitude(span, settled)
    _, record = window(time, tank, enable)
    record_time = time[time >= enable]
    return {"t90_ns": settle_time(record_time, record, enable, final) * 1e9, "final_amp_v": final}


LOOP_TONES = (15e6, 30e6, 60e6)
LOOP_WINDOW = (130e-9, 130e-9 + 1 / 15e6)


def loop_figures(path, returned_name, forward_name):
    vectors = transient(path)
    time = vector(vectors, "time")
    span, forward = window(time, vector(vectors, forward_name), *LOOP_WINDOW)
    _, returned = window(time, vector(vectors, returned_name), *LOOP_WINDOW)
    gains = loop_gain(span, forward, returned, LOOP_TONES)
    return phase_margin(LOOP_TONES, gains), gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tune", "startup", "loops"])
    parser.add_argument("raw", nargs="?", help="raw file (default: the bench's file in $SIGNOFF_DIR)")
    parser.add_argument("--settle", type=float, default=110e-9, help="start of the settled window, s")
    parser.add_argument("--enable", type=float, default=5e-9, help="EN edge, s")
    parser.add_argument("--log", default="run.log", help="ngspice log in $SIGNOFF_DIR, checked for a failed op")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    check_operating_point(os.path.join(folder, args.log))
    if args.bench == "loops":
        figures = {}
        for loop, returned, forward in (("tail", "v(xvco.tail)", "v(xvco.tailsense)"),
                                        ("cm", "v(xvco.pc)", "v(xvco.pcsense)")):
            raw = os.path.join(folder, f"loops_{loop}.raw")
            print(f"extract: reading {raw}", file=sys.stderr)
            (unity, margin), gains = loop_figures(raw, returned, forward)
            for tone_hz, gain in zip(LOOP_TONES, gains):
                print(f"extract: {loop} loop at {tone_hz / 1e6:g} MHz: |T| {abs(gain):.3g}, "
                      f"{np.degrees(np.angle(gain)):.1f} deg", file=sys.stderr)
            figures[f"ugf_{loop}_mhz"] = unity / 1e6
            figures[f"pm_{loop}_deg"] = margin
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0

    raw = args.raw or os.path.join(folder, f"{args.bench}.raw")
    print(f"extract: reading {raw}", file=sys.stderr)
    if args.bench == "tune":
        figures = tune_figures(raw, args.settle)
    else:
        figures = startup_figures(raw, args.enable, args.settle)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
