import pytest

from celbench import spice


def test_estimated_loads_by_default(monkeypatch):
    monkeypatch.delenv("CELBENCH_WIRES", raising=False)
    assert spice.wire_scale() == "1"


def test_doubled_loads_reach_the_deck(monkeypatch, tmp_path):
    monkeypatch.setenv("CELBENCH_WIRES", "2")
    context = spice.Context("tt", tmp_path, tmp_path / "header.spice", None, 0.7)
    assert context.includes().startswith(".param wires=2\n")


@pytest.mark.parametrize("text", ["two", "", "0.5", "9"])
def test_a_garbled_or_unlikely_factor_fails(monkeypatch, text):
    monkeypatch.setenv("CELBENCH_WIRES", text)
    with pytest.raises(SystemExit):
        spice.wire_scale()
