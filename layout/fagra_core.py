# =============================================================================
# fagra_core.py  Drawn core of stage 1, kick and stage 2
# =============================================================================
import os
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
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL2      = (10, 0)
VIA1        = (19, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
NWELL       = (31, 0)
THICK_OXIDE = (44, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)

PORTS     = ["vdd", "vss", "vss2", "vo", "vref", "vbp", "loop_out", "loop_in"]
FOLLOWERS = ["vbp", "loop_out", "loop_in"]
SPINES    = ["loop_in", "loop_out", "vbp", "vdd", "vss", "vss2", "vref", "vo"]

# -----------------------------------------------------------------------------
# Dimensions (um)
# -----------------------------------------------------------------------------
STRIP        = 0.15   # source and drain contacts from the diffusion edge
GATE_START   = 0.34   # gate edge from the diffusion edge
ENDS         = 0.68   # diffusion beyond the gate, both ends together
CUT          = 0.16   # contact
CUT_END      = 0.05   # Metal1 beyond a contact or via, M1.c1 and V1.c1
VIA          = 0.19   # Via1 and Via2
LINE         = 0.21   # Metal1 riser, a Via1 with 0.01 each side
TAP_WIDTH    = 1.0    # NBL.a asks 1 um for ntap1
TAP_RISER    = 0.30
GAP          = 1.0    # unit diffusion to tap diffusion
POLY_PAD     = 0.62   # gate poly above the diffusion
GATE_CUT     = 0.30   # gate contact above the diffusion, Cnt.e with margin
TIE_LOW      = 0.90   # gate tie above the diffusion
TIE_HEIGHT   = 0.25
TRACKS_ABOVE = 2.0    # first track above the tallest unit
TRACK        = 0.50
TRACK_PITCH  = 1.20
SPINE        = 0.60
SPINE_PITCH  = 1.60
SPINE_ROOM   = 24     # spines left of the rows
ROW_GAP      = 5.0
WELL_MARGIN  = 1.0
CAP_SPACE    = 8.0
SHIELD_EDGE  = 0.40   # n-well beyond the shielded tracks
SHIELD_LEFT  = 0.20   # n-well's left edge, under the first spines
SHIELD_SPINE = 5.00   # right edge of the n-well under the vbp and loop spines
SHIELD_TIE_X = 7.00   # n-well tie, left of the rows' tracks' taps
PLATE_MARGIN = 0.60   # Metal5 plate beyond the MIM
CAP_TRACKS   = 3.0    # first capacitor track above the plates
CAP_PITCH    = 2.40   # capacitor tracks, room for the TopMetal1 pads
PAD_HALF     = 0.82   # TopMetal1 pad of the via stack, half width
STACK_HALF   = 0.35   # Metal2 to Metal5 pads of the via stack, half width

# picture, pixels
PICTURE_WIDTH = 1200

# -----------------------------------------------------------------------------
# Matched arrays, left to right, end dummies D
# -----------------------------------------------------------------------------
# Every letter is one unit finger. Each device's units share the array's
# centroid, checked below before anything is drawn. Every unit and dummy sits
# on its own diffusion with every terminal tied: an lv dummy sharing a VO
# drain would conduct as one more stage-2 unit.
LV_ORDER   = "DKLKRLKLRLKLRKLKD"
HV_ORDER   = "DMRFHHHHRMHFFMHFHRRRHMHFMMHFRHHHHMRFD"
PMOS_ORDER = "DMGPSPGMD"

# letter   device   unit kind  w (um)  l (um)  source    gate     drain
LV_UNITS = {
    "L": ("XLV",   "nmos",    25.0,   10.0,   "vref",   "vref",  "vo"),
    "R": ("XRL",   "nmos",    25.0,   10.0,   "kick",   "kick",  "vo"),
    "K": ("XKL",   "nmos",    25.0,   10.0,   "kick",   "kick",  "limit"),
    "D": ("dummy", "nmos",    25.0,   10.0,   "vss",    "vss",   "vss"),
}
HV_UNITS = {
    "H": ("XHV",   "nmosHV",  5.0,    10.0,   "vss2",   "vref",  "vref"),
    "R": ("XRH",   "nmosHV",  5.0,    10.0,   "vss",    "kick",  "kick"),
    "M": ("XMN",   "nmosHV",  5.0,    10.0,   "vss",    "kick",  "vbp"),
    "F": ("XS3",   "nmosHV",  5.0,    10.0,   "vss",    "n0",    "n0"),
    "D": ("dummy", "nmosHV",  5.0,    10.0,   "vss",    "vss",   "vss"),
}
PMOS_UNITS = {
    "P": ("XPD",   "pmosHV",  1.0,    10.0,   "vdd",    "vbp",   "vbp"),
    "G": ("XPG",   "pmosHV",  1.0,    10.0,   "vdd",    "vbp",   "vg"),
    "S": ("XPS",   "pmosHV",  1.0,    10.0,   "vdd",    "vbp",   "loop_out"),
    "M": ("XPM",   "pmosHV",  1.0,    10.0,   "vdd",    "vbp",   "sense"),
    "D": ("dummy", "pmosHV",  1.0,    10.0,   "vdd",    "vdd",   "vdd"),
}

# -----------------------------------------------------------------------------
# Other devices, one unit finger per line
# -----------------------------------------------------------------------------
# device   unit kind  w (um)  l (um)  source    gate      drain
HV_NMOS = [
    ("XS1",  "nmosHV",  10.0,   2.0,    "n1",     "vg",     "vg"),
    ("XS1",  "nmosHV",  10.0,   2.0,    "n1",     "vg",     "vg"),
    ("XS1",  "nmosHV",  10.0,   2.0,    "n1",     "vg",     "vg"),
    ("XS1",  "nmosHV",  10.0,   2.0,    "n1",     "vg",     "vg"),
    ("XSN",  "nmosHV",  10.0,   2.0,    "vo",     "vg",     "loop_out"),
    ("XSN",  "nmosHV",  10.0,   2.0,    "vo",     "vg",     "loop_out"),
    ("XND",  "nmosHV",  3.0,    10.0,   "vss",    "sense",  "sense"),
    ("XNO",  "nmosHV",  1.0,    10.0,   "vss",    "sense",  "trig"),
    ("XMK1", "nmosHV",  0.3,    10.0,   "k1",     "trig",   "vdd"),
    ("XMK2", "nmosHV",  0.3,    10.0,   "k2",     "trig",   "k1"),
    ("XMK3", "nmosHV",  0.3,    10.0,   "k3",     "trig",   "k2"),
    ("XMK4", "nmosHV",  0.3,    10.0,   "limit",  "trig",   "k3"),
]
LV_NMOS = [
    ("XS2",  "nmos",    1.0,    10.0,   "nm",     "n1",     "n1"),
    ("XS4",  "nmos",    1.0,    10.0,   "n0",     "nm",     "nm"),
    ("XTH",  "nmos",    10.0,   10.0,   "vss",    "vss",    "sense"),
]
HV_PMOS = [
    ("XPP",  "pmosHV",  10.0,   1.0,    "vdd",    "loop_in", "vo"),
    ("XPU",  "pmosHV",  10.0,   0.45,   "vdd",    "vdd",    "trig"),
    ("XPU",  "pmosHV",  10.0,   0.45,   "vdd",    "vdd",    "trig"),
]

# device   side (um)  top plate  bottom plate
# Their tracks follow this order, so vg runs beside vss and trig beside vdd:
# beside trig, which jumps with every supply edge, vg took 8.7 fF from it.
CAPACITORS = [
    ("XCG",   8.0,      "vg",      "vss"),
    ("XCC",  30.0,      "loop_in", "vdd"),
    ("XCK",  12.0,      "trig",    "vdd"),
]


def order(net):
    return (PORTS.index(net), "") if net in PORTS else (len(PORTS), net)


def track_order(nets):
    """Tracks of one row, bottom to top."""
    rest = sorted((set(nets) | {"vss"}) - set(FOLLOWERS) - {"vdd"}, key=order)
    # The kick node jumps with every supply edge, so its track goes lowest,
    # under a vss track and away from vg and VO.
    if "trig" in rest:
        rest.remove("trig")
        rest.insert(0, "trig")
    followers = [net for net in FOLLOWERS if net in nets]
    if not followers and "vdd" not in nets:
        return rest

    # VBP and the loop run between vdd tracks. Their capacitance to anything
    # that does not follow the supply turns the PMOS mirror or the pass
    # device on during a fast supply edge, and VO then overshoots.
    block = ["vdd"]
    for net in followers:
        block += [net, "vdd"]

    # The vdd tracks go on top, above a vss track, so that VO and VREF
    # risers stop short of them and VSS metal stands between the two. With
    # the block first, the risers of the rest crossed under the vdd tracks
    # and over their n-well (draw_shields): kick, VREF and vg took 2 to 10 fF
    # each from VDD, and VO moved more under supply ripple than it does now.
    shield = [] if rest == ["vss"] else ["vss"]
    return rest + shield + block


def check_centroid(letters, units):
    middle = (len(letters) - 1) / 2
    moments = defaultdict(float)
    for index, letter in enumerate(letters):
        moments[units[letter][0]] += index - middle
    for device, moment in moments.items():
        if abs(moment) > 1e-9:
            raise SystemExit(f"{device} is off the array's centroid by {moment} units")


class Core:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("fagra_core")
        self.variants = {}
        self.tracks = defaultdict(list)
        self.rows = defaultdict(set)
        self.row_count = 0
        self.shields = []
        self.origin_x = 0.0

    # -------------------------------------------------------------------------
    # Drawing helpers
    # -------------------------------------------------------------------------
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

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def via(self, layer, x, y):
        half = VIA / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    # -------------------------------------------------------------------------
    # Rows of unit fingers
    # -------------------------------------------------------------------------
    def unit_row(self, units, y0, tap):
        """Units left to right on one base line, a tap on each side of each."""
        tallest = max(unit[2] for unit in units)
        tap_length = max(tallest, 1.0)
        tap_cell = self.pcell(tap, w=f"{TAP_WIDTH}u", l=f"{tap_length:g}u")
        # Only vss ties the substrate. A tie on vss2 as well would short the
        # stage-2 return to vss through the substrate.
        tap_net = "vdd" if tap == "ntap1" else "vss"
        risers = []

        x = self.origin_x
        for unit in units + [None]:
            self.place(tap_cell, x, y0)
            risers.append((x + TAP_WIDTH / 2, y0 + tap_length - 0.2, tap_net, TAP_RISER))
            x += TAP_WIDTH + GAP
            if unit is None:
                break
            risers += self.unit(unit, x, y0)
            x += unit[3] + ENDS + GAP
        right = x - GAP

        # wells
        kinds = {unit[1] for unit in units}
        if kinds & {"nmosHV", "pmosHV"}:
            self.box(THICK_OXIDE, self.origin_x - WELL_MARGIN, y0 - WELL_MARGIN,
                     right + WELL_MARGIN, y0 + tap_length + WELL_MARGIN)
        if tap == "ntap1":
            self.box(NWELL, self.origin_x - WELL_MARGIN, y0 - WELL_MARGIN,
                     right + WELL_MARGIN, y0 + tap_length + WELL_MARGIN)

        return self.route_row(risers, y0 + tap_length + TRACKS_ABOVE)

    def unit(self, unit, x, y0):
        """One finger with its gate contact and ties, giving its risers."""
        _, kind, width, length, source, gate, drain = unit

        # The kit's PCells draw a finger off the 10 nm grid without contacts.
        if abs(width * 100 - round(width * 100)) > 1e-6:
            raise SystemExit(f"{unit[0]} has a {width} um finger off the 10 nm grid")
        self.place(self.pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng="1"), x, y0)
        source_x, gate_x = x + STRIP, x + GATE_START + length / 2
        drain_x = x + length + ENDS - STRIP
        top = y0 + width

        # gate contact
        self.box(GATPOLY, x + GATE_START, top, x + GATE_START + length, top + POLY_PAD)
        self.box(CONT, gate_x - CUT / 2, top + GATE_CUT, gate_x + CUT / 2, top + GATE_CUT + CUT)

        # ties
        tie_low, tie_high = top + TIE_LOW, top + TIE_LOW + TIE_HEIGHT
        if gate == source == drain:
            self.box(METAL1, source_x - LINE / 2, tie_low, drain_x + LINE / 2, tie_high)
        elif gate == source:
            self.box(METAL1, source_x - LINE / 2, tie_low, gate_x + LINE / 2, tie_high)
        elif gate == drain:
            self.box(METAL1, gate_x - LINE / 2, tie_low, drain_x + LINE / 2, tie_high)

        risers = [(source_x, y0, source, LINE)]
        if gate in (source, drain):
            self.box(METAL1, gate_x - LINE / 2, top + GATE_CUT - CUT_END, gate_x + LINE / 2, tie_high)
        else:
            risers.append((gate_x, top + GATE_CUT - CUT_END, gate, LINE))
        if drain != source:
            risers.append((drain_x, y0, drain, LINE))
        elif gate == drain:
            self.box(METAL1, drain_x - LINE / 2, y0, drain_x + LINE / 2, tie_high)
        return risers

    def route_row(self, risers, track_base):
        """Metal1 risers up to Metal2 tracks above the row, one net each."""
        nets = track_order({net for *_, net, _ in risers})
        slots = [(net, track_base + index * TRACK_PITCH) for index, net in enumerate(nets)]
        if set(nets) & set(FOLLOWERS):
            block = [y for net, y in slots[nets.index("vdd"):]]
            self.shield(block, block[0])
        track_of = {}
        for net, y in slots:
            track_of.setdefault(net, y)
        for x, y, net, width in risers:
            centre = track_of[net] + TRACK / 2
            self.box(METAL1, x - width / 2, y, x + width / 2, centre + VIA / 2 + CUT_END + 0.01)
            self.via(VIA1, x, centre)
        self.add_tracks(slots, [(x, net) for x, _, net, _ in risers])
        return track_base + len(nets) * TRACK_PITCH + ROW_GAP

    def add_tracks(self, slots, taps):
        self.row_count += 1
        for net, y in slots:
            xs = [x for x, tapped in taps if tapped == net] or [x for x, _ in taps]
            self.tracks[net].append((y, min(xs), max(xs)))
            self.rows[net].add(self.row_count)

    # -------------------------------------------------------------------------
    # MIM capacitors
    # -------------------------------------------------------------------------
    def capacitor_row(self, y0):
        stack_top = self.pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
        stack_bottom = self.pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2)
        tallest = max(side for _, side, _, _ in CAPACITORS)
        track_base = y0 + tallest + PLATE_MARGIN + CAP_TRACKS
        nets = []
        for _, _, top_net, bottom_net in CAPACITORS:
            nets += [net for net in (top_net, bottom_net) if net not in nets]
        track_of = {net: track_base + index * CAP_PITCH for index, net in enumerate(nets)}

        taps, x = [], self.origin_x + PLATE_MARGIN
        for _, side, top_net, bottom_net in CAPACITORS:
            self.place(self.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x, y0)

            # bottom plate riser on Metal5
            bottom_x, centre = x + 1.0, track_of[bottom_net] + TRACK / 2
            self.box(METAL5, bottom_x - STACK_HALF, y0 + side, bottom_x + STACK_HALF, centre)
            self.place(stack_bottom, bottom_x, centre)
            taps.append((bottom_x, bottom_net))

            # top plate riser on TopMetal1
            top_x, centre = x + side - 2.0, track_of[top_net] + TRACK / 2
            self.box(TOPMETAL1, top_x - PAD_HALF, y0 + side - 1.0, top_x + PAD_HALF, centre)
            self.place(stack_top, top_x, centre)
            taps.append((top_x, top_net))
            x += side + CAP_SPACE

        followers = [track_of[net] for net in FOLLOWERS if net in track_of]
        if followers:
            self.shield(followers + [track_of["vdd"]], track_of["vdd"])
        self.add_tracks(list(track_of.items()), taps)
        return track_base + len(nets) * CAP_PITCH + ROW_GAP

    # -------------------------------------------------------------------------
    # N-well under the tracks that follow the supply
    # -------------------------------------------------------------------------
    # VBP and the loop nodes must follow a supply edge. Their tracks' capacitance
    # to the substrate would hold them back: with it, a 100 mV edge left VBP
    # 12 mV behind VDD and moved VO by over 1%. An n-well on VDD under those
    # tracks and their spines turns that capacitance into capacitance to VDD.
    def shield(self, ys, vdd_y):
        self.shields.append((min(ys), max(ys) + TRACK, vdd_y))

    def draw_shields(self):
        tie = self.pcell("ntap1", w=f"{TAP_WIDTH}u", l=f"{TAP_WIDTH}u")
        for low, high, vdd_y in self.shields:
            right = max(r for net, tracks in self.tracks.items() for y, _, r in tracks if low <= y < high)
            self.box(NWELL, SHIELD_LEFT, low - SHIELD_EDGE, right + 0.3 + SHIELD_EDGE, high + SHIELD_EDGE)
            centre = vdd_y + TRACK / 2
            self.place(tie, SHIELD_TIE_X, centre - TAP_WIDTH / 2)
            self.via(VIA1, SHIELD_TIE_X + TAP_WIDTH / 2, centre)
        low = min(low for low, _, _ in self.shields)
        high = max(high for _, high, _ in self.shields)
        self.box(NWELL, SHIELD_LEFT, low - SHIELD_EDGE, SHIELD_SPINE, high + SHIELD_EDGE)

    # -------------------------------------------------------------------------
    # Metal2 tracks and Metal3 spines
    # -------------------------------------------------------------------------
    def spine_nets(self):
        shared = [net for net in sorted(self.rows) if len(self.rows[net]) > 1 and net not in PORTS]
        return SPINES + shared

    def draw_tracks(self, spines):
        spine_x = {net: 1.0 + index * SPINE_PITCH for index, net in enumerate(spines)}
        for net, tracks in self.tracks.items():
            for y, left, right in tracks:
                if net in spine_x:
                    left = spine_x[net] - SPINE / 2
                    self.via(VIA2, spine_x[net], y + TRACK / 2)
                self.box(METAL2, left - 0.3, y, right + 0.3, y + TRACK)
        for net, x in spine_x.items():
            low = min(y for y, _, _ in self.tracks[net])
            high = max(y for y, _, _ in self.tracks[net])
            self.box(METAL3, x - SPINE / 2, low - 0.2, x + SPINE / 2, high + TRACK + 0.2)
            if net in PORTS:
                label_y = high + TRACK / 2
                self.box(METAL3_PIN, x - SPINE / 2, label_y - 0.3, x + SPINE / 2, label_y + 0.3)
                text = self.layout.layer(*METAL3_TEXT)
                self.top.shapes(text).insert(db.DText(net, db.DTrans(db.DVector(x, label_y))))


