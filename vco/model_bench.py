"""Model bench: the model's frequency against a short extracted transient at one corner and point."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from vco import extract, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = {name: ROOT / "benches" / f"model_{name}.sp" for name in ("cv", "core", "tran")}

# Transient window, after the kick has grown to about 95% of the window's amplitude (4 ns).
WINDOW_S = (4e-9, 10e-9)
# The two halves of the window must agree this well, or the record is not settled.
SETTLED_PCT = 0.2

# Table drives around the transient's primary swing A: the core at 0.9 A and 1.1 A, the third
# winding, which swings about 1.03 A, at 0.9 A and 1.2 A.
CORE_SWINGS = (0.9, 1.1)
TUNE_SWINGS = (0.9, 1.2)
# A drive read back from its waveform must match its setting this well.
DRIVE_TOLERANCE = 0.02
VTUNE_TOLERANCE_V = 0.06
# The core's admittance over its last two groups of four cycles must agree this well, in %.
CORE_SETTLED_PCT = 0.2
# The core's drive takes these from the transient's waveforms.
HARMONIC_PARAMETERS = ("primary_3", "primary_5", "secondary_3", "secondary_5",
                       "primary_cm_2", "primary_cm_4", "secondary_cm_2", "secondary_cm_4",
                       "primary_3_deg", "primary_5_deg", "secondary_1_deg", "secondary_3_deg", "secondary_5_deg",
                       "primary_cm_2_deg", "primary_cm_4_deg", "secondary_cm_2_deg", "secondary_cm_4_deg")
TUNE_HARMONIC_PARAMETERS = ("third_3", "third_5", "third_cm_2", "third_cm_4", "third_1_deg", "third_3_deg",
                            "third_5_deg", "third_cm_2_deg", "third_cm_4_deg")

NGSPICE_FAILURES = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                              r"unable to open|no such (command|vector)|transient op failed")


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", flush=True)


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def compose(deck, folder, header, netlist, params=()):
    """The bench deck with the corner's header and netlist after its title, project paths made absolute."""
    lines = deck.read_text().split("\n")
    body = "\n".join(lines[1:])
    for directory in ("cells", "benches"):
        body = body.replace(f".include {directory}/", f".include {ROOT}/{directory}/")
    parameters = "".join(f".param {name}={value:.9g}\n" for name, value in params)
    text = f"{lines[0]}\n.include \"{header}\"\n.include \"{netlist}\"\n{parameters}{body}"
    path = folder / deck.name
    path.write_text(text)
    return path


def ngspice(deck, folder):
    """Run one deck in the run folder; fail on a nonzero exit or any error line in its log."""
    log = folder / (deck.stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    failure = NGSPICE_FAILURES.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name} ({reason}); see {log}")
    say(f"{deck.name} ran in {seconds:.1f} CPU-s")
    return text, seconds


def fundamental(time, signal, frequency_hz, cycles, end=None):
    """Complex amplitude at frequency_hz over the whole cycles that end at `end` (the record's end)."""
    end = time[-1] if end is None else end
    start = end - cycles / frequency_hz
    if start < time[0] or end > time[-1]:
        raise BenchError(f"record of {time[-1] - time[0]:.3g} s does not hold {cycles} cycles before {end:.3g} s")
    uniform = np.linspace(start, end, 200 * cycles, endpoint=False)
    samples = np.interp(uniform, time, signal)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency_hz * uniform))


def check_drive(measured, setting, name):
    if not abs(measured - setting) <= DRIVE_TOLERANCE * abs(setting):
        raise BenchError(f"{name} reads {measured:.4g} against its setting {setting:.4g}")


