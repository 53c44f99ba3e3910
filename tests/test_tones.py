import numpy as np
import pytest

import calibrate
import response
import tones
import wrdata


def lowpass(frequency, fc, q, h0=1.0):
    ratio = frequency / fc
    return h0 / (1 - ratio ** 2 + 1j * ratio / q)


def tone_record(fc, q, frequencies, h0=1.0, delay=0.0, record=0.25e-6, steps=20000, amplitude=0.02,
                pole=None, noise=0.0, shape=None):
    """Stimulus and response of an ideal low-pass, or of shape, with a delay and a far pole behind it."""
    time = np.linspace(0, record, steps + 1)
    stimulus = np.zeros_like(time)
    response = np.zeros_like(time)
    for frequency in frequencies:
        gain = shape(frequency) if shape else lowpass(frequency, fc, q, h0)
        gain *= np.exp(-2j * np.pi * frequency * delay)
        if pole:
            gain /= 1 + 1j * frequency / pole
        stimulus += amplitude * np.cos(2 * np.pi * frequency * time)
        response += amplitude * abs(gain) * np.cos(2 * np.pi * frequency * time + np.angle(gain))
    if noise:
        response += np.random.default_rng(5).normal(0.0, noise, len(time))
    return time, stimulus, response


BUTTERWORTH = 1 / np.sqrt(2)
# the cal bench's tones over 0.25 us and the response bench's over their records
BENCHES = [(calibrate.SMALL_TONES["frequencies"], 0.25e-6)] + [
    (response.STIMULI[code]["frequencies"], response.STIMULI[code]["record"]) for code in (0, 32)]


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


@pytest.mark.parametrize("frequencies, record", BENCHES)
@pytest.mark.parametrize("delay", [0.0, 1.6e-9])
def test_cutoff_with_and_without_delay(frequencies, record, delay):
    time, stimulus, response = tone_record(5e6, BUTTERWORTH, frequencies, delay=delay, record=record)
    found, q, h0 = tones.cutoff(time, stimulus, response, frequencies, 0, record)
    assert found == pytest.approx(5e6, rel=1e-3)
    assert q == pytest.approx(BUTTERWORTH, rel=1e-2)
    assert h0 == pytest.approx(1.0, rel=1e-2)


@pytest.mark.parametrize("frequencies, record", BENCHES)
def test_cutoff_of_an_inverting_filter(frequencies, record):
    time, stimulus, response = tone_record(5e6, BUTTERWORTH, frequencies, h0=-0.98, delay=1.6e-9, record=record)
    found, _, h0 = tones.cutoff(time, stimulus, response, frequencies, 0, record)
    assert found == pytest.approx(5e6, rel=1e-3)
    assert h0 == pytest.approx(-0.98, rel=1e-2)


@pytest.mark.parametrize("fc", [2.5e6, 5e6, 10e6])
def test_cutoff_tells_a_factor_of_two(fc):
    time, stimulus, response = tone_record(fc, BUTTERWORTH, [4e6, 8e6, 12e6], delay=1.6e-9)
    found, _, _ = tones.cutoff(time, stimulus, response, [4e6, 8e6, 12e6], 0, 0.25e-6)
    assert found == pytest.approx(fc, rel=1e-3)


@pytest.mark.parametrize("fc", [2e6, 3e6, 8e6])
def test_response_tones_cover_codes_0_to_63(fc):
    frequencies, record = BENCHES[1]
    time, stimulus, response = tone_record(fc, BUTTERWORTH, frequencies, delay=1.6e-9, record=record)
    found, _, _ = tones.cutoff(time, stimulus, response, frequencies, 0, record)
    assert found == pytest.approx(fc, rel=1e-3)


@pytest.mark.parametrize("frequencies, record", BENCHES)
@pytest.mark.parametrize("q", [0.5, 1.5])
def test_q_away_from_butterworth(frequencies, record, q):
    time, stimulus, response = tone_record(5e6, q, frequencies, delay=1.6e-9, record=record)
    found, q_found, _ = tones.cutoff(time, stimulus, response, frequencies, 0, record)
    assert found == pytest.approx(5e6, rel=1e-3)
    assert q_found == pytest.approx(q, rel=1e-2)


@pytest.mark.parametrize("frequencies, record", BENCHES)
def test_far_pole_barely_moves_the_cutoff(frequencies, record):
    # A real pole at 100 MHz lags as 1.6 ns of delay does. It took the two-tone fit to 4.84 MHz.
    time, stimulus, response = tone_record(5e6, BUTTERWORTH, frequencies, pole=100e6, record=record)
    found, _, _ = tones.cutoff(time, stimulus, response, frequencies, 0, record)
    assert found == pytest.approx(5e6, rel=2.5e-3)


@pytest.mark.parametrize("frequencies, record", BENCHES)
def test_a_little_noise(frequencies, record):
    time, stimulus, response = tone_record(5e6, BUTTERWORTH, frequencies, delay=1.6e-9, record=record,
                                           noise=200e-6)
    found, _, _ = tones.cutoff(time, stimulus, response, frequencies, 0, record)
    assert found == pytest.approx(5e6, rel=2e-3)


