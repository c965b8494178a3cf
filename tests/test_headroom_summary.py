import pytest

from corner import MeasurementError
from headroom_summary import block_of, summarise

LISTING = """trim_code = 19
headroom at 0 C, 1.62 V, code 19, input 0.1 uA either way
device                                                               vds   vdsat  margin  note
xdut.xbias.x4                                                      0.428   0.039   0.388
xdut.xbias.x9                                                      0.049   0.253  -0.205  inside a series stack
xdut.xbias.x22                                                     0.200   0.150   0.050
xdut.xlowpass3k.x4                                                 0.154   0.042   0.112
xdut.xlowpass20k.xgm1.xtail0a                                      0.300   0.042   0.258
xdut.xlowpass20k.xgm1.xinp0a                                       0.154   0.042   0.112
headroom_min_mv = 50.0
headroom_short_count = 0
"""


def test_worst_judged_device_of_each_block():
    crossing, = summarise(LISTING.splitlines())
    assert crossing["name"] == "0 C, 1.62 V, code 19, input 0.1 uA either way"
    assert crossing["worst"]["xbias"][0] == "xdut.xbias.x22"
    assert crossing["worst"]["xbias"][3] == pytest.approx(0.05)
    assert crossing["worst"]["xlowpass3k"][0] == "xdut.xlowpass3k.x4"
    assert crossing["worst"]["xlowpass20k.xgm1"][0] == "xdut.xlowpass20k.xgm1.xinp0a"
    assert crossing["figures"] == {"min_mv": "50.0", "short_count": "0"}


def test_worst_found_in_either_order():
    rows = LISTING.splitlines()
    first, second = rows.index(next(r for r in rows if "xtail0a" in r)), rows.index(next(r for r in rows if "xinp0a" in r))
    rows[first], rows[second] = rows[second], rows[first]
    crossing, = summarise(rows)
    assert crossing["worst"]["xlowpass20k.xgm1"][0] == "xdut.xlowpass20k.xgm1.xinp0a"


def test_exempt_device_is_never_the_worst():
    crossing, = summarise(LISTING.splitlines())
    assert crossing["worst"]["xbias"][0] != "xdut.xbias.x9"


def test_block_names():
    assert block_of("xdut.xtia.xopamp.xmt1") == "xtia"
    assert block_of("xdut.xlowpass500.xcmfb.xtaila0a") == "xlowpass500.xcmfb"
    with pytest.raises(MeasurementError):
        block_of("xdut.x1")


def test_missing_summary_fails():
    with pytest.raises(MeasurementError, match="incomplete"):
        summarise([line for line in LISTING.splitlines() if "short_count" not in line])


def test_empty_or_garbled_listing_fails():
    with pytest.raises(MeasurementError):
        summarise([])
    with pytest.raises(MeasurementError):
        summarise(["headroom_min_mv = 12", "some words"])
