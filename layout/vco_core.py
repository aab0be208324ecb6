#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# vco_core.py -- drawn core, both transconductors and both rings
# -----------------------------------------------------------------------------

import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "m1":      (68, 20),
    "via":     (68, 44),
    "m2":      (69, 20),
    "via2":    (69, 44),
    "m3":      (70, 20),
    "via3":    (70, 44),
    "m4":      (71, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "npc":     (95, 20),
    "rpm":     (86, 20),
}

LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PINS = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

# -----------------------------------------------------------------------------
# Rules, um
# -----------------------------------------------------------------------------

CUT = 0.17            # licon and mcon
CUT_PITCH = 0.34      # licon along a column
MCON_PITCH = 0.36
COLUMN = 0.29         # contacted source or drain column
HEAD_GAP = 0.235      # diffusion edge to gate contact
END_CAP = 0.13        # poly past diffusion
IMPLANT = 0.125       # nsdm, psdm past diffusion or tap
LVT = 0.18            # lvtn past gate
M1_W = 0.23
VIA1_PAD = 0.32
VIA2_PAD = 0.38
UPPER_PAD = 0.5
M2_W = 0.32
TAP_W = 0.14          # tap wiring, minimum m1 and m2
M3_W = 0.38
RES_W = 0.69
RES_HEAD = 2.0        # contact slot of the 0.69 um high-resistance poly


def snap(value):
    return int(round(value / 0.005)) * 5


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------

