"""Runs the thd bench over input amplitude at tt, slow and fast and writes doc/thd.png and doc/thd.csv."""

import argparse
import csv
import datetime
import math
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from corner import MeasurementError, finite_number  # noqa: E402

CONFIG = "signoff/fieldsieve.toml"
CORNERS = ("tt", "slow", "fast")
SECTIONS = ("3k", "20k", "100k", "500")
NAMES = {"3k": "3 kHz", "20k": "20 kHz", "100k": "100 kHz", "500": "500 Hz"}
AMPLITUDES_UAPP = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6)
LIMIT_PCT = 3.0
ROW_UAPP = 0.2
RUN_FOLDER = re.compile(r"^([a-z]+)_amplitude_")
AMPLITUDE = re.compile(r"^\s*amplitude_uapp\s*=\s*(\S+)\s*$", re.MULTILINE)
THD = re.compile(r"^\s*thd_pct\s*=\s*(\S+)\s*$", re.MULTILINE)


def sweep_command(folder, cores):
    peaks = ",".join(f"{uapp / 2:g}u" for uapp in AMPLITUDES_UAPP)
    return ["signoff", "sim", CONFIG, "thd", "--corner", ",".join(CORNERS), "--at", f"amplitude={peaks}",
            "-j", str(cores), "--out", str(folder)]


def read_run(run):
    """The amplitude that one run's deck printed and the THD of each section that its post script printed."""
    try:
        deck_log = (run / "run.log").read_text(errors="replace")
        post_log = (run / "post.log").read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{run}: {error.strerror}, so the run did not finish") from None
    amplitudes = AMPLITUDE.findall(deck_log)
    values = THD.findall(post_log)
    if len(amplitudes) != 1 or len(values) != len(SECTIONS):
        raise MeasurementError(f"{run}: printed {len(amplitudes)} amplitudes and {len(values)} THD figures, "
                               f"not 1 and {len(SECTIONS)}")
    return (finite_number(amplitudes[0], f"{run}: amplitude_uapp"),
            [finite_number(value, f"{run}: thd_pct") for value in values])


def read_sweep(folder):
    """Every corner's THD per section against amplitude, each expected run present and complete."""
    bench = pathlib.Path(folder) / "spec" / "thd"
    if not bench.is_dir():
        raise MeasurementError(f"no thd runs in {folder}")
    table = {corner: {} for corner in CORNERS}
    for run in sorted(bench.iterdir()):
        found = RUN_FOLDER.match(run.name)
        if not found or found.group(1) not in table:
            raise MeasurementError(f"{run} is not a run of this sweep")
        amplitude, values = read_run(run)
        key = round(amplitude, 6)
        if key in table[found.group(1)]:
            raise MeasurementError(f"{run}: a second run at {amplitude} uApp")
        table[found.group(1)][key] = values
    for corner in CORNERS:
        missing = [uapp for uapp in AMPLITUDES_UAPP if round(uapp, 6) not in table[corner]]
        if missing or len(table[corner]) != len(AMPLITUDES_UAPP):
            raise MeasurementError(f"{corner} lacks runs at {missing} uApp or holds others")
    return {corner: sorted(runs.items()) for corner, runs in table.items()}


def crossing(rows, section_index):
    """The amplitude where THD first reaches the limit, interpolated on log scales."""
    for (low_uapp, low), (high_uapp, high) in zip(rows, rows[1:]):
        below, above = low[section_index], high[section_index]
        if below < LIMIT_PCT <= above:
            share = math.log(LIMIT_PCT / below) / math.log(above / below)
            return math.exp(math.log(low_uapp) + share * math.log(high_uapp / low_uapp))
    if rows[0][1][section_index] >= LIMIT_PCT:
        raise MeasurementError("THD is over the limit at the smallest amplitude, so the sweep must start lower")
    raise MeasurementError("THD never reaches the limit, so the sweep must go higher")


def write_csv(path, table, command, date):
    with open(path, "w", newline="") as handle:
        handle.write(f"# made on {date} by scripts/plot_thd.py (make thd-sweep), which ran {' '.join(command)}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "amplitude_uapp"] + [f"thd_{section}_pct" for section in SECTIONS])
        for corner in CORNERS:
            for amplitude, values in table[corner]:
                writer.writerow([corner, f"{amplitude:g}"] + [f"{value:.4f}" for value in values])


def plot(path, table):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        amplitudes = [amplitude for amplitude, _ in table[corner]]
        for index, (section, color) in enumerate(zip(SECTIONS, ("C0", "C1", "C2", "C3"))):
            axes.plot(amplitudes, [values[index] for _, values in table[corner]], style, color=color, marker=".",
                      label=f"{NAMES[section]} section" if corner == "tt" else None)
    axes.axhline(LIMIT_PCT, color="k", linewidth=0.8, label=f"limit, {LIMIT_PCT:g} %")
    axes.axvline(ROW_UAPP, color="grey", linewidth=0.8, linestyle="-.", label=f"row's amplitude, {ROW_UAPP:g} µApp")
    axes.set_yscale("log")
    axes.set_xlabel("input amplitude at 1 kHz (µApp)")
    axes.set_ylabel("THD (%)")
    axes.set_title("THD per section at the trimmed code (solid tt, dashed slow, dotted fast)", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/thd-sweep")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--png", default="doc/thd.png")
    parser.add_argument("--csv", default="doc/thd.csv")
    parser.add_argument("--plot-only", action="store_true", help="read the runs already in --out")
    options = parser.parse_args(argv)

    command = sweep_command(options.out, options.cores)
    if not options.plot_only:
        print(" ".join(command), flush=True)
        # the sweep goes past the row's limit on purpose, so signoff's verdict is not read here;
        # every run must still leave its figures below
        subprocess.run(command, check=False)

    table = read_sweep(options.out)
    for corner in CORNERS:
        levels = [f"{NAMES[section]} {crossing(table[corner], index):.3f}" for index, section in enumerate(SECTIONS)]
        print(f"{corner}: THD reaches {LIMIT_PCT:g} % at " + ", ".join(levels) + " uApp")
    write_csv(options.csv, table, command, datetime.date.today().isoformat())
    plot(options.png, table)
    print(f"wrote {options.png} and {options.csv}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"THD sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