def tune_rows(raw_path):
    """Rows of the tune table, one per drive: band, frequency, swing, VTUNE, C and G of the fundamental."""
    rows = []
    for plot in extract.read_raw(raw_path):
        vectors = plot["vectors"]
        time = extract.vector(vectors, "time")
        frequency_hz = float(extract.vector(vectors, "drive_hz")[0])
        swing = float(extract.vector(vectors, "swing_v")[0])
        vtune = float(extract.vector(vectors, "vtune_v")[0])
        voltage = fundamental(time, extract.vector(vectors, "v(tp)") - extract.vector(vectors, "v(tn)"), frequency_hz, 4)
        # differential current into the winding ends
        current = fundamental(time, 0.5 * (extract.vector(vectors, "i(vn1)") - extract.vector(vectors, "i(vp1)")), frequency_hz, 4)
        check_drive(abs(voltage), swing, "third-winding swing")
        # VTUNE as held over the same cycles: the drive pumps it a few mV through the pin's 1 kohm
        start = time[-1] - 4 / frequency_hz
        held = float(np.mean(extract.vector(vectors, "v(vtune)")[time >= start]))
        if not abs(held - vtune) <= VTUNE_TOLERANCE_V:
            raise BenchError(f"VTUNE reads {held:.4f} V against its setting {vtune:.4f} V")
        admittance = current / voltage
        omega = 2 * math.pi * frequency_hz
        band = 1 if np.mean(extract.vector(vectors, "v(band)")) > 0.3 else 0
        rows.append((band, frequency_hz / 1e9, round(swing, 6), held,
                     admittance.imag / omega * 1e15, admittance.real * 1e3))
    if not rows:
        raise BenchError(f"{raw_path}: no tune runs")
    return rows


def core_admittance(time, vectors, frequency_hz, end):
    """Primary and secondary fundamental voltages and admittances over four cycles ending at `end`."""
    primary = extract.vector(vectors, "v(tankp)") - extract.vector(vectors, "v(tankn)")
    secondary = extract.vector(vectors, "v(secp)") - extract.vector(vectors, "v(secn)")
    # differential currents into the ports
    into_primary = 0.5 * (extract.vector(vectors, "i(vn1)") - extract.vector(vectors, "i(vp1)"))
    into_secondary = 0.5 * (extract.vector(vectors, "i(vsn1)") - extract.vector(vectors, "i(vsp1)"))
    v_primary = fundamental(time, primary, frequency_hz, 4, end)
    v_secondary = fundamental(time, secondary, frequency_hz, 4, end)
    y_primary = fundamental(time, into_primary, frequency_hz, 4, end) / v_primary
    y_secondary = fundamental(time, into_secondary, frequency_hz, 4, end) / v_secondary
    return v_primary, v_secondary, y_primary, y_secondary


def core_rows(raw_path):
    """Rows of the core table: frequency, swing, ratio, and each port's C and G of the fundamental."""
    rows = []
    for plot in extract.read_raw(raw_path):
        vectors = plot["vectors"]
        time = extract.vector(vectors, "time")
        frequency_hz = float(extract.vector(vectors, "drive_hz")[0])
        swing = float(extract.vector(vectors, "swing_v")[0])
        ratio = float(extract.vector(vectors, "ratio")[0])
        v_primary, v_secondary, y_primary, y_secondary = core_admittance(time, vectors, frequency_hz, time[-1])
        check_drive(abs(v_primary), swing, "core primary swing")
        check_drive(abs(v_secondary / v_primary), ratio, "core secondary ratio")
        sunk = float(np.mean(extract.vector(vectors, "itail_a")))
        check_drive(sunk, float(extract.vector(vectors, "itail_set")[0]), "core tail current")
        # settled: the four cycles before agree
        _, _, y_before, _ = core_admittance(time, vectors, frequency_hz, time[-1] - 4 / frequency_hz)
        change = 100 * abs(y_primary - y_before) / abs(y_primary)
        if change > CORE_SETTLED_PCT:
            raise BenchError(f"core admittance moves {change:.3f}% over the last eight cycles "
                             f"at {frequency_hz / 1e9:g} GHz, swing {swing:.3g} V, ratio {ratio:g}")
        omega = 2 * math.pi * frequency_hz
        rows.append((frequency_hz / 1e9, round(swing, 6), ratio, y_primary.imag / omega * 1e15, y_primary.real * 1e3,
                     y_secondary.imag / omega * 1e15, y_secondary.real * 1e3))
    if not rows:
        raise BenchError(f"{raw_path}: no core runs")
    return rows


