import os

import klayout.db as db

# DEVICE SIZES
# As circuits/vga_core.spice: total width (um), length (um), fingers
MOS = {
    "Mtref": (3.5, 1, 1),
    "Mtshift": (120, 0.5, 24),
    "Mtbias": (24, 0.8, 3),
    "Mt1": (84, 1, 24),
    "Mt2": (84, 1, 24),
    "Mdref": (2, 2, 1),
    "Md1p": (22, 2, 11),
    "Md1n": (22, 2, 11),
    "Md2p": (22, 2, 11),
    "Md2n": (22, 2, 11),
    "M1p": (120, 0.13, 24),
    "M1n": (120, 0.13, 24),
    "M2p": (32, 0.2, 8),
    "M2n": (32, 0.2, 8),
    "Mfref": (8, 0.8, 1),
    "Mfp": (100, 0.3, 20),
    "Mfn": (100, 0.3, 20),
    "Msp": (224, 0.8, 28),
    "Msn": (224, 0.8, 28),
}
RES = {"R1p": (0.5, 235), "R1n": (0.5, 235), "R2p": (0.5, 224), "R2n": (0.5, 224)}  # w, l (um)
CAP = {"Cnp": (3.47, 3.47), "Cnn": (3.47, 3.47), "Ctail": (6.5, 6.5)}  # w, l (um)
SEGMENTS = 4  # straight rsil pieces per load; each joint adds two contact heads (about 18 ohm)

# Wiring of each device: drain, gate, source (bulk is vss, or the source in an isolated p-well)
NETS = {
    "Mtref": ("itail", "tail_gate", "vss"),
    "Mtshift": ("vdd", "itail", "tail_gate"),
    "Mtbias": ("tail_gate", "ifol", "vss"),
    "Mt1": ("tail_first", "tail_gate", "vss"),
    "Mt2": ("tail_second", "tail_gate", "vss"),
    "Mdref": ("idump", "idump", "vss"),
    "Md1p": ("first_p", "idump", "vss"),
    "Md1n": ("first_n", "idump", "vss"),
    "Md2p": ("second_p", "idump", "vss"),
    "Md2n": ("second_n", "idump", "vss"),
    "M1p": ("first_n", "inp", "tail_first"),
    "M1n": ("first_p", "inn", "tail_first"),
    "M2p": ("second_n", "first_p", "tail_second"),
    "M2n": ("second_p", "first_n", "tail_second"),
    "Mfref": ("ifol", "ifol", "vss"),
    "Mfp": ("vdd", "second_p", "outp"),
    "Mfn": ("vdd", "second_n", "outn"),
    "Msp": ("outp", "ifol", "vss"),
    "Msn": ("outn", "ifol", "vss"),
}
RES_NETS = {"R1p": ("vdd", "first_p"), "R1n": ("vdd", "first_n"), "R2p": ("vdd", "second_p"), "R2n": ("vdd", "second_n")}
CAP_NETS = {"Cnp": ("first_p", "second_p"), "Cnn": ("first_n", "second_n"), "Ctail": ("itail", "vss")}  # top plate, bottom plate

ISOLATED = {"Mfp", "Mfn"}  # each in its own p-well over nBuLay, ringed by an n-well on vdd
PORTS = ["inp", "inn", "outp", "outn", "itail", "idump", "ifol", "vdd", "vss"]
PROBED = ["first_p", "first_n", "second_p", "second_n"]
SIGNAL = {"first_p", "first_n", "second_p", "second_n"}  # kept apart from other nets
WIDE = {"vdd": 2.0, "vss": 2.0, "outp": 2.0, "outn": 2.0}  # follower current, about 1 mA a side
WIDE.update({net: 0.32 for net in SIGNAL})  # least width that holds a via, for the least capacitance

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "vga_core.gds")

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0), "M4": (50, 0),
    "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25)}
