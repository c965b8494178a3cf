import itertools
import math
import os
import re
import subprocess
import sys

import numpy as np

from macro_deck import CHANNELS, ROOT, Macro, MeasurementError, check_build, environment
from corner import error_percent
from noise import feedback_copies, feedback_resistance, feedback_xhigh_resistors, xhigh_a2_hz

MODEL_BENCH = os.path.join(ROOT, "build", "model", "model_bench")
PARAMS = "model_params.txt"
# the noise grid and its band, and the band the densities are fitted over
NOISE_POINTS = 10
NOISE_BAND = (1.0, 1e6)
FIT_BAND = (3.0, 400e3)
SUPPLY_HZ = 10e3
CORNER_LINE = re.compile(r"^model corner: code (\d+) channel (\d) running (\S+) Hz analytic (\S+) Hz$", re.MULTILINE)
NOISE_LINE = re.compile(r"^model noise: code (\d+) channel (\d) rms (\S+) V$", re.MULTILINE)


def noise_sweep(macro, output):
    """Input-referred density in A/sqrt(Hz) on the noise grid, and the output's rms over the grid's band."""
    plot = macro.session.run(f"noise {output} isensor dec {NOISE_POINTS} {NOISE_BAND[0]!r} {NOISE_BAND[1]!r}")
    found = re.fullmatch(r"noise(\d+)", plot)
    if not found:
        raise MeasurementError(f"the noise analysis left plot {plot}")
    spectrum = f"noise{int(found.group(1)) - 1}"
    frequency = macro.session.vector(f"{spectrum}.frequency").real
    density = macro.session.vector(f"{spectrum}.inoise_spectrum").real
    if frequency.size != density.size or frequency[0] > FIT_BAND[0] or frequency[-1] < FIT_BAND[1]:
        raise MeasurementError("the noise grid does not cover the fit band")
    return frequency, density, macro.session.scalar(f"{plot}.onoise_total")


def fit_density(frequency, power, scale):
    """white + flicker/f + rise f^2, none below zero, fitted to power over the fit band by least squares
    relative to scale, the channel's whole input-referred power at each point."""
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if np.count_nonzero(band) < 10 or np.any(scale[band] <= 0):
        raise MeasurementError("the noise grid gives too few points to fit")
    basis = np.column_stack([np.ones(np.count_nonzero(band)), 1.0 / frequency[band], frequency[band] ** 2])
    weighted = basis / scale[band, None]
    target = power[band] / scale[band]
    best, best_residual = None, math.inf
    # every subset of the three terms, so that the best fit with no term below zero is found
    for subset in itertools.product((False, True), repeat=3):
        if not any(subset):
            continue
        columns = np.array(subset)
        found, *_ = np.linalg.lstsq(weighted[:, columns], target, rcond=None)
        if np.any(found < 0):
            continue
        residual = float(np.sum((weighted[:, columns] @ found - target) ** 2))
        if residual < best_residual:
            best = np.zeros(3)
            best[columns] = found
            best_residual = residual
    if best is None:
        raise MeasurementError("the noise density fits no sum of white, flicker and rise terms")
    return best


