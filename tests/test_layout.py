import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import capacitor_array
import parts


def centroid(kinds, kind):
    units = [position for position, unit in kinds.items() if unit == kind]
    return (sum(c for c, _ in units) / len(units), sum(r for _, r in units) / len(units))


def test_array_unit_counts():
    kinds = list(capacitor_array.assignment().values())
    assert (kinds.count("Cs"), kinds.count("Cf"), kinds.count("Cofs"), kinds.count("dummy")) == (12, 24, 1, 3)


def test_array_centroids_at_centre():
    kinds = capacitor_array.assignment()
    centre = ((capacitor_array.COLUMNS - 1) / 2, (capacitor_array.ROWS - 1) / 2)
    assert centroid(kinds, "Cs") == pytest.approx(centre, abs=1e-9)
    assert centroid(kinds, "Cf") == pytest.approx(centre, abs=1e-9)


def test_array_interleaves_every_row():
    kinds = capacitor_array.assignment()
    for row in range(capacitor_array.ROWS):
        found = {kinds[(column, row)] for column in range(capacitor_array.COLUMNS)}
        assert {"Cs", "Cf"} <= found


def test_rppd_resistance_known_answer():
    # 192 um of 0.5 um rppd: 260 ohm/sq over 0.506 um plus two 70 ohm ends
    assert parts.rppd_resistance(192, 0.5) == pytest.approx(98796.1, abs=0.5)


def test_rppd_segment_known_answer():
    # the PCell labels its 3-bend 47.45 um segment as 98786 ohm
    assert parts.rppd_segment(parts.rppd_resistance(192, 0.5), 0.5, 3) == pytest.approx(47.45, abs=0.01)
    assert parts.rppd_segment(98796.1, 0.5, 0) == pytest.approx(192.0, abs=0.01)


def test_rppd_segment_shrinks_with_bends():
    straight = parts.rppd_segment(2.2235e6, 0.5, 0)
    bent = parts.rppd_segment(2.2235e6, 0.5, 49)
    assert bent == pytest.approx((straight - 49 * (2 / 1.85 * 0.506 + 0.18)) / 50, abs=0.01)


@pytest.mark.parametrize("resistance, w, bends", [(1e5, 0.4, 3), (1e5, 0.5, -1), (1e5, 0.5, 2.5),
                                                  (0, 0.5, 3), (200.0, 0.5, 3), (float("nan"), 0.5, 1)])
def test_rppd_segment_refuses_bad_input(resistance, w, bends):
    with pytest.raises(ValueError):
        parts.rppd_segment(resistance, w, bends)
