import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

from corner import MeasurementError, first_order_corner
from waves import read_table, tone_phasor

REFERENCE_HZ = 1e3
TEST_HZ = 20e3
# whole periods read at the end of each record, after 1 ms and 0.2 ms of settling
PERIODS = {REFERENCE_HZ: 2, TEST_HZ: 10}


def amplitude(time, signal, frequency, periods):
    if periods % 2:
        raise MeasurementError("the window must split into two halves")
    whole = abs(tone_phasor(time, signal, frequency, periods))
    # the earlier half of the window, against the whole, shows a tone still settling
    early = time <= time[-1] - periods / 2 / frequency * (1 - 1e-9)
    earlier = abs(tone_phasor(time[early], signal[early], frequency, periods // 2))
    return whole, 100.0 * (earlier / whole - 1.0)


def main(folder):
    sweep = read_table(os.path.join(folder, "tone_ac.dat"))
    frequency = np.real(sweep["frequency"])
    if abs(frequency[0] - REFERENCE_HZ) > 1e-6 or abs(frequency[-1] - TEST_HZ) > 1e-6:
        raise MeasurementError("the AC sweep missed its tones")
    ac_ratio = abs(sweep["h20"][-1]) / abs(sweep["h20"][0])

    found = {}
    for frequency, name in ((REFERENCE_HZ, "1k"), (TEST_HZ, "20k")):
        record = read_table(os.path.join(folder, f"tone_{name}.dat"))
        found[name], drift = amplitude(record["time"], record["d20"], frequency, PERIODS[frequency])
        print(f"tone_{name}_mv = {found[name] * 1e3:.5f}")
        print(f"tone_{name}_half_window_pct = {drift:.4f}")
        print(f"tone_{name}_step_us = {np.max(np.diff(record['time'])) * 1e6:.4f}")

    tone_ratio = found["20k"] / found["1k"]
    print(f"tone_ratio = {tone_ratio:.6f}")
    print(f"ac_ratio = {ac_ratio:.6f}")
    print(f"tone_ac_diff_pct = {100.0 * (tone_ratio / ac_ratio - 1.0):.4f}")
    print(f"tone_corner_hz = {first_order_corner(tone_ratio, TEST_HZ, REFERENCE_HZ):.1f}")
    print(f"ac_corner_hz = {first_order_corner(ac_ratio, TEST_HZ, REFERENCE_HZ):.1f}")


if __name__ == "__main__":
    try:
        main(os.environ["SIGNOFF_DIR"])
    except MeasurementError as error:
        print(f"tone bench failed: {error}", file=sys.stderr)
        sys.exit(1)
