"""Capacitor bank layouts: capbank2, capbank7, capbank14 and capbank_rep.

One array of unit rows: each row of the array is one unit, its cells on one met3 bottom-plate
strip. The rows are ordered so that every branch lies symmetric about the array's centre row,
which holds the one-unit branch: a gradient along the rows is common to every unit, and one
across them cancels in every branch's centroid. A ring of dummy cells (both plates on one net)
gives every active cell the same neighbours. Each row's strip reaches its branch's met3 trunk at
the side by a met2 tab, and the trunks come down to the switches' row under the array.

usage: $PYTHON_EXE layout/capbank.py OUT_DIR [--junctions]
"""

import sys
from pathlib import Path

import klayout.db as db

from primitives import (MIM, STRIP, TRACK, Cell, Channel, Devices, Row, add_junctions, diffusion, snap, spread,
                        tap_column)

# cells a unit, fixed units (in cells) and switch finger width, as in each schematic
BANKS = {
    "capbank2": dict(cells=2, fixed=32, width=1.0, hold="hold"),
    "capbank7": dict(cells=7, fixed=112, width=3.5, hold="top"),
    "capbank14": dict(cells=14, fixed=224, width=7.0, hold="top"),
    "capbank_rep": dict(cells=2, fixed=31, width=1.0, hold=None),
}
BITS = 5
# column pitch of the cells in a row (one bottom plate), row pitch between bottom plates: met3
# must keep 1.34 um from another plate's MIM (Magic's capm.11), with 0.15 um of met3 round each
COLUMN = MIM + 0.84
ROW = 5.0
# in the c1 banks an open branch's plate sits at the top plate and a closed one's at sw, so the
# coupling between two rows' plates counts whenever their branches differ. A met3 shield on the
# top plate's net between every two rows takes that coupling: each row then couples to the top
# plate alike, so every unit carries the same share. The shield keeps 1.34 um from each MIM.
SHIELDED_ROW = 6.55
SHIELD = (MIM + 1.35, MIM + 1.69)
EDGE = 0.15
# met3 trunks at the array's left, one a bottom-plate net
TRUNK_PITCH = 1.0


def row_order(fixed_rows):
    """Branch of each row, bottom to top: 'f' for the fixed part, k for branch k.

    The outer two rows a side are fixed units, which absorb the edge of the array; inside them
    each branch's rows are spread evenly from the centre outwards, and the lower half mirrors the
    upper, so every branch's centroid is the centre row (branch 0).
    """
    side_fixed = fixed_rows // 2
    counts = {k: 2 ** (k - 1) for k in range(1, BITS)}
    counts["f"] = side_fixed - 2
    total = sum(counts.values())
    placed = {key: 0 for key in counts}
    side = []
    for position in range(total):
        key = max(counts, key=lambda b: (counts[b] * (position + 0.5) / total - placed[b], counts[b]))
        placed[key] += 1
        side.append(key)
    side += ["f", "f"]
    return list(reversed(side)) + [0] + side


def plate(k):
    return "sw" if k == "f" else f"bottom{k}"


def draw_row(cell, y, slots, net_left_via):
    """One row of cells at height y. slots: 'A' active (top plate on top), 'D' dummy with both
    plates on the row's bottom plate, 'T' dummy with both plates on top (the ring's rows).
    """
    count = len(slots)
    width = count * COLUMN - 0.84
    left, right = -2.0, width + 1.2
    cell.box("met3", left, y - EDGE, right, y + MIM + EDGE)
    for c, kind in enumerate(slots):
        cell.mim_array(c * COLUMN, y, 1, 1)
    mid = y + MIM / 2
    # straps between neighbours of one net; a dummy run at an end reaches the bottom plate
    # through a via3 beyond the end cell
    for c in range(count - 1):
        if slots[c] == slots[c + 1] or {slots[c], slots[c + 1]} == {"T"}:
            x = c * COLUMN
            cell.box("met4", x + MIM - 0.35, mid - 0.25, x + COLUMN + 0.35, mid + 0.25)
    shorted = "T" if slots[0] == "T" else "D"
    if slots[0] == shorted:
        cell.box("met4", -0.85, mid - 0.25, 0.35 + 0.5, mid + 0.25)
        cell.via3(-0.6, mid)
    if slots[-1] == shorted:
        x = (count - 1) * COLUMN
        cell.box("met4", x + MIM - 0.85, mid - 0.25, x + MIM + 0.85, mid + 0.25)
        cell.via3(x + MIM + 0.6, mid)
    if shorted == "T":
        for c in range(count - 1):
            cell.via3(c * COLUMN + MIM + 0.42, mid)
    return left, right


