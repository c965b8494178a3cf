import math
import os
import re
import sys

import numpy as np

from macro_deck import Macro, MeasurementError, environment, subcircuit_lines, xhigh_scale

BOLTZMANN = 1.380649e-23
START_HZ = 1.0
STOP_HZ = 1e5
DENSITY_FILE = "noise_density.dat"


def feedback_xhigh_resistors(netlist_path):
    """Geometry of every xhigh_po resistor in the TIA feedback cell, which may hold none."""
    found, resistors = [], 0
    for line in subcircuit_lines(netlist_path, "sieve_tia_feedback"):
        words = line.split()
        if len(words) > 4 and words[4].lower().startswith("sky130_fd_pr__res_"):
            resistors += 1
            if words[4].lower() == "sky130_fd_pr__res_xhigh_po":
                found.append(" ".join(words[5:]))
    if not resistors:
        raise MeasurementError("no resistor found in sieve_tia_feedback")
    return found


def feedback_copies(resistors):
    """Deck lines that copy each xhigh_po of the feedback alone, and the feedback cell whole, each read at 1 uA."""
    lines = []
    for index, geometry in enumerate(resistors):
        lines += [f"xcopy{index} copy{index} 0 0 sky130_fd_pr__res_xhigh_po {geometry}", f"icopy{index} 0 copy{index} dc 1u"]
    return lines + ["xfeedback_copy feedback_copy 0 0 sieve_tia_feedback", "ifeedback_copy 0 feedback_copy dc 1u"]


def feedback_resistance(macro, resistors):
    """The feedback's xhigh_po share and its whole resistance in ohm, from an operating point of the copies."""
    macro.session.run("op")
    xhigh_ohm = sum(macro.session.scalar(f"v(copy{index})") / 1e-6 for index in range(len(resistors)))
    return xhigh_ohm, macro.session.scalar("v(feedback_copy)") / 1e-6


def xhigh_a2_hz(xhigh_ohm, feedback_ohm, temp):
    """The xhigh_po bodies are silent in ngspice, so their 4kT/R is referred to the input through Rf by hand."""
    return 4 * BOLTZMANN * (temp + 273.15) * xhigh_ohm / feedback_ohm ** 2


def spectrum_plot(total_plot):
    """The density plot that ngspice makes just before the plot of a noise analysis's totals."""
    found = re.fullmatch(r"noise(\d+)", total_plot)
    if not found or int(found.group(1)) < 2:
        raise MeasurementError(f"the noise analysis left plot {total_plot}, not a plot of totals")
    return f"noise{int(found.group(1)) - 1}"


def write_density(path, frequency, simulated, xhigh):
    """Input-referred density in A/sqrt(Hz), in the layout of ngspice's wrdata."""
    if frequency.size < 2 or frequency.shape != simulated.shape:
        raise MeasurementError("the noise spectrum has no matching frequency and density vectors")
    total = np.hypot(simulated, xhigh)
    columns = np.column_stack([frequency, simulated, np.full_like(simulated, xhigh), total])
    if not np.all(np.isfinite(columns)):
        raise MeasurementError("the noise spectrum holds a non-finite value")
    np.savetxt(path, columns, fmt="%.6e", header="frequency in_sim in_xhigh in_total", comments="")


def main():
    temp = float(environment("SIGNOFF_TEMP"))
    resistors = feedback_xhigh_resistors(environment("SIGNOFF_NETLIST"))

    lines = ["vdd vdd 0 {vdd}", "isensor vref iin dc 0 ac 0"] + feedback_copies(resistors)
    macro = Macro("field-sieve input-referred noise", lines)
    print(f"trim_code = {macro.code}")
    xhigh_ohm, feedback_ohm = feedback_resistance(macro, resistors)

    plot = macro.session.run(f"noise v(out100p,out100n) isensor dec 20 {START_HZ} {STOP_HZ}")
    simulated = macro.session.scalar(f"{plot}.inoise_total")

    xhigh_density = math.sqrt(xhigh_a2_hz(xhigh_ohm, feedback_ohm, temp))
    xhigh = xhigh_density * math.sqrt(STOP_HZ - START_HZ)
    total = math.hypot(simulated, xhigh)

    spectrum = spectrum_plot(plot)
    write_density(os.path.join(environment("SIGNOFF_DIR"), DENSITY_FILE),
                  macro.session.vector(f"{spectrum}.frequency").real,
                  macro.session.vector(f"{spectrum}.inoise_spectrum").real, xhigh_density)

    print(f"feedback_mohm = {feedback_ohm / 1e6:.4f}")
    print(f"feedback_xhigh_mohm = {xhigh_ohm / 1e6:.4f}")
    print(f"xhigh_scale = {xhigh_scale(temp):.4f}")
    print(f"in_sim_na = {simulated * 1e9:.4f}")
    print(f"in_xhigh_na = {xhigh * 1e9:.4f}")
    print(f"in_rms_na = {total * 1e9:.4f}")
    macro.session.close()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
