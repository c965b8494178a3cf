"""Writes doc/trim.png, each section's corner error after trim per process corner, from doc/mismatch.csv."""

import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from corner import MeasurementError, finite_number  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SECTIONS = ("3k", "20k", "100k", "500")
NAMES = {"3k": "3 kHz", "20k": "20 kHz", "100k": "100 kHz", "500": "500 Hz"}
HEADER = ["corner", "sample", "draw", "code"] + [f"err_{section}_pct" for section in SECTIONS] + ["failure"]
LIMIT_PCT = 4.0


def read_samples(path):
    """Errors of every passing sample and the count of failed ones, per corner."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    if not rows or rows[0] != HEADER:
        raise MeasurementError(f"{path} does not begin with the header {','.join(HEADER)}")

    errors = {corner: {section: [] for section in SECTIONS} for corner in CORNERS}
    failed = {corner: 0 for corner in CORNERS}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise MeasurementError(f"line {line}: {len(row)} fields, not {len(HEADER)}")
        record = dict(zip(HEADER, row))
        corner = record["corner"]
        if corner not in errors:
            raise MeasurementError(f"line {line}: unknown corner {corner!r}")
        if record["failure"]:
            if any(record[f"err_{section}_pct"] for section in SECTIONS):
                raise MeasurementError(f"line {line}: a failed sample holds errors")
            failed[corner] += 1
            continue
        code = finite_number(record["code"], f"line {line}: code")
        if code != int(code) or not 0 <= code <= 31:
            raise MeasurementError(f"line {line}: code {record['code']} is not a code from 0 to 31")
        for section in SECTIONS:
            errors[corner][section].append(finite_number(record[f"err_{section}_pct"], f"line {line}: err_{section}_pct"))

    present = [corner for corner in CORNERS if failed[corner] or errors[corner][SECTIONS[0]]]
    if not any(errors[corner][SECTIONS[0]] for corner in CORNERS):
        raise MeasurementError(f"{path} holds no passing sample")
    return present, errors, failed


def main(output, table):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    corners, errors, failed = read_samples(table)
    # a fixed spread, so the plot is the same on every run
    spread = np.random.default_rng(1)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for position, corner in enumerate(corners):
        for offset, section, color in zip((-0.3, -0.1, 0.1, 0.3), SECTIONS, ("C0", "C1", "C2", "C3")):
            values = errors[corner][section]
            places = position + offset + spread.uniform(-0.06, 0.06, len(values))
            axes.plot(places, values, ".", color=color, markersize=4,
                      label=NAMES[section] if position == 0 else None)
    for limit in (-LIMIT_PCT, LIMIT_PCT):
        axes.axhline(limit, color="k", linewidth=0.8)
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xticks(range(len(corners)))
    axes.set_xticklabels([f"{corner}\n{len(errors[corner][SECTIONS[0]])} samples, {failed[corner]} failed"
                          for corner in corners], fontsize=8)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    reach = max([1.25 * LIMIT_PCT] + [1.1 * abs(value) for corner in corners for section in SECTIONS
                                        for value in errors[corner][section]])
    axes.set_ylim(-reach, reach)
    axes.set_ylabel("corner error after trim (%)")
    axes.set_title(f"Each section's corner error after trim at 27 °C and 1.8 V, limits ±{LIMIT_PCT:g} %", fontsize=8)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right", ncol=3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasurementError as error:
        print(f"trim plot failed: {error}", file=sys.stderr)
        sys.exit(1)
