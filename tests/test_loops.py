import numpy as np
import pytest

from vco import extract

PLAN = {
    "tail": (8e6, 16e6, 24e6, 40e6),
    "cm": (32e6, 56e6, 96e6, 160e6),
    "tones_from": 17e-9,
    "window": (77e-9, 202e-9),
}
CARRIER_HZ = 22.5e9
AMPLITUDE = 2e-3


def first_order_delay(tones, gain, pole_hz, delay):
    tones = np.asarray(tones, dtype=float)
    return gain / (1 + 1j * tones / pole_hz) * np.exp(-2j * np.pi * tones * delay)


TAIL_LOOP = {"gain": 20.0, "pole_hz": 0.6e6, "delay": 5e-9}
CM_LOOP = {"gain": 8.0, "pole_hz": 8e6, "delay": 1.5e-9}


def time_points(seed, stop, start=0.0):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1.5e-12, 2.5e-12, int((stop - start) / 1.9e-12))
    time = start + np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def injected_response(time, tones, gains):
    """Forward and returned nodes of a loop broken by a series source of sine tones, settled."""
    forward = np.zeros_like(time)
    returned = np.zeros_like(time)
    since = np.clip(time - PLAN["tones_from"], 0, None)
    for tone_hz, gain in zip(tones, gains):
        tone = -1j * AMPLITUDE * np.exp(2j * np.pi * tone_hz * since) * (since > 0)
        forward += np.real(tone / (1 + gain))
        returned += np.real(-gain * tone / (1 + gain))
    return forward, returned


def records(tail_tones=PLAN["tail"], cm_tones=PLAN["cm"], seed=3):
    """Injected and reference runs with a common drift, common noise before the tones, and a carrier
    ripple at the carrier's second harmonic whose phase the tones modulate in the injected run."""
    stop = PLAN["window"][1] + 0.3e-9
    before = time_points(seed, PLAN["tones_from"])
    runs = []
    for label, after_seed in (("inj", seed + 1), ("ref", seed + 2)):
        time = np.concatenate([before, time_points(after_seed, stop, before[-1])[1:]])
        noise = 1e-3 * np.sin(2 * np.pi * 3.1e9 * time) * np.exp(-time / 20e-9)
        phase = 2 * np.pi * CARRIER_HZ * time
        if label == "inj":
            phase = phase + 0.4 * np.sin(2 * np.pi * tail_tones[0] * np.clip(time - PLAN["tones_from"], 0, None))
        ripple = 25e-3 * np.cos(2 * phase + 0.3)
        drift = 0.4e6 * time
        record = {
            "time": time,
            "v(xvco.tankp)": 1.8 + 0.3 * np.cos(phase) + noise,
            "v(xvco.tankn)": 1.8 - 0.3 * np.cos(phase) - noise,
            "v(xvco.tail)": 0.75 + drift + ripple,
            "v(xvco.tailsense)": 0.75 + drift + ripple,
            "v(xvco.pc)": 1.9 - drift + 0.5 * ripple,
            "v(xvco.pcsense)": 1.9 - drift + 0.5 * ripple,
        }
        if label == "inj":
            tail = first_order_delay(tail_tones, **TAIL_LOOP)
            cm = first_order_delay(cm_tones, **CM_LOOP)
            forward, returned = injected_response(time, tail_tones, tail)
            record["v(xvco.tailsense)"] = record["v(xvco.tailsense)"] + forward
            record["v(xvco.tail)"] = record["v(xvco.tail)"] + returned
            forward, returned = injected_response(time, cm_tones, cm)
            record["v(xvco.pcsense)"] = record["v(xvco.pcsense)"] + forward
            record["v(xvco.pc)"] = record["v(xvco.pc)"] + returned
        runs.append(record)
    return runs


def true_margin(loop):
    """Crossover and margin of the analytic loop, by bisection on a fine log grid."""
    tones = np.logspace(5, 9, 40001)
    gains = first_order_delay(tones, **loop)
    index = np.nonzero(np.abs(gains) < 1)[0][0]
    return tones[index], 180 + np.degrees(np.unwrap(np.angle(gains))[index])


@pytest.fixture(scope="module")
def both_loops():
    print("loops: reading the synthetic runs")
    injected, reference = records()
    return extract.loop_gains(injected, reference, PLAN)


