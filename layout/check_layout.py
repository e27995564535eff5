import argparse
import sys
import traceback
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import klayout.db as db

TOP = "gm_cell"
GRID = 0.005              # um, the drawing grid
WIDEST_GAP = 1.0          # um, the widest ring gap that is measured
TOLERANCE = 0.001         # um, for unit widths and lengths

# SKY130 GDS LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABELS = [(70, 5), (70, 20)]
NEEDED_PINS = ["inp", "inn", "outp", "outn", "vcm", "cmfb_o", "cmfb_i", "ib1", "ib2", "ibc", "vdd", "vss"]


@dataclass
class Row:
    name: str
    groups: dict = field(default_factory=dict)    # label -> roles that share one centroid
    mirrored: list = field(default_factory=list)  # pairs of roles placed as mirror images about the row's axis
    others: list = field(default_factory=list)    # roles that only help find the row and its axis

    @property
    def roles(self):
        return [role for roles in self.groups.values() for role in roles] + \
            [role for pair in self.mirrored for role in pair] + self.others


# Each device of M7/M8, M13 to M16, M17/M18, M19/M20 and M21 to M24 is one unit, so a row can
# hold those pairs as mirror images at best, never on one centroid.
ROWS = [
    Row("M1/M2", {"M1": ["M1"], "M2": ["M2"]}),
    Row("M3-M6", {role: [role] for role in ("M3", "M4", "M5", "M6")}),
    Row("M9/M10", {"M9": ["M9"], "M10": ["M10"]}, [("M19", "M20")]),
    Row("R1a/R1b", {"R1a": ["R1a"], "R1b": ["R1b"]}),
    Row("M11/MB1", {"M11": ["M11"], "MB1": ["MB1"]}),
    Row("M12/MB2", {"M12": ["M12"], "MB2": ["MB2"], "M17+M18": ["M17", "M18"]}, [("M17", "M18")]),
    Row("M13-M16", {"M13+M15": ["M13", "M15"], "M14+M16": ["M14", "M16"]}, [("M13", "M15"), ("M14", "M16")]),
    Row("M7/M8", {}, [("M7", "M8")], ["MC1", "MC2"]),
    Row("M21-M24", {}, [("M21", "M22"), ("M23", "M24")]),
    Row("M25/M26", {}, [], ["M25", "M26"]),
]


class LayoutError(Exception):
    pass


@dataclass(eq=False)
class Device:
    kind: str             # pfet, nfet or resistor
    nets: dict            # terminal name -> net name
    width: float          # um
    length: float         # um
    x: float              # um, centroid of the gate or of the two resistor heads
    y: float
    box: db.DBox          # um, around the gate or the resistor heads
    role: str = ""
    island: int = -1      # index of the diffusion island that holds the gate

    @property
    def weight(self):
        return self.width * self.length

    @property
    def source_drain(self):
        return {self.nets["S"], self.nets["D"]}


@dataclass
class Item:
    array: str
    check: str
    figure: str
    limit: str
    passed: bool
    detail: list = field(default_factory=list)