def join_rows(cell, y, lower, upper, pitch, shield):
    """Top-plate straps across the gap between two rows, at every column where both are top,
    and the shield between the rows, tied to them."""
    if shield:
        cell.box("met3", -2.0, y + SHIELD[0], len(lower) * COLUMN - 0.84 + 1.2, y + SHIELD[1])
    for c, (a, b) in enumerate(zip(lower, upper)):
        if a in "AT" and b in "AT":
            x = c * COLUMN + MIM / 2
            cell.box("met4", x - 0.25, y + MIM - 0.35, x + 0.25, y + pitch + 0.35)
            if shield:
                cell.square("via3", x, y + sum(SHIELD) / 2, 0.2)


def switch_island(row, x0, width, strips, gates, names, drains):
    """An island of 0.15 um nfet fingers. A contacted poly head is wider than the finger pitch
    allows, so the gate contacts alternate between two heights under the island."""
    cell, y0, length = row.cell, row.y0, 0.15
    count = len(gates)
    strip_x, gate_x, x1 = diffusion(cell, x0, y0, width, length, count, pmos=False)
    for x, net in zip(strip_x, strips):
        y = row.strips.y(net)
        cell.vwire("met1", x, y0 + 0.3, y)
        cell.via1(x, y)
        row.strips.connect(net, x)
    for i, (x, net) in enumerate(zip(gate_x, gates)):
        gy = y0 - (0.55 if i % 2 == 0 else 1.15)
        cell.box("poly", x - length / 2, gy, x + length / 2, y0 + width + 0.13)
        cell.box("poly", x - 0.165, gy - 0.165, x + 0.165, gy + 0.165)
        cell.square("licon", x, gy, 0.17)
        cell.mcon(x, gy)
        y = row.gates.y(net)
        cell.vwire("met1", x, gy, y)
        cell.via1(x, y)
        row.gates.connect(net, x)
    cell.box("npc", gate_x[0] - 0.185, y0 - 1.15 - 0.185, gate_x[-1] + 0.185, y0 - 0.55 + 0.185)
    add_junctions(row.devices, width, strips, names, drains)
    row.left = x0 if row.left is None else min(row.left, x0)
    row.right = x1 if row.right is None else max(row.right, x1)
    return x1


def switch_row(cell, devices, y0, height, gates, strips, pmos):
    """A row of islands with its gate tracks under and its strip tracks over it."""
    row = Row(cell, devices, y0, height, gates, strips, pmos)
    if not pmos:
        # gate tracks under the lower of the two contact heights
        row.gates = Channel(cell, y0 - 1.15 - TRACK - 0.05, -TRACK, gates)
    return row


def row_taps(cell, row, xs, net, well):
    """Tap columns at xs, tied to the row's track of net."""
    for x in xs:
        tap_column(cell, x, row.y0, row.y0 + row.height, well)
        y = row.strips.y(net)
        cell.vwire("met1", x, row.y0 + 0.3, y)
        cell.via1(x, y)
        row.strips.connect(net, x)