class Sheet:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*spec) for key, spec in LABELS.items()}
        self.pin_index = {key: self.layout.layer(*spec) for key, spec in PINS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        x, y = snap(x) / 1000, snap(y) / 1000
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # wires run from point to point, Manhattan, with square ends
    def wire(self, layer, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError("wire segment not Manhattan: %s" % ((xa, ya, xb, yb),))
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)

    def port(self, name, layer, x, y, width=0.3, height=0.3):
        self.centred(layer, x, y, width, height)
        self.cell.shapes(self.pin_index[layer]).insert(
            db.Box(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2)))
        self.cell.shapes(self.label_index[layer]).insert(db.Text(name, db.Trans(snap(x), snap(y))))

    # ---- cuts and stacks

    def via1(self, x, y):
        self.centred("via", x, y, 0.15)
        self.centred("m1", x, y, VIA1_PAD)
        self.centred("m2", x, y, VIA1_PAD)

    # metal 3 and 4 pads meet the 0.24 um2 minimum area on their own
    def via2(self, x, y):
        self.centred("via2", x, y, 0.20)
        self.centred("m2", x, y, VIA2_PAD)
        self.centred("m3", x, y, UPPER_PAD)

    def via3(self, x, y):
        self.centred("via3", x, y, 0.20)
        self.centred("m3", x, y, UPPER_PAD)
        self.centred("m4", x, y, UPPER_PAD)

    def stack(self, x, y, low, high):
        order = ["m1", "m2", "m3", "m4"]
        steps = {"m1": self.via1, "m2": self.via2, "m3": self.via3}
        for layer in order[order.index(low):order.index(high)]:
            steps[layer](x, y)

    # ---- contacts along a column of diffusion or tap

    def column_contacts(self, x, y1, y2, metal=True, end=0.06):
        """licon, li, mcon and m1 on a vertical contact column from y1 to y2."""
        span = y2 - y1 - 2 * end
        count = max(1, int((span - CUT) / CUT_PITCH + 1e-6) + 1)
        first = snap((y1 + y2) / 2 - (count - 1) * CUT_PITCH / 2) / 1000
        for index in range(count):
            self.centred("licon", x, first + index * CUT_PITCH, CUT)
        low, high = first - CUT / 2 - 0.08, first + (count - 1) * CUT_PITCH + CUT / 2 + 0.08
        self.box("li", x - CUT / 2, low, x + CUT / 2, high)
        if not metal:
            return
        # mcons stay 0.03 inside the diffusion, so a gate pad fits 0.175 off the m1
        inside = max(min(y2 - 0.03, high) - max(y1 + 0.03, low), CUT)
        mcons = max(1, int((inside - CUT) / MCON_PITCH + 1e-6) + 1)
        start = snap((y1 + y2) / 2 - (mcons - 1) * MCON_PITCH / 2) / 1000
        for index in range(mcons):
            self.centred("mcon", x, start + index * MCON_PITCH, CUT)
        self.box("m1", x - M1_W / 2, start - CUT / 2 - 0.06, x + M1_W / 2,
                 start + (mcons - 1) * MCON_PITCH + CUT / 2 + 0.06)

    def row_contacts(self, x1, x2, y, metal=True, end=0.12):
        """licon, li, mcon and m1 along a horizontal strip of tap."""
        span = x2 - x1 - 2 * end
        count = max(1, int((span - CUT) / CUT_PITCH + 1e-6) + 1)
        first = snap((x1 + x2) / 2 - (count - 1) * CUT_PITCH / 2) / 1000
        for index in range(count):
            self.centred("licon", first + index * CUT_PITCH, y, CUT)
        low, high = first - CUT / 2 - 0.08, first + (count - 1) * CUT_PITCH + CUT / 2 + 0.08
        self.box("li", low, y - CUT / 2, high, y + CUT / 2)
        if not metal:
            return
        mcons = max(1, int((high - low - CUT) / MCON_PITCH + 1e-6) + 1)
        start = snap((low + high) / 2 - (mcons - 1) * MCON_PITCH / 2) / 1000
        for index in range(mcons):
            self.centred("mcon", start + index * MCON_PITCH, y, CUT)
        self.box("m1", start - CUT / 2 - 0.06, y - M1_W / 2,
                 start + (mcons - 1) * MCON_PITCH + CUT / 2 + 0.06, y + M1_W / 2)

    # ---- devices

    def fet(self, kind, x, y, w, l, gates, heads="t", bar=False, bare=()):
        """A row of gates on one diffusion, columns and gates left to right.

        Returns the x of every source or drain column and, per gate with a
        head (t or b, n for none), the centre of its contact head. Columns
        listed in bare get li only."""
        count = len(gates)
        pitch = COLUMN + l
        width = (count + 1) * COLUMN + count * l
        if len(heads) == 1:
            heads = heads * count
        self.box("diff", x, y, x + width, y + w)
        implant = "psdm" if kind.startswith("p") else "nsdm"
        self.box(implant, x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)
        if kind.endswith("lvt"):
            self.box("lvtn", x + COLUMN - LVT, y - LVT, x + width - COLUMN + LVT, y + w + LVT)
        columns = [x + COLUMN / 2 + index * pitch for index in range(count + 1)]
        for index, column in enumerate(columns):
            self.column_contacts(column, y, y + w, metal=index not in bare)
        head_width = max(l, 0.33)
        centres = []
        for index, side in enumerate(heads):
            left = x + COLUMN + index * pitch
            centre = left + l / 2
            if side == "n":
                self.box("poly", left, y - END_CAP, left + l, y + w + END_CAP)
                continue
            if side == "t":
                self.box("poly", left, y - END_CAP, left + l, y + w + HEAD_GAP)
                head_y = y + w + HEAD_GAP + CUT / 2
            else:
                self.box("poly", left, y + w + END_CAP, left + l, y - HEAD_GAP)
                head_y = y - HEAD_GAP - CUT / 2
            self.centred("poly", centre, head_y, head_width, CUT + 0.16)
            centres.append((centre, head_y))
        # one head bar for gates of one net, or a head per gate
        groups = []
        if bar:
            groups.append((centres[0][0] - head_width / 2, centres[-1][0] + head_width / 2, centres[0][1]))
        else:
            for centre, head_y in centres:
                groups.append((centre - head_width / 2, centre + head_width / 2, head_y))
        spans = {}
        for left, right, head_y in groups:
            self.box("poly", left, head_y - CUT / 2 - 0.08, right, head_y + CUT / 2 + 0.08)
            span = right - left - 0.16
            cuts = max(1, int((span - CUT) / CUT_PITCH + 1e-6) + 1)
            first = (left + right) / 2 - (cuts - 1) * CUT_PITCH / 2
            for index in range(cuts):
                self.centred("licon", first + index * CUT_PITCH, head_y, CUT)
            low, high = first - CUT / 2, first + (cuts - 1) * CUT_PITCH + CUT / 2
            self.box("li", low - 0.08, head_y - CUT / 2, high + 0.08, head_y + CUT / 2)
            old = spans.get(head_y, (low, high))
            spans[head_y] = (min(old[0], low), max(old[1], high))
        # npc merged along each side, so no two openings sit closer than its spacing
        for head_y, (low, high) in spans.items():
            self.box("npc", low - 0.1, head_y - CUT / 2 - 0.1, high + 0.1, head_y + CUT / 2 + 0.1)
        return columns, centres

    def riser(self, x, y_from, y_to):
        """m1 from a contact up or down to a bus, and the via onto it."""
        self.wire("m1", [(x, y_from), (x, y_to)], M1_W)
        self.via1(x, y_to)

    def drop(self, x, y):
        """mcon and m1 pad on an li column."""
        self.centred("mcon", x, y, CUT)
        self.centred("m1", x, y, 0.23, 0.29)

    def gate_pad(self, x, y):
        """mcon and m1 pad on a gate head."""
        self.centred("mcon", x, y, CUT)
        self.centred("m1", x, y, 0.29, 0.23)

    def resistor(self, x, y, length):
        """0.69 um high-resistance poly, body from y to y + length at centre x.

        Returns the centres of its two m1 terminals, bottom first."""
        top = y + length
        half = RES_W / 2
        self.box("poly", x - half, y - RES_HEAD - 0.08, x + half, top + RES_HEAD + 0.08)
        self.box("polyres", x - half, y, x + half, top)
        self.box("psdm", x - 0.455, y - RES_HEAD - 0.19, x + 0.455, top + RES_HEAD + 0.19)
        self.box("npc", x - 0.44, y - RES_HEAD - 0.175, x + 0.44, top + RES_HEAD + 0.175)
        self.box("rpm", x - 0.635, y - RES_HEAD - 0.28, x + 0.635, top + RES_HEAD + 0.28)
        terminals = []
        for start, sign in ((y, -1), (top, 1)):
            near, far = start, start + sign * RES_HEAD
            self.box("licon", x - 0.095, near, x + 0.095, far)
            self.box("li", x - half, near - sign * 0.08, x + half, far + sign * 0.08)
            low, high = sorted((near, far))
            for index in range(6):
                yc = low + 0.095 + index * 0.36
                self.centred("mcon", x - 0.18, yc, CUT)
                self.centred("mcon", x + 0.18, yc, CUT)
            self.box("m1", x - 0.295, low - 0.055, x + 0.295, high + 0.05)
            terminals.append((x, (low + high) / 2))
        return terminals

    def tap(self, kind, x1, y1, x2, y2, metal=True):
        """A tap strip with its contacts; kind is ptap (substrate) or ntap (well)."""
        self.box("tap", x1, y1, x2, y2)
        implant = "psdm" if kind == "ptap" else "nsdm"
        self.box(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
        if x2 - x1 >= y2 - y1:
            self.row_contacts(x1, x2, (y1 + y2) / 2, metal)
        else:
            self.column_contacts((x1 + x2) / 2, y1, y2, metal, end=0.12)

    def guard(self, kind, x1, y1, x2, y2, width=0.29):
        """A closed tap ring, outer edge x1..x2, y1..y2, joined in m1."""
        self.tap(kind, x1, y1, x2, y1 + width)
        self.tap(kind, x1, y2 - width, x2, y2)
        self.tap(kind, x1, y1 + width + 0.3, x1 + width, y2 - width - 0.3)
        self.tap(kind, x2 - width, y1 + width + 0.3, x2, y2 - width - 0.3)
        self.box("tap", x1, y1, x1 + width, y2)
        self.box("tap", x2 - width, y1, x2, y2)
        implant = "psdm" if kind == "ptap" else "nsdm"
        for (a, b, c, d) in ((x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.box(implant, a - IMPLANT, b - IMPLANT, c + IMPLANT, d + IMPLANT)
        for (a, b, c, d) in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
            self.box("li", a + 0.06, b + 0.06, c - 0.06, d - 0.06)
            self.box("m1", a + 0.03, b + 0.03, c - 0.03, d - 0.03)

    def place(self, other, x, y, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, snap(x), snap(y))
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), trans))


