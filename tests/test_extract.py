import json
import pathlib

import numpy as np
import pytest

from vco import extract

CASES = json.loads((pathlib.Path(__file__).parent / "cases" / "extract_cases.json").read_text())


def write_raw(path, vectors, truncate=0):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        header.append(f"\t{index}\t{name}\t{kind}")
    header.append("Binary:")
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    if truncate:
        body = body[:-truncate]
    path.write_bytes(("\n".join(header) + "\n").encode() + body)
    return path


def tank_record(tmp_path, invert=False, sideband=None, name="tune.raw", case=None):
    case = case or CASES["sine"]
    time = np.arange(0, case["duration_s"], case["step_s"])
    phase = 2 * np.pi * case["frequency_hz"] * time
    half = case["amplitude_v"] / 2
    out_half = case["out_amplitude_v"] / 2
    sign = -1 if invert else 1
    wave = np.sin(phase)
    out = np.sin(phase)
    if sideband is not None:
        level = 10 ** (sideband["level_dbc"] / 20)
        out = out + level * np.sin(2 * np.pi * (case["frequency_hz"] + sideband["offset_hz"]) * time)
    vectors = {
        "time": time,
        "v(xvco.tankp)": case["common_v"] + sign * half * wave,
        "v(xvco.tankn)": case["common_v"] - sign * half * wave,
        "v(outp)": 1.0 + sign * out_half * out,
        "v(outn)": 1.0 - sign * out_half * out,
    }
    return write_raw(tmp_path / name, vectors)


def test_sine_frequency_and_amplitude(tmp_path):
    print("extract: synthetic 20 GHz sine")
    case = CASES["sine"]
    figures = extract.tune_figures(tank_record(tmp_path), settle=2e-9)
    assert figures["fosc_ghz"] == pytest.approx(case["frequency_hz"] / 1e9, rel=1e-3)
    assert figures["amp_diff_v"] == pytest.approx(case["amplitude_v"], rel=0.01)
    assert figures["out_amp_v"] == pytest.approx(case["out_amplitude_v"], rel=0.01)


def test_window_from_the_end_of_the_record(tmp_path):
    print("extract: window taken from the end of the record")
    path = tank_record(tmp_path)
    end = extract.vector(extract.transient(path), "time")[-1]
    from_end = extract.tune_figures(path, last=end - 2e-9)
    from_start = extract.tune_figures(path, settle=2e-9)
    assert from_end["amp_diff_v"] == pytest.approx(from_start["amp_diff_v"], rel=1e-6)
    with pytest.raises(extract.RawError):
        extract.tune_figures(path, last=2 * end)


def test_inverted_polarity_reads_the_same(tmp_path):
    print("extract: inverted polarity")
    straight = extract.tune_figures(tank_record(tmp_path), settle=2e-9)
    inverted = extract.tune_figures(tank_record(tmp_path, invert=True, name="inv.raw"), settle=2e-9)
    assert inverted["fosc_ghz"] == pytest.approx(straight["fosc_ghz"], rel=1e-3)
    assert inverted["amp_diff_v"] == pytest.approx(straight["amp_diff_v"], rel=0.01)


def test_truncated_raw_fails(tmp_path):
    print("extract: truncated raw file")
    good = tank_record(tmp_path)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(good.read_bytes()[:-1000])
    with pytest.raises(extract.RawError):
        extract.tune_figures(cut, settle=2e-9)


def test_garbled_header_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(64))
    with pytest.raises(extract.RawError):
        extract.read_raw(bad)


def test_missing_vector_fails(tmp_path):
    time = np.linspace(0, 1e-9, 100)
    path = write_raw(tmp_path / "few.raw", {"time": time, "v(outp)": np.sin(time)})
    with pytest.raises(extract.RawError):
        extract.tune_figures(path, settle=0)


def test_spur_level(tmp_path):
    print("extract: sideband 40 dB down")
    sideband = CASES["sideband"]
    figures = extract.tune_figures(tank_record(tmp_path, sideband=sideband), settle=2e-9)
    assert figures["spur_dbc"] == pytest.approx(sideband["level_dbc"], abs=1.5)


