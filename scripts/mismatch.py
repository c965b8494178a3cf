"""Trim bench over mismatch samples at each process corner, tabulated for doc/mismatch.rst."""

import argparse
import csv
import datetime
import math
import pathlib
import re
import shlex
import subprocess
import sys

from corner import MeasurementError

CHANNELS = ("3k", "20k", "100k", "500")
CORNERS = ("tt", "slow", "fast")
CONFIG = "signoff/fieldsieve.toml"
RUN_FOLDER = re.compile(r"_sample_(\d+)$")
VALUE = re.compile(r"^\s*(trim_code|trim_err_pct)\s*=\s*(\S+)\s*$")


class Sample:
    def __init__(self, corner, draw, code=None, errors=None, failure=None):
        self.corner = corner
        self.draw = draw
        self.code = code
        self.errors = errors
        self.failure = failure


def parse_log(text):
    """The code and the three channel errors that one trim run printed, or the reason it gave none."""
    codes, errors = [], []
    for line in text.splitlines():
        found = VALUE.match(line)
        if not found:
            continue
        try:
            number = float(found.group(2))
        except ValueError:
            raise MeasurementError(f"{found.group(1)} reads {found.group(2)!r}, not a number")
        if not math.isfinite(number):
            raise MeasurementError(f"{found.group(1)} is not finite")
        (codes if found.group(1) == "trim_code" else errors).append(number)

    if not codes and not errors:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        reasons = [line for line in lines if "failed" in line.lower()] or lines[-1:]
        return None, None, reasons[-1] if reasons else "the run printed nothing"
    if len(codes) != 1 or len(errors) != len(CHANNELS):
        raise MeasurementError(f"a run printed {len(codes)} codes and {len(errors)} errors, not 1 and {len(CHANNELS)}")
    code = codes[0]
    if code != int(code) or not 0 <= code <= 31:
        raise MeasurementError(f"trim code {code:g} is not a code from 0 to 31")
    return int(code), dict(zip(CHANNELS, errors)), None


def read_corner(folder, corner, count):
    """Every sample of one corner, a run that left no log or no result counted as failed."""
    runs = {}
    bench = pathlib.Path(folder) / "spec" / "trim"
    if bench.is_dir():
        for run in bench.iterdir():
            found = RUN_FOLDER.search(run.name)
            if found and run.name.startswith(corner + "_"):
                runs[int(found.group(1))] = run
    if len(runs) > count:
        raise MeasurementError(f"{corner} has {len(runs)} runs, more than the {count} asked for")

    samples = []
    for draw in sorted(runs):
        log = runs[draw] / "command.log"
        if not log.is_file():
            samples.append(Sample(corner, draw, failure="the run left no log"))
            continue
        code, errors, failure = parse_log(log.read_text(errors="replace"))
        samples.append(Sample(corner, draw, code, errors, failure))
    for _ in range(count - len(runs)):
        samples.append(Sample(corner, None, failure="no run folder"))
    return samples


def statistics(samples):
    """Mean, sigma and mean -/+ 3 sigma of each channel's error over the passing samples, and the code range."""
    passing = [sample for sample in samples if sample.failure is None]
    summary = {"samples": len(samples), "failed": len(samples) - len(passing)}
    codes = [sample.code for sample in passing]
    summary["codes"] = (min(codes), max(codes)) if codes else None
    for channel in CHANNELS:
        values = [sample.errors[channel] for sample in passing]
        if len(values) < 2:
            summary[channel] = None
            continue
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        summary[channel] = (mean, sigma, mean - 3 * sigma, mean + 3 * sigma)
    return summary


def write_csv(path, samples):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "sample", "draw", "code"] + [f"err_{channel}_pct" for channel in CHANNELS] + ["failure"])
        for corner in CORNERS:
            rows = [sample for sample in samples if sample.corner == corner]
            for index, sample in enumerate(rows, start=1):
                draw = "" if sample.draw is None else sample.draw
                if sample.failure is None:
                    errors = [f"{sample.errors[channel]:.3f}" for channel in CHANNELS]
                    writer.writerow([corner, index, draw, sample.code] + errors + [""])
                else:
                    writer.writerow([corner, index, draw, "", "", "", "", sample.failure])


