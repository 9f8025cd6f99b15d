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


def cubic_weights(time, uniform):
    """Index and four-point Lagrange weights on the simulator's own time points, for every node."""
    if len(time) < 4:
        raise RawError("too few time points to interpolate")
    index = np.clip(np.searchsorted(time, uniform, side="right") - 1, 1, len(time) - 3)
    nodes = [time[index + shift] for shift in (-1, 0, 1, 2)]
    weights = []
    for j in range(4):
        weight = np.ones_like(uniform)
        for m in range(4):
            if m != j:
                weight *= (uniform - nodes[m]) / (nodes[j] - nodes[m])
        weights.append(weight)
    return index, weights


def cubic_resample(time, signal, uniform):
    """Four-point Lagrange interpolation on the simulator's own time points.

    Linear interpolation of a 21 GHz sine on a 2 ps grid errs by up to 0.9% of the amplitude, in a
    pattern that beats with the grid; the cubic error is under 2e-4 of the amplitude.
    """
    index, weights = cubic_weights(time, uniform)
    return sum(weight * signal[index + shift] for weight, shift in zip(weights, (-1, 0, 1, 2)))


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


# loops window lead and reading grid; the tones come from the deck's printed plan
LOOP_LEAD = 60e-9
LOOP_STEP = 100e-12


def tone_columns(time, tones):
    """Offset, slope and a cosine and sine column per tone, for a least-squares tone fit."""
    span = time - time[0]
    columns = [np.ones_like(time), span / max(span[-1], 1e-30)]
    for tone_hz in tones:
        angle = 2 * np.pi * tone_hz * span
        columns += [np.cos(angle), np.sin(angle)]
    return np.column_stack(columns)


def tone_phasors(time, signal, tones, others=()):
    """Complex amplitude of each tone, fitted with every other tone and a straight line.

    On a window of whole periods the tones are orthogonal, so the fit equals the DFT bins; the line
    takes up a slow settling that a plain bin would leak into the low tones.
    """
    columns = tone_columns(time, list(tones) + list(others))
    fit, *_ = np.linalg.lstsq(columns, signal, rcond=None)
    return [complex(fit[2 + 2 * index], -fit[3 + 2 * index]) for index in range(len(tones))]


def loop_gain(time, forward, returned, tones, others=()):
    """Loop gain T = -returned/forward at each tone, for series voltage injection."""
    ahead = tone_phasors(time, forward, tones, others)
    back = tone_phasors(time, returned, tones, others)
    return [-b / a for a, b in zip(ahead, back)]


def phase_margin(tones, gains):
    """Unity-gain frequency and phase margin, interpolated in log frequency between the two tones
    that bracket the crossover. A crossover outside the tones fails."""
    tones = np.asarray(tones, dtype=float)
    gains = np.asarray(gains)
    if len(tones) != len(gains) or len(tones) < 2:
        raise RawError(f"{len(gains)} gains for {len(tones)} tones")
    order = np.argsort(tones)
    tones, gains = tones[order], gains[order]
    logf = np.log(tones)
    logmag = np.log(np.abs(gains))
    phase = np.unwrap(np.angle(gains))

    # find the first fall through unity
    if logmag[0] < 0:
        raise RawError(f"|T| is {abs(gains[0]):.3g} at the lowest tone, {tones[0] / 1e6:g} MHz: "
                       "crossover below the tones")
    falls = [index for index in range(len(tones) - 1) if logmag[index] >= 0 > logmag[index + 1]]
    if not falls:
        raise RawError(f"|T| is {abs(gains[-1]):.3g} at the highest tone, {tones[-1] / 1e6:g} MHz: "
                       "crossover above the tones")
    first = falls[0]
    second = first + 1

    # interpolate magnitude and phase
    share = logmag[first] / (logmag[first] - logmag[second])
    at = logf[first] + share * (logf[second] - logf[first])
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


def tune_figures(path, settle=None, last=None):
    """Figures over the window from settle, or over the last seconds of the record."""
    vectors = transient(path)
    time = vector(vectors, "time")
    if settle is None:
        if last is None or last <= 0 or last >= time[-1]:
            raise RawError(f"{path}: no settled window (settle {settle}, last {last})")
        settle = time[-1] - last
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


