"""Frequency, amplitude and phase-noise model of the three-winding VCO."""

import csv
import math
import os

import numpy as np

BOLTZMANN = 1.380649e-23

# Coil constants: they follow models/coil.sp, and change with it.
COIL_INDUCTANCE_H = (100e-12, 625e-12, 100e-12)   # primary, secondary, third, end to end
COIL_COUPLING = ((1.0, 0.8, 0.8),
                 (0.8, 1.0, 0.64),
                 (0.8, 0.64, 1.0))
COIL_HALF_COUPLING = 0.4                          # between the two halves of one winding
COIL_Q = 15.0
COIL_Q_FREQUENCY_HZ = 20e9
COIL_TC1 = 1.9e-3                                 # per kelvin, from the nominal temperature
COIL_NOMINAL_C = 27.0
COIL_TERMINAL_F = 5e-15                           # each terminal to VSS

PRIMARY, SECONDARY, THIRD = 0, 1, 2


class TableError(ValueError):
    pass


class ModelError(ValueError):
    pass


# Coil

def coil_inductance():
    """End-to-end inductance matrix of the three windings.

        L_ij = k_ij · √(L_i · L_j)

    Each winding is two halves of L/(2(1 + k_half)) coupled by k_half, and the halves of two
    windings couple by k_ij (same side) and k_ij · k_half (opposite sides), so the ends see k_ij.
    """
    inductance = np.array(COIL_INDUCTANCE_H)
    return np.array(COIL_COUPLING) * np.sqrt(np.outer(inductance, inductance))


def coil_resistance(temp_c):
    """Series resistance of each winding, end to end.

        R_i = 2π · f_Q · L_i / Q · (1 + tc1 · (T − T_nom))
    """
    inductance = np.array(COIL_INDUCTANCE_H)
    return 2 * math.pi * COIL_Q_FREQUENCY_HZ * inductance / COIL_Q * (1 + COIL_TC1 * (temp_c - COIL_NOMINAL_C))


def coil_terminal_capacitance():
    """Differential capacitance of each winding's two terminal capacitors in series.

        C_term = C_terminal / 2
    """
    return COIL_TERMINAL_F / 2


# Network

def winding_capacitance(primary_f, secondary_f, third_f):
    """Diagonal capacitance matrix at the windings: the core's large-signal capacitance at primary
    and secondary, the tuning network at the third winding, and the coil's terminals on each."""
    return np.diag([primary_f, secondary_f, third_f]) + np.eye(3) * coil_terminal_capacitance()


def lossless_frequency(inductance, capacitance):
    """Lowest mode of the lossless network.

        det(L⁻¹ − ω² C) = 0

    ω² are the eigenvalues of (L C)⁻¹; the lowest real positive one is the oscillating mode.
    """
    squares = np.linalg.eigvals(np.linalg.inv(inductance @ capacitance))
    real = [value.real for value in squares if value.real > 0 and abs(value.imag) < 1e-6 * abs(value)]
    if not real:
        raise ModelError("the network has no real mode")
    return math.sqrt(min(real)) / (2 * math.pi)


def network_admittance(omega, inductance, resistance, capacitance, conductance):
    """Nodal admittance of the windings with their loads.

        Y(ω) = (R + jωL)⁻¹ + G + jωC
    """
    return np.linalg.inv(np.diag(resistance) + 1j * omega * inductance) + conductance + 1j * omega * capacitance


