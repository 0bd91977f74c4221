"""Tracks and x-range arithmetic (tatra.layout.track)."""
import klayout.db as kdb
import pytest

from tatra.layout import track


def test_tracks_stack_away_from_their_edge():
    down = track.Tracks(-0.6, -1, 0.4)
    assert down.add("A", 1.0) == pytest.approx((-1.6, -0.6))
    assert down.add("B", 0.5) == pytest.approx((-2.5, -2.0))
    assert down.add("C", 2.0, space=1.0) == pytest.approx((-5.5, -3.5))
    assert down.edge == pytest.approx(-5.5) and down.mid("B") == pytest.approx(-2.25)
    up = track.Tracks(1.0, 1, 0.6)
    up.add("X", 1.6)
    up.skip(2.0)
    assert up.add("Y", 1.0) == pytest.approx((4.6, 5.6))
    assert "Y" in up and up.box("X", 0, 3).to_itype(0.001) == kdb.DBox(0, 1.0, 3, 2.6).to_itype(0.001)


def test_a_track_name_is_taken_once():
    tracks = track.Tracks(0, 1)
    tracks.add("VSS", 1.0)
    with pytest.raises(ValueError):
        tracks.add("VSS", 1.0)
    with pytest.raises(ValueError):
        track.Tracks(0, 0)


def test_split_and_merged():
    assert track.merged([(3, 4), (0, 1), (0.5, 2)]) == [(0, 2), (3, 4)]
    assert track.split((0, 10), [(2, 3), (2.5, 4), (9, 12)]) == [(0, 2), (4, 9)]
    assert track.split((0, 10), []) == [(0, 10)]


def test_columns_keep_clear_of_kept_ranges():
    keep = [(0, 20), (24, 44), (48, 68)]
    parts = track.columns((0, 68), keep, 28.0, 1.64)
    assert all(right - left <= 28.0 + 1e-9 for left, right in parts)
    gaps = [(a[1], b[0]) for a, b in zip(parts, parts[1:])]
    assert gaps and all(abs(high - low - 1.64) < 1e-9 for low, high in gaps)
    for low, high in gaps:
        assert not any(low < k_high and high > k_low for k_low, k_high in keep)


def test_columns_leave_a_narrow_extent_whole():
    assert track.columns((0, 20), [], 28.0, 1.64) == [(0, 20)]


def test_reach_stretches_sideways_only():
    stretched = track.reach(kdb.DBox(0, 0, 2, 5), kdb.DBox(10, 1, 20, 2), overlap=1.0)
    assert stretched == kdb.DBox(0, 0, 11, 5)
