import math
import os
import re
import subprocess
import sys

from macro_deck import CHANNELS, ROOT, Macro, MeasurementError, check_build, environment
from corner import error_percent
from noise import BOLTZMANN, feedback_xhigh_resistors

MODEL_BENCH = os.path.join(ROOT, "build", "model", "model_bench")
PARAMS = "model_params.txt"
NOISE_HZ = 1e3
SUPPLY_HZ = 10e3
CORNER_LINE = re.compile(r"^model corner: code (\d+) channel (\d) running (\S+) Hz analytic (\S+) Hz$", re.MULTILINE)


def density_at(macro, output, frequency_hz):
    """Input-referred noise density in A/sqrt(Hz) at one frequency, for an output as ngspice names it."""
    plot = macro.session.run(f"noise {output} isensor dec 1 {frequency_hz!r} {10 * frequency_hz!r}")
    found = re.fullmatch(r"noise(\d+)", plot)
    if not found:
        raise MeasurementError(f"the noise analysis left plot {plot}")
    spectrum = f"noise{int(found.group(1)) - 1}"
    if abs(macro.session.vector(f"{spectrum}.frequency").real[0] - frequency_hz) > 1e-6 * frequency_hz:
        raise MeasurementError("the noise analysis missed its frequency")
    return float(macro.session.vector(f"{spectrum}.inoise_spectrum").real[0])


def characterise_noise_and_supply(macro, resistor_count):
    """Noise densities and supply gains at the tester's code, as lines of the model's parameters."""
    macro.session.run("op")
    xhigh_ohm = sum(macro.session.scalar(f"v(copy{index})") / 1e-6 for index in range(resistor_count))
    feedback_ohm = macro.session.scalar("v(feedback_copy)") / 1e-6
    # the xhigh_po bodies are silent in ngspice, so their 4kT/R is added through Rf by hand
    xhigh_a2_hz = 4 * BOLTZMANN * (macro.temp + 273.15) * xhigh_ohm / feedback_ohm ** 2

    macro.session.run(f"ac lin 1 {NOISE_HZ!r} {NOISE_HZ!r}")
    tia_ohm = abs(macro.probe("v(xdut.vtia) - v(vref)"))
    tia = density_at(macro, "v(xdut.vtia,vref)", NOISE_HZ)
    lines = [f"noise_tia_a2_hz = {tia ** 2 + xhigh_a2_hz:.12e}"]
    for channel, (positive, negative, _) in CHANNELS.items():
        channel_density = density_at(macro, f"v({positive},{negative})", NOISE_HZ)
        # what the section adds, referred to its own input through the TIA
        section = (channel_density ** 2 - tia ** 2) * tia_ohm ** 2
        if section < 0:
            raise MeasurementError(f"the {channel} channel is quieter than the TIA that feeds it")
        lines.append(f"noise_{channel}_v2_hz = {section:.12e}")

    macro.session.command("alter isensor ac = 0")
    macro.session.command("alter vdd ac = 1")
    macro.session.run(f"ac lin 1 {SUPPLY_HZ!r} {SUPPLY_HZ!r}")
    for channel, (positive, negative, _) in CHANNELS.items():
        lines.append(f"supply_{channel}_v_v = {abs(macro.probe(f'v({positive}) - v({negative})')):.12e}")
    macro.session.command("alter vdd ac = 0")
    macro.sensor_on()
    return lines


def model_corners(codes):
    result = subprocess.run([MODEL_BENCH, f"+model_params={PARAMS}", "+codes=" + ",".join(map(str, codes))],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout, end="")
    if result.returncode != 0:
        raise MeasurementError(f"the model bench failed: {result.stderr.strip() or result.stdout.strip()[-300:]}")
    corners = {}
    for code, channel, running, analytic in CORNER_LINE.findall(result.stdout):
        corners[int(code), list(CHANNELS)[int(channel)]] = float(running)
    missing = [(code, channel) for code in codes for channel in CHANNELS if (code, channel) not in corners]
    if missing:
        raise MeasurementError(f"the model bench gave no corner for {missing}")
    return corners


def main():
    check_build(MODEL_BENCH)
    resistors = feedback_xhigh_resistors(environment("SIGNOFF_NETLIST"))
    lines = ["vdd vdd 0 dc {vdd} ac 0", "isensor vref iin dc 0 ac 0"]
    for index, geometry in enumerate(resistors):
        lines += [f"xcopy{index} copy{index} 0 0 sky130_fd_pr__res_xhigh_po {geometry}", f"icopy{index} 0 copy{index} dc 1u"]
    lines += ["xfeedback_copy feedback_copy 0 0 sieve_tia_feedback", "ifeedback_copy 0 feedback_copy dc 1u"]

    # characterised at the row's own temperature and supply; the tester then runs on that model
    macro = Macro("field-sieve model against transistors", lines, characterise_at_row=True)
    found = macro.code
    print(f"trim_code = {found}")
    with open(PARAMS, "a") as handle:
        handle.write("\n".join(characterise_noise_and_supply(macro, len(resistors))) + "\n")

    codes = sorted({0, 31, found})
    predicted = model_corners(codes)
    for code in codes:
        macro.set_code(code)
        for channel, corner in macro.corners().items():
            model = predicted[code, channel]
            print(f"code {code}, {channel} channel: model {model:.1f} Hz, transistors {corner:.1f} Hz")
            print(f"fc_err_pct = {error_percent(model, corner):.3f}")
    macro.session.close()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
