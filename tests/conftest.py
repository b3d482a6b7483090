import pathlib

import klayout.db as kdb
import pytest

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


def region(drawn, key):
    from gwaith_cells import tech
    index = drawn.layout.find_layer(*tech.LAYERS[key])
    if index is None:
        return kdb.Region()
    return kdb.Region(drawn.cell.begin_shapes_rec(index)).merged()


def count(drawn, key):
    from gwaith_cells import tech
    index = drawn.layout.find_layer(*tech.LAYERS[key])
    return 0 if index is None else drawn.cell.shapes(index).size()
