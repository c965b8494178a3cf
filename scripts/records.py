"""Long fluctuation records through the model, reduced to per-channel variances for doc/records.rst."""

import argparse
import datetime
import math
import pathlib
import shlex
import subprocess
import sys

from corner import MeasurementError
from variance import COVERAGE, band_power, channel_variances, compare, predicted_variance, read_record

CORNERS = ("tt", "slow", "fast")
PARAMS = "tests/cases/model_params_{corner}.txt"

# record column, response table suffix, name in the document
CHANNELS = (("out3", "3k", "3 kHz"), ("out20", "20k", "20 kHz"), ("out100", "100k", "100 kHz"), ("out500", "500", "500 Hz"))

# about thirty time constants of the 500 Hz section
SETTLE_SECONDS = 10e-3


class Outcome:
    def __init__(self, corner, notes=None, comparisons=None, noise_share=None, failure=None):
        self.corner = corner
        self.notes = notes or {}
        self.comparisons = comparisons or []
        self.noise_share = noise_share
        self.failure = failure


def note(notes, name):
    if name not in notes:
        raise MeasurementError(f"the record does not state {name}")
    try:
        value = float(notes[name])
    except ValueError:
        raise MeasurementError(f"the record's {name} reads {notes[name]!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"the record's {name} is not a positive number")
    return value


def lorentzian(level, corner_hz):
    return lambda frequency: level / (1.0 + (frequency / corner_hz) ** 2)


def reduce(record_path, response_path):
    """Each channel's measured variance against the prediction from the model's own |H|^2 and noise."""
    notes, variances = channel_variances(record_path, [column for column, _, _ in CHANNELS], SETTLE_SECONDS)
    source = lorentzian(note(notes, "s0_a2_hz"), note(notes, "lorentzian_hz"))
    nyquist = note(notes, "sample_hz") / 2.0
    own_noise = notes.get("noise_on") == "1"

    _, table = read_record(response_path)
    comparisons, shares = [], []
    for column, suffix, _ in CHANNELS:
        for name in (f"response_{suffix}", f"noise_{suffix}"):
            if name not in table:
                raise MeasurementError(f"{response_path} has no column {name}")
        if "frequency" not in table:
            raise MeasurementError(f"{response_path} has no column frequency")
        measured = variances[column]
        band = (1.0 / measured.seconds, nyquist)
        noise = table[f"noise_{suffix}"] if own_noise else None
        prediction = predicted_variance(table["frequency"], table[f"response_{suffix}"], source, band, noise)
        comparisons.append(compare(column, measured, prediction))
        if own_noise:
            shares.append(band_power(table["frequency"], table[f"noise_{suffix}"], band) / prediction.variance)
    return notes, comparisons, max(shares) if shares else None


def run_bench(bench, params, corner, folder, samples, keep, source_seed, model_seed):
    record = folder / f"{corner}.txt"
    response = folder / f"{corner}_response.txt"
    for path in (record, response):
        path.unlink(missing_ok=True)
    command = [str(bench), f"+model_params={params.format(corner=corner)}", f"+record={record}",
               f"+response={response}", f"+samples={samples}", f"+keep={keep}", f"+source_seed={source_seed}",
               f"+seed={model_seed}"]
    print(shlex.join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        lines = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        reasons = [line for line in lines if "fatal" in line.lower() or "error" in line.lower()] or lines[-1:]
        raise MeasurementError(f"the bench stopped with status {result.returncode}: "
                               + (reasons[0] if reasons else "it printed nothing"))
    return record, response


def millivolts_sq(value):
    return f"{value * 1e6:.4g}"


def write_rst(path, outcomes, command, options, date):
    tt = next((outcome.notes for outcome in outcomes if "s0_a2_hz" in outcome.notes), {})
    if tt:
        density = float(tt["s0_a2_hz"])
        rms = math.sqrt(density * math.pi * float(tt["lorentzian_hz"]) / 2.0)
        level = f"{density:.3g} A²/Hz ({math.sqrt(density) * 1e9:.3g} nA/√Hz, {rms * 1e9:.3g} nA rms in all)"
    else:
        level = "not recorded"
    corner = f"{float(tt['lorentzian_hz']) / 1e3:.4g} kHz" if tt else "not recorded"
    rate = float(tt["sample_hz"]) if tt else math.nan
    lines = [
        "Fluctuation records",
        "===================",
        "",
        "The records bench (``model/records_bench.sv``) drives IIN of the model with a Lorentzian sensor current "
        f"S(f) = S0 / (1 + (f/fL)²), with S0 = {level} and fL = {corner}, made as white Gaussian noise through an "
        "exact first-order update at fL from a fixed seed. Its corner lies between the 3 kHz and 20 kHz sections, so each "
        "channel sees its own share, and S0 lies far above the model's own noise, whose share of each prediction is given below. "
        "The model runs with its own noise on, at the code whose 20 kHz corner on the model lies nearest 20 kHz. "
        "Every corner is driven by the same source sequence, so the differences move together over the corners.",
        "",
        f"Each corner's record is {options.samples:,} samples at {rate / 1e6:g} MHz ({options.samples / rate:g} s), of which every "
        f"{options.keep}th is kept. Each channel's variance is taken after a {SETTLE_SECONDS * 1e3:g} ms settling head. "
        "The prediction integrates S(f) times the model's own |H(f)|² (``response_sq``) and adds the model's own "
        "noise PSD (``noise_psd``), both tabled by the bench on a grid of 100 points a decade, from 1/T, below which "
        "the record's mean removes the power, to 2 MHz. T is the record's length after its head.",
        "",
        f"The tolerance is {COVERAGE:g} standard errors of a variance estimate of a band-limited Gaussian record, "
        f"{COVERAGE:g} / sqrt(B T), where B = (∫P df)² / ∫P² df is the equivalent bandwidth of the channel's "
        "predicted output PSD P. A difference is the measured variance less the predicted one, relative to the "
        "predicted one. Variances are in mV².",
        "",
        f"The tables were made on {date} by ``make records`` (``{command}``), with source seed {options.source_seed} "
        f"and model seed {options.seed}, from the parameter files ``{options.params.format(corner='CORNER')}``.",
        "",
    ]
    for outcome in outcomes:
        lines += [outcome.corner, "-" * len(outcome.corner), ""]
        if outcome.failure is not None:
            lines += [f"No table: {outcome.failure}.", ""]
            continue
        notes = outcome.notes
        lines.append(
            f"Trim code {notes.get('trim_code', 'not recorded')}, corners on the model "
            + ", ".join(f"{float(notes[f'corner_{suffix}_hz']) / 1e3:.3f}" for _, suffix, _ in CHANNELS
                        if f"corner_{suffix}_hz" in notes)
            + " kHz."
        )
        if outcome.noise_share is not None:
            lines[-1] += f" The model's own noise makes up at most {100 * outcome.noise_share:.3g} % of a predicted variance."
        lines += [
            "",
            f".. list-table:: Variances at {outcome.corner}",
            "   :header-rows: 1",
            "",
            "   * - Channel",
            "     - Measured",
            "     - Predicted",
            "     - Difference",
            "     - Tolerance",
            "     - Verdict",
        ]
        for comparison, (_, _, name) in zip(outcome.comparisons, CHANNELS):
            lines += [
                f"   * - {name}",
                f"     - {millivolts_sq(comparison.measured)}",
                f"     - {millivolts_sq(comparison.predicted)}",
                f"     - {100 * comparison.difference:+.2f} %",
                f"     - ±{100 * comparison.tolerance:.2f} %",
                f"     - {'met' if comparison.met else 'missed'}",
            ]
        lines.append("")
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", default="build/records/obj/records_bench")
    parser.add_argument("--samples", type=int, default=8_000_000)
    parser.add_argument("--keep", type=int, default=8)
    parser.add_argument("--source-seed", type=int, default=3)
    parser.add_argument("--seed", type=int, default=5)
    parser.add_argument("--params", default=PARAMS, help="parameter files, {corner} standing for the corner")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--doc", default="doc/records.rst")
    parser.add_argument("--tabulate-only", action="store_true", help="read the records already in --out")
    options = parser.parse_args(argv)

    folder = pathlib.Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    outcomes = []
    for corner in CORNERS:
        try:
            if options.tabulate_only:
                record, response = folder / f"{corner}.txt", folder / f"{corner}_response.txt"
            else:
                record, response = run_bench(options.bench, options.params, corner, folder, options.samples, options.keep,
                                             options.source_seed, options.seed)
            notes, comparisons, share = reduce(record, response)
            outcomes.append(Outcome(corner, notes, comparisons, share))
        except MeasurementError as error:
            outcomes.append(Outcome(corner, failure=str(error)))

    command = shlex.join(["scripts/records.py", "--samples", str(options.samples), "--keep", str(options.keep),
                          "--source-seed", str(options.source_seed), "--seed", str(options.seed)])
    write_rst(options.doc, outcomes, command, options, datetime.date.today().isoformat())

    status = 0
    for outcome in outcomes:
        if outcome.failure is not None:
            print(f"{outcome.corner}: failed, {outcome.failure}")
            status = 1
            continue
        for comparison in outcome.comparisons:
            verdict = "met" if comparison.met else "missed"
            print(f"{outcome.corner} {comparison.channel}: measured {comparison.measured:.4e} V2, predicted "
                  f"{comparison.predicted:.4e} V2, {100 * comparison.difference:+.2f} % within "
                  f"±{100 * comparison.tolerance:.2f} %, {verdict}")
            status |= not comparison.met
    print(f"wrote {options.doc}")
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"records failed: {error}", file=sys.stderr)
        sys.exit(1)
