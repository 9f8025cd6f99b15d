"""Phase noise at 10 MHz offset: Leeson plus bias-noise FM, simulated at the oscillating bias."""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from vco.extract import RawError, amplitude, check_operating_point, read_raw
from vco.model import fm_term_dbc, leeson_dbc, power_sum_dbc

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 10e6

# Steps of the sensitivity run: node, source parameter, step size (V)
STEPS = (("vb12", "step_vb12", 0.05), ("sc", "step_sc", 0.05), ("tc", "step_tc", 0.02),
         ("vtune", "step_vtune", 0.02), ("tail", "step_base", 0.012))
SETTLE_NS = 10.0      # integrators free until here, then frozen
WINDOW_NS = 3.0       # one window per state, base first
WINDOW_SKIP_NS = 1.75 # TAIL takes about 1.5 ns to follow a VB12 step at the ceiling current
LOOP_TOLERANCE_V = 0.01
TAIL_SWEEP_V, TAIL_SWEEP_STEP_V = 0.05, 0.005   # ota_tail input sweep, about its reference
MIRROR_LEVELS = (1.1, 2.3, 0.2)                 # MIRROR levels of the ota_tail balance table

LOG_FAILURES = ("Transient op", "simulation(s) aborted", "DC solution failed", "Simulation interrupted",
                "could not be simulated", "Error", "ERROR", "doAnalyses", "Timestep too small",
                "no such vector", "is not available")


class PnoiseError(RuntimeError):
    pass


# --- small measurements ---

def zero_crossing(x, y):
    """x where y first changes sign, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or not np.all(np.isfinite(y)):
        raise PnoiseError("zero crossing: missing or non-finite data")
    sign = np.sign(y)
    index = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(index) == 0:
        raise PnoiseError(f"no zero crossing between {x[0]:.4g} and {x[-1]:.4g}")
    i = index[0]
    if y[i + 1] == y[i]:
        return float(x[i])
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def capacitance_from_admittance(freq_hz, admittance, at_hz):
    """Effective tank capacitance, half the susceptance slope dB/domega, at at_hz."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    if len(freq_hz) < 3 or not (freq_hz[0] < at_hz < freq_hz[-1]):
        raise PnoiseError(f"admittance sweep does not span {at_hz:.4g} Hz")
    susceptance = np.imag(admittance)
    if not np.all(np.isfinite(susceptance)):
        raise PnoiseError("admittance sweep holds non-finite values")
    slope = np.gradient(susceptance, 2 * math.pi * freq_hz)
    value = float(np.interp(at_hz, freq_hz, slope)) / 2
    if value <= 0:
        raise PnoiseError(f"susceptance falls with frequency at {at_hz:.4g} Hz; no resonator there")
    return value


def noise_factor(noise_a_rthz, r_tank_ohm, temp_k):
    """Total noise current density at the tank over the tank loss's own, 4kT/R_T."""
    if not (noise_a_rthz > 0 and r_tank_ohm > 0 and temp_k > 0):
        raise PnoiseError("noise factor needs positive noise, tank resistance and temperature")
    return noise_a_rthz ** 2 * r_tank_ohm / (4 * BOLTZMANN * temp_k)


def crossing_times(time, signal):
    """Rising crossings through the mean, each from a cubic through the four samples around it."""
    level = signal - np.mean(signal)
    index = np.nonzero((level[:-1] < 0) & (level[1:] >= 0))[0]
    index = index[(index >= 1) & (index + 2 < len(level))]
    times = []
    for i in index:
        span = time[i - 1:i + 3]
        origin = time[i]
        scale = time[i + 1] - time[i]
        coefficients = np.polyfit((span - origin) / scale, level[i - 1:i + 3], 3)
        roots = [r.real for r in np.roots(coefficients) if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        fraction = roots[0] if roots else -level[i] / (level[i + 1] - level[i])
        times.append(origin + fraction * scale)
    return np.array(times)


def fitted_frequency(time, signal):
    """Frequency from a straight-line fit of the crossing times against the cycle count."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or not np.all(np.isfinite(signal)):
        raise PnoiseError("frequency: missing or non-finite samples")
    crossings = crossing_times(time, signal)
    if len(crossings) < 10:
        raise PnoiseError(f"only {len(crossings)} rising crossings; no steady oscillation")
    period = np.polyfit(np.arange(len(crossings)), crossings, 1)[0]
    return float(1 / period)


def time_average(time, values):
    """Mean over time of a record with uneven steps."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 2 or len(time) != len(values) or not np.all(np.isfinite(values)):
        raise PnoiseError("average: missing or non-finite samples")
    widths = np.diff(time)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * widths) / (time[-1] - time[0]))