# READING
def read(path):
    if not path.exists():
        raise LayoutError(f"{path}: file is missing")
    if not path.is_file():
        raise LayoutError(f"{path}: not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).split(" in Layout.read")[0]
        raise LayoutError(f"{path}: not a readable GDS file ({message})") from None
    top = layout.cell(TOP)
    if top is None:
        raise LayoutError(f"{path}: no cell named {TOP}")

    # Extraction runs flat, so every device and net carries top-level coordinates.
    top.flatten(True)
    return layout, top


def centroid_of(region, dbu):
    area = sum_x = sum_y = 0.0
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            points = list(piece.each_point())
            piece_area = piece_x = piece_y = 0.0
            for a, b in zip(points, points[1:] + points[:1]):
                cross = a.x * b.y - b.x * a.y
                piece_area += cross / 2.0
                piece_x += (a.x + b.x) * cross / 6.0
                piece_y += (a.y + b.y) * cross / 6.0
            sign = -1.0 if piece_area < 0 else 1.0
            area += sign * piece_area
            sum_x += sign * piece_x
            sum_y += sign * piece_y
    if area == 0:
        return None
    return sum_x / area * dbu, sum_y / area * dbu


# EXTRACTION
class Extraction:
    def __init__(self, layout, top):
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        drawn = {name: l2n.make_layer(layout.layer(db.LayerInfo(*number)), name)
                 for name, number in LAYERS.items()}

        # labels may sit on the metal3 label or drawing layer
        label_index = layout.insert_layer(db.LayerInfo())
        for number in LABELS:
            for shape in top.shapes(layout.layer(db.LayerInfo(*number))).each(db.Shapes.STexts):
                top.shapes(label_index).insert(shape.text)
        labels = l2n.make_text_layer(label_index, "labels")

        nwell = drawn["nwell"]
        pdiff = drawn["diff"] & nwell
        ndiff = drawn["diff"] - nwell
        derived = {
            "pgate": pdiff & drawn["poly"], "ngate": ndiff & drawn["poly"],
            "psd": pdiff - drawn["poly"], "nsd": ndiff - drawn["poly"],
            "ntap": drawn["tap"] & nwell, "ptap": drawn["tap"] - nwell,
            "body": drawn["poly"] & drawn["polyres"], "wire": drawn["poly"] - drawn["polyres"],
        }
        for name, region in derived.items():
            l2n.register(region, name)
        bulk = l2n.make_layer("bulk")

        # DEVICES
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pfet"),
                            {"SD": derived["psd"], "G": derived["pgate"], "P": derived["wire"], "W": nwell})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nfet"),
                            {"SD": derived["nsd"], "G": derived["ngate"], "P": derived["wire"], "W": bulk})
        l2n.extract_devices(db.DeviceExtractorResistor("resistor", 1.0),
                            {"R": derived["body"], "C": derived["wire"]})

        # CONNECTIONS
        stack = [drawn["licon"], drawn["li"], drawn["mcon"], drawn["met1"], drawn["via"],
                 drawn["met2"], drawn["via2"], drawn["met3"]]
        for region in stack + [nwell, bulk] + [derived[name] for name in ("psd", "nsd", "ntap", "ptap", "wire")]:
            l2n.connect(region)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        for name in ("psd", "nsd", "ntap", "ptap", "wire"):
            l2n.connect(derived[name], drawn["licon"])
        l2n.connect(derived["ntap"], nwell)
        l2n.connect(drawn["met3"], labels)
        l2n.connect_global(derived["ptap"], "substrate")
        l2n.connect_global(bulk, "substrate")
        l2n.extract_netlist()

        errors = [entry.message for entry in l2n.each_log_entry() if entry.severity == db.Severity.Error]
        if errors:
            raise LayoutError("extraction failed: " + "; ".join(errors[:3]))
        circuit = l2n.netlist().circuit_by_name(TOP)
        if circuit is None:
            raise LayoutError(f"extraction gave no circuit {TOP}")

        self.pins = self.find_pins(circuit)
        self.devices = [self.device(device) for device in circuit.each_device()]
        self.tap = self.flat(layout, top, "tap")
        self.islands = list(self.flat(layout, top, "diff").each())
        for device in self.devices:
            if device.kind != "resistor":
                point = db.Point(round(device.x / self.dbu), round(device.y / self.dbu))
                device.island = next((index for index, island in enumerate(self.islands) if island.inside(point)), -1)

    @staticmethod
    def flat(layout, top, name):
        return db.Region(top.begin_shapes_rec(layout.layer(db.LayerInfo(*LAYERS[name])))).merged()

    def find_pins(self, circuit):
        pins = {}
        for net in circuit.each_net():
            names = [name for name in net.name.split(",") if name in NEEDED_PINS] if net.name else []
            if len(names) > 1:
                raise LayoutError(f"pins {' and '.join(names)} are shorted")
            for name in names:
                if name in pins:
                    raise LayoutError(f"label {name} is on two unconnected nets")
                pins[name] = net.expanded_name()
        missing = [name for name in NEEDED_PINS if name not in pins]
        if missing:
            raise LayoutError(f"no net carries the label {', '.join(missing)}")
        return pins

    def device(self, device):
        device_class = device.device_class()
        nets = {}
        for terminal in device_class.terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = net.expanded_name() if net else "(open)"
        parameters = {parameter.name: device.parameter(parameter.id()) for parameter in device_class.parameter_definitions()}

        # position from the gate, or from the two resistor heads
        terminals = ["G"] if "G" in nets else ["A", "B"]
        shapes = db.Region()
        for name in terminals:
            reference = device.terminal_ref(device_class.terminal_id(name))
            for region in self.l2n.shapes_of_terminal(reference, db.ICplxTrans()).values():
                shapes += region
        shapes.merge()
        centre = centroid_of(shapes, self.dbu)
        if centre is None:
            raise LayoutError(f"device {device.expanded_name()} has no terminal geometry")
        box = shapes.bbox().to_dtype(self.dbu)
        return Device(device_class.name, nets, parameters["W"], parameters["L"], centre[0], centre[1], box)


