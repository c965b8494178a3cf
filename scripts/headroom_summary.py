"""The headroom listing reduced to the worst judged device of each block at each crossing."""

import re
import sys

from corner import MeasurementError

HEADING = re.compile(r"^headroom at (.+)$")
ROW = re.compile(r"^(xdut\.\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s*(.*)$")
SUMMARY = re.compile(r"^headroom_(min_mv|short_count) = (\S+)$")


def block_of(device):
    """The block a device sits in: the instance under the macro, with a section's transconductor or CMFB."""
    parts = device.split(".")
    if len(parts) < 3:
        raise MeasurementError(f"device {device} sits in no block")
    if parts[1].startswith("xlowpass") and len(parts) > 3:
        return f"{parts[1]}.{parts[2]}"
    return parts[1]


def summarise(lines):
    """Crossing heading, then (block, device, vds, vdsat, margin) of each block's worst judged device."""
    crossings, current = [], None
    for line in lines:
        line = line.rstrip("\n")
        heading = HEADING.match(line)
        if heading:
            current = {"name": heading.group(1), "worst": {}, "figures": {}}
            crossings.append(current)
            continue
        row = ROW.match(line)
        if row and current is not None:
            device, vds, vdsat, margin, note = row.groups()
            if note.strip():
                continue
            block = block_of(device)
            margin = float(margin)
            if block not in current["worst"] or margin < current["worst"][block][3]:
                current["worst"][block] = (device, float(vds), float(vdsat), margin)
            continue
        figure = SUMMARY.match(line)
        if figure and current is not None:
            current["figures"][figure.group(1)] = figure.group(2)
    if not crossings:
        raise MeasurementError("the listing holds no crossing")
    for crossing in crossings:
        if not crossing["worst"] or set(crossing["figures"]) != {"min_mv", "short_count"}:
            raise MeasurementError(f"the crossing at {crossing['name']} is incomplete")
    return crossings


def main(paths):
    lines = []
    for path in paths:
        try:
            with open(path) as handle:
                lines += handle.readlines()
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    for crossing in summarise(lines):
        print(f"\nheadroom at {crossing['name']}")
        print(f"least margin {crossing['figures']['min_mv']} mV, {crossing['figures']['short_count']} devices under 50 mV")
        print(f"{'block':28s} {'worst device':44s} {'vds':>7s} {'vdsat':>7s} {'margin':>7s}")
        for block in sorted(crossing["worst"]):
            device, vds, vdsat, margin = crossing["worst"][block]
            print(f"{block:28s} {device:44s} {vds:7.3f} {vdsat:7.3f} {margin:7.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        print(f"headroom summary failed: {error}", file=sys.stderr)
        sys.exit(1)