def sensitivity(before_hz, after_hz, step):
    """Frequency change per unit step between two windows."""
    if step == 0:
        raise PnoiseError("zero step")
    return (after_hz - before_hz) / step


def parse_figures(text, names):
    """Values of 'name = number' lines; every name must appear with a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise PnoiseError(f"garbled value in {line!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise PnoiseError(f"missing figures: {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise PnoiseError(f"{name} is {value}")
    return found


def check_log(path):
    check_operating_point(path)
    with open(path, errors="replace") as handle:
        for line in handle:
            if line.startswith("OSDI"):
                continue
            for failure in LOG_FAILURES:
                if failure in line:
                    raise PnoiseError(f"{path}: {line.strip()}")


# --- running ngspice ---

def run_deck(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck, "-o", log], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if result.returncode != 0:
        raise PnoiseError(f"ngspice exited {result.returncode} on {deck}")
    check_log(log)
    with open(log, errors="replace") as handle:
        text = handle.read()
    print(f"pnoise: {name} run took {seconds:.1f} CPU-s", flush=True)
    return text, seconds


def plot_named(plots, word):
    for plot in plots:
        if word in plot["plotname"].lower():
            return plot["vectors"]
    raise PnoiseError(f"no {word} plot")


def real(vectors, name):
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            break
    else:
        raise PnoiseError(f"vector {name} missing")
    values = np.real(vectors[key])
    if not np.all(np.isfinite(values)):
        raise PnoiseError(f"vector {name} holds non-finite values")
    return values


def deck_head(title, header, netlist):
    # KLU breaks .noise; 1 fS from each node to ground lets the operating points converge
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n.option sparse rshunt=1e15\n'


# --- step 1: references, tail mirror table and loop balance points ---

def references(folder, header, netlist, vdd, guess_mirror, guess_sc):
    # The OTAs see their outputs held at typical values; each balance point is
    # the input difference at which the output current is zero.
    deck = deck_head("pnoise references", header, netlist) + f"""
