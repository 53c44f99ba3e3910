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


CALIBRATION = {"tone": 25e-3, "f1": 4e6, "f2": 8e6, "parts": (), "trtol": ("Override trtol to 3",)}


def search_setup(monkeypatch, tmp_path):
    """A project root with a logic library, and a run folder with a kit header and cells."""
    monkeypatch.setattr(calibrate, "ROOT", str(tmp_path))
    (tmp_path / "build" / "cosim").mkdir(parents=True)
    (tmp_path / "build" / "cosim" / "fincal_cal_cosim.so").write_bytes(b"logic")
    benches = tmp_path / "benches"
    benches.mkdir()
    for part in (calibrate.LOGIC, calibrate.CIRCUIT):
        (tmp_path / part).write_text("* part\n")
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* kit\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return folder


def test_every_search_is_run(monkeypatch, tmp_path):
    folder = search_setup(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, tmp_path, "Override trtol to 3\\ncode = 41\\n")
    assert calibrate.search(CALIBRATION, str(folder)) == {"code": 41.0}
    assert calibrate.search(CALIBRATION, str(folder)) == {"code": 41.0}
    assert (tmp_path / "runs").read_text().count("run") == 2
    assert not (tmp_path / "build" / "calibration").exists()


def test_search_without_its_time_step_control_is_an_error(monkeypatch, tmp_path):
    folder = search_setup(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, tmp_path, "Reducing trtol to 1\\ncode = 41\\n")
    with pytest.raises(calibrate.RunError, match="Override trtol to 3"):
        calibrate.search(CALIBRATION, str(folder))


def test_search_needs_the_logic_library(monkeypatch, tmp_path):
    folder = search_setup(monkeypatch, tmp_path)
    (tmp_path / "build" / "cosim" / "fincal_cal_cosim.so").unlink()
    with pytest.raises(calibrate.RunError, match="make cosim"):
        calibrate.search(CALIBRATION, str(folder))


def test_failed_search_is_an_error(monkeypatch, tmp_path):
    folder = search_setup(monkeypatch, tmp_path)
    fake_ngspice(monkeypatch, tmp_path, "Error: no such model\\n")
    with pytest.raises(calibrate.RunError, match="no such model"):
        calibrate.search(CALIBRATION, str(folder))

