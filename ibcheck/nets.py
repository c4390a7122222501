import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ibcheck.layout import InputError
from ibcheck.rules import number_text

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
BULK_NET = {NMOS: "VSS", PMOS: "VDD"}

# W and L tolerance (um)
PARAMETER_TOLERANCE = 0.001


@dataclass
class Finding:
    kind: str
    text: str

    def line(self, cell):
        return f"{cell}: {self.kind}: {self.text}"


# CDL

@dataclass
class Schematic:
    netlist: db.Netlist
    circuit: db.Circuit
    spelling: dict
    supplies: tuple = ()

    def name(self, net_name):
        return self.spelling.get(net_name.upper(), net_name)

    def ports(self):
        return [self.name(pin.name()) for pin in self.circuit.each_pin()]

    def net_names(self):
        return {net.name.upper() for net in self.circuit.each_net()}


def read_cdl(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"CDL not found: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: not a readable CDL ({error})")

    netlist = db.Netlist()
    try:
        netlist.read(str(path), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable CDL ({error})")

    circuit = netlist.circuit_by_name(cell_name)
    if circuit is None:
        found = ", ".join(c.name for c in netlist.each_circuit()) or "none"
        raise InputError(f"{path}: no subckt {cell_name} (found: {found})")

    # keep only the cell
    for other in list(netlist.each_circuit_bottom_up()):
        if other.name != circuit.name:
            if other.has_refs():
                netlist.flatten_circuit(other)
            else:
                netlist.remove(other)

    # The SPICE reader upper-cases names; messages use the CDL's own spelling
    spelling = {token.upper(): token for token in re.findall(r"[^\s=()]+", text)}
    supplies = tuple(name for line in text.splitlines() if line.upper().startswith("*.PININFO")
                     for name, direction in re.findall(r"(\S+):(\S+)", line) if direction.upper() == "B")
    return Schematic(netlist, circuit, spelling, supplies)


# LAYOUT NETLIST

@dataclass
class Extraction:
    l2n: db.LayoutToNetlist
    labels: dict
    labels_of_net: dict
    spelling: dict
    stray_labels: list
    connected: set
    log: list
    bulks: list


def extract(cell_layout, supplies=()):
    layout = cell_layout.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell_layout.cell, []))

    def drawn(name):
        return l2n.make_layer(cell_layout.layer_index(name), name)

    activ = drawn("Activ")
    poly = drawn("GatPoly")
    cont = drawn("Cont")
    metal1 = drawn("Metal1")
    via1 = drawn("Via1")
    metal2 = drawn("Metal2")
    psd = drawn("pSD")
    nwell = drawn("NWell")
    labels = {"Metal1": l2n.make_text_layer(cell_layout.layer_index("Metal1.text"), "metal1_labels"),
              "Metal2": l2n.make_text_layer(cell_layout.layer_index("Metal2.text"), "metal2_labels")}

    # The substrate is the cell's box outside the NWell. A double-height cell's NWell spans the box,
    # so each half's substrate must find its own tie.
    box_layer = layout.layer()
    cell_layout.cell.shapes(box_layer).insert(cell_layout.cell.bbox())
    substrate = l2n.make_layer(box_layer, "box") - nwell

    # device layers
    gate = poly & activ
    p_gate = gate & psd & nwell
    n_gate = gate - psd
    p_diffusion = (activ & psd) - poly
    n_diffusion = (activ - psd) - poly
    for region, name in ((p_gate, "p_gate"), (n_gate, "n_gate"), (p_diffusion, "p_diffusion"),
                         (n_diffusion, "n_diffusion"), (substrate, "substrate")):
        l2n.register(region, name)

    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(PMOS),
                        {"SD": p_diffusion, "G": p_gate, "P": poly, "W": nwell})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor(NMOS),
                        {"SD": n_diffusion, "G": n_gate, "P": poly, "W": substrate})

    # connectivity
    for region in (p_diffusion, n_diffusion, poly, cont, metal1, via1, metal2, nwell, substrate):
        l2n.connect(region)
    for region in (p_diffusion, n_diffusion, poly):
        l2n.connect(region, cont)
    # Silicide joins P+ and N+ diffusion where one Activ shape crosses the pSD edge (abutted ties)
    l2n.connect(p_diffusion, n_diffusion)
    # bulk through the ties
    l2n.connect(nwell, n_diffusion)
    l2n.connect(substrate, p_diffusion)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, labels["Metal1"])
    l2n.connect(metal2, labels["Metal2"])
    # The outer VSS rails of a double-height cell meet only in the block, on the rows' straps, so
    # the pieces of a supply that carry its label are one net, as a block's LVS joins them.
    for name in supplies:
        l2n.join_net_names(name)
    l2n.extract_netlist()

    log = []
    for entry in l2n.each_log_entry():
        if entry.severity == db.LogEntryData.Error:
            box = entry.geometry.bbox().to_dtype(cell_layout.dbu)
            place = f" at ({number_text(box.center().x)}, {number_text(box.center().y)})" if not box.empty() else ""
            log.append(entry.message + place)
    circuit = l2n.netlist().circuit_by_name(cell_layout.name)

    # labels to nets
    dbu = cell_layout.dbu
    label_nets = defaultdict(set)
    labels_of_net = defaultdict(set)
    spelling = {}
    stray = []
    for metal, region in (("Metal1", metal1), ("Metal2", metal2)):
        for text in cell_layout.texts(f"{metal}.text").each():
            net = l2n.probe_net(region, db.DPoint(text.x * dbu, text.y * dbu))
            if net is None:
                stray.append((text.string, metal, text.x * dbu, text.y * dbu))
                continue
            label_nets[text.string.upper()].add(net.cluster_id)
            labels_of_net[net.cluster_id].add(text.string)
            spelling[text.string.upper()] = text.string

    ties = {PMOS: (n_diffusion, nwell, "NWell tie", "NWell"),
            NMOS: (p_diffusion, substrate, "substrate tie", "substrate")}
    bulks = trace_bulks(l2n, circuit, label_nets, ties, cont, dbu)

    connected = {net.cluster_id for net in circuit.each_net() if net.terminal_count() > 0}
    l2n.netlist().make_top_level_pins()
    circuit.purge_nets_keep_pins()
    return Extraction(l2n, dict(label_nets), dict(labels_of_net), spelling, stray, connected, log, bulks)


