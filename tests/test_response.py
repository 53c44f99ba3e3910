import math

import numpy as np
import pytest

import response
import wrdata


def test_formula_at_half_duty():
    # (1 + 1.5)/(4 * 19.95 ns)/(2 pi)
    assert response.formula_fc(0.5) == pytest.approx(4.986e6, rel=1e-3)
    assert response.formula_fc(0.75) / response.formula_fc(0.25) == pytest.approx(3.25 / 1.75)


def square(duty_cycle, stop=500e-9, steps=200001, swing=1.2):
    time = np.linspace(0, stop, steps)
    phase = np.where((time % response.PERIOD) < duty_cycle * response.PERIOD, swing, 0.0)
    return time, phase


@pytest.mark.parametrize("duty_cycle", [0.3, 0.5, 0.72])
def test_phase_duty(duty_cycle):
    time, phase = square(duty_cycle)
    assert response.phase_duty(time, phase, 100e-9, 400e-9) == pytest.approx(duty_cycle, abs=2e-3)


def test_phase_duty_needs_a_switching_phase():
    time = np.linspace(0, 500e-9, 1001)
    with pytest.raises(wrdata.MeasureError, match="does not switch"):
        response.phase_duty(time, np.full_like(time, 1.2), 100e-9, 400e-9)


def test_predicted_cutoff():
    # a replica with C_rep = C running at 2 pi 5 MHz ramps 0.2 V * 16 * 10 ns * 2 pi * 5 MHz
    ramp = 0.2 * 16 * 10e-9 * 2 * math.pi * 5e6
    assert response.predicted_fc(ramp, 0.2, 1.0) == pytest.approx(5e6)
    assert response.predicted_fc(ramp, 0.2, 2.0) == pytest.approx(10e6)
    with pytest.raises(wrdata.MeasureError):
        response.predicted_fc(ramp, -0.2, 1.0)


@pytest.mark.parametrize("order", [(0.3, 0.49, 0.7), (0.7, 0.49, 0.3)])
def test_nearest_to_half_either_order(order):
    duties = dict(zip((0, 32, 63), order))
    assert response.nearest_to_half(duties) == 32


def result(fc, duty_cycle, predicted):
    return {"fc": fc, "q": 0.7, "duty": duty_cycle, "ramp": 0.8, "predicted": predicted}


def test_figures_monotonic_and_worst_tracking():
    results = {0: result(3.6e6, 0.3, 3.6e6 * 1.01), 32: result(5.0e6, 0.5, 5.0e6 * 0.98), 63: result(6.4e6, 0.69, 6.4e6)}
    found = response.figures(results)
    assert found["monotonic"] == 1
    assert found["formula_code"] == 32
    assert found["fc_formula_error_pct"] == pytest.approx(100 * (5.0e6 / response.formula_fc(0.5) - 1))
    assert found["tracking_worst_pct"] == pytest.approx(-2.0)


def test_figures_not_monotonic():
    results = {0: result(3.6e6, 0.3, 3.6e6), 32: result(6.5e6, 0.5, 6.5e6), 63: result(6.4e6, 0.69, 6.4e6)}
    assert response.figures(results)["monotonic"] == 0


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["response.py", "--folder", str(tmp_path), "--measure-only", "--replica-ratio", "1.25"])
    with pytest.raises(SystemExit) as stop:
        response.main()
    assert stop.value.code == 2
    assert "no such file" in capsys.readouterr().err


def test_record_without_replica_fails():
    columns = {"time": np.linspace(0, 1e-6, 11), "v(inp)": np.zeros(11)}
    with pytest.raises(wrdata.MeasureError, match="no column"):
        response.measure_code(columns, "r.dat", (2e6, 4e6, 6e6), (0.3e-6, 0.8e-6), (99e-9, 265e-9), 95e-9, 1.25)


@pytest.mark.parametrize("code", response.CODES)
def test_tones_are_small_and_coherent_over_the_record(code):
    stimulus = response.STIMULI[code]
    assert stimulus["tone"] <= 25e-3
    for frequency in stimulus["frequencies"]:
        cycles = frequency * stimulus["record"]
        assert cycles == pytest.approx(round(cycles)) and cycles >= 1


def test_code_0_has_tones_below_a_slow_corner_cutoff():
    assert min(response.STIMULI[0]["frequencies"]) < 1.5e6


def code_record(fc, delay, frequencies, duty_cycle=0.5, stop=0.7e-6, steps=70001):
    """Columns of a response record: an ideal low-pass with a delay, phase 1 and the replica."""
    time = np.linspace(0, stop, steps)
    stimulus = np.zeros_like(time)
    output = np.zeros_like(time)
    for frequency in frequencies:
        ratio = frequency / fc
        gain = np.exp(-2j * np.pi * frequency * delay) / (1 - ratio ** 2 + 1j * ratio * np.sqrt(2))
        stimulus += 0.02 * np.cos(2 * np.pi * frequency * time)
        output += 0.02 * abs(gain) * np.cos(2 * np.pi * frequency * time + np.angle(gain))
    _, phase = square(duty_cycle, stop, steps)
    ramp = np.clip((time - 100e-9) / 160e-9, 0, 1) * 0.8
    return {"time": time, "v(inp)": 0.3 + stimulus / 2, "v(inn)": 0.3 - stimulus / 2,
            "v(outp)": 0.45 + output / 2, "v(outn)": 0.45 - output / 2, "v(xdut.ph1)": phase,
            "v(xdut.rop)": 0.4 + ramp / 2, "v(xdut.ron)": 0.4 - ramp / 2,
            "v(xdut.betap)": np.full_like(time, 0.5), "v(xdut.betan)": np.full_like(time, 0.4)}


@pytest.mark.parametrize("fc", [2.3e6, 4.6e6])
def test_code_cutoff_through_a_delay(fc):
    frequencies = response.STIMULI[32]["frequencies"]
    found = response.measure_code(code_record(fc, 1.6e-9, frequencies), "r.dat", frequencies, (0.2e-6, 0.7e-6),
                                  (99e-9, 265e-9), 85e-9, 1.174)
    assert found["fc"] == pytest.approx(fc, rel=1e-3)
    assert found["q"] == pytest.approx(1 / np.sqrt(2), rel=1e-2)
    assert found["duty"] == pytest.approx(0.5, abs=2e-3)


def test_code_0_cutoff_at_a_slow_corner():
    stimulus = response.STIMULI[0]
    window = (0.2e-6, 0.2e-6 + stimulus["record"])
    columns = code_record(1.5e6, 1.6e-9, stimulus["frequencies"], stop=1.3e-6, steps=130001)
    found = response.measure_code(columns, "r.dat", stimulus["frequencies"], window, (99e-9, 265e-9), 85e-9, 1.174)
    assert found["fc"] == pytest.approx(1.5e6, rel=1e-3)
