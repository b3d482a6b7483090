import re

import pytest

from gwaith_cells import pnp, tech
from conftest import count, region


@pytest.fixture(scope="module", params=[0.68, 3.40])
def array(request):
    return pnp.pnp_array("pnp_test", request.param)


def test_ports_and_pins(array):
    assert array.spice.splitlines()[0] == ".subckt pnp_test E1 E8 B VSS"
    assert sorted(pin["name"] for pin in array.pins) == ["B", "E1", "E8", "VSS"]


def test_one_centre_and_eight_outer_devices(array):
    lines = [line for line in array.spice.splitlines() if line.startswith("X")]
    assert len(lines) == 9
    emitters = [line.split()[3] for line in lines]
    assert emitters.count("E1") == 1 and emitters.count("E8") == 8
    assert all(line.split()[1:3] == ["VSS", "B"] for line in lines)


def test_one_pnpid_mark_per_emitter(array):
    # one mark over the whole array extracts to a single device
    assert count(array, "pnp") == 9
    marks = region(array, "pnp")
    emitters = region(array, "diff")
    assert marks.count() == 9 and emitters.count() == 9
    assert (emitters - marks).is_empty()


def test_emitter_size_matches_model(array):
    size = array.devices[0]["model"]
    for polygon in region(array, "diff").each():
        box = polygon.bbox()
        width = box.width() * tech.DBU
        assert re.search(rf"W{width:.2f}".replace(".", "p"), size)


def test_common_centroid_of_outer_units(array):
    centre = [d["centre"] for d in array.devices if d["emitter"] == "E1"]
    outer = [d["centre"] for d in array.devices if d["emitter"] == "E8"]
    assert len(centre) == 1 and len(outer) == 8
    mean_x = sum(x for x, _ in outer) / 8
    mean_y = sum(y for _, y in outer) / 8
    assert abs(mean_x - centre[0][0]) <= tech.GRID and abs(mean_y - centre[0][1]) <= tech.GRID


def test_drawn_emitters_are_where_the_table_says(array):
    drawn = sorted((round(p.bbox().center().x * tech.DBU, 3), round(p.bbox().center().y * tech.DBU, 3))
                   for p in region(array, "diff").each())
    listed = sorted(tuple(d["centre"]) for d in array.devices)
    assert drawn == listed


def test_bases_share_one_well_inside_one_collector_ring(array):
    well = region(array, "nwell")
    assert well.count() == 1
    collector = region(array, "tap") & region(array, "psdm")
    assert collector.count() == 1
    ring = next(collector.each())
    assert ring.holes() == 1
    assert (well - collector.holes()).is_empty()


@pytest.mark.parametrize("emitter", [0.5, 1.0, 3.39, 0.0])
def test_refused_emitter_sizes(emitter):
    with pytest.raises(ValueError, match="no pnp_05v5 model that Magic extracts"):
        pnp.pnp_array("pnp_bad", emitter)


def test_base_ring_below_licon_width_refused():
    with pytest.raises(ValueError, match="base ring width"):
        pnp.pnp_array("pnp_thin", 3.40, base_width=0.3)


def test_single_unit_device():
    unit = pnp.pnp_unit("pnp_one", 3.40)
    assert unit.spice.splitlines()[0] == ".subckt pnp_one E B VSS"
    assert len([line for line in unit.spice.splitlines() if line.startswith("X")]) == 1