VCC VCC 0 {{vdd}}
IREF VCC IREF 100u
RREF VCC IREF 1meg
VENS ENS 0 {{vlogic}}
REN ENS EN 1k
VMIR MIRROR 0 {guess_mirror}
XBIAS IREF EN MIRROR TAILPIN VB12 VTAIL_REF VCM_REF IOTA1 IOTA2 IBUF VCC 0 bias
ETAIL TAILPIN 0 VTAIL_REF 0 1
VBUF IBUF 0 1.2
XOTAT VTAIL_REF INNT MIRROR IOTA1 0 VCC 0 ota_tail
ETT INNT DT VTAIL_REF 0 1
VDT DT 0 0
XOTAC VCM_REF INNC SC IOTA2 VCC 0 ota_cm
VSC SC 0 {guess_sc}
ECC INNC DC VCM_REF 0 1
VDC DC 0 0
XTUNE TP TN TC VTUNE BAND VCC 0 tune_net
RTP TP TC 1
RTN TN TC 1
VTUNE VTUNE 0 {{vtune}}
VBAND BAND 0 {{band*vlogic}}
.control
op
let vtail_ref = v(vtail_ref)
let vcm_ref = v(vcm_ref)
let vtc = v(tc)
echo "vtail_ref = $&vtail_ref"
echo "vcm_ref = $&vcm_ref"
echo "vtc = $&vtc"
dc vmir 0.9 {vdd - 0.05:.3f} 0.02
let itail = -i(etail)
let base = v(xbias.tail_base)
let reference = v(xbias.mirror_input)
write mirror.raw v(mirror) itail v(vb12) base reference
* each OTA's output current, positive when it sources into its output node;
* ota_tail's at each MIRROR level, since its floor device and output conductance move its balance
dc vdt {-TAIL_SWEEP_V} {TAIL_SWEEP_V} {TAIL_SWEEP_STEP_V} vmir {MIRROR_LEVELS[0]} {MIRROR_LEVELS[1]} {MIRROR_LEVELS[2]}
let iout = i(vmir)
write ota_tail.raw iout
dc vdc -0.15 0.15 0.01
let iout = i(vsc)
write ota_cm.raw iout
.endc
.end
"""
    text, seconds = run_deck(folder, "references", deck)
    figures = parse_figures(text, ("vtail_ref", "vcm_ref", "vtc"))
    table = plot_named(read_raw(os.path.join(folder, "mirror.raw")), "dc")
    tables = {"mirror": real(table, "v(mirror)"), "itail": real(table, "itail"),
              "vb12": real(table, "v(vb12)"), "base": real(table, "base"), "reference": real(table, "reference")}
    tail_ota = plot_named(read_raw(os.path.join(folder, "ota_tail.raw")), "dc")
    cm_ota = plot_named(read_raw(os.path.join(folder, "ota_cm.raw")), "dc")
    sweep = real(tail_ota, "v-sweep")
    current = real(tail_ota, "iout")
    count = int(round(2 * TAIL_SWEEP_V / TAIL_SWEEP_STEP_V)) + 1
    levels = np.arange(MIRROR_LEVELS[0], MIRROR_LEVELS[1] + 1e-9, MIRROR_LEVELS[2])
    if len(sweep) != count * len(levels):
        raise PnoiseError(f"ota_tail sweep holds {len(sweep)} points, not {count} by {len(levels)}")
    balance_levels, balances = [], []
    for row, level in enumerate(levels):
        try:
            balances.append(zero_crossing(sweep[row * count:(row + 1) * count],
                                          current[row * count:(row + 1) * count]))
            balance_levels.append(level)
        except PnoiseError:
            continue
    if len(balances) < 3:
        raise PnoiseError("ota_tail balances at fewer than three MIRROR levels")
    tables["tail_balance_mirror"] = np.array(balance_levels)
    tables["tail_balance"] = np.array(balances)
    figures["tail_offset"] = float(np.interp(guess_mirror, balance_levels, balances))
    figures["cm_offset"] = zero_crossing(real(cm_ota, "v-sweep"), real(cm_ota, "iout"))
    # ota_cm's input imbalance against the current it sources into SC
    order = np.argsort(real(cm_ota, "iout"))
    tables["cm_current"] = real(cm_ota, "iout")[order]
    tables["cm_imbalance"] = real(cm_ota, "v-sweep")[order]
    return figures, tables, seconds


# --- step 2: oscillating bias and frequency sensitivities ---

def oscillating_bias(folder, header, netlist, refs, tables):
    # Core, coil, tune_net, buffer and the tail mirror run with the two loops as ideal
    # integrators. The mirror base rises until mean TAIL equals the level at which ota_tail,
    # at the MIRROR level for that current, gives no output current; SC rises until PC
    # equals the level at which ota_cm sources what SC draws (the followers' base current).
    # Both OTAs answer in tens of ns, far slower than the tank's envelope, so this is the
    # state they settle to, reached in 10 ns instead of the 60 to 100 ns of the real loops.
    # VB12 follows the tail current as the bias block's replica sets it, and the mirror
    # base stops at the ceiling that the bias block allows, where the real loop rails.

    # ota_tail's balance against the mirror base that its MIRROR level gives
    order = np.argsort(tables["mirror"])
    balance_base = np.interp(tables["tail_balance_mirror"], tables["mirror"][order], tables["base"][order])
    tail_table = ", ".join(f"{base_level:.5f}, {balance:.5f}"
                           for base_level, balance in zip(balance_base, tables["tail_balance"]))
    pc_target = refs["vcm_ref"] + refs["cm_offset"]
    cm_points = [0]
    for index in range(1, len(tables["cm_current"])):
        if tables["cm_current"][index] - tables["cm_current"][cm_points[-1]] >= 0.5e-6:
            cm_points.append(index)
    cm_table = ", ".join(f"{1e3 * tables['cm_current'][index]:.5f}, {tables['cm_imbalance'][index]:.5f}"
                         for index in cm_points)
    order = np.argsort(tables["base"])
    base, vb12, itail, reference = (tables[name][order] for name in ("base", "vb12", "itail", "reference"))
    # table points at least 2 mV of mirror base apart, so that the pwl stays smooth
    keep = []
    for index in np.nonzero(itail > 0.5e-3)[0]:
        if not keep or base[index] - base[keep[-1]] >= 2e-3:
            keep.append(index)
    if len(keep) < 4:
        raise PnoiseError("tail mirror table holds too few points above 0.5 mA")
    base_min = float(base[keep[0]])
    base_max = float(base[keep[-1]])
    start = float(np.interp(min(4e-3, itail.max() * 0.8), itail, base))
    table = ", ".join(f"{base[index]:.5f}, {vb12[index]:.5f}" for index in keep)
    reference_table = ", ".join(f"{base[index]:.5f}, {reference[index]:.5f}" for index in keep)

    windows = 1 + len(STEPS)
    stop_ns = SETTLE_NS + windows * WINDOW_NS

    def step(parameter, level):
        """A source waveform that holds level, then rises by the parameter's step at its window."""
        index, size = [(number, z) for number, (_, name, z) in enumerate(STEPS) if name == parameter][0]
        at = SETTLE_NS + (index + 1) * WINDOW_NS
        return f"pwl(0 {{{level}}} {at}n {{{level}}} {at + 0.1}n {{{level}+{size}}})"

    step_sources = [f"V{parameter} {parameter} 0 {step(parameter, 0)}"
                    for _, parameter, _ in STEPS if parameter not in ("step_vtune", "step_tc")]
    deck = deck_head("pnoise oscillating bias", header, netlist) + f"""
VCC VCC 0 {{vdd}}
XCOIL TANKP TANKN PC SECP SECN SC TP TN TC coil
XCORE TANKP TANKN SECP SECN VB12 TAIL VCC 0 vco_core
XTUNE TP TN TC VTUNE BAND VCC 0 tune_net
XBUF TANKP TANKN OUTP OUTN IBUF VCC 0 buffer
IBUF VCC IBUF 100u
CLOADP OUTP 0 50f
CLOADN OUTN 0 50f
RLOAD OUTP OUTN 1k
VEN EN 0 {{vlogic}}
VBAND BAND 0 {{band*vlogic}}
{chr(10).join(step_sources)}
VTUNE VTUNE 0 {step("step_vtune", "vtune")}
VTC TC 0 {step("step_tc", f"{refs['vtc']:.5f}")}

* tail mirror, base held by the tail integrator; its input node held where the bias block puts
* it for that base keeps the reference devices and the beta-helper in their normal state.
* Each integrator is held at its start through 1 kohm until 0.5 ns: a node that only a
* capacitor defines drifts under gmin stepping, and the operating point then fails.
XMIR MIRROR_IN MIRROR_IN TAIL_BASE TAIL_MIRROR EN VCC 0 tail_mirror
BMIR MIRROR_IN 0 V = pwl(v(tail_base), {reference_table})
VSENSE TAIL_MIRROR TAIL 0
CTAILINT TAILINT 0 1p
BTAILHOLD 0 TAILINT I = 1m*({start:.5f} - v(tailint))*u(0.5n-time)
BTAILINT 0 TAILINT I = 1m*({refs['vtail_ref']:.5f} + pwl(v(tail_base), {tail_table}) - v(tail))*u(time-0.5n)*u({SETTLE_NS}n-time)
BBASE TAIL_BASE 0 V = min(max(v(tailint), {base_min:.5f}), {base_max:.5f}) + v(step_base)

* common-mode integrator on SC
CCMINT CMINT 0 1p
BCMHOLD 0 CMINT I = 1m*({pc_target + 0.5:.4f} - v(cmint))*u(0.5n-time)
BCMINT 0 CMINT I = 1m*({refs['vcm_ref']:.5f} + pwl(v(sc_load), {cm_table}) - v(pc))*u(time-0.5n)*u({SETTLE_NS}n-time)
BSC SC_SOURCE 0 V = v(cmint) + v(step_sc)
VSCSENSE SC_SOURCE SC 0

* SC's load current in mA, its 2 f0 pulses of several mA filtered off (two 0.5 ns poles)
BSCLOAD SC_LOAD_RAW 0 V = 1000*i(vscsense)
RSCLOAD1 SC_LOAD_RAW SC_LOAD_HALF 1k
CSCLOAD1 SC_LOAD_HALF 0 0.5p
RSCLOAD2 SC_LOAD_HALF SC_LOAD 1k
CSCLOAD2 SC_LOAD 0 0.5p

* VB12 as the bias block sets it for this mirror base
BVB12 VB12 0 V = pwl(v(tail_base), {table}) + v(step_vb12)

* differential kick to start
IKICK TANKN TANKP pulse(0 2m 50p 10p 10p 20p 1)
.control
tran 2p {stop_ns}n 0 2p
let vd = v(tankp) - v(tankn)
let itail = -i(vsense)
let ivb12 = i(bvb12)
write oscillation.raw vd v(tail) v(pc) v(sc) v(vb12) v(tail_base) v(tailint) itail ivb12 v(sc_load)
.endc
.end
"""
    _, seconds = run_deck(folder, "oscillation", deck)
    vectors = plot_named(read_raw(os.path.join(folder, "oscillation.raw")), "tran")
    time = real(vectors, "time")

    def mean(name, start_ns, stop_ns):
        mask = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
        if mask.sum() < 16:
            raise PnoiseError(f"window {start_ns} to {stop_ns} ns is empty")
        # time-weighted: the steps are uneven
        return time_average(time[mask], real(vectors, name)[mask])

    def window_frequency(start_ns, stop_ns):
        mask = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
        return fitted_frequency(time[mask], real(vectors, "vd")[mask])

    # loops settled at the freeze
    late = (SETTLE_NS - 2, SETTLE_NS)
    bias = {"tail": mean("v(tail)", *late), "pc": mean("v(pc)", *late), "sc": mean("v(sc)", *late),
            "vb12": mean("v(vb12)", *late), "itail": mean("itail", *late),
            "base": mean("v(tail_base)", *late), "isc": 1e-3 * mean("v(sc_load)", *late), "ivb12": mean("ivb12", *late)}
    integrator = mean("v(tailint)", *late)
    bias["at_ceiling"] = integrator >= base_max
    bias["at_floor"] = integrator <= base_min
    tail_target = refs["vtail_ref"] + float(np.interp(bias["base"], balance_base, tables["tail_balance"]))
    bias["tail_target"] = tail_target
    pc_target = refs["vcm_ref"] + float(np.interp(bias["isc"], tables["cm_current"], tables["cm_imbalance"]))
    bias["pc_target"] = pc_target
    if abs(bias["pc"] - pc_target) > LOOP_TOLERANCE_V:
        raise PnoiseError(f"common-mode loop not settled: PC {bias['pc']:.4f} V against {pc_target:.4f} V")
    if bias["at_floor"]:
        raise PnoiseError("tail integrator at its floor: no oscillation to regulate")
    if not bias["at_ceiling"] and abs(bias["tail"] - tail_target) > LOOP_TOLERANCE_V:
        raise PnoiseError(f"tail loop not settled: TAIL {bias['tail']:.4f} V against {tail_target:.4f} V")

    # one window per state; each step adds to the ones before
    starts = [SETTLE_NS + index * WINDOW_NS + WINDOW_SKIP_NS for index in range(windows)]
    stops = [SETTLE_NS + (index + 1) * WINDOW_NS for index in range(windows)]
    freqs = [window_frequency(a, b) for a, b in zip(starts, stops)]
    mask = (time >= starts[0] * 1e-9) & (time <= stops[0] * 1e-9)
    bias["f0_hz"] = freqs[0]
    bias["amp_v"] = amplitude(time[mask], real(vectors, "vd")[mask])
    middle = 0.5 * (starts[0] + stops[0])
    bias["drift_hz"] = window_frequency(middle, stops[0]) - window_frequency(starts[0], middle)
    slopes = {}
    for index, (node, _, size) in enumerate(STEPS):
        step = size
        if node == "tail":
            # the mirror base step, as a tail current change
            step = (mean("itail", starts[index + 1], stops[index + 1])
                    - mean("itail", starts[index], stops[index]))
        slopes[node] = sensitivity(freqs[index], freqs[index + 1], step)
        if node == "sc":
            bias["pc_per_sc"] = (mean("v(pc)", starts[index + 1], stops[index + 1])
                                 - mean("v(pc)", starts[index], stops[index])) / size
        if node == "tail":
            bias["tail_per_amp"] = (mean("v(tail)", starts[index + 1], stops[index + 1])
                                    - mean("v(tail)", starts[index], stops[index])) / step
    bias["slopes"] = slopes
    return bias, seconds


