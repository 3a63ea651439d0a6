import copy
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import ref_buffer  # noqa: E402


@pytest.fixture(scope="module")
def drawn():
    ref_buffer.load_kit()
    return ref_buffer.build(ref_buffer.ROOT / "ip" / "ref_buffer.spice")


def test_drawn_buffer_places_every_device_once(drawn):
    assert ref_buffer.placement_faults(drawn) == []
    assert ref_buffer.return_faults(drawn) == []


def test_placement_finds_a_dropped_finger(drawn):
    lay = copy.copy(drawn)
    lay.placed = {name: list(parts) for name, parts in drawn.placed.items()}
    lay.placed["XM1A"].pop()
    assert ref_buffer.placement_faults(lay) == ["XM1A is drawn as 1 fingers of [(10.0, 2.0)]"]


def test_placement_finds_missing_extra_and_resized_devices(drawn):
    lay = copy.copy(drawn)
    lay.placed = {name: list(parts) for name, parts in drawn.placed.items()}
    del lay.placed["XCLO"]
    lay.placed["XMSPARE"] = [(1.0, 1.0)]
    lay.placed["XRLP"][0] = (0.5, lay.placed["XRLP"][0][1] + 1.0)
    faults = ref_buffer.placement_faults(lay)
    assert "XCLO is not drawn" in faults
    assert "XMSPARE is drawn but not in the netlist" in faults
    assert any(fault.startswith("XRLP is drawn at") for fault in faults)


def test_segments_keep_the_resistance():
    # rhigh, 4 MOhm: 1360 Ohm/sq over 1352 um by 0.46 um, and two 160 Ohm heads
    one = ref_buffer.Device("XR", ["a", "b", "avss"], "rhigh", 0.5, 1352.0, 1)
    whole = ref_buffer.resistance("rhigh", 0.5, 1352.0)
    assert whole == pytest.approx(1360 * 1352 / 0.46 + 320)
    parts = ref_buffer.segments(one)
    assert len(parts) == 34
    drawn = sum(ref_buffer.resistance("rhigh", w, l) for _, w, l, *_ in parts)
    assert drawn == pytest.approx(whole, rel=1e-4)
    # uncorrected, the 33 extra pairs of heads add 10.6 kOhm
    assert 34 * ref_buffer.resistance("rhigh", 0.5, 1352.0 / 34) - whole == pytest.approx(33 * 320)


def test_returns_find_a_riser_away_from_the_pin_and_thin_stubs(drawn):
    lay = copy.copy(drawn)
    lay.rail_risers = drawn.rail_risers + [("avss", 250.0)]
    lay.stubs = dict(drawn.stubs, XMFO=2)
    assert ref_buffer.return_faults(lay) == [
        "a riser leaves the avss rail 250.0 um from its pin",
        "XMFO reaches its rail through 2 stubs, under 1.0 mA",
    ]
    lay.rails = {"avdd": drawn.rails["avdd"]}
    assert "avss has no rail with a pin" in ref_buffer.return_faults(lay)
