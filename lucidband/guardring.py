import argparse
import sys

import klayout.db as db

from . import layers
from .errors import LucidbandError
from .gds import load
from .primitives import MIM

TIE_REACH_UM = 20.0
SPIRAL_METALS = (layers.TOPMETAL1, layers.TOPMETAL2)   # as the kit's LVS reads an inductor


def where(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


def inner_point(polygon):
    # The average of the corners of a convex piece lies inside it, unlike a bounding-box centre.
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def connectivity(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(info, name):
        return l2n.make_layer(layout.layer(*info), name)

    # DEVICES THAT ARE NOT WIRES
    # Top metal inside the inductor marker is the spiral, a device between its pins, so it is cut
    # out. The pin stubs outside the marker keep their own nets.
    inductor = make(layers.IND, "ind")
    # TopVia1 over the MIM lands on the dielectric, the top plate, not on the Metal5 below it.
    dielectric = make(MIM, "mim")

    # TIE DIFFUSION UP TO TOPMETAL2
    tie = (make(layers.ACTIV, "activ") & make(layers.PSD, "psd")) - make(layers.NWELL, "nwell")
    l2n.register(tie, "tie")
    stack = [tie, make(layers.CONT, "cont")]
    labels = []
    for index, metal in enumerate(layers.METALS):
        name = f"metal{index + 1}"
        conductor = make(metal, name) + make(layers.pin(metal), f"{name}_pin")
        if metal in SPIRAL_METALS:
            conductor -= inductor
        l2n.register(conductor, f"{name}_all")
        stack.append(conductor)
        labels.append((conductor, l2n.make_text_layer(layout.layer(*layers.text(metal)), f"{name}_text")))
        if index < len(layers.VIAS):
            via = make(layers.VIAS[index], f"via{index + 1}")
            if layers.VIAS[index] == layers.TOPVIA1:
                via -= dielectric
                l2n.register(via, "topvia1_off_mim")
            stack.append(via)

    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    for conductor, texts in labels:
        l2n.connect(conductor, texts)

    l2n.extract_netlist()
    return l2n, tie, [texts for _, texts in labels]


def ring_labels(l2n, tie, texts, ring):
    net = l2n.probe_net(tie, inner_point(ring))
    if net is None:
        raise LucidbandError("the ring was not found in the extracted connectivity")
    names = set()
    for layer in texts:
        names.update(text.string for text in l2n.shapes_of_net(net, layer, True).each())
    return names


def check(gds_path, cell=None, net="vss"):
    layout, top = load(gds_path, cell)
    dbu = layout.dbu
    reach = round(TIE_REACH_UM / dbu)

    def region(info):
        return db.Region(top.begin_shapes_rec(layout.layer(*info)))

    activ = region(layers.ACTIV)
    nwell = region(layers.NWELL)
    gates = (region(layers.GATPOLY) & activ).merged()
    ties = ((activ & region(layers.PSD)) - nwell).merged()
    if gates.is_empty():
        return [f"cell {top.name} holds no MOS gate (GatPoly over Activ), so nothing was checked"]

    # RINGS AND THEIR HOLES
    rings = []
    loose = []
    for polygon in ties.each():
        if polygon.holes():
            hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
            rings.append((polygon, hull - db.Region(polygon)))
        else:
            loose.append(polygon)

    # EVERY DEVICE IN A CLOSED RING
    findings = []
    used = set()
    for device in activ.merged().interacting(gates).each():
        device_gates = gates & db.Region(device)
        kind = "pmos" if device_gates.interacting(nwell).count() else "nmos"
        around = [index for index, (_, hole) in enumerate(rings)
                  if device_gates.inside(hole).count() == device_gates.count()]
        if not around:
            findings.append(f"{kind} at {where(device.bbox(), dbu)} has no closed substrate-tie ring around it")
        used.update(around)

    # RING NET
    if used:
        l2n, tie, texts = connectivity(layout, top)
        for index in sorted(used):
            ring = rings[index][0]
            names = ring_labels(l2n, tie, texts, ring)
            place = where(ring.bbox(), dbu)
            others = sorted(name for name in names if name.lower() != net.lower())
            if not names:
                findings.append(f"ring at {place} reaches no net label, it must be on {net}")
            elif len(others) == len(names):
                findings.append(f"ring at {place} is on {', '.join(others)}, not on {net}")
            elif others:
                findings.append(f"ring at {place} shorts {net} to {', '.join(others)}")

    # NO OTHER TIE NEAR A GATE
    for polygon in loose:
        tie = db.Region(polygon)
        if not (tie & gates).is_empty():
            distance, gate_box = 0, (tie & gates).bbox()
        else:
            pairs = list(tie.separation_check(gates, reach, shielded=False).each())
            if not pairs:
                continue
            nearest = min(pairs, key=lambda pair: pair.distance())
            distance, gate_box = nearest.distance(), gates.interacting(db.Edges([nearest.second])).bbox()
        findings.append(f"substrate tie at {where(polygon.bbox(), dbu)} is {distance * dbu:.3f} um from the gate"
                        f" at {where(gate_box, dbu)}, closer than {TIE_REACH_UM:g} um and not part of a ring")
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lucidband rings", description="check the guard-ring rule on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--net", default="vss", help="net the rings must be on (default: vss)")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        findings = check(options.gds, options.cell, options.net)
    except LucidbandError as error:
        print(f"guardring: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding)
    if findings:
        print(f"guardring: {len(findings)} finding(s) in {options.gds}", file=sys.stderr)
        return 1
    print(f"guardring: {options.gds} is clean")
    return 0


if __name__ == "__main__":
    from .cli import run

    run("rings")
