import argparse
import csv
import datetime
import math
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

from corner import MeasurementError

CONFIG = pathlib.Path("signoff/fieldsieve.toml")
LIMITS = pathlib.Path("signoff/fieldsieve.limits.toml")

# name, process, supply, temperature, passives, what it crosses
CROSSINGS = (
    ("slow_cold", "ss", 1.98, 0, "high", "slow and cold at 1.98 V, the locked slow corner being at 1.62 V"),
    ("slow_hot", "ss", 1.62, 85, "high", "slow and hot at 1.62 V"),
    ("fast_hot", "ff", 1.62, 85, "low", "fast and hot at 1.62 V"),
    ("slow_passives_low", "ss", 1.62, 0, "low", "slow transistors, resistors and capacitors low"),
    ("fast_passives_high", "ff", 1.98, 85, "high", "fast transistors, resistors and capacitors high"),
)

# the macro through the TIA and every section at the trimmed code, then the TIA, section and bias blocks
BENCHES = ("ac", "tia_loop", "cmfb_loop", "startup")
TRIM_CODE = re.compile(r"^\s*trim_code\s*=\s*(\d+)\s*$", re.MULTILINE)
VERDICT = re.compile(r"^row (\w+), (met|missed|not measured)\b")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise MeasurementError(f"cannot write {value!r} to a configuration")


def passive_sheets(limits):
    """The xhigh_po sheet value that the locked corners give each passive corner."""
    sheets = {}
    for corner in limits["corner"]:
        sheets[corner.get("res", "typical")] = corner["params"]["xhigh_rs"]
    if set(sheets) != {"typical", "high", "low"}:
        raise MeasurementError("the locked corners do not give a sheet value for typical, high and low passives")
    return sheets


def rows(limits):
    """The locked rows judged by the crossing benches, each run once at the crossing's own conditions."""
    found = []
    for row in limits["spec"]:
        if row.get("stretch") or row["figure"].split(".")[0] not in BENCHES:
            continue
        kept = {key: value for key, value in row.items() if key not in ("at", "corners", "samples", "reason", "statistic")}
        found.append(kept)
    missing = set(BENCHES) - {row["figure"].split(".")[0] for row in found}
    if missing:
        raise MeasurementError(f"no locked row reads bench {', '.join(sorted(missing))}")
    return found


def configuration(config_text, limits):
    """The project's configuration with the crossings as its corners, in place of the locked file."""
    lines = [line for line in config_text.splitlines() if not line.startswith("include")]
    text = [f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}", ""] + lines + [""]
    sheets = passive_sheets(limits)
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        text += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd!r}", f"temp = {temp!r}",
                 f'res = "{passives}"', f'cap = "{passives}"', f"params = {{xhigh_rs = {sheets[passives]!r}}}", ""]
    for row in rows(limits):
        text.append("[[spec]]")
        text += [f"{key} = {toml_value(value)}" for key, value in row.items()]
        text.append("")
    return "\n".join(text)


def read_values(path):
    """Figures of the rows by crossing, from signoff's values.csv."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                number = float(record["value"])
            except (KeyError, ValueError):
                raise MeasurementError(f"values.csv holds a row that is not a figure: {record}")
            if not math.isfinite(number):
                raise MeasurementError(f"row {record['row']} at {record['where']} is not finite")
            crossing = record["where"].split()[0]
            values.setdefault((record["row"], crossing), []).append(number)
    return values


def read_verdicts(text, names):
    """signoff's own verdict on each row, from what signoff sim printed for one crossing."""
    verdicts = {}
    for line in text.splitlines():
        found = VERDICT.match(line)
        if found and found.group(1) in names:
            verdicts[found.group(1)] = found.group(2)
    missing = [name for name in names if name not in verdicts]
    if missing:
        raise MeasurementError(f"signoff printed no verdict for row {', '.join(missing)}")
    return verdicts


def trim_code(folder, crossing):
    log = pathlib.Path(folder) / crossing / "spec" / "ac" / crossing / "run.log"
    codes = TRIM_CODE.findall(log.read_text(errors="replace")) if log.is_file() else []
    return codes[0] if len(codes) == 1 else "none"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def write_rst(path, limits, values, verdicts, folder, crossings, command, date):
    judged = rows(limits)
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench ran once at each crossing of process, temperature, supply and passives below, "
        "on the netlists that the project's configuration gives (extracted where a block is drawn): "
        "the ac bench (the whole macro at the code that the tester task finds on the model of the same draw), tia_loop and startup (codes 0 and 31) "
        "and cmfb_loop. Each cell gives the range over the values the bench printed and signoff's verdict on the row.",
        "",
        f"The table was made on {date} by ``make crossings`` (``{command}``).",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - What it crosses",
        "     - Process",
        "     - Supply",
        "     - Temperature",
        "     - Passives",
        "     - Code",
    ] + [f"     - {row['name']} ({limit_text(row)})" for row in judged]
    failed = 0
    for name, process, vdd, temp, passives, about in crossings:
        lines += [f"   * - {name}", f"     - {about}", f"     - {process}", f"     - {vdd:g} V", f"     - {temp:g} °C",
                  f"     - {passives}", f"     - {trim_code(folder, name)}"]
        for row in judged:
            numbers = values.get((row["name"], name), [])
            verdict = verdicts[name][row["name"]]
            failed += verdict != "met"
            span = "" if not numbers else f"{min(numbers):.5g} to {max(numbers):.5g}, "
            lines.append(f"     - {span}{verdict}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", help="crossings to run, with commas between them")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--tabulate-only", action="store_true", help="read the runs already in --out")
    options = parser.parse_args(argv)

    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    crossings = CROSSINGS
    if options.only:
        wanted = options.only.split(",")
        crossings = tuple(crossing for crossing in CROSSINGS if crossing[0] in wanted)
        if len(crossings) != len(wanted):
            raise MeasurementError(f"unknown crossing among {options.only}")

    out = pathlib.Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    config = out / "crossings.toml"
    config.write_text(configuration(CONFIG.read_text(), limits))
    runs = out / "runs"
    names = [row["name"] for row in rows(limits)]
    values, verdicts = {}, {}
    for crossing in crossings:
        name = crossing[0]
        folder = runs / name
        log = runs / f"{name}.log"
        if not options.tabulate_only:
            command = ["signoff", "sim", str(config), *BENCHES, "--corner", name, "-j", str(options.cores),
                       "--out", str(folder)]
            print(" ".join(command), flush=True)
            # a missed row still leaves its values and verdict, so the table, not the exit status, tells
            result = subprocess.run(command, check=False, capture_output=True, text=True)
            log.write_text(result.stdout + result.stderr)
        if not log.is_file():
            raise MeasurementError(f"crossing {name} has no log of its run")
        verdicts[name] = read_verdicts(log.read_text(), names)
        values_file = folder / "spec" / "values.csv"
        if values_file.is_file():
            values.update(read_values(values_file))

    arguments = sys.argv[1:] if argv is None else argv
    invoked = shlex.join(["scripts/crossings.py"] + [word for word in arguments if word != "--tabulate-only"])
    failed = write_rst(options.doc, limits, values, verdicts, runs, crossings, invoked, datetime.date.today().isoformat())
    print(f"{len(crossings)} crossings, {failed} cells without a met row; wrote {options.doc}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"crossings failed: {error}", file=sys.stderr)
        sys.exit(1)
