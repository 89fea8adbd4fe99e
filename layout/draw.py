# bodring core layout

import argparse
import math
import os
import sys
from pathlib import Path

import gdstk

# Device sizes copied from spice/mcml_stage.sp, mcml_closer.sp and replica_bias.sp: kind, w and l in um, ng
STAGE = {
    "Mtail": ("nmos", 72, 0.5, 12),
    "Minp": ("nmos", 10, 0.13, 5),
    "Minn": ("nmos", 10, 0.13, 5),
    "Mlp": ("pmos", 8, 0.13, 6),
    "Mln": ("pmos", 8, 0.13, 6),
    "Rlp": ("rppd", 1, 3.47),
    "Rln": ("rppd", 1, 3.47),
}
CLOSER = {
    "Mtail": ("nmos", 72, 0.5, 12),
    "Mrun": ("nmos", 44, 0.13, 22),
    "Mrunb": ("nmos", 6, 0.13, 3),
    "Mbal": ("nmos", 6, 0.13, 3),
    "Mfbp": ("nmos", 10, 0.13, 5),
    "Mfbn": ("nmos", 10, 0.13, 5),
    "Mlp": ("pmos", 8, 0.13, 6),
    "Mln": ("pmos", 8, 0.13, 6),
    "Rlp": ("rppd", 1, 3.47),
    "Rln": ("rppd", 1, 3.47),
}

REPLICA = {
    "Mdiode": ("nmos", 6, 0.5, 1),
    "Mref": ("nmos", 6, 0.5, 1),
    "Mrtail": ("nmos", 6, 0.5, 1),
    "Motail": ("nmos", 6, 0.5, 1),
    "Mrefp": ("nmos", 1, 0.13, 1),
    "Mrpair": ("nmos", 1, 0.13, 1),
    "Mrload": ("pmos", 0.67, 0.13, 1),
    "Moa": ("nmos", 4, 1, 1),
    "Mob": ("nmos", 4, 1, 1),
    "Mmd": ("pmos", 6, 1, 1),
    "Mmo": ("pmos", 6, 1, 1),
    "Rvbn": ("rppd", 1, 1),
    "Rref": ("rppd", 0.5, 13.86),
    "Rtrack": ("rppd", 0.5, 300),
    "Rload": ("rppd", 0.5, 20.79),
    "Cvbn": ("cmim", 15, 15),
    "Cc": ("cmim", 30, 30),
}
# The OTA's pair and mirror are drawn as two fingers each, in ABBA order, so that they share a centroid.
# The tail-density devices keep one 6 um finger each, the ring tails' own, so that they mirror them exactly.
SPLIT = {"Moa": 2, "Mob": 2, "Mmd": 2, "Mmo": 2}
# Rtrack is folded into straight segments in series, which LVS merges back into one resistor.
FOLDS = {"Rtrack": 15}
FOLD_PITCH = 0.86

# GDS layers
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = 25
GRID = 0.005
ISLAND_GAP = 0.5


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, level, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level][0], texttype=LABEL))