def read_plan(log_path):
    """Tones, amplitude, tone start and window that the loops deck printed to its log."""
    if not os.path.exists(log_path):
        raise RawError(f"{log_path}: no run log with the tone plan")
    plan = {}
    with open(log_path, errors="replace") as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 3 and fields[0] == "loops_plan":
                try:
                    plan[fields[1]] = [float(field) for field in fields[2:]]
                except ValueError as error:
                    raise RawError(f"{log_path}: bad plan line {line.strip()!r}") from error
    needed = ("tail_tones_hz", "cm_tones_hz", "tones_from_s", "window_s")
    missing = [key for key in needed if key not in plan]
    if missing:
        raise RawError(f"{log_path}: tone plan lacks {', '.join(missing)}")
    return {
        "tail": tuple(plan["tail_tones_hz"]),
        "cm": tuple(plan["cm_tones_hz"]),
        "tones_from": plan["tones_from_s"][0],
        "window": tuple(plan["window_s"][:2]),
    }


def check_plan(plan):
    """Fail unless every tone fills whole periods of the window, the window opens LOOP_LEAD after
    the tones start, and the loops' tones are distinct."""
    start, stop = plan["window"]
    if start - plan["tones_from"] < LOOP_LEAD * (1 - 1e-9):
        raise RawError(f"window opens {(start - plan['tones_from']) * 1e9:.3g} ns after the tones, "
                       f"under {LOOP_LEAD * 1e9:.0f} ns")
    tones = list(plan["tail"]) + list(plan["cm"])
    if len(set(tones)) != len(tones):
        raise RawError("the two loops' tones are not distinct")
    for tone_hz in tones:
        periods = tone_hz * (stop - start)
        if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1e-6:
            raise RawError(f"{tone_hz / 1e6:g} MHz fills {periods:.4g} periods of the window")


def check_same_start(injected, reference, names, until, step=1e-12, limit=1e-9):
    """Fail unless both runs agree on every node before the tones start, on a common grid.

    Runs with the same seed agree bit for bit there, while other noise moves the tank by tens of nV
    within the first nanosecond, hence the tight limit. The grid ends at the last time point of
    either run before the tones, because interpolation across it reaches into the tones.
    """
    time_inj = vector(injected, "time")
    time_ref = vector(reference, "time")
    if min(time_inj[-1], time_ref[-1]) < until:
        raise RawError("a record ends before the tones start")
    last = min(time_inj[time_inj <= until][-1], time_ref[time_ref <= until][-1])
    grid = np.arange(0.0, last, step)
    if len(grid) < 100:
        raise RawError(f"only {last * 1e9:.3g} ns of record before the tones")
    worst = 0.0
    for name in names:
        a = np.interp(grid, time_inj, vector(injected, name))
        b = np.interp(grid, time_ref, vector(reference, name))
        gap = float(np.max(np.abs(a - b)))
        if gap > limit:
            raise RawError(f"{name} differs by {gap:.3g} V between the runs before the tones start; "
                           "the reference does not repeat the injected run")
        worst = max(worst, gap)
    return worst


def carrier_average(time, signals, tank, grid, step=0.5e-12):
    """Mean of each signal over one carrier period centred on each grid time.

    The period is read from the tank's rising crossings. Each record is first put on a fine uniform
    grid by cubic interpolation, so that the carrier's harmonics on the bias nodes integrate out.
    """
    lead = 60e-12
    if grid[0] - lead < time[0] or grid[-1] + lead > time[-1]:
        raise RawError("record does not cover the window and one carrier period either side")
    fine = np.arange(grid[0] - lead, grid[-1] + lead, step)
    index, weights = cubic_weights(time, fine)

    def resample(signal):
        return sum(weight * signal[index + shift] for weight, shift in zip(weights, (-1, 0, 1, 2)))

    # local carrier period
    crossings = rising_crossings(fine, resample(tank))
    if len(crossings) < 10:
        raise RawError(f"only {len(crossings)} carrier cycles in the window; no steady oscillation")
    periods = np.diff(crossings)
    period = np.interp(grid, crossings[:-1] + 0.5 * periods, periods)
    if period.max() > 2 * lead:
        raise RawError(f"carrier period of {period.max() * 1e12:.3g} ps is too long for the average")

    # moving mean from the running integral
    averages = {}
    for name, signal in signals.items():
        values = resample(signal)
        integral = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * step)])
        upper = np.interp(grid + 0.5 * period, fine, integral)
        lower = np.interp(grid - 0.5 * period, fine, integral)
        averages[name] = (upper - lower) / period
    return averages


