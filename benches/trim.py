import sys

from macro_deck import CHANNELS, Macro, MeasurementError, environment, subcircuit_lines
from corner import error_percent, first_order_corner, nearer_code

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
MID_CODE = 16
SEARCH_CHANNEL = "20k"
REFERENCE_HZ = 1e3
TEST_HZ = 20e3
HOLD_CONDITIONS = ((0.0, 1.62), (85.0, 1.62), (0.0, 1.98), (85.0, 1.98))

# the bias core diode, printed at every step to show the mismatch draw is kept


def probe_device():
    """The bias core's first nfet, whose threshold is printed at every step to show the draw is kept."""
    for line in subcircuit_lines(environment("SIGNOFF_NETLIST"), "sieve_bias"):
        words = line.split()
        if len(words) > 5 and words[5].lower() == "sky130_fd_pr__nfet_01v8_lvt":
            return f"@m.xdut.xbias.{words[0].lower()}.msky130_fd_pr__nfet_01v8_lvt[vth]"
    raise MeasurementError("sieve_bias has no nfet_01v8_lvt to probe")


def two_tone_corner(macro):
    # ngspice's lin sweep of two points gives one, so both tones are the ends of a 1 kHz grid
    macro.session.run(f"ac lin 20 {REFERENCE_HZ} {TEST_HZ}")
    frequency = macro.session.vector("frequency").real
    if abs(frequency[0] - REFERENCE_HZ) > 1e-6 or abs(frequency[-1] - TEST_HZ) > 1e-6:
        raise MeasurementError("the two-tone sweep missed its tones")
    magnitude = abs(macro.response(SEARCH_CHANNEL))
    return first_order_corner(magnitude[-1] / magnitude[0], TEST_HZ, REFERENCE_HZ)


def measure(macro, code, step, corners, probe):
    macro.set_code(code)
    corners[code] = two_tone_corner(macro)
    print(f"search step {step}: code {code}, 20 kHz channel corner {corners[code]:.1f} Hz")
    print(f"probe_vth_v = {macro.probe(probe):.6f}")


def search(macro, probe):
    """Five binary steps for the highest code at or below 20 kHz, then the nearer of it and the next code."""
    corners = {}
    code = 0
    for step, bit in enumerate((16, 8, 4, 2, 1), start=1):
        measure(macro, code | bit, step, corners, probe)
        if corners[code | bit] <= TEST_HZ:
            code |= bit

    candidates = []
    for candidate in (code, code + 1):
        if candidate > 31:
            continue
        if candidate not in corners:
            measure(macro, candidate, 6, corners, probe)
        candidates.append((candidate, corners[candidate]))
    return nearer_code(candidates, TEST_HZ)[0]


def main(mode):
    if mode not in ("trim", "hold"):
        raise MeasurementError("mode must be trim or hold")
    probe = probe_device()
    # KLU cuts the factor time of every operating point; the noise bench keeps the default solver
    lines = ["vdd vdd 0 {vdd}", "isensor vref iin dc 0 ac 1", ".option klu"]
    macro = Macro(f"field-sieve {mode} search", lines)

    macro.condition(TRIM_TEMP, TRIM_VDD, MID_CODE)
    for channel, corner in macro.corners().items():
        print(f"mid_code_fc_hz_{channel} = {corner:.1f}")
    print(f"probe_vth_v = {macro.probe(probe):.6f}")

    code = search(macro, probe)
    macro.set_code(code)
    trimmed = macro.corners()
    print(f"trim_code = {code}")
    print(f"probe_vth_v = {macro.probe(probe):.6f}")
    for channel, corner in trimmed.items():
        print(f"trimmed_fc_hz_{channel} = {corner:.1f}")
        if mode == "trim":
            print(f"trim_err_pct = {error_percent(corner, CHANNELS[channel][2]):.3f}")

    if mode == "hold":
        for temp, vdd in HOLD_CONDITIONS:
            macro.condition(temp, vdd, code)
            for channel, corner in macro.corners().items():
                print(f"held at {temp:g} C, {vdd:g} V: {channel} corner {corner:.1f} Hz")
                print(f"hold_dev_pct = {error_percent(corner, trimmed[channel]):.3f}")
    macro.session.close()


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except MeasurementError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
