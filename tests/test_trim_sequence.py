import math

import pytest

from colsa import trim

LSB = trim.LSB


class TwoPairs:
    """Each pair's offset and DAC, weighted by a logistic handover at 1.2 V, plus a common-mode slope."""

    def __init__(self, p_offset, n_offset, slope=0.0):
        self.p_offset, self.n_offset, self.slope = p_offset, n_offset, slope
        self.codes = (32, 32)

    def set_temperature(self, celsius):
        pass

    def set_supply(self, vdd):
        pass

    def set_codes(self, tp, tn):
        self.codes = (tp, tn)

    def offset_at(self, common_mode):
        n_share = 1 / (1 + math.exp(-(common_mode - 1.2) / 0.05))
        tp, tn = self.codes
        p = self.p_offset + trim.POLARITY["p"] * LSB * (tp - 32)
        n = self.n_offset + trim.POLARITY["n"] * LSB * (tn - 32)
        return (1 - n_share) * p + n_share * n + self.slope * common_mode


def expected(offset, pair):
    return 32 - trim.POLARITY[pair] * round(offset / LSB)


def test_each_pair_gets_its_own_code():
    p, n, middle, converged = trim.trim(TwoPairs(1.0e-3, -0.5e-3))
    assert (p.code, n.code) == (expected(1.0e-3, "p"), expected(-0.5e-3, "n"))
    assert p.code != n.code
    assert abs(middle) <= LSB
    assert converged


def test_codes_swapped_between_pairs_would_show():
    p, n, _, _ = trim.trim(TwoPairs(-0.5e-3, 1.0e-3))
    assert (p.code, n.code) == (expected(-0.5e-3, "p"), expected(1.0e-3, "n"))


def test_mid_supply_check_fails_a_part_whose_middle_is_off():
    # A common-mode slope of 0.4 mV/V leaves 0.6 mV at mid-supply after both end points are trimmed.
    _, _, middle, converged = trim.trim(TwoPairs(1.0e-3, -0.5e-3, slope=0.4e-3))
    assert abs(middle) > trim.MID_LIMIT
    assert not converged
