import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "prBoundary": (189, 0),
}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA = ["Via1", "Via2", "Via3", "Via4"]
VIA_TO = {("Metal2", "Metal1"): 0, ("Metal2", "Metal3"): 1, ("Metal4", "Metal3"): 2, ("Metal4", "Metal5"): 3}

# FLOORPLAN
# Devices left to right in each row. Every device on a ring node (out drains, in and lat gates)
# sits in the ring cluster at the tile corner next to the array centre, so the ring nets stay
# short; the rest of the tile is the main band to its left. The guard NAND of lat goes with it.
P_ROW = ["i.XMnsp", "i.XMprp", "l.XMgnp", "l.Xgp.XMpa", "l.Xgp.XMpb", "l.XMpwe", "l.XMpws", "l.XMpst",
         "l.XMpg1e", "l.XMpg1s", "l.XMpg2e", "l.XMpg2s", "i.XMpd1", "i.XMpen", "i.XMpst"]
N_ROW = ["i.XMnsn", "i.XMprn", "l.XMgnn", "l.Xgp.XMna", "l.Xgp.XMnb", "l.XMnst", "l.XMng1e", "l.XMng1s",
         "l.XMng2e", "l.XMng2s", "i.XMnd1", "i.XMnen", "i.XMnst"]
RING_P_ROW = ["l.Xin.XMpb", "i.XMpd2", "l.XMpg1w", "l.XMpg2w", "l.XMpsw", "l.Xin.XMpa", "i.XMpsw"]
RING_N_ROW = ["l.Xin.XMnb", "i.XMnd2", "l.XMng1w", "l.XMng2w", "l.XMnsw", "l.Xin.XMna", "i.XMnsw"]
RING_JOINS = {"l.XMpg2w", "l.XMng2w"}   # share their drain strip with the first guard leg
GC_P_ROW = ["Xa1.XMpa", "Xa1.XMpb", "XMi1p", "Xa2.XMpa", "Xa2.XMpb", "XMi2p", "Xor.XMpa", "Xor.XMpb"]
GC_N_ROW = ["Xa1.XMnb", "Xa1.XMna", "XMi1n", "Xa2.XMnb", "Xa2.XMna", "XMi2n", "Xor.XMnb", "Xor.XMna"]

# CHANNEL TRACKS
# Bottom (n row side) up, one list per metal. Nets that only the n row reaches run on Metal1 and
# nets that only the p row reaches on Metal5, so the channel is as tall as the longest list. Nets
# that share a track must not overlap.
TRACKS = {
    "Metal1": [["nbias"], ["en1"], ["en2"], ["i.xn2"], ["i.xn1"], ["i.xd2"], ["l.ng2e", "l.ng2"],
               ["l.ng1e", "l.ng1"], ["l.Xgp.xa", "l.pd"]],
    "Metal3": [["nodeset"], ["any"], ["i.nsb"], ["l.gn"], ["preset"], ["i.prb"], ["l.gp"], ["l.inb"]],
    "Metal5": [["en2b"], ["en1b"], ["pbias"], ["pullup_weak"], ["l.pw", "l.pg1e", "l.pg1"], ["l.pu"],
               ["l.pg2e", "l.pg2"], ["i.xd1"], ["i.xp1"], ["i.xp2"]],
}
# The ring cluster's channel holds only the ring nodes, on Metal3 so that they run on into their
# stubs. out lies next to the lower row and a spare row away from in and lat. The two rows of the
# cluster are matched slot by slot, so the in and lat gates of both rows share one column. Every
# other net of the cluster leaves a row through its rail side to a track behind the rail, and
# meets its main-band track on a jog left of the cluster.
RING_TRACKS = {"Metal3": [["out"], [], ["in"], ["lat"]]}
RING_NETS = {"out", "in", "lat"}
RING_BACK = {
    "n": {"Metal1": [["i.xn2"], ["l.pd"], ["l.ng1"], ["l.ng2"], ["i.xd2"]],
          "Metal3": [["i.nsb"], ["l.gn"], ["any:n"], ["l.inb:n"], ["l.Xin.xa"]]},
    "p": {"Metal1": [["l.inb:p"], ["any:p"], ["nodeset"]],
          "Metal3": [["i.xp2"], ["l.pu"], ["l.pg2"], ["l.pg1"], ["i.xd1"], ["l.gp"]]},
}
GC_TRACKS = {"Metal3": [["Xa1.xa", "Xa2.xa", "Xor.xa"], ["guard"], ["guard2"], ["nodeset"], ["en1"], ["en2"],
                        ["any"], ["en1b"], ["en2b"]]}

