import pytest

from gwaith_cells import rings, tech
from conftest import region

LAYERS = ["tap", "li1", "met1"]


@pytest.mark.parametrize("inner, width", [((5.0, 5.0), 0.41), ((20.0, 10.0), 0.6), ((40.0, 40.0), 1.0)])
def test_ptap_ring_is_one_closed_ring_on_every_layer(inner, width):
    ring = rings.ptap_ring("ptap_test", *inner, width)
    for key in LAYERS + ["psdm"]:
        merged = region(ring, key)
        assert merged.count() == 1, key
        assert next(merged.each()).holes() == 1, key
    opening = next(region(ring, "tap").holes().each()).bbox()
    assert (opening.width() * tech.DBU, opening.height() * tech.DBU) == pytest.approx(inner)
    assert region(ring, "nwell").is_empty() and region(ring, "nsdm").is_empty()
    assert [pin["name"] for pin in ring.pins] == ["VSS"]


@pytest.mark.parametrize("inner, width", [((5.0, 5.0), 0.84), ((10.0, 20.0), 1.2), ((30.0, 30.0), 2.0)])
def test_nwell_ring_encloses_its_tap(inner, width):
    ring = rings.nwell_ring("nwell_test", *inner, width)
    well = region(ring, "nwell")
    tap = region(ring, "tap")
    for merged in (well, tap, region(ring, "met1")):
        assert merged.count() == 1 and next(merged.each()).holes() == 1
    assert (tap - well.sized(-int(tech.RULES["difftap.10"] / tech.DBU))).is_empty()
    assert region(ring, "psdm").is_empty()
    assert [pin["name"] for pin in ring.pins] == ["NW"]


def test_every_side_is_contacted():
    ring = rings.ptap_ring("ptap_test", 5.0, 5.0, 0.41)
    cuts = region(ring, "licon1")
    half = 2.5
    sides = {"bottom": 0, "top": 0, "left": 0, "right": 0}
    for polygon in cuts.each():
        centre = polygon.bbox().center()
        x, y = centre.x * tech.DBU, centre.y * tech.DBU
        if y < -half:
            sides["bottom"] += 1
        elif y > half:
            sides["top"] += 1
        elif x < -half:
            sides["left"] += 1
        else:
            sides["right"] += 1
    assert all(number > 0 for number in sides.values()), sides


def test_netlists_hold_only_the_port():
    assert rings.ptap_ring("p", 5.0, 5.0, 0.41).spice.splitlines()[0] == ".subckt p VSS"
    assert rings.nwell_ring("n", 5.0, 5.0, 0.84).spice.splitlines()[0] == ".subckt n NW"


@pytest.mark.parametrize("width", [0.405, 0.2])
def test_ptap_ring_too_thin_for_a_contact(width):
    with pytest.raises(ValueError, match="tap ring width"):
        rings.ptap_ring("thin", 5.0, 5.0, width)


def test_nwell_ring_just_below_well_width():
    with pytest.raises(ValueError, match="n-well ring width"):
        rings.nwell_ring("thin", 5.0, 5.0, 0.835)


@pytest.mark.parametrize("inner", [(0.0, 5.0), (5.0, -1.0), (5.003, 5.0)])
def test_bad_openings(inner):
    with pytest.raises(ValueError, match="ring opening"):
        rings.ptap_ring("bad", *inner, 0.41)
