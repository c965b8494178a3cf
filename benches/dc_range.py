import sys

from macro_deck import Macro, MeasurementError
from corner import error_percent

# DC sensor current into IIN, in nA; positive flows in
CURRENTS_NA = (10, 25, 50, 100, 200, -10, -25, -50, -100, -200)


def main():
    macro = Macro("field-sieve corner shift with a dc sensor current", ["vdd vdd 0 {vdd}", "isensor vref iin dc 0 ac 0", ".option klu"])
    print(f"trim_code = {macro.code}")
    reference = macro.corners()
    for current in CURRENTS_NA:
        macro.session.command(f"alter isensor dc = {current * 1e-9!r}")
        macro.session.check(f"setting {current} nA")
        for channel, corner in macro.corners().items():
            print(f"dc {current} nA: {channel} corner {corner:.1f} Hz")
            print(f"dc_shift_pct = {error_percent(corner, reference[channel]):.3f}")
    macro.session.close()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
