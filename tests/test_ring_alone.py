import math

import pytest

from octant.ring_alone import range_margin_pct


def test_margin_set_by_the_top_code():
    # 880 MHz is 10 % above 800 MHz, 700 MHz 12.5 % below it
    assert range_margin_pct(880e6, 700e6) == pytest.approx(10.0)


def test_margin_set_by_the_bottom_code():
    # 1000 MHz is 25 % above, 760 MHz 5 % below
    assert range_margin_pct(1000e6, 760e6) == pytest.approx(5.0)


def test_margin_negative_where_an_end_falls_short():
    # code 63 at 780 MHz does not reach 800 MHz: -2.5 %
    assert range_margin_pct(780e6, 500e6) == pytest.approx(-2.5)
    # code 0 at 820 MHz starts above it: -2.5 %
    assert range_margin_pct(1200e6, 820e6) == pytest.approx(-2.5)


def test_margin_about_another_target():
    assert range_margin_pct(1.1e9, 0.8e9, target_hz=1e9) == pytest.approx(10.0)


@pytest.mark.parametrize("top, bottom", [
    (math.nan, 700e6),
    (900e6, -700e6),
    (900e6, 0.0),
    (math.inf, 700e6),
    ("about 900 MHz", 700e6),
    (700e6, 900e6),      # the codes swapped
    (800e6, 800e6),      # one frequency at both codes
])
def test_garbled_frequencies_raise(top, bottom):
    with pytest.raises(ValueError):
        range_margin_pct(top, bottom)
