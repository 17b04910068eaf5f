# Rowtick drawn blocks: klayout -zz -rd cell=NAME -rd out=FILE -r layout/draw.py
import pya

POLY, CONT, NWELL, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
LABELS = {1: (8, 25), 2: (10, 25)}
METAL1, METAL3, METAL5, TOP_METAL1 = (METALS[i] for i in (0, 2, 4, 5))

PAD = 0.41                 # thin-metal landing pad around one 0.19 um via
STUB = 0.3                 # vertical Metal2 drop from a terminal to its track
STUB_PITCH = PAD + 0.21    # pad plus Metal2 spacing
TRACK_PITCH = 0.8
GAP = 1.6                  # between neighbouring transistors, clears the next gate pad
TAP = 1.0                  # tap ring width, also the ntap1 minimum (NBL.a)


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev")

    def device(self, kind, x, y, **params):
        declaration = self.library.layout().pcell_declaration(kind)
        values = {p.name: p.default for p in declaration.get_parameters()}
        values.update(params)
        cell = self.layout.create_cell(kind, "SG13_dev", values)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def shapes_of(self, cell, layer):
        index = self.layout.layer(*layer)
        return sorted((s.dbbox() for s in cell.shapes(index).each() if s.is_box()), key=lambda b: b.left)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high):
        """Stack of vias from metal `low` to metal `high` (1 is Metal1, 6 is TopMetal1)."""
        for level in range(low, high):
            if level == 5:
                self.square(VIAS[4], x, y, 0.42)
                self.square(METAL5, x, y, 0.62)
                self.square(TOP_METAL1, x, y, 1.7)
            else:
                self.square(VIAS[level - 1], x, y, 0.19)
                self.square(METALS[level - 1], x, y, PAD)
                self.square(METALS[level], x, y, PAD)

    def label(self, level, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[level])).insert(pya.DText(text, x, y))

    def write(self, path):
        self.layout.write(path)


class Channel:
    """Horizontal Metal3 tracks, one a net, fed by vertical drops.

    Drops from below are Metal2 and drops from above Metal4, so the two rows
    never share a layer and only drops from one side can collide."""

    def __init__(self, drawing, y, nets):
        self.drawing = drawing
        self.tracks = {net: y + (index + 0.5) * TRACK_PITCH for index, net in enumerate(nets)}
        self.top = y + len(nets) * TRACK_PITCH
        self.drops = []

    def drop(self, net, x, y, level):
        self.drops.append((net, x, y, level))

    def extend(self, net, x):
        self.drops.append((net, x, None, 3))

    def draw(self, ports):
        # drops of different nets on one layer must not touch
        for index, (net, x, y, level) in enumerate(self.drops):
            for other, ox, oy, other_level in self.drops[index + 1:]:
                if net == other or level != other_level or y is None or oy is None or abs(x - ox) >= STUB_PITCH:
                    continue
                low, high = sorted((y, self.tracks[net]))
                other_low, other_high = sorted((oy, self.tracks[other]))
                if low < other_high + 0.5 and other_low < high + 0.5:
                    raise ValueError(f"drops of {net} and {other} collide at x={x:.2f}")

        labelled = set()
        for net, x, y, level in self.drops:
            track = self.tracks[net]
            if y is not None:
                self.drawing.box(METALS[level - 1], x - STUB / 2, y, x + STUB / 2, track)
                self.drawing.via(x, y, 1, level)
                self.drawing.via(x, track, *sorted((3, level)))
                if net in ports and net not in labelled:
                    self.drawing.label(1, net, x, y)
                    labelled.add(net)
        for net, track in self.tracks.items():
            xs = [x for other, x, _, _ in self.drops if other == net]
            self.drawing.box(METAL3, min(xs) - PAD / 2, track - PAD / 2, max(xs) + PAD / 2, track + PAD / 2)


