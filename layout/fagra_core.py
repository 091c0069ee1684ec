# =============================================================================
# fagra_core.py  Drawn core of stage 1, kick and stage 2
# =============================================================================
import itertools
import math
import os
import random
import sys
from collections import defaultdict

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import atexit
import shutil
import tempfile

import klayout.db as db

# The kit's PCell library writes a preprocessed module under a fixed name in
# the temporary folder and removes it after loading, so two builds at once
# (the layout faults run in parallel) remove each other's file. Each build
# loads it from a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="fagra_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# -----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
VIA1        = (19, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
VIA3        = (49, 0)
METAL4      = (50, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
NWELL       = (31, 0)
THICK_OXIDE = (44, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)

PORTS = ["vdd", "vss", "vss2", "vo", "vref", "vbp", "loop_out", "loop_in"]

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Sizes follow cells/: w is the device's total width, fingers its ng, so a
# finger is w / fingers wide. Every finger is drawn as one unit on its own
# diffusion.
# device   kind      w (um)  l (um)  fingers  drain       gate       source
DEVICES = {
    "XLV":  ("nmos",    150.0,  10.0,   6,       "vo",       "vref",    "vref"),
    "XRL":  ("nmos",    50.0,   10.0,   2,       "vo",       "kick",    "kick"),
    "XHV":  ("nmosHV",  70.02,  10.0,   6,       "vref",     "vref",    "vss2"),
    "XRH":  ("nmosHV",  23.34,  10.0,   2,       "kick",     "kick",    "vss"),
    "XMN":  ("nmosHV",  23.34,  10.0,   2,       "vbp",      "kick",    "vss"),
    "XS3":  ("nmosHV",  23.34,  10.0,   2,       "n0",       "n0",      "vss"),
    "XS1":  ("nmosHV",  240.0,  2.0,    16,      "vg",       "vg",      "n1"),
    "XSN":  ("nmosHV",  60.0,   2.0,    4,       "loop_out", "vg",      "vo"),
    "XPD":  ("pmosHV",  4.0,    10.0,   4,       "vbp",      "vbp",     "vdd"),
    "XPG":  ("pmosHV",  4.0,    10.0,   4,       "vg",       "vbp",     "vdd"),
    "XPS":  ("pmosHV",  1.0,    10.0,   1,       "loop_out", "vbp",     "vdd"),
    "XPM":  ("pmosHV",  0.5,    10.0,   1,       "sense",    "vbp",     "vdd"),
    "XPP":  ("pmosHV",  10.0,   1.0,    2,       "vo",       "loop_in", "vdd"),
    "XPU":  ("pmosHV",  20.0,   0.45,   4,       "trig",     "vdd",     "vdd"),
    "XKL":  ("nmos",    150.0,  10.0,   6,       "limit",    "kick",    "kick"),
    "XS2":  ("nmos",    1.0,    10.0,   1,       "n1",       "n1",      "nm"),
    "XS4":  ("nmos",    1.0,    10.0,   1,       "nm",       "nm",      "n0"),
    "XKB":  ("nmosHV",  1.0,    5.0,    1,       "vbp",      "trig",    "limit"),
    "XND":  ("nmosHV",  1.0,    10.0,   1,       "sense",    "sense",   "vss"),
    "XNO":  ("nmosHV",  4.0,    5.0,    1,       "trig",     "sense",   "nv"),
    "XNV":  ("nmosHV",  1.0,    2.0,    1,       "nv",       "vo",      "vss"),
    "XMK1": ("nmosHV",  2.0,    5.0,    1,       "vdd",      "trig",    "k1"),
    "XMK2": ("nmosHV",  2.0,    5.0,    1,       "k1",       "trig",    "k2"),
    "XMK3": ("nmosHV",  2.0,    5.0,    1,       "k2",       "trig",    "k3"),
    "XMK4": ("nmosHV",  2.0,    5.0,    1,       "k3",       "trig",    "limit"),
    "XCV":  ("nmosHV",  4.0,    19.0,   1,       "vss",      "vo",      "vss"),
}

# device   width (um)  height (um)  top plate  bottom plate
CAPACITORS = [
    ("XCC",  43.0,     58.0,      "loop_in", "vdd"),
    ("XCK",  12.0,     12.0,      "trig",    "vdd"),
    ("XCG",  8.0,      8.0,       "vg",      "vss"),
]

# -----------------------------------------------------------------------------
# Track roles
# -----------------------------------------------------------------------------
# Nets that jump with the supply never lie beside the quiet nodes: a vss
# track stands between them in every channel and in the spine bus.
AGGRESSORS = ["vdd", "trig", "kick"]
VICTIMS    = ["vg", "vref", "vo"]
# VBP and the loop must follow a supply edge, so they go beside vdd, and an
# n-well on VDD lies under them wherever they cross the substrate. They jump
# with every edge as well: with the loop beside VO, 22 fF between the two
# moved VO by 0.7% at each edge of the converter's ripple.
SHIELDED   = ["loop_in", "loop_out", "vbp"]
LOOP       = ["loop_in", "loop_out"]
# The gate stack's inner nodes move with vg. Beside the loop node they coupled
# 6.4 fF into it, which VO's ripple showed as much as the node's whole 12 fF to
# the substrate.
STACK      = ["n1", "nm", "n0"]

# -----------------------------------------------------------------------------
# Blocks
# -----------------------------------------------------------------------------
# Each block is a stack of rows, channels and tap strips inside its own tap
# ring, listed top to bottom. A row faces the channel it routes into ("down"
# or "up"). A matched row holds part of a common-centroid set, whose order is
# generated below; a listed row holds the units given, left to right.
# Matched sets spread their units over every row that names them, and each
# set's rows must lie symmetric about the block's centre.
# Fillers take the cells left over in pairs through the centre, so they share
# the centroid but not the second moments.
MATCHED = {
    # set        devices                       second moments equal  fillers
    "vref_lv":   (["XLV", "XRL"],              True,                 []),
    "vref_hv":   (["XHV", "XRH", "XMN"],       True,                 ["XS3"]),
    "sense":     (["XS1", "XSN"],              True,                 []),
    "mirror":    (["XPD", "XPG"],              True,                 []),
}

BLOCKS = [
    # name       side     well  end dummies  inner dummy pairs (a set's)  stack
    # Two spare pairs let XLV and XRL reach equal second moments. Every row
    # faces a channel of its own with a tap strip beyond, for LU.b along the
    # 25 um lv fingers, and no two rows of one set face each other: the shift
    # that parts facing risers would unbalance the second moments.
    ("stage2",   "left",  "p",  1,           {"vref_lv": 2},
     [("row", "vref_lv", "down"), "channel", "tap", ("row", "vref_hv", "down"), "channel",
      "channel", ("row", "vref_hv", "up"), "tap", "channel", ("row", "vref_lv", "up")]),
    # XPS and XPM copy the unit at a quarter and an eighth, off the pair. A
    # matched row sits above each channel it shares, so only the listed row
    # below it moves to part the risers.
    ("mirror",   "left",  "n",  1,           0,
     [("row", "mirror", "down"), "channel", ("row", ["XPU", "XPU", "XPU", "XPU", "XPP", "XPP", "XPM", "XPS"], "up"), "tap",
      ("row", "mirror", "down"), "channel"]),
    # XKL keeps 25 um fingers: at 12.5 um the kick current fell and start-up
    # at slow on a 1 us ramp took 4.5 ms in place of 2.3. Each row faces its
    # own channel with a tap strip beyond it, for LU.b.
    ("kick",     "right", "p",  0,           0,
     [("row", ["XKL", "XKL", "XKL", "XS4"], "down"), "channel", "tap",
      ("row", ["XKL", "XKL", "XKL", "XS2"], "down"), "channel"]),
    ("sense",    "right", "p",  1,           2,
     [("row", "sense", "down"), "channel", "channel", ("row", "sense", "up")]),
    ("release",  "right", "p",  0,           0,
     [("row", ["XND", "XNO", "XNV", "XKB"], "down"), "channel", ("row", ["XMK1", "XMK2", "XMK3", "XMK4", "XCV"], "up")]),
]

# Capacitors over blocks whose devices match nothing: the block, the row (top
# down) that their plates' stubs cross, the plate's distance from the block's
# edge on the bus side, and its centre above the row's middle
CAPACITOR_PLACES = {
    "XCC": ("kick",    0, 5.5,  0.0),
    "XCG": ("release", 0, 5.5,  -1.5),
    "XCK": ("release", 1, 23.0, 0.0),
}

# -----------------------------------------------------------------------------
# Dimensions (um)
# -----------------------------------------------------------------------------
STRIP        = 0.15   # source and drain contacts from the diffusion edge
GATE_START   = 0.34   # gate edge from the diffusion edge
ENDS         = 0.68   # diffusion beyond the gate, both ends together
CUT          = 0.16   # contact
CUT_PITCH    = 0.36
CUT_END      = 0.05   # Metal1 beyond a contact or via, M1.c1 and V1.c1
VIA          = 0.19   # Via1 and Via2
LINE         = 0.21   # Metal1 riser, a Via1 with 0.01 each side
UNIT_GAP     = 0.62   # diffusion to diffusion inside a row
POLY_PAD     = 0.62   # gate poly beyond the diffusion
GATE_CUT     = 0.30   # gate contact beyond the diffusion, Cnt.e with margin
TIE_LOW      = 0.90   # gate tie beyond the diffusion
TIE_HEIGHT   = 0.25
ZONE         = 1.35   # diffusion edge to the first track's edge
TRACK        = 0.30
TRACK_PITCH  = 0.80
TAP          = 1.00   # tap strip and ring bar width
TAP_GAP      = 0.70   # diffusion to tap diffusion
RING_GAP     = 0.90   # ring to a channel's last track
TGO_MARGIN   = 0.60   # thick oxide beyond hv diffusion and its taps
NWELL_MARGIN = 0.80   # n-well beyond p+ diffusion and the n+ ring
SHIELD_EDGE  = 0.40   # n-well beyond the shielded tracks
RISER_ROOM   = 0.42   # riser to riser, centres: Via1 0.19 and V1.b 0.22
SPINE        = 0.40
SPINE_PITCH  = 0.90
BUS_MARGIN   = 1.80   # block ring to the first or last spine
BLOCK_GAP    = 1.20   # between blocks of one column
GUARD_GAP    = 1.00   # guard ring to the blocks and spines
PLATE_MARGIN = 0.60   # Metal5 plate beyond the MIM
PAD_HALF     = 0.82   # TopMetal1 pad of the via stack, half width
STACK_HALF   = 0.35   # Metal2 to Metal5 pads of the via stack, half width

SHIFTS = [0.0] + [sign * 0.25 * k for k in range(1, 25) for sign in (1, -1)]

MOMENT_TOLERANCE = 0.02   # relative spread of second moments the generator accepts
SEARCH_LIMIT     = 200000
SEARCH_SEED      = 1

PICTURE_WIDTH = 1400


# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------
class Unit:
    """One finger: device name, PCell kind, finger width, length and nets."""

    def __init__(self, device):
        self.device = device
        if device == "dummy":
            self.kind = None
            return
        kind, width, length, fingers, drain, gate, source = DEVICES[device]
        self.kind, self.length = kind, length
        self.width = round(width / fingers, 6)
        self.drain, self.gate, self.source = drain, gate, source
        if abs(self.width * 100 - round(self.width * 100)) > 1e-6:
            raise SystemExit(f"{device} has a {self.width} um finger off the 10 nm grid")

    def as_dummy_of(self, other):
        """A dummy the size of another unit, every terminal on its well's supply."""
        tie = "vdd" if other.kind.startswith("pmos") else "vss"
        self.kind, self.width, self.length = other.kind, other.width, other.length
        self.drain = self.gate = self.source = tie
        return self

    @property
    def span(self):
        return self.length + ENDS

    def nets(self):
        return {self.drain, self.gate, self.source}


def dummy_like(unit):
    return Unit("dummy").as_dummy_of(unit)


# -----------------------------------------------------------------------------
# Common-centroid order
# -----------------------------------------------------------------------------
def pair_cells(cells):
    """Cells paired with their images through the centre; a lone centre cell last."""
    index = {(round(x, 3), round(y, 3)): k for k, (x, y) in enumerate(cells)}
    pairs, single, seen = [], None, set()
    for k, (x, y) in enumerate(cells):
        if k in seen:
            continue
        image = index.get((round(-x, 3), round(-y, 3)))
        if image is None:
            raise SystemExit("a matched set's cells are not symmetric about its centre")
        seen |= {k, image}
        if image == k:
            single = k
        else:
            pairs.append((k, image))
    return pairs, single


def spread(groups, cells):
    """Largest relative spread of the devices' second moments, either axis."""
    worst = 0.0
    for axis in (0, 1):
        moments = [sum(cells[k][axis] ** 2 for k in members) / len(members) for members in groups.values()]
        top = max(moments)
        if top > 1e-9:
            worst = max(worst, (top - min(moments)) / top)
    return worst


def assign(devices, counts, cells, rng):
    """Devices onto symmetric cells, equal centroids, second moments as equal as found."""
    pairs, single = pair_cells(cells)
    odd = [device for device in devices if counts[device] % 2]
    if len(odd) > 1 or (odd and single is None):
        raise SystemExit(f"units of {', '.join(odd)} cannot share the centre")
    if single is not None and not odd:
        raise SystemExit("a matched set with a centre cell needs one device of odd count")

    needs = [(device, counts[device] // 2) for device in devices]
    spare = len(pairs) - sum(n for _, n in needs)
    if spare < 0:
        raise SystemExit("a matched set has too few cells")
    needs.append(("dummy", spare))

    def members(choice):
        groups = defaultdict(list)
        for pair, device in zip(pairs, choice):
            groups[device] += list(pair)
        if single is not None:
            groups[odd[0]].append(single)
        return groups

    def score(choice):
        groups = members(choice)
        return spread({d: groups[d] for d in devices}, cells)

    labels = [device for device, n in needs for _ in range(n)]
    total = math.factorial(len(labels))
    for _, n in needs:
        total //= math.factorial(n)

    if total <= SEARCH_LIMIT:
        best, best_score = None, None
        for choice in set(itertools.permutations(labels)) if total < 5000 else unique_orders(labels):
            value = score(choice)
            if best_score is None or value < best_score - 1e-12 or (
                    abs(value - best_score) <= 1e-12 and choice < best):
                best, best_score = choice, value
    else:
        best, best_score = None, None
        for _ in range(40):
            choice = labels[:]
            rng.shuffle(choice)
            value = score(choice)
            for _ in range(4000):
                a, b = rng.randrange(len(choice)), rng.randrange(len(choice))
                if choice[a] == choice[b]:
                    continue
                choice[a], choice[b] = choice[b], choice[a]
                trial = score(choice)
                if trial <= value:
                    value = trial
                else:
                    choice[a], choice[b] = choice[b], choice[a]
            if best_score is None or value < best_score:
                best, best_score = tuple(choice), value

    groups = members(best)
    placed = [None] * len(cells)
    for device, cells_of in groups.items():
        for k in cells_of:
            placed[k] = device
    return placed, best_score


def fill(placed, cells, fillers):
    """Spare pairs of cells to the fillers, in order from the centre out."""
    pairs, _ = pair_cells([(x, y) for _, _, x, y in cells])
    spare = sorted((pair for pair in pairs if placed[pair[0]] == "dummy"),
                   key=lambda pair: (cells[pair[0]][2] ** 2 + cells[pair[0]][3] ** 2, pair))
    for device in fillers:
        count = DEVICES[device][3]
        if count % 2 or count // 2 > len(spare):
            raise SystemExit(f"{device} does not fit the spare pairs of its set")
        for _ in range(count // 2):
            a, b = spare.pop(0)
            placed[a] = placed[b] = device
    return placed


def unique_orders(labels):
    """Distinct orderings of a multiset, in lexical order."""
    items = sorted(labels)
    yield tuple(items)
    while True:
        k = len(items) - 2
        while k >= 0 and items[k] >= items[k + 1]:
            k -= 1
        if k < 0:
            return
        j = len(items) - 1
        while items[j] <= items[k]:
            j -= 1
        items[k], items[j] = items[j], items[k]
        items[k + 1:] = reversed(items[k + 1:])
        yield tuple(items)


# -----------------------------------------------------------------------------
# Track order
# -----------------------------------------------------------------------------
def order_tracks(nets):
    """Nets of one channel or of the bus in order across it, quiet to loud."""
    nets = set(nets)
    # A loop node takes a vdd track beside it wherever it runs, so that its
    # wiring capacitance follows the supply as XCC does.
    if nets & set(LOOP):
        nets.add("vdd")
    victims = [net for net in VICTIMS if net in nets]
    # the gate stack's inner nodes lie with the quiet nets, the vss track
    # between them and the rest
    stack = [net for net in STACK if net in nets]
    # the loop nodes between vdd and vbp, so that every neighbour follows
    # the supply as they do
    aggressors = [net for net in ["kick", "trig", "vdd", "loop_out", "loop_in", "vbp"] if net in nets]
    others = sorted(nets - set(victims) - set(stack) - set(aggressors) - {"vss"})
    order = victims + stack + ["vss"] + others + aggressors
    check_roles(order)
    return order


def check_roles(order):
    loud = set(AGGRESSORS) | set(SHIELDED)
    quiet = set(VICTIMS)
    for i, first in enumerate(order):
        for j in range(i + 1, len(order)):
            second = order[j]
            if (first in loud and second in quiet) or (first in quiet and second in loud):
                if "vss" not in order[i + 1:j]:
                    raise SystemExit(f"{first} and {second} run side by side with no vss track between")


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("fagra_core")
        self.variants = {}
        self.tracks = defaultdict(list)      # net: [(y, left, right)]
        self.stubs = []                      # (net, y, x from, kind)
        self.stripes = []                    # (low, high, block) n-well under shielded tracks
        self.cuts = set()
        self.sides = {}
        self.report = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                raise SystemExit(f"the kit's {name} PCell failed for {params}")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via(self, layer, x, y):
        half = VIA / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def tap(self, x1, y1, x2, y2, well):
        """Tap diffusion with contacts and Metal1, p+ on substrate or n+ in n-well.
        Contacts sit on one grid for the whole core, so overlapping taps share them."""
        self.box(ACTIV, x1, y1, x2, y2)
        if well == "p":
            self.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.box(METAL1, x1, y1, x2, y2)
        for x in grid_positions(x1, x2):
            for y in grid_positions(y1, y2):
                if (x, y) not in self.cuts:
                    self.cuts.add((x, y))
                    self.box(CONT, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    # -------------------------------------------------------------------------
    # One unit
    # -------------------------------------------------------------------------
    def unit(self, unit, x, base, facing):
        """Draws a unit whose diffusion starts at base and grows toward its
        channel (facing +1 up, -1 down); gives its risers."""
        width, length = unit.width, unit.length
        cell = self.pcell(unit.kind, w=f"{width:g}u", l=f"{length:g}u", ng="1")
        self.place(cell, x, base, mirror=facing < 0)

        def y(offset):
            return base + facing * offset

        source_x, gate_x = x + STRIP, x + GATE_START + length / 2
        drain_x = x + length + ENDS - STRIP

        # gate contact
        self.box(GATPOLY, x + GATE_START, y(width), x + GATE_START + length, y(width + POLY_PAD))
        self.box(CONT, gate_x - CUT / 2, y(width + GATE_CUT), gate_x + CUT / 2, y(width + GATE_CUT + CUT))

        # ties
        tie_low, tie_high = y(width + TIE_LOW), y(width + TIE_LOW + TIE_HEIGHT)
        if unit.gate == unit.source == unit.drain:
            self.box(METAL1, source_x - LINE / 2, tie_low, drain_x + LINE / 2, tie_high)
        elif unit.gate == unit.source:
            self.box(METAL1, source_x - LINE / 2, tie_low, gate_x + LINE / 2, tie_high)
        elif unit.gate == unit.drain:
            self.box(METAL1, gate_x - LINE / 2, tie_low, drain_x + LINE / 2, tie_high)

        risers = [(source_x, base, unit.source)]
        if unit.gate in (unit.source, unit.drain):
            self.box(METAL1, gate_x - LINE / 2, y(width + GATE_CUT - CUT_END), gate_x + LINE / 2, tie_high)
        else:
            risers.append((gate_x, y(width + GATE_CUT - CUT_END), unit.gate))
        # a gate capacitor's drain and source meet at their track, past the gate riser
        if unit.drain != unit.source or unit.gate != unit.source:
            risers.append((drain_x, base, unit.drain))
        elif unit.gate == unit.drain:
            self.box(METAL1, drain_x - LINE / 2, base, drain_x + LINE / 2, tie_high)
        return risers

    # -------------------------------------------------------------------------
    # Tracks and risers of one channel
    # -------------------------------------------------------------------------
    def channel(self, risers, low, high, order, block):
        """Metal2 tracks between low and high, order from low to high, risers from both sides."""
        count = len(order)
        first = (low + high) / 2 - (count - 1) * TRACK_PITCH / 2
        centres = [first + k * TRACK_PITCH for k in range(count)]
        xs = defaultdict(list)
        for x, start, net, side in risers:
            index = track_index(order, net, side)
            y = centres[index]
            end = y + (VIA / 2 + CUT_END + 0.01) * (1 if y > start else -1)
            self.box(METAL1, x - LINE / 2, start, x + LINE / 2, end)
            self.via(VIA1, x, y)
            xs[index].append(x)
        loop_spots = [x for index, net in enumerate(order) if net in LOOP for x in xs[index]]
        for index, (net, y) in enumerate(zip(order, centres)):
            spots = xs[index] or [block.bus_edge]
            if net == "vdd" and loop_spots:
                spots = spots + loop_spots   # the shield runs as far as the loop track
            self.tracks[net].append((y, min(spots), max(spots), block.name))
        if block.well == "p":
            for run in shielded_runs(order, centres):
                self.stripes.append((min(run) - TRACK / 2 - SHIELD_EDGE,
                                     max(run) + TRACK / 2 + SHIELD_EDGE, block))

    # -------------------------------------------------------------------------
    # MIM capacitors
    # -------------------------------------------------------------------------
    def capacitor(self, name, width, height, top_net, bottom_net, x, y, middle, bus_x, block):
        """A MIM with both plates brought to stacks on the side toward the bus."""
        self.place(self.pcell("cmim", w=f"{width:g}u", l=f"{height:g}u"), x, y)
        stack_top = self.pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
        stack_bottom = self.pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
        toward = 1 if bus_x > x else -1
        edge = x + width if toward > 0 else x
        level_bottom, level_top = middle - 1.2, middle + 1.2

        # bottom plate on Metal5, top plate on TopMetal1
        stack_x = edge + toward * (PLATE_MARGIN + 1.6)
        self.box(METAL5, edge, level_bottom - STACK_HALF, stack_x + toward * STACK_HALF, level_bottom + STACK_HALF)
        self.place(stack_bottom, stack_x, level_bottom)
        self.stubs.append((bottom_net, level_bottom, stack_x, "cap", block))
        pad_x = edge + toward * (PLATE_MARGIN + 1.6 + 2.2)
        self.box(TOPMETAL1, edge - toward * 2.0, level_top - PAD_HALF, pad_x + toward * PAD_HALF, level_top + PAD_HALF)
        self.place(stack_top, pad_x, level_top)
        self.stubs.append((top_net, level_top, pad_x, "cap", block))


def shielded_runs(order, centres):
    """Centres of each run of adjacent shielded tracks."""
    runs, run = [], []
    for net, y in zip(order, centres):
        if net in SHIELDED:
            run.append(y)
        elif run:
            runs.append(run)
            run = []
    return runs + ([run] if run else [])


def grid_positions(low, high):
    """Contact centres on the core's grid with Cnt.c from both ends."""
    margin = 0.07 + CUT / 2 + 0.01
    first = math.ceil((low + margin) / CUT_PITCH - 1e-9)
    last = math.floor((high - margin) / CUT_PITCH + 1e-9)
    return [round(k * CUT_PITCH, 3) for k in range(first, last + 1)]


class Block:
    def __init__(self, name, side, well, end_dummies, inner_pairs, stack):
        self.name, self.side, self.well = name, side, well
        self.end_dummies, self.inner_pairs = end_dummies, inner_pairs
        self.stack = stack
        self.rows = [item for item in stack if isinstance(item, tuple)]
        self.orders = {}

    # -------------------------------------------------------------------------
    # Units of each row, in order
    # -------------------------------------------------------------------------
    def plan(self, rng):
        matched_rows = defaultdict(list)
        for k, (_, content, _) in enumerate(self.rows):
            if isinstance(content, str):
                matched_rows[content].append(k)
        self.units = [None] * len(self.rows)
        for k, (_, content, _) in enumerate(self.rows):
            if not isinstance(content, str):
                units = [Unit(name) for name in content]
                sample = next(unit for unit in units if unit.device != "dummy")
                self.units[k] = [dummy_like(sample) if unit.device == "dummy" else unit for unit in units]
        self.sets = {}
        for name, rows in matched_rows.items():
            devices, _, fillers = MATCHED[name]
            counts = {device: DEVICES[device][3] for device in devices + fillers}
            inner = self.inner_pairs.get(name, 0) if isinstance(self.inner_pairs, dict) else self.inner_pairs
            total = sum(counts.values()) + 2 * inner
            columns = math.ceil(total / len(rows))
            odd = any(n % 2 for n in counts.values())
            if odd and (len(rows) % 2 == 0 or columns % 2 == 0):
                columns += 0 if columns % 2 else 1
                if len(rows) % 2 == 0:
                    raise SystemExit(f"set {name} has a single unit and an even number of rows")
            elif not odd and (columns * len(rows)) % 2:
                columns += 1
            self.sets[name] = (rows, columns, devices)

    # -------------------------------------------------------------------------
    # Geometry
    # -------------------------------------------------------------------------
    def build(self, core, left, top, rng):
        ring_in = TAP + TAP_GAP
        heights = []
        for k, (_, content, _) in enumerate(self.rows):
            if isinstance(content, str):
                devices = self.sets[content][2]
                heights.append(max(Unit(device).width for device in devices + MATCHED[content][2]))
            else:
                heights.append(max(unit.width for unit in self.units[k]))

        # row widths
        pitch = {}
        widths = []
        for k, (_, content, _) in enumerate(self.rows):
            if isinstance(content, str):
                rows, columns, devices = self.sets[content]
                span = max(Unit(device).span for device in devices + MATCHED[content][2])
                pitch[content] = span + UNIT_GAP
                widths.append((columns + 2 * self.end_dummies) * pitch[content] - UNIT_GAP)
            else:
                widths.append(sum(unit.span + UNIT_GAP for unit in self.units[k]) - UNIT_GAP)
        inner = max(widths) + 2 * RISER_ROOM
        self.left, self.right = left, left + inner + 2 * ring_in
        self.bus_edge = self.right if self.side == "left" else self.left
        middle_x = (self.left + self.right) / 2

        # vertical positions, top to bottom
        nets_of_row = []
        for k, (_, content, _) in enumerate(self.rows):
            if isinstance(content, str):
                nets = set()
                for device in self.sets[content][2] + MATCHED[content][2]:
                    nets |= Unit(device).nets()
                nets.add("vdd" if self.well == "n" else "vss")
            else:
                nets = set().union(*(unit.nets() for unit in self.units[k]))
            nets_of_row.append(nets)

        # Channels are sized from the nets that the set's devices bring, then
        # once more from the units drawn, should these differ.
        for attempt in range(2):
            places = []   # (item, low, high)
            y = top - ring_in
            row_index = 0
            pairs = iter(channel_pairs(self.stack))
            for position, item in enumerate(self.stack):
                if item == "channel":
                    facing = next(pairs)
                    nets = set()
                    for k in facing:
                        if 0 <= k < len(self.rows):
                            nets |= nets_of_row[k]
                    count = len(order_tracks(nets))
                    height = 2 * ZONE + (count - 1) * TRACK_PITCH + TRACK
                    places.append(("channel", y - height, y, nets))
                    y -= height
                elif item == "tap":
                    y -= TAP_GAP
                    places.append(("tap", y - TAP, y, None))
                    y -= TAP + TAP_GAP
                else:
                    height = heights[row_index]
                    places.append(("row", y - height, y, row_index))
                    y -= height
                    row_index += 1
            self.bottom = y - ring_in
            self.top = top
            self.row_spans = [(place[1], place[2]) for place in places if place[0] == "row"]
            middle_y = (self.top + self.bottom) / 2

            # units
            risers_of_row = {}
            self.positions = defaultdict(list)
            row_places = [place for place in places if place[0] == "row"]
            for name, (rows, columns, devices) in self.sets.items():
                cells = []
                set_y = sum((row_places[k][1] + row_places[k][2]) / 2 for k in rows) / len(rows)
                for k in rows:
                    _, low, high, _ = row_places[k]
                    for c in range(columns):
                        cells.append((k, c, (c - (columns - 1) / 2) * pitch[name], (low + high) / 2 - set_y))
                placed, score = assign(devices, {d: DEVICES[d][3] for d in devices},
                                       [(x, y) for _, _, x, y in cells], rng)
                placed = fill(placed, cells, MATCHED[name][2])
                if MATCHED[name][1] and score > MOMENT_TOLERANCE:
                    raise SystemExit(f"set {name}: second moments differ by {score:.1%}")
                spread_text = f"moment spread {score:.2%}" if MATCHED[name][1] else "moments not matched"
                core.report[f"set {name}"] = f"{columns} columns, {spread_text}"
                sample = Unit(devices[0])
                for k in rows:
                    row = [placed[i] for i, cell in enumerate(cells) if cell[0] == k]
                    units = [Unit(device) if device != "dummy" else dummy_like(sample) for device in row]
                    ends = [dummy_like(sample) for _ in range(self.end_dummies)]
                    self.units[k] = ends + units + [dummy_like(sample) for _ in range(self.end_dummies)]
                    self.orders[k] = "".join(letter(unit) for unit in self.units[k])

            drawn_nets = [set().union(*(unit.nets() for unit in self.units[k])) for k in range(len(self.rows))]
            if all(drawn <= planned for drawn, planned in zip(drawn_nets, nets_of_row)):
                break
            nets_of_row = [planned | drawn for drawn, planned in zip(drawn_nets, nets_of_row)]

        # unit places before any shift
        rows_at = {}
        for _, low, high, k in row_places:
            facing = 1 if self.rows[k][2] == "up" else -1
            units = self.units[k]
            if isinstance(self.rows[k][1], str):
                step = pitch[self.rows[k][1]]
                x = middle_x - ((len(units) - 1) * step + units[0].span) / 2
                xs = [x + i * step for i in range(len(units))]
            else:
                width = sum(unit.span + UNIT_GAP for unit in units) - UNIT_GAP
                x, xs = middle_x - width / 2, []
                for unit in units:
                    xs.append(x)
                    x += unit.span + UNIT_GAP
            rows_at[k] = (low if facing > 0 else high, facing, xs)

        # Each channel's tracks run quiet to loud across it, turned so that
        # each row's nets lie on its own side where they can.
        count = len(self.rows)
        channel_rows = channel_pairs(self.stack)
        orders = {}
        for item, (upper, lower) in zip([p for p in places if p[0] == "channel"], channel_rows):
            base = order_tracks(item[3])
            turned = base[::-1]
            orders[(upper, lower)] = min(
                (base, turned), key=lambda order: crossings(self, rows_at, {}, upper, lower, order))

        # Facing risers must not meet, so the lower row of each channel moves
        # by a small shift, and a matched row's image by the opposite one.
        shifts = defaultdict(float)
        for upper, lower in channel_rows:
            if upper < 0 or lower >= count:
                continue
            if isinstance(self.rows[lower][1], str):
                candidates = SHIFTS
            else:
                reach = int((self.right - self.left) / 2 / 0.25)
                candidates = [0.0] + [sign * 0.25 * k for k in range(1, reach) for sign in (1, -1)]
            image = count - 1 - lower
            mirrored = image != lower and self.rows[image][1] == self.rows[lower][1] \
                and isinstance(self.rows[lower][1], str)
            for shift in candidates:
                trial = dict(shifts)
                trial[lower] = shift
                checked = [(upper, lower)]
                if mirrored:
                    trial[image] = -shift
                    checked.append((count - 1 - lower, count - 1 - upper))
                if all(crossings(self, rows_at, trial, a, b, orders[(a, b)]) == 0 for a, b in checked):
                    shifts.update(trial)
                    break
            else:
                raise SystemExit(f"block {self.name}: no shift parts the risers of rows {upper} and {lower}")

        for _, low, high, k in row_places:
            base, facing, xs = rows_at[k]
            risers = []
            for unit, x in zip(self.units[k], xs):
                x += shifts[k]
                risers += core.unit(unit, x, base, facing)
                if unit.device != "dummy":
                    self.positions[unit.device].append(
                        (x + GATE_START + unit.length / 2, base + facing * unit.width / 2))
            risers_of_row[k] = risers
            if self.well == "n":
                low_y, high_y = sorted((base, base + facing * max(unit.width for unit in self.units[k])))
                core.box(PSD, xs[0] + shifts[k] - 0.18, low_y - 0.4,
                         xs[-1] + shifts[k] + self.units[k][-1].span + 0.18, high_y + 0.4)

        # channels
        for item, (upper, lower) in zip([p for p in places if p[0] == "channel"], channel_rows):
            _, low, high, nets = item
            risers = []
            if upper >= 0:
                risers += [(x, y, net, "upper") for x, y, net in risers_of_row[upper]]
            if lower < count:
                risers += [(x, y, net, "lower") for x, y, net in risers_of_row[lower]]
            core.channel(risers, low, high, orders[(upper, lower)], self)

        # ring and tap strips
        x1, x2 = self.left, self.right
        core.tap(x1, self.top - TAP, x2, self.top, self.well)
        core.tap(x1, self.bottom, x2, self.bottom + TAP, self.well)
        for item in places:
            if item[0] == "tap":
                core.tap(x1, item[1], x2, item[2], self.well)
        # side bars beside rows and taps, open beside channels for the tracks
        spans = []
        for item in places:
            if item[0] == "row":
                spans.append([item[1], item[2]])
            elif item[0] == "tap":
                spans.append([item[1] - TAP_GAP, item[2] + TAP_GAP])
        if places[0][0] != "channel":
            spans[0][1] = self.top - TAP
        if places[-1][0] != "channel":
            spans[-1][0] = self.bottom + TAP
        merged = []
        for low, high in sorted(spans):
            if merged and low <= merged[-1][1] + 0.01:
                merged[-1][1] = max(merged[-1][1], high)
            else:
                merged.append([low, high])
        for low, high in merged:
            core.tap(x1, max(low, self.bottom), x1 + TAP, min(high, self.top), self.well)
            core.tap(x2 - TAP, max(low, self.bottom), x2, min(high, self.top), self.well)

        # wells
        if self.well == "n":
            core.box(NWELL, x1 - NWELL_MARGIN, self.bottom - NWELL_MARGIN,
                     x2 + NWELL_MARGIN, self.top + NWELL_MARGIN)
        hv_rows = [place for place in row_places if "HV" in self.units[place[3]][0].kind]
        if hv_rows:
            if len(hv_rows) == len(row_places):
                core.box(THICK_OXIDE, x1 - TGO_MARGIN, self.bottom - TGO_MARGIN,
                         x2 + TGO_MARGIN, self.top + TGO_MARGIN)
            else:
                low = min(place[1] for place in hv_rows)
                high = max(place[2] for place in hv_rows)
                # the oxide edge runs through the channels, clear of the lv gates
                core.box(THICK_OXIDE, x1 - TGO_MARGIN, low - ZONE + 0.2, x2 + TGO_MARGIN, high + ZONE - 0.2)

        # ring to its supply
        supply = "vdd" if self.well == "n" else "vss"
        corner = x2 - TAP / 2 if self.side == "left" else x1 + TAP / 2
        core.stubs.append((supply, self.top - TAP / 2, corner, "ring", self.name))
        core.sides[self.name] = self.side


def letter(unit):
    return "." if unit.device == "dummy" else unit.device


def riser_offsets(unit):
    offsets = [STRIP]
    if unit.gate not in (unit.source, unit.drain):
        offsets.append(GATE_START + unit.length / 2)
    if unit.drain != unit.source:
        offsets.append(unit.length + ENDS - STRIP)
    return offsets


def track_index(order, net, side):
    """Index of a riser's track: the nearest of a net's tracks to its row."""
    spots = [k for k, name in enumerate(order) if name == net]
    return max(spots) if side == "upper" else min(spots)


def crossings(block, rows_at, shifts, upper, lower, order):
    """Pairs of risers from the two rows that would meet in the channel."""
    count = len(block.rows)
    sides = []
    for k, side in ((upper, "upper"), (lower, "lower")):
        found = []
        if 0 <= k < count:
            _, _, places = rows_at[k]
            for unit, x in zip(block.units[k], places):
                nets = riser_nets(unit)
                for offset, net in zip(riser_offsets(unit), nets):
                    found.append((x + shifts.get(k, 0.0) + offset, track_index(order, net, side)))
        sides.append(found)
    clashes = 0
    for x_top, t_top in sides[0]:
        for x_low, t_low in sides[1]:
            if t_top <= t_low and abs(x_top - x_low) < RISER_ROOM:
                clashes += 1
    return clashes


def riser_nets(unit):
    nets = [unit.source]
    if unit.gate not in (unit.source, unit.drain):
        nets.append(unit.gate)
    if unit.drain != unit.source:
        nets.append(unit.drain)
    return nets


def channel_pairs(stack):
    """Rows right above and below each channel by row index, -1 or the row
    count where a ring or tap strip lies there."""
    count = sum(isinstance(item, tuple) for item in stack)
    pairs, row = [], -1
    for position, item in enumerate(stack):
        if item == "channel":
            above = row if position > 0 and isinstance(stack[position - 1], tuple) else -1
            below = row + 1 if position + 1 < len(stack) and isinstance(stack[position + 1], tuple) else count
            pairs.append((above, below))
        elif isinstance(item, tuple):
            row += 1
    return pairs

# -----------------------------------------------------------------------------
# Floor plan, spines and guard ring
# -----------------------------------------------------------------------------
def build_blocks(core, bus_left, bus_right, top):
    rng = random.Random(SEARCH_SEED)
    blocks = [Block(*spec) for spec in BLOCKS]
    tops = {"left": top, "right": top}
    for block in blocks:
        block.plan(rng)
        # width first, from a trial build in a scratch core
        scratch = Core()
        block.build(scratch, 0.0, 0.0, rng)
        width = block.right - block.left
        left = bus_left - BUS_MARGIN - width if block.side == "left" else bus_right + BUS_MARGIN
        block.build(core, left, tops[block.side], rng)
        tops[block.side] = block.bottom - BLOCK_GAP
    return blocks


def spine_nets(core):
    channels = defaultdict(set)
    for net, tracks in core.tracks.items():
        for y, _, _, block in tracks:
            channels[net].add((block, round(y, 3)))
    for net, y, _, _, _ in core.stubs:
        channels[net].add(("stub", round(y, 3)))
    nets = [net for net in channels if net in PORTS or len(channels[net]) > 1]
    return order_tracks(nets)


def draw_capacitors(core, blocks, bus_x):
    for name, width, height, top_net, bottom_net in CAPACITORS:
        block_name, row, offset, rise = CAPACITOR_PLACES[name]
        block = next(b for b in blocks if b.name == block_name)
        row_middles = sorted(((low + high) / 2 for low, high in block.row_spans), reverse=True)
        middle = row_middles[row] + rise
        y = min(max(middle - height / 2, block.bottom + TAP), block.top - TAP - height)
        x = block.left + offset if block.side == "right" else block.right - offset - width
        core.capacitor(name, width, height, top_net, bottom_net, x, y, middle, bus_x, block.name)


def draw_bus(core, nets, bus_left, bus_right):
    """Tracks to their spines: from the left on Metal2, from the right on Metal4,
    since tracks of both columns meet at the same heights."""
    spine_x = {net: bus_left + SPINE / 2 + k * SPINE_PITCH for k, net in enumerate(nets)}
    reach = defaultdict(list)
    turn_x = bus_right + BUS_MARGIN / 2
    sides = {block: side for block, side in core.sides.items()}

    def run(net, y, left, right, side):
        if net not in spine_x:
            core.box(METAL2, left - 0.3, y - TRACK / 2, right + 0.3, y + TRACK / 2)
            return right - left + 0.6
        reach[net].append(y)
        x = spine_x[net]
        if side == "left":
            right = max(right, x)
            core.box(METAL2, left - 0.3, y - TRACK / 2, right + 0.3, y + TRACK / 2)
            core.via(VIA2, x, y)
            return right - left + 0.6
        core.box(METAL2, turn_x - 0.3, y - TRACK / 2, right + 0.3, y + TRACK / 2)
        core.via(VIA2, turn_x, y)
        core.box(METAL3, turn_x - 0.2, y - 0.25, turn_x + 0.2, y + 0.25)
        core.via(VIA3, turn_x, y)
        core.box(METAL4, x - 0.3, y - TRACK / 2, turn_x + 0.3, y + TRACK / 2)
        core.via(VIA3, x, y)
        return right - x + 0.6

    for net, tracks in core.tracks.items():
        for y, left, right, block in tracks:
            length = run(net, y, left, right, sides[block])
            core.report.setdefault("tracks", []).append((net, length))
    for net, y, x, kind, block in core.stubs:
        if kind == "ring":
            core.via(VIA1, x, y)
        length = run(net, y, x, x, sides[block])
        core.report.setdefault("tracks", []).append((net, length))
    return spine_x, reach


def draw_spines(core, spine_x, reach, low, high):
    for net, x in spine_x.items():
        bottom, top = min(reach[net]), max(reach[net])
        if net in PORTS:
            top = high
        if net == "vss":
            bottom = low - TAP / 2
        core.box(METAL3, x - SPINE / 2, bottom - 0.3, x + SPINE / 2, top + 0.3)
        core.report.setdefault("spines", []).append((net, top - bottom + 0.6))
        if net in PORTS:
            label_y = top - 0.3
            core.box(METAL3_PIN, x - SPINE / 2, label_y - 0.3, x + SPINE / 2, label_y + 0.3)
            text = core.layout.layer(*METAL3_TEXT)
            core.top.shapes(text).insert(db.DText(net, db.DTrans(db.DVector(x, label_y))))


# VBP and the loop nodes must follow a supply edge. Their tracks' capacitance
# to the substrate would hold them back: with it, a 100 mV edge left VBP
# 12 mV behind VDD and moved VO by over 1%. An n-well on VDD under those
# tracks and their spines turns that capacitance into capacitance to VDD.
def draw_shields(core, blocks, spine_x, reach, low):
    shielded = [net for net in SHIELDED if net in spine_x]
    left = min(spine_x[net] for net in shielded) - SPINE / 2 - SHIELD_EDGE
    right = max(spine_x[net] for net in shielded) + SPINE / 2 + SHIELD_EDGE
    high = max(max(reach[net]) for net in shielded) + 1.0
    tie_y = low + 2.0
    core.box(NWELL, left, tie_y - 1.1, right, high)
    for low_y, high_y, block in core.stripes:
        if block.side == "left":
            core.box(NWELL, block.left + TAP + TAP_GAP, low_y, right, high_y)
        else:
            core.box(NWELL, left, low_y, block.right - TAP - TAP_GAP, high_y)
    for block in blocks:
        if block.well == "n" and block.side == "left":
            core.box(NWELL, block.right, block.bottom - NWELL_MARGIN, right, block.top + NWELL_MARGIN)

    # n-well tie below the tracks, to the vdd spine
    tie_x = (left + right) / 2
    core.tap(tie_x - 0.5, tie_y - 0.5, tie_x + 0.5, tie_y + 0.5, "n")
    core.via(VIA1, tie_x, tie_y)
    reach_left, reach_right = sorted((tie_x, spine_x["vdd"]))
    core.box(METAL2, reach_left - 0.3, tie_y - TRACK / 2, reach_right + 0.3, tie_y + TRACK / 2)
    core.via(VIA2, spine_x["vdd"], tie_y)
    reach["vdd"].append(tie_y)


def draw_guard(core, box, vss_x):
    x1, y1, x2, y2 = box
    core.tap(x1, y1, x2, y1 + TAP, "p")
    core.tap(x1, y2 - TAP, x2, y2, "p")
    core.tap(x1, y1, x1 + TAP, y2, "p")
    core.tap(x2 - TAP, y1, x2, y2, "p")
    y = y1 + TAP / 2
    core.via(VIA1, vss_x, y)
    core.box(METAL2, vss_x - 0.3, y - 0.3, vss_x + 0.3, y + 0.3)
    core.via(VIA2, vss_x, y)


def draw(path):
    # first pass for the spine count, second with the bus in place
    probe = Core()
    blocks = build_blocks(probe, 0.0, 0.0, 0.0)
    draw_capacitors(probe, blocks, 0.0)
    nets = spine_nets(probe)
    bus_width = len(nets) * SPINE_PITCH - (SPINE_PITCH - SPINE)

    core = Core()
    left_width = max(b.right - b.left for b in blocks if b.side == "left")
    bus_left = left_width + BUS_MARGIN
    bus_right = bus_left + bus_width
    blocks = build_blocks(core, bus_left, bus_right, 0.0)
    draw_capacitors(core, blocks, bus_left)
    spine_x, reach = draw_bus(core, nets, bus_left, bus_right)

    low = min(b.bottom for b in blocks) - GUARD_GAP - 1.2
    high = max(b.top for b in blocks)
    draw_shields(core, blocks, spine_x, reach, low)
    draw_spines(core, spine_x, reach, low, high)

    frame = core.top.dbbox()
    guard = (frame.left - GUARD_GAP - TAP, low - TAP, frame.right + GUARD_GAP + TAP, frame.top + GUARD_GAP + TAP)
    draw_guard(core, guard, spine_x["vss"])

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    core.layout.write(path)
    return core, blocks


def summary(core, blocks):
    frame = core.top.dbbox()
    print(f"core {frame.width():.2f} x {frame.height():.2f} um, {frame.width() * frame.height():.0f} um2")
    for key, value in core.report.items():
        if key.startswith("set "):
            print(f"{key}: {value}")
    quiet = [item for item in core.report["tracks"] + core.report["spines"]
             if item[0] not in ("vdd", "vss", "vss2")]
    net, length = max(quiet, key=lambda item: item[1])
    print(f"longest high-impedance track: {net}, {length:.1f} um")
    for block in blocks:
        print(f"block {block.name}: {block.right - block.left:.1f} x {block.top - block.bottom:.1f} um")
        for k in sorted(block.orders):
            print(f"{block.name} row {k}: {block.orders[k]}")


def picture(gds, png):
    import pya

    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    frame = view.cellview(0).cell.dbbox()
    height = int(PICTURE_WIDTH * frame.height() / frame.width() * 1.15) + 40
    view.save_image(png, PICTURE_WIDTH, height)


# Run by klayout -zz with -rd gds=... -rd png=..., it only draws the picture.
if "png" in globals():
    picture(globals()["gds"], globals()["png"])
elif __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--summary"]
    if len(arguments) != 1:
        raise SystemExit("usage: fagra_core.py OUTPUT.gds [--summary]")
    drawn = draw(arguments[0])
    if "--summary" in sys.argv:
        summary(*drawn)