def via(cell, low, high, x, y, pad=0.39):
    """A stack of vias from metal low to metal high, with square landing pads."""
    for level in range(low, high + 1):
        rect(cell, METAL[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for level in range(low, high):
        rect(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def wire(cell, points, width=0.2, low=2):
    """A Manhattan path, horizontal runs on metal low and vertical runs on the metal above."""
    end = 0.145
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        level = low if y0 == y1 else low + 1
        if y0 == y1:
            rect(cell, METAL[level], min(x0, x1) - end, y0 - width / 2, max(x0, x1) + end, y0 + width / 2)
        else:
            rect(cell, METAL[level], x0 - width / 2, min(y0, y1) - end, x0 + width / 2, max(y0, y1) + end)
    for (xa, ya), (x, y), (xb, yb) in zip(points, points[1:], points[2:]):
        if (ya == y) != (y == yb):
            rect(cell, VIA[low], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))


# kit devices

def kit_devices(requests, path):
    """Draw each requested device with the kit's PCell and write them as plain cells."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
    os.environ.setdefault("KLAYOUT_PATH", str(kit))
    sys.path[:0] = [str(kit / "python"), str(kit / "python/pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev

    source, target = db.Layout(), db.Layout()
    target.dbu = source.dbu = 0.001
    for name, (kind, params) in sorted(requests.items()):
        print(f"  PCell {kind} {params}")
        target.create_cell(name).copy_tree(source.create_cell(kind, "SG13_dev", params))
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    target.write(str(path), options)
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    # The PMOS PCell marks its bulk pin on Substrate (40/0), which Magic reads as a substrate cut.
    for cell in cells.values():
        cell.filter([(40, 0)])
    return cells


class Devices:
    """Kit device cells by kind and size: each is requested first, then all are made in one go."""

    def __init__(self):
        self.wanted, self.cells = {}, {}

    @staticmethod
    def name(kind, width, length, segments=1):
        return (f"{kind}_w{width:g}_l{length:g}" + (f"_s{segments}" if segments > 1 else "")).replace(".", "p")

    def want(self, kind, width, length, segments=1):
        params = {"w": f"{width:g}u", "l": f"{length:g}u"} | ({"ng": "1"} if kind in ("nmos", "pmos") else {})
        if segments > 1:
            params |= {"NumberOfSegments": str(segments), "SegmentConnection": "Serial", "SegmentSpacing": f"{FOLD_PITCH:g}u"}
        self.wanted[self.name(kind, width, length, segments)] = (kind, params)

    def __call__(self, kind, width, length, segments=1):
        return self.cells[self.name(kind, width, length, segments)]


DEVICES = Devices()


# rows of fingers

def interleaved(fingers):
    """Finger owners and diffusion roles of two devices with fingers each: ABBA units when even, A BB AA .. B when odd."""
    if fingers % 2 == 0:
        owners = [unit for unit in ("abba" * fingers)[:fingers] for _ in (0, 1)]
    else:
        owners = ["a"] + [unit for k in range(fingers - 1) for unit in ("bb" if k % 2 == 0 else "aa")] + ["b"]
    side = "s" if fingers % 2 == 0 else "d"
    nodes = ["s" if side == "s" else "d" + owners[0]]
    for owner in owners:
        side = "d" if side == "s" else "s"
        nodes.append("s" if side == "s" else "d" + owner)
    return owners, nodes


def halves(fingers):
    """Two devices side by side, mirrored about a shared source in the middle."""
    side = ["s" if (fingers - k) % 2 == 0 else "d" for k in range(fingers + 1)]
    return ["a"] * fingers + ["b"] * fingers, [one if one == "s" else "da" for one in side] + \
        [one if one == "s" else "db" for one in reversed(side)][1:]


def single(fingers):
    return ["a"] * fingers, ["s" if k % 2 == 0 else "da" for k in range(fingers + 1)]


def flanked(inner, outer):
    """Device a in the middle, b at the left end and c at the right end, mirrored about a shared source net."""
    if inner % 2:
        raise SystemExit("the middle device of a flanked row needs an even finger count")
    total = inner + 2 * outer
    owners = ["b"] * outer + ["a"] * inner + ["c"] * outer
    nodes = []
    for k in range(total + 1):
        owner = "b" if k < outer else "c" if k > outer + inner else "a"
        nodes.append("s" if (k - outer) % 2 == 0 else "d" + owner)
    return owners, nodes


class Row:
    """ng=1 kit transistors at the contacted pitch, so that neighbours share a diffusion and its contacts.

    gates maps each owner to its gate net, nets maps each diffusion role to its net. The row's source net
    ties the dummies: one shared finger at an end that is a source, else a separate one-finger island.
    """

    def __init__(self, cell, kind, width, length, centre, y, owners, nodes, gates, nets, gate_sides):
        self.cell, self.kind, self.width, self.length, self.y = cell, kind, width, length, y
        self.pitch = snap(length + 0.38)
        self.gate_sides = gate_sides
        tie = nets["s"]
        owners, nodes = list(owners), [nets[role] for role in nodes]
        gates = dict(gates) | {"x": tie}
        self.islands = []
        shared = [nodes[0] == tie, nodes[-1] == tie]
        if shared[0]:
            owners, nodes = ["x"] + owners, [tie] + nodes
        if shared[1]:
            owners, nodes = owners + ["x"], nodes + [tie]
        self.owners, self.nodes, self.gates = owners, nodes, gates
        self.span = len(owners) * self.pitch + 0.30
        island = self.pitch + 0.30 + ISLAND_GAP
        x = centre - (self.span + island * (2 - sum(shared))) / 2
        self.x = snap(x + island * (not shared[0]))
        self.left = self.x - island * (not shared[0])
        self.right = self.x + self.span + island * (not shared[1])
        for k in range(len(owners)):
            cell.add(gdstk.Reference(DEVICES(kind, width, length), (self.x + k * self.pitch, y)))
        for end, is_shared in enumerate(shared):
            if not is_shared:
                at = self.x - island if end == 0 else self.x + self.span + ISLAND_GAP
                cell.add(gdstk.Reference(DEVICES(kind, width, length), (snap(at), y)))
                self.islands.append((snap(at), end))
        self._dummies(shared)

    def strip(self, k):
        return self.x + k * self.pitch + 0.15

    def gate(self, k):
        return self.x + k * self.pitch + 0.34 + self.length / 2

    def strips(self, net):
        found = [self.strip(k) for k, one in enumerate(self.nodes) if one == net]
        found += [at + 0.15 + offset for at, _ in self.islands for offset in (0, self.pitch)] if net == self.gates["x"] else []
        return found

    def pad(self, x, side):
        """Poly pad and contacts beyond the gate end; returns the contacts' extent and centre line."""
        edge = self.y + self.width if side > 0 else self.y
        width = max(self.length, 0.30)
        count = max(1, int((width - 0.14 + 0.18) / 0.34 + 1e-6))
        span = count * 0.16 + (count - 1) * 0.18
        centre = edge + side * 0.29
        rect(self.cell, GATPOLY, x - width / 2, edge + side * 0.14, x + width / 2, edge + side * 0.44)
        for n in range(count):
            left = x - span / 2 + n * 0.34
            rect(self.cell, CONT, left, centre - 0.08, left + 0.16, centre + 0.08)
        return x - span / 2, x + span / 2, centre

    def _dummies(self, shared):
        """Dummy gates are contacted on the side away from their neighbour's gate bar and tied to the source net."""
        for end, is_shared in enumerate(shared):
            if is_shared:
                k = 0 if end == 0 else len(self.owners) - 1
                neighbour = self.owners[1] if end == 0 else self.owners[-2]
                x_gate, strips = self.gate(k), (self.strip(k), self.strip(k + 1))
            else:
                at = [at for at, which in self.islands if which == end][0]
                neighbour = self.owners[0] if end == 0 else self.owners[-1]
                x_gate, strips = at + 0.34 + self.length / 2, (at + 0.15, at + 0.15 + self.pitch)
            side = -self.gate_sides[neighbour]
            _, _, centre = self.pad(x_gate, side)
            edge = self.y + self.width if side > 0 else self.y
            rect(self.cell, METAL[1], min(strips) - 0.08, centre - 0.08, max(strips) + 0.08, centre + 0.08)
            for x in strips:
                rect(self.cell, METAL[1], x - 0.08, edge, x + 0.08, centre)

    def track(self, net, dy, x0=None, x1=None, tight=False):
        """A Metal2 track at y + dy with a via onto every strip of net, across the row or, tight, over those strips only."""
        xs = self.strips(net)
        y = snap(self.y + dy)
        for x in xs:
            rect(self.cell, METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            rect(self.cell, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        ends = xs + [self.left + 0.15, self.right - 0.15] * (not tight) + [end for end in (x0, x1) if end is not None]
        rect(self.cell, METAL[2], min(ends) - 0.145, y - 0.1, max(ends) + 0.145, y + 0.1)
        return y

    def extend(self, net, y_to):
        """Run every strip of net in Metal1 to a rail at y_to."""
        for x in self.strips(net):
            rect(self.cell, METAL[1], x - 0.08, self.y + self.width / 2, x + 0.08, y_to)

    def bar(self, owner, x0=None, x1=None):
        """Contact the gates of owner on its side and join them with a Metal1 bar; returns the bar's centre line."""
        side = self.gate_sides[owner[0]]
        extents = [self.pad(self.gate(k), side) for k, one in enumerate(self.owners) if one in owner]
        left = min(extent[0] for extent in extents) - 0.05
        right = max(extent[1] for extent in extents) + 0.05
        centre = extents[0][2]
        rect(self.cell, METAL[1], min(left, x0 if x0 is not None else left), centre - 0.08,
             max(right, x1 if x1 is not None else right), centre + 0.08)
        return centre


def via1_on_bar(cell, x, y):
    """Via1 onto a gate bar, its Metal1 pad widened along the bar."""
    rect(cell, METAL[1], x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    rect(cell, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL[2], x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def jumper(cell, x, y0, y1, stops=()):
    """A Metal3 riser between Metal2 tracks at y0 and y1, with vias there and at each stop."""
    rect(cell, METAL[3], x - 0.1, min(y0, y1) - 0.145, x + 0.1, max(y0, y1) + 0.145)
    for y in (y0, y1, *stops):
        rect(cell, VIA[2], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# taps and rails

def ptap_rail(cell, x0, x1, y0, y1):
    rect(cell, METAL[1], x0, y0, x1, y1)
    rect(cell, ACTIV, x0 + 0.3, y0 + 0.2, x1 - 0.3, y1 - 0.2)
    rect(cell, PSD, x0 + 0.27, y0 + 0.17, x1 - 0.27, y1 - 0.17)
    contacts(cell, x0 + 0.3, x1 - 0.3, (y0 + y1) / 2)


def contacts(cell, x0, x1, y):
    count = int((x1 - x0 - 0.14 + 0.18) / 0.36)
    start = (x0 + x1) / 2 - (count * 0.36 - 0.18) / 2
    for n in range(count):
        rect(cell, CONT, start + n * 0.36, y - 0.08, start + n * 0.36 + 0.16, y + 0.08)


# MCML stage and closer

def want_devices(sizes):
    for name, (kind, width, length, *fingers) in sizes.items():
        if fingers:
            DEVICES.want(kind, snap(width / SPLIT.get(name, fingers[0])), length)
        else:
            DEVICES.want(kind, width, snap(length / FOLDS.get(name, 1)), FOLDS.get(name, 1))


def row_width(fingers, length, shared):
    """Width of a row of fingers plus its dummies, shared ones or islands."""
    pitch = snap(length + 0.38)
    return (fingers + shared) * pitch + 0.30 + (2 - shared) * (pitch + 0.30 + ISLAND_GAP)


def mcml_width(sizes):
    """The widest row, or the load row with a turned rppd and a margin on each side."""
    _, _, tail_l, tail_ng = sizes["Mtail"]
    _, _, load_l, load_ng = sizes["Mlp"]
    _, res_w, res_l = sizes["Rlp"]
    rows = [row_width(tail_ng, tail_l, 2), row_width(2 * load_ng, load_l, 2) + 0.62 + 2 * (res_l + 1.22 + 0.4 + 1.0)]
    for name in ("Minp", "Mfbp"):
        if name in sizes:
            _, _, length, fingers = sizes[name]
            rows.append(row_width(2 * fingers, length, 0))
    if "Mrun" in sizes:
        fingers = sum(sizes[name][3] for name in ("Mrun", "Mrunb", "Mbal"))
        rows.append(row_width(fingers, sizes["Mrun"][2], 0))
    return snap(max(rows) + 1.0)


def mcml_cell(name, sizes, closer, width):
    """A tail row, one or two pair rows and a load row between a vss rail with substrate taps and a vdd rail."""
    cell = gdstk.Cell(name)
    pairs = (("Mfbp", "Mfbn"), ("Mrunb", "Mbal")) if closer else (("Minp", "Minn"),)
    for first, second in pairs + (("Mlp", "Mln"), ("Rlp", "Rln")):
        if sizes[first] != sizes[second]:
            raise SystemExit(f"{name}: {first} and {second} must be the same size to be drawn as a matched pair")
    if closer:
        switches = {(kind, snap(device_width / fingers), length) for kind, device_width, length, fingers in
                    (sizes[one] for one in ("Mrun", "Mrunb", "Mbal"))}
        if len(switches) != 1:
            raise SystemExit(f"{name}: Mrun, Mrunb and Mbal need one finger size to share a row")
    _, tail_w, tail_l, tail_ng = sizes["Mtail"]
    _, pair_w, pair_l, pair_ng = sizes["Mfbp" if closer else "Minp"]
    _, load_w, load_l, load_ng = sizes["Mlp"]
    _, res_w, res_l = sizes["Rlp"]
    tail_f, pair_f, load_f = snap(tail_w / tail_ng), snap(pair_w / pair_ng), snap(load_w / load_ng)

    # tail row along the bottom
    middle = snap(width / 2)
    y_tail = 1.15
    owners, nodes = single(tail_ng)
    tail = Row(cell, "nmos", tail_f, tail_l, middle, y_tail, owners, nodes, {"a": "vbn"}, {"s": "vss", "da": "tail"}, {"a": 1})
    ptap_rail(cell, 0, width, 0, 0.8)
    tail.extend("vss", 0.4)
    y_tail_track = tail.track("tail", tail_f / 2)
    y_vbn = tail.bar("a", 0, width)

    # input pair; the closer's feedback pair sits here too, with its run switch pair above it
    # The pair keeps 0.5 um more than the rules ask from the vbn bar, which would otherwise load inn.
    y_pair = snap(y_tail + tail_f + 1.6)
    owners, nodes = interleaved(pair_ng)
    source = "upper" if closer else "tail"
    if closer:
        gates, nets = {"a": "fbp", "b": "fbn"}, {"s": source, "da": "outp", "db": "outn"}
    else:
        gates, nets = {"a": "inp", "b": "inn"}, {"s": source, "da": "outn", "db": "outp"}
    pair = Row(cell, "nmos", pair_f, pair_l, middle, y_pair, owners, nodes, gates, nets, {"a": 1, "b": -1})
    y_outn = pair.track("outn", 0.25, x1=width, tight=True)
    y_source = pair.track(source, pair_f / 2)
    y_outp = pair.track("outp", pair_f - 0.25, x1=width, tight=True)
    y_a, y_b = pair.bar("a"), pair.bar("b")
    for owner, y in (("a", y_a), ("b", y_b)):
        x = min(pair.gate(k) for k, one in enumerate(pair.owners) if one == owner)
        via1_on_bar(cell, x, y)
        rect(cell, METAL[2], 0, y - 0.1, x, y + 0.1)
        label(cell, 2, gates[owner], 0.1, y)
    label(cell, 2, "outp", width - 0.1, y_outp)
    label(cell, 2, "outn", width - 0.1, y_outn)

    y_next = snap(y_pair + pair_f + 1.1)
    if closer:
        # Place the run switch in the middle of one row, runb at the outn end and the off balance device
        # at the outp end. The ends mirror each other to give both outputs the same diffusion and track.
        _, run_w, run_l, run_ng = sizes["Mrun"]
        run_f = snap(run_w / run_ng)
        owners, nodes = flanked(run_ng, sizes["Mrunb"][3])
        run = Row(cell, "nmos", run_f, run_l, middle, y_next, owners, nodes, {"a": "run", "b": "runb", "c": "vss"},
                  {"s": "tail", "da": "upper", "db": "outn", "dc": "outp"}, {"a": -1, "b": 1, "c": 1})
        y_run_outn = run.track("outn", 0.25, x1=middle - 1.2, tight=True)
        y_run_outp = run.track("outp", 0.25, x0=middle + 1.2, tight=True)
        y_run_tail = run.track("tail", run_f / 2)
        y_upper = run.track("upper", run_f - 0.25)
        # run leaves on the centre line, runb and the balance gate in the gaps beside the row, all clear of the output tracks
        x_run = middle
        x_runb, x_bal = snap(run.x - ISLAND_GAP / 2), snap(run.x + run.span + ISLAND_GAP / 2)
        y_run = run.bar("a")
        y_runb, y_bal = run.bar("b", x0=x_runb - 0.145), run.bar("c", x1=x_bal + 0.145)

        # balance gate down to the vss rail
        via1_on_bar(cell, x_bal, y_bal)
        rect(cell, METAL[3], x_bal - 0.1, 0.4 - 0.195, x_bal + 0.1, y_bal + 0.145)
        rect(cell, VIA[2], x_bal - 0.095, y_bal - 0.095, x_bal + 0.095, y_bal + 0.095)
        via(cell, 1, 3, x_bal, 0.4)
        y_next = snap(y_next + run_f + 1.1)
    # the load row keeps clear of the input bar, which it would otherwise load
    y_load = snap(y_next + 0.5)

    # loads, mirrored halves between the two rppd, so that each output's track stays over its own half
    owners, nodes = halves(load_ng)
    load = Row(cell, "pmos", load_f, load_l, middle, y_load, owners, nodes, {"a": "vbp", "b": "vbp"},
               {"s": "vdd", "da": "outn", "db": "outp"}, {"a": -1, "b": -1})
    well_x0, well_x1 = snap(load.left - 0.31), snap(load.right + 0.31)
    x_vbp = snap(well_x0 - 0.5)
    y_vbp_bar = load.bar("ab", x0=x_vbp - 0.145)
    y_load_outn = load.track("outn", load_f / 2, tight=True)
    y_load_outp = load.track("outp", load_f / 2, tight=True)
    y_rail = snap(y_load + load_f + 0.35)
    load.extend("vdd", y_rail + 0.4)
    rect(cell, METAL[1], 0, y_rail, width, y_rail + 0.9)
    rect(cell, ACTIV, well_x0 + 0.24, y_rail + 0.3, well_x1 - 0.24, y_rail + 0.7)
    contacts(cell, well_x0 + 0.24, well_x1 - 0.24, y_rail + 0.5)
    rect(cell, NWELL, well_x0, y_load - 0.31, well_x1, y_rail + 0.94)
    rect(cell, PSD, load.left - 0.18, y_load - 0.3, load.right + 0.18, y_load + load_f + 0.3)
    label(cell, 1, "vdd", 0.2, y_rail + 0.45)
    label(cell, 1, "vss", 0.2, 0.4)
    label(cell, 1, "vbn", 0.2, y_vbn)

    # bias line for the loads along the top
    y_vbp = snap(y_rail + 0.9 + 0.4)
    rect(cell, METAL[2], 0, y_vbp - 0.1, width, y_vbp + 0.1)
    via1_on_bar(cell, x_vbp, y_vbp_bar)
    jumper(cell, x_vbp, y_vbp_bar, y_vbp)
    label(cell, 2, "vbp", 0.2, y_vbp)
    height = snap(y_vbp + 0.3)

    # load resistors beside the well, turned, inner ends on the outputs and outer ends on the vdd rail
    device = DEVICES("rppd", res_w, res_l)
    y_body = snap(y_load + 0.1)
    for side, net, y_track in ((-1, "outn", y_load_outn), (1, "outp", y_load_outp)):
        reference = gdstk.Reference(device, (0, 0), rotation=side * math.pi / 2)
        (bx0, by0), (bx1, by1) = reference.bounding_box()
        x_shift = well_x0 - 1.0 - bx1 if side < 0 else well_x1 + 1.0 - bx0
        reference.origin = (snap(x_shift), snap(y_body - by0 - 0.2))
        cell.add(reference)
        (bx0, _), (bx1, _) = reference.bounding_box()
        x_inner, x_outer = (bx1 - 0.33, bx0 + 0.33) if side < 0 else (bx0 + 0.33, bx1 - 0.33)
        rect(cell, METAL[1], x_inner - 0.15, y_body + 0.02, x_inner + 0.15, y_body + res_w - 0.02)
        rect(cell, VIA[1], x_inner - 0.095, y_track - 0.095, x_inner + 0.095, y_track + 0.095)
        xs = [x_inner] + load.strips(net)
        rect(cell, METAL[2], min(xs) - 0.145, y_track - 0.1, max(xs) + 0.145, y_track + 0.1)
        rect(cell, METAL[1], x_outer - 0.15, y_body + 0.02, x_outer + 0.15, y_rail + 0.45)

    # risers between the rows
    if not closer:
        jumper(cell, middle - 2.2, y_tail_track, y_source)
        jumper(cell, middle + 2.2, y_tail_track, y_source)
        jumper(cell, middle - 1.2, y_outn, y_load_outn)
    else:
        jumper(cell, middle - 2.2, y_tail_track, y_run_tail)
        jumper(cell, middle + 2.2, y_upper, y_source)
        jumper(cell, middle - 1.2, y_outn, y_load_outn, stops=(y_run_outn,))
        # run and runb leave upwards to the top edge
        for x, y_bar, net in ((x_run, y_run, "run"), (x_runb, y_runb, "runb")):
            via1_on_bar(cell, x, y_bar)
            rect(cell, METAL[3], x - 0.1, y_bar - 0.145, x + 0.1, height)
            rect(cell, VIA[2], x - 0.095, y_bar - 0.095, x + 0.095, y_bar + 0.095)
            label(cell, 3, net, x, height - 0.1)
    jumper(cell, middle + 1.2, y_outp, y_load_outp, stops=(y_run_outp,) if closer else ())

    ports = {"width": width, "height": height, "in_p": y_a, "in_n": y_b, "out_p": y_outp, "out_n": y_outn,
             "vss": 0.4, "vbn": y_vbn, "vdd": snap(y_rail + 0.45), "vbp": y_vbp}
    if closer:
        ports |= {"run": x_run, "runb": x_runb}
    return cell, ports


# replica bias

def replica_cell(sizes):
    """Transistor rows stacked in one column with a Metal3 trunk for each net on their left, and the
    resistors and capacitors further left, joined to the trunks in Metal4.

    Every row's Metal2 tracks and gate bars run out to the trunks on their left, so that no wiring crosses a row.
    """
    cell = gdstk.Cell("replica_bias")
    nets = ["vss", "vdd", "vbp", "vbn", "ibias", "vref", "rep", "vbp_sense", "mirror", "otail", "rtail", "refx"]
    stops = {net: [] for net in nets}
    reach = {net: [] for net in nets}
    links = []

    def finger(name):
        kind, width, length, fingers = sizes[name]
        return kind, snap(width / SPLIT.get(name, fingers)), length

    # floorplan from the left: compensation capacitor, resistors, trunks, transistor rows
    _, cc_width, _ = sizes["Cc"]
    x_cc, y_cc = 0.6, 0.6
    x_res = snap(x_cc + cc_width + 4.4)
    y_res = 2.5
    x_rref = snap(x_res + (FOLDS["Rtrack"] - 1) * FOLD_PITCH + 1.6)
    x_rload = snap(x_rref + 1.6)
    x_rvbn = snap(x_rload + 1.6)
    x_trunk = {net: snap(x_rvbn + 3.0 + k * 0.7) for k, net in enumerate(nets)}

    def out(net, y, x_from):
        """Metal2 from x_from left to the trunk of net."""
        rect(cell, METAL[2], x_trunk[net] - 0.145, y - 0.1, x_from, y + 0.1)
        stops[net].append(y)

    def link(net, y, x_from):
        """Metal4 from x_from to the trunk of net."""
        x0, x1 = min(x_from, x_trunk[net]) - 0.2, max(x_from, x_trunk[net]) + 0.2
        for other, y_other, x0_other, x1_other in links:
            if other != net and abs(y - y_other) < 0.81 and x0 < x1_other and x0_other < x1:
                raise SystemExit(f"replica_bias: the Metal4 links of {net} and {other} cross at y = {y:g}")
        links.append((net, y, x0, x1))
        rect(cell, METAL[4], x0, y - 0.3, x1, y + 0.3)
        via(cell, 3, 4, x_trunk[net], y)
        reach[net].append(y)

    def bar_out(row, owner, net):
        x = min(row.gate(k) for k, one in enumerate(row.owners) if one in owner)
        # a one-finger bar is stretched to the Metal1 minimum area
        y = row.bar(owner, x0=x - 0.3, x1=x + 0.3)
        via1_on_bar(cell, x, y)
        out(net, y, x)

    rows = [
        # devices, owners, roles, gates, nets, gate sides, tracks (role: height in the finger)
        (("Mdiode", "Motail"), "ab", ["da", "s", "db"], {"a": "ibias", "b": "vbn"}, {"s": "vss", "da": "ibias", "db": "otail"},
         {"a": -1, "b": 1}, {"da": 1.0, "s": 3.0, "db": 5.0}),
        (("Mref", "Mrtail"), "ab", ["da", "s", "db"], {"a": "vbn", "b": "vbn"}, {"s": "vss", "da": "refx", "db": "rtail"},
         {"a": 1, "b": 1}, {"da": 1.0, "s": 3.0, "db": 5.0}),
        (("Mrefp",), "a", ["da", "s"], {"a": "vdd"}, {"s": "refx", "da": "vref"}, {"a": 1}, {"da": 0.3, "s": 0.75}),
        (("Mrpair",), "a", ["da", "s"], {"a": "vdd"}, {"s": "rtail", "da": "rep"}, {"a": 1}, {"da": 0.3, "s": 0.75}),
        (("Moa", "Mob"), "abba", ["da", "s", "db", "s", "da"], {"a": "rep", "b": "vref"}, {"s": "otail", "da": "mirror", "db": "vbp"},
         {"a": 1, "b": -1}, {"da": 0.4, "s": 1.0, "db": 1.6}),
        (("Mmd", "Mmo"), "abba", ["da", "s", "db", "s", "da"], {"a": "mirror", "b": "mirror"}, {"s": "vdd", "da": "mirror", "db": "vbp"},
         {"a": 1, "b": 1}, {"da": 0.4, "s": 1.0, "db": 1.6}),
        (("Mrload",), "a", ["da", "s"], {"a": "vbp_sense"}, {"s": "vdd", "da": "rep"}, {"a": -1}, {"da": 0.3}),
    ]
    for devices, _, _, _, _, _, _ in rows:
        if len({finger(name) for name in devices}) > 1:
            raise SystemExit(f"replica_bias: {', '.join(devices)} must have one finger size to share a row")
    half = max(row_width(len(owners), finger(devices[0])[2], 2) for devices, owners, *_ in rows) / 2
    x_rows = snap(x_trunk[nets[-1]] + 1.5 + half)
    x_left, x_right = x_trunk["vss"] - 0.6, snap(x_rows + half + 1.0)

    # transistor rows, bottom up
    y = 1.5
    well = []
    for devices, owners, roles, gates, row_nets, sides, tracks in rows:
        kind, width, length = finger(devices[0])
        if kind == "pmos" and not well:
            y = snap(y + 0.5)
        row = Row(cell, kind, width, length, x_rows, y, list(owners), roles, gates, row_nets, sides)
        for role, height in tracks.items():
            track_y = row.track(row_nets[role], height)
            out(row_nets[role], track_y, row.left + 0.2)
        groups = {}
        for owner in dict.fromkeys(owners):
            groups[gates[owner], sides[owner]] = groups.get((gates[owner], sides[owner]), "") + owner
        for (net, _), group in groups.items():
            bar_out(row, group, net)
        if kind == "pmos":
            well.append(row)
        y = snap(y + width + 1.5)
        # a second substrate tie above the tail rows keeps the upper NMOS rows within reach of one (LU.b)
        if "Mrtail" in devices:
            y_tie = snap(y - 0.5)
            ptap_rail(cell, x_left, x_right, y_tie, y_tie + 0.8)
            via(cell, 1, 3, x_trunk["vss"], y_tie + 0.4)
            reach["vss"].append(snap(y_tie + 0.4))
            y = snap(y_tie + 0.8 + 1.0)

    # the last PMOS row runs its source strips up to the vdd rail
    last = well[-1]
    y_rail = snap(last.y + last.width + 0.35)
    last.extend("vdd", y_rail + 0.4)
    rect(cell, METAL[1], x_left, y_rail, x_right, y_rail + 0.9)
    well_x0, well_x1 = min(r.left for r in well) - 0.31, max(r.right for r in well) + 0.31
    rect(cell, ACTIV, well_x0 + 0.24, y_rail + 0.3, well_x1 - 0.24, y_rail + 0.7)
    contacts(cell, well_x0 + 0.24, well_x1 - 0.24, y_rail + 0.5)
    rect(cell, NWELL, well_x0, well[0].y - 0.31, well_x1, y_rail + 0.94)
    for row in well:
        rect(cell, PSD, row.left - 0.18, row.y - 0.3, row.right + 0.18, row.y + row.width + 0.3)
    ptap_rail(cell, x_left, x_right, 0, 0.8)
    via(cell, 1, 3, x_trunk["vss"], 0.4)
    reach["vss"].append(0.4)
    via(cell, 1, 3, x_trunk["vdd"], y_rail + 0.45)
    reach["vdd"].append(snap(y_rail + 0.45))

    # resistors, upright and top-aligned with the folded Rtrack, each end out to its trunk in Metal4
    _, track_w, track_l = sizes["Rtrack"]
    segment = snap(track_l / FOLDS["Rtrack"])
    cell.add(gdstk.Reference(DEVICES("rppd", track_w, segment, FOLDS["Rtrack"]), (x_res, y_res)))
    y_top = snap(y_res + segment)
    placed = {}
    for name, x, y_high in (("Rref", x_rref, y_top), ("Rload", x_rload, y_top - 1.0), ("Rvbn", x_rvbn, y_res + 3.0)):
        _, width, length = sizes[name]
        cell.add(gdstk.Reference(DEVICES("rppd", width, length), (x, snap(y_high - length))))
        placed[name] = (snap(x + width / 2), snap(y_high - length - 0.28), snap(y_high + 0.28))
    for name, low, high in (("Rref", "vdd", "vref"), ("Rload", "vdd", "rep"), ("Rvbn", "ibias", "vbn")):
        x, y_low, y_high = placed[name]
        for net, y_end in ((low, y_low), (high, y_high)):
            via(cell, 1, 4, x, y_end)
            link(net, y_end, x)
    # Rtrack ends at the top beside Rref's vref end, and starts at the bottom on vss
    x_last = snap(x_res + (FOLDS["Rtrack"] - 1) * FOLD_PITCH)
    rect(cell, METAL[1], x_last + 0.02, y_top + 0.13, placed["Rref"][0] + 0.23, y_top + 0.43)
    x_first = snap(x_res + track_w / 2)
    via(cell, 1, 4, x_first, snap(y_res - 0.28))
    link("vss", snap(y_res - 0.28), x_first)

    # capacitors: the bottom plate (Metal5) and the top plate (TopMetal1, through a landing) reach their trunks in Metal4
    _, cvbn_width, _ = sizes["Cvbn"]
    y_cvbn = snap(y_top + 0.43 + 2.5)
    for name, top_net, bottom_net, x_cap, y_cap, y_links in (
            ("Cc", "vdd", "vbp", x_cc, y_cc, (placed["Rref"][1], 12.0)),
            ("Cvbn", "vbn", "vss", x_res, y_cvbn, (y_cvbn + 12.0, y_cvbn + 5.0))):
        _, width, length = sizes[name]
        device = DEVICES("cmim", width, length)
        cell.add(gdstk.Reference(device, (x_cap, y_cap)))
        top = [p for p in device.polygons if (p.layer, p.datatype) == TOPMETAL1][0].bounding_box()
        y_top_link, y_bottom_link = y_links
        via(cell, 4, 5, x_cap + width - 1.0, y_bottom_link)
        link(bottom_net, y_bottom_link, x_cap + width - 1.0)
        # top plate out past the bottom plate's edge to a Metal5 landing
        x_land = snap(x_cap + width + 0.6 + 1.5)
        rect(cell, TOPMETAL1, x_cap + top[1][0] - 1.64, y_top_link - 0.82, x_land + 0.82, y_top_link + 0.82)
        rect(cell, METAL[5], x_land - 0.31, y_top_link - 0.31, x_land + 0.31, y_top_link + 0.31)
        rect(cell, TOPVIA1, x_land - 0.21, y_top_link - 0.21, x_land + 0.21, y_top_link + 0.21)
        via(cell, 4, 5, x_land, y_top_link)
        link(top_net, y_top_link, x_land)

    # trunks
    for net in nets:
        low, high = min(stops[net] + reach[net]), max(stops[net] + reach[net])
        high = max(high, low + 1.0)
        rect(cell, METAL[3], x_trunk[net] - 0.1, low - 0.145, x_trunk[net] + 0.1, high + 0.145)
        for y_stop in stops[net]:
            rect(cell, VIA[2], x_trunk[net] - 0.095, y_stop - 0.095, x_trunk[net] + 0.095, y_stop + 0.095)
    for net in ("ibias", "vbn", "vbp", "vbp_sense", "vdd", "vss", "rep", "vref"):
        label(cell, 3, net, x_trunk[net], min(stops[net] + reach[net]))
    return cell


# ring

def ring_cell(stage, closer, stage_ports, closer_ports, name="ring", routes_only=False):
    """Closer and stages 1 and 2 left to right on top, stages 3 to 5 right to left below, every phase routed alike.

    Each phase leaves one cell's output edge and enters the next one's input edge. Along a row it jogs
    once; between the rows it runs around the outer end of the ring. The gap between the columns is set so
    that both kinds of route have the same length, and the inner wire of a route between the rows, which
    is shorter, gets a stub for the length it lacks.

    With routes_only, each cell is replaced by its rails alone, so the ring's routing can be extracted
    without the cells' own tracks.
    """
    cell = gdstk.Cell(name)
    ports = stage_ports
    if any(closer_ports[key] != stage_ports[key] for key in ("in_p", "in_n", "out_p", "out_n", "width", "vss", "vbn")):
        raise SystemExit("the closer's pair, tail and rails must line up with a stage's")
    width, height = ports["width"], ports["height"]
    pitch_y = snap(height + 1.0)
    inner, outer = 0.6, 3.2
    step = ports["in_p"] - ports["out_p"]
    vertical = 2 * outer + pitch_y - step
    gap = snap(vertical - step)
    margin = outer + 7.0
    y_top, y_bottom = pitch_y, 0.0
    columns = [snap(margin + k * (width + gap)) for k in range(3)]
    right = snap(columns[2] + width + margin)
    levels = {"vss": 1, "vdd": 1, "vbn": 1, "vbp": 2}
    thickness = {"vss": 0.8, "vdd": 0.9, "vbn": 0.16, "vbp": 0.2}
    if routes_only:
        # the cells' own rails, which run their whole width
        for x, y_row, cell_ports in [(columns[0], y_top, closer_ports)] + [(columns[k], y_top, ports) for k in (1, 2)] + \
                [(columns[k], y_bottom, ports) for k in range(3)]:
            for net, level in levels.items():
                y = y_row + cell_ports[net]
                rect(cell, METAL[level], x, y - thickness[net] / 2, x + width, y + thickness[net] / 2)
    else:
        cell.add(gdstk.Reference(closer, (columns[0], y_top)))
        for k in (1, 2):
            cell.add(gdstk.Reference(stage, (columns[k], y_top)))
        for k in range(3):
            cell.add(gdstk.Reference(stage, (columns[k] + width, y_bottom), rotation=math.pi, x_reflection=True))
    lengths = {}

    # phases along the rows
    for phase, k_from, k_to, y_row, direction in (("ph0", 0, 1, y_top, 1), ("ph1", 1, 2, y_top, 1),
                                                  ("ph3", 2, 1, y_bottom, -1), ("ph4", 1, 0, y_bottom, -1)):
        x_out = columns[k_from] + (width if direction > 0 else 0)
        x_in = columns[k_to] + (0 if direction > 0 else width)
        x_jog = x_out + direction * 0.5
        for pol in ("p", "n"):
            y0, y1 = y_row + ports["out_" + pol], y_row + ports["in_" + pol]
            lengths[phase + pol] = wire(cell, [(x_out, y0), (x_jog, y0), (x_jog, y1), (x_in, y1)])
            label(cell, 2, phase + pol, (x_jog + x_in) / 2, y1)

    # phases between the rows
    for phase, x_edge, direction, y_from, y_to in (("ph2", columns[2] + width, 1, y_top, y_bottom),
                                                   ("ph5", columns[0], -1, y_bottom, y_top)):
        routes = {pol: (y_from + ports["out_" + pol], y_to + ports["in_" + pol]) for pol in ("p", "n")}
        outside = min(routes, key=lambda pol: abs(routes[pol][1] - routes[pol][0]))
        for pol, (y0, y1) in routes.items():
            x = x_edge + direction * (outer if pol == outside else inner)
            lengths[phase + pol] = wire(cell, [(x_edge, y0), (x, y0), (x, y1), (x_edge, y1)])
            label(cell, 2, phase + pol, x_edge + direction * 0.3, y1)
        pol = "n" if outside == "p" else "p"
        missing = lengths[phase + outside] - lengths[phase + pol]
        y0, y1 = routes[pol]
        x, end = x_edge + direction * inner, y1 + math.copysign(missing, y1 - y0)
        rect(cell, METAL[3], x - 0.1, min(y1, end) - 0.1, x + 0.1, max(y1, end) + 0.1)
        lengths[phase + pol] += missing

    # supply and bias lines along each row, out to straps at both ends
    x_straps = {"vss": 1.0, "vdd": 2.6, "vbn": 4.0, "vbp": 5.2}
    widths = {"vss": 1.0, "vdd": 1.0, "vbn": 0.5, "vbp": 0.5}
    for net, x_strap in x_straps.items():
        for x in (x_strap, right - x_strap):
            rect(cell, METAL[4], x - widths[net] / 2, y_bottom, x + widths[net] / 2, y_top + closer_ports["height"])
        for y_row, left_ports in ((y_bottom, ports), (y_top, closer_ports)):
            for y_line, x0, x1 in ((y_row + left_ports[net], x_strap, columns[0]), (y_row + ports[net], columns[2] + width, right - x_strap)):
                rect(cell, METAL[levels[net]], x0, y_line - thickness[net] / 2, x1, y_line + thickness[net] / 2)
                for x in (x0, x1):
                    if x in (x_strap, right - x_strap):
                        via(cell, levels[net], 4, x, y_line)
            for k in range(2):
                x0, x1 = columns[k] + width, columns[k + 1]
                y0 = y_row + (left_ports if k == 0 else ports)[net]
                y1 = y_row + ports[net]
                if y0 == y1:
                    rect(cell, METAL[levels[net]], x0, y0 - thickness[net] / 2, x1, y0 + thickness[net] / 2)
                else:
                    # the taller closer's upper rails step down to the stage's in the gap
                    x_step = snap(x0 + 2.5)
                    rect(cell, METAL[levels[net]], x0, y0 - thickness[net] / 2, x_step + 0.45, y0 + thickness[net] / 2)
                    rect(cell, METAL[levels[net]], x_step - 0.45, y1 - thickness[net] / 2, x1, y1 + thickness[net] / 2)
                    if levels[net] == 1:
                        rect(cell, METAL[1], x_step - 0.45, y1, x_step + 0.45, y0)
                    else:
                        jumper(cell, x_step, y0, y1)
        label(cell, 4, net, x_strap, y_bottom + 1.0)

    # run inputs at the top edge of the closer
    if not routes_only:
        for net in ("run", "runb"):
            label(cell, 3, net, columns[0] + closer_ports[net], y_top + closer_ports["height"] - 0.1)
    return cell, lengths


# pictures

COLOURS = {(1, 0): "#2ca02c", (5, 0): "#d62728", (8, 0): "#1f77b4", (10, 0): "#9467bd", (30, 0): "#ff7f0e",
           (50, 0): "#8c564b", (67, 0): "#7f7f7f", (126, 0): "#bcbd22", (31, 0): "#17becf", (128, 0): "#e377c2",
           (36, 0): "#444444"}


def picture(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    flat = cell.copy(cell.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    scale = 9 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=((x1 - x0) * scale + 0.4, (y1 - y0) * scale + 0.4), dpi=110)
    for polygon in flat.polygons:
        colour = COLOURS.get((polygon.layer, polygon.datatype))
        if colour:
            axes.add_patch(plt.Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=0.35))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell.name)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--pictures", default="doc/layout")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    print("making the kit's device cells")
    for sizes in (STAGE, CLOSER, REPLICA):
        want_devices(sizes)
    DEVICES.cells = kit_devices(DEVICES.wanted, out / "devices.gds")

    print("drawing the blocks")
    # the stage and the closer share one width, so that the ring's columns and rails line up
    width = max(mcml_width(STAGE), mcml_width(CLOSER))
    stage, stage_ports = mcml_cell("mcml_stage", STAGE, closer=False, width=width)
    closer, closer_ports = mcml_cell("mcml_closer", CLOSER, closer=True, width=width)
    ring, lengths = ring_cell(stage, closer, stage_ports, closer_ports)
    routes, _ = ring_cell(stage, closer, stage_ports, closer_ports, name="ring_routes", routes_only=True)
    replica = replica_cell(REPLICA)
    for name, length in sorted(lengths.items()):
        print(f"  route {name}: {length:.2f} um")

    for top in (stage, closer, ring, routes, replica):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(out / f"{top.name}.gds"))
        print(f"  wrote {out / top.name}.gds")
    if args.pictures:
        Path(args.pictures).mkdir(parents=True, exist_ok=True)
        for top in (stage, closer, ring, replica):
            picture(top, Path(args.pictures) / f"{top.name}.png")
            print(f"  drew {args.pictures}/{top.name}.png")


if __name__ == "__main__":
    main()
