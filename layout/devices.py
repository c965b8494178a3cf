import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "rpm": (86, 20), "urpm": (79, 20), "polyres": (66, 13),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# diffusion along the channel: a contacted end, a contacted middle, an uncontacted shared one
END = 0.34
CONTACTED = 0.39
SHARED = 0.30

# gate licon to diffusion, enough for p+ diffusion too
GATE_GAP = 0.30

# poly resistor head, between the body and the far end
HEAD = 2.08


def rect(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*LAYERS[layer])
    box = db.Box(round(min(x1, x2) * 1000), round(min(y1, y2) * 1000),
                 round(max(x1, x2) * 1000), round(max(y1, y2) * 1000))
    cell.shapes(index).insert(box)
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def label(cell, layer, x, y, text):
    index = cell.layout().layer(*LABELS[layer])
    cell.shapes(index).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def cuts(cell, layer, x1, y1, x2, y2, size, pitch):
    """Centred grid of square cuts inside the box."""
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
    y0 = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size


def snap(value):
    return round(value / 0.005) * 0.005


def li_met1(cell, x1, y1, x2, y2):
    """mcons along a li1 strip and the met1 over them; returns the met1 box."""
    rect(cell, "li1", x1, y1, x2, y2)
    cx1, cy1, cx2, cy2 = cuts(cell, "mcon", x1, y1, x2, y2, 0.17, 0.36)
    return rect(cell, "met1", cx1 - 0.06, cy1 - 0.06, cx2 + 0.06, cy2 + 0.06)


def via1(cell, x, y):
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def join(cell, boxes, y=None, x=None):
    """Joins met1 boxes by a met2 bar at height y (or abscissa x), through one via1 each."""
    points = [(centre(b)[0], y) if y is not None else (x, centre(b)[1]) for b in boxes]
    for px, py in points:
        via1(cell, px, py)
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return rect(cell, "met2", min(xs) - 0.07, min(ys) - 0.07, max(xs) + 0.07, max(ys) + 0.07)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


class Device:
    """Where a drawn transistor group can be wired: the met1 of each row's contacts, the gate straps."""

    def __init__(self):
        self.rows = []
        self.ys = []
        self.gates = []
        self.straps = {}
        self.box = None


