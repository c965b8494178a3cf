import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from devices import CONTACTED, END, GATE_GAP, SHARED, label, mos, rect, tap, via1, via2

# device groups as (w, l, depth)
BIAS = (10.0, 20.0, 2)
SINK = (7.5, 20.0, 2)
INPUT = (0.525, 19.0, 1)
MIRROR = (1.4, 19.5, 6)
MIRROR_END = (1.4, 19.5, 1)
CM_SOURCE = (3.28, 8.0, 4)
LOAD = (4.48, 8.0, 1)
GATE_CAP = (10.0, 12.0, 1)
MIM_SIDE = 33.53

# row geometry from tap to channel
TAP_H = 0.41
TAP_DIFF = 0.35
GAP = 0.8  # keeps neighbouring lvtn 0.44 apart
GATE_STRAP = GATE_GAP + 0.085
FIRST_TRACK = 0.95
TRACK_W = 0.30
TRACK_PITCH = 0.56
BLOCK_GAP = 1.5

# channel of met2 lines between the capacitors and the transistors, left to right. The outputs
# and every high-impedance node have VSS on both sides, and VDD sits next to the transistors.
BANK = ["VSS", "OUTN", "VSS", "OUTP", "VSS", "INP", "INN", "VREF", "IB1", "IB2", "IBC", "tail1", "tail2",
        "taila", "tailb", "sense", "VSS", "mp1", "VSS", "mn1", "VSS", "mp2", "VSS", "mn2", "VSS", "cmc", "VSS", "VDD"]
BANK_PITCH = 0.6
BANK_W = 0.3
SHIELDED = ["OUTN", "OUTP"]
PORTS = ["INP", "INN", "VREF", "OUTP", "OUTN", "IB1", "IB2", "IBC"]
RAIL_H = 2.0

