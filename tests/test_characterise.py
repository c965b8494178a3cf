import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches" / "trim_search.spice"
TESTER = ROOT / "build" / "model" / "tester"

# a linear stand-in for the macro with known figures: a transresistance into a second-order
# low-pass for the TIA, and for each section a Gm that runs with 1/(1 - code/55), a node
# capacitance, and one mirror pole in both transconductors; each input side carries half of Gm
# so that the differential passband gain is Gm(0)/Gm
STAND_IN = """characterisation on a stand-in
.temp 85
.param vdd = 1.62
.param code = 5
.param xhigh_tc = 1
.param xhigh_rs = 1700.0
vsupply supply 0 {{vdd}}
vreference vref 0 0.9
vtrim4 trim4 0 {{vdd*(floor(code/16) - 2*floor(code/32))}}
vtrim3 trim3 0 {{vdd*(floor(code/8) - 2*floor(code/16))}}
vtrim2 trim2 0 {{vdd*(floor(code/4) - 2*floor(code/8))}}
vtrim1 trim1 0 {{vdd*(floor(code/2) - 2*floor(code/4))}}
vtrim0 trim0 0 {{vdd*(code - 2*floor(code/2))}}
xdut iin vref trim4 trim3 trim2 trim1 trim0 out3p out3n out20p out20n out100p out100n out500p out500n supply stand_in

.subckt stand_in iin vref trim4 trim3 trim2 trim1 trim0 out3p out3n out20p out20n out100p out100n out500p out500n supply
bcode level 0 v = (16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0))/v(supply)
vsense iin vref 0
htia drive vref vsense {r_ohm}
rtia drive middle {series_ohm}
ltia middle vtia {inductance}
ctia vtia vref {tia_f}
{sections}
.ends

.include {include}
.control
op
echo "row_temp = $temp"
echo "row_supply = $&v(supply)"
echo "row_code = $&v(xdut.level)"
.endc
.end
"""

SECTION = """ein{name} bin{name} 0 vtia vref 1
rin{name} bin{name} fin{name} 1k
cin{name} fin{name} 0 {mirror_f}
gin{name}p 0 out{name}p fin{name} 0 {gm1}
gin{name}n out{name}n 0 fin{name} 0 {gm1}
eo{name}p bo{name}p 0 out{name}p 0 1
ro{name}p bo{name}p fo{name}p 1k
co{name}p fo{name}p 0 {mirror_f}
bl{name}p out{name}p 0 i = {gm0}/(1 - v(level)/55)*v(fo{name}p)
cn{name}p out{name}p 0 {cap_f}
eo{name}n bo{name}n 0 out{name}n 0 1
ro{name}n bo{name}n fo{name}n 1k
co{name}n fo{name}n 0 {mirror_f}
bl{name}n out{name}n 0 i = {gm0}/(1 - v(level)/55)*v(fo{name}n)
cn{name}n out{name}n 0 {cap_f}
"""

TIA = {"r_ohm": 1.0e6, "a1_s": 2.0e-7, "a2_s2": 2.0e-14}
SECTIONS = {
    "3": {"gm0": 2.4e-7, "cap_f": 20.0e-12, "mirror_hz": 2.5e4},
    "20": {"gm0": 6.0e-7, "cap_f": 7.5e-12, "mirror_hz": 1.8e5},
    "100": {"gm0": 3.6e-6, "cap_f": 8.9e-12, "mirror_hz": 9.5e5},
    "500": {"gm0": 4.0e-8, "cap_f": 20.0e-12, "mirror_hz": 4.0e3},
}


def suffix(section):
    """A channel's name in the characterisation: the 500 Hz one has no k."""
    return section if section == "500" else f"{section}k"


def stand_in(tia=TIA, sections=SECTIONS):
    parts = []
    for name, figures in sections.items():
        parts.append(SECTION.format(name=name, gm0=figures["gm0"], gm1=figures["gm0"] / 2, cap_f=figures["cap_f"],
                                    mirror_f=1 / (2 * math.pi * figures["mirror_hz"] * 1e3)))
    tia_f = 1e-12
    return STAND_IN.format(r_ohm=tia["r_ohm"], series_ohm=tia["a1_s"] / tia_f, inductance=tia["a2_s2"] / tia_f,
                           tia_f=tia_f, sections="".join(parts), include="include.spice")


