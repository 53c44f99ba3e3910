import numpy as np
import pytest

import tones
import wrdata


def lowpass(frequency, fc, q, h0=1.0):
    ratio = frequency / fc
    return h0 / (1 - ratio ** 2 + 1j * ratio / q)


def two_tone_record(fc, q, h0=1.0, record=0.5e-6, steps=20000, amplitude=0.025):
    time = np.linspace(0, record, steps + 1)
    stimulus = np.zeros_like(time)
    response = np.zeros_like(time)
    for frequency in (4e6, 6e6):
        gain = lowpass(frequency, fc, q, h0)
        stimulus += amplitude * np.cos(2 * np.pi * frequency * time)
        response += amplitude * abs(gain) * np.cos(2 * np.pi * frequency * time + np.angle(gain))
    return time, stimulus, response


def tone_record(fc, q, frequencies, h0=1.0, delay=0.0, record=0.25e-6, steps=20000, amplitude=0.02):
    """Stimulus and response of an ideal low-pass with a pure delay behind it."""
    time = np.linspace(0, record, steps + 1)
    stimulus = np.zeros_like(time)
    response = np.zeros_like(time)
    for frequency in frequencies:
        gain = lowpass(frequency, fc, q, h0) * np.exp(-2j * np.pi * frequency * delay)
        stimulus += amplitude * np.cos(2 * np.pi * frequency * time)
        response += amplitude * abs(gain) * np.cos(2 * np.pi * frequency * time + np.angle(gain))
    return time, stimulus, response


@pytest.mark.xfail(strict=True, reason="the fit takes the excess phase of a delay for a lower cutoff")
def test_delay_does_not_move_the_cutoff():
    time, stimulus, response = tone_record(5e6, 1 / np.sqrt(2), [4e6, 8e6, 12e6], delay=1.6e-9)
    found, q, _ = tones.cutoff(time, stimulus, response, [4e6, 8e6, 12e6], 0, 0.25e-6)
    assert found == pytest.approx(5e6, rel=1e-3)
    assert q == pytest.approx(1 / np.sqrt(2), rel=1e-2)


def test_phasor_amplitude_and_phase():
    time = np.linspace(0, 1e-6, 5001)
    signal = 0.3 * np.cos(2 * np.pi * 3e6 * time - 0.7) + 0.1 * np.cos(2 * np.pi * 100e6 * time)
    (value,) = tones.phasors(time, signal, [3e6], 0, 1e-6)
    assert abs(abs(value) - 0.3) < 1e-3
    assert abs(np.angle(value) + 0.7) < 1e-3


@pytest.mark.parametrize("fc", [3.5e6, 5.0e6, 6.5e6])
def test_cutoff_recovers_natural_frequency(fc):
    time, stimulus, response = two_tone_record(fc, 0.707)
    found, q, h0 = tones.cutoff(time, stimulus, response, [4e6, 6e6], 0, 0.5e-6)
    assert found == pytest.approx(fc, rel=2e-3)
    assert q == pytest.approx(0.707, rel=1e-2)
    assert h0 == pytest.approx(1.0, rel=1e-2)


def test_cutoff_of_an_inverting_filter():
    time, stimulus, response = two_tone_record(5e6, 0.707, h0=-1.0)
    found, _, h0 = tones.cutoff(time, stimulus, response, [4e6, 6e6], 0, 0.5e-6)
    assert found == pytest.approx(5e6, rel=2e-3)
    assert h0 == pytest.approx(-1.0, rel=1e-2)


def test_cutoff_tells_two_cutoffs_apart():
    # A factor of 2 in fc must show, not fold back onto the same answer.
    time, stimulus, response = two_tone_record(10e6, 0.707)
    found, _, _ = tones.cutoff(time, stimulus, response, [4e6, 6e6], 0, 0.5e-6)
    assert found == pytest.approx(10e6, rel=5e-3)


