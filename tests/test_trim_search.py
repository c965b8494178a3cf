import math
import pathlib
import re
import subprocess

import pytest

from corner import first_order_corner, search_code

INCLUDE = pathlib.Path(__file__).resolve().parent.parent / "benches" / "trim_search.spice"

# a stand-in for the macro: 1 MOhm into one pole whose corner is a known function of the trim code
STAND_IN = """trim search on a stand-in
.temp 85
.param vdd = 1.62
.param code = 5
.param xhigh_tc = 1
.param gain = {gain}
.param start_hz = {start_hz}
.param step_hz = {step_hz}
vsupply supply 0 {{vdd}}
vreference vref 0 0.9
vtrim4 trim4 0 {{vdd*(floor(code/16) - 2*floor(code/32))}}
vtrim3 trim3 0 {{vdd*(floor(code/8) - 2*floor(code/16))}}
vtrim2 trim2 0 {{vdd*(floor(code/4) - 2*floor(code/8))}}
vtrim1 trim1 0 {{vdd*(floor(code/2) - 2*floor(code/4))}}
vtrim0 trim0 0 {{vdd*(code - 2*floor(code/2))}}
rsensor iin vref 1meg
bcode level 0 v = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(supply)
rlevel level 0 1meg
bgm 0 out20p i = gain*2*pi*1e-6*(start_hz + step_hz*v(level))*v(iin, vref)
rpole out20p 0 r = {{1/(2*pi*1e-6*(start_hz + step_hz*v(level)))}}
cpole out20p 0 1u
rnegative out20n 0 1
.include {include}
.control
op
echo "row_temp = $temp"
echo "row_supply = $&v(supply)"
echo "row_code = $&v(level)"
.endc
.end
"""


def run_search(tmp_path, start_hz, step_hz, gain=1.0):
    deck = tmp_path / "stand_in.sp"
    deck.write_text(STAND_IN.format(gain=gain, start_hz=start_hz, step_hz=step_hz, include=INCLUDE))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE))
    return result, figures


def expected_code(start_hz, step_hz):
    def corner_at(code):
        corner = start_hz + step_hz * code
        # the tones' ratio of one pole, read back as the deck reads it
        ratio = math.sqrt((1 + (1e3 / corner) ** 2) / (1 + (20e3 / corner) ** 2))
        return first_order_corner(ratio, 20e3, 1e3)

    return search_code(corner_at, 20e3)


@pytest.mark.parametrize("start_hz, step_hz", [(13000.0, 437.0), (12000.0, 480.0), (21000.0, 100.0), (5000.0, 100.0)])
def test_deck_search_finds_the_production_code(tmp_path, start_hz, step_hz):
    result, figures = run_search(tmp_path, start_hz, step_hz)
    assert result.returncode == 0, result.stdout + result.stderr
    assert int(figures["trim_code"]) == expected_code(start_hz, step_hz)

    # the row's own temperature and supply come back, with the code found on the pins
    assert float(figures["row_temp"]) == pytest.approx(85.0)
    assert float(figures["row_supply"]) == pytest.approx(1.62)
    assert float(figures["row_code"]) == pytest.approx(int(figures["trim_code"]))


def test_nearer_neighbour_is_kept(tmp_path):
    # code 16 reads 19680 Hz and code 17 reads 20160 Hz, so the search lands on 16 and keeps 17
    result, figures = run_search(tmp_path, 12000.0, 480.0)
    assert result.returncode == 0 and figures["trim_code"] == "17"


def test_false_passband_stops_the_run(tmp_path):
    result, figures = run_search(tmp_path, 13000.0, 437.0, gain=1e-3)
    assert result.returncode != 0
    assert "trim_code" not in figures
    assert "operating point is false" in result.stdout
