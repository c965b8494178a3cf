import math
import sys

import numpy as np

from macro_deck import CHANNELS, Macro, MeasurementError
from corner import check_passband, corner_frequency, error_percent

REFERENCE_V = 0.9
REFERENCE_OFFSETS_MV = (-100, -50, -25, 25, 50, 100)
SOURCE_OHMS = (1e3, 10e3, 100e3)
GAIN_HZ = 100.0
NOISE_START_HZ = 1.0
NOISE_STOP_HZ = 1e5

# trim levels pulled in from the rails, at the two codes that put every switch off or on
TRIM_CODES = (0, 31)
TRIM_MARGINS_V = (0.1, 0.2, 0.4)
CAPACITANCE_HZ = 1e6


def readings(macro):
    """Each channel's corner and its transimpedance at 100 Hz, from one sweep."""
    frequency = macro.sweep()
    point = int(np.argmin(np.abs(np.log10(frequency / GAIN_HZ))))
    if not math.isclose(frequency[point], GAIN_HZ, rel_tol=1e-6):
        raise MeasurementError(f"the sweep has no point at {GAIN_HZ:g} Hz")
    corners, gains = {}, {}
    for channel in CHANNELS:
        response = macro.response(channel)
        check_passband(channel, abs(response[0]))
        corners[channel] = corner_frequency(frequency, response)
        gains[channel] = 20 * math.log10(abs(response[point]))
    return corners, gains


def print_shifts(label, corners, gains, reference):
    reference_corners, reference_gains = reference
    for channel in CHANNELS:
        shift = error_percent(corners[channel], reference_corners[channel])
        print(f"{label}: {channel} corner {corners[channel]:.1f} Hz ({shift:+.3f} %), "
              f"{gains[channel]:.3f} dBOhm at 100 Hz ({gains[channel] - reference_gains[channel]:+.3f} dB)")


def tia_offset_mv(macro):
    """The TIA output less VREF, from the operating point that common_modes leaves as the current plot."""
    return 1e3 * macro.probe("v(xdut.vtia) - v(vref)")


def set_trim_levels(macro, code, margin):
    for bit in range(5):
        level = macro.vdd - margin if code >> bit & 1 else margin
        macro.session.command(f"alter vtrim{bit} dc = {level!r}")
    macro.session.check(f"setting code {code} at {margin} V from the rails")


def reference_level(macro, offset_mv, nominal):
    macro.session.command(f"alter vreference dc = {REFERENCE_V + offset_mv / 1e3!r}")
    macro.session.check(f"moving VREF by {offset_mv} mV")
    corners, gains = readings(macro)
    print_shifts(f"vref {offset_mv:+d} mV", corners, gains, nominal)
    for channel, offset in macro.common_modes().items():
        print(f"vref {offset_mv:+d} mV: {channel} output common mode {offset:+.2f} mV from VREF")
    print(f"vref {offset_mv:+d} mV: tia output {tia_offset_mv(macro):+.2f} mV from VREF")


def source_impedance(macro, ohms):
    macro.session.command(f"alter rreference = {ohms!r}")
    macro.session.check(f"setting the VREF source to {ohms:g} ohm")
    plot = macro.session.run(f"noise v(out100p,out100n) isensor dec 20 {NOISE_START_HZ} {NOISE_STOP_HZ}")
    noise = macro.session.scalar(f"{plot}.inoise_total")
    print(f"vref source {ohms / 1e3:g} kohm: input noise {noise * 1e9:.4f} nA rms, 1 Hz to 100 kHz, 100k channel")


def trim_levels(macro):
    for code in TRIM_CODES:
        set_trim_levels(macro, code, 0.0)
        reference = readings(macro)
        for margin in TRIM_MARGINS_V:
            set_trim_levels(macro, code, margin)
            corners, gains = readings(macro)
            print_shifts(f"code {code}, trim levels {margin:g} V from the rails", corners, gains, reference)
    set_trim_levels(macro, macro.code, 0.0)


def trim_capacitance(macro):
    """Each trim pin's capacitance from the AC current of its source, which sees the pin through 1 kohm."""
    for bit in range(5):
        macro.session.command(f"alter vtrim{bit} ac = 1")
        macro.session.run(f"ac lin 1 {CAPACITANCE_HZ!r} {CAPACITANCE_HZ!r}")
        current = complex(macro.session.vector(f"i(vtrim{bit})")[0])
        macro.session.command(f"alter vtrim{bit} ac = 0")
        macro.session.check(f"reading TRIM{bit}")
        # the series 1 kohm is real, so it drops out of the reactance
        capacitance = 1 / (2 * math.pi * CAPACITANCE_HZ * abs((1 / current).imag))
        print(f"trim{bit} input capacitance {capacitance * 1e15:.1f} fF at code {macro.code}")


def main():
    macro = Macro("field-sieve reference, source impedance and trim levels", ["vdd vdd 0 {vdd}", "isensor vref iin dc 0 ac 0"])
    print(f"trim_code = {macro.code}")
    nominal = readings(macro)
    print_shifts("vref +0 mV", *nominal, nominal)

    for offset_mv in REFERENCE_OFFSETS_MV:
        reference_level(macro, offset_mv, nominal)
    macro.session.command(f"alter vreference dc = {REFERENCE_V!r}")

    # the sensor stimulus stays on for .noise, which refers the output to it
    for ohms in SOURCE_OHMS:
        source_impedance(macro, ohms)
    macro.session.command(f"alter rreference = {SOURCE_OHMS[0]!r}")
    macro.session.check("restoring the VREF source")

    trim_levels(macro)
    macro.session.command("alter isensor ac = 0")
    trim_capacitance(macro)
    macro.session.close()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
