import math
from dataclasses import dataclass

import gdstk

from .router import snap_down, snap_up
from .rules import kit_rules
from .template import DERIVED

MODELS = {
    "sg13_lv_nmos": ("n", False),
    "sg13_lv_pmos": ("p", False),
    "sg13_hv_nmos": ("n", True),
    "sg13_hv_pmos": ("p", True),
}


class DeviceError(Exception):
    pass


def snap(value, grid=None):
    grid = grid or kit_rules().grid
    return round(round(value / grid) * grid, 3)


class Canvas:
    def __init__(self, name, rules=None):
        self.rules = rules or kit_rules()
        self.grid = self.rules.grid
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = self.rules.layer(layer)
        x0, x1 = sorted((snap(x0, self.grid), snap(x1, self.grid)))
        y0, y1 = sorted((snap(y0, self.grid), snap(y1, self.grid)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise DeviceError(f"empty {layer} rectangle at ({x0}, {y0})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, datatype = self.rules.layer(layer)
        self.cell.add(gdstk.Label(text, (snap(x, self.grid), snap(y, self.grid)), layer=number, texttype=datatype))

    def contact(self, x, y):
        half = self.rules("Cnt.a") / 2
        self.rect("Cont.drawing", x - half, y - half, x + half, y + half)

    def contact_row(self, x0, x1, y, pitch=None):
        for x in spread(x0, x1, self.rules("Cnt.a"), pitch or self.rules("Cnt.a") + self.rules("Cnt.b")):
            self.contact(x, y)

    def contact_column(self, x, y0, y1, pitch=None):
        for y in spread(y0, y1, self.rules("Cnt.a"), pitch or self.rules("Cnt.a") + self.rules("Cnt.b")):
            self.contact(x, y)

    def via1(self, x, y):
        half = self.rules("V1.a") / 2
        self.rect("Via1.drawing", x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        half = self.rules("Vn.a") / 2
        self.rect("Via2.drawing", x - half, y - half, x + half, y + half)


def spread(low, high, size, pitch):
    """Centres of as many cuts of the given size as fit between low and high, evenly set."""
    room = high - low
    if room < size - DERIVED.same:
        raise DeviceError(f"no room for a {size} um cut between {low} and {high}")
    count = int(math.floor((room - size) / pitch + DERIVED.same)) + 1
    used = size + (count - 1) * pitch
    start = snap(low + (room - used) / 2 + size / 2)
    if start - size / 2 < low - DERIVED.same:
        start = snap(start + kit_rules().grid)
    return [round(start + index * pitch, 3) for index in range(count)]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int

    @property
    def polarity(self):
        return MODELS[self.model][0]

    @property
    def thick(self):
        return MODELS[self.model][1]

    @property
    def finger_width(self):
        return round(self.w / self.fingers, 6)


def check_device(device, rules=None, finger_limit=None):
    r = rules or kit_rules()
    if device.model not in MODELS:
        raise DeviceError(f"{device.name}: unknown device {device.model}")
    if device.fingers < 1:
        raise DeviceError(f"{device.name}: needs at least one finger")
    if device.polarity == "n":
        length_rule = "Gat.a3" if device.thick else "Gat.a1"
    else:
        length_rule = "Gat.a4" if device.thick else "Gat.a2"
    if device.l < r(length_rule) - DERIVED.same:
        raise DeviceError(f"{device.name}: l = {device.l} um is below {length_rule} ({r(length_rule)} um)")
    tie = r("Cnt.a") + 2 * r("Cnt.c")
    if device.finger_width < max(r("Act.a"), tie) - DERIVED.same:
        raise DeviceError(f"{device.name}: finger width {device.finger_width} um cannot hold a contact "
                          f"(Act.a, Cnt.a, Cnt.c)")
    steps = device.finger_width / r.grid
    if abs(steps - round(steps)) > DERIVED.aligned:
        raise DeviceError(f"{device.name}: w = {device.w} um does not split into {device.fingers} fingers on the grid")
    if finger_limit is not None and device.finger_width > finger_limit + DERIVED.same:
        raise DeviceError(f"{device.name}: finger width {device.finger_width} um is taller than the band "
                          f"allows ({finger_limit} um)")
    return device


@dataclass(frozen=True)
class Terminal:
    net: str
    x: float
    y: float
    kind: str


@dataclass
class Placed:
    device: Device
    x0: float
    x1: float
    y0: float
    y1: float
    columns: list
    terminals: list
    strip: tuple
    poly: tuple
    gate_pad: tuple


def column_pitch(device, rules=None):
    r = rules or kit_rules()
    return snap(device.l + 2 * r("Cnt.f") + r("Cnt.a"))


def end_extension(rules=None):
    r = rules or kit_rules()
    return snap(r("Cnt.c") + r("Cnt.a") + r("Cnt.f"))


def mos_length(device, rules=None):
    r = rules or kit_rules()
    inner = r("Cnt.a") + 2 * r("Cnt.f")
    return snap(2 * end_extension(r) + device.fingers * device.l + (device.fingers - 1) * inner)


def gate_pad_half_width(rules=None):
    """Half the width of the Metal1 pad over a gate contact, wide enough for Via1 and for M1.d."""
    r = rules or kit_rules()
    return snap_up(max(DERIVED.via1_landing_half, r("M1.d") / (4 * DERIVED.strip_half)), 2 * r.grid)


def metal_reach(rules=None):
    """How far a MOS's Metal1 may reach past the end of its Activ: a gate pad over an end column."""
    r = rules or kit_rules()
    return snap(max(0.0, gate_pad_half_width(r) - r("Cnt.c") - r("Cnt.a") / 2))


def draw_mos(canvas, device, x0, y0, gate_column, first, gate_gap):
    """Draw a MOS with vertical gates and its Activ's lower left corner at (x0, y0).

    NMOS gates are contacted above the Activ and PMOS gates below it, toward the channel. The gate
    contact sits over a source column so that its branch stays clear of the drain branches, or, with
    gate_column "gate", over the middle of the first gate, for a device whose source is a signal too.
    """
    r = canvas.rules
    check_device(device, r)
    width = device.finger_width
    length = mos_length(device, r)
    x1, y1 = snap(x0 + length), snap(y0 + width)
    canvas.rect("Activ.drawing", x0, y0, x1, y1)

    # columns and gates
    pitch = column_pitch(device, r)
    first_centre = x0 + r("Cnt.c") + r("Cnt.a") / 2
    columns = [snap(first_centre + index * pitch) for index in range(device.fingers + 1)]
    nets = [device.source, device.drain] if first == "source" else [device.drain, device.source]
    roles = [nets[index % 2] for index in range(len(columns))]
    gates = [(snap(x0 + end_extension(r) + index * pitch), snap(x0 + end_extension(r) + index * pitch + device.l))
             for index in range(device.fingers)]

    # gate contact row
    up = device.polarity == "n"
    contact_low = y1 + gate_gap if up else y0 - gate_gap - r("Cnt.a")
    contact_y = snap(contact_low + r("Cnt.a") / 2)
    if gate_column == "gate":
        gate_x = snap((gates[0][0] + gates[0][1]) / 2)
    else:
        if gate_column is None:
            gate_column = next(index for index, net in enumerate(roles) if net == device.source)
        gate_x = columns[gate_column]
    cover = r("Cnt.a") / 2 + r("Cnt.d")
    poly_low, poly_high = contact_y - cover, contact_y + cover
    strap_x0 = min(gates[0][0], gate_x - cover)
    strap_x1 = max(gates[-1][1], gate_x + cover)
    canvas.rect("GatPoly.drawing", strap_x0, poly_low, strap_x1, poly_high)
    for left, right in gates:
        if up:
            canvas.rect("GatPoly.drawing", left, y0 - r("Gat.c"), right, poly_high)
        else:
            canvas.rect("GatPoly.drawing", left, poly_low, right, y1 + r("Gat.c"))
    canvas.contact(gate_x, contact_y)
    pad_half_height = DERIVED.strip_half
    pad_half_width = gate_pad_half_width(r)
    canvas.rect("Metal1.drawing", gate_x - pad_half_width, contact_y - pad_half_height,
                gate_x + pad_half_width, contact_y + pad_half_height)

    # source and drain strips
    strip_half = DERIVED.strip_half
    strip_low, strip_high = y0 + r("Cnt.c") - r("M1.c1"), y1 - r("Cnt.c") + r("M1.c1")
    terminals = [Terminal(device.gate, gate_x, contact_y, "gate")]
    via_y = snap(strip_high - r("M1.c1") - r("V1.a") / 2) if up else snap(strip_low + r("M1.c1") + r("V1.a") / 2)
    shortfall = r("M1.d") / (2 * strip_half) - (strip_high - strip_low)
    if shortfall > 0:
        # a short strip grows away from the gate pad, past the Activ if it must
        if up:
            strip_low = snap_down(strip_low - shortfall, r.grid)
        else:
            strip_high = snap_up(strip_high + shortfall, r.grid)
    for x, net in zip(columns, roles):
        canvas.contact_column(x, y0 + r("Cnt.c"), y1 - r("Cnt.c"))
        canvas.rect("Metal1.drawing", x - strip_half, strip_low, x + strip_half, strip_high)
        terminals.append(Terminal(net, x, via_y, "source" if net == device.source else "drain"))
    return Placed(device, x0, x1, y0, y1, list(zip(columns, roles)), terminals, (snap(strip_low), snap(strip_high)),
                  (snap(strap_x0), snap(poly_low), snap(strap_x1), snap(poly_high)),
                  (snap(gate_x - pad_half_width), snap(contact_y - pad_half_height),
                   snap(gate_x + pad_half_width), snap(contact_y + pad_half_height)))


def ring(canvas, x0, y0, x1, y1, kind, band):
    """A closed ptap1 or ntap1 ring of width band, contacted all round and covered in Metal1."""
    r = canvas.rules
    tie_width = r("Cnt.a") + 2 * r("Cnt.c")
    if band < tie_width - DERIVED.same:
        raise DeviceError(f"{kind} ring of {band} um cannot hold a contact")
    if x1 - x0 < 2 * band + r("Act.b") or y1 - y0 < 2 * band + r("Act.b"):
        raise DeviceError(f"{kind} ring at ({x0}, {y0}) to ({x1}, {y1}) cannot close around anything")
    inset = r("Cnt.c")
    end = inset + r("M1.c1")
    pitch = r("Cnt.a") + r("Cnt.b")

    # a ring that closes may still have no room for the side contacts; refuse it before drawing
    spread(x0 + end, x1 - end, r("Cnt.a"), pitch)
    spread(y0 + band + r("Cnt.b"), y1 - band - r("Cnt.b"), r("Cnt.a"), pitch)

    pieces = [(x0, y0, x1, y0 + band), (x0, y1 - band, x1, y1),
              (x0, y0 + band, x0 + band, y1 - band), (x1 - band, y0 + band, x1, y1 - band)]
    for piece in pieces:
        canvas.rect("Activ.drawing", *piece)
    if kind == "ptap1":
        margin = r("pSD.c1")
        canvas.rect("pSD.drawing", x0 - margin, y0 - margin, x1 + margin, y0 + band + margin)
        canvas.rect("pSD.drawing", x0 - margin, y1 - band - margin, x1 + margin, y1 + margin)
        canvas.rect("pSD.drawing", x0 - margin, y0 - margin, x0 + band + margin, y1 + margin)
        canvas.rect("pSD.drawing", x1 - band - margin, y0 - margin, x1 + margin, y1 + margin)
    canvas.contact_row(x0 + end, x1 - end, y0 + band / 2)
    canvas.contact_row(x0 + end, x1 - end, y1 - band / 2)
    canvas.contact_column(x0 + band / 2, y0 + band + r("Cnt.b"), y1 - band - r("Cnt.b"), pitch)
    canvas.contact_column(x1 - band / 2, y0 + band + r("Cnt.b"), y1 - band - r("Cnt.b"), pitch)
    metal = band / 2 - r("Cnt.a") / 2
    canvas.rect("Metal1.drawing", x0 + metal, y0 + metal, x1 - metal, y0 + band - metal)
    canvas.rect("Metal1.drawing", x0 + metal, y1 - band + metal, x1 - metal, y1 - metal)
    canvas.rect("Metal1.drawing", x0 + metal, y0 + metal, x0 + band - metal, y1 - metal)
    canvas.rect("Metal1.drawing", x1 - band + metal, y0 + metal, x1 - metal, y1 - metal)
