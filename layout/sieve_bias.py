import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from devices import END, HEAD, SHARED, centre, join, label, mos, rect, res, ring, tap, via1, via2

# resistor string
FIXED_UNITS = 24
BITS = [("TRIM4", 16), ("TRIM3", 8), ("TRIM2", 4), ("TRIM1", 2), ("TRIM0", 1)]
UNITS = FIXED_UNITS + sum(units for _, units in BITS)
XHIGH_L, HIGH_L = 1.625, 19.45
STRING_DUMMIES = 2
PITCH = 1.2
TRIM_W, TRIM_L = 8.0, 0.5

# beta multiplier and output reference as two-device stacks on one gate (vn), rows from the bottom
CORE_W, CORE_L = 1.05, 19.0
CORE_ROWS = (["dummy", "out", "out", "out", "out", "k", "k", "ref", "k", "k"]
             + ["k", "k", "ref", "k", "k", "out", "out", "out", "out", "dummy"])
# (source, drain) of each kind
CORE_NETS = {"out": ("VSS", "od"), "k": ("rtop", "kd"), "ref": ("VSS", "md")}
SENSE_W, SENSE_L = 4.2, 9.5

# cascodes as fingers, one row each: (source, drain, finger width)
CASCODE_L = 1.0
N_FINGERS, P_FINGERS = 16, 8
N_CASCODES = [("kd", "vp", 3.0), ("md", "vn", 2.0), ("od", "vpo", 8.0)]
P_CASCODES = [("pd", "vn", 2.5), ("pb", "vp", 2.5)]

KICK_W, KICK_L = 0.42, 2.0
KICK_DRAINS = ["vp", "vpo"]

# pmos: start-up stack folded into two rows, core pair, op-amp units, output stacks
START_W, START_L, START_DEPTH = 0.42, 20.0, 4
PAIR_W, PAIR_L = 2.0, 20.0
OPA_W, OPA_L, OPA_UNITS = 1.0, 20.0, 12
OUT_W, OUT_L, OUT_DEPTH = 4.0, 20.0, 4
OUTPUTS = ["IB3K1", "IB3K2", "IB3KC", "IB20K1", "IB20K2", "IB20KC", "IB100K1", "IB100K2", "IB100KC",
           "IB500_1", "IB500_2", "IB500_C"]

# two halves of each output mirrored about the centre, reference stacks (vpo) spread
OUTPUT_ROWS = (["dummy", "IB3K1", "IB3K2", "IB3KC", "IB500_1", "vpo", "IB20K1", "IB20K2", "IB20KC", "IB500_2", "vpo",
                "IB100K1", "IB100K2", "IB100KC", "IB500_C"]
               + ["IB500_C", "IB100KC", "IB100K2", "IB100K1", "vpo", "IB500_2", "IB20KC", "IB20K2", "IB20K1", "vpo",
                  "IB500_1", "IB3KC", "IB3K2", "IB3K1", "dummy"])
BLOCK_ROWS = 6
LINES = OUTPUTS + ["IBOPA", "vpo", "vp", "vn"]

RING = 0.41
TAP_TO_RES = 0.8
GAP = 0.8