GLOBAL = ["pbias", "nbias", "nodeset", "pullup_weak", "en1", "en1b", "en2", "en2b", "any"]
GC_OUT = ["nodeset", "en1", "en1b", "en2", "en2b", "any"]

# GEOMETRY, um
GAP = 5.9               # half the space between tiles, which holds the ring and latch wires
WIRE_PITCH = 1.4        # of the wires in that space
TRACK_PITCH = 0.5
BACK_PITCH = 0.42       # inner tracks behind the cluster rows, at the minimum Metal1 space
DEVICE_GAP = 0.8        # activ to activ
CLEARANCE = -0.4        # ring tracks on Metal3 may pass over the via pads of the rows
RAIL = 0.6
MARGIN = 8.0            # left of the tiles, for the supplies and the links between the rows of tiles
STRIP = 6.1             # between main band and ring cluster, for the supply straps and the jogs
JOG_PITCH = 0.5
STUB_X = (3.8, 1.5, -1.0)  # out, in and lat stubs in the gap, spread wider than their pins
DUMMY = {"w": 1e-6, "l": 0.13e-6, "ng": 2, "dummy": True}

# Ring and latch wires: pins on each tile's diagonal at radius OUT, IN and LATCH from the array
# centre, one free coordinate BEND, all a wire pitch apart.
BEND, OUT, IN, LATCH = (WIRE_PITCH * k for k in (0.5, 1.5, 2.5, 3.5))


