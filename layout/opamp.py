"""Op-amp layout: opamp_core (pair, loads, mirrors, output stage and Miller capacitors) and
opamp_sense (common-mode sense string and its bypass cells).

usage: $PYTHON_EXE layout/opamp.py OUT_DIR [--junctions]
"""

import sys
from pathlib import Path

import klayout.db as db

from primitives import (HEAD, MIM, MIM_PITCH, TRACK, Cell, Devices, Row, island_width, snap,
                        symmetric)


def core_cell(layout):
    cell = Cell(layout, "opamp_core")
    devices = Devices()
    rows = []
    drains = {
        "xbias": "ib", "xtail": "tail", "xinput_p": "first_p", "xinput_n": "first_n",
        "xdummy_p": "first_p", "xdummy_n": "first_n",
        "xload_p": "first_p", "xload_n": "first_n", "xpull_p": "first_p", "xpull_n": "first_n",
        "xdrive_p": "outp", "xdrive_n": "outn", "xsource_p": "outp", "xsource_n": "outn",
        "xcm_tail": "cm_tail", "xcm_sense": "cm_feedback", "xcm_reference": "cm_sink",
        "xcm_diode": "cm_feedback", "xcm_sink": "cm_sink", "xtrim_p": "first_p", "xtrim_n": "first_n",
        "xload_diode": "load_bias", "xload_feed": "load_feed", "xdummy_feed": "load_feed", "xrelease": "load_bias",
    }

    # output drivers, sharing one source strip
    drive = Row(cell, devices, 0.0, 20.0, ["first_p", "first_n"], ["outp", "vss", "outn"], False)
    w = island_width(2, 1.0)
    drive.island(-w / 2, 20.0, 1.0, ["outp", "vss", "outn"], ["first_p", "first_n"],
                 ["xdrive_p", "xdrive_n"], drains)
    drive.taps("vss", 20.0)
    rows.append(drive)

    # first-stage loads, a cross-coupled quad over two rows, their bias diode beside the lower half
    y = drive.top() + 1.0 + 0.55 + 0.75 + TRACK
    loads1 = Row(cell, devices, y, LOAD_W, ["load_bias"], ["first_p", "vss", "first_n", "load_bias"], False)
    w = island_width(2, LOAD_L)
    loads1.island(-w / 2, LOAD_W, LOAD_L, ["first_p", "vss", "first_n"], ["load_bias"] * 2,
                  ["xload_p", "xload_n"], drains, tap="vss")
    loads1.island(w / 2 + 2.0, LOAD_W, LOAD_L, ["vss", "load_bias"], ["load_bias"], ["xload_diode"], drains,
                  tap="vss")
    loads1.taps("vss", LOAD_W)
    rows.append(loads1)

    y = loads1.top() + 1.0 + 0.55 + 0.75 + TRACK
    loads2 = Row(cell, devices, y, LOAD_W, ["load_bias"], ["first_n", "vss", "first_p"], False)
    loads2.island(-w / 2, LOAD_W, LOAD_L, ["first_n", "vss", "first_p"], ["load_bias"] * 2,
                  ["xload_n", "xload_p"], drains, tap="vss")
    loads2.taps("vss", LOAD_W)
    rows.append(loads2)

    # common-mode correction beside the common-mode amplifier's diodes
    gate_nets = ["cm_feedback", "cm_sink"]
    y = loads2.top() + 1.0 + 0.55 + 0.75 + TRACK * (len(gate_nets) - 1) + TRACK
    trims = Row(cell, devices, y, TRIM_W, gate_nets, ["first_p", "vss", "first_n", "cm_feedback", "cm_sink"], False)
    cm_w = island_width(2, 12.0)
    trim_w = island_width(1, 12.0)
    trims.island(-cm_w / 2, 1.0, 12.0, ["cm_feedback", "vss", "cm_sink"], ["cm_feedback", "cm_sink"],
                 ["xcm_diode", "xcm_sink"], drains, tap="vss")
    trims.island(-cm_w / 2 - 2.0 - trim_w, TRIM_W, 12.0, ["first_p", "vss"], ["cm_feedback"], ["xtrim_p"],
                 drains, tap="vss")
    trims.island(cm_w / 2 + 2.0, TRIM_W, 12.0, ["vss", "first_n"], ["cm_feedback"], ["xtrim_n"], drains,
                 tap="vss")
    trims.taps("vss", TRIM_W)
    rows.append(trims)

    # input pair, first row ABBA between the two halves of the tail
    gate_nets = ["inp", "inn", "vdd", "ib"]
    y = trims.top() + 1.0 + 0.55 + 0.75 + TRACK * (len(gate_nets) - 1) + TRACK
    pair1 = Row(cell, devices, y, 16.5, gate_nets, ["tail", "first_p", "first_n", "vdd"], True)
    pair_w = island_width(6, 3.0)
    tail_w = island_width(6, 4.0)
    pair1.island(-pair_w / 2, 16.5, 3.0,
                 ["vdd", "first_p", "tail", "first_n", "tail", "first_p", "vdd"],
                 ["vdd", "inp", "inn", "inn", "inp", "vdd"],
                 ["xdummy_p", "xinput_p", "xinput_n", "xinput_n", "xinput_p", "xdummy_p"], drains, lvt=True, tap="vdd")
    for x0 in (-pair_w / 2 - 2.0 - tail_w, pair_w / 2 + 2.0):
        pair1.island(x0, 8.0, 4.0, ["vdd", "tail"] * 3 + ["vdd"], ["ib"] * 6, ["xtail"] * 6, drains,
                     tap="vdd")
    pair1.taps("vdd", 8.0)
    rows.append(pair1)

    # input pair, second row BAAB between the common-mode amplifier halves; the load bias feed
    # and its release beside them
    gate_nets = ["inp", "inn", "vdd", "ib", "sense", "vcm"]
    strip_nets = ["tail", "first_p", "first_n", "cm_tail", "cm_feedback", "cm_sink", "load_feed", "load_bias",
                  "vdd"]
    y = pair1.top() + 1.0 + 0.55 + 0.75 + TRACK * (len(gate_nets) - 1) + TRACK
    pair2 = Row(cell, devices, y, 16.5, gate_nets, strip_nets, True)
    pair2.island(-pair_w / 2, 16.5, 3.0,
                 ["vdd", "first_n", "tail", "first_p", "tail", "first_n", "vdd"],
                 ["vdd", "inn", "inp", "inp", "inn", "vdd"],
                 ["xdummy_n", "xinput_n", "xinput_p", "xinput_p", "xinput_n", "xdummy_n"], drains, lvt=True, tap="vdd")
    cm_w = island_width(1, 2.0)
    feed_w = island_width(3, 4.0)
    x = -pair_w / 2 - 2.0 - cm_w
    pair2.island(x, 16.0, 2.0, ["cm_feedback", "cm_tail"], ["sense"], ["xcm_sense"], drains, lvt=True)
    pair2.island(x - 2.0 - feed_w, 8.0, 4.0, ["vdd", "load_feed", "vdd", "cm_tail"], ["ib"] * 3,
                 ["xload_feed", "xload_feed", "xcm_tail"], drains, tap="vdd")
    x = pair_w / 2 + 2.0
    pair2.island(x, 16.0, 2.0, ["cm_tail", "cm_sink"], ["vcm"], ["xcm_reference"], drains, lvt=True)
    x += cm_w + 2.0
    x = pair2.island(x, 8.0, 4.0, ["cm_tail", "vdd", "load_feed", "vdd"], ["ib", "ib", "vdd"],
                     ["xcm_tail", "xload_feed", "xdummy_feed"], drains, tap="vdd")
    pair2.island(x + 2.0, 8.0, 4.0, ["load_feed", "load_bias"], ["sense"], ["xrelease"], drains, lvt=True)
    pair2.taps("vdd", 8.0)
    rows.append(pair2)

    # current sources of the output stage with the bias diode in the middle
    y = pair2.top() + 1.0 + 0.55 + 0.75 + TRACK
    mirror2 = Row(cell, devices, y, 8.0, ["ib"], ["outp", "outn", "ib", "vdd"], True)
    strips = ["vdd"] + ["outp", "vdd"] * 5 + ["ib", "vdd"] + ["outn", "vdd"] * 5
    names = ["xsource_p"] * 10 + ["xbias"] * 2 + ["xsource_n"] * 10
    w = island_width(22, 4.0)
    mirror2.island(-w / 2, 8.0, 4.0, strips, ["ib"] * 22, names, drains, tap="vdd")
    mirror2.taps("vdd", 8.0)
    rows.append(mirror2)

    y = mirror2.top() + 1.0 + 0.55 + 0.75 + TRACK
    mirror1 = Row(cell, devices, y, 8.0, ["ib"], ["first_p", "first_n", "vdd", "outp", "outn", "ib"], True)
    strips = ["first_p", "vdd"] + ["outp", "vdd"] * 5 + ["ib", "vdd"] + ["outn", "vdd"] * 5 + ["first_n"]
    names = ["xpull_p"] + ["xsource_p"] * 10 + ["xbias"] * 2 + ["xsource_n"] * 10 + ["xpull_n"]
    w = island_width(24, 4.0)
    mirror1.island(-w / 2, 8.0, 4.0, strips, ["ib"] * 24, names, drains, tap="vdd")
    mirror1.taps("vdd", 8.0)
    rows.append(mirror1)

    # n-well over every pfet row
    wells = [row for row in rows if row.pmos]
    left = min(row.left for row in wells) - 0.605 - 0.205 - 0.5
    right = max(row.right for row in wells) + 0.605 + 0.205 + 0.5
    cell.box("nwell", left, pair1.y0 - 1.0, right, mirror1.y0 + 8.0 + 1.3)

    # risers on met3 joining the tracks of one net across rows
    # first-stage risers kept apart from the output ones
    risers = [("tail", 0.0), ("inp", -1.0), ("inn", 1.0), ("vdd", -2.0), ("vdd", 2.0),
              ("first_p", -3.0), ("first_n", 3.0), ("ib", -4.0), ("ib", 4.0),
              ("outp", -5.0), ("outn", 5.0), ("cm_feedback", -6.0), ("cm_sink", 6.0),
              ("vss", -7.0), ("vss", 7.0), ("load_bias", 8.0)]
    for net, x in risers:
        ys = []
        for row in rows:
            for channel in (row.gates, row.strips):
                if net in channel.tracks and channel.reach[net]:
                    ys.append(channel.y(net))
                    channel.connect(net, x)
                    cell.via2(x, channel.y(net))
        if len(ys) > 1:
            cell.vwire("met3", x, min(ys), max(ys), width=0.5)

    # miller capacitors under the output stage, nulling resistors above them
    columns, rows_mim = 10, 3
    width = columns * MIM_PITCH - 0.84
    height = rows_mim * MIM_PITCH - 0.84
    for side, first, out, zero in ((-1, "first_p", "outp", "zero_p"), (1, "first_n", "outn", "zero_n")):
        near = side * 5.0
        far = side * (5.0 + width)
        x0 = min(near, far)
        cell.mim_array(x0, 0.0, columns, rows_mim)
        cell.box("met3", x0 - 0.2 - (0.6 if side < 0 else 0), -0.2,
                 x0 + width + 0.2 + (0.6 if side > 0 else 0), height + 0.2)

        # bottom plate to the output track
        link = far + side * 0.5
        cell.via2(link, height / 2)
        cell.vwire("met2", link, height / 2, drive.strips.y(out))
        drive.strips.connect(out, link)

        # nulling resistor: inner head to the first-stage riser, outer head to the top plate
        res_y = 15.0
        inner = side * 5.5
        outer = inner + side * NULL_LENGTH
        cell.resistor(res_y, min(inner, outer), max(inner, outer),
                      contact_low=True, contact_high=True, along="x")
        cell.resistor_marks(res_y - 0.175, res_y + 0.175, min(inner, outer), max(inner, outer), along="x")
        head = inner - side * 1.0
        cell.via1(head, res_y)
        cell.hwire("met2", res_y, head, side * 3.0)
        cell.via2(side * 3.0, res_y)
        head = outer + side * 1.0
        cell.box("met4", head - 0.3, height - 1.0, head + 0.3, res_y - 0.5)
        cell.box("met3", head - 0.3, res_y - 1.3, head + 0.3, res_y - 0.1)
        cell.via3(head, res_y - 1.0)
        cell.via2(head, res_y - 0.4)
        cell.vwire("met2", head, res_y - 0.4, res_y)
        cell.via1(head, res_y)

    for row in rows:
        row.gates.draw()
        row.strips.draw()

    # ports
    labels = [(drive.strips, "outp"), (drive.strips, "outn"), (drive.strips, "vss"),
              (pair1.gates, "inp"), (pair1.gates, "inn"), (pair2.gates, "sense"),
              (pair2.gates, "vcm"), (mirror1.gates, "ib"), (mirror1.strips, "vdd")]
    for channel, net in labels:
        xs = channel.reach[net]
        x = (min(xs) + max(xs)) / 2 if net not in ("outp", "outn") else sorted(xs, key=abs)[0]
        x = snap(x) if net in ("outp", "outn", "vss", "ib", "vdd") else snap(min(xs))
        y = channel.y(net)
        cell.pin("met2", net, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    return cell, devices


# first-stage loads and their common-mode correction
LOAD_W, LOAD_L = 1.5, 20.0
TRIM_W = 1.05

# nulling resistor, 30.8 kOhm at tt
NULL_LENGTH = 30.0


def sense_cell(layout):
    cell = Cell(layout, "opamp_sense")
    pitch = 1.4
    segments = 12
    length = SENSE_SEGMENT
    bottom = 0.0
    top = bottom + length

    # resistor strings, outer segment first, mirrored about x = 0
    for side in (-1, 1):
        xs = [side * (0.7 + (segments - 1 - k) * pitch) for k in range(segments)]
        for k, x in enumerate(xs):
            cell.resistor(x, bottom, top, contact_high=(k == 0))
        for k in range(segments - 1):
            if k % 2 == 0:
                cell.head_bridge(xs[k], xs[k + 1], bottom, -1)
            else:
                cell.head_bridge(xs[k], xs[k + 1], top, 1)
    inner = 0.7
    outer = 0.7 + (segments - 1) * pitch
    cell.resistor_marks(-outer - 0.175, outer + 0.175, bottom, top)
    cell.head_bridge(-inner, inner, top, 1)
    cell.mcon(0.0, top + 1.0)
    cell.via1(0.0, top + 1.0)

    # substrate tap under the strings
    tap_y = bottom - HEAD - 0.2 - 1.0
    cell.tap_bar(-outer, outer, tap_y, well=False)
    cell.pin("met1", "vss", -outer, tap_y - 0.16, outer, tap_y + 0.16)

    # bypass cells: sense plate below, outp cells on the left, outn on the right
    columns, rows = 8, 4
    width = columns * MIM_PITCH - 0.84
    x0 = -width / 2
    y0 = top + HEAD + 0.2 + 2.0
    half = 4 * MIM_PITCH - 0.84
    _, height = cell.mim_array(x0, y0, 4, rows)
    cell.mim_array(x0 + 4 * MIM_PITCH, y0, 4, rows)
    cell.box("met3", x0 - 0.2, y0 - 0.8, x0 + width + 0.2, y0 + height + 0.2)
    cell.via2(0.0, y0 - 0.5)
    cell.vwire("met2", 0.0, top + 1.0, y0 - 0.5)
    cell.pin("met2", "sense", -0.16, top + 1.5, 0.16, top + 2.5)
    for side, net in ((-1, "outp"), (1, "outn")):
        far = side * width / 2
        # top plate down to met2 beside the bottom plate
        island = side * (width / 2 + 0.2 + 1.2 + 0.3)
        level = y0 + MIM_PITCH + MIM / 2
        cell.box("met4", far - side * 1.0, level - 0.25, island, level + 0.25)
        cell.box("met3", island - 0.3, level - 1.0, island + 0.3, level + 0.3)
        cell.via3(island, level)
        cell.via2(island, level - 0.7)
        head = top + 1.5
        cell.vwire("met2", island, head, level - 0.7)
        cell.hwire("met2", head, island, side * outer)
        cell.via1(side * outer, head)
        cell.pin("met2", net, island - 0.16, head + 1.0, island + 0.16, head + 2.0)
    return cell


# 12 segments of 89.11 um give the 1.08 MOhm of one 1080 um segment at tt (0.995 kOhm/um and
# about 1 kOhm of heads a segment)
SENSE_SEGMENT = 89.11


def main(out_dir):
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    for build in (core_cell, sense_cell):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = build(layout)
        if isinstance(cell, tuple):
            cell, devices = cell
            if '--junctions' in sys.argv:
                print('\n'.join(devices.table()))
        layout.write(str(out / f"{cell.cell.name}.gds"))


if __name__ == "__main__":
    main(next((a for a in sys.argv[1:] if not a.startswith("--")), "build/gds"))
