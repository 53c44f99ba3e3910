import numpy as np
import pytest

import pm
import wrdata


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first_pole)) * (1 + s / (2 * np.pi * second_pole)))


def exact_margin(dc_gain, first_pole, second_pole):
    grid = np.logspace(3, 11, 400001)
    gain = two_pole(grid, dc_gain, first_pole, second_pole)
    index = np.argmin(np.abs(np.abs(gain) - 1))
    return grid[index], 180 + np.degrees(np.angle(gain[index]))


def write_loops(path, frequency, loops):
    names, data = ["frequency"], [frequency]
    for name, gain in loops.items():
        names += [name, name]
        data += [gain.real, gain.imag]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(data))


FREQUENCY = np.logspace(3, 10, 281)


def test_margin_and_crossing_of_a_two_pole_loop():
    gain = two_pole(FREQUENCY, 3000, 1e5, 500e6)
    unity, margin = pm.margins({"frequency": FREQUENCY, "t_x": gain})["x"]
    expected_unity, expected_margin = exact_margin(3000, 1e5, 500e6)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert 45 < margin < 70


def test_double_gain_moves_the_crossing():
    single = pm.margins({"frequency": FREQUENCY, "t_x": two_pole(FREQUENCY, 3000, 1e5, 5e9)})["x"][0]
    double = pm.margins({"frequency": FREQUENCY, "t_x": two_pole(FREQUENCY, 6000, 1e5, 5e9)})["x"][0]
    assert double / single == pytest.approx(2.0, rel=0.02)


def test_inverted_loop_has_no_margin():
    gain = -two_pole(FREQUENCY, 3000, 1e5, 500e6)
    margin = pm.margins({"frequency": FREQUENCY, "t_x": gain})["x"][1]
    assert margin < -90


def test_negative_return_far_below_the_crossing_is_ignored():
    # the other integrator's loop can turn the return negative at DC; the margin is read at the crossing
    normal = two_pole(FREQUENCY, 3000, 1e5, 500e6)
    s = 2j * np.pi * FREQUENCY
    low = normal * (s - 2 * np.pi * 1e4) / (s + 2 * np.pi * 1e4)
    assert np.real(low[0]) < 0
    assert pm.margins({"frequency": FREQUENCY, "t_x": low})["x"][1] == pytest.approx(
        pm.margins({"frequency": FREQUENCY, "t_x": normal})["x"][1], abs=0.5)


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_least_margin_is_reported(tmp_path, capsys, order):
    poles = {"wide": 2e9, "narrow": 300e6}
    loops = {f"t_{name}": two_pole(FREQUENCY, 3000, 1e5, poles[name]) for name in order}
    write_loops(tmp_path / "loops.txt", FREQUENCY, loops)
    pm.measure(str(tmp_path / "loops.txt"))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["pm_min_deg"]) == pytest.approx(float(figures["pm_narrow_deg"]))
    assert float(figures["pm_narrow_deg"]) < float(figures["pm_wide_deg"]) - 10
    assert float(figures["ugf_wide_mhz"]) > 100


def test_loop_without_crossing_fails(tmp_path):
    write_loops(tmp_path / "loops.txt", FREQUENCY, {"t_flat": np.full(FREQUENCY.size, 0.5 + 0j)})
    with pytest.raises(wrdata.MeasureError, match="never crosses"):
        pm.measure(str(tmp_path / "loops.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.MeasureError, match="no such file"):
        pm.measure(str(tmp_path / "loops.txt"))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "loops.txt").write_text("frequency t_x t_x\n1e3 oops 0\n")
    with pytest.raises(wrdata.MeasureError):
        pm.measure(str(tmp_path / "loops.txt"))


def test_file_without_loops_fails(tmp_path):
    (tmp_path / "loops.txt").write_text("frequency a_x a_x\n1e3 1 0\n1e4 1 0\n")
    with pytest.raises(wrdata.MeasureError, match="no loop gain"):
        pm.measure(str(tmp_path / "loops.txt"))


def test_command_exits_nonzero_on_bad_input(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["pm.py", str(tmp_path / "absent.txt")])
    with pytest.raises(SystemExit) as stop:
        wrdata.main(lambda: pm.measure(str(tmp_path / "absent.txt")))
    assert stop.value.code == 2


def test_open_loop_gain_is_reported_in_db(tmp_path, capsys):
    loops = {"t_x": two_pole(FREQUENCY, 3000, 1e5, 2e9), "a_x": np.full(FREQUENCY.size, 316.2 + 0j)}
    write_loops(tmp_path / "loops.txt", FREQUENCY, loops)
    pm.measure(str(tmp_path / "loops.txt"))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["gain_x_db"]) == pytest.approx(50.0, abs=0.01)