SPACE = {"M1": 0.19, "M2": 0.3, "M3": 0.3, "M4": 0.3, "M5": 0.3, "TM1": 1.7}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIA_BELOW = {"M2": ("V1", "M1"), "M3": ("V2", "M2"), "M4": ("V3", "M3"), "M5": ("V4", "M4"), "TM1": ("TV1", "M5")}


def units(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("vga_core")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYER.items()}
        self.shapes = {name: [] for name in METALS}  # (net, box) for the short check
        self.verticals = []  # (net, x1, x2, y1, y2) on Metal3
        self.routes = {}

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.Box(units(min(x1, x2)), units(min(y1, y2)), units(max(x1, x2)), units(max(y1, y2)))
        self.top.shapes(self.layers[layer]).insert(box)
        if net is not None and layer in self.shapes:
            self.shapes[layer].append((net, box))
        return box

    def label(self, layer, x, y, text):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, units(x), units(y)))

    def pcell(self, name, x, y, rotation=0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        trans = db.Trans(rotation, False, units(x), units(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    # VIAS
    def cuts(self, via, x1, y1, x2, y2):
        """Fill a box with via cuts of 0.19 um at 0.48 um pitch, 0.06 um inside its edges."""
        size, pitch = (0.42, 0.84) if via == "TV1" else (0.19, 0.48)
        margin = 0.45 if via == "TV1" else 0.06
        nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
        ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                self.rect(via, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def stack(self, net, x, y, lower, upper, width=0.4, height=0.4):
        """Vias from metal lower up to metal upper at (x, y), with pads on every metal between."""
        first, last = sorted((METALS.index(lower), METALS.index(upper)))
        for index in range(first, last + 1):
            metal = METALS[index]
            w, h = max(width, 0.4), max(height, 0.3 if metal == "M1" else 0.4)
            self.rect(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2, net)
            if index > first:
                via, _ = VIA_BELOW[metal]
                self.cuts(via, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    # ROUTING
    def free(self, net, x1, x2, y1, y2):
        for other, a1, a2, b1, b2 in self.verticals:
            gap = 1.0 if other != net and (net in SIGNAL or other in SIGNAL) else 0.35
            if a1 < x2 + gap and x1 < a2 + gap and b1 < y2 + gap and y1 < b2 + gap:
                return False
        return True

    def terminal(self, net, y, x_lo, x_hi, layer="M2", height=0.4, prefer=None, width=None, to=None):
        """Record a point of net on a horizontal piece of layer at y, anywhere in x_lo..x_hi.
        It drops to the net's nearest track, or to the track at y = to."""
        self.routes.setdefault(net, []).append((y, x_lo, x_hi, layer, height, prefer, width or WIDE.get(net, 0.4), to))

    def route(self, tracks):
        """Metal3 drops from every terminal to its net's Metal4 track; tracks is {net: [(y, width)]}.
        Narrow terminals choose first."""
        wanted = [(net, *point) for net, points in self.routes.items() for point in points]
        wanted.sort(key=lambda item: item[3] - item[2])
        xs = {}
        for net, y, x_lo, x_hi, layer, height, prefer, width, to in wanted:
            track = to if to is not None else min((one for one, _ in tracks[net]), key=lambda one: abs(one - y))
            half = width / 2
            y1, y2 = min(y, track) - 0.3, max(y, track) + 0.3
            centre = prefer if prefer is not None else (x_lo + x_hi) / 2
            choice = None
            for step in range(0, 4000):
                for x in (centre + step * 0.05, centre - step * 0.05):
                    if x_lo + half - 1e-6 <= x <= x_hi - half + 1e-6 and self.free(net, x - half, x + half, y1, y2):
                        choice = x
                        break
                if choice is not None:
                    break
            if choice is None:
                near = [v for v in self.verticals if v[1] < x_hi + 2 and x_lo - 2 < v[2] and v[3] < y2 and y1 < v[4]]
                raise RuntimeError(f"no room for a Metal3 drop of {net} at y = {y:.2f} in x {x_lo:.2f} to {x_hi:.2f}: {near}")
            x = round(choice, 2)
            self.verticals.append((net, x - half, x + half, y1, y2))
            self.stack(net, x, y, layer, "M3", width, height)
            self.rect("M3", x - half, y - height / 2, x + half, track, net)
            self.stack(net, x, track, "M3", "M4", width, min(width, dict(tracks[net])[track]))
            xs.setdefault((net, track), []).append(x)
            if to is not None:
                xs.setdefault((net, y), []).append(x)
        for (net, track), places in xs.items():
            half = dict(tracks[net])[track] / 2
            self.rect("M4", min(places) - half, track - half, max(places) + half, track + half, net)

    # CHECK
    def check(self):
        """Shapes of different nets on one metal must keep their spacing."""
        problems = []
        for metal in METALS:
            by_net = {}
            for net, box in self.shapes[metal]:
                by_net.setdefault(net, db.Region()).insert(box)
            nets = sorted(by_net)
            grown = {net: by_net[net].merged().sized(units(SPACE[metal] / 2)) for net in nets}
            for i, a in enumerate(nets):
                for b in nets[i + 1:]:
                    overlap = grown[a] & grown[b]
                    if not overlap.is_empty():
                        box = overlap.bbox()
                        problems.append(f"{metal}: {a} and {b} near ({box.left / 1000:.2f}, {box.bottom / 1000:.2f})")
        if problems:
            raise RuntimeError("shorts or spacing faults:\n" + "\n".join(problems[:30]))


# DEVICES
def mos(d, x, y, fingers, finger_width, length, drain, gate, source, rail=None, reach=0.0):
    """One nmos PCell with its active's lower left at (x, y), its gate strap above and its drain and
    source straps on Metal2. A terminal on net rail goes down to the tie under the row instead."""
    pitch = length + 0.38
    h = finger_width
    d.pcell("nmos", x, y, w=f"{fingers * finger_width:g}u", l=f"{length:g}u", ng=fingers)
    stripes = [x + 0.07 + i * pitch for i in range(fingers + 1)]
    right = x + fingers * pitch + 0.3
    for i, sx in enumerate(stripes):
        d.shapes["M1"].append((source if i % 2 == 0 else drain, db.Box(units(sx), units(y), units(sx + 0.16), units(y + h))))

    # gate bar and strap above the active
    gx1, gx2 = x + 0.34 - 0.1, x + 0.34 + (fingers - 1) * pitch + length + 0.1
    d.rect("GatPoly", gx1, y + h + 0.1, gx2, y + h + 0.58)
    for i in range(fingers):
        cx = x + 0.34 + i * pitch + length / 2
        d.rect("Cont", cx - 0.08, y + h + 0.30, cx + 0.08, y + h + 0.46)
    strap = (stripes[0], stripes[-1] + 0.16)
    d.rect("M1", strap[0], y + h + 0.23, strap[1], y + h + 0.53, gate)

    # drain and source straps on Metal2
    # Straps on a stage output stay narrow: each runs over the other terminal's fingers.
    band = min(2.0 if SIGNAL.isdisjoint((drain, source)) else 0.6, (h - 0.5 - 0.3) / 2)
    bands = {source: (y + 0.25, y + 0.25 + band), drain: (y + h - 0.25 - band, y + h - 0.25)}
    for i, sx in enumerate(stripes):
        net = source if i % 2 == 0 else drain
        if net == rail:
            d.rect("M1", sx, y - 0.7, sx + 0.16, y + 0.01, net)
            continue
        b1, b2 = bands[net]
        cx = sx + 0.08
        d.rect("M1", cx - 0.105, b1, cx + 0.105, b2, net)
        d.cuts("V1", cx - 0.105, b1, cx + 0.105, b2)
    # the drain strap reaches into the gap on the left, the source strap into the one on the right
    spans = {drain: (stripes[0] - 0.05 - reach, stripes[-1] + 0.21), source: (stripes[0] - 0.05, stripes[-1] + 0.21 + reach)}
    for net, (b1, b2) in bands.items():
        if net != rail:
            d.rect("M2", spans[net][0], b1, spans[net][1], b2, net)
    if gate == rail:  # dummy: gate to the source stripe
        d.rect("M1", stripes[0], y + h - 0.01, stripes[0] + 0.16, y + h + 0.3, rail)
    return {"x": x, "right": right, "y": y, "h": h, "strap": strap, "bands": bands, "spans": spans, "gate_y": y + h + 0.38,
            "rail": rail}


def tap_rail(d, x1, x2, y, height=0.7, net="vss", implant=True):
    """Substrate tie under a row: p+ active with contacts, covered by the vss rail on Metal1.
    Without implant it is an n+ tie, for an n-well."""
    top = y - 0.65
    bottom = top - height
    d.rect("Activ", x1, bottom + 0.05, x2, top - 0.05)
    if implant:
        d.rect("pSD", x1 - 0.03, bottom + 0.02, x2 + 0.03, top - 0.02)
    columns = int((x2 - x1 - 0.36) / 0.36) + 1
    rows = int((height - 0.36 - 0.16) / 0.36) + 1
    x0 = (x1 + x2) / 2 - ((columns - 1) * 0.36 + 0.16) / 2
    y0 = (bottom + top) / 2 - ((rows - 1) * 0.36 + 0.16) / 2
    for i in range(columns):
        for k in range(rows):
            d.rect("Cont", x0 + i * 0.36, y0 + k * 0.36, x0 + i * 0.36 + 0.16, y0 + k * 0.36 + 0.16)
    d.rect("M1", x1, bottom, x2, top, net)
    return (bottom + top) / 2, x1, x2


def isolate(d, part, net):
    """A p-well of its own under part, tied to net, inside an n-well ring on vdd over nBuLay.
    Returns the ring's outer box and the two ties (y, x1, x2)."""
    x1, x2 = part["x"] - 1.2, part["right"] + 1.2
    y1, y2 = part["y"] - 2.5, part["y"] + part["h"] + 1.2
    inner = tap_rail(d, x1 + 1.0, x2 - 1.0, part["y"], 0.7, net)
    ring = 1.05
    outer = (x1 - ring, y1 - ring, x2 + ring, y2 + ring)
    for box in ((outer[0], outer[1], outer[2], y1), (outer[0], y2, outer[2], outer[3]),
                (outer[0], y1, x1, y2), (x2, y1, outer[2], y2)):
        d.rect("NWell", *box)
    d.rect("nBuLay", outer[0] + 0.4, outer[1] + 0.4, outer[2] - 0.4, outer[3] - 0.4)
    # n+ tie along the top of the ring
    tie = tap_rail(d, outer[0] + 0.3, outer[2] - 0.3, y2 + 1.51, 0.67, "vdd", implant=False)
    return {"outer": outer, "inner": inner, "tie": tie}


def place_row(d, x, y, items, gap=1.0, reach=0.0):
    """items: (name, fingers), ("dummy", length, finger_width) or ("space", um).
    Returns {name: [parts]} and the right edge."""
    parts = {}
    for item in items:
        if item[0] == "space":
            x += item[1]
            continue
        if item[0] == "dummy":
            _, length, fw = item
            part = mos(d, x, y, 1, fw, length, "vss", "vss", "vss", rail="vss")
        else:
            name, fingers = item
            width, length, total = MOS[name]
            drain, gate, source = NETS[name]
            rail = source if name in ISOLATED else "vss"
            part = mos(d, x, y, fingers, width / total, length, drain, gate, source, rail=rail, reach=reach)
            if name in ISOLATED:
                part["well"] = isolate(d, part, source)
        parts.setdefault(item[0], []).append(part)
        x = part["right"] + gap
    return parts, x - gap


def main():
    d = Drawing()
    used = {}

    def row(x, y, items, gap=1.0, reach=0.0):
        for item in items:
            if item[0] in MOS:
                used[item[0]] = used.get(item[0], 0) + item[1]
        return place_row(d, x, y, items, gap, reach)

    # TAIL ROW
    y_tail = 2.0
    tail, tail_right = row(0.0, y_tail, [
        ("dummy", 1, 3.5), ("Mt1", 12), ("Mt2", 12), ("Mtref", 1), ("Mt2", 12), ("Mt1", 12), ("dummy", 1, 3.5)])
    shift, shift_right = row(tail_right + 2.0, y_tail, [("Mtshift", 24)])

    # TRACKS
    # Bias, supply, tail and output nets run in the channel below the signal row; the stage outputs
    # run above it, with wide gaps. A first-stage output lies beside the second-stage output of its
    # own side only, since coupling to the other side is multiplied by the stage 2 gain.
    tracks = {}

    def channel(y, nets):
        for net in nets:
            width = WIDE.get(net, 0.4) if tracks.get(net) is None else 0.8
            clear = 1.2 if net in SIGNAL else 0.5
            y += clear if net in SIGNAL else 0.0
            tracks.setdefault(net, []).append((y + width / 2, width))
            y += width + clear
        return y

    y = channel(y_tail + 9.5, ["vss", "tail_gate", "itail", "tail_first", "tail_second", "ifol", "inp", "inn",
                               "outp", "outn", "vdd"])
    y_signal = y + 2.5

    # SIGNAL ROW
    signal, signal_right = row(0.0, y_signal, [
        ("dummy", 0.8, 8), ("Msp", 28), ("space", 3.0), ("Mfp", 20), ("space", 3.0), ("dummy", 0.13, 5),
        ("M1p", 12), ("M1n", 12), ("M1n", 12), ("M1p", 12), ("dummy", 0.13, 5),
        ("Mfref", 1), ("Mtbias", 3), ("dummy", 0.2, 4),
        ("M2p", 4), ("M2n", 4), ("M2n", 4), ("M2p", 4), ("dummy", 0.2, 4), ("space", 3.0),
        ("Mfn", 20), ("space", 3.0), ("Msn", 28), ("dummy", 0.8, 8)], gap=2.8, reach=1.2)
    signal_top = y_signal + max(part["h"] for parts in signal.values() for part in parts) + 0.6
    wells = [part["well"] for name in sorted(ISOLATED) for part in signal[name]]

    def centre(names):
        pieces = [part for name in names for part in signal[name]]
        return (min(part["x"] for part in pieces) + max(part["right"] for part in pieces)) / 2

    stage1, stage2 = centre(["M1p", "M1n"]), centre(["M2p", "M2n"])
    upper = max([signal_top] + [well["outer"][3] for well in wells]) + 1.5
    y = channel(upper, ["second_n", "first_n", "first_p", "second_p", "idump", "vdd", "vss"])

    # DUMP ROW
    # Each stage's dump pair sits over its own gain pair, as A B B A of 6 and 5 units, whose
    # centroids differ by a tenth of a unit; the reference goes to the end.
    y_dump = y + 2.0
    group = 2 * MOS["Md1p"][2] * (MOS["Md1p"][1] + 0.38) + 4 * 0.3 + 3 * 1.0
    dummy = MOS["Md1p"][1] + 0.68 + 1.0
    dump, dump_right = row(max(0.0, stage1 - group / 2 - dummy), y_dump, [
        ("dummy", 2, 2), ("Md1p", 6), ("Md1n", 5), ("Md1n", 6), ("Md1p", 5),
        ("Md2p", 6), ("Md2n", 5), ("Md2n", 6), ("Md2p", 5), ("Mdref", 1), ("dummy", 2, 2)])
    dump_left = dump["dummy"][0]["x"]
    y_res = y_dump + 5.5

    for name, (width, length, fingers) in MOS.items():
        if used.get(name) != fingers:
            raise RuntimeError(f"{name} is drawn with {used.get(name)} fingers, not {fingers}")

    rails = [tap_rail(d, dump_left - 0.5, dump_right + 0.5, y_dump), tap_rail(d, -0.5, shift_right + 0.5, y_tail)]
    # the signal row's tie stops short of the isolated wells
    cuts = sorted((well["outer"][0] - 1.0, well["outer"][2] + 1.0) for well in wells)
    start = -0.5
    for left, right_cut in cuts + [(signal_right + 0.5, None)]:
        rails.append(tap_rail(d, start, left, y_signal, 1.5))
        start = right_cut

    # gate straps joined along a row
    def join_gates(parts, names, net):
        pieces = [part for name in names for part in parts[name]]
        x1 = min(part["strap"][0] for part in pieces)
        x2 = max(part["strap"][1] for part in pieces)
        y = pieces[0]["gate_y"]
        d.rect("M1", x1, y - 0.15, x2, y + 0.15, net)
        return x1, x2, y

    gates_dump = join_gates(dump, ["Md1p", "Md1n", "Md2p", "Md2n", "Mdref"], "idump")
    gates_tail = join_gates(tail, ["Mt1", "Mt2", "Mtref"], "tail_gate")

    # TERMINALS
    def drain(part, net):
        b1, b2 = part["bands"][net]
        d.terminal(net, (b1 + b2) / 2, *part["spans"][net], "M2", b2 - b1)

    def gate(part, net):
        d.terminal(net, part["gate_y"], *part["strap"], "M1", 0.3)

    def twins(pieces, nets):
        """Neighbouring parts of one device (the inner two of A B B A) joined into one, so that they
        share their drops."""
        groups = []
        for part in sorted(pieces, key=lambda one: one["x"]):
            if groups and part["x"] - groups[-1]["right"] < 4.0:
                last = groups[-1]
                for net in nets:
                    if net in part["spans"] and net in last["bands"] and last["rail"] != net:
                        b1, b2 = part["bands"][net]
                        d.rect("M2", last["spans"][net][1] - 0.1, b1, part["spans"][net][0] + 0.1, b2, net)
                        last["spans"][net] = (last["spans"][net][0], part["spans"][net][1])
                d.rect("M1", last["strap"][1] - 0.1, last["gate_y"] - 0.15, part["strap"][0] + 0.1, last["gate_y"] + 0.15,
                       nets[1])
                last["strap"] = (last["strap"][0], part["strap"][1])
                last["right"] = part["right"]
            else:
                groups.append(dict(part, spans=dict(part["spans"])))
        return groups

    for name in ["Md1p", "Md1n", "Md2p", "Md2n", "Mdref"]:
        for part in twins(dump[name], NETS[name]):
            drain(part, NETS[name][0])
    d.terminal("idump", gates_dump[2], gates_dump[0], gates_dump[1], "M1", 0.3, prefer=dump["Mdref"][0]["x"])
    for name in ["Mt1", "Mt2", "Mtref"]:
        for part in tail[name]:
            drain(part, NETS[name][0])
    d.terminal("tail_gate", gates_tail[2], gates_tail[0], gates_tail[1], "M1", 0.3, prefer=tail["Mtref"][0]["x"])
    part = shift["Mtshift"][0]
    drain(part, "vdd")
    drain(part, "tail_gate")
    gate(part, "itail")

    for name, pieces in signal.items():
        if name == "dummy":
            continue
        drain_net, gate_net, source_net = NETS[name]
        for part in (pieces if name in ISOLATED else twins(pieces, NETS[name])):
            drain(part, drain_net)
            if name in ISOLATED:
                for net, (y, x1, x2) in ((source_net, part["well"]["inner"]), ("vdd", part["well"]["tie"])):
                    d.terminal(net, y, x1, x2, "M1", 0.6)
            elif source_net != "vss":
                drain(part, source_net)
            gate(part, gate_net)

    # vss rails joined at both ends and through the middle
    for y, x1, x2 in rails:
        pieces = max(1, round((x2 - x1) / 40))
        size = (x2 - x1) / pieces
        for n in range(pieces):
            d.terminal("vss", y, x1 + n * size, x1 + (n + 1) * size, "M1", 0.6)

    # RESISTORS
    # Each stage's two loads interleave as A B B A A B B A, four straight pieces each, strips running in x.
    pitch = 1.2

    def load_pair(x0, y_res, a, b, end):
        """Strips from x0 to the right; both ends of each load on the heads at side end (0 left, 1 right)."""
        width, length = RES[a]
        piece = length / SEGMENTS
        order = [a, b, b, a, a, b, b, a]
        heads = []
        for k, name in enumerate(order):
            yk = y_res + k * pitch
            d.pcell("rsil", x0, yk, 3, w=f"{width:g}u", l=f"{piece:g}u", ps="0.18u", NumberOfSegments=1)
            heads.append(((x0 - 0.33, yk - 0.48, x0 - 0.07, yk - 0.02), (x0 + piece + 0.07, yk - 0.48, x0 + piece + 0.33, yk - 0.02)))
        outward = -1 if end == 0 else 1

        def stub(box, net, terminal=True, low=None):
            """Metal2 from a head outwards, where the drop to the channel finds its place."""
            bottom = low[1] if low else box[1]
            edge = box[0] if end == 0 else box[2]
            d.rect("M2", box[0] - 0.07, bottom, box[2] + 0.07, box[3], net)
            d.rect("M2", edge, bottom, edge + outward * 9.5, box[3], net)
            if terminal:
                lo, hi = sorted((edge + outward * 0.6, edge + outward * 9.5))
                d.terminal(net, (bottom + box[3]) / 2, lo, hi, "M2", box[3] - bottom, prefer=edge + outward * 4.5,
                           width=0.6 if net == "vdd" else None)

        strips = {name: [k for k, other in enumerate(order) if other == name] for name in (a, b)}
        for name, ks in strips.items():
            top_net, end_net = RES_NETS[name]
            names = {0: top_net, SEGMENTS: end_net}
            for n, k in enumerate(ks):
                near, far = names.get(n, f"{name}_{n}"), names.get(n + 1, f"{name}_{n + 1}")
                pair = (near, far) if n % 2 == 0 else (far, near)  # (at side end, at the other side)
                for net, box in zip(pair, (heads[k][end], heads[k][1 - end])):
                    d.shapes["M1"].append((net, db.Box(*(units(v) for v in box))))

            # joints: neighbours on Metal1, others over the strips between on Metal2
            for n in range(SEGMENTS - 1):
                k1, k2 = ks[n], ks[n + 1]
                side = 1 - end if n % 2 == 0 else end
                net = f"{name}_{n + 1}"
                b1, b2 = heads[k1][side], heads[k2][side]
                if k2 == k1 + 1:
                    d.rect("M1", b1[0], b1[1], b1[2], b2[3], net)
                else:
                    for box in (b1, b2):
                        d.rect("M1", box[0], box[1], box[2], box[3], net)
                        d.cuts("V1", box[0], box[1], box[2], box[3])
                    d.rect("M2", b1[0] - 0.07, b1[1], b1[2] + 0.07, b2[3], net)

            # ends
            for n in (0, SEGMENTS - 1):
                box = heads[ks[n]][end]
                d.cuts("V1", box[0], box[1], box[2], box[3])
            stub(heads[ks[-1]][end], end_net)
        # both supply ends sit on the two lowest strips
        stub(heads[1][end], "vdd", low=heads[0][end])

        # dummy strips outside both edges, their heads on vss
        for k in (-1, len(order)):
            yk = y_res + k * pitch
            d.pcell("rsil", x0, yk, 3, w=f"{width:g}u", l=f"{piece:g}u", ps="0.18u", NumberOfSegments=1)
            for box, direction in (((x0 - 0.33, yk - 0.48, x0 - 0.07, yk - 0.02), -1),
                                   ((x0 + piece + 0.07, yk - 0.48, x0 + piece + 0.33, yk - 0.02), 1)):
                edge = box[0] if direction < 0 else box[2]
                d.shapes["M1"].append(("vss", db.Box(*(units(v) for v in box))))
                d.rect("M1", edge, box[1], edge + direction * 3.5, box[3], "vss")
                lo, hi = sorted((edge + direction * 0.6, edge + direction * 3.5))
                d.terminal("vss", (box[1] + box[3]) / 2, lo, hi, "M1", box[3] - box[1], width=0.4)

    # LOADS
    # Stage 1's strips run left from their ends, stage 2's right, so both ends sit near their pairs.
    load_pair(stage1 - 2.0 - RES["R1p"][1] / SEGMENTS, y_res, "R1p", "R1n", 1)
    load_pair(stage2 + 2.0, y_res, "R2p", "R2n", 0)

    # CAPACITORS
    # Metal5 plate below, TopMetal1 above; the top plate leaves through TopMetal1 and comes down beside.
    def cmim(name, x0, y0):
        width, length = CAP[name]
        top_net, bottom_net = CAP_NETS[name]
        middle = y0 + length / 2
        d.pcell("cmim", x0, y0, w=f"{width:g}u", l=f"{length:g}u")
        d.shapes["M5"].append((bottom_net, db.Box(units(x0 - 0.6), units(y0 - 0.6), units(x0 + width + 0.6), units(y0 + length + 0.6))))
        d.shapes["TM1"].append((top_net, db.Box(units(x0 + 0.52), units(y0 + 0.52), units(x0 + width - 0.52), units(y0 + length - 0.52))))
        # bottom plate: Metal5 tongue to the left, down to Metal4
        d.rect("M5", x0 - 3.0, middle - 0.85, x0 - 0.5, middle + 0.85, bottom_net)
        d.stack(bottom_net, x0 - 2.2, middle, "M4", "M5", 1.2, 1.2)
        d.rect("M4", x0 - 6.2, middle - 0.6, x0 - 1.6, middle + 0.6, bottom_net)
        d.terminal(bottom_net, middle, x0 - 6.2, x0 - 1.6, "M4", 1.2, prefer=x0 - 2.2)
        # top plate: TopMetal1 to the right, past the Metal5 plate
        d.rect("TM1", x0 + width / 2, middle - 0.82, x0 + width + 4.2, middle + 0.82, top_net)
        d.rect("M5", x0 + width + 1.7, middle - 0.82, x0 + width + 4.2, middle + 0.82, top_net)
        d.cuts("TV1", x0 + width + 1.7, middle - 0.82, x0 + width + 4.2, middle + 0.82)
        d.stack(top_net, x0 + width + 2.95, middle, "M4", "M5", 1.2, 1.2)
        d.rect("M4", x0 + width + 2.3, middle - 0.6, x0 + width + 6.9, middle + 0.6, top_net)
        d.terminal(top_net, middle, x0 + width + 2.3, x0 + width + 6.9, "M4", 1.2, prefer=x0 + width + 2.95)

    cap_x, cap_y = (stage1 + stage2) / 2 - 1.4, y_res - 0.5
    cmim("Cnp", cap_x, cap_y)
    cmim("Cnn", cap_x, cap_y + CAP["Cnp"][1] + 2.05)  # 2.05 um between the plates
    # the tail pin's capacitor lies over the tail mirror, beside its reference
    reference = tail["Mtref"][0]
    cmim("Ctail", reference["x"] - CAP["Ctail"][0] / 2, y_tail + 0.2)

    # the supplies' two tracks meet beyond the ends of every row
    edge = max(signal_right, dump_right, shift_right) + 2.0
    d.terminal("vdd", tracks["vdd"][1][0], edge, edge + 3.0, "M4", 0.8, width=0.8, to=tracks["vdd"][0][0])
    d.terminal("vss", tracks["vss"][1][0], -5.5, -2.5, "M4", 0.8, width=0.8, to=tracks["vss"][0][0])
    d.route(tracks)

    # LABELS
    for net in PORTS + PROBED:
        pieces = [box for other, box in d.shapes["M4"] if other == net]
        box = max(pieces, key=lambda one: one.width())
        d.label("M4", box.center().x / 1000, box.center().y / 1000, net)

    d.check()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    d.layout.write(OUT)


main()