def write_table(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.9g}" for value in row) + "\n")


def operating_bias(log_text):
    match = re.search(r"bias: vb12 (\S+) pc (\S+) tail (\S+) mirror (\S+)", log_text)
    if not match:
        raise BenchError("the transient's log has no operating-point bias line")
    try:
        values = [float(value) for value in match.groups()]
    except ValueError as error:
        raise BenchError(f"operating-point bias line does not parse: {match.group(0)}") from error
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"operating-point bias is not finite: {values}")
    return dict(zip(("vb12", "pc", "tail", "mirror"), values))


def harmonics(time, signal, reference, frequency_hz, cycles, end, orders, scale=None):
    """Harmonics of a signal as shares of the reference's fundamental (or of `scale`), and their
    phases in degrees for sine sources, timed so that the reference's fundamental is sin(ω t).

        v(t) = Σ a_h · sin(h ω t + φ_h)

    Sources so timed start the primary at zero, as a growing oscillation would, rather than at a
    peak, whose jump would leave the slow bias nodes displaced.
    """
    timing = fundamental(time, reference, frequency_hz, cycles, end)
    scale = abs(timing) if scale is None else scale
    timing /= abs(timing)
    found = {}
    for order in orders:
        # over the same whole cycles of the fundamental, so that it does not leak into the harmonic
        phasor = fundamental(time, signal, order * frequency_hz, order * cycles, end) / timing ** order
        found[order] = (abs(phasor) / scale, (math.degrees(np.angle(phasor)) + 90 - 90 * order) % 360)
    return found


