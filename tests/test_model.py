"""Known answers for the VCO model and the model bench's readers."""

import math
import pathlib

import numpy as np
import pytest

from vco import model, model_bench

CASES = pathlib.Path(__file__).parent / "cases"


# Network frequency

def test_lumped_lc_frequency():
    inductance, capacitance = 1e-9, 1e-12
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))   # 5.0329 GHz
    found = model.lossless_frequency(np.array([[inductance]]), np.array([[capacitance]]))
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(5.0329e9, rel=1e-4)


def test_lumped_lc_with_series_resistance():
    # Y = 1/(R + jωL) + jωC is real at ω² = 1/(LC) − R²/L², where R_T = (R² + ω²L²)/R
    inductance, capacitance, resistance = 1e-9, 1e-12, 5.0
    omega = math.sqrt(1 / (inductance * capacitance) - (resistance / inductance) ** 2)
    found = model.oscillation(np.array([[inductance]]), np.array([resistance]), np.array([[capacitance]]))
    assert found["frequency_hz"] == pytest.approx(omega / (2 * math.pi), rel=1e-7)
    assert found["r_tank_ohm"] == pytest.approx((resistance ** 2 + (omega * inductance) ** 2) / resistance, rel=1e-6)


def test_two_winding_frequency_by_hand():
    # det(I − ω² L C) = 0 with C diagonal: x²(1 − k²)L1 L2 C1 C2 − x(L1 C1 + L2 C2) + 1 = 0, x = ω²
    # L1 C1 = 3e-23, L2 C2 = 1.25e-23, a = 0.36 · 6.25e-20 · 6e-27 = 1.35e-46
    # x = (4.25e-23 − √(1.80625e-45 − 5.4e-46)) / 2.7e-46 = 2.5613e22, f = 25.471 GHz
    l1, l2, k, c1, c2 = 100e-12, 625e-12, 0.8, 300e-15, 20e-15
    mutual = k * math.sqrt(l1 * l2)
    inductance = np.array([[l1, mutual], [mutual, l2]])
    capacitance = np.diag([c1, c2])
    assert model.lossless_frequency(inductance, capacitance) == pytest.approx(25.4714e9, rel=1e-4)
    # the lowest mode has the secondary in phase with the primary for a positive k
    found = model.oscillation(inductance, np.array([0.01, 0.01]), capacitance)
    assert found["mode"][1].real > 0
    assert found["frequency_hz"] == pytest.approx(25.4714e9, rel=1e-3)