# -----------------------------------------------------------------------------
# Floorplan, um; the centre line is x = 0, side A at -x and side B at +x
# -----------------------------------------------------------------------------

RING_X    = 14.9
RING_Y    = 119.7
TRUNK     = {"vctl_n": 36.0, "vctl_p": 36.8, "sn0": 37.6, "sn1": 38.4, "xd": 39.2}
SUPPLY_X  = RING_X + 2.0


def side_x(side, x):
    return -x if side == "A" else x


# -----------------------------------------------------------------------------
# Ring, drawn once and placed twice
# -----------------------------------------------------------------------------

STAGE_PITCH  = 2.4
STAGE_START  = 2.4                     # the NAND's enable NMOS sits inside it
RING_RIGHT   = 21.05                   # room for tap 3 to stretch past the last stage
STAGE_ORDER  = [0, 6, 1, 5, 2, 4, 3]   # folded, so no tap spans more than two stages
EN_X         = 1.265

# devices of a stage, w and l in um
MPS = (1.9, 1.2)                       # starving PMOS
MNS = (4.5, 1.3)                       # starving NMOS
MP = (3.0, 0.15)                       # switch PMOS
MN = (1.5, 0.6)                        # switch NMOS
RSN = 14.5

# The switch PMOS source shares the starving PMOS drain's column, and both
# switches share one gate; the output riser stands on the switch NMOS drain,
# and the input contact one riser-and-via spacing to its right.
GATE_X       = 2 * COLUMN + MPS[1] + MP[1] / 2
OUT_X        = GATE_X + MN[1] / 2 + COLUMN / 2
IN_X         = OUT_X + 0.375

# Tap wires share three tracks. Every wire is stretched to the length of the
# longest span, so each tap carries the same wiring.
TAP_TRACK    = {0: 0, 4: 0, 1: 1, 3: 1, 6: 1, 2: 2, 5: 2}
TAP_LENGTH   = 2 * STAGE_PITCH + IN_X - OUT_X
TRACK_PITCH  = 0.6
TRACK_GAP    = 0.4                     # wire end to the next via on its track
TRACK_LEFT   = 0.8
TRACK_RIGHT  = RING_RIGHT - 0.74

# rows of the ring, um from its bottom guard
RSN_Y      = 3.3
PTAP_Y     = RSN_Y + RSN + 3.1
VCTL_N_Y   = PTAP_Y + 1.28
MNS_Y      = PTAP_Y + 1.6
MN_Y       = MNS_Y + MNS[0] + 0.7
TRACK_Y    = MN_Y + MN[0] + 0.32
MP_Y       = TRACK_Y + 2 * TRACK_PITCH + 0.32
WELL_Y     = MP_Y - 0.6
MPS_Y      = MP_Y + MP[0] + 0.7
VCTL_P_Y   = MPS_Y + MPS[0] + 0.32
RAIL_Y     = MPS_Y + MPS[0] + 1.0
RING_TOP   = RAIL_Y + 1.29
TRUNK_N_X  = TRUNK["vctl_n"] - RING_X
TRUNK_P_X  = TRUNK["vctl_p"] - RING_X


def stage_x(position):
    start = STAGE_START + position * STAGE_PITCH
    gate = start + GATE_X
    return {
        "start": start,
        "a":     start + COLUMN / 2,                   # starving sources
        "bn":    start + 1.5 * COLUMN + MNS[1],        # starving NMOS drain
        "gate":  gate,                                 # switch gates, one poly strip
        "sp":    gate - MP[1] / 2 - COLUMN / 2,        # switch PMOS source, starving PMOS drain
        "sn":    gate - MN[1] / 2 - COLUMN / 2,        # switch NMOS source
        "dp":    gate + MP[1] / 2 + COLUMN / 2,        # switch PMOS drain
        "in":    start + IN_X,                         # input contact
        "out":   start + OUT_X,                        # switch NMOS drain, output riser
    }


def track_y(tap):
    return TRACK_Y + TAP_TRACK[tap] * TRACK_PITCH


def tap_wires():
    """Ends of every tap wire, each stretched to TAP_LENGTH on its own track."""
    position = {stage: index for index, stage in enumerate(STAGE_ORDER)}
    spans = {}
    for tap in range(7):
        ends = (stage_x(position[tap])["out"], stage_x(position[(tap + 1) % 7])["in"])
        spans[tap] = [min(ends), max(ends)]
    for track in set(TAP_TRACK.values()):
        taps = sorted((tap for tap in spans if TAP_TRACK[tap] == track), key=lambda tap: spans[tap][0])
        for index, tap in enumerate(taps):
            left, right = spans[tap]
            later = spans[taps[index + 1]][0] - TRACK_GAP if index + 1 < len(taps) else TRACK_RIGHT
            earlier = spans[taps[index - 1]][1] + TRACK_GAP if index > 0 else TRACK_LEFT
            right = max(right, min(later, left + TAP_LENGTH))
            left = min(left, max(earlier, right - TAP_LENGTH))
            if right - left < TAP_LENGTH - 1e-6:
                raise ValueError("no room to stretch tap %d on track %d" % (tap, track))
            spans[tap] = [left, right]
    return spans