def transient_state(raw_path):
    """Frequency, amplitude and bias of the whole VCO over the window.

    The frequency comes from the tank's crossings, with its change between the window's halves;
    the amplitude is the fundamental's, as the tables are driven, with the peak beside it.
    """
    vectors = extract.transient(raw_path)
    time = extract.vector(vectors, "time")
    if time[-1] < WINDOW_S[1] * 0.999:
        raise BenchError(f"transient ended at {time[-1]:.3g} s, before the window's end")
    start, stop = WINDOW_S
    middle = 0.5 * (start + stop)
    tank = extract.vector(vectors, "v(xvco.tankp)") - extract.vector(vectors, "v(xvco.tankn)")
    secondary = extract.vector(vectors, "v(xvco.secp)") - extract.vector(vectors, "v(xvco.secn)")
    frequency = extract.frequency(*extract.window(time, tank, start, stop))
    first = extract.frequency(*extract.window(time, tank, start, middle))
    second = extract.frequency(*extract.window(time, tank, middle, stop))
    cycles = int((stop - start) * frequency) - 1
    span, _ = extract.window(time, tank, start, stop)
    mask = (time >= start) & (time <= stop)
    primary = fundamental(time, tank, frequency, cycles, span[-1])
    halves = [abs(fundamental(time, tank, frequency, cycles // 2, end)) for end in (middle, span[-1])]
    state = {
        "frequency_hz": frequency,
        "drift_pct": 100 * abs(second - first) / frequency,
        "amplitude_v": abs(primary),
        "peak_v": extract.amplitude(span, tank[mask]),
        "amplitude_change_pct": 100 * (halves[1] - halves[0]) / abs(primary),
        "ratio": abs(fundamental(time, secondary, frequency, cycles, span[-1]) / primary),
    }
    # waveform shape: odd harmonics as shares of each winding's fundamental, centre-tap ripple as
    # shares of the primary's, phases timed by the primary's fundamental
    third = extract.vector(vectors, "v(xvco.tp)") - extract.vector(vectors, "v(xvco.tn)")
    for name, signal in (("primary", tank), ("secondary", secondary), ("third", third)):
        own = abs(fundamental(time, signal, frequency, cycles, span[-1]))
        for order, (share, degrees) in harmonics(time, signal, tank, frequency, cycles, span[-1], (1, 3, 5), own).items():
            if order > 1:
                state[f"{name}_{order}"] = share
            if order > 1 or name != "primary":
                state[f"{name}_{order}_deg"] = degrees
    for name, plus, minus, own in (("primary_cm", "tankp", "tankn", None), ("secondary_cm", "secp", "secn", None),
                                   ("third_cm", "tp", "tn", abs(fundamental(time, third, frequency, cycles, span[-1])))):
        common = 0.5 * (extract.vector(vectors, f"v(xvco.{plus})") + extract.vector(vectors, f"v(xvco.{minus})"))
        for order, (share, degrees) in harmonics(time, common, tank, frequency, cycles, span[-1], (2, 4), own).items():
            state[f"{name}_{order}"] = share
            state[f"{name}_{order}_deg"] = degrees
    for name, node in (("itail_a", "itail_a"), ("vb12_v", "v(xvco.vb12)"), ("sc_v", "v(xvco.sc)"),
                       ("pc_v", "v(xvco.pc)"), ("tail_v", "v(xvco.tail)"), ("vtune_v", "v(vtune)")):
        state[name] = float(np.mean(extract.vector(vectors, node)[mask]))
    for name, value in state.items():
        if not math.isfinite(value):
            raise BenchError(f"transient {name} is not finite")
    return state


def main():
    header, netlist = setting("HEADER"), setting("NETLIST")
    folder = pathlib.Path(setting("DIR"))
    corner, temp_c = setting("CORNER"), float(setting("TEMP"))
    band, vtune = int(round(float(setting("BAND")))), float(setting("VTUNE"))
    say(f"corner {corner}, {temp_c:g} C, band {band}, VTUNE {vtune:g} V")
    cpu = 0.0

    # whole VCO: operating point, then the short transient
    say(f"whole-VCO transient, {WINDOW_S[1] * 1e9:g} ns from EN high and a kick")
    tran_text, seconds = ngspice(compose(DECKS["tran"], folder, header, netlist), folder)
    cpu += seconds
    extract.check_operating_point(folder / "model_tran.log")
    bias = operating_bias(tran_text)
    say("operating point: VB12 {vb12:.4f} V, PC {pc:.4f} V, TAIL {tail:.4f} V, MIRROR {mirror:.4f} V".format(**bias))
    state = transient_state(folder / "model_tran.raw")
    ftran = state["frequency_hz"]
    say(f"transient: {ftran / 1e9:.4f} GHz over {WINDOW_S[0] * 1e9:g} to {WINDOW_S[1] * 1e9:g} ns, "
        f"halves differ by {state['drift_pct']:.3f}%")
    say("transient state: amplitude {amplitude_v:.4f} V fundamental ({peak_v:.4f} V peak, {amplitude_change_pct:+.2f}% "
        "between halves), secondary {ratio:.3f} times the primary, I_tail {itail_ma:.3f} mA, VB12 {vb12_v:.4f} V, "
        "SC {sc_v:.4f} V, PC {pc_v:.4f} V, TAIL {tail_v:.4f} V, VTUNE {vtune_v:.4f} V"
        .format(itail_ma=state["itail_a"] * 1e3, **state))
    say("waveforms: " + ", ".join(
        f"{name} third {100 * state[f'{name}_3']:.1f}% at {state[f'{name}_3_deg']:.0f} deg, fifth {100 * state[f'{name}_5']:.1f}%"
        for name in ("primary", "secondary", "third"))
        + f"; centre-tap ripple at twice the frequency {100 * state['primary_cm_2']:.1f}% (primary) and "
        f"{100 * state['secondary_cm_2']:.1f}% (secondary) of the primary swing")
    if state["drift_pct"] > SETTLED_PCT:
        raise BenchError(f"transient frequency moves {state['drift_pct']:.3f}% between the window's halves "
                         f"(limit {SETTLED_PCT}%)")
    amplitude = state["amplitude_v"]

    # tables at this corner, in the transient's state
    tune_swings = [share * amplitude for share in TUNE_SWINGS]
    say(f"tune_net table: band {band}, VTUNE {vtune - 0.2:g} to {vtune + 0.2:g} V, "
        f"{tune_swings[0]:.3f} and {tune_swings[1]:.3f} V, 17 and 23 GHz")
    cpu += ngspice(compose(DECKS["cv"], folder, header, netlist,
                           (("swing_low", tune_swings[0]), ("swing_high", tune_swings[1]),
                            *((name, state[name]) for name in TUNE_HARMONIC_PARAMETERS))), folder)[1]
    extract.check_operating_point(folder / "model_cv.log")
    write_table(folder / "model_tune.csv", model.TUNE_COLUMNS, tune_rows(folder / "model_cv.raw"))
    core_swings = [share * amplitude for share in CORE_SWINGS]
    say(f"core and buffer table: {core_swings[0]:.3f} and {core_swings[1]:.3f} V, ratio 1.9 and 2.2, "
        f"17 and 23 GHz, at the transient's I_tail, VB12, SC and harmonics")
    cpu += ngspice(compose(DECKS["core"], folder, header, netlist,
                           (("itail_a", state["itail_a"]), ("vb12_v", state["vb12_v"]), ("sc_v", state["sc_v"]),
                            ("swing_low", core_swings[0]), ("swing_high", core_swings[1]),
                            *((name, state[name]) for name in HARMONIC_PARAMETERS))), folder)[1]
    extract.check_operating_point(folder / "model_core.log")
    write_table(folder / "model_core.csv", model.CORE_COLUMNS, core_rows(folder / "model_core.raw"))

    # model frequency from the tables read back, at the transient's amplitude
    tune = model.TuneTable(folder / "model_tune.csv")
    core = model.CoreTable(folder / "model_core.csv")
    point = model.solve_point(tune, core, band, state["vtune_v"], amplitude, temp_c)
    fmodel = point["frequency_hz"]
    r_tank = point["r_tank_ohm"]
    predicted = model.amplitude(state["itail_a"], r_tank)
    say(f"model at the transient's amplitude {amplitude:.4f} V and VTUNE {state['vtune_v']:.4f} V: R_T {r_tank:.1f} ohm, core {point['core']['cp'] * 1e15:.1f} fF "
        f"at the primary, {point['core']['cs'] * 1e15:.1f} fF at the secondary, secondary {point['ratio']:.3f} times "
        f"the primary, third winding {point['third_f'] * 1e15:.1f} fF at {point['third_swing_v']:.3f} V")
    say(f"amplitude: transient {amplitude:.4f} V; 2 I_tail R_T {predicted:.4f} V at the transient's I_tail; "
        f"the core's primary conductance there is {point['core']['gp'] * 1e3:.3f} mS against 1/R_T {1e3 / r_tank:.3f} mS")
    say(f"CPU {cpu:.1f} s in ngspice")

    offset_pct = 100 * (fmodel - ftran) / ftran
    figures = {
        "fmodel_ghz": fmodel / 1e9,
        "ftran_ghz": ftran / 1e9,
        "freq_error_pct": abs(offset_pct),
        "freq_offset_pct": offset_pct,
        "model_rtank_ohm": r_tank,
        "tran_amp_v": amplitude,
        "model_amp_v": predicted,
        "tran_itail_ma": state["itail_a"] * 1e3,
        "tran_drift_pct": state["drift_pct"],
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, model.TableError, extract.RawError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