class Drawing:
    def __init__(self, layout, cell, trans=db.DTrans()):
        self.layout, self.cell, self.trans = layout, cell, trans

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(self.trans)
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(shape)

    def via(self, lower, x, y):
        self.box(VIA[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def vertical(self, metal, x, y1, y2, width=0.2):
        self.box(metal, x - width / 2, min(y1, y2) - 0.145, x + width / 2, max(y1, y2) + 0.145)

    def horizontal(self, metal, y, x1, x2, width=0.2):
        self.box(metal, min(x1, x2) - 0.145, y - width / 2, max(x1, x2) + 0.145, y + width / 2)

    def stack(self, x, y, bottom, top, pad=0.2):
        """Vias from metal index bottom up to top, with pads on the metals between."""
        for level in range(bottom, top):
            self.via(level, x, y)
        for level in range(bottom + 1, top):
            self.box(METAL[level], x - pad, y - pad, x + pad, y + pad)

    def label(self, metal, text, x, y):
        point = self.trans * db.DPoint(x, y)
        layer = LAYER[metal][0]
        for datatype in (2, 25):
            self.cell.shapes(self.layout.layer(layer, datatype)).insert(db.DText(text, point.x, point.y))
        self.cell.shapes(self.layout.layer(layer, 2)).insert(
            db.DBox(point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1))


def pcell(layout, device):
    name = "pmos" if device["model"].endswith("pmos") else "nmos"
    params = {"w": f"{device['w'] * 1e6:.4f}u", "l": f"{device['l'] * 1e6:.4f}u", "ng": device["ng"]}
    cell = layout.create_cell(name, "SG13_dev", params)
    dbu = layout.dbu

    def shapes(layer):
        return [p.bbox() for p in db.Region(cell.begin_shapes_rec(layout.layer(*LAYER[layer]))).each()]

    def boxes(layer):
        return sorted({(b.left, b.right) for b in shapes(layer)})

    activ = max(shapes("Activ"), key=lambda b: b.area())
    strips, fingers = boxes("Metal1"), boxes("GatPoly")
    height = activ.height() * dbu
    if (len(strips) != device["ng"] + 1 or len(fingers) != device["ng"] or activ.left != 0 or activ.bottom != 0
            or abs(height * device["ng"] - device["w"] * 1e6) > 0.006):
        raise RuntimeError(f"{name} {params}: unexpected PCell geometry")
    return cell, {"width": activ.width() * dbu, "height": height,
                  "strips": [(a * dbu, b * dbu) for a, b in strips],
                  "fingers": [(a * dbu, b * dbu) for a, b in fingers]}


def draw_tie(frame, x1, x2, pmos, tallest=0.0):
    """Well or substrate tie under the rail of a row frame."""
    frame.box("Activ", x1 + 0.1, -1.23, x2 - 0.1, -0.93)
    x = x1 + 0.3
    while x + 0.16 < x2 - 0.2:
        frame.box("Cont", x, -1.16, x + 0.16, -1.0)
        x += 0.5
    if pmos:
        frame.box("NWell", x1 - 0.31, -1.6, x2 + 0.31, tallest + 0.31)
    else:
        frame.box("pSD", x1, -1.33, x2, -0.83)


class Row:
    """Devices side by side. In a device's own frame the rail lies below and the channel above."""

    def __init__(self, layout, devices, gap=DEVICE_GAP):
        self.layout = layout
        self.devices = devices
        self.gap = gap
        self.front = None       # nets taken to the channel side; None takes every net there
        self.cells = [pcell(layout, d) for d in devices]
        self.slots = [geo["width"] for _, geo in self.cells]
        self.joins = set()      # devices that share their drain strip with the device before
        self.tallest = max(geo["height"] for _, geo in self.cells)

    @classmethod
    def ordered(cls, layout, devices, order, gap=DEVICE_GAP, joins=()):
        """The netlist's devices in the floorplan's order, with a dummy at each end."""
        by_name = {d["name"]: d for d in devices}
        if sorted(order) != sorted(by_name):
            raise RuntimeError(f"row order and netlist differ: {sorted(set(order) ^ set(by_name))}")
        dummy = {**DUMMY, "model": devices[0]["model"]}
        row = cls(layout, [dummy] + [by_name[n] for n in order] + [dummy], gap)
        row.joins = {index + 1 for index, name in enumerate(order) if name in joins}
        for index in row.joins:
            before, device = row.devices[index - 1], row.devices[index]
            if before["d"] != device["d"] or before["ng"] != 1 or device["ng"] != 1 or index - 1 in row.joins:
                raise RuntimeError(f"{device['name']} cannot share a drain strip with {before['name']}")
        return row

    def positions(self):
        """Left edge of every device from the row's left end, and whether it is mirrored."""
        result, x0 = [], 0.55
        for index, ((_, geo), slot) in enumerate(zip(self.cells, self.slots)):
            if index in self.joins:
                # Mirrored, so its drain strip lands on the drain strip of the device before.
                x_before, _ = result[-1]
                before = self.cells[index - 1][1]
                x = x_before + before["strips"][-1][0] - geo["width"] + geo["strips"][-1][1]
                result.append((x, True))
            else:
                x = x0 + slot - geo["width"]
                result.append((x, False))
            x0 = x + geo["width"] + self.gap
        return result

    @property
    def width(self):
        x, _ = self.positions()[-1]
        return x + self.cells[-1][1]["width"]

    def draw(self, cell, x_left, y_activ, mirror, rail_net, pmos, tie=True, stacked=None):
        """Places the row with its gate pads from x_left; y_activ is the rail-side activ edge of its tallest device."""
        self.columns = []
        self.rail_net = rail_net
        for device, (pcell_cell, geo), (x, turned) in zip(self.devices, self.cells, self.positions()):
            # Every device has its activ edge on the channel side, so its columns stay short.
            drop = self.tallest - geo["height"]
            y = y_activ - drop if mirror else y_activ + drop
            trans = (db.DTrans(db.DVector(x_left + x + (geo["width"] if turned else 0.0), y))
                     * (db.DTrans.M0 if mirror else db.DTrans()) * (db.DTrans.M90 if turned else db.DTrans()))
            cell.insert(db.DCellInstArray(pcell_cell.cell_index(), trans))
            self.place(Drawing(self.layout, cell, trans), device, geo, pmos if stacked is None else stacked,
                       -0.78 - drop)
        frame = Drawing(self.layout, cell, db.DTrans(db.DVector(0, y_activ)) * (db.DTrans.M0 if mirror else db.DTrans()))

        # rail and well or substrate tie
        x1, x2 = x_left, x_left + self.width
        frame.box("Metal1", x1, -0.78 - RAIL, x2, -0.78)
        if tie:
            draw_tie(frame, x1, x2, pmos, self.tallest)
        return frame

    def place(self, draw, device, geo, stacked, rail_top):
        height = geo["height"]
        dummy = device.get("dummy", False)

        # gate bar and contact
        # A gate on a front net has its bar on the channel side and its contact right of the device,
        # towards the pins, so its column stays out of the row. Its bar is only 0.15 um wide
        # away from the contact, since it carries the ring node.
        up = self.front is not None and not dummy and device["g"] in self.front
        low = height + 0.18 if up else -0.48
        x = geo["width"] + 0.40 if up else -0.40
        if up:
            draw.box("GatPoly", geo["fingers"][0][0], low, x + 0.15, low + 0.15)
            draw.box("GatPoly", x - 0.15, low, x + 0.15, low + 0.3)
        else:
            draw.box("GatPoly", x - 0.15, low, geo["fingers"][-1][1], low + 0.3)
        draw.box("Cont", x - 0.08, low + 0.07, x + 0.08, low + 0.23)
        draw.box("Metal1", x - 0.15, low, x + 0.15, low + 0.3)
        if dummy:
            draw.box("Metal1", x - 0.15, rail_top, x + 0.15, -0.18)
        else:
            draw.via(0, x, low + 0.15)
            if stacked:
                draw.via(1, x, low + 0.15)
                draw.via(2, x, low + 0.15)
                draw.box("Metal2", x - 0.15, low, x + 0.15, low + 0.5)
                draw.box("Metal3", x - 0.15, low, x + 0.15, low + 0.5)
            self.columns.append((device["g"], draw, x, low + 0.15))

        # source and drain strips
        # A single finger contacted on the right takes its drain on the left strip, away from the
        # gate column.
        first, second = ("d", "s") if up and device["ng"] % 2 else ("s", "d")
        for index, (a, b) in enumerate(geo["strips"]):
            centre = (a + b) / 2
            net = None if dummy else device[first] if index % 2 == 0 else device[second]
            if dummy or net == self.rail_net:
                draw.box("Metal1", a, rail_top, b, 0.0)
                continue
            if self.front is not None and net not in self.front:
                # Inner nets of a front row leave through the rail side on Metal2.
                draw.box("Metal1", centre - 0.13, -0.49, centre + 0.13, 0.1)
                draw.via(0, centre, -0.345)
                self.columns.append((net, draw, centre, -0.345))
                continue
            y = height + 0.345
            draw.box("Metal1", centre - 0.13, height - 0.1, centre + 0.13, height + 0.49)
            draw.via(0, centre, y)
            if stacked:
                draw.via(1, centre, y)
                draw.via(2, centre, y)
                draw.box("Metal2", centre - 0.13, height - 0.1, centre + 0.13, height + 0.49)
                draw.box("Metal3", centre - 0.13, height - 0.1, centre + 0.13, height + 0.49)
            self.columns.append((net, draw, centre, y))


class Band:
    """An n row on its substrate tie, a channel of tracks, and a p row under its well tie (or flipped)."""

    def __init__(self, layout, cell, devices, p_order, n_order, tracks, p_column="Metal4", gap=DEVICE_GAP,
                 back=None, front=None, align=False, flip=False, clearance=0.4, joins=()):
        self.layout, self.cell = layout, cell
        pmos = [d for d in devices if d["model"].endswith("pmos")]
        nmos = [d for d in devices if d["model"].endswith("nmos")]
        self.p_row = Row.ordered(layout, pmos, p_order, gap, joins)
        self.n_row = Row.ordered(layout, nmos, n_order, gap, joins)
        self.p_row.front = self.n_row.front = front
        if align:
            # Matching slots in both rows, so the channel columns of a pair of devices line up.
            if len(self.p_row.cells) != len(self.n_row.cells):
                raise RuntimeError("aligned rows need as many devices in each")
            slots = [max(a, b) for a, b in zip(self.p_row.slots, self.n_row.slots)]
            for row in (self.p_row, self.n_row):
                row.slots = slots
        self.tracks = {metal: list(lists) for metal, lists in tracks.items()}
        self.p_column = p_column
        self.width = max(self.p_row.width, self.n_row.width)
        self.track_y, self.track_metal = {}, {}
        back = back or {}

        # tracks behind the lower row, the channel, tracks behind the upper row
        # The n row is the lower one unless flip puts the p row there.
        self.flip = flip
        lower, upper = ("p", "n") if flip else ("n", "p")
        rows = {"n": self.n_row, "p": self.p_row}
        base = self.place_tracks(back[lower], 0.0, BACK_PITCH) + 0.2 if back.get(lower) else 0.0
        y_lower = base + RAIL + 0.78
        self.channel = y_lower + rows[lower].tallest + 0.49 + clearance
        self.channel_top = self.place_tracks(tracks, self.channel)
        y_upper = self.channel_top + clearance + 0.49 + rows[upper].tallest
        self.top = y_upper + 1.6
        if back.get(upper):
            self.top = self.place_tracks(back[upper], self.top + 0.05, BACK_PITCH)
        self.y_n, self.y_p = (y_upper, y_lower) if flip else (y_lower, y_upper)
        rails = {lower: base + RAIL / 2, upper: y_upper + 0.78 + RAIL / 2}
        self.rail_y = {"vss": rails["n"], "vdd": rails["p"]}
        for side in back.values():
            for metal, lists in side.items():
                self.tracks[metal] = self.tracks.get(metal, []) + lists
        self.dummy_y = self.y_n - 2.16
        self.bottom = self.dummy_y - DUMMY["w"] / DUMMY["ng"] * 1e6 - 0.18

    def place_tracks(self, tracks, bottom, pitch=TRACK_PITCH):
        """Rows of tracks from bottom up; returns the top of the last row."""
        rows = max(len(lists) for lists in tracks.values())
        for metal, lists in tracks.items():
            first = rows - len(lists) if metal == "Metal5" else 0
            offset = pitch / 2 if metal == "Metal3" else 0.0
            for index, nets in enumerate(lists, first):
                for net in nets:
                    if net in self.track_y:
                        raise RuntimeError(f"net {net} is on two tracks")
                    self.track_y[net] = bottom + 0.25 + offset + pitch * index
                    self.track_metal[net] = metal
        return bottom + 0.25 + pitch * rows

    def draw(self, x_right, extend_left, extend_right):
        """Draws the band with its rows ending at x_right; extend_* give each net's track ends."""
        draw = Drawing(self.layout, self.cell)
        self.n_row.draw(self.cell, x_right - self.n_row.width, self.y_n, self.flip, "vss", False)
        self.p_row.draw(self.cell, x_right - self.p_row.width, self.y_p, not self.flip, "vdd", True,
                        stacked=self.p_column == "Metal4")
        self.x_left, self.x_right = x_right - self.width, x_right

        # tracks and columns
        spans = {}
        segments = []
        for row, metal, side in ((self.n_row, "Metal2", "n"), (self.p_row, self.p_column, "p")):
            vias = {(side, m): VIA_TO[metal, m] for m in METAL if (metal, m) in VIA_TO}
            for net, column_draw, x, y in row.columns:
                point = column_draw.trans * db.DPoint(x, y)
                net = f"{net}:{side}" if f"{net}:{side}" in self.track_y else net
                if (side, self.track_metal.get(net)) not in vias:
                    raise RuntimeError(f"net {net} has no track that the {side} row reaches")
                spans.setdefault(net, []).append(point.x)
                draw.vertical(metal, point.x, point.y, self.track_y[net])
                draw.via(vias[side, self.track_metal[net]], point.x, self.track_y[net])
                segments.append((metal, point.x, min(point.y, self.track_y[net]), max(point.y, self.track_y[net]), net))

        # both rows on one column metal must not meet
        for index, (metal, x, low, high, net) in enumerate(segments):
            for other_metal, other_x, other_low, other_high, other in segments[index + 1:]:
                if (metal == other_metal and net.split(":")[0] != other.split(":")[0] and abs(x - other_x) < 0.5
                        and low < other_high + 0.5 and other_low < high + 0.5):
                    raise RuntimeError(f"columns of {net} and {other} meet at x {x:.2f}")
        self.spans = {}
        for net, xs in spans.items():
            left = min([min(xs)] + [x for x in [extend_left.get(net)] if x is not None])
            right = max([max(xs)] + [x for x in [extend_right.get(net)] if x is not None])
            self.spans[net] = (left, right)
        for net, (left, right) in self.spans.items():
            metal = self.track_metal[net]
            draw.horizontal(metal, self.track_y[net], left, right, 0.24 if metal == "Metal1" else 0.2)
        for lists in self.tracks.values():
            for nets in lists:
                ordered = sorted(self.spans[n] for n in nets if n in self.spans)
                for (_, right), (left, _) in zip(ordered, ordered[1:]):
                    if left - right < 0.6:
                        raise RuntimeError(f"nets overlap on the track of {nets}")
        return draw


def tile_devices(subckts):
    inverter = netlist.flatten(subckts, "ipi_inverter",
                               ["in", "out", "preset", "nodeset", "pbias", "nbias", "vdd", "vss"], "i.")
    latch = netlist.flatten(subckts, "latch_half",
                            ["out", "lat", "en1", "en1b", "en2", "en2b", "any", "pullup_weak",
                             "pbias", "nbias", "vdd", "vss"], "l.")
    return inverter + latch


def guard_devices(subckts):
    return netlist.flatten(subckts, "guard_control",
                           ["guard", "guard2", "nodeset", "en1", "en1b", "en2", "en2b", "any", "vdd", "vss"], "")


def build(path, cells=ROOT / "cells"):
    sys.path.append(str(KLAYOUT / "python"))
    sys.path.append(str(KLAYOUT / "python/pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401

    subckts = netlist.read_subckts(Path(cells) / "ipi_inverter.spice", Path(cells) / "cross_latch.spice")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_core")

    # STAGE TILE
    # Built with its inner corner (towards the array centre) at the origin. The ring cluster ends
    # at that corner, above the main channel; the main band lies to its left. The cluster has its
    # p row below and its shorter n row above the channel, so the stubs to the pins stay short.
    tile = layout.create_cell("stage_tile")
    band_cell = layout.create_cell("stage_band")
    cluster_cell = layout.create_cell("ring_cluster")
    devices = tile_devices(subckts)
    ring_names = set(RING_P_ROW + RING_N_ROW)
    band = Band(layout, band_cell, [d for d in devices if d["name"] not in ring_names], P_ROW, N_ROW, TRACKS)
    cluster = Band(layout, cluster_cell, [d for d in devices if d["name"] in ring_names],
                   RING_P_ROW, RING_N_ROW, RING_TRACKS, p_column="Metal2",
                   back=RING_BACK, front=RING_NETS, align=True, flip=True, clearance=CLEARANCE,
                   joins=RING_JOINS)
    x_main = -cluster.width - STRIP
    width = band.width - x_main
    lift = band.channel_top + 0.5
    height = max(band.top, lift + cluster.top)
    far_left = -width - MARGIN + 0.4
    stub = {"out": GAP - OUT, "in": GAP - IN, "lat": GAP - LATCH}
    stub_x = {"out": STUB_X[0], "in": STUB_X[1], "lat": STUB_X[2]}

    # jogs between the main band and the cluster
    ends = {n: [c for c in (n, n + ":n", n + ":p") if c in cluster.track_y] for n in band.track_y}
    jog_x, count = {}, {"Metal2": 0, "Metal4": 0}
    for net in [n for n in band.track_y if ends[n]]:
        metal = "Metal2" if band.track_metal[net] == "Metal1" else "Metal4"
        if any((metal, cluster.track_metal[end]) not in VIA_TO for end in ends[net]):
            metal = "Metal2"
        for end in ends[net]:
            if (metal, cluster.track_metal[end]) not in VIA_TO:
                raise RuntimeError(f"no jog from {band.track_metal[net]} to {cluster.track_metal[end]} for {end}")
        jog_x[net] = (metal, x_main + 1.5 + JOG_PITCH * count[metal])
        count[metal] += 1
    if max(count.values()) * JOG_PITCH + 2.0 > STRIP:
        raise RuntimeError("the jogs do not fit between band and cluster")

    extend_left = {n: far_left for n in GLOBAL + ["preset"]}
    extend_right = {**{n: GAP for n in GLOBAL}, **{n: x for n, (_, x) in jog_x.items() if n not in GLOBAL}}
    shift = db.DTrans(db.DVector(0, -height))
    draw = band.draw(x_main, extend_left, extend_right)
    ring_ends = {n: [c for c in (n, n + ":n", n + ":p") if c in cluster.track_y] for n in stub}
    cluster.draw(0.0, {end: x for n, (_, x) in jog_x.items() for end in ends[n]},
                 {end: stub_x[n] for n in stub for end in ring_ends[n]})
    band_cell.insert(db.DCellInstArray(cluster_cell.cell_index(), db.DTrans(db.DVector(0, lift))))
    tile.insert(db.DCellInstArray(band_cell.cell_index(), shift))
    tile_draw = Drawing(layout, tile, shift)
    for net, (metal, x) in jog_x.items():
        heights = [lift + cluster.track_y[end] for end in ends[net]]
        draw.vertical(metal, x, band.track_y[net], max(heights))
        draw.via(VIA_TO[metal, band.track_metal[net]], x, band.track_y[net])
        for end, y in zip(ends[net], heights):
            draw.via(VIA_TO[metal, cluster.track_metal[end]], x, y)

    # supplies run on to the array axis and to their links in the margin
    vdd_main, vdd_cluster = band.y_p + 0.78, lift + cluster.rail_y["vdd"] - RAIL / 2
    strap = x_main + 0.7
    tile_draw.box("Metal1", -width - 1.9, 0, GAP, RAIL)
    tile_draw.box("Metal1", -width - 1.1, vdd_main, strap + 0.2, vdd_main + RAIL)
    tile_draw.box("Metal1", strap - 0.2, vdd_cluster, GAP, vdd_cluster + RAIL)
    draw.vertical("Metal2", strap, vdd_main + RAIL / 2, vdd_cluster + RAIL / 2, width=0.3)
    draw.via(0, strap, vdd_main + RAIL / 2)
    draw.via(0, strap, vdd_cluster + RAIL / 2)

    # The cluster's vss rail is on top, so its strap runs up the strip next to the vdd strap.
    vss_cluster = lift + cluster.rail_y["vss"]
    draw.vertical("Metal2", x_main + 0.1, RAIL / 2, vss_cluster, width=0.3)
    draw.box("Metal1", x_main - 0.1, vss_cluster - RAIL / 2, -cluster.n_row.width + 0.1, vss_cluster + RAIL / 2)
    draw.via(0, x_main + 0.1, RAIL / 2)
    draw.via(0, x_main + 0.1, vss_cluster)

    # The substrate tie of the main n row runs on under the cluster, so the outer dummies there
    # stay within the latch-up distance of a tie.
    draw_tie(Drawing(layout, band_cell, db.DTrans(db.DVector(0, band.y_n))), x_main - 0.3, 0.0, False)

    # outer dummy row on the substrate tie
    pitch = pcell(layout, {**DUMMY, "model": "sg13_lv_nmos"})[1]["width"] + DEVICE_GAP
    dummy_row = Row(layout, [{**DUMMY, "model": "sg13_lv_nmos"}] * int((width - 0.55 + DEVICE_GAP) // pitch))
    dummy_row.draw(band_cell, -width, band.dummy_y, True, "vss", False, tie=False)

    # ring wire stubs up to the pins on the tile diagonal
    # Metal3 keeps them away from the substrate and from the Metal1 tracks that they cross.
    level = {"Metal1": 0, "Metal3": 2, "Metal5": 4}
    for net, offset in stub.items():
        low = min(lift + cluster.track_y[end] for end in ring_ends[net])
        x = stub_x[net]
        draw.vertical("Metal3", x, low, height + offset)
        draw.horizontal("Metal3", height + offset, x, offset)
        for end in ring_ends[net]:
            y = lift + cluster.track_y[end]
            bottom = level[cluster.track_metal[end]]
            draw.stack(x, y, min(bottom, 2), max(bottom, 2))
        draw.stack(offset, height + offset, 2, 4)
        draw.box("Metal5", offset - 0.2, height + offset - 0.2, offset + 0.2, height + offset + 0.2)

    side = max(width, height - band.bottom)
    Drawing(layout, tile).box("prBoundary", -side, -side, 0, 0)

    # ARRAY
    # S1 and S2 below, S4 and S3 above, each a mirror image of its side neighbours.
    placements = {1: db.DTrans(db.DVector(-GAP, -GAP)),
                  2: db.DTrans(db.DVector(GAP, -GAP)) * db.DTrans.M90,
                  3: db.DTrans(db.DVector(GAP, GAP)) * db.DTrans.M90 * db.DTrans.M0,
                  4: db.DTrans(db.DVector(-GAP, GAP)) * db.DTrans.M0}
    for stage, trans in placements.items():
        top.insert(db.DCellInstArray(tile.cell_index(), trans))
    out = Drawing(layout, top)
    for stage, trans in placements.items():
        y = band.track_y["preset"] - height
        point = trans * db.DPoint(far_left, y)
        out.label("Metal3", f"preset{stage}", point.x, point.y)

    # LINKS BETWEEN THE ROWS OF TILES
    # In the margin left of S1 and S4, away from the ring nodes.
    x_tiles = -GAP - width
    x_vss, x_vdd = x_tiles - 1.6, x_tiles - 0.8
    y_vss, y_vdd = GAP + height - RAIL / 2, GAP + height - band.y_p - 0.78 - RAIL / 2
    for x, y in ((x_vss, y_vss), (x_vss, -y_vss), (x_vdd, y_vdd), (x_vdd, -y_vdd)):
        out.via(0, x, y)
    link_x, link_metal = {}, {}
    for index, net in enumerate(GLOBAL):
        x = x_tiles - 2.4 - 0.6 * index
        y = GAP + height - band.track_y[net]
        link_x[net] = x
        metal = band.track_metal[net]
        link_metal[net] = "Metal2" if metal == "Metal1" else "Metal4"
        out.vertical(link_metal[net], x, -y, y)
        for end in (y, -y):
            out.via({"Metal1": 0, "Metal3": 2, "Metal5": 3}[metal], x, end)
        if net not in GC_OUT and net != "nodeset":
            out.label(link_metal[net], net, x, 0)

    # GUARD CONTROL
    guard = layout.create_cell("guard_control")
    gc_band = Band(layout, guard, guard_devices(subckts), GC_P_ROW, GC_N_ROW, GC_TRACKS)
    gc_right = x_tiles - MARGIN - 1.0
    gc_extend_right = {n: link_x[n] - gc_right for n in GC_OUT}
    gc_band.draw(0.0, {n: -gc_band.width for n in ("guard", "guard2", "nodeset")}, gc_extend_right)
    gc_draw = Drawing(layout, guard)
    gc_draw.box("Metal1", 0, 0, x_vss - gc_right + 0.2, RAIL)
    gc_draw.box("Metal1", 0, gc_band.y_p + 0.78, x_vdd - gc_right + 0.2, gc_band.y_p + 0.78 + RAIL)
    gc_shift = db.DTrans(db.DVector(gc_right, y_vdd - 1.0 - (gc_band.y_p + 0.78 + RAIL / 2)))
    top.insert(db.DCellInstArray(guard.cell_index(), gc_shift))
    gc_top = Drawing(layout, top, gc_shift)
    gc_vdd = gc_shift.disp.y + gc_band.y_p + 0.78 + RAIL / 2
    gc_vss = gc_shift.disp.y + RAIL / 2
    out.vertical("Metal2", x_vss, min(-y_vss, gc_vss), max(y_vss, gc_vss), width=0.4)
    out.vertical("Metal2", x_vdd, min(-y_vdd, gc_vdd), max(y_vdd, gc_vdd), width=0.4)
    out.label("Metal2", "vss", x_vss, 0)
    out.label("Metal2", "vdd", x_vdd, 0)
    gc_top.via(0, x_vss - gc_right, RAIL / 2)
    gc_top.via(0, x_vdd - gc_right, gc_band.y_p + 0.78 + RAIL / 2)
    for net in GC_OUT:
        gc_top.via(1 if link_metal[net] == "Metal2" else 2, link_x[net] - gc_right, gc_band.track_y[net])
    gc_top.label("Metal3", "guard", -gc_band.width, gc_band.track_y["guard"])
    gc_top.label("Metal3", "guard2", -gc_band.width, gc_band.track_y["guard2"])
    gc_top.label("Metal3", "nodeset", -gc_band.width, gc_band.track_y["nodeset"])

    # RING AND LATCH WIRES
    # Drawn for n1 and turned by quarter turns for n2 to n4, horizontal on Metal5 and vertical on
    # Metal4, so every node gets the same wire. Horizontals on Metal4 left the nodes 0.46% apart,
    # against 0.07% this way round.
    templates = [[(-OUT, -OUT), (-OUT, -IN), (IN, -IN)],
                 [(-OUT, -OUT), (BEND, -OUT), (BEND, LATCH), (LATCH, LATCH)]]
    for stage in range(4):
        def turn(point, k=stage):
            x, y = point
            for _ in range(k):
                x, y = -y, x
            return x, y
        for template in templates:
            points = [turn(p) for p in template]
            for (x1, y1), (x2, y2) in zip(points, points[1:]):
                if abs(y1 - y2) < 1e-9:
                    out.horizontal("Metal5", y1, x1, x2)
                else:
                    out.vertical("Metal4", x1, y1, y2)
            for x, y in points[1:-1]:
                out.via(3, x, y)
        x, y = turn((-OUT, -OUT))
        out.label("Metal5", f"n{stage + 1}", x, y)

    layout.write(str(path))
    return layout


if __name__ == "__main__":
    target = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else ROOT / "build/ring_core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build(target)
    print(f"wrote {target}")