# DEVICE ROLES
def take(devices, role, test, missing):
    found = [device for device in devices if not device.role and test(device)]
    if not found:
        raise LayoutError(f"no {role} found ({missing})")
    for device in found:
        device.role = role
    return found


def split_pair(devices, pin, resistor_nets, role):
    nets = set().union(*(device.source_drain for device in devices))
    sources = nets & resistor_nets
    drains = nets - resistor_nets
    if len(sources) != 1 or len(drains) != 1:
        raise LayoutError(f"{role} (gate {pin}) has source and drain nets {sorted(nets)}, "
                          "expected one on the R1 chain and one drain")
    return sources.pop(), drains.pop()


def chain(start, resistors, terminal_count, pins, role):
    segments = []
    net = start
    while True:
        attached = [device for device in resistors if net in device.nets.values() and device not in segments]
        if len(attached) != 1:
            raise LayoutError(f"{role} chain from {start} has {len(attached)} segments on net {net}, expected one")
        segment = attached[0]
        segments.append(segment)
        ends = list(segment.nets.values())
        ends.remove(net)
        net = ends[0]
        if terminal_count[net] != 2 or net in pins.values():
            return segments, net


def nets_of(devices):
    return set().union(*(device.source_drain for device in devices))


def only_net(nets, what):
    if len(nets) != 1:
        raise LayoutError(f"{what}: found nets {sorted(nets)}, expected one")
    return next(iter(nets))