# BULK TERMINALS

def trace_bulks(l2n, circuit, label_nets, ties, cont, dbu):
    stray = defaultdict(list)
    for device in circuit.each_device():
        kind = device.device_class().name
        net = device.net_for_terminal("B")
        if net is None or net.cluster_id not in label_nets.get(BULK_NET[kind], ()):
            stray[(kind, net.cluster_id if net is not None else -1)].append(device)

    # A stray bulk is reported with its tie, then joined to its rail, so that the comparison
    # does not report the same fault again as a changed device
    findings = []
    for (kind, cluster), devices in sorted(stray.items(), key=lambda item: item[0]):
        rail = BULK_NET[kind]
        tie_layer, well_layer, tie, well = ties[kind]
        net = circuit.net_by_cluster_id(cluster) if cluster >= 0 else None
        tie_shapes = l2n.shapes_of_net(net, tie_layer, True) if net is not None else db.Region()
        if net is None:
            reason = f"it lies in no {well}"
        elif tie_shapes.is_empty():
            reason = f"the {well} {place(l2n.shapes_of_net(net, well_layer, True), dbu)} has no {tie}"
        elif l2n.shapes_of_net(net, cont, True).is_empty():
            reason = f"the {tie} {place(tie_shapes, dbu)} has no Cont"
        else:
            reason = f"Metal1 does not join the {tie} {place(tie_shapes, dbu)} to {rail}"
        name = "PMOS" if kind == PMOS else "NMOS"
        findings.append(Finding("bulk", f"bulk of {len(devices)} {name} does not reach {rail}: {reason}"))
        rails = sorted(label_nets.get(rail, ()))
        for device in devices if rails else ():
            device.connect_terminal("B", circuit.net_by_cluster_id(rails[0]))
    return findings


