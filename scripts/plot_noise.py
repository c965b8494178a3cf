"""Writes doc/noise.png from the noise bench's input-referred density at tt, slow and fast."""

import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from corner import MeasurementError  # noqa: E402
from waves import read_table  # noqa: E402

CORNERS = ("tt", "slow", "fast")
TOTAL = re.compile(r"^in_rms_na\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_corner(build, corner):
    run = pathlib.Path(build) / "spec" / "noise" / corner
    table = read_table(run / "noise_density.dat")
    for name in ("frequency", "in_total"):
        if name not in table:
            raise MeasurementError(f"{run}: the density file has no column {name}")
    if np.any(table["in_total"] <= 0) or np.any(np.diff(table["frequency"]) <= 0):
        raise MeasurementError(f"{run}: the density must be positive over rising frequencies")
    try:
        totals = TOTAL.findall((run / "command.log").read_text(errors="replace"))
    except OSError as error:
        raise MeasurementError(f"{run}: {error.strerror}") from None
    if len(totals) != 1:
        raise MeasurementError(f"{run}: the bench printed {len(totals)} totals, not one")
    return table["frequency"], table["in_total"], float(totals[0])


def main(output, build):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, style, color in zip(CORNERS, ("-", "--", ":"), ("C0", "C1", "C2")):
        frequency, density, total = read_corner(build, corner)
        axes.loglog(frequency, density, style, color=color, label=f"{corner}, {total:.3f} nA rms from 1 Hz to 100 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (A/√Hz)")
    axes.set_title("Input-referred current noise of the 100 kHz section at the trimmed code", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2])
    except MeasurementError as error:
        print(f"noise plot failed: {error}", file=sys.stderr)
        sys.exit(1)
