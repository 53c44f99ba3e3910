import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import duty
import wrdata

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "duty.py"
VDD = 1.2
PERIOD = 10e-9
EDGE = 100e-12
START = 30e-9
HOLD = 14e-9


def pulse_train(t, rises, width, edge=EDGE, high=VDD):
    """Trapezoid pulses between 0 and high, one per rise time, of one 50 % width or one width each."""
    v = np.zeros_like(t)
    for rise, each in zip(rises, np.broadcast_to(width, np.shape(rises))):
        window = (t > rise - edge) & (t < rise + each + edge)
        up = np.clip((t[window] - rise + edge / 2) / edge, 0, 1)
        down = np.clip((t[window] - rise - each + edge / 2) / edge, 0, 1)
        v[window] = np.maximum(v[window], high * (up - down))
    return v


def write_case(path, duties, gap=80e-12, ph1_shift=0.3e-9, invert_ph1=False, drop=None):
    """A wrdata file like the duty bench's: code n held from START + n * HOLD, ph1 at duties[n] %."""
    stop = START + len(duties) * HOLD
    t = np.arange(0, stop + 1e-15, 5e-12)
    clk_rises = np.arange(0, stop, PERIOD)
    clk = pulse_train(t, clk_rises, PERIOD / 2)

    index = np.zeros_like(t)
    ph1 = np.zeros_like(t)
    ph2 = np.zeros_like(t)
    for code, value in enumerate(duties):
        begin = 0 if code == 0 else START + code * HOLD
        end = START + (code + 1) * HOLD
        hold = (t >= begin) & (t < end)
        index[hold] = code
        width = value / 100 * PERIOD
        rises = clk_rises + ph1_shift
        rises = rises[(rises > begin - PERIOD) & (rises < end + PERIOD)]
        one = pulse_train(t, rises, width)
        two = pulse_train(t, rises + width + gap, PERIOD - width - 2 * gap)
        ph1[hold] = one[hold]
        ph2[hold] = two[hold]
    if invert_ph1:
        ph1 = VDD - ph1

    columns = {"v(vdd)": np.full_like(t, VDD), "v(clk)": clk, "v(idx)": index, "v(ph1)": ph1, "v(ph2)": ph2}
    return write_columns(path, t, columns, drop)


def write_columns(path, t, columns, drop=None):
    """A wrdata file of the named columns over t, without the one named drop."""
    names = [name for name in columns if name != drop]
    with open(path, "w") as stream:
        stream.write(" ".join(["time"] + names) + "\n")
        np.savetxt(stream, np.column_stack([t] + [columns[name] for name in names]), fmt="%.10e")
    return path


def linear_duties(first=10.0, step=1.25):
    return first + step * np.arange(duty.CODES)


