from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .devices import MODELS
from .rules import kit_rules
from .schematic import SchematicError, read as read_schematic

DRAWN = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "psd": "pSD.drawing",
    "nwell": "NWell.drawing",
    "thick": "ThickGateOx.drawing",
    "metal1": "Metal1.drawing",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing",
}
TEXTS = {"metal1": "Metal1.text", "metal2": "Metal2.text", "metal3": "Metal3.text"}
METALS = ("metal1", "metal2", "metal3")

# terminal layers of each device kind, as the kit's LVS deck extracts them
GATES = {
    "sg13_lv_nmos": ("ngate_lv", "nsd_fet", "pwell"),
    "sg13_hv_nmos": ("ngate_hv", "nsd_fet", "pwell"),
    "sg13_lv_pmos": ("pgate_lv", "psd_fet", "nwell"),
    "sg13_hv_pmos": ("pgate_hv", "psd_fet", "nwell"),
}


class ExtractError(Exception):
    pass


@dataclass
class Extraction:
    """The netlist of one cell extracted with the kit's layer derivations and connections."""
    name: str
    dbu: float
    l2n: db.LayoutToNetlist
    layers: dict
    circuit: db.Circuit

    def net(self, name):
        net = self.circuit.net_by_name(name)
        if net is None:
            # KLayout names a net that carries several labels after all of them, joined by commas
            joined = [other.name for other in self.circuit.each_net() if name in (other.name or "").split(",")]
            if joined:
                raise ExtractError(f"{self.name}: the labels {joined[0].replace(',', ', ')} sit on one net")
            raise ExtractError(f"{self.name}: no net is labelled {name}")
        return net

    def shapes(self, net, layer):
        if layer not in self.layers:
            raise ExtractError(f"{self.name}: layer {layer} is not extracted")
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()

    def labelled(self):
        return sorted(net.name for net in self.circuit.each_net() if net.name)

    def gate_area(self, net):
        """Width times length in um2 of every gate that the net drives, over all fingers."""
        area = 0.0
        for device in self.circuit.each_device():
            gate = device.net_for_terminal(device.device_class().terminal_id("G"))
            if gate is not None and gate.cluster_id == net.cluster_id:
                area += device.parameter("W") * device.parameter("L")
        return area

    def diffusion_area(self, net):
        """Area in um2 of the transistor sources and drains that the net contacts."""
        if "nsd_fet" not in self.layers:
            raise ExtractError(f"{self.name}: the devices are not extracted")
        return sum(self.shapes(net, layer).area() for layer in ("nsd_fet", "psd_fet")) * self.dbu ** 2


def _derive(l2n, drawn, bounds):
    """The kit's general and MOS derivations, reduced to the layers that the cells draw."""
    layers = dict(drawn)
    nwell, activ, psd, gatpoly, thick = (drawn[name] for name in ("nwell", "activ", "psd", "gatpoly", "thick"))
    pwell = db.Region(bounds) - nwell
    nactiv = activ - psd
    pactiv = activ & psd
    tgate = gatpoly & activ
    ngate = nactiv & tgate
    pgate = pactiv & tgate
    layers.update({
        "pwell": pwell,
        "ngate_lv": ngate - thick,
        "ngate_hv": ngate & thick,
        "pgate_lv": pgate - thick,
        "pgate_hv": pgate & thick,
        "nsd_fet": nactiv & ((nactiv - nwell).interacting(ngate) - ngate),
        "psd_fet": (pactiv & nwell).interacting(pgate) - pgate,
        "ntap": (nactiv & nwell) - gatpoly,
        "ptap": (pactiv & pwell) - gatpoly,
    })
    for name, region in layers.items():
        if name not in drawn:
            l2n.register(region, name)
    return layers