def test_coil_halves_reduce_to_end_to_end():
    # six halves, each L/(2(1 + k_half)); the sum over the halves of each pair of windings is L_ij
    half = np.array(model.COIL_INDUCTANCE_H) / (2 * (1 + model.COIL_HALF_COUPLING))
    halves = np.repeat(half, 2)
    coupling = np.zeros((6, 6))
    for first in range(6):
        for second in range(6):
            winding = model.COIL_COUPLING[first // 2][second // 2]
            same_side = first % 2 == second % 2
            coupling[first, second] = winding * (1 if same_side else model.COIL_HALF_COUPLING)
    matrix = coupling * np.sqrt(np.outer(halves, halves))
    reduced = np.array([[matrix[2 * i:2 * i + 2, 2 * j:2 * j + 2].sum() for j in range(3)] for i in range(3)])
    assert np.allclose(reduced, model.coil_inductance(), rtol=1e-12)
    assert model.coil_inductance()[0, 1] == pytest.approx(0.8 * math.sqrt(100e-12 * 625e-12))


def test_coil_resistance_and_temperature():
    # 2π · 20 GHz · 100 pH / 15 = 0.8378 ohm at 27 C, 19% more at 127 C
    assert model.coil_resistance(27)[0] == pytest.approx(0.83776, rel=1e-4)
    assert model.coil_resistance(127)[0] == pytest.approx(0.83776 * 1.19, rel=1e-4)
    assert model.coil_resistance(27)[1] == pytest.approx(6.25 * 0.83776, rel=1e-4)


# Amplitude and phase noise

def test_amplitude_both_ways():
    assert model.amplitude(4e-3, 80.0) == pytest.approx(0.64)
    assert model.tail_current(0.64, 80.0) == pytest.approx(4e-3)


def test_leeson_from_its_terms():
    f0, offset, q_loaded, noise_factor, amplitude, r_tank, temp = 20e9, 10e6, 10.0, 10.0, 0.71, 80.0, 300.0
    power = amplitude ** 2 / (2 * r_tank)                      # 3.1506 mW
    floor = 2 * noise_factor * model.BOLTZMANN * temp / power   # 2.6293e-17 per Hz
    spread = 1 + (f0 / (2 * q_loaded * offset)) ** 2            # 10001
    expected = 10 * math.log10(floor * spread)
    found = model.leeson_dbc(f0, offset, q_loaded, noise_factor, amplitude, r_tank, temp)
    assert found == pytest.approx(expected, abs=1e-9)
    assert found == pytest.approx(-125.80, abs=0.01)
    # a flicker corner at the offset doubles the noise
    assert model.leeson_dbc(f0, offset, q_loaded, noise_factor, amplitude, r_tank, temp, offset) == pytest.approx(found + 3.0103, abs=1e-3)


def test_leeson_rejects_nonsense():
    with pytest.raises(model.ModelError):
        model.leeson_dbc(20e9, 10e6, 10.0, 10.0, 0.0, 80.0, 300.0)
    with pytest.raises(model.ModelError):
        model.leeson_dbc(20e9, 10e6, -10.0, 10.0, 0.7, 80.0, 300.0)


def test_fm_term_by_hand():
    # (1e9 Hz/V · 1 nV/rtHz)² / (2 · (10 MHz)²) = 5e-15, -143.01 dBc/Hz
    assert model.fm_term_dbc(1e9, 1e-9, 10e6) == pytest.approx(-143.0103, abs=1e-3)
    assert model.fm_term_dbc(-1e9, 1e-9, 10e6) == pytest.approx(-143.0103, abs=1e-3)
    assert model.fm_term_dbc(2e9, 1e-9, 10e6) == pytest.approx(-143.0103 + 6.0206, abs=1e-3)
    with pytest.raises(model.ModelError):
        model.fm_term_dbc(1e9, 1e-9, 0.0)


def test_power_sum():
    assert model.power_sum_dbc([-120.0, -120.0]) == pytest.approx(-116.9897, abs=1e-3)
    assert model.power_sum_dbc([-100.0, -130.0]) == pytest.approx(-99.99566, abs=1e-4)
    with pytest.raises(model.ModelError):
        model.power_sum_dbc([])
    with pytest.raises(model.ModelError):
        model.power_sum_dbc([-120.0, float("nan")])


def test_worst_over_unequal_corners_in_both_orders():
    forward = {"tt": -110.0, "ss_hot": -105.0, "ff_cold": -112.0}
    backward = dict(reversed(list(forward.items())))
    for figures in (forward, backward):
        assert model.worst(figures, "max") == ("ss_hot", -105.0)
        assert model.worst(figures, "min") == ("ff_cold", -112.0)
    with pytest.raises(model.ModelError):
        model.worst({}, "max")
    with pytest.raises(model.ModelError):
        model.worst(forward, "mean")


# C-V tables

def test_tune_table_interpolates():
    table = model.TuneTable(CASES / "model_tune_good.csv")
    capacitance, conductance = table.at(1, 0.5, 0.6)
    assert capacitance == pytest.approx(550e-15)
    assert conductance == pytest.approx(7.5e-3)
    # halfway in swing between 500 and 480 fF at VTUNE 1 V
    assert table.at(1, 1.0, 0.9)[0] == pytest.approx(490e-15)
    with pytest.raises(model.TableError):
        table.at(1, 2.5, 0.9)
    with pytest.raises(model.TableError):
        table.at(0, 1.0, 0.9)


@pytest.mark.parametrize("name", ["model_tune_missing.csv", "model_tune_garbled.csv", "model_tune_unsorted.csv",
                                  "model_tune_nan.csv", "model_tune_short.csv", "model_core_good.csv"])
def test_bad_tune_tables_fail(name):
    with pytest.raises(model.TableError):
        model.TuneTable(CASES / name)


def test_core_table_interpolates_and_fails():
    table = model.CoreTable(CASES / "model_core_good.csv")
    matrix = table.at(3.5e-3, 20e9)
    assert matrix[0, 0] == pytest.approx(255e-15)
    assert matrix[1, 0] == pytest.approx(-11e-15)
    with pytest.raises(model.TableError):
        table.at(3.5e-3, 30e9)
    with pytest.raises(model.TableError):
        model.CoreTable(CASES / "model_tune_good.csv")
    with pytest.raises(model.TableError):
        model.CoreTable(CASES / "model_core_missing.csv")


def test_solve_point_moves_the_right_way():
    tune = model.TuneTable(CASES / "model_tune_good.csv")
    core = model.CoreTable(CASES / "model_core_good.csv")
    low = model.solve_point(tune, core, 1, 0.2, 0.71, 27)
    high = model.solve_point(tune, core, 1, 1.8, 0.71, 27)
    # less varactor capacitance at higher VTUNE raises the frequency
    assert high["frequency_hz"] > low["frequency_hz"]
    assert 10e9 < low["frequency_hz"] < 30e9
    assert low["r_tank_ohm"] > 0
    assert low["i_tail_a"] == pytest.approx(0.71 / (2 * low["r_tank_ohm"]))


# Bench readers

def write_raw(path, plots):
    """A binary ngspice raw file with one transient plot per dict of vectors."""
    with open(path, "wb") as handle:
        for vectors in plots:
            names = list(vectors)
            points = len(vectors[names[0]])
            header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
                      f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
            header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
            header.append("Binary:")
            handle.write(("\n".join(header) + "\n").encode())
            handle.write(np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes())
    return path


def test_fundamental_of_a_known_sine():
    time = np.arange(0, 1e-9, 0.5e-12)
    signal = 0.3 * np.cos(2 * np.pi * 20e9 * time + 0.4) + 1.0
    value = model_bench.fundamental(time, signal, 20e9, 10)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.fundamental(time, signal, 20e9, 40)


def test_tune_rows_read_a_known_capacitor(tmp_path):
    # 500 fF and 2 kohm across the winding ends: C = 500 fF, G = 0.5 mS
    frequency, capacitance, resistance, swing = 18e9, 500e-15, 2000.0, 0.8
    time = np.arange(0, 300e-12, 0.25e-12)
    differential = swing * np.sin(2 * np.pi * frequency * time)
    into_tp = capacitance * np.gradient(differential, time) + differential / resistance
    vectors = {"time": time, "v(tp)": differential / 2, "v(tn)": -differential / 2,
               "i(vp)": -into_tp, "i(vn)": into_tp, "v(vtune)": np.full_like(time, 1.2),
               "v(band)": np.full_like(time, 1.2), "drive_hz": np.full_like(time, frequency)}
    rows = model_bench.tune_rows(write_raw(tmp_path / "cv.raw", [vectors]))
    band, swing_v, vtune, c_ff, g_ms = rows[0]
    assert (band, swing_v, vtune) == (1, 0.8, 1.2)
    assert c_ff == pytest.approx(500, rel=2e-3)
    assert g_ms == pytest.approx(0.5, rel=2e-3)


def test_transient_frequency_and_its_settling(tmp_path):
    time = np.arange(0, 10.5e-9, 1e-12)
    steady = {"time": time, "v(xvco.tankp)": 0.2 * np.sin(2 * np.pi * 18e9 * time), "v(xvco.tankn)": np.zeros_like(time)}
    frequency, drift, amplitude = model_bench.transient_frequency(write_raw(tmp_path / "steady.raw", [steady]))
    assert frequency == pytest.approx(18e9, rel=1e-5)
    assert drift < 0.01
    assert amplitude == pytest.approx(0.2, rel=1e-2)
    # a 1% chirp across the window shows as drift above the bench's limit
    chirp = 2 * np.pi * 18e9 * (time + 0.01 * time ** 2 / 10e-9)
    moving = {"time": time, "v(xvco.tankp)": 0.2 * np.sin(chirp), "v(xvco.tankn)": np.zeros_like(time)}
    _, drift, _ = model_bench.transient_frequency(write_raw(tmp_path / "moving.raw", [moving]))
    assert drift > model_bench.SETTLED_PCT
    # a record that stops before the window's end fails
    short = {name: values[time < 8e-9] for name, values in steady.items()}
    with pytest.raises(model_bench.BenchError):
        model_bench.transient_frequency(write_raw(tmp_path / "short.raw", [short]))
