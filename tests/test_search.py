import pytest

from colsa import trim

LSB = trim.LSB


class Device:
    """A pair with a threshold offset and a 6-bit DAC whose segments may be mis-sized."""

    def __init__(self, offset, weights=(1, 2, 4, 8, 16, 32), polarity=+1):
        self.offset, self.weights, self.polarity = offset, weights, polarity

    def __call__(self, code):
        correction = sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1) - 32
        return self.offset + self.polarity * LSB * correction


@pytest.mark.parametrize("offset, expected", [(1.0e-3, 23), (-1.0e-3, 41), (0.0, 32), (3.3e-3, 2)])
def test_search_finds_the_code_that_cancels_a_known_offset(offset, expected):
    result = trim.search(Device(offset), +1)
    assert result.code == expected
    assert abs(result.residual) <= LSB / 2 + 1e-12
    assert result.converged


def test_search_follows_a_negative_polarity():
    result = trim.search(Device(1.0e-3, polarity=-1), -1)
    assert result.code == 41
    assert result.converged


def test_search_with_the_wrong_polarity_does_not_converge():
    assert not trim.search(Device(1.0e-3), -1).converged


def test_search_reports_a_pinned_code_as_not_converged():
    result = trim.search(Device(-4.0e-3), +1)
    assert result.code == 63
    assert not result.converged


def test_msb_steering_backwards_is_non_monotonic_and_does_not_converge():
    # The MSB segment steers to the wrong side, so the DAC falls by 63 LSB at the mid-scale carry.
    result = trim.search(Device(-1.0e-3, weights=(1, 2, 4, 8, 16, -32)), +1)
    assert not result.converged


def test_weak_msb_is_non_monotonic_yet_the_neighbour_choice_lands_within_one_lsb():
    # A 2.5 LSB negative step at the mid-scale carry; every correction is still reachable.
    device = Device(-0.25e-3, weights=(1, 2, 4, 8, 16, 29.5))
    result = trim.search(device, +1)
    assert abs(result.residual) <= LSB
    assert result.converged


def test_gap_at_the_mid_scale_carry_leaves_a_residual_and_does_not_converge():
    # A 4 LSB heavy MSB leaves no code within one LSB of an offset inside the gap.
    device = Device(-2.0 * LSB, weights=(1, 2, 4, 8, 16, 36))
    result = trim.search(device, +1)
    assert abs(result.residual) > LSB
    assert not result.converged


def test_search_propagates_a_failed_measurement():
    def broken(code):
        raise trim.SimulationError("no such vector")

    with pytest.raises(trim.SimulationError):
        trim.search(broken, +1)


def test_search_rejects_a_garbled_polarity():
    with pytest.raises(ValueError):
        trim.search(Device(0.0), 0)
