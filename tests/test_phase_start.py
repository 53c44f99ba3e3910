import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import phase_start
import wrdata
from test_duty import pulse_train, write_columns

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "phase_start.py"
VDD = 1.32
PERIOD = 10e-9
EDGE = 50e-12
RAMP = 20e-9
STOP = 0.8e-6
STEP = 5e-12


def write_case(path, run, high=5.0e-9, first_error=200e-12, tau=40e-9, drift=0.0, stuck_high=False,
               stop=STOP, drop=None, ramp=RAMP):
    """A wrdata file like the phase-start bench's: ph1 rises in every clock period from run after
    the ramp, with a high time that starts first_error away from high and settles with tau, plus a
    steady drift in seconds of high time per second."""
    t = np.arange(0, stop + STEP / 2, STEP)
    vdd = VDD * np.clip(t / ramp, 0, 1)
    clock_rises = np.arange(30e-9, stop, PERIOD)
    clk = pulse_train(t, clock_rises, PERIOD / 2, EDGE, VDD)
    rises = clock_rises[clock_rises >= ramp + run] + 0.4e-9
    widths = high + first_error * np.exp(-(rises - rises[0]) / tau) + drift * (rises - rises[0])
    ph1 = pulse_train(t, rises, widths, EDGE, VDD)
    if stuck_high:
        ph1[t < rises[0]] = VDD
    return write_columns(path, t, {"v(vdd)": vdd, "v(clk)": clk, "v(ph1)": ph1}, drop)


def figures_of(path):
    columns = wrdata.read(path)
    return phase_start.phase_start(columns["time"], columns["v(vdd)"], columns["v(clk)"], columns["v(ph1)"])


def settling(first_error, tau):
    """The first pulse within the tolerance, counted from the first pulse."""
    return np.ceil(tau * np.log(first_error / phase_start.TOLERANCE) / PERIOD) * PERIOD


@pytest.mark.parametrize("run", [0.105e-6, 0.305e-6])
def test_known_start_and_settling(tmp_path, run):
    start, settled, high = figures_of(write_case(tmp_path / "p.txt", run))
    first = np.ceil((RAMP + run - 30e-9) / PERIOD) * PERIOD + 30e-9 + 0.4e-9 - RAMP * 0.99
    assert start == pytest.approx(first, abs=0.1e-9)
    assert settled == pytest.approx(first + settling(200e-12, 40e-9), abs=0.1e-9)
    assert high == pytest.approx(5.0e-9, abs=2e-12)


def test_slower_settling_reads_later(tmp_path):
    _, fast, _ = figures_of(write_case(tmp_path / "a.txt", 0.105e-6, tau=20e-9))
    _, slow, _ = figures_of(write_case(tmp_path / "b.txt", 0.105e-6, tau=40e-9))
    assert slow - fast == pytest.approx(settling(200e-12, 40e-9) - settling(200e-12, 20e-9), abs=0.1e-9)


def test_a_phase_stuck_high_counts_as_not_running(tmp_path):
    start, _, _ = figures_of(write_case(tmp_path / "p.txt", 0.25e-6, stuck_high=True))
    assert start > 0.25e-6


def test_high_time_is_ph1s_own(tmp_path):
    _, _, high = figures_of(write_case(tmp_path / "p.txt", 0.105e-6, high=3.0e-9))
    assert high == pytest.approx(3.0e-9, abs=2e-12)


def test_still_moving_at_the_end_fails(tmp_path):
    with pytest.raises(wrdata.MeasureError, match="still moving"):
        figures_of(write_case(tmp_path / "p.txt", 0.105e-6, drift=2e-4))


def test_phase_that_never_runs_fails(tmp_path):
    with pytest.raises(wrdata.MeasureError, match="rises only"):
        figures_of(write_case(tmp_path / "p.txt", 0.75e-6))


def test_missing_column_fails(tmp_path):
    path = write_case(tmp_path / "phase_start.txt", 0.105e-6, drop="v(clk)")
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no column v(clk)" in result.stderr


def test_missing_and_garbled_files_fail(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "no such file" in result.stderr
    (tmp_path / "phase_start.txt").write_text("time v(vdd) v(clk) v(ph1)\n0 0 0 x\n")
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "unreadable number" in result.stderr


def test_bench_figures_are_printed(tmp_path):
    write_case(tmp_path / "phase_start.txt", 0.105e-6)
    result = subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["phases_run_us"]) == pytest.approx(0.1106, abs=0.0002)
    assert float(printed["ph1_high_ns"]) == pytest.approx(5.0, abs=0.002)