def test_incoherent_window_fails():
    time, stimulus, response = two_tone_record(5e6, 0.707)
    with pytest.raises(wrdata.MeasureError, match="coherent"):
        tones.cutoff(time, stimulus, response, [4e6, 6e6], 0, 0.45e-6)


def test_window_outside_record_fails():
    time, stimulus, response = two_tone_record(5e6, 0.707)
    with pytest.raises(wrdata.MeasureError, match="does not cover"):
        tones.cutoff(time, stimulus, response, [4e6, 6e6], 0, 1e-6)


def im3_record(lower_db, upper_db, first=0.25, second=0.2):
    time = np.linspace(0, 1e-6, 40001)
    signal = first * np.sin(2 * np.pi * 2e6 * time) + second * np.sin(2 * np.pi * 3e6 * time)
    carrier = min(first, second)
    signal += carrier * 10 ** (lower_db / 20) * np.sin(2 * np.pi * 1e6 * time + 0.3)
    signal += carrier * 10 ** (upper_db / 20) * np.sin(2 * np.pi * 4e6 * time + 1.1)
    return time, signal


@pytest.mark.parametrize("lower, upper", [(-70.0, -58.0), (-58.0, -70.0)])
def test_im3_takes_the_worse_product_either_side(lower, upper):
    time, signal = im3_record(lower, upper)
    value, _ = tones.im3(time, signal, [2e6, 3e6], 0, 1e-6)
    assert value == pytest.approx(-58.0, abs=0.1)


@pytest.mark.parametrize("first, second", [(0.25, 0.2), (0.2, 0.25)])
def test_im3_refers_to_the_weaker_tone(first, second):
    time, signal = im3_record(-80.0, -60.0, first, second)
    value, _ = tones.im3(time, signal, [2e6, 3e6], 0, 1e-6)
    assert value == pytest.approx(-60.0, abs=0.1)


def test_im3_order_of_tones_given():
    time, signal = im3_record(-80.0, -60.0)
    forward, _ = tones.im3(time, signal, [2e6, 3e6], 0, 1e-6)
    backward, _ = tones.im3(time, signal, [3e6, 2e6], 0, 1e-6)
    assert forward == pytest.approx(backward)


def test_command_line_cutoff(tmp_path, capsys, monkeypatch):
    time, stimulus, response = two_tone_record(5e6, 0.707)
    path = tmp_path / "tones.dat"
    table = np.column_stack([time, stimulus / 2, -stimulus / 2, response / 2, -response / 2])
    np.savetxt(path, table, header="time v(inp) v(inn) v(outp) v(outn)", comments=" ")
    monkeypatch.setattr("sys.argv", ["tones.py", str(path), "--measure", "cutoff", "--input", "v(inp),v(inn)",
                                     "--output", "v(outp),v(outn)", "--tones", "4e6,6e6", "--window", "0,0.5e-6",
                                     "--target", "5.5e6"])
    tones.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["fc_mhz"]) == pytest.approx(5.0, rel=2e-3)
    assert float(printed["fc_error_pct"]) == pytest.approx(-9.09, abs=0.05)


def test_command_line_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["tones.py", str(tmp_path / "none.dat"), "--measure", "im3", "--output", "v(o)",
                                     "--tones", "2e6,3e6", "--window", "0,1e-6"])
    with pytest.raises(SystemExit) as stop:
        tones.main()
    assert stop.value.code == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" time v(o)\n 0 1\n 1e-9 abc\n")
    with pytest.raises(wrdata.MeasureError, match="unreadable"):
        wrdata.read(path)


def test_file_without_header(tmp_path):
    path = tmp_path / "bare.dat"
    path.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(wrdata.MeasureError, match="header"):
        wrdata.read(path)


def test_wrdata_complex_columns(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency v(b) v(b) real(v(b))\n 1e3 0.5 -0.25 0.5\n 1e4 0.25 -0.5 0.25\n")
    columns = wrdata.read(path)
    assert columns["v(b)"][1] == pytest.approx(0.25 - 0.5j)
    assert columns["real(v(b))"][0] == pytest.approx(0.5)
