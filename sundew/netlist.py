"""Which view of a drawn cell a simulation netlist holds."""

import re


# drawn cells, which every bench simulates from their extraction: those of the filter, and with the
# replica's banks and the comparator those of the whole circuit
DRAWN_FILTER = ("opamp_core", "opamp_sense", "capbank2", "capbank7", "capbank14")
DRAWN_WHOLE = DRAWN_FILTER + ("capbank_rep", "comparator")


class NetlistError(ValueError):
    pass


def elements(text):
    """Element lines of a SPICE text, comments dropped, continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [" ".join(line.lower().split()) for line in lines]


def subckt(text, name):
    """Element lines of subcircuit `name`, or None where the text does not define it."""
    body = None
    for line in elements(text):
        words = line.split()
        if body is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
                body = []
        elif words[0] == ".ends":
            return body
        else:
            body.append(line)
    if body is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return None


def require_extracted(netlist_text, name, schematic_text):
    """Fail unless the netlist defines `name` as an extraction rather than its schematic.

    An extraction differs from the schematic and carries the wiring capacitors that the
    extractor adds, which the drawn schematic leaves out.
    """
    body = subckt(netlist_text, name)
    if body is None:
        raise NetlistError(f"the netlist does not define {name}")
    schematic = subckt(schematic_text, name)
    if schematic is None:
        raise NetlistError(f"the schematic does not define {name}")
    if sorted(body) == sorted(schematic):
        raise NetlistError(f"the netlist holds the schematic of {name}, not its extraction")
    if not any(re.match(r"c\S*\s", line) for line in body):
        raise NetlistError(f"{name} in the netlist carries no extracted capacitance")


def at_temperature(header, temp):
    """A simulation header with its one .temp line set to temp, in C."""
    pattern = re.compile(r"^[ \t]*\.temp\b.*$", re.M | re.I)
    count = len(pattern.findall(header))
    if count != 1:
        raise NetlistError(f"the header holds {count} .temp lines, not exactly one")
    if not re.search(r"^[ \t]*\.temp[ \t]+[-+0-9.eE]+[ \t]*$", header, re.M | re.I):
        raise NetlistError("the header's .temp line holds other than one temperature")
    return pattern.sub(f".temp {temp:g}", header)
