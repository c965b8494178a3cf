import os
import re
import subprocess
import sys

from macro_deck import ROOT, MeasurementError, check_build, environment

VERILATOR_BENCH = os.path.join(ROOT, "build", "model", "tester_bench")
ICARUS_BENCH = os.path.join(ROOT, "build", "model", "tester_bench.vvp")
CASES = [os.path.join(ROOT, "tests", "cases", f"model_params_{corner}.txt") for corner in ("tt", "slow", "fast")]
FIGURES = ("parts", "out_of_range_parts", "exact_mismatches", "unknown_outputs", "failures")


def run(simulator, command):
    result = subprocess.run(command, capture_output=True, text=True, timeout=1800, cwd=environment("SIGNOFF_DIR"))
    print(f"{simulator}:")
    print("\n".join(line for line in result.stdout.splitlines() if not line.startswith("search step")))
    if result.returncode != 0:
        raise MeasurementError(f"the {simulator} run failed: {result.stderr.strip()[-300:]}")
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        if len(values) != 1:
            raise MeasurementError(f"the {simulator} run printed no single {name}")
        found[name] = int(values[0])
    if found["parts"] == 0:
        raise MeasurementError(f"the {simulator} run trimmed no part")
    return found


def main():
    for path in CASES:
        if not os.path.isfile(path):
            raise MeasurementError(f"{path} is missing")
    check_build(VERILATOR_BENCH)
    check_build(ICARUS_BENCH)

    # every corner's characterisation, 24 parts spread over the codes and 8 beside ties
    verilator = run("verilator", [VERILATOR_BENCH, "+verilator+quiet", "+cases=" + ",".join(CASES), "+random_parts=24", "+seed=7"])
    # Icarus for its four-state values: the resets and one part at typical
    icarus = run("icarus", ["vvp", "-n", ICARUS_BENCH, f"+cases={CASES[0]}", "+random_parts=1", "+boundary_parts=0", "+seed=7"])
    for simulator, found in (("verilator", verilator), ("icarus", icarus)):
        print(f"{simulator}: {found['parts']} parts, {found['out_of_range_parts']} of them out of the code range, "
              f"{found['exact_mismatches']} results other than the nearest code, {found['unknown_outputs']} unknown outputs after reset")
        print(f"failures = {found['failures']}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, subprocess.TimeoutExpired, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
