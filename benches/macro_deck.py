import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from corner import MeasurementError, check_passband, corner_frequency  # noqa: E402
from spice import Session  # noqa: E402

PARENT_CELLS = ("sieve_tia", "sieve_lowpass_500", "sieve_lowpass_3k", "sieve_lowpass_20k", "sieve_lowpass_100k", "field_sieve")

CHANNELS = {
    "3k": ("out3p", "out3n", 3e3),
    "20k": ("out20p", "out20n", 20e3),
    "100k": ("out100p", "out100n", 100e3),
    "500": ("out500p", "out500n", 500.0),
}


# the kit's coefficients of the xhigh_po body, the first from the corner's sheet value
XHIGH_TC1_FIXED = -1.47e-3
XHIGH_TC1_PER_OHM = -5e-7
XHIGH_TC2 = 2.7e-6


def check_build(binary):
    """A binary that make builds, no older than its own sources, as make itself judges."""
    if not os.path.isfile(binary):
        raise MeasurementError(f"{binary} is missing; make model builds it")
    target = os.path.relpath(binary, ROOT)
    result = subprocess.run(["make", "-q", "-C", ROOT, target], capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{target} is older than its sources; make model rebuilds it")


def xhigh_scale(temp):
    tc1 = XHIGH_TC1_FIXED + XHIGH_TC1_PER_OHM * float(environment("SIGNOFF_XHIGH_RS"))
    return 1 + tc1 * (temp - 25) + XHIGH_TC2 * (temp - 25) ** 2


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; run this bench through signoff")
    return value


def subcircuit_lines(netlist_path, cell):
    """Device lines of one subcircuit in signoff's leaf netlist."""
    found, inside = [], False
    with open(netlist_path) as handle:
        for line in handle:
            words = line.lower().split()
            if words[:2] == [".subckt", cell]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                return found
            elif inside and words and words[0][0] in "xmrc":
                found.append(line.split("$")[0].strip())
    raise MeasurementError(f"no subcircuit {cell} in {netlist_path}")


def parent_files(netlist_path):
    """The cells/ files of the levels above the leaves, less any that signoff's netlist already holds."""
    with open(netlist_path) as handle:
        defined = {line.split()[1].lower() for line in handle if line.lower().startswith(".subckt")}
    return [os.path.join(ROOT, "cells", f"{cell}.spice") for cell in PARENT_CELLS if cell not in defined]


def write_deck(title, lines):
    """A deck of the whole macro on signoff's header and leaf netlist, the production trim, and the bench's own lines.

    The trim include runs at load and leaves the macro at the row's conditions with the tester's code set.
    $ROOT in it is replaced here, as signoff does in a deck.
    """
    folder = environment("SIGNOFF_DIR")
    parts = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    parts += [f".include {path}" for path in parent_files(environment("SIGNOFF_NETLIST"))]
    parts.append(f".include {os.path.join(ROOT, 'benches', 'fixture.spice')}")
    # gmin stepping with node damping, since an undamped Newton step can overflow a res_xhigh_po
    # body or settle the TIA feedback string on a false point far below ground
    parts.append(".option noopiter nodedamping")
    parts += list(lines)
    with open(os.path.join(ROOT, "benches", "trim_search.spice")) as handle:
        parts.append(handle.read().replace("$ROOT", ROOT))
    parts.append(".end")
    path = os.path.join(folder, "bench.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(parts) + "\n")
    return path, os.path.join(folder, "ngspice.log")


class Macro:
    """The whole macro in one ngspice process: temperature, supply and code set in place."""

    def __init__(self, title, lines, characterise_at_row=False):
        deck, log = write_deck(title, lines)
        # the trim include writes its model parameters and the tester's files where it runs
        os.chdir(environment("SIGNOFF_DIR"))
        settings = ["characterise_at_row"] if characterise_at_row else []
        self.session = Session(deck, log, settings)
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.temp = float(environment("SIGNOFF_TEMP"))
        self.code = int(self.session.scalar("const.trim_code"))
        if not 0 <= self.code <= 31:
            raise MeasurementError(f"the production trim left code {self.code}")
        self.sensor_on()

    def sensor_on(self):
        """The sensor's AC stimulus, off in the deck so that the characterisation runs alone, and cleared by every reset."""
        self.session.command("alter isensor ac = 1")
        self.session.check("turning the sensor stimulus on")

    def condition(self, temp, vdd, code):
        for name, value in (("xhigh_tc", xhigh_scale(temp)), ("vdd", vdd), ("code", code)):
            self.session.command(f"alterparam {name} = {value!r}")
        self.session.command("reset")
        # reset reloads the deck's own .temp, so the temperature is set after it
        self.session.command(f"option temp = {temp!r}")
        self.session.check(f"setting {temp} C, {vdd} V, code {code}")
        self.temp, self.vdd, self.code = temp, vdd, code
        self.sensor_on()

    def set_code(self, code):
        if not 0 <= code <= 31:
            raise MeasurementError(f"code {code} is outside 0 to 31")
        for bit in range(5):
            level = self.vdd if code >> bit & 1 else 0.0
            self.session.command(f"alter vtrim{bit} dc = {level!r}")
        self.code = code

    def sweep(self, start_hz=10.0, stop_hz=1e6, points_per_decade=20):
        self.session.run(f"ac dec {points_per_decade} {start_hz} {stop_hz}")
        return self.session.vector("frequency").real

    def response(self, channel):
        positive, negative, _ = CHANNELS[channel]
        return self.session.vector(f"v({positive})") - self.session.vector(f"v({negative})")

    def corners(self):
        frequency = self.sweep()
        found = {}
        for channel in CHANNELS:
            response = self.response(channel)
            check_passband(channel, abs(response[0]))
            found[channel] = corner_frequency(frequency, response)
        return found

    def common_modes(self):
        """Each output's common mode less the reference, in mV, from an operating point at the present conditions."""
        self.session.run("op")
        reference = self.session.scalar("v(vref)")
        found = {}
        for channel, (positive, negative, _) in CHANNELS.items():
            mean = (self.session.scalar(f"v({positive})") + self.session.scalar(f"v({negative})")) / 2
            found[channel] = 1e3 * (mean - reference)
        return found

    def probe(self, expression):
        self.session.command(f"let probe_value = {expression}")
        self.session.check(f"reading {expression}")
        return self.session.scalar("probe_value")
