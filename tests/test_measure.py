import numpy
import pytest

from colsa import measure


def test_offset_is_output_error_over_gain():
    out = numpy.array([1.65 + 20 * 0.3e-3, 1.65 - 20 * 1.2e-3])
    ref = numpy.array([1.65, 1.65])
    assert measure.offset(out, ref) == pytest.approx([0.3e-3, -1.2e-3], abs=1e-12)


def test_offset_sign_follows_output_above_reference():
    assert measure.offset([1.70], [1.65])[0] > 0
    assert measure.offset([1.60], [1.65])[0] < 0


def test_max_abs_takes_the_larger_magnitude_either_sign():
    assert measure.max_abs([0.1e-3, -0.4e-3, 0.2e-3]) == pytest.approx(0.4e-3)
    assert measure.max_abs([-0.1e-3, 0.4e-3, -0.2e-3]) == pytest.approx(0.4e-3)


def test_step_over_window_ignores_points_outside():
    common_mode = numpy.arange(0, 3.301, 0.05)
    offset = numpy.where(common_mode < 1.2, 0.1e-3, -0.15e-3)
    offset[0] = 5e-3  # at 0 V, outside the window
    assert measure.step(common_mode, offset, 0.2, 3.1) == pytest.approx(0.25e-3)


def test_step_of_a_known_ramp():
    common_mode = numpy.arange(0, 3.301, 0.05)
    offset = 1e-4 * common_mode
    assert measure.step(common_mode, offset, 0.2, 3.1) == pytest.approx(1e-4 * 2.9, rel=1e-6)


def test_worst_picks_the_largest_in_either_order():
    assert measure.worst([0.2, 0.7, 0.1]) == 0.7
    assert measure.worst([0.7, 0.2, 0.1]) == 0.7
    assert measure.worst([0.1, 0.2, 0.7]) == 0.7


@pytest.mark.parametrize("out, ref", [([], []), ([1.0, float("nan")], [1.0, 1.0]), ([1.0, 2.0], [1.0]), (["x"], [1.0])])
def test_offset_refuses_missing_or_garbled_output(out, ref):
    with pytest.raises((measure.MeasurementError, ValueError)):
        measure.offset(out, ref)


def test_step_refuses_an_empty_window():
    with pytest.raises(measure.MeasurementError):
        measure.step([0.0, 0.05, 0.1], [0.0, 0.0, 0.0], 0.2, 3.1)


def test_step_refuses_a_common_mode_that_does_not_rise():
    with pytest.raises(measure.MeasurementError):
        measure.step([0.2, 0.25, 0.25, 0.3], [0.0, 0.0, 0.0, 0.0], 0.2, 3.1)
