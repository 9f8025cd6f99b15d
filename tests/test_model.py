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
    # C = 600 − 100 · VTUNE − 10 fF per 0.6 V of swing − 12 fF per 6 GHz, G = 7 mS + 1 mS per GHz
    table = model.TuneTable(CASES / "model_tune_good.csv")
    capacitance, conductance = table.at(1, 0.5, 0.9, 20e9)
    assert capacitance == pytest.approx(539e-15)
    assert conductance == pytest.approx(10e-3)
    assert table.at(1, 1.0, 0.6, 17e9)[0] == pytest.approx(500e-15)
    # a quarter of the span beyond the table at most
    assert table.at(1, 1.0, 0.6, 24e9)[0] == pytest.approx(486e-15)
    with pytest.raises(model.TableError):
        table.at(1, 1.0, 0.6, 25e9)
    with pytest.raises(model.TableError):
        table.at(1, 2.5, 0.9, 20e9)
    with pytest.raises(model.TableError):
        table.at(0, 1.0, 0.9, 20e9)


@pytest.mark.parametrize("name", ["model_tune_missing.csv", "model_tune_garbled.csv", "model_tune_repeated.csv",
                                  "model_tune_nan.csv", "model_tune_short.csv", "model_tune_gap.csv",
                                  "model_core_good.csv"])
def test_bad_tune_tables_fail(name):
    with pytest.raises(model.TableError):
        model.TuneTable(CASES / name)


def test_core_table_interpolates_and_fails():
    # C_p = 250 + 2 fF/GHz + 10 fF per 0.4 V of swing + 20 fF per 0.3 of ratio, G_p = −15 mS + 5 mS per 0.4 V
    table = model.CoreTable(CASES / "model_core_good.csv")
    port = table.at(20e9, 0.8, 2.05)
    assert port["cp"] == pytest.approx(271e-15)
    assert port["gp"] == pytest.approx(-12.5e-3)
    assert port["cs"] == pytest.approx(11.5e-15)
    assert port["gs"] == pytest.approx(0.05e-3)
    # the order of the axes matters: swing and ratio swapped read another point
    assert table.at(20e9, 0.6, 2.2)["cp"] == pytest.approx(276e-15)
    assert table.at(20e9, 1.0, 1.9)["cp"] == pytest.approx(266e-15)
    with pytest.raises(model.TableError):
        table.at(30e9, 0.8, 2.05)
    with pytest.raises(model.TableError):
        model.CoreTable(CASES / "model_tune_good.csv")
    with pytest.raises(model.TableError):
        model.CoreTable(CASES / "model_core_gap.csv")
    with pytest.raises(model.TableError):
        model.CoreTable(CASES / "model_core_missing.csv")


def test_solve_point_moves_the_right_way():
    tune = model.TuneTable(CASES / "model_tune_good.csv")
    core = model.CoreTable(CASES / "model_core_good.csv")
    low = model.solve_point(tune, core, 1, 0.8, 0.8, 27)
    high = model.solve_point(tune, core, 1, 1.8, 0.8, 27)
    # less varactor capacitance at higher VTUNE raises the frequency
    assert high["frequency_hz"] > low["frequency_hz"]
    assert 15e9 < low["frequency_hz"] < 25e9
    assert low["r_tank_ohm"] > 0
    assert low["i_tail_a"] == pytest.approx(0.8 / (2 * low["r_tank_ohm"]))
    # the secondary swings near k · √(L_s / L_p) = 2 times the primary
    assert 1.8 < low["ratio"] < 2.3
    # the network at the tables' values holds the same frequency
    capacitance = model.winding_capacitance(low["core"]["cp"], low["core"]["cs"], low["third_f"])
    third_g = tune.at(1, 0.8, low["third_swing_v"], low["frequency_hz"])[1]
    found = model.oscillation(model.coil_inductance(), model.coil_resistance(27), capacitance,
                              np.diag([0.0, low["core"]["gs"], third_g]))
    assert found["frequency_hz"] == pytest.approx(low["frequency_hz"], rel=1e-5)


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
    # ending earlier reads the same sine
    assert abs(model_bench.fundamental(time, signal, 20e9, 4, 0.5e-9)) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.fundamental(time, signal, 20e9, 40)


