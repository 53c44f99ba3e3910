import numpy as np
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


CALIBRATION = {"tone": 20e-3, "frequencies": (4e6, 8e6, 12e6), "parts": (), "trtol": ("Override trtol to 3",)}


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



def test_two_tones_keep_the_im3_sources():
    assert calibrate.tone_sources(2).splitlines() == [
        "vinp inp_source 0 dc 0.3 sin(0.3 {tone/2} {f1})",
        "vinp2 inp_source2 inp_source sin(0 {tone/2} {f2})",
        "vinn inn_source 0 dc 0.3 sin(0.3 {-tone/2} {f1})",
        "vinn2 inn_source2 inn_source sin(0 {-tone/2} {f2})",
        "rinp inp_source2 inp 100",
        "rinn inn_source2 inn 100"]


def test_three_tones_in_series():
    lines = calibrate.tone_sources(3).splitlines()
    assert "vinp3 inp_source3 inp_source2 sin(0 {tone/2} {f3})" in lines
    assert "vinn3 inn_source3 inn_source2 sin(0 {-tone/2} {f3})" in lines
    assert lines[-2:] == ["rinp inp_source3 inp 100", "rinn inn_source3 inn 100"]


def test_small_tones_are_small_and_coherent_over_the_record():
    assert calibrate.SMALL_TONES["tone"] <= 25e-3
    for frequency in calibrate.SMALL_TONES["frequencies"]:
        cycles = frequency * calibrate.BENCHES["cal"]["record_us"] * 1e-6
        assert cycles == pytest.approx(round(cycles)) and cycles >= 1


def composing(monkeypatch, tmp_path, text):
    monkeypatch.setattr(calibrate, "ROOT", str(tmp_path))
    (tmp_path / "circuit.inc").write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


def test_compose_places_the_tones(monkeypatch, tmp_path):
    composing(monkeypatch, tmp_path, "* tones\n$TONES\nxdut inp inn\n")
    deck = calibrate.compose("title", calibrate.tone_parameters(calibrate.SMALL_TONES), ["circuit.inc"])
    assert ".param f3=12000000.0" in deck
    assert "$TONES" not in deck
    assert "rinn inn_source3 inn 100\nxdut inp inn" in deck


def test_compose_without_tones_is_an_error(monkeypatch, tmp_path):
    composing(monkeypatch, tmp_path, "$TONES\n")
    with pytest.raises(calibrate.RunError, match="gives none"):
        calibrate.compose("title", {"bit0": 1}, ["circuit.inc"])


def cal_record(path, fc, delay):
    """A cal.dat of an ideal low-pass with a delay, over the cal bench's record from 1.55 us."""
    time = np.linspace(1.5e-6, 1.81e-6, 31001)
    stimulus = np.zeros_like(time)
    output = np.zeros_like(time)
    for frequency in calibrate.SMALL_TONES["frequencies"]:
        ratio = frequency / fc
        gain = np.exp(-2j * np.pi * frequency * delay) / (1 - ratio ** 2 + 1j * ratio * np.sqrt(2))
        phase = 2 * np.pi * frequency * time
        stimulus += calibrate.SMALL_TONES["tone"] * np.cos(phase)
        output += calibrate.SMALL_TONES["tone"] * abs(gain) * np.cos(phase + np.angle(gain))
    table = np.column_stack([time, 0.3 + stimulus / 2, 0.3 - stimulus / 2, 0.45 + output / 2, 0.45 - output / 2])
    np.savetxt(path, table, header="time v(inp) v(inn) v(outp) v(outn)", comments=" ")


def test_cal_reads_the_cutoff_through_a_delay(monkeypatch, tmp_path, capsys):
    folder = search_setup(monkeypatch, tmp_path)
    for part in calibrate.BENCHES["cal"]["calibration"]["parts"]:
        (tmp_path / part).write_text("* part\n")
    cal_record(tmp_path / "cal.dat", 5.1e6, 1.6e-9)
    log = ("Override trtol to 3\\nReducing trtol to 1\\ncode = 42\\nrecord_from_us = 1.55\\n" +
           "".join(f"{name} = 1\\n" for name in calibrate.SEARCH_FIGURES if name != "code") +
           "power_mw = 3.8\\ncal_current_ua = 0.02\\n")
    fake_ngspice(monkeypatch, tmp_path, log)
    script = tmp_path / "bin" / "ngspice"
    script.write_text(script.read_text() + f"cp {tmp_path}/cal.dat .\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    calibrate.run("cal")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["code"] == "42"
    assert float(printed["fc_mhz"]) == pytest.approx(5.1, rel=1e-3)
    assert float(printed["fc_error_pct"]) == pytest.approx(2.0, abs=0.1)
    assert float(printed["q"]) == pytest.approx(1 / np.sqrt(2), rel=1e-2)


def test_supplies_stand_at_vdd_unless_ramped():
    assert calibrate.supply_sources(0) == "vdd vdd 0 {vdd}\nvddc vdd_cal 0 {vdd}"
    ramped = calibrate.supply_sources(20e-9).splitlines()
    assert ramped == ["vdd vdd 0 pwl(0 0 2e-08 {vdd})", "vddc vdd_cal 0 pwl(0 0 2e-08 {vdd})"]


def shunt_ngspice(monkeypatch, tmp_path, failure, failing="rshunt=1e+09", transient_op="code = 41"):
    """An ngspice on PATH whose operating point fails on a deck holding FAILING (ending with
    FAILURE), that prints TRANSIENT_OP after a transient operating point where the deck sets one,
    and that finds code 41 otherwise."""
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\nif grep -q '{calibrate.TRANSIENT_OP}' \"$2\"; then "
                      f"printf 'Note: Transient op started\\n{transient_op}\\n';"
                      f"elif grep -q '{failing}' \"$2\"; then echo 'Note: Transient op started';{failure} "
                      "else echo 'code = 41'; fi\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{script.parent}:/usr/bin:/bin")