def test_clean_sine_has_no_spur(tmp_path):
    figures = extract.tune_figures(tank_record(tmp_path), settle=2e-9)
    assert figures["spur_dbc"] < -80


def test_coarse_grid_has_no_spur(tmp_path):
    print("extract: clean sine on the tune bench's 2 ps grid")
    path = tank_record(tmp_path, name="coarse.raw", case=CASES["coarse_sine"])
    figures = extract.tune_figures(path, settle=2e-9)
    assert figures["spur_dbc"] < -70


def test_loop_gain_and_margin():
    print("extract: single-pole loop with extra delay")
    case = CASES["loop"]
    tones = (8e6, 16e6, 24e6, 40e6)
    time = np.arange(0, 1 / tones[0], 50e-12)
    forward = np.zeros_like(time)
    returned = np.zeros_like(time)
    for index, tone_hz in enumerate(tones):
        gain = case["unity_hz"] / (1j * tone_hz) * np.exp(-1j * np.radians(case["extra_phase_deg"]) * tone_hz / case["unity_hz"])
        phase = 0.7 * index
        forward += 1e-3 * np.cos(2 * np.pi * tone_hz * time + phase)
        response = -gain * 1e-3 * np.exp(1j * (2 * np.pi * tone_hz * time + phase))
        returned += np.real(response)
    gains = extract.loop_gain(time, forward, returned, tones)
    unity, margin = extract.phase_margin(tones, gains)
    assert unity == pytest.approx(case["unity_hz"], rel=0.05)
    assert margin == pytest.approx(90 - case["extra_phase_deg"], abs=3)


def test_rising_loop_gain_fails():
    tones = (8e6, 16e6, 24e6, 40e6)
    with pytest.raises(extract.RawError, match="below the tones"):
        extract.phase_margin(tones, [0.5, 1.0, 2.0, 4.0])


def test_settle_time():
    print("extract: start-up envelope")
    case = CASES["startup"]
    step = 1e-12
    time = np.arange(0, 60e-9, step)
    grow = np.clip((time - case["enable_s"]) / case["tau_s"], 0, None)
    envelope = case["final_v"] * (1 - np.exp(-grow))
    signal = envelope * np.sin(2 * np.pi * 20e9 * time)
    expected = case["tau_s"] * np.log(10)
    mask = time >= case["enable_s"]
    measured = extract.settle_time(time[mask], signal[mask], case["enable_s"], case["final_v"])
    assert measured == pytest.approx(expected, abs=0.2e-9)


def test_settle_time_fails_when_never_reached():
    time = np.arange(0, 10e-9, 1e-12)
    signal = 0.1 * np.sin(2 * np.pi * 20e9 * time)
    with pytest.raises(extract.RawError):
        extract.settle_time(time, signal, 0, final=0.7)


def test_settle_change_of_a_growing_envelope():
    print("extract: envelope rising 4% over the window")
    time = np.arange(0, 20e-9, 0.5e-12)
    envelope = 0.7 * (1 + 0.04 * time / time[-1])
    signal = envelope * np.sin(2 * np.pi * 20e9 * time)
    # half-window means differ by half the total rise
    assert extract.settle_change(time, signal) == pytest.approx(2.0, abs=0.2)


def test_settle_change_of_a_steady_sine_is_small(tmp_path):
    figures = extract.tune_figures(tank_record(tmp_path), settle=2e-9)
    assert figures["amp_settle_pct"] < 0.1


def test_operating_point_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    extract.check_operating_point(log)


@pytest.mark.parametrize("line", ["Transient op started", "tran simulation(s) aborted"])
def test_operating_point_fallback_fails(tmp_path, line):
    print(f"extract: run log with '{line}'")
    log = tmp_path / "run.log"
    log.write_text(f"Note: Starting dynamic gmin stepping\n{line}\n")
    with pytest.raises(extract.RawError):
        extract.check_operating_point(log)


def test_operating_point_missing_log_fails(tmp_path):
    with pytest.raises(extract.RawError):
        extract.check_operating_point(tmp_path / "run.log")