def write_rst(path, csv_name, samples, command, count, seed, date):
    lines = [
        "Trim over mismatch",
        "==================",
        "",
        "On each mismatch sample at each process corner, the trim bench characterised the model from the "
        "transistors at 27 °C and 1.8 V, ran the tester task on it in Verilator, and measured every section's "
        "corner error on the transistors at the code the task found, on the netlists that the project's configuration gives "
        "(extracted where a block is drawn). A sample whose run failed or crashed stays in the table "
        "with its reason and is left out of the statistics.",
        "",
        f"The table was made on {date} by ``make mismatch`` (``{command}``), which runs "
        f"``signoff sim {CONFIG} trim --corner CORNER --samples {count} --seed {seed}`` for each corner.",
        "",
        ".. list-table:: Corner error after trim, in percent",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Section",
        "     - Samples",
        "     - Failed",
        "     - Mean",
        "     - Sigma",
        "     - Mean - 3 sigma",
        "     - Mean + 3 sigma",
        "     - Codes",
    ]
    for corner in CORNERS:
        summary = statistics([sample for sample in samples if sample.corner == corner])
        codes = "none" if summary["codes"] is None else f"{summary['codes'][0]} to {summary['codes'][1]}"
        for channel in CHANNELS:
            figures = summary[channel]
            if figures is None:
                cells = ["too few"] * 4
            else:
                mean, sigma, low, high = figures
                cells = [f"{mean:+.3f}", f"{sigma:.3f}", f"{low:+.3f}", f"{high:+.3f}"]
            lines += [f"   * - {corner}", f"     - {channel[:-1]} kHz", f"     - {summary['samples']}",
                      f"     - {summary['failed']}"] + [f"     - {cell}" for cell in cells] + [f"     - {codes}"]
    lines += [
        "",
        "Every sample, with its draw (the seed signoff gave it), its code and each section's error:",
        "",
        ".. csv-table::",
        f"   :file: {csv_name}",
        "   :header-rows: 1",
        "",
    ]
    pathlib.Path(path).write_text("\n".join(lines))


def run_corner(corner, count, seed, folder, cores):
    command = ["signoff", "sim", CONFIG, "trim", "--corner", corner, "--samples", str(count),
               "--seed", str(seed), "-j", str(cores), "--out", str(folder)]
    print(" ".join(command), flush=True)
    # a row that fails still leaves its runs, so the exit status is not the verdict here
    subprocess.run(command, check=False)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seed", type=int, default=5)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--doc", default="doc/mismatch")
    parser.add_argument("--tabulate-only", action="store_true", help="read the runs already in --out")
    options = parser.parse_args(argv)
    if options.samples < 2:
        raise MeasurementError("statistics need at least two samples")

    samples = []
    for corner in CORNERS:
        folder = pathlib.Path(options.out) / corner
        if not options.tabulate_only:
            run_corner(corner, options.samples, options.seed, folder, options.cores)
        samples += read_corner(folder, corner, options.samples)

    doc = pathlib.Path(options.doc)
    command = shlex.join(["scripts/mismatch.py", "--samples", str(options.samples), "--seed", str(options.seed)])
    write_csv(doc.with_suffix(".csv"), samples)
    write_rst(doc.with_suffix(".rst"), doc.with_suffix(".csv").name, samples, command, options.samples, options.seed,
              datetime.date.today().isoformat())
    failed = sum(sample.failure is not None for sample in samples)
    print(f"{len(samples)} samples, {failed} failed; wrote {doc.with_suffix('.rst')} and {doc.with_suffix('.csv')}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"mismatch table failed: {error}", file=sys.stderr)
        sys.exit(1)