def draw_ring(layout):
    ring = Sheet(layout, "vco_core_ring")
    position = {stage: index for index, stage in enumerate(STAGE_ORDER)}

    # stages
    for stage in range(7):
        x = stage_x(position[stage])
        start = x["start"]

        # starving PMOS, switch PMOS
        _, heads = ring.fet("pfet_lvt", start, MPS_Y, *MPS, ["vctl_p"], heads="t")
        ring.gate_pad(*heads[0])
        ring.via1(*heads[0])
        ring.wire("m1", [(x["a"], MPS_Y + MPS[0] / 2), (x["a"], RAIL_Y + 0.145)], M1_W)
        ring.fet("pfet", x["sp"] - COLUMN / 2, MP_Y, *MP, ["in"], heads="n", bare=(0, 1))
        ring.drop(x["sp"], MP_Y + MP[0] - 0.23)
        ring.wire("m1", [(x["sp"], MP_Y + MP[0] - 0.23), (x["sp"], MPS_Y + 0.2)], M1_W)

        # switch NMOS, starving NMOS, degeneration
        ring.fet("nfet", x["sn"] - COLUMN / 2, MN_Y, *MN, ["in"], heads="n", bare=(0, 1))
        ring.drop(x["sn"], MN_Y + 0.16)
        _, heads = ring.fet("nfet_lvt", start, MNS_Y, *MNS, ["vctl_n"], heads="b")
        ring.gate_pad(*heads[0])
        ring.via1(*heads[0])
        if stage != 0:
            ring.wire("m1", [(x["bn"], MNS_Y + MNS[0] - 0.2), (x["bn"], MN_Y + 0.16)], M1_W)
            ring.wire("m1", [(x["bn"], MN_Y + 0.16), (x["sn"], MN_Y + 0.16)], 0.29)
        bottom, top = ring.resistor(x["a"], RSN_Y, RSN)
        ring.wire("m1", [(x["a"], MNS_Y + MNS[0] / 2), top], M1_W)
        ring.wire("m1", [bottom, (x["a"], 0.145)], M1_W)

        # One poly strip is the gate of both switches, contacted where the
        # input tap's track crosses it, so the input needs no riser. It
        # narrows to the PMOS length just before the PMOS diffusion.
        y_in = track_y((stage - 1) % 7)
        ring.box("poly", x["gate"] - MN[1] / 2, MN_Y + MN[0], x["gate"] + MN[1] / 2, MP_Y - 0.155)
        ring.box("poly", x["gate"] - MP[1] / 2, MP_Y - 0.2, x["gate"] + MP[1] / 2, MP_Y)
        ring.centred("licon", x["gate"], y_in, CUT)
        ring.centred("npc", x["gate"], y_in, CUT + 0.2)
        ring.box("li", x["gate"] - CUT / 2 - 0.08, y_in - CUT / 2, x["in"] + CUT / 2, y_in + CUT / 2)
        ring.centred("mcon", x["in"], y_in, CUT)
        ring.via1(x["in"], y_in)

        # output riser on the NMOS drain, on its own track, with a jog to the PMOS drain
        ring.drop(x["out"], MN_Y + MN[0] - 0.16)
        ring.drop(x["dp"], MP_Y + 0.23)
        ring.wire("m1", [(x["out"], MN_Y + MN[0] - 0.16), (x["out"], MP_Y + 0.23)], TAP_W)
        ring.wire("m1", [(x["out"], MP_Y + 0.23), (x["dp"], MP_Y + 0.23)], 0.29)
        ring.via1(x["out"], track_y(stage))

    # implants of the starving rows, one piece each, since neighbouring
    # stages sit closer than their spacing
    last = stage_x(6)["start"]
    ring.box("nsdm", STAGE_START - IMPLANT, MNS_Y - IMPLANT, last + MNS[1] + 2 * COLUMN + IMPLANT,
             MNS_Y + MNS[0] + IMPLANT)
    ring.box("psdm", STAGE_START - IMPLANT, MPS_Y - IMPLANT, last + MPS[1] + 2 * COLUMN + IMPLANT,
             MPS_Y + MPS[0] + IMPLANT)

    # tap wires
    for tap, (left, right) in tap_wires().items():
        ring.wire("m2", [(left, track_y(tap)), (right, track_y(tap))], TAP_W)

    # NAND enable PMOS, right of stage 0's switch PMOS and sharing its drain in li
    x = stage_x(0)
    left = x["dp"] + COLUMN / 2 + 0.27
    en_y = MP_Y + 2.3
    (out, top), heads = ring.fet("pfet", left, en_y, 0.42, 0.15, ["en"], heads="b", bare=(0,))
    # psdm bridged to both neighbouring switch PMOS, which sit closer than its spacing
    ring.box("psdm", x["dp"], en_y - IMPLANT, stage_x(1)["sp"], en_y + 0.42 + IMPLANT)
    ring.box("li", x["dp"] - CUT / 2, en_y + 0.21 - CUT / 2, out + CUT / 2, en_y + 0.21 + CUT / 2)
    ring.wire("m1", [(top, en_y + 0.21), (top, MP_Y + MP[0] + 0.35), (x["sp"], MP_Y + MP[0] + 0.35)], M1_W)
    ring.gate_pad(*heads[0])
    ring.via1(*heads[0])
    ring.wire("m2", [heads[0], (EN_X, heads[0][1])], TAP_W)
    ring.via2(EN_X, heads[0][1])

    # NAND enable NMOS, left of stage 0, joined to its switches in m2
    left = EN_X - 0.365
    (bottom, middle), heads = ring.fet("nfet", left, MNS_Y + 0.8, 3.0, 0.15, ["en"], heads="b")
    ring.gate_pad(*heads[0])
    ring.wire("m1", [heads[0], (EN_X, MNS_Y + 0.1)], VIA1_PAD)
    ring.stack(EN_X, MNS_Y + 0.1, "m1", "m3")
    ring.wire("m1", [(middle, MNS_Y + 2.3), (middle, MN_Y + 0.2)], M1_W)
    for column, y, end in ((middle, MN_Y + 0.2, x["sn"]), (bottom, MNS_Y + 1.3, x["bn"])):
        ring.via1(column, y)
        ring.wire("m2", [(column, y), (end, y)], M2_W)
        ring.via1(end, y)
    ring.wire("m3", [(EN_X, MNS_Y + 0.1), (EN_X, RING_TOP + 0.7)], M3_W)

    # control buses out to the trunks beside the ring
    first = stage_x(0)["start"] + COLUMN
    ring.wire("m2", [(first + MNS[1] / 2, VCTL_N_Y), (TRUNK_N_X, VCTL_N_Y)], M2_W)
    ring.via2(TRUNK_N_X, VCTL_N_Y)
    ring.wire("m2", [(first + MPS[1] / 2, VCTL_P_Y), (TRUNK_P_X, VCTL_P_Y)], M2_W)
    ring.via2(TRUNK_P_X, VCTL_P_Y)

    # well, its vdda rail, the substrate tap row and the guard
    ring.box("nwell", 0.3, WELL_Y, RING_RIGHT - 0.59, RAIL_Y + 0.6)
    ring.tap("ntap", 0.6, RAIL_Y, RING_RIGHT - 0.89, RAIL_Y + 0.29)
    ring.box("m1", 0.6, RAIL_Y - 0.05, RING_RIGHT - 0.89, RAIL_Y + 0.39)
    ring.tap("ptap", 0.6, PTAP_Y, RING_RIGHT - 0.9, PTAP_Y + 0.29, metal=False)
    ring.box("tap", -0.01, PTAP_Y, RING_RIGHT - 0.28, PTAP_Y + 0.29)
    ring.box("psdm", -0.01, PTAP_Y - IMPLANT, RING_RIGHT - 0.28, PTAP_Y + 0.29 + IMPLANT)
    ring.box("li", -0.24, PTAP_Y + 0.06, RING_RIGHT - 0.06, PTAP_Y + 0.23)
    ring.guard("ptap", -0.3, 0.0, RING_RIGHT, RING_TOP)

    # supply rails up to metal 4
    ring.box("m4", 0.6, RAIL_Y - 0.155, RING_RIGHT - 0.89, RAIL_Y + 0.445)
    ring.box("m4", -0.3, -0.155, RING_RIGHT, 0.445)
    for index in range(7):
        x_supply = 3.0 + index * STAGE_PITCH
        ring.stack(x_supply, RAIL_Y + 0.145, "m1", "m4")
        ring.stack(x_supply, 0.145, "m1", "m4")
    return ring


