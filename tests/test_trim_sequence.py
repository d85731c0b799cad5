import math

import pytest

from colsa import trim

LSB = trim.LSB


class TwoPairs:
    """Each pair's offset and DAC, weighted by a logistic handover at 1.2 V, plus a common-mode slope.

    As in the core, raising either code lowers the offset by one LSB a step.
    """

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
        p = self.p_offset - LSB * (tp - 32)
        n = self.n_offset - LSB * (tn - 32)
        return (1 - n_share) * p + n_share * n + self.slope * common_mode


def test_each_pair_gets_its_own_code():
    p, n, middle, converged = trim.trim(TwoPairs(1.0e-3, -0.5e-3))
    # 1.0 mV is 9.1 LSB and -0.5 mV is -4.55 LSB, so the nearest codes are 32 + 9 and 32 - 5.
    assert (p.code, n.code) == (41, 27)
    assert abs(middle) <= LSB
    assert converged


def test_codes_swapped_between_pairs_would_show():
    p, n, _, _ = trim.trim(TwoPairs(-0.5e-3, 1.0e-3))
    assert (p.code, n.code) == (27, 41)


def test_mid_supply_check_fails_a_part_whose_middle_is_off():
    # A common-mode slope of 0.4 mV/V leaves 0.6 mV at mid-supply after both end points are trimmed.
    _, _, middle, converged = trim.trim(TwoPairs(1.0e-3, -0.5e-3, slope=0.4e-3))
    assert abs(middle) > trim.MID_LIMIT
    assert not converged