def oscillation(inductance, resistance, capacitance, conductance=None):
    """Frequency, tank resistance and mode of the lossy network kept oscillating from the primary.

        det(Y(ω) − E₁₁ / R_T) = 0,   ω and R_T real

    E₁₁ selects the primary. det is linear in 1/R_T:  1/R_T = det Y / M₁₁, with M₁₁ the minor of
    the primary, so ω is the root of Im(det Y / M₁₁) near the lossless mode. R_T is the tank's
    parallel loss resistance at the primary, and the mode gives each winding's voltage against it.
    """
    conductance = np.zeros(np.shape(capacitance)) if conductance is None else np.asarray(conductance)
    start = 2 * math.pi * lossless_frequency(inductance, capacitance)

    def loss(omega):
        admittance = network_admittance(omega, inductance, resistance, capacitance, conductance)
        minor = np.linalg.det(admittance[1:, 1:]) if len(admittance) > 1 else 1.0
        return np.linalg.det(admittance) / minor

    # bracket the root of the imaginary part within 10% of the lossless mode
    grid = start * np.linspace(0.9, 1.1, 81)
    values = np.array([loss(omega).imag for omega in grid])
    signs = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if len(signs) == 0:
        raise ModelError("no lossy mode within 10% of the lossless one")
    index = signs[np.argmin(np.abs(grid[signs] - start))]
    low, high = grid[index], grid[index + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if np.sign(loss(middle).imag) == np.sign(loss(low).imag):
            low = middle
        else:
            high = middle
    omega = 0.5 * (low + high)
    tank_conductance = loss(omega).real
    if tank_conductance <= 0:
        raise ModelError("the network takes no power at its mode")

    # mode: winding voltages with the primary at 1
    admittance = network_admittance(omega, inductance, resistance, capacitance, conductance)
    admittance[PRIMARY, PRIMARY] -= tank_conductance
    mode = np.ones(len(admittance), dtype=complex)
    if len(admittance) > 1:
        mode[1:] = np.linalg.solve(admittance[1:, 1:], -admittance[1:, PRIMARY])
    return {"frequency_hz": omega / (2 * math.pi), "r_tank_ohm": 1 / tank_conductance, "mode": mode}


# Amplitude and phase noise

def amplitude(i_tail, r_tank_ohm):
    """Peak differential tank amplitude of the push-pull core.

        A = 2 · I_tail · R_T
    """
    return 2 * i_tail * r_tank_ohm


def tail_current(amplitude_v, r_tank_ohm):
    """Tail current that holds an amplitude, the amplitude equation solved for I_tail."""
    return amplitude_v / (2 * r_tank_ohm)


def leeson_dbc(f0_hz, offset_hz, q_loaded, noise_factor, amplitude_v, r_tank_ohm, temp_k, corner_hz=0.0):
    """Leeson's phase noise, in dBc/Hz.

        L(f_m) = 10 log10( (2 F k T / P) · (1 + (f0 / (2 Q_L f_m))²) · (1 + f_c / f_m) ),
        P = A² / (2 R_T)
    """
    for name, value in (("f0_hz", f0_hz), ("offset_hz", offset_hz), ("q_loaded", q_loaded),
                        ("noise_factor", noise_factor), ("amplitude_v", amplitude_v),
                        ("r_tank_ohm", r_tank_ohm), ("temp_k", temp_k)):
        if not value > 0 or not math.isfinite(value):
            raise ModelError(f"leeson_dbc needs {name} > 0, not {value}")
    if corner_hz < 0:
        raise ModelError(f"leeson_dbc needs corner_hz >= 0, not {corner_hz}")
    power = amplitude_v ** 2 / (2 * r_tank_ohm)
    spread = 1 + (f0_hz / (2 * q_loaded * offset_hz)) ** 2
    flicker = 1 + corner_hz / offset_hz
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temp_k / power * spread * flicker)


def fm_term_dbc(df_dv_hz_per_v, noise_v_per_rthz, offset_hz):
    """Phase noise from a noise voltage that moves the frequency, in dBc/Hz.

        L(f_m) = 10 log10( (K_v · V_n)² / (2 f_m²) )
    """
    if not offset_hz > 0:
        raise ModelError(f"fm_term_dbc needs offset_hz > 0, not {offset_hz}")
    deviation = abs(df_dv_hz_per_v) * abs(noise_v_per_rthz)
    if deviation == 0 or not math.isfinite(deviation):
        raise ModelError(f"fm_term_dbc needs a finite nonzero K_v · V_n, not {deviation}")
    return 10 * math.log10(deviation ** 2 / (2 * offset_hz ** 2))


def power_sum_dbc(values_dbc):
    """Sum of uncorrelated noise terms, in dBc/Hz.

        L = 10 log10( Σ 10^(L_i / 10) )
    """
    values = list(values_dbc)
    if not values:
        raise ModelError("power_sum_dbc needs at least one term")
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"power_sum_dbc needs finite terms, not {values}")
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


