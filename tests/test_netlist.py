from pathlib import Path

import pytest

from sundew.netlist import NetlistError, require_extracted, subckt

CASES = Path(__file__).parent / "cases" / "netlist"
SCHEMATIC = (CASES / "schematic.spice").read_text()


def case(name):
    return (CASES / name).read_text()


def test_extraction_accepted():
    require_extracted(case("extracted.spice"), "half", SCHEMATIC)


def test_schematic_refused():
    with pytest.raises(NetlistError, match="schematic of half"):
        require_extracted(SCHEMATIC, "half", SCHEMATIC)


def test_schematic_in_other_layout_refused():
    with pytest.raises(NetlistError, match="schematic of half"):
        require_extracted(case("as_schematic.spice"), "half", SCHEMATIC)


def test_no_wiring_refused():
    with pytest.raises(NetlistError, match="no extracted capacitance"):
        require_extracted(case("renamed_no_wiring.spice"), "half", SCHEMATIC)


def test_missing_cell_refused():
    with pytest.raises(NetlistError, match="does not define other"):
        require_extracted(case("extracted.spice"), "other", SCHEMATIC)


def test_unterminated_refused():
    with pytest.raises(NetlistError, match="no .ends"):
        require_extracted(case("unterminated.spice"), "half", SCHEMATIC)


def test_continuation_joined():
    body = subckt(SCHEMATIC, "half")
    assert len(body) == 2
    assert body[0].endswith("ps=33.58")