# -----------------------------------------------------------------------------
# Transconductors, one common-centroid block
# -----------------------------------------------------------------------------

# NMOS mirror units, 20/16 in the diode's rows and 10/16 in the copy's
UNIT_LEFT = [-34.96, -17.18, 0.6, 18.38]
UNIT_ROWS = [
    (0.0,  "mn0", "BAAB", 20.0),
    (25.0, "mn1", "ABBA", 10.0),
    (40.0, "mn0", "ABBA", 20.0),
]
# buses of the rows, m2, by net
NMOS_BUS = {
    0: {"up": {"A": 20.9, "B": 21.5}, "xd": {"A": 22.1, "B": 22.7}, "down": {"A": -0.8, "B": -1.4}},
    1: {"up": {"A": 35.9, "B": 36.5}, "drain": {"A": 37.1, "B": 37.7}, "down": {"A": 23.3, "B": 23.9}},
    2: {"up": {"A": 60.9, "B": 61.5}, "xd": {"A": 62.1, "B": 62.7}, "down": {"A": 38.3, "B": 38.9}},
}
TIE_TOP    = 63.5                      # substrate ties between the units end here
INNER_Y    = -4.0                      # substrate tap row between the array and the level shift

# level shift, 16 segments a side interleaved ABBA under the array
RLS_PITCH   = 2.2
RLS_SIDES   = "ABBA" * 8
RLS_SEGMENT = 26.875                   # 430 um a side
RLS_Y       = -7.0 - RLS_SEGMENT

# mirror degeneration under the level shift, each interleaved ABBA: the copy
# leg's Rs1a and Rs1b as four 12 um segments a side, the diode's Rs0 as two
# 6 um segments a side
RS_PITCH    = 2.2
RS_Y        = RLS_Y - 18.5
RS1_SIDES   = "ABBAABBA"
RS1_SEGMENT = 12.0
RS1_X       = -11.0
RS0_SIDES   = "ABBA"
RS0_SEGMENT = 6.0
RS0_X       = 11.0

# rows above the array, um
M1_Y       = 70.75
M1_FINGER  = 3.5                       # four fingers per side make M1's 14 um
VIN_BUS    = {"A": 68.55, "B": 67.95}
SRC_BUS    = {"A": 77.6, "B": 78.2}
PD_Y       = 80.68
MSW_Y      = 81.0
RDEG_Y     = 86.0
RDEG_PITCH = 2.2
RDEG_SIDES = "ABBAABBAABBA"
RDEG_SEGMENT = 13.335                  # six in series per side, 80.01 um against the schematic's 80
MCC_Y      = 105.8
MCC_BUS    = {"A": 104.8, "B": 104.2}
MC_Y       = 107.7
VBP_Y      = 110.6
VDDA_BUS   = 111.3
MP0_Y      = 112.3
MP0_BUS    = {"A": 115.2, "B": 115.8}
WELL_TOP   = 118.1
GUARD      = (-44.6, RS_Y - 4.0, 44.6, 118.7)
VDDA_PORT  = (0.0, RING_Y + RING_TOP + 2.5)
VSSA_PORT  = (0.0, GUARD[1] - 2.5)
PORT_X     = 40.0


def chain_x(sides, index, pitch):
    return (index - (len(sides) - 1) / 2) * pitch


def rdeg_x(index):
    return chain_x(RDEG_SIDES, index, RDEG_PITCH)