def mos(drawing, kind, x, y, w, l, ng=1):
    """One transistor with its gates strapped below, sources below and drains above.

    Returns the via points of gate, source and drain, and the right edge."""
    cell = drawing.device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    strips = [b.moved(x, y) for b in drawing.shapes_of(cell, METAL1)]
    gates = [b.moved(x, y) for b in drawing.shapes_of(cell, POLY)]
    top = strips[0].top

    # gate strap and its contact pad
    drawing.box(POLY, x - 1.0, y - 0.78, gates[-1].right, y - 0.18)
    drawing.square(CONT, x - 0.72, y - 0.48, 0.16)
    drawing.square(METAL1, x - 0.72, y - 0.48, 0.36)

    sources, drains = strips[0::2], strips[1::2]
    for strip in sources:
        drawing.box(METAL1, strip.left, y - 0.85, strip.right, strip.bottom)
    drawing.box(METAL1, sources[0].left, y - 1.25, sources[-1].right, y - 0.85)
    for strip in drains:
        drawing.box(METAL1, strip.left, top, strip.right, top + 0.3)
    drawing.box(METAL1, drains[0].left, top + 0.3, drains[-1].right, top + 0.7)

    return {
        "g": (x - 0.72, y - 0.48),
        "s": (sources[0].center().x, y - 1.05),
        "d": (drains[-1].center().x, top + 0.5),
        "right": strips[-1].right + 0.07,
    }


def row(drawing, channel, kind, x, y, devices, level):
    """Transistors left to right at one height; each (w, l, ng, drain, gate, source)."""
    for w, l, ng, drain, gate, source in devices:
        terminals = mos(drawing, kind, x + 1.0, y, w, l, ng)
        for pin, net in (("g", gate), ("s", source), ("d", drain)):
            channel.drop(net, *terminals[pin], level)
        x = terminals["right"] + GAP
    return x


def ring(drawing, kind, x1, y1, x2, y2):
    """Tap ring, TAP wide, outer edge at the box given.

    The sides stop 2 um short of the top and bottom strips, because two
    abutting PCells put their contacts too close at the corner and an ntap's
    buried layer needs 1.5 um of space, and Metal1 bridges the gaps."""
    span = y2 - y1 - 2 * TAP - 4.0
    for bx, by, width, height in (
        (x1, y1, x2 - x1, TAP),
        (x1, y2 - TAP, x2 - x1, TAP),
        (x1, y1 + TAP + 2.0, TAP, span),
        (x2 - TAP, y1 + TAP + 2.0, TAP, span),
    ):
        drawing.device(kind, bx, by, w=f"{width:.3f}u", l=f"{height:.3f}u")
    for x in (x1, x2 - TAP):
        drawing.box(METAL1, x + 0.08, y1 + 0.5, x + 0.92, y2 - 0.5)


def capacitor(drawing, channel, x, size, top_net, bottom_net):
    """One cmim placed right of the channel, plates brought down to their tracks.

    The top plate leaves on TopMetal1 and the bottom plate on Metal5, each to a
    via stack that lands on its track's Metal3."""
    top_y, bottom_y = channel.tracks[top_net], channel.tracks[bottom_net]
    y = (top_y + bottom_y) / 2 - size / 2
    drawing.device("cmim", x, y, w=f"{size}u", l=f"{size}u")
    top_x, bottom_x = x - 4.0, x - 2.0
    drawing.box(TOP_METAL1, top_x, top_y - 0.85, x + 1.0, top_y + 0.85)
    drawing.via(top_x, top_y, 3, 6)
    drawing.box(METAL5, bottom_x, bottom_y - 0.31, x, bottom_y + 0.31)
    drawing.via(bottom_x, bottom_y, 3, 5)
    channel.extend(top_net, top_x)
    channel.extend(bottom_net, bottom_x)