@pytest.mark.parametrize("loop, model", [("tail", TAIL_LOOP), ("cm", CM_LOOP)])
def test_tones_read_back(both_loops, loop, model):
    print(f"loops: {loop} loop, first order plus delay, drift and carrier ripple")
    gains = both_loops[loop]
    expected = first_order_delay(PLAN[loop], **model)
    for tone_hz, gain, truth in zip(PLAN[loop], gains, expected):
        print(f"loops: {tone_hz / 1e6:g} MHz |T| {abs(gain):.4g} against {abs(truth):.4g}, "
              f"{np.degrees(np.angle(gain)):.2f} against {np.degrees(np.angle(truth)):.2f} deg")
        assert abs(gain) == pytest.approx(abs(truth), rel=0.02)
        assert np.degrees(np.angle(gain / truth)) == pytest.approx(0, abs=1.0)

    unity, margin = extract.phase_margin(PLAN[loop], gains)
    ideal_unity, ideal_margin = extract.phase_margin(PLAN[loop], expected)
    true_unity, true_pm = true_margin(model)
    print(f"loops: crossover {unity / 1e6:.3g} MHz, margin {margin:.1f} deg "
          f"(true {true_unity / 1e6:.3g} MHz, {true_pm:.1f} deg)")
    assert unity == pytest.approx(ideal_unity, rel=0.02)
    assert margin == pytest.approx(ideal_margin, abs=1.0)
    assert unity == pytest.approx(true_unity, rel=0.15)
    assert margin == pytest.approx(true_pm, abs=5.0)


@pytest.mark.parametrize("tones", [(24e6, 32e6, 48e6, 64e6), (1e6, 2e6, 3e6, 4e6)])
def test_tones_that_miss_the_crossover_fail(tones):
    print(f"loops: tones {[tone / 1e6 for tone in tones]} MHz around a 12 MHz crossover")
    gains = first_order_delay(tones, **TAIL_LOOP)
    with pytest.raises(extract.RawError):
        extract.phase_margin(tones, gains)


def test_unequal_start_fails():
    print("loops: reference with other noise before the tones")
    injected, reference = records()
    reference["v(xvco.tankp)"] = reference["v(xvco.tankp)"] + 1e-4 * np.sin(2 * np.pi * 7e9 * reference["time"])
    with pytest.raises(extract.RawError):
        extract.check_same_start(injected, reference, extract.LOOP_NODES, PLAN["tones_from"])
    assert extract.check_same_start(injected, injected, extract.LOOP_NODES, PLAN["tones_from"]) == 0


def test_plan_checks():
    print("loops: window, lead and distinct tones")
    extract.check_plan(PLAN)
    with pytest.raises(extract.RawError):
        extract.check_plan(dict(PLAN, window=(72e-9, 197e-9)))
    with pytest.raises(extract.RawError):
        extract.check_plan(dict(PLAN, window=(77e-9, 157e-9)))
    with pytest.raises(extract.RawError):
        extract.check_plan(dict(PLAN, cm=(16e6, 56e6, 96e6, 160e6)))


def write_raw(path, record):
    names = list(record)
    header = ["Title: synthetic", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(record['time'])}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    body = np.column_stack([record[name] for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + body)


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    print("loops: whole extractor on written raw files and log")
    injected, reference = records()
    write_raw(tmp_path / "loops_inj.raw", injected)
    write_raw(tmp_path / "loops_ref.raw", reference)
    (tmp_path / "run.log").write_text(
        "loops_plan tail_tones_hz 8E+06 1.6E+07 2.4E+07 4E+07\n"
        "loops_plan cm_tones_hz 3.2E+07 5.6E+07 9.6E+07 1.6E+08\n"
        "loops_plan amplitude_v 0.002\n"
        "loops_plan tones_from_s 1.7E-08\n"
        "loops_plan window_s 7.7E-08 2.02E-07\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert extract.main(["loops"]) == 0
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    assert set(figures) == {"pm_tail_deg", "ugf_tail_mhz", "pm_cm_deg", "ugf_cm_mhz"}
    assert "tail loop at 8 MHz" in output.err

    (tmp_path / "loops_ref.raw").unlink()
    assert extract.main(["loops"]) != 0
