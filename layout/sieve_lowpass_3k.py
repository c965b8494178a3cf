import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from devices import END, GATE_GAP, SHARED, label, mos, rect, tap, via1, via2

# device groups as (w, l, count, depth)
OTA_DIODE = (10.0, 20.0, 8, 2)
OTA_TAIL = (10.0, 20.0, 8, 2)
OTA_INPUT = (1.05, 19.0, 1, 1)
OTA_MIRROR = (1.4, 19.5, 5, 6)
OTA_OUTPUT = (1.4, 19.5, 1, 6)
OTA_CM = (1.0, 8.0, 1, 2)
OTA_SINK = (7.5, 20.0, 3, 3)
CMFB_DIODE = (10.0, 20.0, 8, 2)
CMFB_TAIL = (10.0, 20.0, 4, 2)
CMFB_PAIR = (1.05, 19.0, 1, 1)
CMFB_LOAD = (4.48, 8.0, 1, 2)
GATE_CAP = (10.0, 12.0, 1, 1)
MIM_SIDE = 33.53

# devices in each row of the bias and sink groups
BIAS_PER_ROW = 4
SINK_PER_ROW = 2

# row geometry from tap to channel
TAP_H = 0.41
TAP_DIFF = 0.35
GAP = 0.8  # keeps neighbouring lvtn 0.44 apart
GATE_STRAP = GATE_GAP + 0.085
FIRST_TRACK = 0.95
TRACK_W = 0.30
TRACK_PITCH = 0.56
BUS_W = 0.30
BUS_PITCH = 0.60
BLOCK_GAP = 1.5