def block(drawing, nmos, wells, nets, ports, capacitors=(), nmos_under=0):
    """An nmos row in a ptap ring, a routing channel, pmos rows each in their
    own ntap ring and well, and capacitors right of the channel.

    `wells` lists (body net, pmos devices) from left to right, and the nmos
    row starts under well number `nmos_under`."""
    n_height = max(w / ng for w, _, ng, *_ in nmos)
    p_height = max(w / ng for _, devices in wells for w, _, ng, *_ in devices)
    channel = Channel(drawing, n_height + 3.5, nets)

    # pmos rows above the channel, wells 3 um apart
    p_ring = channel.top + 1.0
    p_y = p_ring + TAP + 2.5
    p_top = p_y + p_height + 2.5
    x = -1.5
    starts = []
    for body, devices in wells:
        starts.append(x + 1.5)
        right = row(drawing, channel, "pmosHV", x + 1.5, p_y, devices, 4) + 0.5
        ring(drawing, "ntap1", x, p_ring, right, p_top)
        channel.drop(body, x + 0.5, p_ring + 0.5, 4)
        drawing.box(NWELL, x - 1.0, p_ring - 1.0, right + 1.0, p_top + 1.0)
        x = right + 5.0

    # nmos row below the channel, sources at y = 0
    right = max(right, row(drawing, channel, "nmosHV", starts[nmos_under], 0.0, nmos, 2) + 0.5)
    ring(drawing, "ptap1", -1.5, -3.0, right, n_height + 2.5)
    channel.drop("vss", -1.0, n_height + 2.0, 2)

    x = right + 6.0
    for size, top_net, bottom_net in capacitors:
        capacitor(drawing, channel, x, size, top_net, bottom_net)
        x += size + 8.0

    channel.draw(ports)
    drawing.box(THICK_OXIDE, -3.0, -3.5, right + 1.5, p_top + 1.5)


def boost_amp(drawing):
    # (w, l, ng, drain, gate, source), each input and load device split in two
    # halves placed ABBA so the pair shares one centroid
    nmos = [
        (20, 2, 4, "ntl", "vbn", "vss"),        # xtail
        (20, 1, 4, "tail", "iref", "ntl"),      # xtail_c
        (10, 1, 2, "f1", "inp", "tail"),        # xin_p, first half
        (10, 1, 2, "f2", "inn", "tail"),        # xin_n
        (10, 1, 2, "f2", "inn", "tail"),
        (10, 1, 2, "f1", "inp", "tail"),
        (20, 2, 4, "nbp", "vbn", "vss"),        # xbp_n
        (20, 1, 4, "vbp", "iref", "nbp"),       # xbp_nc
        (20, 2, 4, "nbc", "vbn", "vss"),        # xbc_n
        (20, 1, 4, "vcp", "iref", "nbc"),       # xbc_nc
        (2, 2, 1, "m1", "n1", "vss"),           # xnl1, first half
        (2, 2, 1, "m2", "n1", "vss"),           # xnl2
        (2, 2, 1, "m2", "n1", "vss"),
        (2, 2, 1, "m1", "n1", "vss"),
        (2, 1, 1, "n1", "iref", "m1"),          # xnc1, first half
        (2, 1, 1, "out", "iref", "m2"),         # xnc2
        (2, 1, 1, "out", "iref", "m2"),
        (2, 1, 1, "n1", "iref", "m1"),
    ]
    pmos = [
        (10, 2, 2, "vbp", "vbp", "vdda"),       # xbp
        (1.5, 2, 1, "vcp", "vcp", "vdda"),      # xbc
        (7.5, 2, 2, "f1", "vbp", "vdda"),       # xps1, first half
        (7.5, 2, 2, "f2", "vbp", "vdda"),       # xps2
        (7.5, 2, 2, "f2", "vbp", "vdda"),
        (7.5, 2, 2, "f1", "vbp", "vdda"),
        (5, 0.5, 1, "n1", "vcp", "f1"),         # xpc1, first half
        (5, 0.5, 1, "out", "vcp", "f2"),        # xpc2
        (5, 0.5, 1, "out", "vcp", "f2"),
        (5, 0.5, 1, "n1", "vcp", "f1"),
    ]
    nets = ["vss", "vbn", "ntl", "iref", "tail", "inp", "inn", "f1", "out", "vdda",
            "f2", "nbp", "vbp", "nbc", "vcp", "m1", "m2", "n1"]
    ports = ["inp", "inn", "out", "vbn", "iref", "vdda", "vss"]
    block(drawing, nmos, [("vdda", pmos)], nets, ports, capacitors=[(14, "out", "vdda")])


