# ============================================================================
# godquar_core.py   drawn quarter-square core, sky130
# ============================================================================
"""Writes the godquar_core layout to the GDS file named on the command line."""

import sys

import klayout.db as db

# ---- layers (layer, datatype) ----------------------------------------------
DIFF, TAP = (65, 20), (65, 44)
POLY, LICON = (66, 20), (66, 44)
LI, MCON = (67, 20), (67, 44)
MET1, VIA, MET2 = (68, 20), (68, 44), (69, 20)
MET1_PIN, MET1_LABEL = (68, 16), (68, 5)
MET2_PIN, MET2_LABEL = (69, 16), (69, 5)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)

# ---- rules and sizes (um) --------------------------------------------------
CONTACT    = 0.17
PITCH      = 0.36
END        = 0.29     # contacted source or drain, one licon column
MIDDLE     = 0.29     # uncontacted diffusion between the halves of a stack
ENDCAP     = 0.13
HEAD_NEAR  = 0.15     # diffusion edge to the poly head
HEAD_ROW   = 0.35     # diffusion edge to the gate licon row
HEAD_INSET = 0.5      # gate licons kept clear of the source and drain metal
GAP        = 1.0      # diffusion to diffusion between devices
TRACK      = 0.3
PAD        = 0.32
TAP_WIDTH  = 0.5
TAP_SPACE  = 0.5

SQUARING = {"width": 16.26, "length": 17.68}
TRIODE   = {"width": 22.63, "length": 18.1}

# ---- floorplan -------------------------------------------------------------
# Each pair's two devices sit mirrored about the row centre, so every pair,
# and both A and B, share one centroid.
SQUARING_ORDER = [
    ("A", "XP", "S1"), ("B", "YP", "S3"), ("A", "XN", "S2"), ("B", "YN", "S4"),
    ("B", "XN", "S4"), ("A", "YP", "S2"), ("B", "XP", "S3"), ("A", "YN", "S1"),
]
TRIODE_ORDER = ["S1", "S3", "S4", "S2"]

GATE_TRACKS    = {"XP": 19.2, "XN": 20.2, "YP": 21.2, "YN": 22.2}
CHANNEL_TRACKS = {"A": -3.0, "B": -5.0, "S1": -7.0, "S2": -8.0, "S3": -9.0, "S4": -10.0}
SHIELD_TRACKS  = [-2.0, -4.0, -6.0]
SQUARING_Y     = 0.0
TRIODE_TOP     = -11.75