def hline(cell, layer, x1, x2, y, width=0.2):
    return rect(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(cell, layer, x, y1, y2, width=0.2):
    return rect(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def string(cell, x0, y0):
    """The trimmed string with its bypass switches, in a p+ ring whose lower left corner is (x0, y0)."""
    columns = UNITS + 2 * STRING_DUMMIES
    inner = x0 + RING + TAP_TO_RES
    column_x = [inner + c * PITCH for c in range(columns)]

    # bypass switches in series, one gate per bit, between the first two segment ends
    ends = [FIXED_UNITS]
    for _, units in BITS:
        ends.append(ends[-1] + units)
    chain_x = column_x[(ends[0] + ends[1]) // 2 - 2 + STRING_DUMMIES]
    chain_y = y0 + RING + 1.5
    chain = mos(cell, "nfet", chain_x, chain_y, TRIM_L, [TRIM_W], [True] * 6, gate="bottom", split=True)
    for (pin, _), pad in zip(BITS, chain.straps["bottom"]):
        x, y = centre(pad)
        via1(cell, x, y)
        vline(cell, "met2", x, y, y0)
        label(cell, "met2", x, y0 + 0.1, pin)

    # tracks from segment ends to the switches
    chain_top = chain_y + TRIM_W
    track_y = [chain_top + 1.0 + 0.6 * k for k in range(6)]
    high_y = track_y[-1] + 1.0
    xhigh_y = high_y + HIGH_L + 2 * HEAD + 1.3
    top_y = xhigh_y + XHIGH_L + 2 * HEAD + TAP_TO_RES

    for k, unit in enumerate(ends):
        column = unit - 1 + STRING_DUMMIES
        cx = column_x[column] + 0.69 / 2
        strip_x = centre(chain.rows[0][k])[0]
        via1(cell, cx, track_y[k])
        vline(cell, "met2", cx, track_y[k], high_y + HEAD / 2)
        via1(cell, strip_x, chain_top - 0.3)
        via1(cell, strip_x, track_y[k])
        vline(cell, "met2", strip_x, chain_top - 0.3, track_y[k])
        hline(cell, "met1", cx, strip_x, track_y[k])

    # units, each xhigh above its high, joined on met1
    heads = []
    for c, x in enumerate(column_x):
        high = res(cell, "high", x, high_y, HIGH_L)
        xhigh = res(cell, "xhigh", x, xhigh_y, XHIGH_L)
        rect(cell, "met1", x + 0.05, high[1][1], x + 0.64, xhigh[0][3])
        heads.append((high[0], xhigh[1]))
        if c < STRING_DUMMIES or c >= columns - STRING_DUMMIES:
            rect(cell, "met1", x + 0.05, high_y, x + 0.64, xhigh[1][3])

    # jumpers from each unit's foot to the next unit's head
    for c in range(STRING_DUMMIES, columns - STRING_DUMMIES - 1):
        foot, head = centre(heads[c][0]), centre(heads[c + 1][1])
        gap = column_x[c] + 0.69 + (PITCH - 0.69) / 2
        via1(cell, *foot)
        via1(cell, *head)
        hline(cell, "met2", foot[0], gap, foot[1])
        vline(cell, "met2", gap, foot[1], head[1])
        hline(cell, "met2", gap, head[0], head[1])
    last = centre(heads[columns - STRING_DUMMIES - 1][0])
    via1(cell, *last)

    # p+ ring, the body of every unit and the shorted dummies' net
    x1 = column_x[-1] + 0.69 + TAP_TO_RES + RING
    ring(cell, "p", x0, y0, x1, top_y + RING)
    middle = high_y + HIGH_L / 2
    hline(cell, "met1", x0, column_x[STRING_DUMMIES - 1] + 0.5, middle, 0.4)
    hline(cell, "met1", column_x[-STRING_DUMMIES] + 0.2, x1, middle, 0.4)
    hline(cell, "met1", centre(chain.rows[0][5])[0], x1, track_y[5])

    top = centre(heads[STRING_DUMMIES][1])
    return {"rtop": top, "box": (x0, y0, x1, top_y + RING)}


def stub(cell, box, x, via=True, y=None):
    """met1 from a contact strip out to x, with a via1 there if asked."""
    cx, cy = centre(box)
    y = cy if y is None else y
    hline(cell, "met1", cx, x, y)
    if via:
        via1(cell, x, y)
    return y


def link(cell, x1, x2, y, start_on_met1=False):
    """met3 between two met2 points at height y, with a via2 at each end."""
    if start_on_met1:
        via1(cell, x1, y)
    via2(cell, x1, y)
    via2(cell, x2, y)
    hline(cell, "met3", x1, x2, y, 0.3)


def tie_dummies(cell, device, rows, strap):
    """Joins dummy rows to the gate strap: met1 for the row next to it, met2 for any other."""
    x = centre(strap)[0]
    for row in rows:
        y = centre(device.rows[row][0])[1]
        if abs(y - strap[1]) < 1.5:
            rect(cell, "met1", x - 0.1, min(y, strap[1]), x + 0.1, max(y, strap[3]))
        else:
            via1(cell, x, y)
            via1(cell, x, centre(strap)[1])
            vline(cell, "met2", x, y, centre(strap)[1])


def core(cell, x0, y0, x1, lines, rtop_x, rtop_y):
    """Beta multiplier, output reference, cascodes, kick and sense devices in one p+ guard ring."""
    core_x, core_y = rtop_x + 0.8, y0 + RING + 1.0
    # rows 0.3 apart keep the middle ones within 15 um of the ring's taps (LU.2)
    array = mos(cell, "nlvt", core_x, core_y, CORE_L, [CORE_W] * len(CORE_ROWS), [True, False, True],
                row_gap=0.3, dummies=(0, len(CORE_ROWS) - 1))
    tie_dummies(cell, array, (0, len(CORE_ROWS) - 1), array.straps["top"])
    local = {net: array.box[2] + 0.8 + 0.6 * k for k, net in enumerate(["kick", "od", "kd", "md"])}
    reach = {net: [] for net in list(local) + ["rtop"]}
    for row, name in enumerate(CORE_ROWS):
        if name == "dummy":
            continue
        source, drain = CORE_NETS[name]
        if source == "VSS":
            stub(cell, array.rows[row][0], x0 + RING / 2, via=False)
        else:
            reach["rtop"].append(stub(cell, array.rows[row][0], rtop_x))
        reach[drain].append(stub(cell, array.rows[row][-1], local[drain]))
    strap = array.straps["top"]
    link(cell, strap[2] - 0.5, lines["vn"], centre(strap)[1], start_on_met1=True)

    casc_x = local["md"] + 1.8
    casc = mos(cell, "nlvt", casc_x, core_y, CASCODE_L, [w for _, _, w in N_CASCODES], [True] * (N_FINGERS + 1))
    for row, (source, drain, w) in enumerate(N_CASCODES):
        strips, (ya, yb) = casc.rows[row], casc.ys[row]
        join(cell, strips[0::2], y=ya + 0.45)
        hline(cell, "met2", casc_x - 0.6, centre(strips[0])[0], ya + 0.45, 0.14)
        link(cell, casc_x - 0.6, local[source], ya + 0.45)
        reach[source].append(ya + 0.45)
        join(cell, strips[1::2], y=yb - 0.45)
        hline(cell, "met2", centre(strips[-2])[0], casc.box[2] + 0.6, yb - 0.45, 0.14)
        link(cell, casc.box[2] + 0.6, lines[drain], yb - 0.45)
    strap = casc.straps["top"]
    link(cell, strap[2] - 0.5, lines["vn"], centre(strap)[1], start_on_met1=True)

    kick = mos(cell, "nfet", casc.box[2] - KICK_L - 1.7, casc.box[3] + 1.2, KICK_L, [KICK_W] * len(KICK_DRAINS), [True, True])
    for row, net in enumerate(KICK_DRAINS):
        stub(cell, kick.rows[row][-1], x1 - RING / 2, via=False)
        x, y = centre(kick.rows[row][0])
        link(cell, x, lines[net], y, start_on_met1=True)
    strap = kick.straps["top"]
    x, y = strap[0] + 0.3, centre(strap)[1]
    via1(cell, x, y)
    vline(cell, "met2", x, y, y + 1.0)
    link(cell, x, local["kick"], y + 1.0)
    reach["kick"].append(y + 1.0)

    # start-up sense device, one gate long, above the kick devices
    sense = mos(cell, "nlvt", casc_x, y + 2.2, SENSE_L, [SENSE_W], [True, True])
    stub(cell, sense.rows[0][-1], x1 - RING / 2, via=False)
    x, y = centre(sense.rows[0][0])
    link(cell, x, local["kick"], y, start_on_met1=True)
    reach["kick"].append(y)
    link(cell, sense.straps["top"][2] - 0.5, lines["vn"], centre(sense.straps["top"])[1], start_on_met1=True)

    top = max(array.straps["top"][3], sense.straps["top"][3]) + 1.0 + RING
    ring(cell, "p", x0, y0, x1, top)
    reach["kick"].append(top + 0.75)
    for net, x in local.items():
        vline(cell, "met2", x, min(reach[net]), max(reach[net]))
    vline(cell, "met2", rtop_x, rtop_y, max(reach["rtop"]))
    return {"top": top, "kick": local["kick"]}


def pmos(cell, x0, y0, x1, lines, kick_x):
    """Every pmos in one n-well framed by n+ taps: start-up, core pair and cascodes, op-amp units, outputs."""
    left = x0 + RING + 1.6
    strips_y = []
    reach = {net: [] for net in lines}

    # start-up stack, its gate on VSS below
    y = y0 + RING + GAP
    start = mos(cell, "plvt", left, y, START_L, [START_W] * 2, [True] + [False] * (START_DEPTH - 1) + [True], gate="bottom")
    stub(cell, start.rows[0][0], x0 + RING / 2, via=False)
    a, b = start.rows[0][-1], start.rows[1][-1]
    rect(cell, "met1", a[0], a[1], b[2], b[3])
    x, y_kick = centre(start.rows[1][0])
    via1(cell, x, y_kick)
    vline(cell, "met2", x, y_kick, y0 - 0.75)
    link(cell, x, kick_x, y0 - 0.75)
    strap = start.straps["bottom"]
    x = strap[0] + 0.3
    via1(cell, x, centre(strap)[1])
    vline(cell, "met2", x, centre(strap)[1], y0 - 1.7)
    via1(cell, x, y0 - 1.7)
    strips_y.append(start.box[3] + GAP)

    # op-amp units, core pair and pmos cascodes side by side
    y = strips_y[-1] + RING + GAP
    opa = mos(cell, "plvt", left, y, OPA_L, [OPA_W] * (OPA_UNITS + 2), [True, True], dummies=(0, OPA_UNITS + 1))
    tie_dummies(cell, opa, (0, OPA_UNITS + 1), opa.straps["top"])
    for row in range(1, OPA_UNITS + 1):
        stub(cell, opa.rows[row][0], x0 + RING / 2, via=False)
    a, b = opa.rows[1][-1], opa.rows[OPA_UNITS][-1]
    rect(cell, "met1", a[0], a[1], b[2], b[3])
    link(cell, centre(a)[0], lines["IBOPA"], centre(opa.rows[OPA_UNITS - 1][-1])[1], start_on_met1=True)
    reach["IBOPA"].append(centre(opa.rows[OPA_UNITS - 1][-1])[1])
    strap = opa.straps["top"]
    link(cell, strap[2] - 0.5, lines["vpo"], centre(strap)[1], start_on_met1=True)
    reach["vpo"].append(centre(strap)[1])

    pair_x = opa.box[2] + 2.4
    pair = mos(cell, "plvt", pair_x, y, PAIR_L, [PAIR_W] * 4, [True, False, True], dummies=(0, 3))
    tie_dummies(cell, pair, (0, 3), pair.straps["top"])
    for row in (1, 2):
        stub(cell, pair.rows[row][0], pair_x - 0.8)
    via1(cell, pair_x - 0.8, strips_y[-1] + RING / 2)
    vline(cell, "met2", pair_x - 0.8, strips_y[-1] + RING / 2, centre(pair.rows[2][0])[1])

    casc_x = pair.box[2] + 2.4
    casc = mos(cell, "plvt", casc_x, y, CASCODE_L, [w for _, _, w in P_CASCODES], [True] * (P_FINGERS + 1))
    for row, (source, drain, w) in enumerate(P_CASCODES):
        strips, (ya, yb) = casc.rows[row], casc.ys[row]
        join(cell, strips[0::2], y=ya + 0.45)
        x = casc_x - 1.2 + 0.6 * row
        y_from = stub(cell, pair.rows[row + 1][-1], x)
        vline(cell, "met2", x, y_from, ya + 0.45)
        hline(cell, "met2", x, centre(strips[0])[0], ya + 0.45)
        join(cell, strips[1::2], y=yb - 0.45)
        hline(cell, "met2", centre(strips[-2])[0], casc.box[2] + 0.6, yb - 0.45, 0.14)
        link(cell, casc.box[2] + 0.6, lines[drain], yb - 0.45)
        reach[drain].append(yb - 0.45)
    strap, bridge = casc.straps["top"], pair.straps["top"]
    rect(cell, "met1", bridge[2] - 0.3, bridge[1], strap[0] + 0.3, bridge[3])
    rect(cell, "met1", strap[0], strap[1], strap[0] + 0.3, bridge[3])
    link(cell, strap[2] - 0.5, lines["vp"], centre(strap)[1], start_on_met1=True)
    reach["vp"].append(centre(strap)[1])
    strips_y.append(max(opa.straps["top"][3], strap[3]) + GAP - 0.25)

    # output stacks in blocks between tap strips
    for block in range(len(OUTPUT_ROWS) // BLOCK_ROWS):
        y = strips_y[-1] + RING + GAP
        names = OUTPUT_ROWS[block * BLOCK_ROWS:(block + 1) * BLOCK_ROWS]
        dummies = [row for row, name in enumerate(names) if name == "dummy"]
        stacks = mos(cell, "plvt", left, y, OUT_L, [OUT_W] * BLOCK_ROWS, [True] + [False] * (OUT_DEPTH - 1) + [True],
                     dummies=dummies)
        for row, name in enumerate(names):
            net = "vpo" if name == "dummy" else name
            if name != "dummy":
                stub(cell, stacks.rows[row][0], x0 + RING / 2, via=False)
            reach[net].append(stub(cell, stacks.rows[row][-1], lines[net]))
        reach["vpo"].append(stub(cell, stacks.straps["top"], lines["vpo"]))
        strips_y.append(stacks.straps["top"][3] + GAP - 0.25)

    top = strips_y[-1] + RING
    ring(cell, "n", x0, y0, x1, top)
    for y in strips_y[:-1]:
        tap(cell, "n", x0 + RING, y, x1 - RING, y + RING)
    rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, top + 0.18)
    for net in OUTPUTS + ["IBOPA"]:
        vline(cell, "met2", lines[net], min(reach[net]), top - 0.1)
        label(cell, "met2", lines[net], top - 0.2, net)
    label(cell, "met1", x0 + RING / 2, top - 1.0, "VDD")
    return {"top": top, "reach": reach}


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sieve_bias")
    resistors = string(cell, 0, 0)
    right = RING + 1.6 + 2 * END + OUT_DEPTH * OUT_L + (OUT_DEPTH - 1) * SHARED + 1.0
    lines = {net: right + 0.6 * k for k, net in enumerate(LINES)}
    x1 = right + 0.6 * (len(LINES) - 1) + GAP + RING
    bottom = resistors["box"][3] + 1.0
    bias = core(cell, 0, bottom, x1, lines, *resistors["rtop"])
    via1(cell, *resistors["rtop"])
    rect(cell, "met1", 0, resistors["box"][3] - RING, RING, bottom + RING)
    mirrors = pmos(cell, 0, bias["top"] + 1.5, x1, lines, bias["kick"])
    reach = mirrors["reach"]
    for net in ("vpo", "vp", "vn"):
        vline(cell, "met2", lines[net], bottom, max(reach[net]))
    label(cell, "met1", RING / 2, bottom + 1.0, "VSS")
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