def mos(cell, kind, x, y, l, widths, contacted, gate="top", row_gap=0.6, dummies=(), split=False):
    """Transistors with vertical gates of length l shared by every row.

    Each row is one diffusion of width widths[i] crossing all gates, stacked upward
    from y. contacted[k] says whether the diffusion before gate k (and after the last)
    carries contacts; an uncontacted one is shared by two devices in series. The rows
    listed in dummies get contacts everywhere, joined on met1, so that each of their
    devices has its source and drain shorted. Gate contacts go on the top, bottom or
    both ends of the gates, joined by one strap, or each on its own pad if split.
    """
    device = Device()
    spans = []
    cursor = x
    count = len(contacted) - 1
    for k, has_contact in enumerate(contacted):
        width = END if k in (0, count) else (CONTACTED if has_contact else SHARED)
        spans.append((cursor, cursor + width, has_contact))
        cursor += width
        if k < count:
            device.gates.append((cursor, cursor + l))
            cursor += l
    x_end = cursor

    y_row = y
    for row, w in enumerate(widths):
        rect(cell, "diff", x, y_row, x_end, y_row + w)
        strips = []
        for k, (sx1, sx2, has_contact) in enumerate(spans):
            if not has_contact and row not in dummies:
                strips.append(None)
                continue
            if k == 0:
                lx = sx1 + 0.06
            elif k == count:
                lx = sx2 - 0.23
            else:
                lx = (sx1 + sx2) / 2 - 0.085
            lx = snap(lx)
            _, ly1, _, ly2 = cuts(cell, "licon", lx, y_row + 0.06, lx + 0.17, y_row + w - 0.06, 0.17, 0.34)
            ly1, ly2 = ly1 - 0.08, ly2 + 0.08
            if ly2 - ly1 < 0.4:
                ly1, ly2 = snap((ly1 + ly2) / 2 - 0.2), snap((ly1 + ly2) / 2 + 0.2)
            strips.append(li_met1(cell, lx, ly1, lx + 0.17, ly2))
        if row in dummies:
            rect(cell, "met1", strips[0][0], strips[0][1], strips[-1][2], strips[0][3])
        device.rows.append(strips)
        device.ys.append((y_row, y_row + w))
        y_row += w + row_gap
    y_top = y_row - row_gap

    # gates and their straps
    bottom, top = y - 0.15, y_top + 0.15
    pad = GATE_GAP + 0.17 + 0.08
    for side in (("top", "bottom") if gate == "both" else (gate,)):
        if side == "top":
            top = y_top + pad
            cy = y_top + GATE_GAP
        elif side == "bottom":
            bottom = y - pad
            cy = y - GATE_GAP - 0.17
        else:
            continue
        first = None
        pads = []
        for gx1, gx2 in device.gates:
            c = cuts(cell, "licon", gx1 + 0.08, cy, gx2 - 0.08, cy + 0.17, 0.17, 0.34)
            first = first or c
            last = c
            if split:
                pads.append(li_met1(cell, c[0] - 0.08, cy, c[2] + 0.08, cy + 0.17))
        rect(cell, "npc", first[0] - 0.1, cy - 0.1, last[2] + 0.1, cy + 0.27)
        device.straps[side] = pads if split else li_met1(cell, first[0] - 0.08, cy, last[2] + 0.08, cy + 0.17)
    for gx1, gx2 in device.gates:
        rect(cell, "poly", gx1, bottom, gx2, top)

    # implants and well
    sdm = "psdm" if kind == "plvt" else "nsdm"
    rect(cell, sdm, x - 0.125, y - 0.125, x_end + 0.125, y_top + 0.125)
    if kind in ("nlvt", "plvt"):
        rect(cell, "lvtn", x - 0.18, y - 0.18, x_end + 0.18, y_top + 0.18)
    if kind == "plvt":
        rect(cell, "nwell", x - 0.18, y - 0.18, x_end + 0.18, y_top + 0.18)
    device.box = (x, y, x_end, y_top)
    return device


def tap(cell, kind, x1, y1, x2, y2):
    """A p+ (kind 'p') or n+ (kind 'n') tap strip with contacts up to met1."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(cell, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.34)
    rect(cell, "li1", x1, y1, x2, y2)
    cuts(cell, "mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.36)
    return rect(cell, "met1", x1, y1, x2, y2)


def ring(cell, kind, x1, y1, x2, y2, width=0.41):
    """Guard ring of taps whose outer edge is the box."""
    tap(cell, kind, x1, y1, x2, y1 + width)
    tap(cell, kind, x1, y2 - width, x2, y2)
    tap(cell, kind, x1, y1 + width, x1 + width, y2 - width)
    tap(cell, kind, x2 - width, y1 + width, x2, y2 - width)


def res(cell, kind, x, y, l, w=0.69):
    """Vertical poly resistor ('xhigh' or 'high') from y upward; returns its two head pads on met1."""
    y_body, y_top = y + HEAD, y + HEAD + l
    y_end = y_top + HEAD
    rect(cell, "poly", x, y, x + w, y_end)
    rect(cell, "polyres", x, y_body, x + w, y_top)
    implants = ["urpm"] if kind == "xhigh" else ["rpm", "psdm"]
    for layer in implants:
        rect(cell, layer, x - 0.29, y - 0.2, x + w + 0.29, y_end + 0.2)
    rect(cell, "npc", x - 0.095, y - 0.095, x + w + 0.095, y_end + 0.095)
    heads = []
    for hy in (y, y_top):
        cx = snap(x + w / 2 - 0.095)
        rect(cell, "licon", cx, hy + 0.04, cx + 0.19, hy + HEAD - 0.04)
        rect(cell, "li1", x, hy, x + w, hy + HEAD)
        cuts(cell, "mcon", x + 0.2, hy + 0.06, x + w - 0.2, hy + HEAD - 0.06, 0.17, 0.36)
        heads.append(rect(cell, "met1", x + 0.05, hy, x + w - 0.05, hy + HEAD))
    return heads
