"""Every subcircuit name in cells/ stands for one body.

A chip's netlist gathers every cell's subcircuits into one list, nested definitions included, and
a reader of that list keeps one body a name. Two cells that define one name with different bodies
would then share one of them, so the cells' netlists, read as one list, must give each name one
body.
"""

from pathlib import Path

import pytest

from sundew.netlist import NetlistError, elements

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "cell_names"


def definitions(path):
    """(name, body) of every subcircuit in one file, nested ones included.

    A body is the port list and the subcircuit's own element lines; a nested definition is a
    definition of its own and not part of its parent's body.
    """
    found = []
    open_ = []
    for line in elements(path.read_text()):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path.name}: .subckt without a name")
            open_.append((words[1], [" ".join(words[2:])]))
        elif words[0] == ".ends":
            if not open_:
                raise NetlistError(f"{path.name}: .ends with no subcircuit open")
            name, body = open_.pop()
            if len(words) > 1 and words[1] != name:
                raise NetlistError(f"{path.name}: .ends {words[1]} closes {name}")
            found.append((name, tuple(body)))
        elif open_:
            open_[-1][1].append(line)
    if open_:
        raise NetlistError(f"{path.name}: {open_[-1][0]} has no .ends")
    return found


def clashes(paths):
    """Names defined with more than one body across `paths`, each with the files that define it."""
    bodies = {}
    for path in paths:
        for name, body in definitions(path):
            bodies.setdefault(name, {}).setdefault(body, []).append(path.name)
    return {name: sorted(f for files in seen.values() for f in files)
            for name, seen in bodies.items() if len(seen) > 1}


def test_cells_give_each_name_one_body():
    paths = sorted((ROOT / "cells").glob("*.spice"))
    assert paths, "no cells/*.spice found"
    assert clashes(paths) == {}


def test_clash_of_nested_names_found():
    assert clashes([CASES / "first.spice", CASES / "clash.spice"]) == {
        "seg": ["clash.spice", "first.spice"]}


def test_same_body_spelled_otherwise_accepted():
    assert clashes([CASES / "first.spice", CASES / "same.spice"]) == {}


def test_nested_body_kept_apart_from_its_parent():
    names = dict(definitions(CASES / "first.spice"))
    assert names["first"] == ("a b vss", "xs a b vss seg")
    assert names["seg"] == ("a b vss", "xa a b vss sky130_fd_pr__res_high_po w=0.35 l=10")


@pytest.mark.parametrize("case, message", [
    ("unterminated.spice", "closes seg"),
    ("stray_ends.spice", "no subcircuit open"),
    ("open_at_end.spice", "fifth has no .ends"),
])
def test_unbalanced_definitions_fail(case, message):
    with pytest.raises(NetlistError, match=message):
        definitions(CASES / case)