def test_missing_tone_fails():
    time, stimulus, response = tone_record(5e6, BUTTERWORTH, [4e6, 8e6])
    with pytest.raises(wrdata.MeasureError, match="no tone at 1.2e"):
        tones.cutoff(time, stimulus, response, [4e6, 8e6, 12e6], 0, 0.25e-6)


def test_incoherent_tone_fails():
    time, stimulus, response = tone_record(5e6, BUTTERWORTH, [4e6, 8e6, 10e6])
    with pytest.raises(wrdata.MeasureError, match="coherent"):
        tones.cutoff(time, stimulus, response, [4e6, 8e6, 10e6], 0, 0.25e-6)


def test_two_tones_are_too_few():
    time, stimulus, response = tone_record(5e6, BUTTERWORTH, [4e6, 8e6])
    with pytest.raises(wrdata.MeasureError, match="three or more"):
        tones.cutoff(time, stimulus, response, [4e6, 8e6], 0, 0.25e-6)


def test_window_outside_record_fails():
    time, stimulus, response = tone_record(5e6, BUTTERWORTH, [4e6, 8e6, 12e6])
    with pytest.raises(wrdata.MeasureError, match="does not cover"):
        tones.cutoff(time, stimulus, response, [4e6, 8e6, 12e6], 0, 0.5e-6)


def highpass(frequency):
    return -((frequency / 5e6) ** 2) * lowpass(frequency, 5e6, BUTTERWORTH)


def bandpass(frequency):
    return 1j * frequency / 5e6 / BUTTERWORTH * lowpass(frequency, 5e6, BUTTERWORTH)


def first_order(frequency):
    return 1 / (1 + 1j * frequency / 5e6)


def third_order(frequency):
    return lowpass(frequency, 5e6, 1.0) / (1 + 1j * frequency / 5e6)


def flat(frequency):
    return 0.9


@pytest.mark.parametrize("frequencies, record", BENCHES)
@pytest.mark.parametrize("shape", [highpass, bandpass, first_order, third_order, flat])
def test_no_low_pass_fails(frequencies, record, shape):
    time, stimulus, response = tone_record(None, None, frequencies, record=record, shape=shape)
    with pytest.raises(wrdata.MeasureError):
        tones.cutoff(time, stimulus, response, frequencies, 0, record)


def test_dc_gain():
    time, stimulus, response = tone_record(5e6, BUTTERWORTH, [4e6, 8e6, 12e6], h0=0.5, delay=1.6e-9)
    _, _, h0 = tones.cutoff(time, stimulus, response, [4e6, 8e6, 12e6], 0, 0.25e-6)
    assert h0 == pytest.approx(0.5, rel=1e-3)


def test_a_tone_off_the_low_pass_fails():
    frequencies = np.array(response.STIMULI[32]["frequencies"])
    gains = lowpass(frequencies, 5e6, BUTTERWORTH) * np.array([1.0, 1.0, 1.05, 1.0])
    with pytest.raises(wrdata.MeasureError, match="magnitudes depart"):
        tones.natural_frequency(frequencies, gains)


def test_tone_without_response_fails():
    with pytest.raises(wrdata.MeasureError, match="no response"):
        tones.natural_frequency([4e6, 8e6, 12e6], [0.8, 0.3, 0.0])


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


def write_record(path, time, stimulus, response):
    table = np.column_stack([time, stimulus / 2, -stimulus / 2, response / 2, -response / 2])
    np.savetxt(path, table, header="time v(inp) v(inn) v(outp) v(outn)", comments=" ")


def cutoff_arguments(path):
    return ["tones.py", str(path), "--measure", "cutoff", "--input", "v(inp),v(inn)", "--output", "v(outp),v(outn)",
            "--tones", "4e6,8e6,12e6", "--window", "0,0.25e-6", "--target", "5.5e6"]


def test_command_line_cutoff(tmp_path, capsys, monkeypatch):
    path = tmp_path / "tones.dat"
    write_record(path, *tone_record(5e6, BUTTERWORTH, [4e6, 8e6, 12e6], delay=1.6e-9))
    monkeypatch.setattr("sys.argv", cutoff_arguments(path))
    tones.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["fc_mhz"]) == pytest.approx(5.0, rel=1e-3)
    assert float(printed["fc_error_pct"]) == pytest.approx(-9.09, abs=0.05)
    assert float(printed["h0"]) == pytest.approx(1.0, rel=1e-2)


def test_command_line_garbled_record(tmp_path, capsys, monkeypatch):
    path = tmp_path / "tones.dat"
    write_record(path, *tone_record(5e6, BUTTERWORTH, [4e6, 8e6, 12e6]))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr("sys.argv", cutoff_arguments(path))
    with pytest.raises(SystemExit) as stop:
        tones.main()
    assert stop.value.code == 2
    assert "unreadable" in capsys.readouterr().err


def test_command_line_missing_record(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", cutoff_arguments(tmp_path / "none.dat"))
    with pytest.raises(SystemExit) as stop:
        tones.main()
    assert stop.value.code == 2
    assert "no such file" in capsys.readouterr().err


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
