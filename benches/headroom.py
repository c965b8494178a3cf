import sys

from macro_deck import Macro, MeasurementError, environment, parent_files

# input current for the full swing, 0.2 uApp, so vtia moves 100 mV either way
SWING_A = 0.1e-6
MARGIN_V = 0.05
FET_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")


def exemption(cell, words):
    """Why a fet is meant to leave saturation, or an empty string; by connection, so drawn cells read alike."""
    drain, gate, source, model = words[1], words[2], words[3], words[5]
    if drain == source:
        return "gate capacitor or dummy"
    if cell == "sieve_bias" and model == "sky130_fd_pr__nfet_01v8":
        return "trim switch or start-up kick"
    if cell == "sieve_bias" and gate == "vss":
        return "start-up pull-up"
    if cell == "sieve_bias" and "kick" in (drain, source):
        return "start-up sense, its drain held low"
    return ""


def read_subcircuits(paths):
    cells = {}
    for path in paths:
        name = None
        with open(path) as handle:
            for line in handle:
                words = line.split("$")[0].split()
                if not words:
                    continue
                key = words[0].lower()
                if key == ".subckt":
                    name, cells[words[1].lower()] = words[1].lower(), {"ports": [w.lower() for w in words[2:]], "lines": []}
                elif key == ".ends":
                    name = None
                elif name and key[0] == "x":
                    cells[name]["lines"].append([w.lower() for w in words])
    return cells


def inner_stack_nets(lines):
    """Nets that join two fets of one series stack: drain of one, source of the next, one gate."""
    ends = {}
    for words in lines:
        if len(words) > 5 and words[5] in FET_MODELS:
            drain, gate, source = words[1], words[2], words[3]
            size = tuple(w for w in words[6:] if w.startswith(("w=", "l=")))
            ends.setdefault(drain, []).append(("d", gate, size))
            ends.setdefault(source, []).append(("s", gate, size))
    inner = set()
    for net, uses in ends.items():
        # a self-cascode shares the gate too, but its devices differ in size and both must saturate
        if len(uses) == 2 and {use[0] for use in uses} == {"d", "s"} and uses[0][1:] == uses[1][1:]:
            inner.add(net)
    return inner


def devices(cells, cell, path):
    """Every fet under a cell as (full name, cell, instance, judged, reason)."""
    found = []
    body = cells[cell]
    inner = inner_stack_nets(body["lines"])
    for words in body["lines"]:
        instance = words[0]
        if len(words) > 5 and words[5] in FET_MODELS:
            name = f"m.{path}.{instance}.m{words[5]}"
            reason = exemption(cell, words)
            if not reason and words[1] in inner:
                reason = "inside a series stack"
            if not reason and words[1] == words[2]:
                reason = "diode"
            found.append((name, cell, instance, words[5], reason))
            continue
        child = next((w for w in reversed(words[1:]) if "=" not in w and w in cells), None)
        if child:
            found += devices(cells, child, f"{path}.{instance}")
    return found


def read_margins(macro, fets):
    margins = {}
    for name, *_ in fets:
        vds = abs(macro.probe(f"@{name}[vds]"))
        vdsat = abs(macro.probe(f"@{name}[vdsat]"))
        margins[name] = (vds, vdsat, vds - vdsat)
    return margins


def main():
    netlist = environment("SIGNOFF_NETLIST")
    cells = read_subcircuits([netlist] + parent_files(netlist))
    fets = devices(cells, "field_sieve", "xdut")
    if not fets:
        raise MeasurementError("no fets found under field_sieve")

    lines = ["vdd vdd 0 {vdd}", "isensor vref iin dc 0 ac 0", ".option klu"]
    macro = Macro("field-sieve headroom", lines)
    code = macro.code
    print(f"trim_code = {code}")

    temp, vdd = macro.temp, macro.vdd
    worst = {}
    for current in (SWING_A, -SWING_A):
        macro.session.command(f"alter isensor dc = {current!r}")
        macro.session.run("op")
        for name, values in read_margins(macro, fets).items():
            if name not in worst or values[2] < worst[name][2]:
                worst[name] = values

    print(f"headroom at {temp:g} C, {vdd:g} V, code {code}, input {SWING_A * 1e6:g} uA either way")
    print(f"{'device':64s} {'vds':>7s} {'vdsat':>7s} {'margin':>7s}  note")
    judged = []
    for name, cell, instance, model, reason in fets:
        vds, vdsat, margin = worst[name]
        flag = reason or ("SHORT" if margin < MARGIN_V else "")
        print(f"{name[2:-len(model) - 2]:64s} {vds:7.3f} {vdsat:7.3f} {margin:7.3f}  {flag}")
        if not reason:
            judged.append(margin)
    print(f"headroom_min_mv = {1e3 * min(judged):.1f}")
    print(f"headroom_short_count = {sum(margin < MARGIN_V for margin in judged)}")
    macro.session.close()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