def extract_layout(layout, name, rules=None, devices=True):
    """The cell's netlist; with devices False, only its metal and vias are traced, as a router sees them."""
    r = rules or kit_rules()
    cell = layout.cell(name)
    if cell is None:
        raise ExtractError(f"the layout holds no cell {name}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    # drawn layers and labels
    layers = {}
    for key, layer in DRAWN.items():
        index = layout.find_layer(*r.layer(layer))
        layers[key] = l2n.make_layer(index, key) if index is not None else l2n.make_layer(key)
    texts = {}
    for key, layer in TEXTS.items():
        index = layout.find_layer(*r.layer(layer))
        texts[key] = l2n.make_text_layer(index, f"{key}_text") if index is not None else l2n.make_layer(f"{key}_text")
    pairs = (("metal1", "via1"), ("via1", "metal2"), ("metal2", "via2"), ("via2", "metal3"))

    # devices
    if devices:
        if layers["activ"].is_empty():
            raise ExtractError(f"{name}: no Activ.drawing shapes")
        layers = _derive(l2n, layers, cell.bbox().enlarged(1, 1))
        for model, (gate, diffusion, well) in GATES.items():
            extractor = db.DeviceExtractorMOS4Transistor(model)
            l2n.extract_devices(extractor, {"SD": layers[diffusion], "G": layers[gate], "tS": layers[diffusion],
                                            "tD": layers[diffusion], "tG": layers["gatpoly"], "W": layers[well],
                                            "tB": layers[well]})
        pairs = (("pwell", "ptap"), ("nwell", "ntap"), ("ntap", "cont"), ("ptap", "cont"), ("gatpoly", "cont"),
                 ("nsd_fet", "cont"), ("psd_fet", "cont"), ("cont", "metal1")) + pairs

    # connections; unlike the deck's connect, the API's joins no shapes within a layer unless told
    for layer in dict.fromkeys(layer for pair in pairs for layer in pair):
        l2n.connect(layers[layer])
    for lower, upper in pairs:
        l2n.connect(layers[lower], layers[upper])
    for metal in METALS:
        l2n.connect(layers[metal], texts[metal])
    l2n.extract_netlist()
    l2n.netlist().combine_devices()

    circuit = l2n.netlist().circuit_by_name(name)
    if circuit is None:
        raise ExtractError(f"{name}: the extraction gave no circuit")
    return Extraction(name, layout.dbu, l2n, layers, circuit)


def read_reference(path):
    """The schematic as a KLayout netlist, after the package's own reader has accepted it."""
    try:
        schematic = read_schematic(path)
    except SchematicError as error:
        raise ExtractError(str(error)) from None
    except UnicodeDecodeError as error:
        raise ExtractError(f"{path}: the schematic is not text (byte {error.start} is not UTF-8)") from None
    reference = db.Netlist()
    try:
        reference.read(str(path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise ExtractError(f"{path}: KLayout cannot read the schematic: {error}") from None
    reference.simplify()
    return schematic, reference


def identify(extraction, schematic_path):
    """Each net of the schematic paired with the extracted net that joins the same device terminals.

    Sizes are not compared, so that this names nets and leaves the judgement of sizes to LVS.
    """
    schematic, reference = read_reference(schematic_path)
    extracted = extraction.l2n.netlist()
    circuit = reference.circuit_by_name(schematic.name)
    if schematic.name != extraction.name:
        raise ExtractError(f"{schematic_path} describes {schematic.name}, not the layout's cell {extraction.name}")
    if circuit is None:
        raise ExtractError(f"{schematic_path}: {schematic.name} holds no device, so no net can be paired")

    # pair device kinds, circuits and ports
    comparer = db.NetlistComparer()
    for model in MODELS:
        pair = [netlist.device_class_by_name(model) for netlist in (extracted, reference)]
        if None in pair:
            continue
        for device_class in pair:
            device_class.equal_parameters = (db.EqualDeviceParameters.ignore(device_class.parameter_id("W"))
                                             + db.EqualDeviceParameters.ignore(device_class.parameter_id("L")))
        comparer.same_device_classes(*pair)
    comparer.same_circuits(extraction.circuit, circuit)
    for port in schematic.ports:
        comparer.same_nets(extraction.circuit, circuit, extraction.net(port), circuit.net_by_name(port))

    # KLayout's SPICE reader gives every name in capitals; hand back the schematic's own spelling
    spelling = {net.upper(): net for net in schematic.nets}

    # a pairing that the comparer could only guess, as between nets told apart by sizes alone, is refused too
    cross = db.NetlistCrossReference()
    matched = comparer.compare(extracted, reference, cross)
    unmatched = sorted(spelling.get(pair.second().name, pair.second().name) for pair in _net_pairs(cross)
                       if pair.second() is not None and pair.status() != db.NetlistCrossReference.Match)
    if not matched or unmatched:
        raise ExtractError(f"{extraction.name}: the layout does not join the devices as {schematic_path} does"
                           + (f"; nets not matched: {', '.join(unmatched)}" if unmatched else ""))
    nets = {}
    for pair in _net_pairs(cross):
        if pair.first() is not None and pair.second() is not None:
            nets[spelling.get(pair.second().name, pair.second().name)] = pair.first()
    return nets


def _net_pairs(cross):
    for circuits in cross.each_circuit_pair():
        yield from cross.each_net_pair(circuits)


def open_layout(path, failure=ExtractError):
    """The layout of a GDS file, or failure raised with the reason it cannot be read."""
    path = Path(path)
    if not path.is_file():
        raise failure(f"{path}: no such layout file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise failure(f"{path}: cannot read the layout: {error}") from None
    return layout


def read_layout(path, name, rules=None):
    return extract_layout(open_layout(path), name, rules)