# --- step 3: noise and tank admittance at that bias ---

def noise_run(folder, header, netlist, bias, refs, tables):
    # Whole VCO at the oscillating bias: the core's tail is an ideal source at the oscillating
    # current and the bias block's TAIL pin sits at the oscillating TAIL level. Each OTA's
    # inverting input takes two parts. At DC a servo (1 MH into 1 F) holds the OTA's output
    # at the oscillating value. Above DC it follows the running core's small-signal transfer
    # from the transient's steps (PC per SC, TAIL per tail current), which is flat far
    # beyond 10 MHz, so each loop is closed at 10 MHz with its oscillating gain. The class-A
    # core itself closes neither loop: its PC and TAIL move otherwise.
    f0 = bias["f0_hz"]
    runs = [("noise_tank", "v(tankp, tankn)", "itest", f0, "inoise_spectrum")]
    runs += [(f"noise_{node}", f"v({node})", "vtunes", OFFSET_HZ, "onoise_spectrum")
             for node in ("vb12", "sc", "tc", "vtune", "mirror", "isense")]
    noise_lines = []
    for name, output, source, at_hz, vector in runs:
        # each noise run leaves its spectrum in the plot before its integrated one
        noise_lines += [f"noise {output} {source} lin 2 {at_hz:.6e} {at_hz * 1.001:.6e}",
                        "setplot previous",
                        f"let {name} = {vector}[0]",
                        f'echo "{name} = $&{name}"']
    noise_lines = "\n".join(noise_lines)
    mirror_target = float(np.interp(bias["itail"], np.sort(tables["itail"]),
                                    tables["mirror"][np.argsort(tables["itail"])]))
    if bias["at_ceiling"]:
        # the loop has railed ota_tail: its input sits at the oscillating TAIL level
        tail_sense = f"VTAILSENSE TAIL_SENSE 0 {bias['tail']:.5f}"
    else:
        tail_sense = ("BTAILSENSE TAIL_SENSE 0 V = v(tail_ref_dc) + v(mirror_dc) - v(mirror_aim) + "
                      f"{bias['tail_per_amp']:.4f}*(v(isense) - v(isense_dc))")
    deck = deck_head("pnoise noise", header, netlist) + f"""
VCC VCC 0 {{vdd}}
IREF VCC IREF 100u
RREF VCC IREF 1meg
VENS ENS 0 {{vlogic}}
REN ENS EN 1k
VBANDS BANDS 0 {{band*vlogic}}
RBAND BANDS BAND 1k
VTUNES VTUNES 0 dc {{vtune}} ac 1
RTUNE VTUNES VTUNE 1k
XCOIL TANKP TANKN PC SECP SECN SC TP TN TC coil
XCORE TANKP TANKN SECP SECN VB12 TAIL VCC 0 vco_core
XTUNE TP TN TC VTUNE BAND VCC 0 tune_net
XBUF TANKP TANKN OUTP OUTN IBUF VCC 0 buffer
CLOADP OUTP 0 50f
CLOADN OUTN 0 50f
RLOAD OUTP OUTN 1k
XBIAS IREF EN MIRROR TAIL_PIN VB12 VTAIL_REF VCM_REF IOTA1 IOTA2 IBUF VCC 0 bias
XOTAT VTAIL_REF TAIL_SENSE MIRROR IOTA1 BAND VCC 0 ota_tail
XOTAC VCM_REF PC_SENSE SC IOTA2 VCC 0 ota_cm

* core tail current and the mirror's TAIL pin at their oscillating values
ITAIL TAIL 0 {bias['itail']:.6e}
VTAILPIN TAIL_PIN 0 {bias['tail']:.5f}
HSENSE ISENSE 0 VTAILPIN -1

* DC parts of the nodes that the OTA inputs follow (1 MH into 1 F)
LMIRDC MIRROR MIRROR_DC 1e6
CMIRDC MIRROR_DC 0 1
LSCDC SC SC_DC 1e6
CSCDC SC_DC 0 1
LISDC ISENSE ISENSE_DC 1e6
CISDC ISENSE_DC 0 1
LTREF VTAIL_REF TAIL_REF_DC 1e6
CTREF TAIL_REF_DC 0 1
LCREF VCM_REF CM_REF_DC 1e6
CCREF CM_REF_DC 0 1
VMIRRORAIM MIRROR_AIM 0 {mirror_target:.5f}
VSCAIM SC_AIM 0 {bias['sc']:.5f}
{tail_sense}
BPCSENSE PC_SENSE 0 V = v(cm_ref_dc) + v(sc_dc) - v(sc_aim) + {bias['pc_per_sc']:.5f}*(v(sc) - v(sc_dc))

* test current into the tank
ITEST TANKN TANKP dc 0 ac 1
.nodeset v(sc)={bias['sc']:.4f} v(mirror)={mirror_target:.4f} v(vb12)={bias['vb12']:.4f}
.control
* the servos hold each output within its OTA's input imbalance: aim once more past it
* A failed op leaves its plot empty: stop there rather than run every analysis on it.
let held_first = 0
let held_second = 0
op
let held_first = length(v(sc))
if held_first = 0
  echo "held operating point failed"
  quit 2
end
let mirror_aim = {2 * mirror_target:.5f} - v(mirror)
let sc_aim = {2 * bias['sc']:.5f} - v(sc)
alter vmirroraim dc = $&mirror_aim
alter vscaim dc = $&sc_aim
op
let held_second = length(v(sc))
if held_second = 0
  echo "held operating point failed"
  quit 2
end
let op_vb12 = v(vb12)
let op_sc = v(sc)
let op_mirror = v(mirror)
let op_tc = v(tc)
let op_itail_pin = v(isense)
let op_tail_sense = v(tail_sense)
let op_pc_sense = v(pc_sense)
echo "op_vb12 = $&op_vb12"
echo "op_sc = $&op_sc"
echo "op_mirror = $&op_mirror"
echo "op_tc = $&op_tc"
echo "op_itail_pin = $&op_itail_pin"
echo "op_tail_sense = $&op_tail_sense"
echo "op_pc_sense = $&op_pc_sense"
{noise_lines}
alter @vtunes[acmag] = 0
ac lin 61 {f0 * 0.97:.6e} {f0 * 1.03:.6e}
let ztank = v(tankp) - v(tankn)
write tank_on.raw ztank
alter itail dc = 0
op
ac lin 3 {f0 * 0.999:.6e} {f0 * 1.001:.6e}
let ztank = v(tankp) - v(tankn)
write tank_off.raw ztank
.endc
.end
"""
    try:
        text, seconds = run_deck(folder, "noise", deck)
    except PnoiseError as error:
        # retry from gmin stepping
        # Newton from the starting point can fail on a held point that gmin stepping reaches, and which of
        # the two succeeds changes with a millivolt of aim.
        print(f"pnoise: noise deck failed ({error}); running it again with gmin stepping from the start",
              file=sys.stderr)
        deck = deck.replace(".option sparse rshunt=1e15\n", ".option sparse rshunt=1e15 noopiter\n", 1)
        text, seconds = run_deck(folder, "noise", deck)
    names = ("op_vb12", "op_sc", "op_mirror", "op_tc", "op_itail_pin", "op_tail_sense", "op_pc_sense",
             "noise_tank", "noise_vb12", "noise_sc", "noise_tc", "noise_vtune", "noise_mirror", "noise_isense")
    figures = parse_figures(text, names)
    figures["mirror_target"] = mirror_target
    on = plot_named(read_raw(os.path.join(folder, "tank_on.raw")), "ac")
    off = plot_named(read_raw(os.path.join(folder, "tank_off.raw")), "ac")
    freq_on = real(on, "frequency")
    admittance_on = 1 / on["ztank"]
    figures["c_eff"] = capacitance_from_admittance(freq_on, admittance_on, f0)
    conductance_off = float(np.interp(f0, real(off, "frequency"), np.real(1 / off["ztank"])))
    if not conductance_off > 0:
        raise PnoiseError(f"tank with the core off shows {conductance_off:.4g} S; no loss to refer to")
    figures["r_tank"] = 1 / conductance_off
    return figures, seconds


