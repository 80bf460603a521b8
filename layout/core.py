# Drawn OTA and bias of crucds on the kit's PCells, written to build/layout/ota.gds and bias.gds by
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py
import os

import klayout.db as db

# Outside KLayout the kit's PCell library has to be loaded by hand.
if db.Library.library_by_name("SG13_dev") is None:
    import sys
    KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0),
}
METALS = ["Metal1", "Metal2", "Metal3"]
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2"}
LABEL = 25
TRACK = 0.2


def um(value):
    return round(value * 1000)


# drawing primitives

def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def strap(cell, name, x1, y1, x2, y2):
    """A rectangle on a layer, corners in um in any order."""
    cell.shapes(layer(cell, name)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pcell(cell, name, params, x, y):
    """One kit PCell placed with its origin at (x, y)."""
    child = cell.layout().create_cell(name, "SG13_dev", params)
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))
    return child


def via(cell, x, y, bottom="Metal1", top="Metal2"):
    """Plain cuts from one metal up to another. Metal1 and Metal3 run in y and Metal2 in x, and each pad is long along its metal."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        strap(cell, CUTS[lower, upper], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for name in (lower, upper):
            half_x, half_y = (0.145, 0.1) if name == "Metal2" else (0.105, 0.145)
            strap(cell, name, x - half_x, y - half_y, x + half_x, y + half_y)


def ties(cell, kind, x, y, width, height):
    """A ptap1 or ntap1 strip with its lower left corner at (x, y)."""
    return pcell(cell, kind, {"w": f"{width}u", "l": f"{height}u"}, x, y)


def label(cell, name, x, y, text):
    index = cell.layout().layer(LAYERS[name][0], LABEL)
    cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))


class Mos:
    """A MOS PCell with a contacted poly strap joining its gates on one side (gate = "below" or "above").

    x is the left edge of the active area, or its centre with centre=True. columns and gates are
    the x of the source/drain Metal1 columns and of the fingers, bar the y of the gate contacts.
    """

    def __init__(self, cell, kind, w, l, ng, x, y, gate="below", centre=False):
        layout = cell.layout()
        child = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        active = child.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
        if centre:
            x = round(x - active.width() / 2, 3)
        cell.insert(db.CellInstArray(child.cell_index(), db.Trans(um(x), um(y))))
        metal = sorted(shape.dbbox() for shape in child.each_shape(layout.layer(*LAYERS["Metal1"])))
        poly = sorted(shape.dbbox() for shape in child.each_shape(layout.layer(*LAYERS["GatPoly"])))
        self.cell, self.length = cell, poly[0].width()
        self.columns = [round(x + box.center().x, 3) for box in metal]
        self.gates = [round(x + box.center().x, 3) for box in poly]
        self.left, self.right = x + active.left, x + active.right
        self.bottom, self.top = y + active.bottom, y + active.top

        side = -1 if gate == "below" else 1
        edge = self.bottom if gate == "below" else self.top
        self.bar = edge + side * 0.35
        strap(cell, "GatPoly", self.gates[0] - self.length / 2, edge + side * 0.18,
              self.gates[-1] + self.length / 2, edge + side * 0.52)
        for x_gate in self.gates:
            strap(cell, "Cont", x_gate - 0.08, self.bar - 0.08, x_gate + 0.08, self.bar + 0.08)
        strap(cell, "Metal1", self.gates[0] - 0.13, self.bar - 0.13, self.gates[-1] + 0.13, self.bar + 0.13)

    def column(self, index, y):
        """Stretch a source/drain column out to y."""
        x = self.columns[index]
        edge = self.top if y > self.top else self.bottom
        strap(self.cell, "Metal1", x - 0.08, edge, x + 0.08, y)

    def stub(self, y, index=0):
        """A Metal1 line from the gate bar out to y."""
        x = self.gates[index]
        strap(self.cell, "Metal1", x - 0.105, self.bar, x + 0.105, y)

    def tied(self):
        """Ties the gate to every column, as a dummy needs."""
        for index in range(len(self.columns)):
            self.column(index, self.bar)
        strap(self.cell, "Metal1", self.columns[0] - 0.08, self.bar - 0.13, self.columns[-1] + 0.08, self.bar + 0.13)


class Tracks:
    """Horizontal Metal2 tracks, each stretched over every via dropped on it."""

    def __init__(self, cell, rows):
        self.cell, self.rows, self.spans, self.vias = cell, dict(rows), {}, {}

    def y(self, net):
        return self.rows[net]

    def drop(self, net, x):
        """A via from a Metal1 column at x onto the track. One too close to another is bridged on Metal1 instead."""
        y, near = self.rows[net], [other for other in self.vias.get(net, []) if abs(other - x) < 0.41]
        if near:
            strap(self.cell, "Metal1", near[0], y - 0.145, x, y + 0.145)
        else:
            via(self.cell, x, y)
            self.vias.setdefault(net, []).append(x)
        self.reach(net, x)

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def label(self, net, text=None):
        low, high = self.spans[net]
        label(self.cell, "Metal2", round((low + high) / 2, 3), self.rows[net], text or net)

    def draw(self):
        for net, (low, high) in self.spans.items():
            y = self.rows[net]
            strap(self.cell, "Metal2", low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)


def row(cell, kind, units, x, y, gap, gate):
    """Devices side by side from x, each unit given as (w, l, ng); returns the Mos of each."""
    placed = []
    for w, l, ng in units:
        device = Mos(cell, kind, w, l, ng, x, y, gate)
        placed.append(device)
        x = device.right + gap
    return placed


def cover(cell, devices):
    """One pSD over a row of PMOS units, whose own pSD would leave slivers between them."""
    strap(cell, "pSD", devices[0].left - 0.18, devices[0].bottom - 0.4, devices[-1].right + 0.18, devices[0].top + 0.4)


def well(cell, x1, y1, x2, y2):
    strap(cell, "NWell", x1, y1, x2, y2)


# cells

def draw_ota(layout):
    """Folded-cascode OTA with a PMOS input pair in its own well on the tail."""
    ota = layout.create_cell("ota")
    order = "ABBAABBA"
    gap = 0.4

    # nmos block: vss rail, sink row, fold tracks, cascode row, drain tracks
    # The fold tracks are spread to 0.8 um and vcn runs between mirror and out, to keep the
    # coupling of fold_a to fold_b and of out to mirror low.
    rail_top, vbn, sink_y = 1.6, 2.2, 3.0
    fold, dummies = {"fold_a": 6.6, "fold_b": 7.4}, 7.0
    casn_y = 8.0
    lower = Tracks(ota, {"vbn": vbn, **fold})
    upper = Tracks(ota, {"mirror": casn_y + 5.25 + 0.95, "vcn": casn_y + 5.25 + 1.55, "out": casn_y + 5.25 + 2.15})

    # Sinks and cascodes each match their two halves for the offset, interleaved ABBAABBA in two
    # rows on one pitch. Each sink sits under its own cascode, so a fold node runs straight up from
    # sink drain to cascode source.
    clamp_a = Mos(ota, "nmosHV", 1, 2, 1, 0.6, sink_y, "above")
    casn = row(ota, "nmosHV", [(5.25, 1.75, 1)] + [(10.5, 1.75, 2)] * 8 + [(5.25, 1.75, 1)],
               clamp_a.right + 0.3, casn_y, gap, "above")
    sinks = [Mos(ota, "nmosHV", *((3, 1, 1) if index in (0, 9) else (6, 1, 2)), (cascode.left + cascode.right) / 2,
                 sink_y, "below", centre=True) for index, cascode in enumerate(casn)]
    clamp_b = Mos(ota, "nmosHV", 1, 2, 1, casn[-1].right + 0.3, sink_y, "above")
    pd = Mos(ota, "nmosHV", 2, 0.5, 1, clamp_b.columns[1] - 1.03, casn_y + 5.25 - 2, "below")
    right = pd.right + 0.6

    strap(ota, "ThickGateOx", clamp_a.left - 0.27, sink_y - 0.52, clamp_b.right + 0.27, casn_y + 5.25 + 0.52)
    strap(ota, "Metal1", 0, 0, right, rail_top)
    ties(ota, "ptap1", 0.5, 0.3, round(right - 1.0, 2), 1)

    for unit, (sink, cascode) in zip(order, zip(sinks[1:-1], casn[1:-1])):
        net = "fold_" + unit.lower()
        middle = cascode.columns[1]
        strap(ota, "Metal1", middle - 0.08, sink.top, middle + 0.08, cascode.bottom)
        lower.drop(net, middle)
        for index in (0, 2):
            sink.column(index, rail_top)
            cascode.column(index, upper.y("mirror" if unit == "A" else "out"))
            upper.drop("mirror" if unit == "A" else "out", cascode.columns[index])
        sink.stub(vbn)
        lower.drop("vbn", sink.gates[0])
        cascode.stub(upper.y("vcn"))
        upper.drop("vcn", cascode.gates[0])

    # end dummies of both rows stacked on one vss strap
    for sink, cascode in ((sinks[0], casn[0]), (sinks[-1], casn[-1])):
        sink.tied()
        cascode.tied()
        for index in (0, 1):
            sink.column(index, rail_top)
            sink.column(index, dummies + 0.13)
            cascode.column(index, dummies - 0.13)
        strap(ota, "Metal1", min(sink.columns[0], cascode.columns[0]) - 0.08, dummies - 0.13,
              max(sink.columns[1], cascode.columns[1]) + 0.08, dummies + 0.13)

    # fold clamps at the row ends, diodes from the fold tracks to vss
    for clamp, net, drain, source in ((clamp_a, "fold_a", 1, 0), (clamp_b, "fold_b", 0, 1)):
        clamp.column(source, rail_top)
        clamp.column(drain, fold[net])
        lower.drop(net, clamp.columns[drain])
        strap(ota, "Metal1", clamp.gates[0], clamp.bar - 0.13, clamp.columns[drain], clamp.bar + 0.13)

    # power-down clamp on out, its source joined to the clamp_b source line
    pd.column(0, upper.y("out"))
    upper.drop("out", pd.columns[0])
    strap(ota, "Metal1", pd.columns[1] - 0.08, clamp_b.top, pd.columns[1] + 0.08, pd.bottom)
    pd_hv = pd.bottom - 0.9
    pd.stub(pd_hv)
    via(ota, pd.gates[0], pd_hv)
    strap(ota, "Metal2", pd.gates[0] - 0.2, pd_hv - TRACK / 2, right, pd_hv + TRACK / 2)
    label(ota, "Metal2", right - 0.3, pd_hv, "pd_hv")

    # input pair: common centroid for the offset, two rows ABBA over BAAB in the tail well
    # The upper row is shifted by half a column pitch, so the drain columns of both rows can reach
    # any track of the channel between them.
    pair_gap = 0.58
    pair_x, row2_y = 2.6, upper.y("out") + 2.2
    row1_y = row2_y + 10 + 2.6
    channel = Tracks(ota, {"fold_a": row2_y + 10.7, "tail": row2_y + 11.3, "fold_b": row2_y + 11.9})
    gates2 = Tracks(ota, {"inn": row2_y - 0.95, "inp": row2_y - 1.55})
    gates1 = Tracks(ota, {"inp": row1_y + 10.95, "inn": row1_y + 11.55})
    units = [(10, 0.5, 1)] + [(20, 0.5, 2)] * 4 + [(10, 0.5, 1)]
    row2 = row(ota, "pmosHV", units, pair_x, row2_y, pair_gap, "below")
    row1 = row(ota, "pmosHV", units, pair_x + 0.44, row1_y, pair_gap, "above")
    for devices, pattern, gates in ((row2, "BAAB", gates2), (row1, "ABBA", gates1)):
        for unit, device in zip(pattern, devices[1:-1]):
            net = "fold_" + unit.lower()
            device.column(1, channel.y(net))
            channel.drop(net, device.columns[1])
            for index in (0, 2):
                device.column(index, channel.y("tail"))
                channel.drop("tail", device.columns[index])
            gate = "inp" if unit == "A" else "inn"
            device.stub(gates.y(gate))
            gates.drop(gate, device.gates[0])
        # The dummies sit wholly on tail, since p+ on avdd would forward-bias into the tail well.
        for dummy in (devices[0], devices[-1]):
            dummy.tied()
            for index in (0, 1):
                dummy.column(index, channel.y("tail"))
                channel.drop("tail", dummy.columns[index])
    for devices in (row2, row1):
        cover(ota, devices)
    pair_left, pair_right = pair_x - 2.0, row1[-1].right
    ties(ota, "ntap1", pair_left, row2_y, 1, round(row1[0].top - row2_y, 2))
    channel.drop("tail", pair_left + 0.5)
    well(ota, pair_left - 0.5, row2_y - 0.62, pair_right + 0.62, row1_y + 10.62)

    # gate tracks of both rows joined on Metal3 at the ends
    for net, x in (("inp", pair_left + 1.5), ("inn", pair_right + 0.9)):
        for gates in (gates2, gates1):
            gates.reach(net, x)
            via(ota, x, gates.y(net), "Metal2", "Metal3")
        strap(ota, "Metal3", x - 0.15, gates2.y(net), x + 0.15, gates1.y(net))

    # fold nodes down to the nmos fold tracks on Metal3
    middle = (row2[0].left + row2[-1].right) / 2
    for net, x in (("fold_a", middle - 1.1), ("fold_b", middle + 1.1)):
        channel.reach(net, x)
        lower.reach(net, x)
        via(ota, x, channel.y(net), "Metal2", "Metal3")
        via(ota, x, lower.y(net), "Metal2", "Metal3")
        strap(ota, "Metal3", x - 0.15, lower.y(net), x + 0.15, channel.y(net))

    # pmos load: mirror and cascode halves matched for the mirror ratio, ABBA in two rows
    load_x = pair_right + 0.62 + 2.5 + 0.62
    casp_y = upper.y("out") + 0.9
    casp_units = [(6, 0.5, 1)] + [(12, 0.5, 2)] * 4 + [(6, 0.5, 1)]
    load_units = [(3.5, 0.5, 1)] + [(7, 0.5, 2)] * 4 + [(3.5, 0.5, 1)]
    casp = row(ota, "pmosHV", casp_units, load_x, casp_y, pair_gap, "above")
    middle_tracks = Tracks(ota, {"vcp": casp_y + 6 + 0.95, "load_a": casp_y + 6 + 1.55, "load_b": casp_y + 6 + 2.15})
    load_y = casp_y + 6 + 2.9
    load = row(ota, "pmosHV", load_units, load_x, load_y, pair_gap, "above")
    top_tracks = Tracks(ota, {"mirror": load_y + 3.5 + 0.95, "tail": load_y + 3.5 + 1.8})
    avdd_y = load_y + 3.5 + 2.3
    for unit, (cascode, device) in zip("ABBA", zip(casp[1:-1], load[1:-1])):
        drain, node = ("mirror", "load_a") if unit == "A" else ("out", "load_b")
        cascode.column(1, upper.y(drain))
        upper.drop(drain, cascode.columns[1])
        for index in (0, 2):
            cascode.column(index, middle_tracks.y(node))
            middle_tracks.drop(node, cascode.columns[index])
            device.column(index, avdd_y)
        device.column(1, middle_tracks.y(node))
        middle_tracks.drop(node, device.columns[1])
        cascode.stub(middle_tracks.y("vcp"))
        middle_tracks.drop("vcp", cascode.gates[0])
        device.stub(top_tracks.y("mirror"))
        top_tracks.drop("mirror", device.gates[0])
    for cascode, device in ((casp[0], load[0]), (casp[-1], load[-1])):
        cascode.tied()
        device.tied()
        for index in (0, 1):
            cascode.column(index, device.bottom)
            device.column(index, avdd_y)

    cover(ota, casp)
    cover(ota, load)

    # mirror gates down to the cascode drains
    mirror_x = casp[-1].right + 0.9
    top_tracks.reach("mirror", mirror_x)
    upper.reach("mirror", mirror_x)
    via(ota, mirror_x, top_tracks.y("mirror"), "Metal2", "Metal3")
    via(ota, mirror_x, upper.y("mirror"), "Metal2", "Metal3")
    strap(ota, "Metal3", mirror_x - 0.15, upper.y("mirror"), mirror_x + 0.15, top_tracks.y("mirror"))

    # tail current source beside the load, drains up to the tail track under the avdd rail
    tail_x = mirror_x + 1.0
    tail_y = top_tracks.y("tail") - 0.6 - 12
    tail = Mos(ota, "pmosHV", 96, 1, 8, tail_x, tail_y, "below")
    vbp = tail.bar - 0.6
    for index in range(9):
        tail.column(index, avdd_y if index % 2 == 0 else top_tracks.y("tail"))
        if index % 2:
            top_tracks.drop("tail", tail.columns[index])

    # tail boost, the switch first and then 4 more vbp units on the same avdd rail
    # The switch sits 0.6 um below the tail's top, which leaves room for a boost strap under the
    # tail track. Its outer columns (boost) meet on that strap, and its middle column (tail) passes
    # the strap to reach the track.
    switch = Mos(ota, "pmosHV", 10, 0.4, 2, tail.right + 0.6, tail.top - 0.6 - 5, "below")
    boost = Mos(ota, "pmosHV", 48, 1, 4, switch.right + 0.6, tail_y, "below")
    boost_track = Tracks(ota, {"boost": top_tracks.y("tail")})
    boost_strap = Tracks(ota, {"boost": switch.top + 0.6})
    switch.column(1, top_tracks.y("tail"))
    top_tracks.drop("tail", switch.columns[1])
    for index in (0, 2):
        switch.column(index, boost_strap.y("boost"))
        boost_strap.drop("boost", switch.columns[index])
    switch.column(2, boost_track.y("boost"))
    boost_track.drop("boost", switch.columns[2])
    for index in range(5):
        boost.column(index, avdd_y if index % 2 == 0 else boost_track.y("boost"))
        if index % 2:
            boost_track.drop("boost", boost.columns[index])
    cover(ota, [tail, switch, boost])
    strap(ota, "ThickGateOx", tail.left - 0.62, tail.bottom - 0.62, boost.right + 0.62, tail.top + 0.62)

    # gates of the tail, the boost and the switch
    tail.stub(vbp, 3)
    boost.stub(vbp, 1)
    via(ota, tail.gates[3], vbp)
    via(ota, boost.gates[1], vbp)
    strap(ota, "Metal2", tail.gates[3] - 0.4, vbp - TRACK / 2, boost.gates[1] + 0.4, vbp + TRACK / 2)
    label(ota, "Metal2", tail.gates[3], vbp, "vbp")
    boost_b = switch.bar - 0.6
    switch.stub(boost_b)
    via(ota, switch.gates[0], boost_b)
    strap(ota, "Metal2", switch.gates[0] - 0.4, boost_b - TRACK / 2, switch.gates[-1] + 0.4, boost_b + TRACK / 2)
    label(ota, "Metal2", switch.gates[0], boost_b, "boost_b")

    # tail over to the pair channel
    gap_x = pair_right + 0.62 + 1.25
    top_tracks.reach("tail", gap_x)
    channel.reach("tail", gap_x)
    via(ota, gap_x, top_tracks.y("tail"), "Metal2", "Metal3")
    via(ota, gap_x, channel.y("tail"), "Metal2", "Metal3")
    strap(ota, "Metal3", gap_x - 0.15, channel.y("tail"), gap_x + 0.15, top_tracks.y("tail"))

    # avdd rail and the load well
    load_right = boost.right + 0.62
    strap(ota, "Metal1", load_x - 0.62, avdd_y, load_right, avdd_y + 2)
    ties(ota, "ntap1", load_x + 0.4, avdd_y + 0.5, round(load_right - load_x - 1.4, 2), 1)
    well(ota, load_x - 0.62, casp_y - 0.62, load_right, avdd_y + 2.3)
    strap(ota, "ThickGateOx", load_x - 0.62, casp_y - 0.62, load_right, load_y + 3.5 + 0.62)

    for tracks in (lower, upper, channel, gates2, gates1, middle_tracks, top_tracks, boost_track, boost_strap):
        tracks.draw()
    label(ota, "Metal1", 1, rail_top / 2, "vss")
    label(ota, "Metal1", load_x + 1, avdd_y + 1, "avdd")
    upper.label("out")
    upper.label("vcn")
    lower.label("vbn")
    middle_tracks.label("vcp")
    gates2.label("inp")
    gates2.label("inn")

    return ota


# bias rows: a Metal2 track bundle on the gate side of each row, Metal3 risers on the right
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
FIRST_TRACK = 1.0      # from the Activ edge of a row to its first track
BUNDLE_MARGIN = 0.8    # from the last track to whatever comes next
RAIL_HEIGHT = 2.0
RISER_PITCH = 0.8
WIRE = 0.2


def via1(cell, x, y):
    """Via1 centred on (x, y) with a landing pad on Metal1; Metal2 is the caller's."""
    strap(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    strap(cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def via2(cell, x, y):
    strap(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tie_row(cell, kind, x1, x2, y, pitch=5.0):
    """A row of 1 um ptap1 or ntap1 cells along a rail centred at y."""
    x = x1
    while x + 1.0 <= x2:
        ties(cell, kind, x, y - 0.5, 1, 1)
        x += pitch


class Device:
    """One single-finger MOS PCell: left stripe, right stripe and a gate contact.

    The left stripe and the gate leave on the gate side of the row. The right
    stripe leaves there too, or with through=True straight across the gap to the
    device drawn in the same column of the next row.
    """

    def __init__(self, name, kind, w, l, nets, through=False):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.nets, self.through = nets, through
        self.height = w
        self.width = l + 0.68

    def stripes(self):
        return [self.x + 0.15, self.x + 0.53 + self.l]

    def gate_x(self):
        return self.x + 0.34 + self.l / 2

    def terminals(self):
        """(net, x) of what leaves on the gate side, and of the stripe that crosses the gap."""
        left, right, gate = self.nets
        gate_side = [(left, self.stripes()[0]), (gate, self.gate_x())]
        if self.through:
            return gate_side, (right, self.stripes()[1])
        return gate_side + [(right, self.stripes()[1])], None


def nmos(name, w, l, *nets, through=False):
    return Device(name, "nmosHV", w, l, nets, through)


def pmos(name, w, l, *nets, through=False):
    return Device(name, "pmosHV", w, l, nets, through)


def draw_bias(layout):
    top = layout.create_cell("bias")

    # Devices, row by row, as (left, right, gate). Every device keeps the
    # schematic's single finger. The kit's model does not scale a split finger
    # with its width: drawn as two 1.5 um fingers, the 3 um units left the
    # start-up bench's reader with a third less current at slow_cold.

    # PMOS mirror on vbp_core: xmp1 (diode branch) and xmp2 (degenerated branch)
    # in the middle, the replicas beside them, a dummy at each end
    pmos_units = [
        pmos("dummy", 12, 1, "avdd", "avdd", "avdd", through=True),
        pmos("xmp3", 12, 1, "avdd", "rep_p3", "vbp_core", through=True),
        pmos("xmp1", 12, 1, "avdd", "core_p1", "vbp_core", through=True),
        pmos("xmp2", 12, 1, "avdd", "core_p2", "vbp_core", through=True),
        pmos("xmp4", 12, 1, "avdd", "rep_p4", "vbp", through=True),
        pmos("dummy", 12, 1, "avdd", "avdd", "avdd", through=True),
    ]
    pmos_rest = [
        pmos("xmp5", 3, 1, "avdd", "vcn", "vbp_core"),
        pmos("xmp6b", 1, 2, "avdd", "gen_p6", "vcp"),
        pmos("xmp6t", 3, 1, "gen_p6", "vcp", "vcp"),
        pmos("xok_p1", 1, 1, "avdd", "ok_mid", "pd_hv"),
        pmos("xcl_su", 1, 1, "avdd", "startup", "pd_hv_b"),
        pmos("xcl_vbp", 2, 1, "avdd", "vbp", "pd_hv_b"),
    ]

    # PMOS cascodes, each under its own unit so that drain meets source across the gap
    pmos_cascodes = [
        pmos("dummy", 12, 1, "avdd", "avdd", "avdd", through=True),
        pmos("xmpc3", 12, 1, "vbn", "rep_p3", "vcp", through=True),
        pmos("xmpc1", 12, 1, "vbn_core", "core_p1", "vcp", through=True),
        pmos("xmpc2", 12, 1, "vbp_core", "core_p2", "vcp", through=True),
        pmos("xmpc4", 12, 1, "vbp", "rep_p4", "vcp", through=True),
        pmos("dummy", 12, 1, "avdd", "avdd", "avdd", through=True),
    ]
    pmos_cascode_rest = [
        pmos("xok_p2", 1, 1, "ok_mid", "bias_ok", "startup"),
        pmos("xcl_vcp", 2, 1, "avdd", "vcp", "pd_hv_b"),
        pmos("xcl_pc", 2, 1, "avdd", "vbp_core", "pd_hv_b"),
    ]

    # start-up pull-ups, one 40 um row each
    pull_up_low = [pmos("xsu_pu2", 0.5, 40, "startup_mid", "startup", "vss")]
    pull_up_high = [pmos("xsu_pu1", 0.5, 40, "avdd", "startup_mid", "pd_hv")]

    # NMOS cascodes. xmnc2 is drawn as four 3 um parts, one over each K unit,
    # which LVS merges back into the 12 um device.
    nmos_cascodes = [
        nmos("dummy", 3, 1, "vss", "vss", "vss", through=True),
        nmos("xmnc3", 3, 1, "vbn", "rep_n3", "vcn", through=True),
        nmos("xmnc2", 3, 1, "vbp_core", "core_n2", "vcn", through=True),
        nmos("xmnc2", 3, 1, "vbp_core", "core_n2", "vcn", through=True),
        nmos("xmnc1", 3, 1, "vbn_core", "core_n1", "vcn", through=True),
        nmos("xmnc2", 3, 1, "vbp_core", "core_n2", "vcn", through=True),
        nmos("xmnc2", 3, 1, "vbp_core", "core_n2", "vcn", through=True),
        nmos("xmnc4", 3, 1, "vbp", "rep_n4", "vcn", through=True),
        nmos("dummy", 3, 1, "vss", "vss", "vss", through=True),
    ]
    nmos_cascode_rest = [
        nmos("xmn5t", 0.75, 1, "gen_n5", "vcn", "vcn"),
        nmos("xsu_kick_p", 1, 4, "kick_p", "vbp_core", "startup"),
        nmos("xsu_kick_c", 0.5, 4, "kick_c", "vcp", "startup"),
        nmos("xcl_vbn", 1, 1, "vss", "vbn", "pd_hv"),
        nmos("xcl_vcn", 1, 1, "vss", "vcn", "pd_hv"),
        nmos("xcl_nc", 1, 1, "vss", "vbn_core", "pd_hv"),
    ]

    # NMOS mirror on vbn_core. The four K units of the degenerated branch sit
    # two on each side of the diode unit xmn1, so the pair shares one centroid
    # and the gm ratio holds under a gradient.
    nmos_units = [
        nmos("dummy", 3, 1, "vss", "vss", "vss", through=True),
        nmos("xmn3", 3, 1, "vss", "rep_n3", "vbn", through=True),
        nmos("xmn2a", 3, 1, "core_r", "core_n2", "vbn_core", through=True),
        nmos("xmn2b", 3, 1, "core_r", "core_n2", "vbn_core", through=True),
        nmos("xmn1", 3, 1, "vss", "core_n1", "vbn_core", through=True),
        nmos("xmn2c", 3, 1, "core_r", "core_n2", "vbn_core", through=True),
        nmos("xmn2d", 3, 1, "core_r", "core_n2", "vbn_core", through=True),
        nmos("xmn4", 3, 1, "vss", "rep_n4", "vbn_core", through=True),
        nmos("dummy", 3, 1, "vss", "vss", "vss", through=True),
    ]
    nmos_unit_rest = [
        nmos("xmn6", 0.75, 1, "vss", "vcp", "vbn_core"),
        nmos("xmn5b", 0.5, 5, "vss", "gen_n5", "vcn"),
        nmos("xsu_sense", 0.6, 1, "vss", "startup", "vbn_core"),
        nmos("xsu_en_p", 1, 1, "vss", "kick_p", "pd_hv_b"),
        nmos("xsu_en_c", 1, 1, "vss", "kick_c", "pd_hv_b"),
        nmos("xok_n1", 1, 1, "vss", "bias_ok", "startup"),
        nmos("xok_n2", 1, 1, "vss", "bias_ok", "pd_hv"),
    ]

    # x placement
    def line_up(units, rest, pitch):
        for index, device in enumerate(units):
            device.x = index * pitch
        x = units[-1].x + units[-1].width + 1.3 if units else 0.0
        for device in rest:
            device.x = x
            x += device.width + 1.3
        return units + rest

    row_a = line_up(pmos_units, pmos_rest, 2.8)
    row_b = line_up(pmos_cascodes, pmos_cascode_rest, 2.8)
    row_pu2 = line_up([], pull_up_low, 0)
    row_pu1 = line_up([], pull_up_high, 0)
    row_c = line_up(nmos_cascodes, nmos_cascode_rest, 2.6)
    row_d = line_up(nmos_units, nmos_unit_rest, 2.6)
    all_devices = row_a + row_b + row_pu2 + row_pu1 + row_c + row_d
    left = -2.5
    right = max(d.x + d.width for d in all_devices) + 1.5

    # Vertical plan, top down: avdd rail, PMOS units (gates up), PMOS cascodes
    # (gates down), the two pull-ups, avdd rail, vss rail, NMOS cascodes (gates
    # up), NMOS units (gates down), vss rail. Each row has its bundle of Metal2
    # tracks on the gate side, one track a net.
    rows = []         # (devices, gate side, Activ edge on that side, rail beyond the bundle, track nets)
    tracks = {}       # net -> [[y, x1, x2]]
    rails = []        # (net, y1, y2)

    def bundle_nets(devices, rail):
        nets = []
        for device in devices:
            for net, _ in device.terminals()[0]:
                if (rail is None or net != rails[rail][0]) and net not in nets:
                    nets.append(net)
        return nets

    def depth(nets):
        return FIRST_TRACK + TRACK_PITCH * (max(len(nets), 1) - 1) + BUNDLE_MARGIN

    def row_below(devices, y, rail=None):
        """A row with its gates down, the top of its tallest device at y."""
        bottom = y - max(d.height for d in devices)
        nets = bundle_nets(devices, rail)
        rows.append((devices, "down", bottom, rail, nets))
        return bottom, bottom - depth(nets)

    rails.append(("avdd", -RAIL_HEIGHT, 0.0))
    rails.append(("avdd", None, None))
    rails.append(("vss", None, None))
    rails.append(("vss", None, None))

    nets_a = bundle_nets(row_a, 0)
    top_a = -RAIL_HEIGHT - depth(nets_a)
    rows.append((row_a, "up", top_a, 0, nets_a))
    bottom_b, y = row_below(row_b, top_a - 12.0 - 1.4)
    _, y = row_below(row_pu2, y)
    _, y = row_below(row_pu1, y, rail=1)
    rails[1] = ("avdd", y - RAIL_HEIGHT, y)
    nwell_bottom = y - RAIL_HEIGHT - 0.8

    y = nwell_bottom - 1.5
    rails[2] = ("vss", y - RAIL_HEIGHT, y)
    nets_c = bundle_nets(row_c, 2)
    top_c = y - RAIL_HEIGHT - depth(nets_c)
    rows.append((row_c, "up", top_c, 2, nets_c))
    bottom_c = top_c - 3.0
    bottom_d, y = row_below(row_d, bottom_c - 1.4, rail=3)
    rails[3] = ("vss", y - RAIL_HEIGHT, y)

    # devices, gate contacts and the wires to the tracks
    for devices, side, edge, rail, nets in rows:
        sign = 1 if side == "up" else -1
        for device in devices:
            y0 = edge - device.height if side == "up" else edge
            y1 = y0 + device.height
            pcell(top, device.kind, {"w": f"{device.w}u", "l": f"{device.l}u", "ng": "1"},
                  device.x, y0)
            if device.kind == "pmosHV":
                strap(top, "pSD", device.x - 0.18, y0 - 0.8, device.x + device.width + 0.18, y1 + 0.8)

            # gate contact on a poly extension
            gate_x = device.gate_x()
            near = y1 if side == "up" else y0
            strap(top, "GatPoly", device.x + 0.34, near + sign * 0.18,
                device.x + 0.34 + device.l, near + sign * 0.50)
            strap(top, "Cont", gate_x - 0.08, near + sign * 0.27, gate_x + 0.08, near + sign * 0.43)

            gate_side, crossing = device.terminals()
            for net, x in gate_side:
                start = near + sign * (0.22 if x == gate_x else 0.0)
                if rail is not None and net == rails[rail][0]:
                    _, rail_low, rail_high = rails[rail]
                    strap(top, "Metal1", x - WIRE / 2, start, x + WIRE / 2, (rail_low + rail_high) / 2)
                    continue
                track_y = near + sign * (FIRST_TRACK + TRACK_PITCH * nets.index(net))
                strap(top, "Metal1", x - WIRE / 2, start, x + WIRE / 2, track_y)
                via1(top, x, track_y)
                tracks.setdefault(net, []).append([track_y, x, x])

            # drain to cascode source, straight across the gap
            if crossing is not None and side == "up":
                strap(top, "Metal1", crossing[1] - WIRE / 2, y0, crossing[1] + WIRE / 2, y0 - 1.4)

            # dummies: both stripes joined in the gap
            if device.name == "dummy":
                far = y0 if side == "up" else y1
                bar = far - sign * 0.7
                for x in device.stripes():
                    strap(top, "Metal1", x - WIRE / 2, far, x + WIRE / 2, bar)
                strap(top, "Metal1", device.stripes()[0] - WIRE / 2, bar - 0.1,
                    device.stripes()[-1] + WIRE / 2, bar + 0.1)

    # The four K units and the four cascode parts are columns of their own, so
    # one Metal2 bar in the gap makes core_n2 a single node again.
    bar_y = bottom_c - 0.7
    k_columns = [d.stripes()[1] for d in nmos_units if d.name.startswith("xmn2")]
    for x in k_columns:
        via1(top, x, bar_y)
    strap(top, "Metal2", k_columns[0] - 0.3, bar_y - TRACK_WIDTH / 2, k_columns[-1] + 0.3, bar_y + TRACK_WIDTH / 2)

    # Resistor column on the right, the strips upright. The bottom end of xr
    # sits on the core_r track of the NMOS units; every other end is vss.
    strip_x = right + 2.5
    core_r_y = bottom_d - FIRST_TRACK - TRACK_PITCH * rows[-1][4].index("core_r")
    strip_y = core_r_y + 0.28
    for index in range(3):
        pcell(top, "rppd", {"w": "1u", "l": "68u", "b": "0"}, strip_x + 2.0 * index, strip_y)
    strap_x = strip_x + 6.0
    bottom_pad = (strip_y - 0.43, strip_y - 0.13)
    top_pad = (strip_y + 68.13, strip_y + 68.43)
    strap(top, "Metal1", strip_x + 0.02, top_pad[0], strap_x + 1.5, top_pad[1])
    strap(top, "Metal1", strap_x, rails[3][1], strap_x + 1.5, top_pad[1])
    for dummy_x in (strip_x, strip_x + 4.0):
        strap(top, "Metal1", dummy_x + 0.02, bottom_pad[1], dummy_x + 0.98, rails[3][2] - 0.5)
    via1(top, strip_x + 2.5, core_r_y)
    tracks["core_r"].append([core_r_y, strip_x + 2.5, strip_x + 2.5])

    # rails with their ties, Metal1 and Metal2 joined by a via row; the bottom
    # vss rail runs on under the resistor column to its strap
    for index, (net, y1, y2) in enumerate(rails):
        end = strap_x + 1.5 if index == 3 else right
        strap(top, "Metal1", left, y1, end, y2)
        strap(top, "Metal2", left, y1, end, y2)
        x = left + 0.5
        while x < end - 0.5:
            for dy in (-0.5, 0.5):
                strap(top, "Via1", x - 0.095, (y1 + y2) / 2 + dy - 0.095, x + 0.095, (y1 + y2) / 2 + dy + 0.095)
            x += 1.0
        tie_row(top, "ntap1" if net == "avdd" else "ptap1", left + 1.0, end - 1.0, (y1 + y2) / 2)

    # ntap column on the left of the PMOS units, for the P+ to well tie distance (LU.a)
    strap(top, "Metal1", left, rails[0][1], left + 1.4, rails[1][2])
    y = top_a
    while y > bottom_b - 1.0:
        pcell(top, "ntap1", {"w": "1u", "l": "1u"}, left + 0.3, y - 1.0)
        y -= 5.0

    # Risers on Metal3 join each net's tracks and rails, in a spine over the
    # right part of the rows.
    for net, y1, y2 in rails:
        tracks.setdefault(net, []).append([(y1 + y2) / 2, left, right])
    multi = [net for net in sorted(tracks) if len({round(t[0], 3) for t in tracks[net]}) > 1]
    spine_x = right - 2.0 - RISER_PITCH * len(multi)
    risers = {net: spine_x + RISER_PITCH * index for index, net in enumerate(multi)}
    for net, x in risers.items():
        ys = [t[0] for t in tracks[net]]
        strap(top, "Metal3", x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)
        for track in tracks[net]:
            via2(top, x, track[0])
            track[1] = min(track[1], x)
            track[2] = max(track[2], x)

    # tracks: one Metal2 line per net and bundle
    for net, segments in tracks.items():
        merged = {}
        for y, x1, x2 in segments:
            key = round(y, 3)
            low, high = merged.get(key, (x1, x2))
            merged[key] = (min(low, x1), max(high, x2))
        for y, (x1, x2) in merged.items():
            strap(top, "Metal2", x1 - 0.3, y - TRACK_WIDTH / 2, x2 + 0.3, y + TRACK_WIDTH / 2)

    # well and thick oxide; the resistor column stays outside both
    strap(top, "NWell", left - 0.8, rails[0][2] + 0.5, right + 0.5, nwell_bottom)
    strap(top, "ThickGateOx", left - 0.8, rails[0][2] + 0.5, right + 0.5, rails[3][1] - 0.5)
    strap(top, "ThickGateOx", left - 0.8, rails[3][2] + 0.5, strap_x + 2.0, rails[3][1] - 0.5)

    # ports
    for net in ["vbp", "vcp", "vcn", "vbn", "pd_hv", "pd_hv_b", "bias_ok"]:
        y, x1, x2 = tracks[net][0]
        label(top, "Metal2", risers.get(net, x1), y, net)
    label(top, "Metal2", left + 0.5, (rails[0][1] + rails[0][2]) / 2 + 0.5, "avdd")
    label(top, "Metal2", left + 0.5, (rails[3][1] + rails[3][2]) / 2 + 0.5, "vss")
    return top


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def main():
    os.makedirs(OUT, exist_ok=True)
    for name, draw in [("ota", draw_ota), ("bias", draw_bias)]:
        layout = new_layout()
        top = draw(layout)
        layout.write(os.path.join(OUT, f"{name}.gds"))
        print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


main()
