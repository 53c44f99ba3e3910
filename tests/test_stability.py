from pathlib import Path

import pytest

import stability

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/layout/integrator.pex.spice"

OTA = """
.subckt ota outp outn vocm vdd vss
xrcmp outp vcms vss rppd w=0.5u l=116u b=0
xccmp outp vcms cap_cmim w=11.5u l=11.5u
xm8sf vcmfb vcms cmtail cmtail sg13_lv_pmos w=28u l=0.35u ng=4
xm8ss vcmlong vcms cmtail cmtail sg13_lv_pmos
+ w=14u l=0.35u ng=2
xm8r vcmd vocm cmtail cmtail sg13_lv_pmos w=42u l=0.35u ng=6
xm9f vcmfb vcmfb vss vss sg13_lv_nmos w=2.5u l=1u
.ends ota
"""

EXTRACTION = """
.subckt integrator outp outn vocm vdd vss
X1 xota.vcmfb xota.vcms xota.cmtail xota.cmtail sg13_lv_pmos w=7u l=0.35u
X2 xota.cmtail xota.vcms xota.vcmfb xota.cmtail sg13_lv_pmos w=7u l=0.35u
X3 xota.vcmfb xota.vcms xota.cmtail xota.cmtail sg13_lv_pmos w=7u l=0.35u
X4 xota.cmtail xota.vcms xota.vcmfb xota.cmtail sg13_lv_pmos w=7u l=0.35u
X5 xota.vcmlong xota.vcms xota.cmtail xota.cmtail sg13_lv_pmos w=7u l=0.35u
X6 xota.cmtail xota.vcms xota.vcmlong xota.cmtail sg13_lv_pmos w=7u l=0.35u
X7 xota.vcmd vocm xota.cmtail xota.cmtail sg13_lv_pmos w=7u l=0.35u
C1 xota.vcms vss 2f
.ends integrator
"""


def gates(text, net):
    """Names of the MOSFETs whose gate is on net."""
    found = []
    for line in stability.logical_lines(text):
        device = stability.mosfet(line)
        if device and device[1][1] == net:
            found.append(device[0])
    return sorted(found)


def test_error_amplifier_gates_move_and_nothing_else():
    text, notes = stability.break_cm_loops(OTA)
    assert gates(text, "vcmg") == ["xm8sf", "xm8ss"]
    assert gates(text, "vcms") == []
    assert "xrcmp outp vcms vss" in text and "xccmp outp vcms" in text
    assert "xm8sf vcmfb vcmg cmtail cmtail" in text
    assert "xm8r vcmd vocm cmtail" in text
    assert notes == ["ota: xm8sf, xm8ss moved to vcmg"]


def test_an_extra_gate_on_the_sense_node_fails():
    extra = OTA.replace("xm9f vcmfb vcmfb", "xm9f vcmfb vcms")
    with pytest.raises(stability.BenchError, match="xm8sf, xm8ss, xm9f"):
        stability.break_cm_loops(extra)


def test_a_missing_gate_fails():
    with pytest.raises(stability.BenchError, match="are xm8sf, not"):
        stability.break_cm_loops(OTA.replace("xm8ss vcmlong vcms", "xm8ss vcmlong vocm"))
    with pytest.raises(stability.BenchError, match="none"):
        stability.break_cm_loops(OTA.replace(" vcms cmtail", " vocm cmtail"))


def test_a_netlist_without_an_ota_fails():
    with pytest.raises(stability.BenchError, match="none of the OTA cells"):
        stability.break_cm_loops(EXTRACTION)


def test_extracted_fingers_move_when_they_add_up():
    text, notes = stability.break_cm_loops(OTA + EXTRACTION, ("integrator",))
    assert gates(text, "xota.vcmg") == ["x1", "x2", "x3", "x4", "x5", "x6"]
    assert "C1 xota.vcms vss 2f" in text
    assert notes[-1] == "integrator: 6 extracted devices moved to xota.vcmg"


@pytest.mark.parametrize("change", [("X6 xota.cmtail xota.vcms", "X6 xota.cmtail xota.vcmd"),
                                    ("X7 xota.vcmd vocm", "X7 xota.vcmd xota.vcms")])
def test_extracted_fingers_that_do_not_add_up_fail(change):
    with pytest.raises(stability.BenchError, match="fingers"):
        stability.break_cm_loops(OTA + EXTRACTION.replace(*change), ("integrator",))


def test_an_extraction_without_the_gates_fails():
    with pytest.raises(stability.BenchError, match="0 extracted devices"):
        stability.break_cm_loops(OTA + EXTRACTION.replace(" xota.vcms ", " xota.vcmd "), ("integrator",))


def test_the_project_cells_break_at_both_otas():
    text, notes = stability.netlist("", drawn=False)
    assert notes == ["ota: xm8sf, xm8ss moved to vcmg", "replica_ota: xm8sf, xm8ss moved to vcmg"]
    assert ".subckt biquad" in text and "cvgap vgap vss 40f" in text


def test_the_schematic_is_not_taken_for_a_drawn_integrator():
    with pytest.raises(stability.BenchError, match="schematic"):
        stability.netlist("", drawn=True)


def test_the_drawn_integrator_loses_its_wire_estimates_and_breaks():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing: run make layout-pex"
    text, notes = stability.netlist(EXTRACTED.read_text(), drawn=True)
    assert notes[-1].startswith("integrator: ") and "cvgap" not in text
    with pytest.raises(stability.BenchError, match="run with --drawn"):
        stability.netlist(EXTRACTED.read_text(), drawn=False)


def test_a_log_with_an_error_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: gmin stepping failed\nNo. of Data Rows : 281\n")
    stability.check_log(log)
    log.write_text("Error: no such vector xrep.xota.vcmg\n")
    with pytest.raises(stability.BenchError, match="no such vector"):
        stability.check_log(log)


def test_without_signoff_the_command_stops(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stability.main([]) == 2
