"""conftest.run_deck without ngspice on PATH: the test that calls it fails, it is never skipped."""
import pytest
from conftest import run_deck


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH"):
        run_deck(tmp_path / "any.sp", "deck\n.end\n", timeout=10)
    assert not (tmp_path / "any.sp").exists()