def rdeg_chain(side):
    return [index for index, owner in enumerate(RDEG_SIDES) if owner == side]


def draw_chain(core, sides, pitch, y, segment, centre=0.0):
    """Resistor segments of both sides interleaved, each side's in series.

    Joins alternate between top and bottom, adjacent segments in metal 1 and
    the others in metal 2, so each side's chain starts and ends at the bottom.
    Returns the bottom terminals of each side's first and last segment."""
    terminals = [core.resistor(centre + chain_x(sides, index, pitch), y, segment) for index in range(len(sides))]
    ends = {}
    for side in "AB":
        chain = [index for index, owner in enumerate(sides) if owner == side]
        for step, (here, there) in enumerate(zip(chain, chain[1:])):
            end = 1 if step % 2 == 0 else 0
            (x1, y1), (x2, _) = terminals[here][end], terminals[there][end]
            if there - here == 1:
                edge = y1 + 0.6 if end else y1 - 1.0
                core.box("m1", x1, edge, x2, edge + 0.4)
            else:
                core.via1(x1, y1)
                core.via1(x2, y1)
                core.wire("m2", [(x1, y1), (x2, y1)], M2_W)
        ends[side] = (terminals[chain[0]][0], terminals[chain[-1]][0])
    return ends


class Core(Sheet):
    def __init__(self, layout, name):
        super().__init__(layout, name)
        self.trunks = {}

    def tie(self, side, net, y, x_from):
        """m2 from x_from out to a side's trunk, and the via onto it."""
        trunk = side_x(side, TRUNK[net])
        self.wire("m2", [(x_from, y), (trunk, y)], M2_W)
        self.via2(trunk, y)
        self.trunks.setdefault((side, net), []).append(y)

    # The control trunks carry text labels as well, so that the benches'
    # probes of vctl find their nets even in a netlist that LVS could not
    # name, as under a planted layout fault.
    def draw_trunks(self):
        for (side, net), points in self.trunks.items():
            x = side_x(side, TRUNK[net])
            self.wire("m3", [(x, min(points)), (x, max(points))], M3_W)
            if net.startswith("vctl"):
                self.cell.shapes(self.label_index["m3"]).insert(
                    db.Text(f"{net}{side.lower()}", db.Trans(snap(x), snap(min(points)))))


def draw_nmos(core):
    for row, (y, device, sides, width) in enumerate(UNIT_ROWS):
        buses = NMOS_BUS[row]
        for column, side in enumerate(sides):
            columns, heads = core.fet("nfet_lvt", UNIT_LEFT[column], y, width, 16.0, ["g"], heads="t")
            source, drain = columns if column < 2 else columns[::-1]
            gate_x, head_y = heads[0]
            core.gate_pad(gate_x, head_y)
            core.riser(gate_x, head_y, buses["up"][side])
            core.riser(drain, y + width - 1.0, buses["drain" if device == "mn1" else "xd"][side])
            core.riser(source, y + 1.0, buses["down"][side])

        # every bus runs the row's width from its own side's trunk
        nets = {"up": "vctl_n", "drain": "vctl_p", "xd": "xd", "down": "sn0" if device == "mn0" else "sn1"}
        for kind, net in nets.items():
            for side in "AB":
                if kind in buses:
                    core.tie(side, net, buses[kind][side], side_x(side, -34.82))

    # substrate ties between the units
    for x in (-17.78, 0.0, 17.78):
        core.tap("ptap", x - 0.145, INNER_Y + 0.29, x + 0.145, TIE_TOP, metal=False)


def draw_level_shift(core):
    # substrate row between the array and the level shift, joined to the guard
    core.tap("ptap", GUARD[0] + 0.29, INNER_Y, GUARD[2] - 0.29, INNER_Y + 0.29, metal=False)
    core.box("li", GUARD[0] + 0.06, INNER_Y + 0.06, GUARD[2] - 0.06, INNER_Y + 0.23)
    core.box("m1", GUARD[0] + 0.03, INNER_Y + 0.03, GUARD[2] - 0.03, INNER_Y + 0.26)

    # each side's chain from vctl_n at the end nearest its trunks to xd at the
    # far end, which runs under the chain to the xd trunk
    ends = draw_chain(core, RLS_SIDES, RLS_PITCH, RLS_Y, RLS_SEGMENT)
    for side, near, far, low in (("A", 0, 1, 1.4), ("B", 1, 0, 2.0)):
        (x, y), (x_far, _) = ends[side][near], ends[side][far]
        core.via1(x, y)
        core.tie(side, "vctl_n", y, x)
        core.wire("m1", [(x_far, y), (x_far, y - low)], M1_W)
        core.via1(x_far, y - low)
        core.tie(side, "xd", y - low, x_far)


def draw_degeneration(core):
    # Each side's end nearest its trunks ties to sn1 or sn0, on a track under
    # the row where the tie would cross the other chain; the far end drops to
    # the guard.
    guard_y = GUARD[1] + 0.145
    rs1 = draw_chain(core, RS1_SIDES, RS_PITCH, RS_Y, RS1_SEGMENT, RS1_X)
    rs0 = draw_chain(core, RS0_SIDES, RS_PITCH, RS_Y, RS0_SEGMENT, RS0_X)
    for ends, net, crossing in ((rs1, "sn1", {"B": 1.4}), (rs0, "sn0", {"A": 2.0})):
        for side in "AB":
            near, far = sorted(ends[side], reverse=side == "B")
            x, y = near
            low = crossing.get(side, 0.0)
            if low:
                core.wire("m1", [(x, y), (x, y - low)], M1_W)
            core.via1(x, y - low)
            core.tie(side, net, y - low, x)
            core.wire("m1", [far, (far[0], guard_y)], M1_W)