def charge_cell(drawing):
    # (w, l, ng, drain, gate, source); the switch and its dump twin sit side
    # by side in one well, in the same orientation
    source = [
        (420, 2, 30, "ns", "vg_src", "vdda"),   # xsrc
    ]
    cascode = [
        (255, 0.5, 15, "nx", "vcg", "ns"),      # xcas
    ]
    switch = [
        (150, 0.4, 10, "top", "gsw", "nx"),     # xsw
        (150, 0.4, 10, "nd", "gdump", "nx"),    # xdump
    ]
    drain = [
        (0.5, 0.45, 1, "nd", "vdda", "vss"),    # xdrain
    ]

    # switch drivers and their break-before-make NAND pairs, kept apart
    # from the core so they can be redrawn on their own
    drivers = [
        (6, 0.4, 1, "gsw", "su", "vdda"),       # xdsw_u
        (24, 0.4, 4, "gsw", "sd", "von"),       # xdsw_d
        (12, 0.4, 2, "gdump", "du", "vdda"),    # xddu_u
        (24, 0.4, 4, "gdump", "dd", "von"),     # xddu_d
        (2, 0.4, 1, "su", "chargeb", "vdda"),   # xsu_c
        (2, 0.4, 1, "su", "sd", "vdda"),        # xsu_d
        (4, 0.4, 1, "sd", "charge", "vdda"),    # xsd_c
        (4, 0.4, 1, "sd", "su", "vdda"),        # xsd_d
        (2, 0.4, 1, "du", "charge", "vdda"),    # xdu_c
        (2, 0.4, 1, "du", "dd", "vdda"),        # xdu_d
        (4, 0.4, 1, "dd", "chargeb", "vdda"),   # xdd_c
        (4, 0.4, 1, "dd", "du", "vdda"),        # xdd_d
    ]
    nands = [
        (2, 0.45, 1, "su", "chargeb", "sux"),   # xsu_a
        (2, 0.45, 1, "sux", "sd", "vss"),       # xsu_b
        (6, 0.45, 2, "sd", "charge", "sdx"),    # xsd_a
        (6, 0.45, 2, "sdx", "su", "vss"),       # xsd_b
        (3, 0.45, 1, "du", "charge", "dux"),    # xdu_a
        (3, 0.45, 1, "dux", "dd", "vss"),       # xdu_b
        (6, 0.45, 2, "dd", "chargeb", "ddx"),   # xdd_a
        (6, 0.45, 2, "ddx", "du", "vss"),       # xdd_b
    ]

    wells = [("vdda", source), ("ns", cascode), ("nx", switch), ("vdda", drivers)]
    nets = ["vss", "charge", "chargeb", "sux", "sdx", "dux", "ddx", "vg_src", "vcg", "su", "du",
            "gsw", "gdump", "sd", "von", "vdda", "dd", "ns", "nx", "top", "nd"]
    ports = ["vg_src", "vcg", "von", "charge", "chargeb", "top", "ns", "vdda", "vss"]
    block(drawing, drain + nands, wells, nets, ports, capacitors=[(5.5, "von", "sd"), (58, "von", "vdda")],
          nmos_under=3)


BLOCKS = {"charge_cell": charge_cell, "boost_amp": boost_amp}

drawing = Drawing(cell)  # noqa: F821, given with -rd
BLOCKS[cell](drawing)  # noqa: F821
drawing.write(out)  # noqa: F821

# datasheet picture, only when asked for with -rd image=FILE
if "image" in globals():
    view = pya.LayoutView()
    view.load_layout(out, "sg13g2")
    view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    extent = drawing.top.dbbox()
    view.save_image(image, 900, int(900 * extent.height() / extent.width()) + 40)  # noqa: F821