def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise PnoiseError(f"missing environment: {', '.join(missing)}")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist_text = handle.read()
    for cell in ("vco_core", "tune_net", "bias", "tail_mirror", "ota_tail", "ota_cm", "buffer"):
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.IGNORECASE | re.MULTILINE):
            raise PnoiseError(f"netlist lacks {cell}")
    return os.environ


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    header = env["SIGNOFF_HEADER"]
    netlist = env["SIGNOFF_NETLIST"]
    temp_k = float(env["SIGNOFF_TEMP"]) + 273.15
    print(f"pnoise: corner {env['SIGNOFF_CORNER']}, band {env.get('SIGNOFF_BAND')}, "
          f"vtune {env.get('SIGNOFF_VTUNE')}", flush=True)

    refs, tables, cpu_refs = references(folder, header, netlist, float(env["SIGNOFF_VDD"]), 1.6, 2.05)
    print(f"pnoise: references VTAIL_REF {refs['vtail_ref']:.4f} V, VCM_REF {refs['vcm_ref']:.4f} V, "
          f"TC {refs['vtc']:.4f} V, ota_tail balance {1e3 * refs['tail_offset']:+.1f} mV, "
          f"ota_cm balance {1e3 * refs['cm_offset']:+.1f} mV, ceiling {1e3 * tables['itail'].max():.2f} mA",
          flush=True)

    bias, cpu_tran = oscillating_bias(folder, header, netlist, refs, tables)
    state = "at the ceiling" if bias["at_ceiling"] else "regulated"
    print(f"pnoise: oscillating bias {state}: itail {1e3 * bias['itail']:.3f} mA, TAIL {bias['tail']:.4f} V "
          f"(target {bias['tail_target']:.4f}), PC {bias['pc']:.4f} V (target {bias['pc_target']:.4f}), "
          f"SC {bias['sc']:.4f} V, VB12 {bias['vb12']:.4f} V, SC load {1e6 * bias['isc']:.1f} uA, "
          f"VB12 load {1e6 * bias['ivb12']:.1f} uA", flush=True)
    slopes = bias["slopes"]
    print(f"pnoise: f0 {bias['f0_hz'] / 1e9:.4f} GHz, amplitude {bias['amp_v']:.4f} V, drift over the base "
          f"window {bias['drift_hz'] / 1e6:+.2f} MHz; df/dV in MHz/V: VB12 {slopes['vb12'] / 1e6:.1f}, "
          f"SC {slopes['sc'] / 1e6:.1f}, TC {slopes['tc'] / 1e6:.1f}, VTUNE {slopes['vtune'] / 1e6:.1f}; "
          f"df/dI {slopes['tail'] / 1e9:.3f} MHz/mA; dTAIL/dI {bias['tail_per_amp']:.1f} ohm, "
          f"dPC/dSC {bias['pc_per_sc']:.3f}", flush=True)

    noise, cpu_noise = noise_run(folder, header, netlist, bias, refs, tables)
    print(f"pnoise: noise op VB12 {noise['op_vb12']:.4f} V, SC {noise['op_sc']:.4f} V, MIRROR "
          f"{noise['op_mirror']:.4f} V (target {noise['mirror_target']:.4f}), mirror current "
          f"{1e3 * noise['op_itail_pin']:.3f} mA, TC {noise['op_tc']:.4f} V; with the class-A core's load "
          f"the OTAs balance at PC {noise['op_pc_sense']:.4f} V (transient {bias['pc']:.4f}) and TAIL "
          f"{noise['op_tail_sense']:.4f} V (transient {bias['tail']:.4f})", flush=True)
    print(f"pnoise: densities at 10 MHz in nV/rtHz: VB12 {1e9 * noise['noise_vb12']:.2f}, SC "
          f"{1e9 * noise['noise_sc']:.2f}, TC {1e9 * noise['noise_tc']:.2f}, VTUNE {1e9 * noise['noise_vtune']:.2f}, "
          f"MIRROR {1e9 * noise['noise_mirror']:.2f}; tail current {1e12 * noise['noise_isense']:.1f} pA/rtHz; "
          f"tank {1e12 * noise['noise_tank']:.2f} pA/rtHz at f0", flush=True)

    r_tank = noise["r_tank"]
    factor = noise_factor(noise["noise_tank"], r_tank, temp_k)
    q_loaded = 2 * math.pi * bias["f0_hz"] * noise["c_eff"] * r_tank
    leeson = leeson_dbc(bias["f0_hz"], OFFSET_HZ, q_loaded, factor, bias["amp_v"], r_tank, temp_k)
    terms = {
        "vb12": fm_term_dbc(slopes["vb12"], noise["noise_vb12"], OFFSET_HZ),
        "tc": fm_term_dbc(slopes["tc"], noise["noise_tc"], OFFSET_HZ),
        "sc": fm_term_dbc(slopes["sc"], noise["noise_sc"], OFFSET_HZ),
        "mirror": fm_term_dbc(slopes["tail"], noise["noise_isense"], OFFSET_HZ),
        "vtune": fm_term_dbc(slopes["vtune"], noise["noise_vtune"], OFFSET_HZ),
    }
    total = power_sum_dbc([leeson] + list(terms.values()))
    for name, value in [("total", total), ("leeson", leeson)] + list(terms.items()):
        if not math.isfinite(value):
            raise PnoiseError(f"{name} term is {value}")

    cpu = cpu_refs + cpu_tran + cpu_noise
    print(f"pnoise: tank R_T {r_tank:.1f} ohm (core transistors off), C_eff {1e15 * noise['c_eff']:.1f} fF; "
          f"CPU {cpu:.1f} s in all", flush=True)
    print("pnoise: the figure is an estimate, not a periodic noise analysis: ngspice has none and its devices "
          "are silent in a transient, so Leeson's formula and the FM terms take .noise at the oscillating bias",
          flush=True)
    print(f"pn_10mhz_dbc = {total:.2f}")
    print(f"pn_leeson_dbc = {leeson:.2f}")
    for name, value in terms.items():
        print(f"pn_fm_{name}_dbc = {value:.2f}")
    print(f"q_loaded = {q_loaded:.3f}")
    print(f"noise_factor = {factor:.3f}")
    print(f"f0_ghz = {bias['f0_hz'] / 1e9:.4f}")
    print(f"amp_v = {bias['amp_v']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (PnoiseError, RawError, OSError, ValueError) as error:
        print(f"pnoise: failed: {error}", file=sys.stderr)
        sys.exit(1)
