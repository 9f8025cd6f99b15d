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

# Amplitude the model assumes: the tail loop's regulated target, an estimate that the bench does
# not measure; the swing-dependent capacitances move the frequency by about 0.1% per 0.1 V.
AMPLITUDE_V = 0.71

# Transient window, after the kick has grown to the ceiling-current amplitude (about 2 ns).
WINDOW_S = (4e-9, 10e-9)
# The two halves of the window must agree this well, or the record is not settled.
SETTLED_PCT = 0.2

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
    body = "\n".join(lines[1:]).replace(".include cells/", f".include {ROOT}/cells/")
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


def fundamental(time, signal, frequency_hz, cycles):
    """Complex amplitude at frequency_hz over the last whole cycles of a record."""
    start = time[-1] - cycles / frequency_hz
    if start < time[0]:
        raise BenchError(f"record of {time[-1] - time[0]:.3g} s is shorter than {cycles} cycles")
    uniform = np.linspace(start, time[-1], 200 * cycles, endpoint=False)
    samples = np.interp(uniform, time, signal)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency_hz * uniform))


def tune_rows(raw_path):
    """Rows of the tune table, one per drive: band, swing, VTUNE, C and G of the fundamental."""
    rows = []
    for plot in extract.read_raw(raw_path):
        vectors = plot["vectors"]
        time = extract.vector(vectors, "time")
        frequency_hz = float(extract.vector(vectors, "drive_hz")[0])
        voltage = fundamental(time, extract.vector(vectors, "v(tp)") - extract.vector(vectors, "v(tn)"), frequency_hz, 4)
        # differential current into the winding ends
        current = fundamental(time, 0.5 * (extract.vector(vectors, "i(vn)") - extract.vector(vectors, "i(vp)")), frequency_hz, 4)
        admittance = current / voltage
        omega = 2 * math.pi * frequency_hz
        band = 1 if np.mean(extract.vector(vectors, "v(band)")) > 0.3 else 0
        vtune = float(np.mean(extract.vector(vectors, "v(vtune)")))
        rows.append((band, round(abs(voltage), 3), round(vtune, 4), admittance.imag / omega * 1e15, admittance.real * 1e3))
    return rows


def core_rows(raw_path):
    """Rows of the core table: tail current, frequency and the 2 × 2 capacitance matrix."""
    driven = {}
    for plot in extract.read_raw(raw_path):
        vectors = plot["vectors"]
        frequency = np.real(vectors["frequency"])
        itail = float(np.real(extract.vector(vectors, "itail_a")[0]))
        port = int(round(float(np.real(extract.vector(vectors, "drive")[0]))))
        into_primary = 0.5 * (vectors["i(vn)"] - vectors["i(vp)"])
        into_secondary = 0.5 * (vectors["i(vsn)"] - vectors["i(vsp)"])
        driven[(itail, port)] = (frequency, into_primary, into_secondary)
    rows = []
    for itail in sorted({key[0] for key in driven}):
        if (itail, 1) not in driven or (itail, 2) not in driven:
            raise BenchError(f"core run at {itail * 1e3:g} mA lacks a port")
        frequency, primary_p, secondary_p = driven[(itail, 1)]
        _, primary_s, secondary_s = driven[(itail, 2)]
        omega = 2 * np.pi * frequency
        # one volt differential at the driven port: the currents are the admittance column
        for index, hertz in enumerate(frequency):
            entries = [primary_p[index], primary_s[index], secondary_p[index], secondary_s[index]]
            rows.append((itail * 1e3, hertz / 1e9, *(entry.imag / omega[index] * 1e15 for entry in entries)))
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
    values = [float(value) for value in match.groups()]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"operating-point bias is not finite: {values}")
    return dict(zip(("vb12", "pc", "tail", "mirror"), values))


