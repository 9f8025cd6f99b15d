"""Tests of the pnoise bench's measurements and parsers."""

import math
import os

import numpy as np
import pytest

from vco import pnoise
from vco.pnoise import PnoiseError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(frequency_hz, stop_s, seed=1, harmonic=0.1):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.sort(rng.uniform(0, stop_s, int(stop_s / 2e-12)))])
    signal = 0.4 * np.sin(2 * math.pi * frequency_hz * time)
    signal += harmonic * np.sin(2 * math.pi * 2 * frequency_hz * time + 0.3)
    return time, signal


# frequency from crossing times

def test_fitted_frequency_known_answer():
    time, signal = sine(18.0123e9, 1.5e-9)
    assert pnoise.fitted_frequency(time, signal) == pytest.approx(18.0123e9, rel=2e-5)


def test_fitted_frequency_tells_a_small_step():
    # a 1 MHz step at 18 GHz, the size of the smallest sensitivity the bench reads
    first = pnoise.fitted_frequency(*sine(18.000e9, 1.5e-9, seed=2))
    second = pnoise.fitted_frequency(*sine(18.001e9, 1.5e-9, seed=3))
    assert (second - first) == pytest.approx(1e6, rel=0.3)


def test_fitted_frequency_needs_cycles():
    time, signal = sine(18e9, 0.3e-9)
    with pytest.raises(PnoiseError):
        pnoise.fitted_frequency(time, signal)


def test_fitted_frequency_rejects_nan():
    time, signal = sine(18e9, 1.5e-9)
    signal[100] = float("nan")
    with pytest.raises(PnoiseError):
        pnoise.fitted_frequency(time, signal)


def test_time_average_weights_uneven_steps():
    # dense samples on a high level must not pull the mean up
    time = np.concatenate([np.linspace(0, 1e-9, 1001), [2e-9, 3e-9, 4e-9]])
    values = np.concatenate([np.ones(1001), [0.0, 0.0, 0.0]])
    assert pnoise.time_average(time, values) == pytest.approx(0.375, rel=1e-6)
    with pytest.raises(PnoiseError):
        pnoise.time_average(time[:1], values[:1])
    with pytest.raises(PnoiseError):
        pnoise.time_average(time, np.full(len(time), np.nan))


def test_sensitivity_sign_and_scale():
    assert pnoise.sensitivity(18.00e9, 18.02e9, 0.02) == pytest.approx(1e9)
    assert pnoise.sensitivity(18.02e9, 18.00e9, 0.02) == pytest.approx(-1e9)
    with pytest.raises(PnoiseError):
        pnoise.sensitivity(1.0, 2.0, 0)


# zero crossings (OTA balance points)

def test_zero_crossing_known_answer_both_slopes():
    x = np.linspace(-0.1, 0.1, 21)
    assert pnoise.zero_crossing(x, 0.26e-3 * (0.0045 - x)) == pytest.approx(0.0045, abs=1e-9)
    assert pnoise.zero_crossing(x, 0.26e-3 * (x + 0.0045)) == pytest.approx(-0.0045, abs=1e-9)


def test_zero_crossing_missing_fails():
    x = np.linspace(0, 1, 5)
    with pytest.raises(PnoiseError):
        pnoise.zero_crossing(x, x + 1)
    with pytest.raises(PnoiseError):
        pnoise.zero_crossing([], [])
    with pytest.raises(PnoiseError):
        pnoise.zero_crossing(x, [1, float("nan"), -1, -1, -1])


# tank capacitance, noise factor

def test_capacitance_from_parallel_tank():
    # R, L, C in parallel: half the susceptance slope is C, not 2C
    capacitance, inductance, resistance = 900e-15, 1 / ((2 * math.pi * 18e9) ** 2 * 900e-15), 65.0
    freq = np.linspace(17.5e9, 18.5e9, 61)
    omega = 2 * math.pi * freq
    admittance = 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))
    # a resonator's susceptance slope is 2C at resonance
    assert pnoise.capacitance_from_admittance(freq, admittance, 18e9) == pytest.approx(capacitance, rel=1e-3)


def test_capacitance_rejects_falling_susceptance_and_short_sweeps():
    freq = np.linspace(17.5e9, 18.5e9, 61)
    with pytest.raises(PnoiseError):
        pnoise.capacitance_from_admittance(freq, -1j * freq * 1e-21, 18e9)
    with pytest.raises(PnoiseError):
        pnoise.capacitance_from_admittance(freq, 1j * freq * 1e-21, 19e9)


def test_noise_factor_of_the_tank_alone_is_one():
    temp_k, resistance = 300.0, 65.0
    density = math.sqrt(4 * pnoise.BOLTZMANN * temp_k / resistance)
    assert pnoise.noise_factor(density, resistance, temp_k) == pytest.approx(1.0)
    # twice the current density is four times the noise power
    assert pnoise.noise_factor(2 * density, resistance, temp_k) == pytest.approx(4.0)
    with pytest.raises(PnoiseError):
        pnoise.noise_factor(0.0, resistance, temp_k)


# log and figure parsing

def test_parse_figures_reads_ngspice_echoes():
    with open(os.path.join(CASES, "pnoise_noise.txt")) as handle:
        text = handle.read()
    figures = pnoise.parse_figures(text, ("noise_tank", "noise_vb12", "op_sc"))
    assert figures["noise_tank"] == pytest.approx(5.14593e-11)
    assert figures["noise_vb12"] == pytest.approx(6.6117e-08)
    assert figures["op_sc"] == pytest.approx(2.03869)


def test_parse_figures_missing_or_garbled_fails():
    with pytest.raises(PnoiseError):
        pnoise.parse_figures("noise_tank = 1e-11\n", ("noise_tank", "noise_sc"))
    with pytest.raises(PnoiseError):
        pnoise.parse_figures("noise_tank = 1e-11x\n", ("noise_tank",))
    with pytest.raises(PnoiseError):
        pnoise.parse_figures("noise_tank = nan\n", ("noise_tank",))
    with pytest.raises(PnoiseError):
        # ngspice prints an empty value when a vector is missing
        pnoise.parse_figures("noise_tank = \n", ("noise_tank",))


def test_check_log_passes_a_clean_run():
    pnoise.check_log(os.path.join(CASES, "pnoise_noise.txt"))


def test_check_log_catches_failed_operating_point_and_errors(tmp_path):
    for failure in ("Note: Transient op started\n", "doAnalyses: TRAN:  Timestep too small; time = 2e-09\n",
                    "Error: &onoise_spectrum[0]: no such variable.\n", "noise simulation(s) aborted\n"):
        log = tmp_path / "run.log"
        log.write_text("Circuit: pnoise noise\nNote: Starting dynamic gmin stepping\n" + failure)
        with pytest.raises(Exception):
            pnoise.check_log(str(log))
    with pytest.raises(Exception):
        pnoise.check_log(str(tmp_path / "absent.log"))


def test_check_log_ignores_device_warnings(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("OSDI(debug) n.x1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
                   "Note: Dynamic gmin stepping completed\nnoise_tank = 1e-11\n")
    pnoise.check_log(str(log))