def tune_run(capacitance, resistance, swing, frequency=18e9, swing_set=None):
    time = np.arange(0, 300e-12, 0.25e-12)
    differential = swing * np.sin(2 * np.pi * frequency * time)
    into_tp = capacitance * np.gradient(differential, time) + differential / resistance
    return {"time": time, "v(tp)": differential / 2, "v(tn)": -differential / 2,
            "i(vp1)": -into_tp, "i(vn1)": into_tp, "v(vtune)": np.full_like(time, 1.21),
            "v(band)": np.full_like(time, 1.2), "drive_hz": np.full_like(time, frequency),
            "swing_v": np.full_like(time, swing if swing_set is None else swing_set), "vtune_v": np.full_like(time, 1.2)}


def test_tune_rows_read_a_known_capacitor(tmp_path):
    # 500 fF and 2 kohm across the winding ends: C = 500 fF, G = 0.5 mS, at the VTUNE held
    rows = model_bench.tune_rows(write_raw(tmp_path / "cv.raw", [tune_run(500e-15, 2000.0, 0.8)]))
    band, frequency_ghz, swing_v, vtune, c_ff, g_ms = rows[0]
    assert (band, frequency_ghz, swing_v) == (1, 18.0, 0.8)
    assert vtune == pytest.approx(1.21)
    assert c_ff == pytest.approx(500, rel=2e-3)
    assert g_ms == pytest.approx(0.5, rel=2e-3)
    # a drive that does not match its setting fails
    with pytest.raises(model_bench.BenchError):
        model_bench.tune_rows(write_raw(tmp_path / "off.raw", [tune_run(500e-15, 2000.0, 0.8, swing_set=1.0)]))


def core_run(cp, gp, cs, gs, swing, ratio, frequency=20e9, drift=0.0, itail=6e-3):
    time = np.arange(0, 1.2e-9, 0.25e-12)
    omega = 2 * np.pi * frequency
    primary = swing * np.sin(omega * time)
    secondary = ratio * primary
    # a capacitance that grows along the record, for the settling check
    grown = cp * (1 + drift * time / time[-1])
    into_primary = grown * omega * swing * np.cos(omega * time) + gp * primary
    into_secondary = cs * np.gradient(secondary, time) + gs * secondary
    return {"time": time, "v(tankp)": 1.5 + primary / 2, "v(tankn)": 1.5 - primary / 2,
            "v(secp)": 2.0 + secondary / 2, "v(secn)": 2.0 - secondary / 2,
            "i(vp1)": -into_primary, "i(vn1)": into_primary, "i(vsp1)": -into_secondary, "i(vsn1)": into_secondary,
            "drive_hz": np.full_like(time, frequency), "swing_v": np.full_like(time, swing),
            "ratio": np.full_like(time, ratio), "itail_a": np.full_like(time, itail),
            "itail_set": np.full_like(time, 6e-3)}


def test_core_rows_read_known_ports(tmp_path):
    plots = [core_run(260e-15, -13e-3, 12e-15, 0.1e-3, 0.8, 2.0), core_run(240e-15, -11e-3, 14e-15, 0.2e-3, 0.9, 2.2)]
    rows = model_bench.core_rows(write_raw(tmp_path / "core.raw", plots))
    for row, (cp, gp, cs, gs, swing, ratio) in zip(rows, ((260, -13, 12, 0.1, 0.8, 2.0), (240, -11, 14, 0.2, 0.9, 2.2))):
        assert row[:3] == (20.0, swing, ratio)
        assert row[3] == pytest.approx(cp, rel=2e-3)
        assert row[4] == pytest.approx(gp, rel=2e-3)
        assert row[5] == pytest.approx(cs, rel=2e-3)
        assert row[6] == pytest.approx(gs, rel=2e-2)
    # a capacitance still moving 5% over the record, a wrong ratio, a tail current off its setting
    for name, run in (("moving", core_run(260e-15, -13e-3, 12e-15, 0.1e-3, 0.8, 2.0, drift=0.05)),
                      ("ratio", dict(core_run(260e-15, -13e-3, 12e-15, 0.1e-3, 0.8, 2.0), ratio=np.full(4800, 2.2))),
                      ("tail", core_run(260e-15, -13e-3, 12e-15, 0.1e-3, 0.8, 2.0, itail=5e-3))):
        with pytest.raises(model_bench.BenchError):
            model_bench.core_rows(write_raw(tmp_path / f"{name}.raw", [run]))


