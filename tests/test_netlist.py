from pathlib import Path

import pytest

from sundew.netlist import NetlistError, at_temperature, require_extracted, subckt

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


@pytest.mark.parametrize("temp, line", [(-20, ".temp -20"), (85, ".temp 85"), (27.5, ".temp 27.5")])
def test_header_at_temperature(temp, line):
    header = case("header.spice")
    moved = at_temperature(header, temp)
    assert [text for text in moved.splitlines() if text.startswith(".temp")] == [line]
    assert moved.replace(line, ".temp 27") == header


@pytest.mark.parametrize("header, message", [
    ("* tt\n.param vdd=1.8\n", "0 .temp lines"),
    ("* tt\n.temp 27\n.param vdd=1.8\n.TEMP 85\n", "2 .temp lines"),
    ("* tt\n.temp 27 85\n", "other than one temperature"),
    ("* tt\n.temp\n", "other than one temperature"),
    ("* tt\n.temp {t}\n", "other than one temperature"),
])
def test_header_without_one_temperature_fails(header, message):
    with pytest.raises(NetlistError, match=message):
        at_temperature(header, 85)