# The triode row sits off centre so that each triode drain rises under the
# middle of a squaring device, clear of the drops that come down to the tracks.
TRIODE_X       = 92.0
LEFT_EDGE      = -4.0
RIGHT_EDGE     = 340.74
STRAP_WIDTH    = 0.5


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(index).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layers, text, x, y):
        pin, name = layers
        self.square(pin, x, y, 0.2)
        self.cell.shapes(self.layout.layer(*name)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via(self, x, y):
        self.square(MET1, x, y, PAD)
        self.square(VIA, x, y, 0.15)
        self.square(MET2, x, y, PAD)

    def save(self, path):
        self.cell.write(path)


def positions(first, last, pitch=PITCH, size=CONTACT):
    """Centres of the contacts that fit between first and last, centred."""
    count = int((last - first - size) / pitch + 1e-9) + 1
    start = (first + last) / 2 - (count - 1) * pitch / 2
    return [snap(start + index * pitch) for index in range(count)]


# ---- one device: a stack of equal halves ------------------------------------
def device(drawing, x0, y0, width, length, halves, heads_up, metal=True):
    """Draws the stack; returns its contact columns, head centre and span."""
    top = y0 + width
    x1 = x0 + 2 * END + halves * length + (halves - 1) * MIDDLE
    drawing.rect(DIFF, x0, y0, x1, top)

    # source and drain columns
    rows = positions(y0 + 0.06, top - 0.06)
    columns = [x0 + END / 2, x1 - END / 2]
    for x in columns:
        for y in rows:
            drawing.square(LICON, x, y, CONTACT)
            if metal:
                drawing.square(MCON, x, y, CONTACT)
        drawing.rect(LI, x - CONTACT / 2, rows[0] - CONTACT / 2 - 0.08, x + CONTACT / 2, rows[-1] + CONTACT / 2 + 0.08)
        if metal:
            drawing.rect(MET1, x - PAD / 2, rows[0] - CONTACT / 2 - 0.06, x + PAD / 2, rows[-1] + CONTACT / 2 + 0.06)

    # gates and head
    head_edge = top if heads_up else y0
    sign = 1 if heads_up else -1
    gate_left = x0 + END
    gate_right = x1 - END
    for half in range(halves):
        left = gate_left + half * (length + MIDDLE)
        far = y0 - ENDCAP if heads_up else top + ENDCAP
        drawing.rect(POLY, left, far, left + length, head_edge + sign * HEAD_NEAR)
    drawing.rect(POLY, gate_left, head_edge + sign * HEAD_NEAR, gate_right, head_edge + sign * (HEAD_ROW + CONTACT + 0.08))

    head_y = head_edge + sign * (HEAD_ROW + CONTACT / 2)
    heads = positions(gate_left + HEAD_INSET, gate_right - HEAD_INSET)
    for x in heads:
        drawing.square(LICON, x, head_y, CONTACT)
        if metal:
            drawing.square(MCON, x, head_y, CONTACT)
    drawing.rect(NPC, heads[0] - 0.185, head_y - 0.185, heads[-1] + 0.185, head_y + 0.185)
    drawing.rect(LI, heads[0] - 0.165, head_y - CONTACT / 2, heads[-1] + 0.165, head_y + CONTACT / 2)
    if metal:
        drawing.rect(MET1, heads[0] - 0.145, head_y - 0.115, heads[-1] + 0.145, head_y + 0.115)

    return {"drain": columns[0], "source": columns[1], "gate": snap((gate_left + gate_right) / 2),
            "head_y": head_y, "rows": (rows[0], rows[-1]), "right": x1}


def dummy(drawing, x0, y0, width, length, heads_up, tap_y, outer):
    """A single half tied off to the tap row at tap_y on li."""
    parts = device(drawing, x0, y0, width, length, 1, heads_up, metal=False)
    for x in (parts["drain"], parts["source"]):
        near = parts["rows"][1] + 0.165 if tap_y > y0 else parts["rows"][0] - 0.165
        drawing.rect(LI, x - CONTACT / 2, tap_y, x + CONTACT / 2, near)
    column = parts["drain"] if outer == "left" else parts["source"]
    head = parts["head_y"]
    drawing.rect(LI, column - CONTACT / 2, tap_y, column + CONTACT / 2, head + CONTACT / 2 * (1 if head > tap_y else -1))
    drawing.rect(LI, column, head - CONTACT / 2, parts["gate"], head + CONTACT / 2)
    return parts


# ---- substrate tap row ------------------------------------------------------
def tap_row(drawing, x0, x1, y, straps, rail=False):
    drawing.rect(TAP, x0, y - TAP_WIDTH / 2, x1, y + TAP_WIDTH / 2)
    drawing.rect(PSDM, x0 - 0.125, y - TAP_WIDTH / 2 - 0.125, x1 + 0.125, y + TAP_WIDTH / 2 + 0.125)
    contacts = positions(x0 + 0.12, x1 - 0.12)
    for x in contacts:
        drawing.square(LICON, x, y, CONTACT)
    drawing.rect(LI, contacts[0] - 0.165, y - CONTACT / 2, contacts[-1] + 0.165, y + CONTACT / 2)
    if rail:
        for x in contacts:
            drawing.square(MCON, x, y, CONTACT)
        drawing.rect(MET1, x0, y - TAP_WIDTH / 2, x1, y + TAP_WIDTH / 2)
    else:
        for x in straps:
            drawing.square(MCON, x, y, CONTACT)


# ---- a row with a dummy half at each end ------------------------------------
def row(drawing, x0, y0, size, count, heads_up, tap_y):
    width, length = size["width"], size["length"]
    devices = []
    left = dummy(drawing, x0, y0, width, length, heads_up, tap_y, "left")
    x = left["right"] + GAP
    for _ in range(count):
        devices.append(device(drawing, x, y0, width, length, 2, heads_up))
        x = devices[-1]["right"] + GAP
    right = dummy(drawing, x, y0, width, length, heads_up, tap_y, "right")
    drawing.rect(NSDM, x0 - 0.125, y0 - 0.125, right["right"] + 0.125, y0 + width + 0.125)
    return devices, right["right"]


def main(path):
    drawing = Drawing("godquar_core")
    squaring_tap = SQUARING_Y - TAP_SPACE - TAP_WIDTH / 2
    triode_bottom = TRIODE_TOP - TRIODE["width"]
    triode_head = triode_bottom - (HEAD_ROW + CONTACT + 0.08)
    upper_tap = TRIODE_TOP + TAP_SPACE + TAP_WIDTH / 2
    squaring_head = SQUARING_Y + SQUARING["width"] + HEAD_ROW + CONTACT + 0.08
    head_tap = squaring_head + TAP_SPACE + TAP_WIDTH / 2
    lower_tap = triode_head - TAP_SPACE - TAP_WIDTH / 2

    squaring, squaring_end = row(drawing, 0.0, SQUARING_Y, SQUARING, 8, True, squaring_tap)
    triodes, _ = row(drawing, TRIODE_X, triode_bottom, TRIODE, 4, False, lower_tap)

    # ---- substrate taps and VSS straps
    strap_left = LEFT_EDGE + 1.5
    strap_right = squaring_end + 2.5
    straps = (strap_left, strap_right)
    tap_row(drawing, strap_left - 0.5, strap_right + 0.5, squaring_tap, straps)
    tap_row(drawing, strap_left - 0.5, strap_right + 0.5, upper_tap, straps)
    # The squaring devices are too wide for LU.2 from the row below them alone,
    # so a second row runs above their gate heads, under the gate risers.
    tap_row(drawing, strap_left - 0.5, strap_right + 0.5, head_tap, straps)
    tap_row(drawing, strap_left - 0.5, strap_right + 0.5, lower_tap, straps, rail=True)
    for x in straps:
        drawing.rect(MET1, x - STRAP_WIDTH / 2, lower_tap - TAP_WIDTH / 2, x + STRAP_WIDTH / 2, head_tap + TAP_WIDTH / 2)

    # ---- squaring devices: gates up, drains and sources down
    gate_ends, channel_ends = {}, {}
    for parts, (drain, gate, source) in zip(squaring, SQUARING_ORDER):
        track = GATE_TRACKS[gate]
        drawing.rect(MET1, parts["gate"] - PAD / 2, parts["head_y"] - 0.115, parts["gate"] + PAD / 2, track + PAD / 2)
        drawing.via(parts["gate"], track)
        gate_ends[gate] = max(gate_ends.get(gate, LEFT_EDGE), parts["gate"])
        for x, net in ((parts["drain"], drain), (parts["source"], source)):
            track = CHANNEL_TRACKS[net]
            drawing.rect(MET1, x - PAD / 2, track - PAD / 2, x + PAD / 2, parts["rows"][1])
            drawing.via(x, track)
            channel_ends.setdefault(net, []).append(x)

    # ---- triode devices: drains up, sources down to the rail, gates on VG
    for parts, net in zip(triodes, TRIODE_ORDER):
        track = CHANNEL_TRACKS[net]
        drawing.rect(MET1, parts["drain"] - PAD / 2, parts["rows"][0], parts["drain"] + PAD / 2, track + PAD / 2)
        drawing.via(parts["drain"], track)
        channel_ends[net].append(parts["drain"])
        drawing.rect(MET1, parts["source"] - PAD / 2, lower_tap, parts["source"] + PAD / 2, parts["rows"][1])
        drawing.via(parts["gate"], parts["head_y"])
    vg_y = triodes[0]["head_y"]
    drawing.rect(MET2, LEFT_EDGE, vg_y - TRACK / 2, triodes[-1]["gate"] + PAD / 2, vg_y + TRACK / 2)

    # ---- tracks
    # A and B each run between two VSS shields, so that they see the same
    # neighbours and no source track couples into one of them alone.
    for y in SHIELD_TRACKS:
        drawing.rect(MET2, strap_left - PAD / 2, y - TRACK / 2, strap_right + PAD / 2, y + TRACK / 2)
        for x in straps:
            drawing.via(x, y)
    for net, y in GATE_TRACKS.items():
        drawing.rect(MET2, LEFT_EDGE, y - TRACK / 2, gate_ends[net] + PAD / 2, y + TRACK / 2)
    for net, y in CHANNEL_TRACKS.items():
        xs = channel_ends[net]
        if net in ("A", "B"):
            start, stop = min(channel_ends["A"] + channel_ends["B"]) - PAD / 2, RIGHT_EDGE
        else:
            start, stop = min(xs) - PAD / 2, max(xs) + PAD / 2
        drawing.rect(MET2, start, y - TRACK / 2, stop, y + TRACK / 2)

    # ---- ports
    for net, y in GATE_TRACKS.items():
        drawing.label((MET2_PIN, MET2_LABEL), net, LEFT_EDGE + 0.2, y)
    drawing.label((MET2_PIN, MET2_LABEL), "VG", LEFT_EDGE + 0.2, vg_y)
    for net in ("A", "B"):
        drawing.label((MET2_PIN, MET2_LABEL), net, RIGHT_EDGE - 0.2, CHANNEL_TRACKS[net])
    drawing.label((MET1_PIN, MET1_LABEL), "VSS", strap_right, (upper_tap + lower_tap) / 2)

    drawing.save(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/godquar_core.gds")