def draw(path):
    check_centroid(LV_ORDER, LV_UNITS)
    check_centroid(HV_ORDER, HV_UNITS)
    check_centroid(PMOS_ORDER, PMOS_UNITS)

    core = Core()
    core.origin_x = 1.0 + SPINE_ROOM * SPINE_PITCH

    # rows, bottom to top
    y = 0.0
    y = core.unit_row([LV_UNITS[letter] for letter in LV_ORDER], y, "ptap1")
    y = core.unit_row([HV_UNITS[letter] for letter in HV_ORDER], y, "ptap1")
    y = core.unit_row([PMOS_UNITS[letter] for letter in PMOS_ORDER], y, "ntap1")
    y = core.unit_row(HV_NMOS, y, "ptap1")
    y = core.unit_row(LV_NMOS, y, "ptap1")
    y = core.unit_row(HV_PMOS, y, "ntap1")
    core.capacitor_row(y)

    spines = core.spine_nets()
    if 1.0 + len(spines) * SPINE_PITCH > core.origin_x:
        raise SystemExit("the spines run into the arrays")
    core.draw_tracks(spines)
    core.draw_shields()

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    core.layout.write(path)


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
    if len(sys.argv) != 2:
        raise SystemExit("usage: fagra_core.py OUTPUT.gds")
    draw(sys.argv[1])
