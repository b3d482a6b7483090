import pathlib
import re
import shutil
import subprocess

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


def run_deck(path, text, timeout):
    """Writes a deck, runs ngspice on it in its folder and returns the run with its 'name = value' figures.
    Without ngspice on PATH the calling test fails: a bench that cannot run is not a pass."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the deck cannot run")
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True,
                            timeout=timeout)
    figures = dict((m.group(1), float(m.group(2)))
                   for m in re.finditer(r"^(\w+)\s*=\s*(\S+)$", result.stdout, re.M))
    return result, figures
