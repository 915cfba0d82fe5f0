# ==============================================================================
# test_wiring.py  -  extraction copy on the corner's capacitance factor
# ==============================================================================

from pathlib import Path

import pytest

from kemram import wiring

CASES = Path(__file__).parent / "cases" / "wiring"


def header(section, library=CASES / "cornerCAP.lib"):
    return f".lib /opt/pdk/models/cornerMOSlv.lib mos_ss\n.lib {library} {section}\n.temp -40\n"


# ------------------------------------------------------------------------------
# Scaled copy
# ------------------------------------------------------------------------------

def test_every_capacitor_keeps_its_value_and_gains_the_factor():
    text = wiring.scale_capacitors((CASES / "extracted.spice").read_text())
    capacitors = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert [words[3] for words in capacitors] == ["2.5e-17", "1.25e-15", "3f"]
    assert all(words[4:] == ["scale={cap_cpara}"] for words in capacitors)
    assert "X0 vdd a mid vdd sg13_lv_pmos" in text
    assert text.count("scale=") == 3


def test_a_garbled_value_fails():
    text = (CASES / "extracted.spice").read_text().replace("1.25e-15", "1.25x-15")
    with pytest.raises(ValueError, match="cannot read"):
        wiring.scale_capacitors(text)


def test_a_capacitor_already_scaled_fails():
    text = wiring.scale_capacitors((CASES / "extracted.spice").read_text())
    with pytest.raises(ValueError, match="cannot read"):
        wiring.scale_capacitors(text)


def test_a_netlist_without_capacitors_or_cut_short_fails():
    lines = (CASES / "extracted.spice").read_text().splitlines()
    with pytest.raises(ValueError, match="no capacitor"):
        wiring.scale_capacitors("\n".join(line for line in lines if not line.startswith("C")))
    with pytest.raises(ValueError, match="no complete subcircuit"):
        wiring.scale_capacitors("\n".join(lines[:-1]))


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(OSError):
        wiring.main(tmp_path / "absent.spice", tmp_path / "copy.spice")


# ------------------------------------------------------------------------------
# Factor of the corner
# ------------------------------------------------------------------------------

def test_factor_of_each_section():
    assert wiring.cap_factor(header("cap_wcs")) == pytest.approx(1.1)
    assert wiring.cap_factor(header("cap_bcs")) == pytest.approx(0.9)
    assert wiring.cap_factor(header("cap_typ")) == pytest.approx(1.0)


def test_a_header_without_a_cap_section_or_factor_fails():
    with pytest.raises(ValueError, match="no CAP section"):
        wiring.cap_factor(".lib /opt/pdk/models/cornerMOSlv.lib mos_ss\n")
    with pytest.raises(ValueError, match="no section"):
        wiring.cap_factor(header("cap_nominal"))
    with pytest.raises(ValueError, match="sets no cap_cpara"):
        wiring.cap_factor(header("cap_typ_stat"))