def worst(figures, pick):
    """The (name, value) with the highest (pick='max') or lowest (pick='min') value of a dict."""
    if not figures:
        raise ModelError("no figures to compare")
    if pick not in ("min", "max"):
        raise ModelError(f"pick must be min or max, not {pick!r}")
    chooser = max if pick == "max" else min
    return chooser(figures.items(), key=lambda item: item[1])


# C-V tables

TUNE_COLUMNS = ("band", "freq_ghz", "swing_v", "vtune_v", "c_ff", "g_ms")
CORE_COLUMNS = ("freq_ghz", "swing_v", "ratio", "cp_ff", "gp_ms", "cs_ff", "gs_ms")


def _read_rows(path, columns):
    if not os.path.exists(path):
        raise TableError(f"{path}: no such table")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(cell.strip() for cell in rows[0]) != columns:
        raise TableError(f"{path}: header is not {','.join(columns)}")
    table = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise TableError(f"{path}:{number}: {len(row)} fields, {len(columns)} expected")
        try:
            values = [float(cell) for cell in row]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value is not finite")
        table.append(values)
    return np.array(table).reshape(-1, len(columns))


def _check_axis(path, axis, name, least=3):
    if len(axis) < least:
        raise TableError(f"{path}: {len(axis)} {name} points, at least {least} needed")
    if np.any(np.diff(axis) <= 0):
        raise TableError(f"{path}: the {name} column is not increasing")


def _between(axis, at, name):
    """Lower index and share of the step for linear interpolation along a grid axis, extrapolated
    by at most a quarter of the axis's span."""
    span = axis[-1] - axis[0]
    if not axis[0] - span / 4 <= at <= axis[-1] + span / 4:
        raise TableError(f"{name} {at:.4g} is far outside the table's {axis[0]:g} to {axis[-1]:g}")
    below = min(max(int(np.searchsorted(axis, at)) - 1, 0), len(axis) - 2)
    return below, (at - axis[below]) / (axis[below + 1] - axis[below])


def _grid(path, rows, names):
    """Values of rows on the full grid of their leading len(names) columns."""
    axes = [np.array(sorted(set(rows[:, column]))) for column in range(len(names))]
    for axis, name in zip(axes, names):
        _check_axis(path, axis, name, least=2)
    shape = tuple(len(axis) for axis in axes)
    if len(rows) != np.prod(shape):
        raise TableError(f"{path}: {len(rows)} rows do not fill the {' x '.join(map(str, shape))} grid")
    values = np.full(shape + (rows.shape[1] - len(names),), np.nan)
    for row in rows:
        values[tuple(int(np.searchsorted(axis, value)) for axis, value in zip(axes, row))] = row[len(names):]
    if np.isnan(values).any():
        raise TableError(f"{path}: the grid has a repeated point and a missing one")
    return axes, values


class TuneTable:
    """Swing-averaged differential capacitance and conductance of tune_net at the third winding.

    The capacitance is the fundamental-frequency large-signal one, Im(I₁ / V₁) / ω, for a
    sinusoidal differential swing V₁ at the winding; rows are per band, frequency and swing, each
    a curve over the VTUNE that the run held, and the curves cover every frequency and swing.
    """

    def __init__(self, path):
        self.path = path
        rows = _read_rows(path, TUNE_COLUMNS)
        self.grids = {}
        for band in sorted(set(rows[:, 0])):
            block = rows[rows[:, 0] == band]
            frequencies, swings = (np.array(sorted(set(block[:, column]))) for column in (1, 2))
            _check_axis(path, frequencies, f"frequency (band {band:g})", least=2)
            _check_axis(path, swings, f"swing (band {band:g})", least=2)
            curves = []
            for frequency in frequencies:
                for swing in swings:
                    curve = block[(block[:, 1] == frequency) & (block[:, 2] == swing)][:, 3:]
                    if len(curve) == 0:
                        raise TableError(f"{path}: band {band:g} has no curve at {frequency:g} GHz, {swing:g} V")
                    curve = curve[np.argsort(curve[:, 0])]
                    _check_axis(path, curve[:, 0], f"VTUNE (band {band:g}, {frequency:g} GHz, {swing:g} V)")
                    curves.append(curve)
            self.grids[int(band)] = (frequencies, swings, curves)

    def at(self, band, vtune, swing, frequency_hz):
        """(C in F, G in S) at a VTUNE, swing and frequency, linear along each; VTUNE stays within
        each curve, swing and frequency may go a quarter of the table's span beyond it."""
        if int(band) not in self.grids:
            raise TableError(f"{self.path}: no band {band}")
        frequencies, swings, curves = self.grids[int(band)]
        values = []
        for curve in curves:
            if not curve[0, 0] <= vtune <= curve[-1, 0]:
                raise TableError(f"VTUNE {vtune:g} is outside the table's {curve[0, 0]:g} to {curve[-1, 0]:g}")
            values.append([np.interp(vtune, curve[:, 0], curve[:, column]) for column in (1, 2)])
        values = np.array(values).reshape(len(frequencies), len(swings), 2)
        for axis, name, at in ((frequencies, "frequency (GHz)", frequency_hz / 1e9), (swings, "swing", swing)):
            below, share = _between(axis, at, name)
            values = values[below] + share * (values[below + 1] - values[below])
        c_ff, g_ms = values
        return c_ff * 1e-15, g_ms * 1e-3