def attempt_deck(decks):
    def deck(attempt):
        decks.append(attempt)
        shunt, transient_op = attempt
        return f"* deck\n.option rshunt={shunt:g}\n.control\n" + (f"{calibrate.TRANSIENT_OP}\n" if transient_op else "")
    return deck


def test_operating_point_failure_runs_again_with_the_next_shunt(monkeypatch, tmp_path):
    shunt_ngspice(monkeypatch, tmp_path, "")
    decks = []
    figures, _ = calibrate.simulate_attempts("search", attempt_deck(decks), str(tmp_path))
    assert figures == {"code": 41.0}
    assert decks == list(calibrate.ATTEMPTS[:2])


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path, "Error: no such vector\\n")
    with pytest.raises(calibrate.RunError, match="no such vector"):
        calibrate.simulate_attempts("search", lambda attempt: "* deck\n", str(tmp_path))
    assert (tmp_path / "runs").read_text().count("run") == 1


def test_a_run_that_exits_with_a_failed_operating_point_runs_again(monkeypatch, tmp_path):
    shunt_ngspice(monkeypatch, tmp_path, " exit 1;")
    figures, _ = calibrate.simulate_attempts("search", attempt_deck([]), str(tmp_path))
    assert figures == {"code": 41.0}


def test_the_transient_operating_point_comes_last(monkeypatch, tmp_path):
    shunt_ngspice(monkeypatch, tmp_path, "", failing="rshunt",
                  transient_op=f"{calibrate.TRANSIENT_OP_DONE}\\ncode = 41")
    decks = []
    figures, _ = calibrate.simulate_attempts("search", attempt_deck(decks), str(tmp_path))
    assert figures == {"code": 41.0}
    assert decks == list(calibrate.ATTEMPTS)
    assert decks[-1][1] and not any(transient_op for _, transient_op in decks[:-1])


def test_an_unfinished_transient_operating_point_fails(monkeypatch, tmp_path):
    shunt_ngspice(monkeypatch, tmp_path, "", failing="rshunt", transient_op="code = 41")
    with pytest.raises(calibrate.RunError, match="transient operating point did not finish"):
        calibrate.simulate_attempts("search", attempt_deck([]), str(tmp_path))


def test_every_attempt_failing_fails(monkeypatch, tmp_path):
    shunt_ngspice(monkeypatch, tmp_path, "", failing="rshunt",
                  transient_op="Error: Transient op failed, timestep too small")
    with pytest.raises(calibrate.RunError, match="timestep too small"):
        calibrate.simulate_attempts("search", attempt_deck([]), str(tmp_path))


def test_compose_sets_the_transient_operating_point_only_in_its_attempt(monkeypatch, tmp_path):
    monkeypatch.setattr(calibrate, "ROOT", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    (tmp_path / "bench.sp").write_text(".option rshunt=$RSHUNT\n.control\ntran 1n 10n\n.endc\n")
    plain = calibrate.compose("title", {}, ["bench.sp"], calibrate.ATTEMPTS[1])
    assert "rshunt=1e+10" in plain and calibrate.TRANSIENT_OP not in plain
    last = calibrate.compose("title", {}, ["bench.sp"], calibrate.ATTEMPTS[-1])
    assert f".control\n{calibrate.TRANSIENT_OP}\ntran 1n 10n" in last


def test_en_release_follows_the_ramp(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = {}

    def stop(calibration, directory):
        seen.update(calibration)
        raise calibrate.RunError("stopped")

    monkeypatch.setattr(calibrate, "search", stop)
    with pytest.raises(calibrate.RunError, match="stopped"):
        calibrate.run("power_up", en_after=0.3e-6)
    assert seen["en_release"] == pytest.approx(20e-9 + 0.3e-6)
    assert calibrate.BENCHES["power_up"]["calibration"]["en_release"] == pytest.approx(520e-9)


def test_en_release_needs_a_supply_ramp(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(calibrate.RunError, match="no supply ramp"):
        calibrate.run("cal", en_after=0.3e-6)