def whole_vco(time, frequency=18e9, amplitude=0.8):
    omega = 2 * np.pi * frequency * time
    # primary with a 10% third harmonic at 30 degrees, 0.1 V of common-mode ripple at 60 degrees
    tank = amplitude * np.sin(omega) + 0.1 * amplitude * np.sin(3 * omega + np.radians(30))
    common = 1.5 + 0.1 * np.sin(2 * omega + np.radians(60))
    secondary = 2.1 * amplitude * np.sin(omega)
    third = 1.03 * amplitude * np.sin(omega - 0.08)
    constant = np.ones_like(time)
    return {"time": time, "v(xvco.tankp)": common + tank / 2, "v(xvco.tankn)": common - tank / 2,
            "v(xvco.secp)": 2.0 + secondary / 2, "v(xvco.secn)": 2.0 - secondary / 2,
            "v(xvco.tp)": 2.2 + third / 2, "v(xvco.tn)": 2.2 - third / 2,
            "v(xvco.pc)": 1.5 * constant, "v(xvco.sc)": 2.0 * constant, "v(xvco.vb12)": 1.3 * constant,
            "v(xvco.tail)": 0.6 * constant, "v(xvco.mirror)": 2.4 * constant, "v(vtune)": 1.204 * constant,
            "itail_a": 6.5e-3 * constant}


def test_transient_state_reads_a_known_oscillation(tmp_path):
    time = np.arange(0, 10.5e-9, 1e-12)
    state = model_bench.transient_state(write_raw(tmp_path / "steady.raw", [whole_vco(time)]))
    assert state["frequency_hz"] == pytest.approx(18e9, rel=1e-5)
    assert state["drift_pct"] < 0.01
    assert state["amplitude_v"] == pytest.approx(0.8, rel=3e-3)   # linear interpolation of 1 ps samples
    assert state["ratio"] == pytest.approx(2.1, rel=1e-3)
    assert state["primary_3"] == pytest.approx(0.1, rel=1e-2)
    assert state["primary_3_deg"] == pytest.approx(30, abs=0.5)
    assert state["primary_cm_2"] == pytest.approx(0.1 / 0.8, rel=1e-2)
    assert state["primary_cm_2_deg"] == pytest.approx(60, abs=0.5)
    assert state["secondary_cm_2"] < 1e-3
    assert state["third_1_deg"] == pytest.approx(-np.degrees(0.08) % 360, abs=0.5)
    assert state["itail_a"] == pytest.approx(6.5e-3)
    assert state["vtune_v"] == pytest.approx(1.204)


def test_transient_state_fails_on_a_moving_or_short_record(tmp_path):
    time = np.arange(0, 10.5e-9, 1e-12)
    # a 1% chirp across the window shows as drift above the bench's limit
    chirped = whole_vco(time + 0.01 * time ** 2 / 10e-9)
    chirped["time"] = time
    state = model_bench.transient_state(write_raw(tmp_path / "moving.raw", [chirped]))
    assert state["drift_pct"] > model_bench.SETTLED_PCT
    # a record that stops before the window's end fails
    short = {name: values[time < 8e-9] for name, values in whole_vco(time).items()}
    with pytest.raises(model_bench.BenchError):
        model_bench.transient_state(write_raw(tmp_path / "short.raw", [short]))
    # a missing node fails
    partial = whole_vco(time)
    del partial["itail_a"]
    with pytest.raises(Exception):
        model_bench.transient_state(write_raw(tmp_path / "partial.raw", [partial]))


def test_operating_bias_line():
    bias = model_bench.operating_bias("x\nbias: vb12 1.338 pc 1.502 tail 0.470 mirror 2.486\n")
    assert bias == {"vb12": 1.338, "pc": 1.502, "tail": 0.470, "mirror": 2.486}
    for text in ("no bias here", "bias: vb12 nan pc 1.5 tail 0.4 mirror 2.4", "bias: vb12 1,3 pc 1.5 tail 0.4 mirror 2.4"):
        with pytest.raises(model_bench.BenchError):
            model_bench.operating_bias(text)
