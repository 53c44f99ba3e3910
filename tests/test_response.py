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
        response.measure_code(columns, "r.dat", (0.3e-6, 0.8e-6), (99e-9, 265e-9), 95e-9, 1.25)
