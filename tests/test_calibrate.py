import pytest

import calibrate


def test_figures_are_read_from_echo_lines_only():
    text = "code = 41\nt_done              =  1.38e-06\nramp_v = 0.844283\nOSDI(debug) x = 1\n"
    assert calibrate.printed_figures(text, "search.log") == {"code": 41.0, "ramp_v": 0.844283}


def test_garbled_figure_is_an_error():
    with pytest.raises(calibrate.RunError, match="not a number"):
        calibrate.printed_figures("code = 4x1\n", "search.log")


@pytest.mark.parametrize("value, code", [(41.0, 41), (0.01, 0), (62.97, 63)])
def test_code_read_from_the_pins(value, code):
    assert calibrate.found_code(value) == code


@pytest.mark.parametrize("value", [40.5, -1.0, 64.0])
def test_code_between_levels_or_out_of_range_is_an_error(value):
    with pytest.raises(calibrate.RunError, match="not a code"):
        calibrate.found_code(value)


def test_missing_signoff_environment_is_named(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(calibrate.RunError, match="SIGNOFF_HEADER"):
        calibrate.compose("title", {}, [])


def test_missing_deck_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(calibrate.RunError, match="no such file"):
        calibrate.compose("title", {}, ["benches/none.sp"])


def test_failed_run_is_an_error(monkeypatch, tmp_path):
    log = "Note: Transient op started\ncode = 41\n"
    deck = tmp_path / "fake"
    deck.write_text(f"#!/bin/sh\nprintf '{log}'\n")
    deck.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    (tmp_path / "ngspice").symlink_to(deck)
    with pytest.raises(calibrate.RunError, match="Transient op started"):
        calibrate.simulate("search", "* deck\n", str(tmp_path))


def fake_ngspice(monkeypatch, tmp_path, log):
    """An ngspice on PATH that prints LOG and counts its runs in tmp_path/runs."""
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\necho run >> {tmp_path}/runs\nprintf '{log}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:/usr/bin:/bin")


TRTOL = ("Override trtol to 3",)


def search_setup(monkeypatch, tmp_path):
    """A project root with a logic library, and two run folders with equal kit headers."""
    monkeypatch.setattr(calibrate, "ROOT", str(tmp_path))
    (tmp_path / "build" / "cosim").mkdir(parents=True)
    (tmp_path / "build" / "cosim" / "fincal_cal_cosim.so").write_bytes(b"logic")
    folders = []
    for name in ("cal", "im3"):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "header.spice").write_text(".temp 27\n")
        folders.append(folder)
    return folders


def test_search_key_reads_the_included_files(monkeypatch, tmp_path):
    cal, im3 = search_setup(monkeypatch, tmp_path)
    key = calibrate.calibration_key(f".include {cal}/header.spice\ntran 1n 1u\n")
    assert calibrate.calibration_key(f".include {im3}/header.spice\ntran 1n 1u\n") == key
    (im3 / "header.spice").write_text(".temp -40\n")
    assert calibrate.calibration_key(f".include {im3}/header.spice\ntran 1n 1u\n") != key


def test_search_key_needs_the_logic_library(monkeypatch, tmp_path):
    cal, _ = search_setup(monkeypatch, tmp_path)
    (tmp_path / "build" / "cosim" / "fincal_cal_cosim.so").unlink()
    with pytest.raises(calibrate.RunError, match="make cosim"):
        calibrate.calibration_key(f".include {cal}/header.spice\n")


def test_calibration_runs_once_for_both_benches(monkeypatch, tmp_path):
    cal, im3 = search_setup(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, tmp_path, "Override trtol to 3\\ncode = 41\\n")
    first = calibrate.shared_calibration(f".include {cal}/header.spice\n", str(cal), TRTOL)
    second = calibrate.shared_calibration(f".include {im3}/header.spice\n", str(im3), TRTOL)
    assert first == second == {"code": 41.0}
    assert (tmp_path / "runs").read_text().count("run") == 1
    assert "code = 41" in (im3 / "calibration.log").read_text()


def test_calibration_without_its_time_step_control_is_an_error(monkeypatch, tmp_path):
    cal, _ = search_setup(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, tmp_path, "Reducing trtol to 1\\ncode = 41\\n")
    with pytest.raises(calibrate.RunError, match="Override trtol to 3"):
        calibrate.shared_calibration(f".include {cal}/header.spice\n", str(cal), TRTOL)


def test_failed_calibration_is_not_kept(monkeypatch, tmp_path):
    cal, im3 = search_setup(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, tmp_path, "Error: no such model\\n")
    for folder in (cal, im3):
        with pytest.raises(calibrate.RunError, match="no such model"):
            calibrate.shared_calibration(f".include {folder}/header.spice\n", str(folder), TRTOL)
    assert (tmp_path / "runs").read_text().count("run") == 2


def test_calibration_key_leaves_comments_out(monkeypatch, tmp_path):
    cal, im3 = search_setup(monkeypatch, tmp_path)
    (cal / "cells.spice").write_text("* The cells of bench cal\nr1 a b 1k\n")
    (im3 / "cells.spice").write_text("* The cells of bench im3\nr1 a b 1k\n")
    assert calibrate.calibration_key(f".include {cal}/cells.spice\n") == \
        calibrate.calibration_key(f".include {im3}/cells.spice\n")