def test_known_duties(tmp_path):
    duties = linear_duties()
    figures = duty.measure(write_case(tmp_path / "duty.txt", duties))
    assert figures["duty_min_pct"] == pytest.approx(10.0, abs=0.02)
    assert figures["duty_max_pct"] == pytest.approx(10.0 + 63 * 1.25, abs=0.02)
    assert figures["monotonic"] == 1
    assert figures["step_ratio"] == pytest.approx(1.0, abs=0.02)
    assert figures["step_31_32_pct"] == pytest.approx(1.25, abs=0.02)
    assert figures["tau_ps"] == pytest.approx(125, abs=2)
    assert figures["span_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["nonoverlap_ps"] == pytest.approx(80, abs=3)
    assert figures["ph1_edge_ps"] == pytest.approx(80, abs=3)
    assert figures["ph1_swing_pct"] == pytest.approx(100, abs=0.1)


def test_duty_does_not_depend_on_phase(tmp_path):
    duties = linear_duties()
    early = duty.measure(write_case(tmp_path / "a.txt", duties, ph1_shift=0.3e-9))
    late = duty.measure(write_case(tmp_path / "b.txt", duties, ph1_shift=6.1e-9))
    assert late["duty_min_pct"] == pytest.approx(early["duty_min_pct"], abs=0.02)
    assert late["duty_max_pct"] == pytest.approx(early["duty_max_pct"], abs=0.02)


def test_inverted_phase_reads_as_the_complement(tmp_path):
    figures = duty.measure(write_case(tmp_path / "duty.txt", linear_duties(), invert_ph1=True))
    assert figures["duty_min_pct"] == pytest.approx(90.0, abs=0.02)
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("where", [5, 50])
def test_largest_step_is_found_in_either_half(tmp_path, where):
    steps = np.full(duty.CODES - 1, 1.2)
    steps[where] = 2.4
    duties = np.concatenate(([10.0], 10.0 + np.cumsum(steps)))
    figures = duty.measure(write_case(tmp_path / "duty.txt", duties))
    assert figures["step_ratio"] == pytest.approx(2.0, abs=0.03)
    assert figures["monotonic"] == 1


def test_seam_step_and_spans(tmp_path):
    steps = np.concatenate((np.full(31, 1.0), [3.0], np.full(31, 1.5)))
    duties = np.concatenate(([10.0], 10.0 + np.cumsum(steps)))
    figures = duty.measure(write_case(tmp_path / "duty.txt", duties))
    assert figures["step_31_32_pct"] == pytest.approx(3.0, abs=0.02)
    assert figures["span_min_ns"] == pytest.approx(3.2, abs=0.01)
    assert figures["span_max_ns"] == pytest.approx(4.8, abs=0.01)
    assert figures["step_ratio"] == pytest.approx(3.0 / 1.5, abs=0.03)


@pytest.mark.parametrize("swap", [(3, 4), (40, 41)])
def test_swapped_codes_are_not_monotonic(tmp_path, swap):
    duties = linear_duties()
    duties[list(swap)] = duties[list(swap[::-1])]
    figures = duty.measure(write_case(tmp_path / "duty.txt", duties))
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("gaps", [(40e-12, 120e-12), (120e-12, 40e-12)])
def test_least_nonoverlap_takes_either_edge(tmp_path, gaps):
    first, second = gaps
    path = write_case(tmp_path / "duty.txt", linear_duties(), gap=first)
    columns = wrdata.read(path)
    t, ph1 = columns["time"], columns["v(ph1)"]

    # rebuild phase 2 with different gaps at its two edges
    rises = duty.crossings(t, ph1, VDD / 2, True)
    falls = duty.crossings(t, ph1, VDD / 2, False)
    ph2 = np.zeros_like(t)
    for fall in falls:
        following = rises[rises > fall]
        if following.size:
            start = fall + first
            ph2 = np.maximum(ph2, pulse_train(t, [start], following[0] - second - start))
    data = np.column_stack([t, columns["v(vdd)"], columns["v(clk)"], columns["v(idx)"], ph1, ph2])
    with open(path, "w") as stream:
        stream.write("time v(vdd) v(clk) v(idx) v(ph1) v(ph2)\n")
        np.savetxt(stream, data, fmt="%.10e")
    assert duty.measure(path)["nonoverlap_ps"] == pytest.approx(40, abs=3)


def test_overlap_is_negative(tmp_path):
    figures = duty.measure(write_case(tmp_path / "duty.txt", linear_duties(), gap=-60e-12))
    assert figures["nonoverlap_ps"] == pytest.approx(-60, abs=3)


def test_missing_column_fails(tmp_path):
    path = write_case(tmp_path / "duty.txt", linear_duties(), drop="v(ph2)")
    with pytest.raises(wrdata.MeasureError, match="v\\(ph2\\)"):
        duty.measure(path)


def test_missing_code_fails(tmp_path):
    with pytest.raises(wrdata.MeasureError, match="code 63"):
        duty.measure(write_case(tmp_path / "duty.txt", linear_duties()[:63]))


def test_garbled_file_fails_with_a_message(tmp_path):
    path = tmp_path / "duty.txt"
    path.write_text("time v(vdd) v(clk) v(idx) v(ph1) v(ph2)\n0 1.2 0 0 0 x\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_absent_file_fails_with_a_message(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
