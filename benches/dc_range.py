import sys

from macro_deck import Macro, MeasurementError
from corner import error_percent

# DC sensor current into IIN, in nA; positive flows in
CURRENTS_NA = (10, 15, 20, 25, 50, 100, 200, -10, -15, -20, -25, -50, -100, -200)
SHIFT_LIMIT_PCT = 1.0


def in_range(currents, shifts):
    """The largest current of one sign up to which every channel stays within the limit, or 0 if none does."""
    reached = 0
    for current in sorted(currents, key=abs):
        if max(abs(shift) for shift in shifts[current].values()) > SHIFT_LIMIT_PCT:
            break
        reached = current
    return reached


def main():
    macro = Macro("field-sieve corner shift with a dc sensor current", ["vdd vdd 0 {vdd}", "isensor vref iin dc 0 ac 0", ".option klu"])
    print(f"trim_code = {macro.code}")
    reference = macro.corners()
    for channel, corner in reference.items():
        print(f"dc 0 nA: {channel} corner {corner:.1f} Hz")

    shifts = {}
    for current in CURRENTS_NA:
        macro.session.command(f"alter isensor dc = {current * 1e-9!r}")
        macro.session.check(f"setting {current} nA")
        shifts[current] = {}
        for channel, corner in macro.corners().items():
            shift = error_percent(corner, reference[channel])
            shifts[current][channel] = shift
            print(f"dc {current} nA: {channel} corner {corner:.1f} Hz, {shift:+.3f} % from none")
            print(f"dc_shift_pct = {shift:.3f}")
    macro.session.close()

    lowest = in_range([current for current in CURRENTS_NA if current < 0], shifts)
    highest = in_range([current for current in CURRENTS_NA if current > 0], shifts)
    print(f"dc range for every corner within {SHIFT_LIMIT_PCT:g} %: {lowest} to {highest} nA of those swept")
    print(f"dc_min_na = {lowest}")
    print(f"dc_max_na = {highest}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