def name_devices(extraction):
    devices = extraction.devices
    pins = extraction.pins
    pfets = [device for device in devices if device.kind == "pfet"]
    nfets = [device for device in devices if device.kind == "nfet"]
    resistors = [device for device in devices if device.kind == "resistor"]
    resistor_nets = {net for device in resistors for net in device.nets.values()}
    terminal_count = Counter(net for device in devices for net in device.nets.values())

    # input pair and R1
    m1 = take(pfets, "M1", lambda d: d.nets["G"] == pins["inp"], "no pfet has its gate on inp")
    m2 = take(pfets, "M2", lambda d: d.nets["G"] == pins["inn"], "no pfet has its gate on inn")
    s1, n3 = split_pair(m1, "inp", resistor_nets, "M1")
    s2, n4 = split_pair(m2, "inn", resistor_nets, "M2")
    r1a, tail_a = chain(s1, resistors, terminal_count, pins, "R1a")
    r1b, tail_b = chain(s2, resistors, terminal_count, pins, "R1b")
    if tail_a != tail_b:
        raise LayoutError(f"R1a ends on {tail_a} and R1b on {tail_b}, expected one tail net")
    for segment in r1a:
        segment.role = "R1a"
    for segment in r1b:
        segment.role = "R1b"

    # core array
    take(nfets, "M3", lambda d: d.nets["G"] == n3 and n3 in d.source_drain, f"no nfet diode on {n3}, the M1 drain")
    take(nfets, "M4", lambda d: d.nets["G"] == n4 and n4 in d.source_drain, f"no nfet diode on {n4}, the M2 drain")
    take(nfets, "M5", lambda d: d.nets["G"] == n3, f"no nfet has its gate on {n3} and its drain elsewhere")
    take(nfets, "M6", lambda d: d.nets["G"] == n4, f"no nfet has its gate on {n4} and its drain elsewhere")

    # loads
    take(pfets, "M9", lambda d: d.nets["G"] == pins["cmfb_i"] and pins["outp"] in d.source_drain,
         "no pfet has its gate on cmfb_i and its drain on outp")
    take(pfets, "M10", lambda d: d.nets["G"] == pins["cmfb_i"] and pins["outn"] in d.source_drain,
         "no pfet has its gate on cmfb_i and its drain on outn")

    # cascodes and their bias diodes
    take(nfets, "M7", lambda d: d.nets["G"] == pins["ibc"] and pins["outp"] in d.source_drain,
         "no nfet has its gate on ibc and its drain on outp")
    take(nfets, "M8", lambda d: d.nets["G"] == pins["ibc"] and pins["outn"] in d.source_drain,
         "no nfet has its gate on ibc and its drain on outn")
    mc1 = take(nfets, "MC1", lambda d: d.nets["G"] == pins["ibc"] and pins["ibc"] in d.source_drain,
               "no nfet diode on ibc")
    nbc = only_net(nets_of(mc1) - {pins["ibc"]}, "MC1 source")
    take(nfets, "MC2", lambda d: d.nets["G"] == nbc and nbc in d.source_drain, f"no nfet diode on {nbc}, the MC1 source")

    # common-mode pairs
    m13 = take(nfets, "M13", lambda d: d.nets["G"] == pins["outp"], "no nfet has its gate on outp")
    m15 = take(nfets, "M15", lambda d: d.nets["G"] == pins["outn"], "no nfet has its gate on outn")
    m14 = take(nfets, "M14", lambda d: d.nets["G"] == pins["vcm"] and d.source_drain & nets_of(m13),
               "no nfet has its gate on vcm and a source shared with M13")
    take(nfets, "M16", lambda d: d.nets["G"] == pins["vcm"] and d.source_drain & nets_of(m15),
         "no nfet has its gate on vcm and a source shared with M15")

    # tail 2 and the common-mode tails
    take(nfets, "MB2", lambda d: d.nets["G"] == pins["ib2"] and pins["ib2"] in d.source_drain, "no nfet diode on ib2")
    take(nfets, "M17", lambda d: d.nets["G"] == pins["ib2"] and d.source_drain & nets_of(m13) - {pins["vss"]},
         "no nfet on ib2 feeds the source of M13")
    take(nfets, "M18", lambda d: d.nets["G"] == pins["ib2"] and d.source_drain & nets_of(m15) - {pins["vss"]},
         "no nfet on ib2 feeds the source of M15")
    take(nfets, "M12", lambda d: d.nets["G"] == pins["ib2"], "no nfet mirrors ib2 into tail 2")

    # tail 1
    take(pfets, "MB1", lambda d: d.nets["G"] == pins["ib1"] and pins["ib1"] in d.source_drain, "no pfet diode on ib1")
    take(pfets, "M11", lambda d: d.nets["G"] == pins["ib1"], "no pfet mirrors ib1 into tail 1")

    # common-mode diodes
    x = only_net(nets_of(m13) - nets_of(m14), "M13 drain, apart from the source it shares with M14")
    take(pfets, "M19", lambda d: d.nets["G"] == x and x in d.source_drain, f"no pfet diode on {x}, the M13 drain")
    take(pfets, "M20", lambda d: d.nets["G"] == pins["cmfb_o"] and pins["cmfb_o"] in d.source_drain,
         "no pfet diode on cmfb_o")

    # Miller plates and their gate bias
    m21 = take(pfets, "M21", lambda d: d.source_drain == {pins["outp"]}, "no pfet plate on outp")
    m22 = take(pfets, "M22", lambda d: d.source_drain == {pins["outn"]}, "no pfet plate on outn")
    take(pfets, "M23", lambda d: d.source_drain == {pins["cmfb_i"]} and d.nets["G"] == m21[0].nets["G"],
         "no pfet plate on cmfb_i shares the gate of M21")
    take(pfets, "M24", lambda d: d.source_drain == {pins["cmfb_i"]} and d.nets["G"] == m22[0].nets["G"],
         "no pfet plate on cmfb_i shares the gate of M22")
    take(pfets, "M25", lambda d: d.nets["G"] == pins["vss"] and m21[0].nets["G"] in d.source_drain,
         "no pfet with its gate on vss holds the gate of M21")
    take(pfets, "M26", lambda d: d.nets["G"] == pins["vss"] and m22[0].nets["G"] in d.source_drain,
         "no pfet with its gate on vss holds the gate of M22")


# ARRAYS
def members_of(extraction, keys):
    """Devices in the row of the keys, between the nearest tap on either side."""
    bottom = min(device.box.bottom for device in keys)
    top = max(device.box.top for device in keys)
    left = min(device.box.left for device in keys)
    right = max(device.box.right for device in keys)
    row = [device for device in extraction.devices if device.box.bottom < top and device.box.top > bottom]

    dbu = extraction.dbu
    reach = max(max(abs(device.box.left), abs(device.box.right)) for device in extraction.devices) + 1.0
    band = db.Region(db.DBox(-reach, bottom, reach, top).to_itype(dbu))
    walls = [piece.bbox().to_dtype(dbu) for piece in (extraction.tap & band).each()]
    left_wall = max((wall.right for wall in walls if wall.right <= left), default=float("-inf"))
    right_wall = min((wall.left for wall in walls if wall.left >= right), default=float("inf"))
    return [device for device in row if left_wall < device.x < right_wall]


