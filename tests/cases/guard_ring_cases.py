import random

import klayout.db as db

from lucidband import layers, primitives

# SIZES IN NM, ALL ON THE 5 NM GRID
FINGER = 130        # gate length
EXTENSION = 180     # GatPoly past Activ
DIFFUSION = 390     # source or drain between fingers
WIDTH = 2000        # finger width
CONT = 160
CONT_PITCH = 340
VIA = 190
SELECT = 30         # nSD and pSD past Activ
BAND = 500          # ring width
MARGIN = 2000       # device Activ to ring
TOP_CUTS = {layers.TOPVIA1: 420, layers.TOPVIA2: 900}
TRACE = 2000        # spiral trace, via stack footprint and straps
TURN = 10000        # inductor marker side


def new(name="top"):
    layout = db.Layout()
    layout.dbu = layers.DBU_UM
    return layout, layout.create_cell(name)


def write(layout, path):
    layout.write(str(path))
    return path


def draw(cell, layer, shape):
    cell.shapes(cell.layout().layer(*layer)).insert(shape)


def band(outer, inner):
    polygon = db.Polygon(outer)
    polygon.insert_hole(inner)
    return polygon


def contacts(cell, box):
    # Cont row or column centred in the box
    horizontal = box.width() > box.height()
    length = box.width() if horizontal else box.height()
    count = max(1, (length - CONT) // CONT_PITCH)
    start = (length - (count - 1) * CONT_PITCH - CONT) // 2 // 5 * 5
    across = ((box.height() if horizontal else box.width()) - CONT) // 2 // 5 * 5
    for step in range(count):
        along = start + step * CONT_PITCH
        if horizontal:
            corner = db.Point(box.left + along, box.bottom + across)
        else:
            corner = db.Point(box.left + across, box.bottom + along)
        draw(cell, layers.CONT, db.Box(corner, corner + db.Vector(CONT, CONT)))


# NMOS
def nmos(cell, x=0, y=0, fingers=4):
    length = fingers * FINGER + (fingers + 1) * DIFFUSION
    activ = db.Box(x, y, x + length, y + WIDTH)
    draw(cell, layers.ACTIV, activ)
    draw(cell, layers.NSD, activ.enlarged(SELECT, SELECT))
    for index in range(fingers + 1):
        left = x + index * (FINGER + DIFFUSION)
        strip = db.Box(left, y, left + DIFFUSION, y + WIDTH)
        contacts(cell, strip)
        draw(cell, layers.METAL1, db.Box(left + 65, y + 80, left + DIFFUSION - 65, y + WIDTH - 80))
        if index < fingers:
            gate = left + DIFFUSION
            draw(cell, layers.GATPOLY, db.Box(gate, y - EXTENSION, gate + FINGER, y + WIDTH + EXTENSION))
    return activ


def gate_right(activ):
    return activ.right - DIFFUSION


# SUBSTRATE TIES
def ring(cell, activ, gap=None, label="vss", with_contacts=True, label_metal=1):
    inner = activ.enlarged(MARGIN, MARGIN)
    outer = inner.enlarged(BAND, BAND)
    middle = (outer.left + outer.right) // 2 // 5 * 5
    pieces = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    if gap is not None:
        # Top band in two halves, abutting at gap 0, overlapping below it.
        pieces += [db.Box(outer.left, inner.top, middle, outer.top), db.Box(middle + gap, inner.top, outer.right, outer.top)]
    else:
        pieces.append(db.Box(outer.left, inner.top, outer.right, outer.top))
    for piece in pieces:
        draw(cell, layers.ACTIV, piece)
        if with_contacts:
            contacts(cell, piece)
    draw(cell, layers.PSD, band(outer.enlarged(SELECT, SELECT), inner.enlarged(-SELECT, -SELECT)))
    draw(cell, layers.METAL1, band(outer, inner))
    if label is not None:
        spot = db.Point(middle, outer.bottom + BAND // 2)
        metal = layers.METAL1
        if label_metal == 2:
            # Via1 on the band and a Metal2 tail below it, so the label reaches the ring only through Metal2.
            draw(cell, layers.VIA1, db.Box(spot, spot).enlarged(VIA // 2, VIA // 2))
            draw(cell, layers.METAL2, db.Box(spot.x - 200, spot.y - 2200, spot.x + 200, spot.y + 200))
            spot = db.Point(spot.x, spot.y - 2000)
            metal = layers.METAL2
        draw(cell, layers.pin(metal), db.Box(spot, spot).enlarged(150, 150))
        draw(cell, layers.text(metal), db.Text(label, db.Trans(db.Vector(spot.x, spot.y))))
    return outer


def tie(cell, x, y, size=1000):
    activ = db.Box(x, y, x + size, y + size)
    draw(cell, layers.ACTIV, activ)
    draw(cell, layers.PSD, activ.enlarged(SELECT, SELECT))
    contacts(cell, activ)
    draw(cell, layers.METAL1, activ.enlarged(-100, -100))
    return activ


def stack(cell, box, top, bottom=layers.METAL1):
    # Metals from bottom to top over one footprint, one cut at each level
    low, high = layers.METALS.index(bottom), layers.METALS.index(top)
    for metal in layers.METALS[low: high + 1]:
        draw(cell, metal, box)
    for via in layers.VIAS[low: high]:
        half = TOP_CUTS.get(via, VIA) // 2
        draw(cell, via, db.Box(box.center(), box.center()).enlarged(half, half))


def foot(outer):
    # Via stack footprint on the right band of the ring, sticking out of it
    return db.Box(outer.right - 400, 0, outer.right - 400 + TRACE, TRACE)


# CASES
def clean(fingers=4, label="vss"):
    layout, top = new()
    ring(top, nmos(top, fingers=fingers), label=label)
    return layout


def gapped(gap):
    layout, top = new()
    ring(top, nmos(top), gap=gap)
    return layout


def no_ring():
    layout, top = new()
    nmos(top)
    return layout


def shorted():
    # Second label on the left side of the band, on another net.
    layout, top = new()
    outer = ring(top, nmos(top))
    spot = db.Vector(outer.left + BAND // 2, (outer.bottom + outer.top) // 2 // 5 * 5)
    draw(top, layers.text(layers.METAL1), db.Text("gnd2", db.Trans(spot)))
    return layout


def unlabelled():
    layout, top = new()
    ring(top, nmos(top), label=None)
    return layout


def uncontacted():
    layout, top = new()
    ring(top, nmos(top), with_contacts=False)
    return layout


def metal2_label():
    layout, top = new()
    ring(top, nmos(top), label_metal=2)
    return layout


def stray(dx, dy=None):
    # Tie to the right of the last gate, dx from it, level with the gates or, given dy, diagonal off the top corner.
    layout, top = new()
    activ = nmos(top)
    ring(top, activ)
    tie(top, gate_right(activ) + dx, activ.bottom if dy is None else activ.top + dy)
    return layout


def two_devices(ringed_first, ringed_left):
    layout, top = new()
    left, right = 0, 60000
    ringed, bare = (left, right) if ringed_left else (right, left)
    if ringed_first:
        ring(top, nmos(top, x=ringed))
        nmos(top, x=bare)
    else:
        nmos(top, x=bare)
        ring(top, nmos(top, x=ringed))
    return layout


def no_mos():
    layout, top = new()
    ring(top, db.Box(0, 0, 2000, 2000))
    return layout


def hierarchy():
    layout, top = new()
    core = layout.create_cell("core")
    ring(core, nmos(core), label=None)
    for x in (0, 20000):
        top.insert(db.CellInstArray(core.cell_index(), db.Trans(db.Vector(x, 0))))
    # VSS label at the top level only, on a Metal1 strap joining both rings.
    draw(top, layers.METAL1, db.Box(-2500, -2500, 25000, -2000))
    draw(top, layers.pin(layers.METAL1), db.Box(10000, -2500, 10500, -2000))
    draw(top, layers.text(layers.METAL1), db.Text("VSS", db.Trans(db.Vector(10250, -2250))))
    return layout


def two_tops():
    layout, top = new("first")
    ring(top, nmos(top))
    other = layout.create_cell("second")
    ring(other, nmos(other))
    return layout


def spiral(metal=layers.TOPMETAL2, marker=True, shift=0, underpass=False):
    # An L-shaped turn of top metal under an inductor marker beside the ring. The LA stub runs from a
    # via stack on the ring and carries the only vss label, and the LB stub leaves through the top
    # edge on net out. The turn's outer edges lie on the marker's, and shift moves the marker up
    # and to the left, leaving a sliver of the turn outside it along those edges. An underpass is
    # a Metal5 route below the turn from one stub to the other.
    layout, top = new()
    outer = ring(top, nmos(top), label=None)
    base = foot(outer)
    stack(top, base, metal)
    edge = base.right + 2000
    draw(top, metal, db.Box(base.left, 0, edge, TRACE))
    draw(top, metal, db.Box(edge, 0, edge + TURN, TRACE))
    draw(top, metal, db.Box(edge + TURN - TRACE, 0, edge + TURN, TURN))
    draw(top, metal, db.Box(edge + TURN - TRACE, TURN, edge + TURN, TURN + TRACE))
    if marker:
        draw(top, layers.IND, db.Box(edge - shift, shift, edge + TURN - shift, TURN + shift))
    pins = {"LA": db.Box(edge, 0, edge + 500, TRACE),
            "LB": db.Box(edge + TURN - TRACE, TURN - 500, edge + TURN, TURN)}
    for name, box in pins.items():
        draw(top, layers.IND_PIN, box)
        draw(top, layers.IND_TEXT, db.Text(name, db.Trans(box.center() - db.Point())))
    if underpass:
        stack(top, db.Box(base.right, 0, edge, TRACE), metal, layers.METAL5)
        stack(top, db.Box(edge + TURN - TRACE, TURN, edge + TURN, TURN + TRACE), metal, layers.METAL5)
        draw(top, layers.METAL5, db.Box(base.right, 0, edge + TURN, TRACE))
        draw(top, layers.METAL5, db.Box(edge + TURN - TRACE, 0, edge + TURN, TURN + TRACE))
    draw(top, layers.text(metal), db.Text("vss", db.Trans(db.Vector(base.right + 1000, TRACE // 2))))
    draw(top, layers.text(metal), db.Text("out", db.Trans(db.Vector(edge + TURN - TRACE // 2, TURN + TRACE // 2))))
    return layout


def mim(plate="minus", cut=None):
    # MIM from the project's own primitive beside the ring. The ring reaches the given plate through a
    # via stack and a strap, and the other plate is labelled out. Given cut, one more TopVia1 joins
    # Metal5 to a TopMetal1 tab, cut nm out from the right edge of the dielectric (less than zero
    # is over it).
    layout, top = new()
    outer = ring(top, nmos(top))
    base = foot(outer)
    device = primitives.Canvas(layout, "mim")
    plates = primitives.mim(device, 7, 7, outer.right + 6000, 0)
    top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))

    metal, other = (layers.METAL5, layers.TOPMETAL1) if plate == "minus" else (layers.TOPMETAL1, layers.METAL5)
    dielectric = plates["mim"]
    stack(top, base, metal)
    draw(top, metal, db.Box(base.left, 0, dielectric.x1 + 1000, TRACE))
    draw(top, layers.text(other), db.Text("out", db.Trans(db.Vector(*dielectric.center))))

    if cut is not None:
        right, middle = dielectric.x2, dielectric.center[1]
        draw(top, layers.TOPMETAL1, db.Box(right - 1000, middle - 1000, right + 2000, middle + 1000))
        draw(top, layers.METAL5, db.Box(right, middle - 1000, right + 2000, middle + 1000))
        draw(top, layers.TOPVIA1, db.Box(right + cut, middle - 210, right + cut + 420, middle + 210))
    return layout


def garbled(path, seed=7):
    path.write_bytes(random.Random(seed).randbytes(4096))
    return path


def truncated(path):
    write(clean(), path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path
