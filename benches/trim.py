import sys

from macro_deck import CHANNELS, Macro, MeasurementError, environment, subcircuit_lines
from corner import error_percent

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
HOLD_CONDITIONS = ((0.0, 1.62), (85.0, 1.62), (0.0, 1.98), (85.0, 1.98))


def probe_device():
    """A bias nfet on vn with its source at VSS, whose threshold is printed to show which draw was trimmed.

    Its bias does not move with the code, unlike a cascode's or a K device's, so only the draw could move it.
    """
    for line in subcircuit_lines(environment("SIGNOFF_NETLIST"), "sieve_bias"):
        words = [word.lower() for word in line.split()]
        if len(words) > 5 and words[5] == "sky130_fd_pr__nfet_01v8_lvt" and words[2] == "vn" and "vss" in (words[1], words[3]):
            return f"@m.xdut.xbias.{words[0]}.msky130_fd_pr__nfet_01v8_lvt[vth]"
    raise MeasurementError("sieve_bias has no nfet_01v8_lvt on vn with its source at VSS to probe")


def print_common_modes(macro, temp, vdd):
    for channel, offset in macro.common_modes().items():
        print(f"common mode at {temp:g} C, {vdd:g} V: {channel} output {offset:+.2f} mV from VREF")
        print(f"cm_offset_mv = {offset:.3f}")


def main(mode):
    if mode not in ("trim", "hold"):
        raise MeasurementError("mode must be trim or hold")
    probe = probe_device()
    # KLU cuts the factor time of every operating point; the noise bench keeps the default solver
    lines = ["vdd vdd 0 {vdd}", "isensor vref iin dc 0 ac 0", ".option klu"]
    # the tester's code on the model of this draw, replayed here at 27 C and 1.8 V
    macro = Macro(f"field-sieve {mode}", lines)
    code = macro.code
    # the production trim leaves the macro at the row's conditions with its code set
    if (macro.temp, macro.vdd) != (TRIM_TEMP, TRIM_VDD):
        macro.condition(TRIM_TEMP, TRIM_VDD, code)
    trimmed = macro.corners()
    print(f"trim_code = {code}")
    print(f"probe_vth_v = {macro.probe(probe):.6f}")
    for channel, corner in trimmed.items():
        print(f"trimmed_fc_hz_{channel} = {corner:.1f}")
        if mode == "trim":
            print(f"trim_err_pct = {error_percent(corner, CHANNELS[channel][2]):.3f}")

    if mode == "hold":
        print_common_modes(macro, TRIM_TEMP, TRIM_VDD)
        for temp, vdd in HOLD_CONDITIONS:
            macro.condition(temp, vdd, code)
            for channel, corner in macro.corners().items():
                print(f"held at {temp:g} C, {vdd:g} V: {channel} corner {corner:.1f} Hz")
                print(f"hold_dev_pct = {error_percent(corner, trimmed[channel]):.3f}")
            print_common_modes(macro, temp, vdd)
    macro.session.close()


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except MeasurementError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