class CoreTable:
    """Large-signal admittance of vco_core with the buffer at primary and secondary.

    Both ports are driven in phase by sines, the secondary at `ratio` times the primary's peak
    differential swing, and each port's admittance is its fundamental current over its voltage:

        C = Im(I₁ / V₁) / ω,   G = Re(I₁ / V₁)

    The primary's G is the core's net negative conductance; the secondary's is the followers'
    base loading. Rows cover every combination of two or more frequencies, swings and ratios.
    """

    AXES = ("frequency (GHz)", "swing", "ratio")

    def __init__(self, path):
        self.path = path
        self.axes, self.values = _grid(path, _read_rows(path, CORE_COLUMNS), self.AXES)

    def at(self, frequency_hz, swing, ratio):
        """Primary and secondary C in F and G in S, linear along each axis and extrapolated by at
        most a quarter of the table's span on each."""
        values = self.values
        for axis, name, at in zip(self.axes, self.AXES, (frequency_hz / 1e9, swing, ratio)):
            below, share = _between(axis, at, name)
            values = values[below] + share * (values[below + 1] - values[below])
        cp_ff, gp_ms, cs_ff, gs_ms = values
        return {"cp": cp_ff * 1e-15, "gp": gp_ms * 1e-3, "cs": cs_ff * 1e-15, "gs": gs_ms * 1e-3}


# Frequency at one point

def solve_point(tune, core, band, vtune, amplitude_v, temp_c, series_r=True, iterations=30):
    """Frequency, tank resistance and mode at one band and VTUNE, for a primary swing amplitude_v.

    The secondary swings |V₂/V₁| · A and the third winding |V₃/V₁| · A; each pass re-reads both
    tables at the last frequency and mode until the frequency moves less than 1 ppm. The core's
    primary conductance stays out of the network: R_T is the loss that it must cancel.
    """
    inductance = coil_inductance()
    resistance = coil_resistance(temp_c) if series_r else np.zeros(3)
    frequency = 20e9
    ratio = COIL_COUPLING[PRIMARY][SECONDARY] * math.sqrt(COIL_INDUCTANCE_H[SECONDARY] / COIL_INDUCTANCE_H[PRIMARY])
    third_swing = amplitude_v
    for _ in range(iterations):
        third_f, third_s = tune.at(band, vtune, third_swing, frequency)
        port = core.at(frequency, amplitude_v, ratio)
        capacitance = winding_capacitance(port["cp"], port["cs"], third_f)
        conductance = np.diag([0.0, port["gs"], third_s])
        found = oscillation(inductance, resistance, capacitance, conductance)
        moved = abs(found["frequency_hz"] - frequency) / found["frequency_hz"]
        frequency = found["frequency_hz"]
        ratio = abs(found["mode"][SECONDARY])
        third_swing = abs(found["mode"][THIRD]) * amplitude_v
        if moved < 1e-6:
            return found | {"ratio": ratio, "third_swing_v": third_swing, "third_f": third_f, "core": port,
                            "i_tail_a": tail_current(amplitude_v, found["r_tank_ohm"])}
    raise ModelError(f"the frequency did not settle in {iterations} passes")