def transient_frequency(raw_path):
    """Frequency of the tank over the window, and its change between the window's halves."""
    vectors = extract.transient(raw_path)
    time = extract.vector(vectors, "time")
    tank = extract.vector(vectors, "v(xvco.tankp)") - extract.vector(vectors, "v(xvco.tankn)")
    if time[-1] < WINDOW_S[1] * 0.999:
        raise BenchError(f"transient ended at {time[-1]:.3g} s, before the window's end")
    start, stop = WINDOW_S
    middle = 0.5 * (start + stop)
    whole = extract.frequency(*extract.window(time, tank, start, stop))
    first = extract.frequency(*extract.window(time, tank, start, middle))
    second = extract.frequency(*extract.window(time, tank, middle, stop))
    amplitude = extract.amplitude(*extract.window(time, tank, start, stop))
    return whole, 100 * abs(second - first) / whole, amplitude


def main():
    header, netlist = setting("HEADER"), setting("NETLIST")
    folder = pathlib.Path(setting("DIR"))
    corner, temp_c = setting("CORNER"), float(setting("TEMP"))
    band, vtune = int(round(float(setting("BAND")))), float(setting("VTUNE"))
    say(f"corner {corner}, {temp_c:g} C, band {band}, VTUNE {vtune:g} V")
    cpu = 0.0

    # whole VCO: operating point, then the short transient
    say("whole-VCO transient, 10 ns from EN high and a kick")
    tran_text, seconds = ngspice(compose(DECKS["tran"], folder, header, netlist), folder)
    cpu += seconds
    extract.check_operating_point(folder / "model_tran.log")
    bias = operating_bias(tran_text)
    say("operating point: VB12 {vb12:.4f} V, PC {pc:.4f} V, TAIL {tail:.4f} V, MIRROR {mirror:.4f} V".format(**bias))
    ftran, drift_pct, tran_amplitude = transient_frequency(folder / "model_tran.raw")
    say(f"transient: {ftran / 1e9:.4f} GHz over {WINDOW_S[0] * 1e9:g} to {WINDOW_S[1] * 1e9:g} ns, "
        f"halves differ by {drift_pct:.3f}%, amplitude {tran_amplitude:.3f} V")
    if drift_pct > SETTLED_PCT:
        raise BenchError(f"transient frequency moves {drift_pct:.3f}% between the window's halves (limit {SETTLED_PCT}%)")

    # C-V tables at this corner
    say("tune_net table: both bands, two swings, VTUNE 0 to 2.5 V")
    cpu += ngspice(compose(DECKS["cv"], folder, header, netlist), folder)[1]
    write_table(folder / "model_tune.csv", model.TUNE_COLUMNS, tune_rows(folder / "model_cv.raw"))
    say("core and buffer table at the operating point's VB12 and PC")
    cpu += ngspice(compose(DECKS["core"], folder, header, netlist, (("vb12_v", bias["vb12"]), ("pc_v", bias["pc"]))), folder)[1]
    write_table(folder / "model_core.csv", model.CORE_COLUMNS, core_rows(folder / "model_core.raw"))

    # model frequency from the tables read back
    tune = model.TuneTable(folder / "model_tune.csv")
    core = model.CoreTable(folder / "model_core.csv")
    point = model.solve_point(tune, core, band, vtune, AMPLITUDE_V, temp_c)
    fmodel = point["frequency_hz"]
    say(f"R_T {point['r_tank_ohm']:.1f} ohm, I_tail {point['i_tail_a'] * 1e3:.2f} mA at A {AMPLITUDE_V} V (estimate), "
        f"third winding {point['third_f'] * 1e15:.1f} fF at {point['third_swing_v']:.3f} V, "
        f"core {point['core_f'][0, 0] * 1e15:.1f} / {point['core_f'][1, 1] * 1e15:.1f} fF")
    say(f"CPU {cpu:.1f} s in ngspice")

    error_pct = 100 * abs(fmodel - ftran) / ftran
    print(f"fmodel_ghz = {fmodel / 1e9:.6g}")
    print(f"ftran_ghz = {ftran / 1e9:.6g}")
    print(f"freq_error_pct = {error_pct:.4g}")
    print(f"model_rtank_ohm = {point['r_tank_ohm']:.5g}")
    print(f"tran_amp_v = {tran_amplitude:.4g}")
    print(f"tran_drift_pct = {drift_pct:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, model.TableError, extract.RawError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