def loop_gains(injected, reference, plan, step=LOOP_STEP):
    """Loop gain of each loop at its tones, from the carrier-averaged difference of the runs."""
    start, stop = plan["window"]
    count = int(round((stop - start) / step))
    grid = start + (stop - start) * np.arange(count) / count

    # average each run over its own carrier cycles
    nodes = ("v(xvco.tail)", "v(xvco.tailsense)", "v(xvco.pc)", "v(xvco.pcsense)")
    averaged = []
    for record in (injected, reference):
        time = vector(record, "time")
        tank = vector(record, "v(xvco.tankp)") - vector(record, "v(xvco.tankn)")
        averaged.append(carrier_average(time, {name: vector(record, name) for name in nodes}, tank, grid))
    difference = {name: averaged[0][name] - averaged[1][name] for name in nodes}

    # read each loop at its own tones, fitting the other loop's alongside
    gains = {}
    for loop, returned, forward, others in (("tail", "v(xvco.tail)", "v(xvco.tailsense)", plan["cm"]),
                                            ("cm", "v(xvco.pc)", "v(xvco.pcsense)", plan["tail"])):
        gains[loop] = loop_gain(grid, difference[forward], difference[returned], plan[loop], others)
    return gains


LOOP_NODES = ("v(xvco.tankp)", "v(xvco.tankn)", "v(xvco.tail)", "v(xvco.tailsense)",
              "v(xvco.pc)", "v(xvco.pcsense)")


def loop_figures(injected_path, reference_path, plan):
    check_plan(plan)
    injected = transient(injected_path)
    reference = transient(reference_path)
    for path, record in ((injected_path, injected), (reference_path, reference)):
        if vector(record, "time")[-1] < plan["window"][1] * (1 - 1e-6):
            raise RawError(f"{path}: record ends before the window closes")
    gap = check_same_start(injected, reference, LOOP_NODES, plan["tones_from"])
    print(f"extract: runs agree within {gap:.2g} V before the tones", file=sys.stderr)

    gains = loop_gains(injected, reference, plan)
    figures = {}
    failures = []
    for loop in ("tail", "cm"):
        for tone_hz, gain in zip(plan[loop], gains[loop]):
            print(f"extract: {loop} loop at {tone_hz / 1e6:g} MHz: |T| {abs(gain):.3g}, "
                  f"{np.degrees(np.angle(gain)):.1f} deg", file=sys.stderr)
        try:
            unity, margin = phase_margin(plan[loop], gains[loop])
        except RawError as error:
            failures.append(f"{loop} loop: {error}")
            continue
        figures[f"pm_{loop}_deg"] = margin
        figures[f"ugf_{loop}_mhz"] = unity / 1e6
    if failures:
        raise RawError("; ".join(failures))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["tune", "startup", "loops"])
    parser.add_argument("raw", nargs="?", help="raw file (default: the bench's file in $SIGNOFF_DIR)")
    parser.add_argument("--settle", type=float, default=110e-9, help="start of the settled window, s")
    parser.add_argument("--window", type=float, help="tune: settled window at the end of the record, s")
    parser.add_argument("--enable", type=float, default=5e-9, help="EN edge, s")
    parser.add_argument("--log", default="run.log", help="ngspice log in $SIGNOFF_DIR, checked for a failed op")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    check_operating_point(os.path.join(folder, args.log))
    if args.bench == "loops":
        injected = os.path.join(folder, "loops_inj.raw")
        reference = os.path.join(folder, "loops_ref.raw")
        print(f"extract: reading {injected} against {reference}", file=sys.stderr)
        try:
            plan = read_plan(os.path.join(folder, args.log))
            figures = loop_figures(injected, reference, plan)
        except (RawError, OSError) as error:
            print(f"extract: loops failed: {error}", file=sys.stderr)
            return 1
        for name in ("pm_tail_deg", "ugf_tail_mhz", "pm_cm_deg", "ugf_cm_mhz"):
            print(f"{name} = {figures[name]:.6g}")
        return 0

    raw = args.raw or os.path.join(folder, f"{args.bench}.raw")
    print(f"extract: reading {raw}", file=sys.stderr)
    if args.bench == "tune":
        if args.window:
            figures = tune_figures(raw, last=args.window)
        else:
            figures = tune_figures(raw, args.settle)
    else:
        figures = startup_figures(raw, args.enable, args.settle)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