def draw_inputs(core):
    # A at both ends with a dummy outside, B in the middle, three wells
    rows = [
        ("A", -23.86, ["src", "vin", "vin"], "tbb", ["src", "src", "vctl", "src"]),
        ("B", -8.725, ["vin"] * 4, "bbbb", ["src", "vctl", "src", "vctl", "src"]),
        ("A", 10.70, ["vin", "vin", "src"], "bbt", ["src", "vctl", "src", "src"]),
    ]
    tap_y = M1_Y + M1_FINGER + 2.05
    reach = {side: [rdeg_x(rdeg_chain(side)[-1])] for side in "AB"}
    inputs = {"A": [-PORT_X], "B": [PORT_X]}
    for side, x, gates, heads, nets in rows:
        columns, pads = core.fet("pfet_lvt", x, M1_Y, M1_FINGER, 4.0, gates, heads=heads)
        right = columns[-1] + COLUMN / 2
        for column, net in zip(columns, nets):
            if net == "src":
                core.wire("m1", [(column, M1_Y + M1_FINGER / 2), (column, tap_y + 0.145)], M1_W)
            else:
                core.riser(column, M1_Y + M1_FINGER / 2, NMOS_BUS[2]["xd"][side])
        for (gate_x, head_y), gate in zip(pads, gates):
            core.gate_pad(gate_x, head_y)
            if gate == "src":
                core.wire("m1", [(gate_x, head_y), (gate_x, tap_y + 0.145)], M1_W)
            else:
                core.riser(gate_x, head_y, VIN_BUS[side])
                inputs[side].append(gate_x)

        # own well, tied to the source in metal as well as through the tap
        core.box("nwell", x - 0.18, M1_Y - 0.4, right + 0.18, tap_y + 0.7)
        core.tap("ntap", x, tap_y, right, tap_y + 0.29)
        core.box("m1", x + 0.03, tap_y + 0.03, right - 0.03, tap_y + 0.26)
        core.riser((x + right) / 2, tap_y + 0.145, SRC_BUS[side])
        reach[side].append((x + right) / 2)

    # sources out to the degeneration chains, gates out to the ports
    for side in "AB":
        core.wire("m2", [(min(reach[side]), SRC_BUS[side]), (max(reach[side]), SRC_BUS[side])], M2_W)
        core.wire("m2", [(min(inputs[side]), VIN_BUS[side]), (max(inputs[side]), VIN_BUS[side])], M2_W)


