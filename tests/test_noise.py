import numpy as np
import pytest

import noise
import wrdata


def low_pass(frequency, natural, quality, far_pole=None):
    ratio = frequency / natural
    response = 1 / (1 - ratio**2 + 1j * ratio / quality)
    if far_pole:
        response = response / (1 + 1j * frequency / far_pole)
    return response


def write(path, columns):
    names, data = [], []
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(data))


RESPONSE_F = np.logspace(5, np.log10(50e6), 200)
NOISE_F = np.logspace(5, np.log10(5.5e6), 90)


def test_natural_frequency_of_a_second_order_response():
    assert noise.natural_frequency(RESPONSE_F, 0.93 * low_pass(RESPONSE_F, 1.9e6, 0.7)) == pytest.approx(1.9e6, rel=1e-4)
    assert noise.natural_frequency(RESPONSE_F, low_pass(RESPONSE_F, 7.4e6, 0.72)) == pytest.approx(7.4e6, rel=1e-4)


def test_far_pole_barely_moves_the_cutoff():
    # The fit reads magnitudes, and a pole at 300 MHz takes 0.06 % off |H| at 10 MHz.
    response = low_pass(RESPONSE_F, 7.4e6, 0.72, far_pole=300e6)
    assert noise.natural_frequency(RESPONSE_F, response) == pytest.approx(7.4e6, rel=1e-3)


def test_response_that_never_falls_fails():
    with pytest.raises(wrdata.MeasureError, match="does not fall"):
        noise.natural_frequency(RESPONSE_F, low_pass(RESPONSE_F, 500e6, 0.7))


def test_flat_and_falling_densities_integrate_to_known_values():
    flat = np.full(NOISE_F.size, 10e-9)
    assert noise.integrated(NOISE_F, flat) == pytest.approx(10e-9 * np.sqrt(4.9e6), rel=1e-3)
    flicker = 1e-6 / np.sqrt(NOISE_F)             # S = 1e-12/f, so the power is 1e-12 ln(50)
    assert noise.integrated(NOISE_F, flicker) == pytest.approx(np.sqrt(1e-12 * np.log(50)), rel=2e-3)


def test_short_noise_sweep_fails():
    short = NOISE_F[NOISE_F < 4e6]
    with pytest.raises(wrdata.MeasureError, match="does not cover"):
        noise.integrated(short, np.full(short.size, 1e-8))


def test_weighting_by_duty():
    m_star, total = noise.weighted(8e6, 2e6, 20e-6, 40e-6)
    assert m_star == pytest.approx(0.5)
    assert total == pytest.approx(np.sqrt(0.5 * 20e-6**2 + 0.5 * 40e-6**2))


@pytest.mark.parametrize("v1, v2, expected", [(20e-6, 40e-6, np.sqrt(0.6 * 4e-10 + 0.4 * 16e-10)),
                                              (40e-6, 20e-6, np.sqrt(0.6 * 16e-10 + 0.4 * 4e-10))])
def test_unequal_phases_in_both_orders(v1, v2, expected):
    m_star, total = noise.weighted(7e6, 2e6, v1, v2)
    assert m_star == pytest.approx(0.6)
    assert total == pytest.approx(expected)


def test_swapped_cutoffs_fail():
    with pytest.raises(wrdata.MeasureError, match="outside"):
        noise.weighted(2e6, 8e6, 20e-6, 40e-6)


def make_run(folder, f1=7.5e6, f2=1.9e6, d1=15e-9, d2=30e-9):
    for phase, natural, density in ((1, f1, d1), (2, f2, d2)):
        write(folder / f"response_ph{phase}.txt", {"frequency": RESPONSE_F, "h": low_pass(RESPONSE_F, natural, 0.7)})
        write(folder / f"noise_ph{phase}.txt", {"frequency": NOISE_F, "inoise_spectrum": np.full(NOISE_F.size, density)})


def test_whole_measurement(tmp_path, capsys):
    make_run(tmp_path)
    noise.measure(str(tmp_path))
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))}
    m_star = (5.0 - 1.9) / (7.5 - 1.9)
    v1, v2 = 15e-9 * np.sqrt(4.9e6), 30e-9 * np.sqrt(4.9e6)
    assert figures["f1_mhz"] == pytest.approx(7.5, rel=0.005)
    assert figures["f2_mhz"] == pytest.approx(1.9, rel=0.005)
    assert figures["m_star"] == pytest.approx(m_star, rel=0.01)
    assert figures["v1_uvrms"] == pytest.approx(v1 * 1e6, rel=1e-3)
    assert figures["v2_uvrms"] == pytest.approx(v2 * 1e6, rel=1e-3)
    assert figures["vn_in_uvrms"] == pytest.approx(1e6 * np.sqrt(m_star * v1**2 + (1 - m_star) * v2**2), rel=0.01)


def test_missing_file_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "noise_ph2.txt").unlink()
    with pytest.raises(wrdata.MeasureError, match="no such file"):
        noise.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "response_ph1.txt").write_text("frequency h h\n1e5 1.0 nan\n")
    with pytest.raises(wrdata.MeasureError):
        noise.measure(str(tmp_path))


def test_real_response_fails(tmp_path):
    make_run(tmp_path)
    write(tmp_path / "response_ph1.txt", {"frequency": RESPONSE_F, "h": np.abs(low_pass(RESPONSE_F, 7.5e6, 0.7))})
    with pytest.raises(wrdata.MeasureError, match="not complex"):
        noise.measure(str(tmp_path))


def test_negative_density_fails(tmp_path):
    make_run(tmp_path)
    write(tmp_path / "noise_ph1.txt", {"frequency": NOISE_F, "inoise_spectrum": np.full(NOISE_F.size, -1e-9)})
    with pytest.raises(wrdata.MeasureError, match="not positive"):
        noise.measure(str(tmp_path))
