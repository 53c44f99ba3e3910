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