def draw_pmos(core):
    # power-down switches under the first segment of each chain
    for side in "AB":
        x = rdeg_x(rdeg_chain(side)[0]) - COLUMN * 1.5 - 0.15
        columns, pads = core.fet("pfet", x, MSW_Y, 2.0, 0.15, ["pd", "pd"], heads="b", bar=True)
        core.gate_pad(columns[1], pads[0][1])
        core.via1(columns[1], pads[0][1])
        for column in (columns[0], columns[2]):
            core.wire("m1", [(column, MSW_Y + 1.0), (column, MSW_Y - 0.855)], M1_W)
        core.wire("m1", [(columns[1], MSW_Y + 1.0), (columns[1], RDEG_Y - 1.0)], M1_W)
    core.tap("ntap", -14.0, MSW_Y - 1.0, 2.0, MSW_Y - 0.71)
    core.wire("m2", [(-43.235, PD_Y), (43.235, PD_Y)], M2_W)

    # degeneration, A and B segments interleaved ABBA, each side's chain
    # starting and ending at the bottom
    ends = draw_chain(core, RDEG_SIDES, RDEG_PITCH, RDEG_Y, RDEG_SEGMENT)
    for side in "AB":
        x, y = ends[side][1]
        core.riser(x, y, SRC_BUS[side])

    # centre-leg bias devices Mc1A Mc1B Mc2B Mc2A, two fingers each
    columns, pads = core.fet("pfet_lvt", -33.305, MC_Y, 2.0, 8.0, ["vbp"] * 8, heads="t", bar=True)
    for column in columns[::2]:
        core.riser(column, MC_Y + 1.0, VDDA_BUS)
    gate_x, head_y = pads[len(pads) // 2]
    core.gate_pad(gate_x, head_y)
    core.riser(gate_x, head_y, VBP_Y)
    core.wire("m2", [(-PORT_X, VBP_Y), (gate_x, VBP_Y)], M2_W)

    # their cascodes, each under its own bias device's drain
    drains = {"A": [], "B": []}
    for side, centre in zip("ABBA", columns[1::2]):
        cascode, heads = core.fet("pfet_lvt", centre - 1.435, MCC_Y, 1.0, 1.0, ["vbpc", "vbpc"],
                                  heads="b", bar=True)
        core.gate_pad(centre, heads[0][1])
        core.via1(centre, heads[0][1])
        for column in (cascode[0], cascode[2]):
            core.riser(column, MCC_Y + 0.5, MCC_BUS[side])
            drains[side].append(column)
        core.wire("m1", [(centre, MCC_Y + 0.5), (centre, MC_Y + 0.5)], M1_W)
    core.wire("m2", [(-PORT_X, MCC_Y - 0.32), (columns[-2], MCC_Y - 0.32)], M2_W)
    for side in "AB":
        far = max(drains[side]) if side == "A" else min(drains[side])
        core.tie(side, "vctl_n", MCC_BUS[side], far)

    # PMOS diodes, AABBBBAA
    sides = "AABBBBAA"
    columns, pads = core.fet("pfet_lvt", -33.305, MP0_Y, 2.0, 8.0, ["vctl_p"] * 8, heads="t")
    drains = {1: "A", 3: "B", 5: "B", 7: "A"}
    for index, column in enumerate(columns):
        if index % 2 == 0:
            core.riser(column, MP0_Y + 1.0, VDDA_BUS)
        else:
            core.riser(column, MP0_Y + 1.0, MP0_BUS[drains[index]])
    for (gate_x, head_y), side in zip(pads, sides):
        core.gate_pad(gate_x, head_y)
        core.riser(gate_x, head_y, MP0_BUS[side])
    for side in "AB":
        ends = [gate_x for (gate_x, _), owner in zip(pads, sides) if owner == side]
        core.tie(side, "vctl_p", MP0_BUS[side], max(ends) if side == "A" else min(ends))
    core.box("m2", -33.5, VDDA_BUS - 0.25, 33.5, VDDA_BUS + 0.25)

    # vdda well with taps at both ends
    core.tap("ntap", -33.5, WELL_TOP - 0.6, 33.5, WELL_TOP - 0.31)
    core.box("nwell", -34.0, MSW_Y - 1.2, 34.0, WELL_TOP)

    # pd clamps beside the guard
    for side in "AB":
        x = -43.6 if side == "A" else 42.87
        columns, pads = core.fet("nfet", x, MSW_Y + 0.5, 1.0, 0.15, ["pd"], heads="b")
        ground, drain = columns if side == "A" else columns[::-1]
        gate_x, head_y = pads[0]
        core.gate_pad(gate_x, head_y)
        core.wire("m1", [(gate_x, head_y), (gate_x, PD_Y)], VIA1_PAD)
        core.via1(gate_x, PD_Y)
        core.wire("m1", [(ground, MSW_Y + 1.0), (side_x(side, 44.455), MSW_Y + 1.0)], M1_W)
        core.via1(drain, MSW_Y + 1.0)
        core.tie(side, "vctl_n", MSW_Y + 1.0, drain)


def draw_core(path):
    layout = db.Layout()
    layout.dbu = 0.001
    ring = draw_ring(layout)
    core = Core(layout, "vco_core")
    draw_nmos(core)
    draw_level_shift(core)
    draw_degeneration(core)
    draw_inputs(core)
    draw_pmos(core)
    core.guard("ptap", *GUARD)

    # rings, B as drawn and A mirrored about the centre line
    core.place(ring, RING_X, RING_Y)
    core.place(ring, -RING_X, RING_Y, mirror=True)
    for side in "AB":
        core.trunks[(side, "vctl_n")].append(RING_Y + VCTL_N_Y)
        core.trunks[(side, "vctl_p")].append(RING_Y + VCTL_P_Y)
    core.draw_trunks()

    # grounded shield on the centre line between the rings
    core.tap("ptap", -0.145, GUARD[3] + 0.3, 0.145, RING_Y + RING_TOP)
    core.box("tap", -0.145, GUARD[3] - 0.2, 0.145, GUARD[3] + 0.4)
    core.box("psdm", -0.27, GUARD[3] - 0.2, 0.27, GUARD[3] + 0.4)
    core.box("m1", -0.115, GUARD[3] - 0.2, 0.115, GUARD[3] + 0.6)
    core.box("m2", -0.3, GUARD[3] - 0.2, 0.3, RING_Y + RING_TOP)
    core.box("m3", -0.3, GUARD[3] - 0.2, 0.3, RING_Y + RING_TOP)
    y = GUARD[3] + 0.3
    while y < RING_Y + RING_TOP - 0.3:
        core.via1(0.0, y)
        core.via2(0.0, y)
        y += 2.0

    # enable, shared by both NANDs
    en_y = RING_Y + RING_TOP + 0.5
    for side in "AB":
        core.via2(side_x(side, RING_X + EN_X), en_y)
    core.wire("m2", [(-RING_X - EN_X, en_y), (RING_X + EN_X, en_y)], M2_W)

    # supplies: one branch from each port to each ring and to the transconductors
    rail_y = RING_Y + RAIL_Y + 0.145
    core.box("m4", VDDA_PORT[0] - 1.5, VDDA_PORT[1] - 0.5, VDDA_PORT[0] + 1.5, VDDA_PORT[1] + 0.5)
    for side in "AB":
        core.wire("m4", [VDDA_PORT, (side_x(side, SUPPLY_X), VDDA_PORT[1]), (side_x(side, SUPPLY_X), rail_y)], 1.2)
    core.wire("m4", [VDDA_PORT, (0.0, MSW_Y - 0.855)], 1.2)
    core.stack(0.0, WELL_TOP - 0.455, "m1", "m4")
    core.stack(0.0, VDDA_BUS, "m2", "m4")
    core.stack(0.0, MSW_Y - 0.855, "m1", "m4")

    core.box("m4", VSSA_PORT[0] - 1.5, VSSA_PORT[1] - 0.5, VSSA_PORT[0] + 1.5, VSSA_PORT[1] + 0.5)
    for side in "AB":
        core.wire("m4", [VSSA_PORT, (side_x(side, SUPPLY_X), VSSA_PORT[1]),
                         (side_x(side, SUPPLY_X), RING_Y + 0.145)], 1.2)
    guard_y = GUARD[1] + 0.145
    core.wire("m4", [VSSA_PORT, (0.0, guard_y)], 1.2)
    core.wire("m4", [(-8.0, guard_y), (8.0, guard_y)], 1.2)
    for index in range(5):
        core.stack(-8.0 + 4.0 * index, guard_y, "m1", "m4")

    # ports
    core.port("vdda", "m4", *VDDA_PORT)
    core.port("vssa", "m4", *VSSA_PORT)
    core.port("vinp", "m2", -PORT_X, VIN_BUS["A"])
    core.port("vinn", "m2", PORT_X, VIN_BUS["B"])
    core.port("vbp", "m2", -PORT_X, VBP_Y)
    core.port("vbpc", "m2", -PORT_X, MCC_Y - 0.32)
    core.port("pd", "m2", -PORT_X, PD_Y)
    core.port("en", "m2", 0.0, en_y)
    position = {stage: index for index, stage in enumerate(STAGE_ORDER)}
    for tap in range(7):
        x = stage_x(position[tap])["out"]
        for side in "AB":
            core.port("tap%s%d" % (side.lower(), tap), "m2", side_x(side, RING_X + x), RING_Y + track_y(tap))

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: vco_core.py OUT.gds")
    draw_core(sys.argv[1])
