"""Comparator layout: the input pair common-centroid in two rows (ABBA over BAAB) with dummies in
its own n-well on the tail, the latch and reset switches mirrored about the pair's axis below it,
and the tail, bias diode and the logic's pfets in a well on vdd above it.

usage: $PYTHON_EXE layout/comparator.py OUT_DIR [--junctions]
"""

import sys
from pathlib import Path

import klayout.db as db

from primitives import STRIP, TRACK, Cell, Devices, Row, island_width, snap

DRAINS = {
    "xpair_p": "inner_m", "xpair_n": "inner_p", "xdummy_m": "inner_m", "xdummy_p": "inner_p",
    "xdiode": "ib", "xtail": "tail", "xlatch_p": "inner_p", "xlatch_m": "inner_m",
    "xreset_p": "inner_p", "xreset_m": "inner_m", "xclock_p": "clock_bar", "xclock_n": "clock_bar",
    "xset": "state_bar", "xclear": "state", "xkeep_state_p": "state", "xkeep_state_n": "state",
    "xkeep_bar_p": "state_bar", "xkeep_bar_n": "state_bar", "xout_p": "q", "xout_n": "q",
    "xdummy_out_p": "dummy", "xdummy_out_n": "dummy",
}
GAP = 1.0


def short_gate(cell, row, x0, length, count=1):
    """Poly head under the gate contact of a finger narrower than the contact."""
    for i in range(count):
        x = snap(x0 + STRIP + length / 2 + i * (length + STRIP))
        cell.square("poly", x, row.y0 - 0.55, 0.33)


def place(cell, row, x, width, length, strips, gates, names, side, tap=None):
    """An island whose inner edge is at x, growing away from the axis on side -1 or +1."""
    w = island_width(len(gates), length)
    x0 = x - w if side < 0 else x
    row.island(x0, width, length, strips, gates, names, DRAINS, tap=tap)
    if length < 0.33:
        short_gate(cell, row, x0, length, len(gates))
    return x0 if side < 0 else x0 + w