def units_of(members):
    groups = defaultdict(list)
    for device in members:
        key = device.island if device.kind != "resistor" and device.island >= 0 else f"device {id(device)}"
        groups[key].append(device)
    return sorted(groups.values(), key=lambda unit: sum(device.x for device in unit) / len(unit))


def axis_of(extraction, units):
    """Middle of the row from the outer edge of its first unit to that of its last."""
    edges = []
    for unit in (units[0], units[-1]):
        for device in unit:
            box = extraction.islands[device.island].bbox().to_dtype(extraction.dbu) if device.island >= 0 else device.box
            edges += [box.left, box.right]
    return (min(edges) + max(edges)) / 2.0


def centroid(devices):
    weight = sum(device.weight for device in devices)
    return (sum(device.x * device.weight for device in devices) / weight,
            sum(device.y * device.weight for device in devices) / weight)


def rail_of(kind):
    return "vdd" if kind == "pfet" else "vss"


# CHECKS
def check_centroids(name, groups):
    centres = {role: centroid(devices) for role, devices in groups.items()}
    worst = max(((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5 for a, b in combinations(centres.values(), 2))

    # Rounded to 1 pm, so that a whole grid step is not read as a hair less.
    worst_nm = round(worst * 1000.0, 3)
    passed = worst_nm < GRID * 1000.0
    detail = [] if passed else [f"{role} at ({x:.4f}, {y:.4f}) um" for role, (x, y) in centres.items()]
    return Item(name, "centroid offset", f"{worst_nm:.1f} nm", f"< {GRID * 1000.0:.0f} nm", passed, detail)


TERMINALS = {"S": "source", "G": "gate", "D": "drain", "B": "bulk"}


def dummy_problem(unit, kind, rail_net, size, fingers):
    roles = sorted({device.role for device in unit if device.role})
    if roles:
        return f"unit of {' and '.join(roles)}, not a dummy"
    if any(device.kind != kind for device in unit):
        return f"{unit[0].kind} unit in a {kind} array"
    for device in unit:
        for terminal, net in device.nets.items():
            if net != rail_net:
                label = TERMINALS.get(terminal, terminal) if kind != "resistor" else f"end {terminal}"
                return f"{label} on {net}, not on {rail_net}"
    for device in unit:
        if abs(device.width - size[0]) > TOLERANCE or abs(device.length - size[1]) > TOLERANCE:
            return f"W={device.width:g} L={device.length:g}, array units are W={size[0]:g} L={size[1]:g}"
    if len(unit) != fingers:
        return f"{len(unit)} fingers, array units have {fingers}"
    return None


def check_dummies(name, units, keys, rail_net):
    kind = keys[0].kind
    found = 0
    detail = []
    if len(units) < 3:
        detail.append(f"array has {len(units)} unit{'s' if len(units) != 1 else ''}, too few for two dummies")
    else:
        # a dummy continues the unit beside it
        for side, unit, neighbour in (("left", units[0], units[1]), ("right", units[-1], units[-2])):
            size = (neighbour[0].width, neighbour[0].length)
            problem = dummy_problem(unit, kind, rail_net, size, len(neighbour))
            if problem:
                detail.append(f"{side} end: {problem}")
            else:
                found += 1
    return Item(name, "end dummies", f"{found} of 2", "2", found == 2, detail)


def check_mirror(name, pairs, axis):
    """Each pair's centroid on the axis of the row, so that both units see mirrored surroundings."""
    worst = 0.0
    detail = []
    for (role_a, devices_a), (role_b, devices_b) in pairs:
        (xa, ya), (xb, yb) = centroid(devices_a), centroid(devices_b)
        off = max(abs(centroid(devices_a + devices_b)[0] - axis), abs(ya - yb))
        worst = max(worst, off)
        if round(off * 1000.0, 3) >= GRID * 1000.0:
            detail.append(f"{role_a} at ({xa:.4f}, {ya:.4f}) um and {role_b} at ({xb:.4f}, {yb:.4f}) um "
                          f"about the axis x = {axis:.4f} um")
    worst_nm = round(worst * 1000.0, 3)
    return Item(name, "mirror symmetry", f"{worst_nm:.1f} nm", f"< {GRID * 1000.0:.0f} nm", not detail, detail)


def check_ring(name, extraction, units):
    dbu = extraction.dbu
    area = db.Region()
    centres = db.Region()
    for unit in units:
        for device in unit:
            if device.island >= 0:
                area.insert(extraction.islands[device.island])
            else:
                area.insert(device.box.to_itype(dbu))
            x, y = round(device.x / dbu), round(device.y / dbu)
            centres.insert(db.Box(x - 1, y - 1, x + 1, y + 1))
    area.merge()
    limit = "0 um"

    def enclosure(tap, grow, target):
        grown = tap.sized(grow) if grow else tap
        for polygon in grown.each():
            if not target.bbox().inside(polygon.bbox()):
                continue
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if (target - inside).is_empty():
                    return polygon
        return None

    if enclosure(extraction.tap, 0, area) is not None:
        return Item(name, "guard ring", "closed, gap 0 um", limit, True)
    if enclosure(extraction.tap, 0, centres) is not None:
        return Item(name, "guard ring", "closed, crosses units", limit, False, ["tap ring overlaps the array"])

    # Grow the tap in doubling steps until it closes around the device centres, then halve
    # back, and report twice the growth as the gap. The centres stay inside the shrinking hole
    # for the growths tried, which a whole unit would not. The search runs ten times enlarged
    # so that a gap of an odd number of database units is measured exactly.
    scale = 10
    tap = extraction.tap.transformed(db.ICplxTrans(float(scale)))
    centres = centres.transformed(db.ICplxTrans(float(scale)))
    widest = round(WIDEST_GAP / 2.0 / dbu * scale)
    low, high = 0, 1
    while enclosure(tap, high, centres) is None:
        if high >= widest:
            return Item(name, "guard ring", f"open, gap > {WIDEST_GAP:g} um", limit, False,
                        ["no tap ring encloses the array"])
        low, high = high, min(2 * high, widest)
    while high - low > 1:
        middle = (low + high) // 2
        if enclosure(tap, middle, centres) is None:
            low = middle
        else:
            high = middle
    gap = 2 * high * dbu / scale
    return Item(name, "guard ring", f"open, gap {gap:.3f} um", limit, False, ["tap ring is open"])


def check(path):
    layout, top = read(path)
    extraction = Extraction(layout, top)
    name_devices(extraction)

    def named(roles):
        return [device for device in extraction.devices if device.role in roles]

    items = []
    for row in ROWS:
        keys = named(row.roles)
        if len({device.kind for device in keys}) != 1:
            raise LayoutError(f"array {row.name} mixes device types")
        units = units_of(members_of(extraction, keys))

        if row.groups:
            items.append(check_centroids(row.name, {label: named(roles) for label, roles in row.groups.items()}))
        if row.mirrored:
            pairs = [((a, named([a])), (b, named([b]))) for a, b in row.mirrored]
            items.append(check_mirror(row.name, pairs, axis_of(extraction, units)))
        items.append(check_dummies(row.name, units, keys, extraction.pins[rail_of(keys[0].kind)]))
        items.append(check_ring(row.name, extraction, units))
    return items


# REPORT
def report(items):
    for item in items:
        status = "pass" if item.passed else "FAIL"
        line = f"{item.array:<8} {item.check:<16} {item.figure:<22} limit {item.limit:<16} {status}"
        if item.detail:
            line += ": " + "; ".join(item.detail)
        print(line)
    failed = sum(not item.passed for item in items)
    if failed:
        print(f"layout check: FAIL ({failed} item{'s' if failed > 1 else ''})")
    else:
        print("layout check: PASS")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Checks the matched arrays of {TOP} in its GDS.")
    parser.add_argument("gds", type=Path, nargs="?", default=Path("build/sky130/gm_cell.gds"))
    arguments = parser.parse_args(argv)
    try:
        items = check(arguments.gds)
    except LayoutError as error:
        print(f"layout check: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"layout check: error: {type(error).__name__} while checking {arguments.gds}: {error}", file=sys.stderr)
        return 2
    return 1 if report(items) else 0


if __name__ == "__main__":
    sys.exit(main())