# mim array
MIM_GAP = 3.34
STRAP_W = 0.4
STRIPE_W = 0.5
SHEET_MARGIN = 3.0
UPPER = {"via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "via4": (71, 44), "met5": (72, 20)}


class Stack:
    """One series stack: source side (left), drain side (right) and gate nets; a dummy has all three on its rail."""

    def __init__(self, group, left=None, right=None, gate=None):
        self.w, self.l, self.depth = group
        self.left, self.right, self.gate = left, right, gate
        self.dummy = left is None
        # a dummy has every diffusion contacted and tied down, so its devices drop out of LVS
        self.contacted = [True] * (self.depth + 1) if self.dummy else [True] + [False] * (self.depth - 1) + [True]
        middle = CONTACTED if self.dummy else SHARED
        self.length = 2 * END + self.depth * self.l + (self.depth - 1) * middle


def dummy(group):
    return Stack(group)


def upper(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*UPPER[layer])
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via3(cell, x, y):
    upper(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    upper(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via4(cell, x, y):
    upper(cell, "via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    upper(cell, "met4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    upper(cell, "met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)


class Column:
    """Rows of stacks from the bottom up, each net of a row on a met1 track out to its line in the bank."""

    def __init__(self, cell, bank_x, x0, y0):
        self.cell = cell
        self.bank_x, self.x0, self.y = bank_x, x0, y0
        self.reach = {k: [] for k in range(len(BANK))}
        self.right = x0

    def line(self, net):
        """The bank line of the net nearest the transistors."""
        return max(k for k, name in enumerate(BANK) if name == net)

    def line_x(self, index):
        return self.bank_x + index * BANK_PITCH

    def hook(self, net, y):
        """met1 from the bank line of the net to the column, with its via1."""
        index = self.line(net)
        x = self.line_x(index)
        via1(self.cell, x, y)
        self.reach[index].append(y)
        return x

    def row(self, kind, stacks, tracks, guard=False):
        cell = self.cell
        well = "p" if kind == "n" else "n"
        rail_net = "VSS" if kind == "n" else "VDD"
        ring = TAP_H + TAP_DIFF if guard else 0.0
        width = sum(item.length for item in stacks) + GAP * (len(stacks) - 1)
        x_end = self.x0 + 2 * ring + width
        rail = tap(cell, well, self.x0, self.y, x_end, self.y + TAP_H)
        yc = (rail[1] + rail[3]) / 2
        rect(cell, "met1", self.line_x(self.line(rail_net)), yc - 0.17, self.x0 + 0.2, yc + 0.17)
        self.hook(rail_net, yc)
        bottom = self.y + TAP_H + TAP_DIFF
        top = bottom + max(item.w for item in stacks)

        # devices, their stubs up to the tracks, dummies tied to the rail
        stubs = []
        x = self.x0 + ring
        for item in stacks:
            device = mos(cell, "nlvt" if kind == "n" else "plvt", x, bottom, item.l, [item.w], item.contacted)
            strips = device.rows[0]
            if item.dummy:
                for pad in strips:
                    rect(cell, "met1", pad[0], rail[3] - 0.1, pad[2], pad[1] + 0.1)
                first, strap = strips[0], device.straps["top"]
                rect(cell, "met1", first[0], first[3] - 0.1, strap[0] + 0.3, strap[3])
            else:
                for net, pad in ((item.left, strips[0]), (item.right, strips[-1])):
                    xc = (pad[0] + pad[2]) / 2
                    if net == rail_net:
                        rect(cell, "met1", pad[0], rail[3] - 0.1, pad[2], pad[1] + 0.1)
                    elif pad[3] - pad[1] < 0.64:
                        stubs.append((net, xc, (pad[1] + pad[3]) / 2))
                    else:
                        stubs.append((net, xc, pad[3] - 0.16))
                gate_x = (device.gates[0][0] + device.gates[0][1]) / 2
                stubs.append((item.gate, gate_x, top + GATE_STRAP))
            x += item.length + GAP
        channel = top + FIRST_TRACK
        if guard:
            ring_y = top + 0.9
            tap(cell, well, self.x0, ring_y, x_end, ring_y + TAP_H)
            tap(cell, well, self.x0, rail[3], self.x0 + TAP_H, ring_y)
            tap(cell, well, x_end - TAP_H, rail[3], x_end, ring_y)
            channel = ring_y + TAP_H + 0.45

        # tracks in the order given, VSS ones as shields
        for net, xs, ys in stubs:
            yt = channel + tracks.index(net) * TRACK_PITCH
            via1(cell, xs, ys)
            via1(cell, xs, yt)
            rect(cell, "met2", xs - 0.15, ys, xs + 0.15, yt)
        for i, net in enumerate(tracks):
            yt = channel + i * TRACK_PITCH
            x_line = self.hook(net, yt)
            rect(cell, "met1", x_line - 0.16, yt - TRACK_W / 2, x_end, yt + TRACK_W / 2)
        self.right = max(self.right, x_end)
        self.block_right = max(self.block_right, x_end)
        self.y = channel + (len(tracks) - 1) * TRACK_PITCH + TRACK_W / 2 + 0.3

    def block(self, kind, rows):
        start = self.y
        self.block_right = self.x0
        for stacks, tracks, *guard in rows:
            self.row(kind, stacks, tracks, bool(guard))
        if kind == "p":
            # closing n-tap row, so that the last row's tracks lie between two VDD taps
            self.y += 0.3
            rail = tap(self.cell, "n", self.x0, self.y, self.block_right, self.y + TAP_H)
            self.hook("VDD", (rail[1] + rail[3]) / 2)
            rect(self.cell, "met1", self.line_x(self.line("VDD")), rail[1] + 0.035, self.x0 + 0.2, rail[3] - 0.035)
            self.y += TAP_H
            rect(self.cell, "nwell", self.x0 - 0.305, start - 0.305, self.block_right + 0.305, self.y + 0.305)
        self.y += BLOCK_GAP


def gate_cap_rows():
    positive, negative = Stack(GATE_CAP, "VSS", "VSS", "OUTP"), Stack(GATE_CAP, "VSS", "VSS", "OUTN")
    return [([dummy(GATE_CAP), positive, negative, dummy(GATE_CAP)], ["VSS", "OUTP", "VSS", "OUTN", "VSS"])]


def cmfb_rows():
    d = Stack(BIAS, "VSS", "IBC", "IBC")
    a = Stack(BIAS, "VSS", "taila", "IBC")
    b = Stack(BIAS, "VSS", "tailb", "IBC")
    end = dummy(BIAS)
    tracks = ["VSS", "IBC", "taila", "tailb", "VSS"]
    # diodes and both tails, each group centred on the array
    nmos = [
        ([end, d, a, b, d, end], tracks),
        ([end, b, d, d, a, end], tracks),
        ([end, a, d, d, b, end], tracks),
        ([end, d, b, a, d, end], tracks),
    ]
    # sensing pairs in halves, cross-coupled over two rows
    sense_p = Stack(INPUT, "taila", "sense", "OUTP")
    ref_p = Stack(INPUT, "taila", "cmc", "VREF")
    ref_n = Stack(INPUT, "tailb", "cmc", "VREF")
    sense_n = Stack(INPUT, "tailb", "sense", "OUTN")
    pair = ["VSS", "OUTP", "VSS", "OUTN", "VSS", "VREF", "taila", "tailb", "sense", "VSS", "cmc", "VSS"]
    nmos += [
        ([dummy(INPUT), sense_p, ref_p, ref_n, sense_n, dummy(INPUT)], pair, "guard"),
        ([dummy(INPUT), sense_n, ref_n, ref_p, sense_p, dummy(INPUT)], pair, "guard"),
    ]
    return nmos


def ota_nmos_rows(inp, inn, ib, tag):
    tail, mp, mn = "tail" + tag, "mp" + tag, "mn" + tag
    sp, sn = Stack(SINK, "VSS", "OUTP", ib), Stack(SINK, "VSS", "OUTN", ib)
    d, t = Stack(BIAS, "VSS", ib, ib), Stack(BIAS, "VSS", tail, ib)
    plus, minus = Stack(INPUT, tail, mp, inp), Stack(INPUT, tail, mn, inn)
    bias = ["VSS", ib, tail, "VSS"]
    inputs = ["VSS", inp, "VSS", inn, "VSS", tail, "VSS", mp, "VSS", mn, "VSS"]
    return [
        # output sinks ABBA
        ([dummy(SINK), sp, sn, sn, sp, dummy(SINK)], ["VSS", "OUTP", "VSS", "OUTN", "VSS", ib, "VSS"]),
        # diodes and tail, each centred on the array
        ([dummy(BIAS), d, t, t, d, dummy(BIAS)], bias),
        ([dummy(BIAS), t, d, d, t, dummy(BIAS)], bias),
        ([dummy(BIAS), t, d, d, t, dummy(BIAS)], bias),
        ([dummy(BIAS), d, t, t, d, dummy(BIAS)], bias),
        # input pair in halves ABBA
        ([dummy(INPUT), plus, minus, minus, plus, dummy(INPUT)], inputs, "guard"),
    ]


def mirror_rows(tag):
    """Division mirrors, one stack a row. Each output row sits at the centroid of its own five diode rows
    (rows 0, 3, 4, 7, 11 and 1, 2, 8, 9, 10 about rows 5 and 6)."""
    mp, mn = "mp" + tag, "mn" + tag
    end = dummy(MIRROR_END)
    dp = ([end, Stack(MIRROR, "VDD", mp, mp), end], ["VSS", mp, "VSS"])
    dn = ([end, Stack(MIRROR, "VDD", mn, mn), end], ["VSS", mn, "VSS"])
    op = ([end, Stack(MIRROR, "VDD", "OUTP", mp), end], ["VSS", "OUTP", "VSS", mp, "VSS"])
    on = ([end, Stack(MIRROR, "VDD", "OUTN", mn), end], ["VSS", "OUTN", "VSS", mn, "VSS"])
    spare = ([end, dummy(MIRROR), end], ["VSS"])
    return [spare, dp, dn, dn, dp, dp, op, on, dp, dn, dn, dn, dp, spare]


def pmos_rows():
    loads = ([dummy(LOAD), Stack(LOAD, "VDD", "cmc", "cmc"), Stack(LOAD, "VDD", "sense", "sense"), dummy(LOAD)],
             ["VSS", "cmc", "VSS", "sense", "VSS"])
    # the common-mode sources of both transconductors, ABBA
    p1, n1 = Stack(CM_SOURCE, "VDD", "OUTP", "cmc"), Stack(CM_SOURCE, "VDD", "OUTN", "cmc")
    sources = ([dummy(CM_SOURCE), p1, n1, n1, p1, dummy(CM_SOURCE)], ["VSS", "OUTP", "VSS", "OUTN", "VSS", "cmc", "VSS"])
    return [loads, sources] + mirror_rows("1") + mirror_rows("2")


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


def mim_array(cell, x0, y0):
    """Units in columns P N N P inside a ring of dummies tied to the met3 sheet (VSS), under a met5 VSS shield.

    Returns the sheet and the heights of the met3 lines that carry OUTN and OUTP to the bank.
    """
    pitch = MIM_SIDE + MIM_GAP
    span = 6 * pitch - MIM_GAP
    sheet = (x0, y0, x0 + span + 2 * SHEET_MARGIN, y0 + span + 2 * SHEET_MARGIN)
    ax, ay = x0 + SHEET_MARGIN, y0 + SHEET_MARGIN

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

    # lines above the sheet from the bottom: VSS, OUTN, VSS, OUTP, VSS, all on met3
    above = sheet[3] + 1.4
    heights = {"OUTN": above + 1.0, "OUTP": above + 3.0}
    for k in range(3):
        rect(cell, "met3", sheet[0], above + 2.0 * k - 0.4, sheet[2], above + 2.0 * k + 0.4)

    # straps in the gaps up to their lines, clear of the plate line that the dummy above shares
    slots = db.Region()
    for i, net, side in ((1, "OUTP", "left"), (2, "OUTN", "left"), (3, "OUTN", "right"), (4, "OUTP", "right")):
        edge = ax + i * pitch + (0.1 if side == "left" else MIM_SIDE - 0.1)
        xs = edge - 0.6 - STRAP_W if side == "left" else edge + 0.6
        upper(cell, "met4", xs, ay + pitch + 0.1, xs + STRAP_W, heights[net] + 0.2)
        slot = (edge - 1.5, edge - 0.3) if side == "left" else (edge + 0.3, edge + 1.5)
        slots.insert(db.DBox(slot[0], ay + pitch - MIM_GAP / 2, slot[1], sheet[3]).to_itype(0.001))
        for j in range(1, 5):
            yc = ay + j * pitch + MIM_SIDE / 2
            upper(cell, "met4", edge, yc - STRIPE_W / 2, xs if side == "left" else xs + STRAP_W, yc + STRIPE_W / 2)
        via3(cell, xs + STRAP_W / 2, heights[net])
        rect(cell, "met3", xs + STRAP_W / 2 - 0.2, heights[net] - 0.3, sheet[2], heights[net] + 0.3)

    # the sheet, slit under each strap to keep the outputs off VSS
    plate = db.Region(db.DBox(*sheet).to_itype(0.001)) - slots
    cell.shapes(cell.layout().layer(70, 20)).insert(plate)

    # met5 shield over the whole array and its output lines, on via4 pads along the sheet's
    # left, right and bottom margins, each pad on the sheet through via3
    top = above + 4.4
    upper(cell, "met5", sheet[0], sheet[1], sheet[2], top)
    gaps = [SHEET_MARGIN / 2] + [SHEET_MARGIN + k * pitch - MIM_GAP / 2 for k in range(1, 6)]
    gaps.append(2 * SHEET_MARGIN + span - SHEET_MARGIN / 2)
    pads = [(sheet[0] + SHEET_MARGIN / 2, sheet[1] + g) for g in gaps]
    pads += [(sheet[2] - SHEET_MARGIN / 2, sheet[1] + g) for g in gaps]
    pads += [(sheet[0] + g, sheet[1] + SHEET_MARGIN / 2) for g in gaps[1:-1]]
    for x, y in pads:
        via4(cell, x, y)
        for dx in (-0.3, 0.3):
            for dy in (-0.3, 0.3):
                upper(cell, "via3", x + dx - 0.1, y + dy - 0.1, x + dx + 0.1, y + dy + 0.1)
    return sheet, above, heights


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sieve_lowpass_3k")

    # capacitors on the left, the bank, then the transistors, all above the VSS rail
    y0 = RAIL_H + 1.0
    sheet, above, heights = mim_array(cell, 0.0, y0)
    bank_x = sheet[2] + 3.0
    column = Column(cell, bank_x, bank_x + (len(BANK) - 1) * BANK_PITCH + 2.0, y0)
    column.block("n", gate_cap_rows())
    column.block("n", cmfb_rows())
    column.block("n", ota_nmos_rows("OUTN", "OUTP", "IB2", "2"))
    column.block("n", ota_nmos_rows("INP", "INN", "IB1", "1"))
    column.block("p", pmos_rows())

    # outputs and VSS from the capacitor lines into the bank
    for k in range(3):
        yc = above + 2.0 * k
        x = column.line_x(2 * k)
        rect(cell, "met3", sheet[2] - 0.5, yc - 0.4, x + 0.25, yc + 0.4)
        via2(cell, x, yc)
        column.reach[2 * k].append(yc)
    # the sheet itself to VSS
    x = column.line_x(0)
    rect(cell, "met3", sheet[2] - 0.5, y0 + 1.0, x + 0.25, y0 + 2.0)
    via2(cell, x, y0 + 1.5)
    for net in ("OUTN", "OUTP"):
        x = column.line_x(BANK.index(net))
        rect(cell, "met3", sheet[2] - 0.5, heights[net] - 0.3, x + 0.25, heights[net] + 0.3)
        via2(cell, x, heights[net])
        column.reach[BANK.index(net)].append(heights[net])

    # rails along the bottom and the top, the whole width
    right = column.right + 1.0
    top = max(column.y, above + 6.0) + 1.0
    rect(cell, "met1", 0.0, 0.0, right, RAIL_H)
    rect(cell, "met1", 0.0, top, right, top + RAIL_H)
    label(cell, "met1", 1.0, RAIL_H / 2, "VSS")
    label(cell, "met1", 1.0, top + RAIL_H / 2, "VDD")

    # bank lines: supplies to their rails, ports down to the bottom edge, outputs and their
    # shields at the same length
    shield_top = max(max(column.reach[BANK.index(net)]) for net in SHIELDED) + 1.0
    column_top = max(max(ys) for ys in column.reach.values() if ys)
    for index, net in enumerate(BANK):
        ys = column.reach[index]
        x = column.line_x(index)
        low = min(ys) if ys else y0
        high = max(ys) if ys else y0
        if net == "VSS":
            low = RAIL_H / 2
            via1(cell, x, low)
            high = max(high, shield_top if index <= 4 else column_top)
        elif net == "VDD":
            high = top + RAIL_H / 2
            via1(cell, x, high)
        elif net in PORTS:
            low = 0.0
            if net in SHIELDED:
                high = shield_top
        rect(cell, "met2", x - BANK_W / 2, max(low - 0.16, 0.0), x + BANK_W / 2, high + 0.16)
        if net in PORTS:
            label(cell, "met2", x, 0.1, net)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