# mim array
MIM_GAP = 3.34
STRAP_W = 0.4
STRIPE_W = 0.5
SHEET_MARGIN = 3.0
MIM_LAYERS = {"via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}

# bank order keeps the outputs apart, each beside a supply
NETS = ["INP", "INN", "VREF", "IB1", "IB2", "IBC", "cmc", "tail1", "mp1", "mn1", "tail2", "mp2", "mn2",
        "taila", "tailb", "sense", "VDD", "OUTP", "VSS", "OUTN"]
PORTS = ["INP", "INN", "VREF", "OUTP", "OUTN", "IB1", "IB2", "IBC", "VDD", "VSS"]


def upper(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*MIM_LAYERS[layer])
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via3(cell, x, y):
    upper(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    upper(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def bare_tap(cell, kind, x1, y1, x2, y2):
    """Tap without metal, so that tracks may cross it."""
    rect(cell, "tap", x1, y1, x2, y2)
    rect(cell, "psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if x2 - x1 > y2 - y1:
        yc = (y1 + y2) / 2
        count = int((x2 - x1 - 0.41) / 0.34) + 1
        for i in range(count):
            rect(cell, "licon", x1 + 0.12 + i * 0.34, yc - 0.085, x1 + 0.29 + i * 0.34, yc + 0.085)
        rect(cell, "li1", x1 + 0.04, yc - 0.085, x1 + 0.37 + (count - 1) * 0.34, yc + 0.085)


class Stack:
    def __init__(self, group, left, right, gate):
        self.w, self.l, _, self.depth = group
        self.left, self.right, self.gate = left, right, gate
        self.length = 2 * END + self.depth * self.l + (self.depth - 1) * SHARED


class Row:
    def __init__(self, kind, stacks, guard=False):
        self.kind, self.stacks, self.guard = kind, stacks, guard


class Column:
    """Rows of stacks above each other, every net brought to a met2 bus on the right."""

    def __init__(self, cell, x0, y0):
        self.cell = cell
        self.x0, self.y = x0, y0
        self.points = {net: [] for net in NETS}
        self.tracks = []
        self.rails = []
        self.right = x0
        self.block_right = x0

    def row(self, row):
        cell = self.cell
        well = "p" if row.kind == "n" else "n"
        rail_net = "VSS" if row.kind == "n" else "VDD"
        ring = TAP_H + TAP_DIFF if row.guard else 0.0
        width = sum(item.length for item in row.stacks) + GAP * (len(row.stacks) - 1)
        x_end = self.x0 + 2 * ring + width
        rail = tap(cell, well, self.x0, self.y, x_end, self.y + TAP_H)
        self.rails.append((rail_net, rail))
        bottom = self.y + TAP_H + TAP_DIFF
        top = bottom + max(item.w for item in row.stacks)

        # devices and the stubs up to the channel
        stubs = []
        x = self.x0 + ring
        for item in row.stacks:
            device = mos(cell, "nlvt" if row.kind == "n" else "plvt", x, bottom, item.l, [item.w],
                         [True] + [False] * (item.depth - 1) + [True])
            strips = device.rows[0]
            for net, pad in ((item.left, strips[0]), (item.right, strips[-1])):
                xc = (pad[0] + pad[2]) / 2
                if net == rail_net:
                    rect(cell, "met1", pad[0], rail[3] - 0.1, pad[2], pad[1] + 0.1)
                elif pad[3] - pad[1] < 0.64:  # a short pad takes its via in the middle
                    stubs.append((net, xc, (pad[1] + pad[3]) / 2))
                else:
                    stubs.append((net, xc, pad[3] - 0.16))
            gate_x = (device.gates[0][0] + device.gates[0][1]) / 2
            stubs.append((item.gate, gate_x, top + GATE_STRAP))
            x += item.length + GAP
        channel = top + FIRST_TRACK
        if row.guard:
            ring_y = top + 0.9
            bare_tap(cell, well, self.x0, ring_y, x_end, ring_y + TAP_H)
            bare_tap(cell, well, self.x0, self.y, self.x0 + TAP_H, ring_y + TAP_H)
            bare_tap(cell, well, x_end - TAP_H, self.y, x_end, ring_y + TAP_H)
            channel = ring_y + TAP_H + 0.45

        # one track for each net of the row
        order = []
        for net, _, _ in stubs:
            if net not in order:
                order.append(net)
        for net, xs, ys in stubs:
            yt = channel + order.index(net) * TRACK_PITCH
            via1(cell, xs, ys)
            via1(cell, xs, yt)
            rect(cell, "met2", xs - 0.15, ys, xs + 0.15, yt)
        for i, net in enumerate(order):
            xs = min(x for n, x, _ in stubs if n == net)
            self.tracks.append((net, xs - 0.16, channel + i * TRACK_PITCH))
        self.right = max(self.right, x_end)
        self.block_right = max(self.block_right, x_end)
        self.y = channel + (len(order) - 1) * TRACK_PITCH + TRACK_W / 2 + 0.3

    def block(self, rows):
        start = self.y
        self.block_right = self.x0
        for row in rows:
            self.row(row)
        if rows[0].kind == "p":
            rect(self.cell, "nwell", self.x0 - 0.305, start - 0.305, self.block_right + 0.305, self.y - 0.3)
        self.y += BLOCK_GAP

    def bus_x(self, net):
        return self.bank + NETS.index(net) * BUS_PITCH

    def finish(self):
        cell = self.cell
        self.bank = self.right + 1.5
        for net, x0, yt in self.tracks:
            xb = self.bus_x(net)
            rect(cell, "met1", x0, yt - TRACK_W / 2, xb + 0.16, yt + TRACK_W / 2)
            via1(cell, xb, yt)
            self.points[net].append(yt)
        for net, rail in self.rails:
            xb = self.bus_x(net)
            yc = (rail[1] + rail[3]) / 2
            rect(cell, "met1", rail[2] - 0.1, yc - 0.17, xb + 0.16, yc + 0.17)
            via1(cell, xb, yc)
            self.points[net].append(yc)

    def join(self, net, y):
        """Lands a met3 line at height y on the net's bus."""
        xb = self.bus_x(net)
        via2(self.cell, xb, y)
        self.points[net].append(y)
        return xb

    def buses(self):
        for net, ys in self.points.items():
            if ys:
                xb = self.bus_x(net)
                rect(self.cell, "met2", xb - BUS_W / 2, min(ys) - 0.19, xb + BUS_W / 2, max(ys) + 0.19)


def half(group):
    w, l, count, depth = group
    return (w / 2, l, count, depth)


def interleave(groups):
    """Spreads several (stack, count) groups evenly over one sequence."""
    total = sum(count for _, count in groups)
    placed = [0] * len(groups)
    sequence = []
    for i in range(total):
        lag = [(i + 1) * count / total - placed[k] for k, (_, count) in enumerate(groups)]
        k = max(range(len(groups)), key=lambda j: lag[j])
        sequence.append(groups[k][0])
        placed[k] += 1
    return sequence


def snake(kind, sequence, per_row):
    rows = []
    for start in range(0, len(sequence), per_row):
        chunk = sequence[start:start + per_row]
        rows.append(Row(kind, chunk if len(rows) % 2 == 0 else chunk[::-1]))
    return rows


def ota_rows(ports, tag):
    inp, inn, outp, outn, ib = ports
    tail, mp, mn = "tail" + tag, "mp" + tag, "mn" + tag
    sinks = interleave([(Stack(OTA_SINK, "VSS", outp, ib), OTA_SINK[2]),
                        (Stack(OTA_SINK, "VSS", outn, ib), OTA_SINK[2])])
    bias = interleave([(Stack(OTA_DIODE, "VSS", ib, ib), OTA_DIODE[2]),
                       (Stack(OTA_TAIL, "VSS", tail, ib), OTA_TAIL[2])])
    # input pair in halves, ABBA
    plus = Stack(half(OTA_INPUT), tail, mp, inp)
    minus = Stack(half(OTA_INPUT), tail, mn, inn)
    nmos = snake("n", sinks, SINK_PER_ROW) + snake("n", bias, BIAS_PER_ROW)
    nmos.append(Row("n", [plus, minus, minus, plus], guard=True))

    # mirrors one a row, outputs in the middle
    mirrors = interleave([(Stack(OTA_MIRROR, "VDD", mp, mp), OTA_MIRROR[2]),
                          (Stack(OTA_MIRROR, "VDD", mn, mn), OTA_MIRROR[2])])
    middle = len(mirrors) // 2
    mirrors[middle:middle] = [Stack(OTA_OUTPUT, "VDD", outp, mp), Stack(OTA_OUTPUT, "VDD", outn, mn)]
    pmos = snake("p", mirrors, 1)
    pmos.append(Row("p", [Stack(OTA_CM, "VDD", outp, "cmc"), Stack(OTA_CM, "VDD", outn, "cmc")]))
    return nmos, pmos


def cmfb_rows():
    bias = interleave([(Stack(CMFB_DIODE, "VSS", "IBC", "IBC"), CMFB_DIODE[2]),
                       (Stack(CMFB_TAIL, "VSS", "taila", "IBC"), CMFB_TAIL[2]),
                       (Stack(CMFB_TAIL, "VSS", "tailb", "IBC"), CMFB_TAIL[2])])
    # both sensing pairs in halves, cross-coupled over two rows
    sense_p = Stack(half(CMFB_PAIR), "taila", "sense", "OUTP")
    ref_p = Stack(half(CMFB_PAIR), "taila", "cmc", "VREF")
    ref_n = Stack(half(CMFB_PAIR), "tailb", "cmc", "VREF")
    sense_n = Stack(half(CMFB_PAIR), "tailb", "sense", "OUTN")
    nmos = snake("n", bias, BIAS_PER_ROW)
    nmos.append(Row("n", [sense_p, ref_p, ref_n, sense_n], guard=True))
    nmos.append(Row("n", [sense_n, ref_n, ref_p, sense_p], guard=True))
    pmos = [Row("p", [Stack(CMFB_LOAD, "VDD", "cmc", "cmc"), Stack(CMFB_LOAD, "VDD", "sense", "sense")])]
    return nmos, pmos


def mim(cell, x, y, along):
    """One unit with its capm corner at (x, y), the top plate's met4 one stripe across it.

    Magic books met4 over capm as wiring capacitance to the bottom plate, which the
    capm top electrode screens in silicon, so the stripe keeps that error small.
    """
    upper(cell, "capm", x, y, x + MIM_SIDE, y + MIM_SIDE)
    middle = MIM_SIDE / 2
    count = int((MIM_SIDE - 0.6 - 0.2) / 2.0) + 1
    first = (MIM_SIDE - (count - 1) * 2.0 - 0.2) / 2
    if along == "x":
        upper(cell, "met4", x + 0.1, y + middle - STRIPE_W / 2, x + MIM_SIDE - 0.1, y + middle + STRIPE_W / 2)
        spots = [(x + first + i * 2.0, y + middle - 0.1) for i in range(count)]
    else:
        upper(cell, "met4", x + middle - STRIPE_W / 2, y + 0.1, x + middle + STRIPE_W / 2, y + MIM_SIDE - 0.1)
        spots = [(x + middle - 0.1, y + first + i * 2.0) for i in range(count)]
    for cx, cy in spots:
        upper(cell, "via3", cx, cy, cx + 0.2, cy + 0.2)


def mim_array(cell, x0, y0, column):
    """Units in columns P N N P, dummies tied to the met3 sheet, which is VSS."""
    pitch = MIM_SIDE + MIM_GAP
    span = 6 * pitch - MIM_GAP
    sheet = (x0, y0, x0 + span + 2 * SHEET_MARGIN, y0 + span + 2 * SHEET_MARGIN)
    ax, ay = x0 + SHEET_MARGIN, y0 + SHEET_MARGIN
    slots = db.Region()
    n_line = sheet[3] + 0.5
    p_line = sheet[3] + 2.5

    # units, each dummy with a tab out to the sheet
    for i in range(6):
        for j in range(6):
            x, y = ax + i * pitch, ay + j * pitch
            mim(cell, x, y, "y" if j in (0, 5) else "x")
            xc, yc = x + MIM_SIDE / 2, y + MIM_SIDE / 2
            if j in (0, 5):
                ty = y - 0.8 if j == 0 else y + MIM_SIDE + 0.8
                upper(cell, "met4", xc - 1.0, ty - 0.4 if j == 0 else ty + 0.4, xc + 1.0,
                      y + 0.2 if j == 0 else y + MIM_SIDE - 0.2)
                for k in (-0.6, 0.0, 0.6):
                    via3(cell, xc + k, ty)
            elif i in (0, 5):
                tx = x - 0.8 if i == 0 else x + MIM_SIDE + 0.8
                upper(cell, "met4", tx - 0.4 if i == 0 else tx + 0.4, yc - 1.0,
                      x + 0.2 if i == 0 else x + MIM_SIDE - 0.2, yc + 1.0)
                for k in (-0.6, 0.0, 0.6):
                    via3(cell, tx, yc + k)

    # straps in the gaps, clear of the plate line that the dummy above shares
    straps = {"OUTP": [], "OUTN": []}
    for i, net, side in ((1, "OUTP", "left"), (2, "OUTN", "left"), (3, "OUTN", "right"), (4, "OUTP", "right")):
        edge = ax + i * pitch + (0.1 if side == "left" else MIM_SIDE - 0.1)
        xs = edge - 0.6 - STRAP_W if side == "left" else edge + 0.6
        top = n_line + 1.0 if net == "OUTN" else p_line + 1.0
        upper(cell, "met4", xs, ay + pitch + 0.1, xs + STRAP_W, top)
        slot = (edge - 1.5, edge - 0.3) if side == "left" else (edge + 0.3, edge + 1.5)
        slots.insert(db.DBox(slot[0], ay + pitch - MIM_GAP / 2, slot[1], sheet[3]).to_itype(0.001))
        for j in range(1, 5):
            yc = ay + j * pitch + MIM_SIDE / 2
            upper(cell, "met4", edge, yc - STRIPE_W / 2, xs if side == "left" else xs + STRAP_W, yc + STRIPE_W / 2)
        straps[net].append(xs + STRAP_W / 2)

    # the sheet, slit under each strap to keep the outputs off VSS
    plate = db.Region(db.DBox(*sheet).to_itype(0.001)) - slots
    cell.shapes(cell.layout().layer(70, 20)).insert(plate)

    # OUTN on met3 and OUTP on met4 over the column, VSS from the sheet
    for xs in straps["OUTN"]:
        via3(cell, xs, n_line + 0.5)
    xn = column.join("OUTN", n_line + 0.5)
    rect(cell, "met3", min(straps["OUTN"]) - 0.5, n_line, xn + 0.2, n_line + 1.0)
    xp = column.join("OUTP", p_line + 0.5)
    via3(cell, xp, p_line + 0.5)
    rect(cell, "met3", xp - 0.3, p_line + 0.2, xp + 0.3, p_line + 0.8)
    upper(cell, "met4", min(straps["OUTP"]) - 0.5, p_line, xp + 0.2, p_line + 1.0)
    xv = column.join("VSS", y0 + 1.5)
    rect(cell, "met3", sheet[2] - 0.5, y0 + 1.0, xv + 0.2, y0 + 2.0)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sieve_lowpass_3k")

    column = Column(cell, 0.0, 0.0)
    column.block([Row("n", [Stack(GATE_CAP, "VSS", "VSS", "OUTP"), Stack(GATE_CAP, "VSS", "VSS", "OUTN")])])
    for rows in cmfb_rows():
        column.block(rows)
    for ports, tag in ((("OUTN", "OUTP", "OUTP", "OUTN", "IB2"), "2"), (("INP", "INN", "OUTP", "OUTN", "IB1"), "1")):
        for rows in ota_rows(ports, tag):
            column.block(rows)
    column.finish()

    width = 6 * (MIM_SIDE + MIM_GAP) - MIM_GAP + 2 * SHEET_MARGIN
    mim_array(cell, -width - 8.0, 0.0, column)
    column.buses()
    for net in PORTS:
        ys = column.points[net]
        label(cell, "met2", column.bus_x(net), (min(ys) + max(ys)) / 2, net)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