def place(region, dbu):
    box = region.bbox().to_dtype(dbu)
    return f"at ({number_text(box.center().x)}, {number_text(box.center().y)})"


# COMPARISON

def set_tolerances(netlist):
    for device_class in netlist.each_device_class():
        if isinstance(device_class, db.DeviceClassMOS4Transistor):
            device_class.equal_parameters = (
                db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_W, PARAMETER_TOLERANCE, 0.0)
                + db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_L, PARAMETER_TOLERANCE, 0.0))


def compare(cell_layout, schematic):
    extraction = extract(cell_layout, schematic.supplies)
    findings = []

    # LABELS
    cdl_nets = schematic.net_names()
    for name, metal, x, y in extraction.stray_labels:
        findings.append(Finding("net", f"label {name} is not on {metal} at ({number_text(x)}, {number_text(y)})"))
    for name in sorted(extraction.labels):
        if name not in cdl_nets:
            findings.append(Finding("net", f"label {extraction.spelling[name]} names no net of the CDL"))
    for port in schematic.ports():
        if port.upper() not in extraction.labels:
            findings.append(Finding("net", f"port {port} has no label"))

    # NETLISTS
    layout_netlist = extraction.l2n.netlist()
    layout_netlist.combine_devices()
    schematic.netlist.combine_devices()
    set_tolerances(layout_netlist)
    set_tolerances(schematic.netlist)
    xref = db.NetlistCrossReference()
    equal = db.NetlistComparer().compare(layout_netlist, schematic.netlist, xref)

    device_findings = []
    relation = relate_devices(xref, extraction, device_findings)
    findings.extend(net_findings(extraction, schematic, relation))
    findings.extend(device_findings)
    findings.extend(extraction.bulks)
    for message in extraction.log:
        findings.append(Finding("devices", f"extraction: {message}"))

    if not equal and not findings:
        findings.append(Finding("net", "the layout netlist does not match the CDL"))
    return findings


def net_findings(extraction, schematic, relation):
    order = {name.upper(): index for index, name in enumerate(schematic.ports())}

    def rank(name):
        return (order.get(name, len(order)), name)

    shorts = set()
    wrong_labels = []
    pieces = defaultdict(set)
    for cluster in set(relation) | set(extraction.labels_of_net):
        labels = {name.upper() for name in extraction.labels_of_net.get(cluster, ())}
        related = relation.get(cluster, set())
        for group in (labels, related):
            ordered = sorted(group, key=rank)
            shorts.update((a, b) for index, a in enumerate(ordered) for b in ordered[index + 1:])
        if len(related) == 1 and labels and not labels & related:
            wrong_labels.append((sorted(labels, key=rank), next(iter(related))))
        # A label counts towards a net's pieces unless the devices say it sits on another net
        for name in related | (labels if not related or labels & related else set()):
            pieces[name].add(cluster)

    findings = []
    for a, b in sorted(shorts, key=lambda pair: (rank(pair[0]), rank(pair[1]))):
        findings.append(Finding("net", f"short between {schematic.name(a)} and {schematic.name(b)}"))
    for labels, name in sorted(wrong_labels, key=lambda item: rank(item[1])):
        spelled = " and ".join(extraction.spelling[label] for label in labels)
        findings.append(Finding("net", f"label {spelled} sits on the net the CDL calls {schematic.name(name)}"))
    for name in sorted(pieces, key=rank):
        if len(pieces[name]) > 1:
            findings.append(Finding("net", f"open, {schematic.name(name)} in {len(pieces[name])} pieces"))
    for port in schematic.ports():
        clusters = pieces.get(port.upper(), set())
        if len(clusters) == 1 and not clusters & extraction.connected and port_has_devices(schematic, port):
            findings.append(Finding("net", f"port {port} is not connected to any device"))
    return findings


