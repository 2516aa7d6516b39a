# Row budget against the layout rules
import pytest

from hullcheck.row import ROW, RULES, ring_tap, solid_tap

GAPS = list(enumerate(ROW.budget_gaps()))


def test_row_is_clean():
    print("budget of the shipped row:", ROW.check_budget() or "clean")
    assert ROW.check_budget() == []


@pytest.mark.parametrize("index,gap", GAPS, ids=[gap[0] for _, gap in GAPS])
def test_gap_at_rule_passes_and_just_under_fails(index, gap):
    name, rule, low, high = gap
    at_rule = ROW.with_gap(index, RULES[rule])
    assert at_rule.check_budget() == [], name
    under = ROW.with_gap(index, RULES[rule] - 0.005)
    errors = under.check_budget()
    assert len(errors) == 1 and errors[0].startswith(name), errors


def test_budget_spans_the_row():
    assert ROW.p_ring_bottom[0] == pytest.approx(-ROW.ring_width / 2)
    assert ROW.n_ring_top[1] == pytest.approx(ROW.height + ROW.ring_width / 2)
    assert ROW.nmos_max_finger == pytest.approx(0.95)
    assert ROW.pmos_max_finger == pytest.approx(1.45)


def test_ten_usable_metal1_tracks():
    assert ROW.usable_m1_tracks() == list(range(2, 12))


def test_tap_formula_per_site():
    for sites in (2, 3, 4, 7):
        here, next_site = ring_tap(sites), ring_tap(sites + 1)
        for name in ("ptap1", "ntap1"):
            assert next_site[name][0] - here[name][0] == pytest.approx(0.288)
            assert next_site[name][1] - here[name][1] == pytest.approx(1.92)


def test_tap_formula_four_site_ring():
    # outline less hole, 2.22 um wide: p+ ring 2.32 um tall, n+ ring 2.96 um tall
    assert ring_tap(4)["ptap1"] == pytest.approx((2.22 * 2.32 - 1.62 * 1.72, 2 * (2.22 + 2.32) + 2 * (1.62 + 1.72)))
    assert ring_tap(4)["ntap1"] == pytest.approx((2.22 * 2.96 - 1.62 * 2.36, 2 * (2.22 + 2.96) + 2 * (1.62 + 2.36)))
    assert solid_tap(2)["ptap1"] == pytest.approx((1.26 * 2.32, 2 * (1.26 + 2.32)))
