"""The gap list is the one place an unmet figure may live, and it must be current both ways."""
from snippass import build, gaps


def test_gap_list_is_current(figures):
    listed = gaps.rows()
    now = gaps.misses(figures, build.CORNERS)
    assert set(now) <= set(listed), f"missed figures without a row in GAPS.md: {sorted(set(now) - set(listed))}"
    assert set(listed) <= set(now), f"rows in GAPS.md whose figure is now met: {sorted(set(listed) - set(now))}"