def run(tmp_path, deck):
    assert TESTER.is_file(), f"{TESTER} is missing; make model builds it before the tests"
    (tmp_path / "include.spice").write_text(INCLUDE.read_text().replace("$ROOT", str(ROOT)))
    (tmp_path / "stand_in.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result, dict(re.findall(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE))


def read_params(path):
    figures = {}
    for line in path.read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def corner_hz(code, section):
    """-3 dB frequency of the stand-in's channel from its equations."""
    figures = SECTIONS[section]
    gm = figures["gm0"] / (1 - code / 55)
    frequency = np.logspace(2, 6.5, 200001)
    s = 2j * math.pi * frequency
    tia = 1 / (1 + TIA["a1_s"] * s + TIA["a2_s2"] * s ** 2)
    lowpass = 1 / (1 + s * figures["cap_f"] / gm + s ** 2 * figures["cap_f"] / (gm * 2 * math.pi * figures["mirror_hz"]))
    level = np.abs(tia * lowpass)
    return float(frequency[np.nonzero(level < 1 / math.sqrt(2))[0][0]])


def test_known_figures_are_read_back(tmp_path):
    result, printed = run(tmp_path, stand_in())
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-2000:]
    figures = read_params(tmp_path / "model_params.txt")
    assert figures["temp_c"] == 27 and figures["vdd_v"] == pytest.approx(1.8)
    assert [figures[f"code_{index}"] for index in range(3)] == [0, 16, 31]
    for index in range(3):
        code = figures[f"code_{index}"]
        assert abs(figures[f"tia_r_ohm_{index}"]) == pytest.approx(TIA["r_ohm"], rel=1e-4)
        assert figures[f"tia_a1_s_{index}"] == pytest.approx(TIA["a1_s"], rel=1e-3)
        assert figures[f"tia_a2_s2_{index}"] == pytest.approx(TIA["a2_s2"], rel=1e-3)
        for section, known in SECTIONS.items():
            gm = known["gm0"] / (1 - code / 55)
            assert figures[f"gm_{suffix(section)}_{index}"] == pytest.approx(gm, rel=1e-4)
            assert figures[f"c_{suffix(section)}_{index}"] == pytest.approx(known["cap_f"], rel=1e-3)
            assert figures[f"mirror_hz_{suffix(section)}_{index}"] == pytest.approx(known["mirror_hz"], rel=1e-3)
            assert figures[f"gain_{suffix(section)}_{index}"] == pytest.approx(known["gm0"] / gm, rel=1e-4)

    # the tester's code is the one whose 20 kHz corner lies nearest the target, with no near tie here
    corners = [corner_hz(code, "20") for code in range(32)]
    distance = sorted((abs(corner - 20e3), code) for code, corner in enumerate(corners))
    assert distance[1][0] - distance[0][0] > 0.002 * 20e3
    assert int(printed["trim_code"]) == distance[0][1]
    assert printed["tester_fault"] == "0"

    # the row's own temperature and supply come back, with the code found on the pins
    assert float(printed["row_temp"]) == pytest.approx(85.0)
    assert float(printed["row_supply"]) == pytest.approx(1.62)
    assert float(printed["row_code"]) == pytest.approx(int(printed["trim_code"]))


def test_corner_misplaced_by_two_is_seen(tmp_path):
    doubled = {name: dict(figures) for name, figures in SECTIONS.items()}
    doubled["20"]["cap_f"] *= 2
    result, printed = run(tmp_path, stand_in(sections=doubled))
    figures = read_params(tmp_path / "model_params.txt")
    assert figures["c_20k_1"] == pytest.approx(2 * SECTIONS["20"]["cap_f"], rel=1e-3)

    # no code brings such a part to 20 kHz: the tester fails it and leaves the highest code on its pins
    assert result.returncode == 0, result.stdout[-3000:]
    assert "no code brings it within range" in result.stdout
    assert printed["tester_fault"] == "1" and printed["trim_code"] == "31"


def test_a_section_with_no_mirror_pole_fails(tmp_path):
    flat = {name: dict(figures) for name, figures in SECTIONS.items()}
    flat["100"]["mirror_hz"] = 1e13
    result, printed = run(tmp_path, stand_in(sections=flat))
    assert result.returncode != 0
    assert "does not fit one transconductor with a mirror pole" in result.stdout
    assert "trim_code" not in printed


def test_a_false_operating_point_fails(tmp_path):
    result, printed = run(tmp_path, stand_in(tia=dict(TIA, r_ohm=1e3)))
    assert result.returncode != 0
    assert "so its operating point is false" in result.stdout
    assert "trim_code" not in printed