def characterise_noise_and_supply(macro, resistors):
    """Noise figures and supply gains at the tester's code, as lines of the model's parameters, and each
    channel's output noise over the noise band on the transistors."""
    xhigh = xhigh_a2_hz(*feedback_resistance(macro, resistors), macro.temp)

    macro.session.run("ac lin 1 1e3 1e3")
    tia_ohm = abs(macro.probe("v(xdut.vtia) - v(vref)"))
    frequency, tia, _ = noise_sweep(macro, "v(xdut.vtia,vref)")
    white, flicker, rise = fit_density(frequency, tia ** 2, tia ** 2)
    lines = [f"noise_tia_white_a2_hz = {white + xhigh:.12e}", f"noise_tia_flicker_a2 = {flicker:.12e}",
             f"noise_tia_rise_a2_hz3 = {rise:.12e}"]
    output_rms = {}
    for channel, (positive, negative, _) in CHANNELS.items():
        frequency, density, output_rms[channel] = noise_sweep(macro, f"v({positive},{negative})")
        # what the section adds, referred to its own input through the TIA
        white, flicker, rise = fit_density(frequency, (density ** 2 - tia ** 2) * tia_ohm ** 2, density ** 2 * tia_ohm ** 2)
        lines += [f"noise_{channel}_white_v2_hz = {white:.12e}", f"noise_{channel}_flicker_v2 = {flicker:.12e}",
                  f"noise_{channel}_rise_v2_hz3 = {rise:.12e}"]

    macro.session.command("alter isensor ac = 0")
    macro.session.command("alter vdd ac = 1")
    macro.session.run(f"ac lin 1 {SUPPLY_HZ!r} {SUPPLY_HZ!r}")
    for channel, (positive, negative, _) in CHANNELS.items():
        lines.append(f"supply_{channel}_v_v = {abs(macro.probe(f'v({positive}) - v({negative})')):.12e}")
    macro.session.command("alter vdd ac = 0")
    macro.sensor_on()
    return lines, output_rms


def run_model_bench(codes, noise_code):
    """Each channel's corner at each code, and its output noise over the noise band at one code."""
    command = [MODEL_BENCH, "+verilator+quiet", f"+model_params={PARAMS}", "+codes=" + ",".join(map(str, codes)),
               f"+noise_code={noise_code}", f"+noise_band={NOISE_BAND[0]!r},{NOISE_BAND[1]!r}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    print(result.stdout, end="")
    if result.returncode != 0:
        raise MeasurementError(f"the model bench failed: {result.stderr.strip() or result.stdout.strip()[-300:]}")
    names = list(CHANNELS)
    corners = {(int(code), names[int(channel)]): float(running) for code, channel, running, _ in CORNER_LINE.findall(result.stdout)}
    noise = {names[int(channel)]: float(rms) for code, channel, rms in NOISE_LINE.findall(result.stdout) if int(code) == noise_code}
    missing = [(code, channel) for code in codes for channel in CHANNELS if (code, channel) not in corners]
    missing += [("noise", channel) for channel in CHANNELS if channel not in noise]
    if missing:
        raise MeasurementError(f"the model bench gave no figure for {missing}")
    return corners, noise


def main():
    check_build(MODEL_BENCH)
    resistors = feedback_xhigh_resistors(environment("SIGNOFF_NETLIST"))
    lines = ["vdd vdd 0 dc {vdd} ac 0", "isensor vref iin dc 0 ac 0"] + feedback_copies(resistors)

    # characterised at the row's own temperature and supply; the tester then runs on that model
    macro = Macro("field-sieve model against transistors", lines, characterise_at_row=True)
    found = macro.code
    print(f"trim_code = {found}")
    figures, transistor_noise = characterise_noise_and_supply(macro, resistors)
    with open(PARAMS, "a") as handle:
        handle.write("\n".join(figures) + "\n")

    codes = sorted({0, 31, found})
    predicted, model_noise = run_model_bench(codes, found)
    for code in codes:
        macro.set_code(code)
        for channel, corner in macro.corners().items():
            model = predicted[code, channel]
            print(f"code {code}, {channel} channel: model {model:.1f} Hz, transistors {corner:.1f} Hz")
            print(f"fc_err_pct = {error_percent(model, corner):.3f}")
            # the budget's own line for the model: the channel the tester reads, at the code it finds
            if code == found and channel == "20k":
                print(f"fc_err_trimmed_pct = {error_percent(model, corner):.3f}")
    for channel in CHANNELS:
        print(f"code {found}, {channel} channel: output noise {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz, "
              f"model {model_noise[channel] * 1e6:.2f} uV, transistors {transistor_noise[channel] * 1e6:.2f} uV")
        print(f"noise_err_pct = {error_percent(model_noise[channel], transistor_noise[channel]):.3f}")
    macro.session.close()


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