def comparator(layout):
    cell = Cell(layout, "comparator")
    devices = Devices()

    # latch and reset switches, mirrored about x = 0, then the logic's nfets
    # each inner node's gates lie on the side of its set or clear switch and its drains on the
    # other, so the two inner nodes share one gate track and one strip track, each on its own side,
    # with the same neighbours; the clock_bar track beside them reaches past both
    n_gates = [("inner_p", "inner_m"), "clock_bar", "state_bar", "state", "clk"]
    n_strips = [("inner_m", "inner_p"), "vss", "clock_bar", "state", "state_bar", "q", "dummy"]
    nrow = Row(cell, devices, 0.0, 4.0, n_gates, n_strips, False)
    w = island_width(2, 2.0)
    nrow.island(-w / 2, 4.0, 2.0, ["inner_m", "vss", "inner_p"], ["inner_p", "inner_m"],
                ["xlatch_m", "xlatch_p"], DRAINS, tap="vss")
    left, right = -w / 2 - GAP, w / 2 + GAP
    left = place(cell, nrow, left, 0.42, 1.0, ["vss", "inner_m"], ["clock_bar"], ["xreset_m"], -1) - GAP
    right = place(cell, nrow, right, 0.42, 1.0, ["inner_p", "vss"], ["clock_bar"], ["xreset_p"], 1) + GAP
    left = place(cell, nrow, left, 0.5, 0.15, ["state_bar", "vss"], ["inner_p"], ["xset"], -1) - GAP
    right = place(cell, nrow, right, 0.5, 0.15, ["vss", "state"], ["inner_m"], ["xclear"], 1) + GAP
    left = place(cell, nrow, left, 0.42, 1.0, ["vss", "state_bar"], ["state"], ["xkeep_bar_n"], -1) - GAP
    right = place(cell, nrow, right, 0.42, 1.0, ["state", "vss"], ["state_bar"], ["xkeep_state_n"], 1) + GAP
    left = place(cell, nrow, left, 1.0, 0.15, ["q", "vss"], ["state_bar"], ["xout_n"], -1) - GAP
    right = place(cell, nrow, right, 1.0, 0.15, ["vss", "dummy"], ["state"], ["xdummy_out_n"], 1) + GAP
    place(cell, nrow, left, 0.5, 0.15, ["clock_bar", "vss"], ["clk"], ["xclock_n"], -1)
    nrow.taps("vss", 4.0)

    # input pair, 4 fingers of 25 um a device, ABBA over BAAB, a dummy at each end of a row
    # the second row takes the tracks of the two sides in the other order, so that each side lies
    # beside the tail's and vdd's tracks equally
    pair_gates = ["inp", "inn", "vdd"]
    pair_strips = ["tail", "inner_m", "inner_p"]
    pair_w = island_width(6, 4.0)
    rows = []
    y = nrow.top() + 1.0 + 0.55 + 0.75 + TRACK * (len(pair_gates) - 1) + TRACK
    for a, b, da, db_, dummy in (("inp", "inn", "inner_m", "inner_p", "xdummy_m"),
                                 ("inn", "inp", "inner_p", "inner_m", "xdummy_p")):
        row = Row(cell, devices, y, 25.0, pair_gates, pair_strips, True)
        pair_gates = ["inn", "inp", "vdd"]
        pair_strips = ["tail", "inner_p", "inner_m"]
        name = {"inp": "xpair_p", "inn": "xpair_n"}
        row.island(-pair_w / 2, 25.0, 4.0, ["tail", da, "tail", db_, "tail", da, "tail"],
                   ["vdd", a, b, b, a, "vdd"], [dummy, name[a], name[b], name[b], name[a], dummy],
                   DRAINS, lvt=True, tap="tail")
        row.taps("tail", 25.0)
        rows.append(row)
        y = row.top() + 1.0 + 0.55 + 0.75 + TRACK * (len(pair_gates) - 1) + TRACK

    # tail and bias diode, then the logic's pfets, in a well on vdd
    # the lowest track, vdd as long as the second pair row's vdd track, gives the upper row's top
    # inner node the same neighbour as the lower row's
    p_gates = ["ib", "clk", "state_bar", "state", "vdd"]
    p_strips = ["tail", "ib", "vdd", "clock_bar", "state", "state_bar", "q", "dummy"]
    y = rows[-1].top() + 1.0 + 0.55 + 0.75 + TRACK * (len(p_gates) - 1) + TRACK
    prow = Row(cell, devices, y, 4.0, p_gates, p_strips, True)
    w = island_width(6, 2.0)
    prow.island(-w / 2, 4.0, 2.0, ["ib", "vdd", "tail", "vdd", "tail", "vdd", "tail"], ["ib"] * 6,
                ["xdiode"] + ["xtail"] * 5, DRAINS, tap="vdd")
    left, right = -w / 2 - GAP, w / 2 + GAP
    left = place(cell, prow, left, 0.42, 2.0, ["vdd", "state_bar"], ["state"], ["xkeep_bar_p"], -1) - GAP
    right = place(cell, prow, right, 0.42, 2.0, ["state", "vdd"], ["state_bar"], ["xkeep_state_p"], 1) + GAP
    left = place(cell, prow, left, 2.0, 0.15, ["q", "vdd"], ["state_bar"], ["xout_p"], -1) - GAP
    right = place(cell, prow, right, 2.0, 0.15, ["vdd", "dummy"], ["state"], ["xdummy_out_p"], 1) + GAP
    place(cell, prow, left, 1.0, 0.15, ["clock_bar", "vdd"], ["clk"], ["xclock_p"], -1)
    prow.taps("vdd", 4.0)
    for x in rows[1].gates.reach["vdd"]:
        prow.gates.connect("vdd", x)

    # n-wells: the pair's on the tail, the rest on vdd
    # the pair's well reaches past the upper row's strip tracks as far as the rows' spacing to the
    # other well allows, so that the upper row's inner tracks lie over it as the lower row's do
    # (the well's edge under the upper row's inner_p track gave inner_m 0.6 fF more to tail)
    for row_list, top in ((rows, prow.y0 - 1.0 - 1.4), ([prow], prow.y0 + prow.height + 1.3)):
        x1 = min(r.left for r in row_list) - 0.605 - 0.205 - 0.5
        x2 = max(r.right for r in row_list) + 0.605 + 0.205 + 0.5
        cell.box("nwell", x1, row_list[0].y0 - 1.0, x2, top)

    # risers on met3, the pair's nets mirrored about the axis, vdd on both sides; each inner node
    # rises from its gate track and from its strip track apart, so that neither track crosses
    # the axis
    # the risers of the nets that move at the clock edge run outside the rows, since one over an
    # inner node's track kicked that node alone
    outside = snap(min(r.left for r in [nrow] + rows + [prow]) - 2.0)
    nrow.gates.connect("clock_bar", snap(nrow.right + 0.605))
    risers = [("tail", 0.0), ("inner_p", -1.0), ("inner_m", 1.0), ("inp", -2.0), ("inn", 2.0),
              ("inner_m", -3.0), ("inner_p", 3.0), ("vdd", -4.0), ("vdd", 4.0),
              ("state_bar", -5.0), ("state", 5.0), ("q", -6.0), ("dummy", 6.0),
              ("clock_bar", outside), ("clk", outside - 1.0), ("ib", outside - 2.0)]
    skip = {(1.0, nrow.strips), (3.0, nrow.gates)}
    all_rows = [nrow] + rows + [prow]
    for net, x in risers:
        ys = []
        for row in all_rows:
            for channel in (row.gates, row.strips):
                if (abs(x), channel) in skip:
                    continue
                if net in channel.tracks and channel.reach[net]:
                    ys.append(channel.y(net))
                    channel.connect(net, x)
                    cell.via2(x, channel.y(net))
        # each riser within the pair's width covers both pair rows, so that the strips and tracks
        # of the two inner nodes have the same metal over them in either row (the tail's over the
        # upper row's middle strip alone gave inner_m 0.4 fF more to tail)
        if abs(x) < pair_w / 2:
            ys += [min(rows[0].gates.tracks.values()), rows[1].top()]
        if len(ys) > 1:
            cell.vwire("met3", x, min(ys), max(ys), width=0.5)

    for row in all_rows:
        row.gates.draw()
        row.strips.draw()

    # ports on the met2 tracks, at their left ends
    labels = [(rows[0].gates, "inp"), (rows[0].gates, "inn"), (nrow.gates, "clk"),
              (prow.gates, "ib"), (nrow.strips, "q"), (prow.strips, "vdd"), (nrow.strips, "vss")]
    for channel, net in labels:
        x = snap(min(channel.reach[net]))
        y = channel.y(net)
        cell.pin("met2", net, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    return cell, devices


def main(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell, devices = comparator(layout)
    if "--junctions" in sys.argv:
        print("\n".join(devices.table()))
    layout.write(str(out / "comparator.gds"))


if __name__ == "__main__":
    main(next((a for a in sys.argv[1:] if not a.startswith("--")), "build/gds"))
