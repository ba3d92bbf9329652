"""Merge the parallel fingers of an extracted netlist into one instance with m and mult.

Magic writes every finger and every MIM unit cell as an instance of its own. Fingers that share
all their nets, model and size are one device to the simulator, so each group becomes a single
instance with m = mult = N (mult keeps the kit's mismatch scaling) and drain and source areas
averaged, which keeps their sum. Everything else passes through unchanged.

usage: python3 -m sundew.parallel EXTRACTED.spice MERGED.spice
"""

import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def _device(line):
    words = line.split()
    models = [i for i, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
    if not models:
        raise NetlistError(f"no kit model on instance line: {line}")
    at = models[0]
    nets, model = words[1:at], words[at]
    params = {}
    for word in words[at + 1:]:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        key, value = word.split("=", 1)
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"unreadable value {word!r} in: {line}") from None
    if {"m", "mult"} & params.keys():
        raise NetlistError(f"instance already multiplied: {line}")

    # drain and source are interchangeable, so name them in one order
    if "fet" in model and len(nets) == 4 and nets[0] > nets[2]:
        nets = [nets[2], nets[1], nets[0], nets[3]]
        swapped = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        params = {swapped.get(key, key): value for key, value in params.items()}
    size = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTIONS))
    return (tuple(nets), model, size), params


def merge(text):
    out = []
    groups = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if groups is not None:
                raise NetlistError(f"line {number}: .subckt inside a subcircuit")
            out.append(line)
            groups, order, passive = {}, [], []
        elif head == ".ends":
            if groups is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            for index, key in enumerate(order, 1):
                nets, model, size = key
                members = groups[key]
                fields = [f"{k}={v:g}" for k, v in size]
                for junction in JUNCTIONS:
                    values = [p[junction] for p in members if junction in p]
                    if values:
                        fields.append(f"{junction}={sum(values) / len(values):g}")
                if len(members) > 1:
                    fields.append(f"m={len(members)} mult={len(members)}")
                out.append(f"X{index} {' '.join(nets)} {model} {' '.join(fields)}")
            out.extend(passive)
            out.append(line)
            groups = None
        elif groups is not None and head.startswith("x"):
            key, params = _device(line)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append(params)
        elif groups is not None and head.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        elif groups is not None:
            passive.append(line)
        else:
            out.append(line)
    if groups is not None:
        raise NetlistError("the last subcircuit has no .ends")
    if not any(line.split()[:1] == [".subckt"] for line in out):
        raise NetlistError("no subcircuit in the netlist")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source, target = Path(argv[1]), Path(argv[2])
    merged = merge(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with parallel devices merged by sundew/parallel.py\n" + merged)


if __name__ == "__main__":
    main(sys.argv)
