# =============================================================================
# check_matching.py  Matched groups and finger sizes read from a GDS
# =============================================================================
import argparse
import math
import os
import re
import sys
from collections import Counter, defaultdict

import klayout.db as db

# -----------------------------------------------------------------------------
# Kit layers (GDS layer, datatype)
# -----------------------------------------------------------------------------
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_TEXT = (8, 25)
METAL2      = (10, 0)
METAL2_TEXT = (10, 25)
PSD         = (14, 0)
VIA1        = (19, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
METAL3_TEXT = (30, 25)
NWELL       = (31, 0)
THICK_OXIDE = (44, 0)
VIA3        = (49, 0)
METAL4      = (50, 0)
METAL4_TEXT = (50, 25)

MODELS = {("n", False): "sg13_lv_nmos", ("n", True): "sg13_hv_nmos",
          ("p", False): "sg13_lv_pmos", ("p", True): "sg13_hv_pmos"}
SUPPLY = {"n": "vss", "p": "vdd"}

# -----------------------------------------------------------------------------
# Matched groups
# -----------------------------------------------------------------------------
# Every device of a group has its centroid on the group's centre. The devices
# of each moment set have equal second moments about that centre, on both
# axes. A group that needs dummies has at least that many tied-off fingers of
# its own kind inside its outline.
GROUPS = {
    # group     devices                                     moment sets                            dummies
    "vref":     (["XLV", "XRL", "XHV", "XRH", "XMN", "XS3"], [["XLV", "XRL"], ["XHV", "XRH", "XMN"]], 0),
    "sense":    (["XS1", "XSN"],                             [["XS1", "XSN"]],                         2),
    "mirror":   (["XPD", "XPG"],                             [["XPD", "XPG"]],                         0),
}

CENTROID_TOLERANCE = 0.1    # um
MOMENT_TOLERANCE   = 0.05   # relative
SIZE_TOLERANCE     = 0.005  # um
PROBE_STEP         = 0.02   # um beyond a gate edge, into its diffusion

EXIT_CHECKED = 0
EXIT_FAILED  = 1
EXIT_INPUT   = 2

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------
def read_deck(path, seen=None):
    """Lines of a SPICE file with its includes, continuations joined."""
    seen = seen or set()
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as stream:
            raw = stream.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    lines = []
    for line in raw:
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
            continue
        words = line.split()
        if words[0].lower() == ".include":
            lines += read_deck(os.path.join(os.path.dirname(path), words[1].strip("'\"")), seen)
            continue
        lines.append(line.strip())
    return lines


def read_subcircuits(lines):
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": [word.lower() for word in words[2:]], "items": []}
            circuits[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head[0] == "x":
            current["items"].append(words)
    return circuits


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if match is None:
        raise InputError(f"cannot read the value {text}")
    scale = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}.get(match.group(2).lower()[:1])
    if scale is None:
        raise InputError(f"cannot read the unit of {text}")
    return float(match.group(1)) * scale


def flatten(circuits, name, nets, prefix, devices):
    """Transistors of a subcircuit with their nets named from the top."""
    circuit = circuits[name]
    local = dict(zip(circuit["ports"], nets))

    def net(word):
        word = word.lower()
        return local.get(word, prefix + word)

    for words in circuit["items"]:
        params = {key.lower(): text for key, _, text in (word.partition("=") for word in words if "=" in word)}
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower()
        nodes = nodes[:-1]
        if model in circuits:
            flatten(circuits, model, [net(node) for node in nodes], prefix + words[0].lower() + "/", devices)
        elif model.startswith("sg13_") and len(nodes) == 4:
            fingers = int(params.get("ng", "1"))
            devices.append({
                "name": words[0].upper(), "model": model,
                "drain": net(nodes[0]), "gate": net(nodes[1]), "source": net(nodes[2]),
                "width": value(params["w"]) / fingers, "length": value(params["l"]), "fingers": fingers,
            })
    return devices


def read_schematic(path, cell):
    circuits = read_subcircuits(read_deck(path))
    if cell not in circuits:
        raise InputError(f"{path} has no subcircuit {cell}")
    devices = flatten(circuits, cell, circuits[cell]["ports"], "", [])
    if not devices:
        raise InputError(f"{cell} in {path} holds no transistors")
    return circuits[cell]["ports"], devices


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
def load_top_cell(path, cell_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise InputError(f"{path} is not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot parse {path}: {error}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"{path} has no cell {cell_name}")
    if cell.bbox().empty():
        raise InputError(f"cell {cell_name} in {path} holds no shapes")
    return layout, cell


class Finger:
    def __init__(self, box, kind, thick, gate, one_side, other_side):
        self.box = box
        self.kind, self.thick = kind, thick
        self.gate = gate
        self.sides = (one_side, other_side)
        self.device = None


def read_fingers(layout, cell):
    """Every gate (poly over diffusion) with its kind, size and nets."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    l2n.threads = 1

    def layer(spec, name):
        index = layout.find_layer(*spec)
        if index is None:
            return l2n.make_layer(name)
        return l2n.make_layer(index, name)

    def text(spec, name):
        index = layout.find_layer(*spec)
        if index is None:
            return l2n.make_layer(name)
        return l2n.make_text_layer(index, name)

    activ = layer(ACTIV, "activ")
    poly = layer(GATPOLY, "poly")
    psd = layer(PSD, "psd")
    nwell = layer(NWELL, "nwell")
    thick = layer(THICK_OXIDE, "thick")
    cont = layer(CONT, "cont")
    metals = [layer(METAL1, "metal1"), layer(METAL2, "metal2"), layer(METAL3, "metal3"), layer(METAL4, "metal4")]
    vias = [layer(VIA1, "via1"), layer(VIA2, "via2"), layer(VIA3, "via3")]
    texts = [text(METAL1_TEXT, "text1"), text(METAL2_TEXT, "text2"),
             text(METAL3_TEXT, "text3"), text(METAL4_TEXT, "text4")]

    gates = activ & poly
    diffusion = activ - poly
    l2n.register(gates, "gates")
    l2n.register(diffusion, "diffusion")
    l2n.connect(diffusion)
    l2n.connect(poly)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for metal, label in zip(metals, texts):
        l2n.connect(metal)
        l2n.connect(metal, label)
    l2n.extract_netlist()

    psd_region, thick_region = psd.dup(), thick.dup()
    fingers = []
    for polygon in gates.each_merged():
        box = polygon.bbox()
        if not polygon.is_box():
            raise InputError(f"gate at {point_text(layout, box.center())} is not a rectangle")
        probe = db.Region(box)
        kind = "p" if not (probe & psd_region).is_empty() else "n"
        hv = not (probe & thick_region).is_empty()

        # The diffusion lies on two opposite sides of the gate; those sides'
        # length is the width.
        step = round(PROBE_STEP / layout.dbu)
        middle = box.center()
        left = db.Point(box.left - step, middle.y)
        right = db.Point(box.right + step, middle.y)
        below = db.Point(middle.x, box.bottom - step)
        above = db.Point(middle.x, box.top + step)
        across_x = [l2n.probe_net(diffusion, point.to_dtype(layout.dbu)) for point in (left, right)]
        across_y = [l2n.probe_net(diffusion, point.to_dtype(layout.dbu)) for point in (below, above)]
        if all(across_x) and not any(across_y):
            sides, finger_box = across_x, box
        elif all(across_y) and not any(across_x):
            sides, finger_box = across_y, db.Box(box.bottom, box.left, box.top, box.right)
        else:
            raise InputError(f"gate at {point_text(layout, middle)} has no clear source and drain")
        gate_net = l2n.probe_net(poly, middle.to_dtype(layout.dbu))
        fingers.append(Finger(box, kind, hv, name_of(gate_net), name_of(sides[0]), name_of(sides[1])))
        fingers[-1].width = finger_box.height() * layout.dbu
        fingers[-1].length = finger_box.width() * layout.dbu
        fingers[-1].centre = (middle.x * layout.dbu, middle.y * layout.dbu)
        fingers[-1].area = fingers[-1].width * fingers[-1].length
    if not fingers:
        raise InputError("the layout holds no transistor gates")
    return fingers


def name_of(net):
    if net is None:
        return None
    return net.name if net.name else f"#{net.cluster_id}"


def point_text(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


# -----------------------------------------------------------------------------
# Matching the drawn circuit to the schematic
# -----------------------------------------------------------------------------
# Parallel fingers merge into one device, as in LVS. Labelled nets keep their
# names; the others are named by refining colours over both circuits until
# every net's neighbourhood is told apart.
def merged(items):
    groups = defaultdict(list)
    for item in items:
        groups[(item["model"], item["gate"], tuple(sorted((item["drain"], item["source"]))))].append(item)
    return groups


def refine(circuits, named):
    """Colours of the nets of each circuit, equal colours meaning equal places."""
    colours = []
    for devices in circuits:
        nets = set()
        for model, gate, pair in devices:
            nets |= {gate, *pair}
        colours.append({net: ("port", net) if net in named else ("inner",) for net in nets})
    for _ in range(30):
        new = []
        for devices, colour in zip(circuits, colours):
            seen = defaultdict(list)
            for model, gate, pair in devices:
                terminals = (model, colour[gate], tuple(sorted(colour[net] for net in pair)))
                seen[gate].append(("gate", terminals))
                for net in pair:
                    seen[net].append(("diffusion", terminals))
            new.append({net: (colour[net], tuple(sorted(seen[net]))) for net in colour})
        table = {}
        for mapping in new:
            for signature in mapping.values():
                table.setdefault(signature, len(table))
        new = [{net: ("c", table[signature]) if colour[net][0] != "port" else colour[net]
                for net, signature in mapping.items()} for mapping, colour in zip(new, colours)]
        if all(len(set(a.values())) == len(set(b.values())) for a, b in zip(new, colours)):
            colours = new
            break
        colours = new
    return colours


def match_nets(schematic_devices, layout_devices, ports):
    colours = refine([schematic_devices, layout_devices], set(ports))
    by_colour = [defaultdict(list), defaultdict(list)]
    for side, mapping in enumerate(colours):
        for net, colour in mapping.items():
            by_colour[side][colour].append(net)
    names = {}
    for colour, layout_nets in by_colour[1].items():
        schematic_nets = by_colour[0].get(colour, [])
        if len(layout_nets) == 1 and len(schematic_nets) == 1:
            names[layout_nets[0]] = schematic_nets[0]
    return names


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def read_extracted(path):
    """Finger counts by model and size in an extracted netlist."""
    counts = Counter()
    for line in read_deck(path):
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        params = {key.lower(): text for key, _, text in (word.partition("=") for word in words if "=" in word)}
        models = [word.lower() for word in words if word.lower().startswith("sg13_") and "=" not in word]
        if not models or "w" not in params:
            continue
        fingers = int(params.get("ng", "1"))
        size = (models[0], round(value(params["w"]) / fingers, 3), round(value(params["l"]), 3))
        counts[size] += fingers * int(float(params.get("m", "1")))
    if not counts:
        raise InputError(f"{path} holds no transistors")
    return counts


def read_groups(path):
    """Groups from a JSON file: {"name": [[devices], [[moment set], ...], dummies]}."""
    import json
    try:
        with open(path) as stream:
            raw = json.load(stream)
        return {name: (list(devices), [list(names) for names in sets], int(dummies))
                for name, (devices, sets, dummies) in raw.items()}
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except (ValueError, TypeError) as error:
        raise InputError(f"cannot read the groups in {path}: {error}")


def check(gds, cell_name, schematic, netlist=None, groups=None):
    groups = GROUPS if groups is None else groups
    ports, devices = read_schematic(schematic, cell_name)
    layout, cell = load_top_cell(gds, cell_name)
    fingers = read_fingers(layout, cell)
    failures = []

    # the recogniser against the extraction that is simulated
    if netlist:
        extracted = read_extracted(netlist)
        read = Counter((MODELS[(f.kind, f.thick)], round(f.width, 3), round(f.length, 3)) for f in fingers)
        for size in sorted(set(extracted) | set(read)):
            if extracted[size] != read[size]:
                failures.append(f"{size[0]} fingers of {size[1]:g} by {size[2]:g} um: {read[size]} read here, "
                                f"{extracted[size]} in {netlist}")

    # dummies: every terminal on the supply of the finger's own well
    active = []
    dummies = []
    for finger in fingers:
        nets = {finger.gate, *finger.sides}
        if nets == {SUPPLY[finger.kind]}:
            dummies.append(finger)
        else:
            active.append(finger)

    # drawn devices, parallel fingers merged
    for finger in active:
        finger.model = MODELS[(finger.kind, finger.thick)]
    drawn = merged({"model": f.model, "gate": f.gate, "drain": f.sides[0], "source": f.sides[1], "finger": f}
                   for f in active)
    wanted = merged(devices)
    names = match_nets(list(wanted), list(drawn), ports)

    def renamed(key):
        model, gate, pair = key
        return (model, names.get(gate, gate), tuple(sorted(names.get(net, net) for net in pair)))

    found = {renamed(key): [item["finger"] for item in items] for key, items in drawn.items()}
    placed = {}
    for key, items in wanted.items():
        if len(items) > 1:
            failures.append(f"devices {', '.join(d['name'] for d in items)} are parallel in the schematic")
            continue
        device = items[0]
        units = found.pop(key, None)
        if units is None:
            failures.append(f"{device['name']}: no drawn device with its kind and nets")
            continue
        placed[device["name"]] = units
        for unit in units:
            unit.device = device["name"]
        if len(units) != device["fingers"]:
            failures.append(f"{device['name']}: {len(units)} fingers drawn, {device['fingers']} in the schematic")
        for unit in units:
            if abs(unit.width - device["width"]) > SIZE_TOLERANCE or abs(unit.length - device["length"]) > SIZE_TOLERANCE:
                failures.append(f"{device['name']}: finger at ({unit.centre[0]:.2f}, {unit.centre[1]:.2f}) "
                                f"is {unit.width:g} by {unit.length:g} um, the schematic's "
                                f"{device['width']:g} by {device['length']:g} um")
    for key, units in found.items():
        model, gate, pair = key
        where = ", ".join(f"({u.centre[0]:.2f}, {u.centre[1]:.2f})" for u in units[:3])
        failures.append(f"drawn {model} with gate {gate} and diffusion {pair[0]}, {pair[1]} is in no schematic "
                        f"device and is no tied-off dummy: {len(units)} fingers at {where}")

    # groups
    figures = {}
    for group, (members, moment_sets, dummy_count) in groups.items():
        missing = [name for name in members if name not in placed]
        if missing:
            failures.append(f"group {group}: {', '.join(missing)} not found")
            continue
        centroids = {name: centroid(placed[name]) for name in members}
        centre = (sum(c[0] for c in centroids.values()) / len(members),
                  sum(c[1] for c in centroids.values()) / len(members))
        worst = 0.0
        for name, (x, y) in centroids.items():
            offset = math.hypot(x - centre[0], y - centre[1])
            worst = max(worst, offset)
            if offset > CENTROID_TOLERANCE:
                failures.append(f"group {group}: {name}'s centroid lies {offset:.3f} um from the centre "
                                f"({centre[0]:.2f}, {centre[1]:.2f})")
        figures[f"{group}_centroid_um"] = worst
        spread_worst = 0.0
        for names in moment_sets:
            for axis, label in ((0, "x"), (1, "y")):
                moments = {name: moment(placed[name], centre, axis) for name in names}
                top = max(moments.values())
                if top < 1e-6:
                    continue
                spread = (top - min(moments.values())) / top
                spread_worst = max(spread_worst, spread)
                if spread > MOMENT_TOLERANCE:
                    listed = ", ".join(f"{name} {value:.1f}" for name, value in moments.items())
                    failures.append(f"group {group}: second moments in {label} differ by {spread:.1%} "
                                    f"({listed} um2)")
        figures[f"{group}_moment_spread"] = spread_worst
        if dummy_count:
            outline = db.Box()
            for name in members:
                for unit in placed[name]:
                    outline += unit.box
            kinds = {(unit.kind, unit.thick) for name in members for unit in placed[name]}
            inside = [d for d in dummies if outline.enlarged(db.Vector(1, 1)).contains(d.box.center())
                      and (d.kind, d.thick) in kinds]
            if len(inside) < dummy_count:
                failures.append(f"group {group}: {len(inside)} dummies among its fingers, {dummy_count} wanted")
    figures["dummies"] = len(dummies)
    figures["devices"] = len(placed)
    return failures, figures


def centroid(units):
    area = sum(unit.area for unit in units)
    return (sum(unit.centre[0] * unit.area for unit in units) / area,
            sum(unit.centre[1] * unit.area for unit in units) / area)


def moment(units, centre, axis):
    area = sum(unit.area for unit in units)
    return sum((unit.centre[axis] - centre[axis]) ** 2 * unit.area for unit in units) / area


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Matched groups and finger sizes of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="fagra_core")
    parser.add_argument("--schematic")
    parser.add_argument("--netlist", help="extracted netlist whose fingers must be those read here")
    parser.add_argument("--groups", help="JSON file of groups in place of the core's")
    parser.add_argument("--strict", action="store_true", help="exit 1 when a check fails")
    arguments = parser.parse_args()
    schematic = arguments.schematic or os.path.join("cells", arguments.cell + ".spice")

    try:
        groups = read_groups(arguments.groups) if arguments.groups else None
        failures, figures = check(arguments.gds, arguments.cell, schematic, arguments.netlist, groups)
    except InputError as error:
        print(f"matching: {error}", file=sys.stderr)
        return EXIT_INPUT
    except Exception as error:
        print(f"matching: check stopped: {type(error).__name__}: {error}", file=sys.stderr)
        return EXIT_INPUT

    for failure in failures:
        print(f"FAIL {failure}")
    for name, number in figures.items():
        print(f"{name} = {number:.4g}")
    print(f"failures = {len(failures)}")
    return EXIT_FAILED if failures and arguments.strict else EXIT_CHECKED


if __name__ == "__main__":
    sys.exit(main())