def port_has_devices(schematic, port):
    net = schematic.circuit.net_by_name(port.upper())
    return net is not None and net.terminal_count() > 0


def terminal_map(device_class, layout_device, cdl_device, agree):
    names = [definition.name for definition in device_class.terminal_definitions() if definition.name != "B"]
    straight = [(name, name) for name in names]
    if set(names) != {"S", "G", "D"}:
        return straight
    # Source and drain are interchangeable: take the orientation that agrees with more matched nets
    swapped = [("S", "D"), ("G", "G"), ("D", "S")]

    def score(pairs):
        return sum(agree(layout_device.net_for_terminal(a), cdl_device.net_for_terminal(b)) for a, b in pairs)

    return swapped if score(swapped) > score(straight) else straight


def relate_devices(xref, extraction, findings):
    relation = defaultdict(set)

    def agree(layout_net, cdl_net):
        if layout_net is None or cdl_net is None:
            return False
        names = {name.upper() for name in extraction.labels_of_net.get(layout_net.cluster_id, ())}
        if cdl_net.name.upper() in names:
            return True
        other = xref.other_net_for(layout_net)
        return other is not None and other.name == cdl_net.name

    for circuit_pair in xref.each_circuit_pair():
        for pair in xref.each_device_pair(circuit_pair):
            layout_device, cdl_device = pair.first(), pair.second()
            if layout_device is None:
                findings.append(Finding("devices", f"{device_name(cdl_device)} ({describe(cdl_device)}) "
                                                   "is missing from the layout"))
                continue
            if cdl_device is None:
                findings.append(Finding("devices", f"extra {describe(layout_device)} in the layout "
                                                   f"{where(layout_device)}"))
                continue
            findings.extend(parameter_findings(layout_device, cdl_device))
            for a, b in terminal_map(cdl_device.device_class(), layout_device, cdl_device, agree):
                layout_net = layout_device.net_for_terminal(a)
                cdl_net = cdl_device.net_for_terminal(b)
                if layout_net is not None and cdl_net is not None:
                    relation[layout_net.cluster_id].add(cdl_net.name.upper())
    return relation


def device_name(device):
    return f"M{device.name}" if isinstance(device.device_class(), db.DeviceClassMOS4Transistor) else device.name


def describe(device):
    device_class = device.device_class()
    text = device_class.name.lower()
    if isinstance(device_class, db.DeviceClassMOS4Transistor):
        width = device.parameter(db.DeviceClassMOS4Transistor.PARAM_W)
        length = device.parameter(db.DeviceClassMOS4Transistor.PARAM_L)
        text += f" W {number_text(width)} um L {number_text(length)} um"
    return text


def where(device):
    position = device.trans.disp
    return f"at ({number_text(position.x)}, {number_text(position.y)})"


def parameter_findings(layout_device, cdl_device):
    if not isinstance(cdl_device.device_class(), db.DeviceClassMOS4Transistor):
        return []
    found = []
    for label, parameter in (("W", db.DeviceClassMOS4Transistor.PARAM_W), ("L", db.DeviceClassMOS4Transistor.PARAM_L)):
        drawn = layout_device.parameter(parameter)
        wanted = cdl_device.parameter(parameter)
        if abs(drawn - wanted) > PARAMETER_TOLERANCE:
            found.append(Finding("devices", f"{device_name(cdl_device)} ({cdl_device.device_class().name.lower()}) "
                                            f"{label} is {number_text(drawn)} um in the layout, "
                                            f"{number_text(wanted)} um in the CDL, {where(layout_device)}"))
    return found
