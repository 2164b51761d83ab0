import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import draw as layout  # noqa: E402


def three_columns(short):
    device = {"name": "M1", "s": "S", "d": "D", "g": "G", "l": 1.0, "finger": 2.0}
    islands = layout.islands_of(layout.run_of(device, 2))
    return layout.Array("M1", "n", False, islands, "S", pins=["G/gate", "S", "D"], short=short)


def strap_extent(array, net):
    d = layout.Drawing()
    pins = array.draw(d, 0.0)
    y0, y1 = array.strap_y[net]
    straps = [s for s in d.shapes if s[0] == "m2" and s[2] == layout.snap(y0) and s[4] == layout.snap(y1)]
    assert len(straps) == 1
    return straps[0][1], straps[0][3], {net: x for net, x, _, _ in pins}


def test_full_strap_spans_the_footprint():
    array = three_columns(short=False)
    low, high, _ = strap_extent(array, "D")
    assert (low, high) == pytest.approx((0.1, array.footprint - 0.1))


def test_short_strap_ends_at_its_column_and_pin():
    # the drain column sits between the two fingers, its pin in the last slot to the right
    array = three_columns(short=True)
    low, high, pins = strap_extent(array, "D")
    column = array.pad_left + next(c[0] for c in array.columns if c[1] == "D")
    assert pins["D"] > column
    assert (low, high) == pytest.approx((column - 0.25, pins["D"] + 0.25))
    assert high - low < array.footprint - 1.0


def track_heights(lowest):
    d = layout.Drawing()
    tracks = layout.Tracks(d, [], lowest=lowest)
    pins = [("A", 0.0, 0.0, "m3"), ("A", 5.0, 0.0, "m3"), ("B", 10.0, 0.0, "m3"), ("B", 15.0, 0.0, "m3")]
    tracks.band(pins, 3.0)
    return {net: y for net, y, _, _ in tracks.tracks}


def test_tracks_follow_their_first_pin_without_lowest():
    heights = track_heights([])
    assert heights["A"] < heights["B"]


def test_lowest_nets_take_the_lowest_tracks():
    heights = track_heights(["B"])
    assert heights["B"] < heights["A"]
    assert heights["B"] == pytest.approx(3.0 + layout.TRACK_WIDTH / 2)


def test_lowest_nets_share_a_track_where_they_do_not_overlap():
    d = layout.Drawing()
    tracks = layout.Tracks(d, [], lowest=["A", "B", "C"])
    pins = [("A", 0.0, 0.0, "m3"), ("A", 5.0, 0.0, "m3"), ("B", 10.0, 0.0, "m3"), ("B", 15.0, 0.0, "m3"),
            ("C", 3.0, 0.0, "m3"), ("C", 12.0, 0.0, "m3")]
    top = tracks.band(pins, 3.0)
    heights = {net: y for net, y, _, _ in tracks.tracks}
    # C overlaps both and goes two tracks up, with an empty track below and above it
    assert heights["A"] == heights["B"] == pytest.approx(3.2)
    assert heights["C"] == pytest.approx(3.2 + 2 * layout.TRACK_PITCH)
    assert top == pytest.approx(3.0 + 4 * layout.TRACK_PITCH)