def bank(layout, name, cells, fixed, width, hold):
    """A c2 bank or the replica's: the branches' plates on trunks to two rows of switches."""
    cell = Cell(layout, name)
    devices = Devices()
    pull = hold is None
    fixed_rows = -(-fixed // cells)
    order = row_order(fixed_rows)
    plates = ["sw"] + [plate(k) for k in range(BITS - 1, -1, -1)]
    drains = {f"x{kind}{k}": plate(k) for k in range(BITS) for kind in ("switch", "hold", "pull")}
    height = max(width, 1.0)

    # the switches (d_k, plate to sw) and the hold fingers (n_k, plate to hold or to the top
    # plate), or in capbank_rep the long pfet pull-ups to vdd in an n-well. Both sets lie in one
    # row under a wide array; under a narrow one they take a row each, so that neither row is
    # much wider than the array.
    fingers = 2 ** BITS - 1
    row_width = fingers * (0.15 + 0.36) + BITS * (0.36 + 1.21)
    array_width = (cells + 2) * COLUMN
    split = pull or 2 * row_width > array_width
    if split:
        if pull:
            lower = switch_row(cell, devices, 0.0, 1.0, [f"d{k}" for k in range(BITS)],
                               ["vdd"] + [plate(k) for k in range(BITS)], True)
            x = 0.0
            for k in range(BITS):
                x = snap(lower.island(x, 0.42, 1.0, ["vdd", plate(k)], [f"d{k}"], [f"xpull{k}"], drains) + 1.21)
            wells = [snap(-0.605), snap(x - 0.605)]
            row_taps(cell, lower, wells, "vdd", True)
            cell.box("nwell", wells[0] - 0.205 - 0.5, -1.0, wells[-1] + 0.205 + 0.5, 1.0 + 1.3)
        else:
            lower = switch_row(cell, devices, 0.0, height, [f"n{k}" for k in range(BITS)],
                               ["vss", hold] + [plate(k) for k in range(BITS)], False)
        y = snap(lower.top() + 1.0 + 1.15 + 0.75 + TRACK * BITS)
        upper = switch_row(cell, devices, y, height, [f"d{k}" for k in range(BITS)],
                           ["vss", "sw"] + [plate(k) for k in range(BITS)], False)
    else:
        upper = lower = switch_row(cell, devices, 0.0, height,
                                   [f"d{k}" for k in range(BITS)] + [f"n{k}" for k in range(BITS)],
                                   ["vss", "sw", hold] + [plate(k) for k in range(BITS)], False)
    # each branch's fingers on shared strips; a substrate tap between islands keeps every finger
    # near one (LU.2)
    x = 0.0
    for row, kind, gate, far in ((upper, "switch", "d", "sw"), (lower, "hold", "n", hold)):
        if kind == "hold" and pull:
            continue
        if split:
            x = 0.0
        taps = [snap(x - 0.605)]
        for k in range(BITS):
            strips, gates = [far], []
            for i in range(2 ** k):
                gates.append(f"{gate}{k}")
                strips.append(plate(k) if i % 2 == 0 else far)
            x1 = switch_island(row, x, width, strips, gates, [f"x{kind}{k}"] * len(gates), drains)
            taps.append(snap(x1 + 0.605))
            x = snap(x1 + 1.21)
        row_taps(cell, row, taps if split or kind == "switch" else taps[1:], "vss", False)

    # the array: a dummy row under and over the units, and a dummy cell at each row's ends
    base = snap(upper.top() + 4.0)
    slots_of = []
    half = fixed < cells * fixed_rows
    for k in order:
        slots = ["A"] * cells
        if k == "f" and half:
            # capbank_rep's half unit, at the array's edge with the fixed part
            slots = ["A"] * (fixed - cells * (fixed_rows - 1)) + ["D"] * (cells * fixed_rows - fixed)
            half = False
        slots_of.append(["D"] + slots + ["D"])
    ring = ["T"] * (cells + 2)
    rows = [ring] + slots_of + [ring]

    # met3 trunks at the array's left: the bottom plates nearest, then the nets that both rows
    # of switches carry
    channels = [(row, channel) for row in {upper: 0, lower: 0} for channel in (row.gates, row.strips)]
    shared = [net for net in upper.gates.tracks.keys() | upper.strips.tracks.keys()
              if split and (net in lower.gates.tracks or net in lower.strips.tracks)]
    nets = plates + sorted(net for net in shared if net not in plates)
    trunk_x = {net: -3.0 - i * TRUNK_PITCH for i, net in enumerate(nets)}
    reach = {net: [] for net in nets}
    # here an open plate sits at hold or vdd and a closed one at sw, all quiet nodes, so the
    # plates' mutual coupling and the trunks side by side move no charge from the top plate
    pitch = ROW
    for r, slots in enumerate(rows):
        y = base + r * pitch
        draw_row(cell, y, slots, None)
        if r + 1 < len(rows):
            join_rows(cell, y, slots, rows[r + 1], pitch, False)
        if 0 < r < len(rows) - 1:
            # the row's plate to its branch's trunk
            net = plate(order[r - 1])
            mid = snap(y + MIM / 2)
            cell.via2(-1.5, mid)
            cell.hwire("met2", mid, -1.5, trunk_x[net])
            cell.via2(trunk_x[net], mid)
            reach[net].append(mid)
    for net in nets:
        for _, channel in channels:
            if net in channel.tracks:
                track = channel.y(net)
                cell.via2(trunk_x[net], track)
                channel.connect(net, trunk_x[net])
                reach[net].append(track)
        cell.vwire("met3", trunk_x[net], min(reach[net]), max(reach[net]), width=0.5)

    top_x = snap((cells + 2) * COLUMN / 2)
    for _, channel in channels:
        channel.draw()

    # ports, each labelled once on a track
    top_y = base + (len(rows) - 1) * pitch + MIM / 2
    cell.pin("met4", "top", top_x - 0.25, top_y - 0.25, top_x + 0.25, top_y + 0.25)
    done = {"top"}
    for _, channel in channels:
        for net, xs in channel.reach.items():
            if net in done or net.startswith("bottom") or not xs:
                continue
            done.add(net)
            xm = snap(max(xs))
            ym = channel.y(net)
            cell.pin("met2", net, xm - 0.16, ym - 0.16, xm + 0.16, ym + 0.16)
    return cell, devices


def unit_switches(cell, devices, y, w, k, crossed):
    """Switch and hold finger of one unit row, beside it: strips sw, plate and top stacked along
    y with the fingers' width along x, gate heads on the side nearer the array. Returns the
    heights of the stubs to the lines: sw, top, d and n. The d stub runs under the island beside
    sw and the n stub over it beside top, or the other way round when crossed."""
    ym = snap(y + MIM / 2)
    ys = {"sw": snap(ym - 0.51), "plate": ym, "top": snap(ym + 0.51)}
    xr = -3.0
    xl = xr - w
    cell.box("diff", xl, ym - 0.69, xr, ym + 0.69)
    cell.box("nsdm", xl - 0.125, ym - 0.815, xr + 0.125, ym + 0.815)
    licons = spread(xl + 0.1, xr - 0.1, 0.17, 0.34)
    mcons = spread(licons[0] - 0.165, licons[-1] + 0.165, 0.17, 0.36)
    for yy in ys.values():
        for x in licons:
            cell.square("licon", x, yy, 0.17)
        cell.box("li", licons[0] - 0.165, yy - 0.085, licons[-1] + 0.165, yy + 0.085)
        for x in mcons:
            cell.square("mcon", x, yy, 0.17)
        cell.box("met1", mcons[0] - 0.145, yy - 0.16, mcons[-1] + 0.145, yy + 0.16)
    # gates: d between sw and the plate, n between the plate and top; heads staggered in x
    below, above = snap(ym - 1.3), snap(ym + 1.3)
    if crossed:
        below, above = above, below
    heads = {"d": (snap(ym - 0.255), xr + 0.4, below), "n": (snap(ym + 0.255), xr + 1.0, above)}
    for gy, hx, stub in heads.values():
        cell.box("poly", xl - 0.13, gy - 0.075, hx, gy + 0.075)
        cell.square("poly", hx, gy, 0.33)
        cell.square("licon", hx, gy, 0.17)
        cell.mcon(hx, gy)
        cell.via1(hx, gy)
        cell.vwire("met2", hx, gy, stub)
    cell.box("npc", xr + 0.215, heads["d"][0] - 0.185, xr + 1.185, heads["n"][0] + 0.185)
    # the plate strip up to the row's bottom plate, which reaches over the island
    xm = snap((xl + xr) / 2)
    cell.via1(xm, ym)
    cell.via2(xm, ym)
    for net in ("sw", "top"):
        cell.via1(mcons[0], ys[net])
    # junctions as Magic counts them: the plate strip shared by both fingers, the others whole
    end = (STRIP * w, 2 * (STRIP + w))
    shared = (STRIP * w / 2, STRIP + w)
    devices.add(f"xswitch{k}", shared, end)
    devices.add(f"xhold{k}", shared, end)
    return {"sw": (mcons[0], ys["sw"]), "top": (mcons[0], ys["top"]),
            f"d{k}": (xr + 0.4, heads["d"][2]), f"n{k}": (xr + 1.0, heads["n"][2])}, xl


def local_bank(layout, name, cells, fixed, width, hold):
    """A c1 bank. Here an open branch's plate sits at the top plate and a closed one's at sw, so
    any coupling between two branches' plates counts whenever their states differ, and a code
    step no longer adds one unit: long trunks side by side gave 0.16 LSB in capbank7. Each unit
    row therefore has its own switch and hold finger beside it (the branch's m fingers, one a
    row), and only the gate lines, a vss line, sw and top run along the array. Every unit then
    carries the same plate wiring, so its parasitics scale with the branch.

    A code edge swings a bit's d and n lines in opposite directions, so any coupling from a gate
    line to sw or top that its complement does not share puts charge on the inner nodes. Each
    bit's two lines lie side by side, a vss line keeps them from sw and top, and both stubs of a
    bit cross the same lines. Within a row the d stub runs beside sw's strip and the n stub
    beside top's. The rows above the centre cross the two stubs over, so that across a branch
    each gate line sees sw and top alike."""
    cell = Cell(layout, name)
    devices = Devices()
    fixed_rows = fixed // cells
    order = row_order(fixed_rows)
    ring = ["T"] * (cells + 2)
    rows = [ring] + [["D"] + ["A"] * cells + ["D"] for _ in order] + [ring]
    # a shield on the top plate's net between every two rows takes the rows' mutual coupling,
    # which an interleaved order would otherwise turn into steps (0.05 units a neighbour)
    pitch = SHIELDED_ROW
    base = 0.0
    x_island = -3.0 - width
    lines = ["top", "sw", "vss"] + [f"{gate}{k}" for k in range(BITS) for gate in "dn"]
    line_x = {net: snap(x_island - 1.3 - i * 0.8) for i, net in enumerate(lines)}
    centre = len(order) // 2
    reach = {net: [] for net in lines}
    for r, slots in enumerate(rows):
        y = base + r * pitch
        draw_row(cell, y, slots, None)
        # the plate reaches left over its switches
        cell.box("met3", x_island - 0.5, y - EDGE, -2.0, y + MIM + EDGE)
        if r + 1 < len(rows):
            join_rows(cell, y, slots, rows[r + 1], pitch, True)
            cell.box("met3", x_island - 0.5, y + SHIELD[0], -2.0, y + SHIELD[1])
        mid = snap(y + MIM / 2)
        if 0 < r < len(rows) - 1 and order[r - 1] != "f":
            stubs, _ = unit_switches(cell, devices, y, width, order[r - 1], r - 1 > centre)
        else:
            # fixed and ring rows: the plate straight to sw or to top
            net = "sw" if 0 < r < len(rows) - 1 else "top"
            cell.via2(x_island, mid)
            stubs = {net: (x_island, mid)}
        for net, (x, yy) in stubs.items():
            cell.hwire("met2", yy, x, line_x[net])
            cell.via2(line_x[net], yy)
            reach[net].append(yy)
    # substrate tap along the switches, within 15 um of every finger (LU.2)
    tap_x = -1.2
    low, high = base - 2.0, base + (len(rows) - 1) * pitch + MIM
    tap_column(cell, tap_x, base, high, False)
    cell.vwire("met1", tap_x, low - 1.0, base + 0.5)
    cell.pin("met1", "vss", tap_x - 0.16, low - 0.16, tap_x + 0.16, low + 0.16)
    # the vss line reaches the tap below the ends of the top and sw lines
    cell.via1(tap_x, low - 1.0)
    cell.hwire("met2", low - 1.0, tap_x, line_x["vss"])
    cell.via2(line_x["vss"], low - 1.0)
    reach["vss"] += [low - 1.0, high]
    # the lines, labelled at their lower ends
    for net in lines:
        x = line_x[net]
        cell.vwire("met3", x, min(reach[net] + [low]), max(reach[net]), width=0.5)
        if net != "vss":
            cell.pin("met3", net, x - 0.25, low - 0.25, x + 0.25, low + 0.25)
    top_x = snap((cells + 2) * COLUMN / 2)
    top_y = base + (len(rows) - 1) * pitch + MIM / 2
    cell.pin("met4", "top", top_x - 0.25, top_y - 0.25, top_x + 0.25, top_y + 0.25)
    return cell, devices


def main(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for name, sizes in BANKS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw = local_bank if sizes["hold"] == "top" else bank
        cell, devices = draw(layout, name, **sizes)
        if "--junctions" in sys.argv:
            print(name)
            print("\n".join(devices.table()))
        layout.write(str(out / f"{name}.gds"))


if __name__ == "__main__":
    main(next((a for a in sys.argv[1:] if not a.startswith("--")), "build/gds"))
