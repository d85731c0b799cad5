import numpy
import pytest

from colsa import trim

STEP = trim.SWEEP_STEP


def fine_levels(low, high):
    return numpy.round(numpy.arange(round(low / STEP), round(high / STEP) + 1) * STEP, 6)


@pytest.mark.parametrize("vdd, middle", [(2.7, [2.0, 2.2]), (3.3, [2.0, 2.2, 2.4, 2.6, 2.8]),
                                         (3.6, [2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2])])
def test_levels_are_known(vdd, middle):
    expected = numpy.concatenate([fine_levels(0.0, 0.3), [0.4, 0.6], fine_levels(0.7, 1.8), middle,
                                  fine_levels(vdd - 0.3, vdd)])
    assert trim.sweep_levels(vdd) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("vdd", trim.SUPPLIES)
def test_every_step_is_kept_near_the_rails_and_through_the_handover(vdd):
    levels = trim.sweep_levels(vdd)
    for low, high in ((0.0, trim.RAIL_BAND), trim.HANDOVER, (vdd - trim.RAIL_BAND, vdd)):
        for volts in fine_levels(low, high):
            assert numpy.min(numpy.abs(levels - volts)) < 1e-9, f"{volts} V is missing at {vdd} V"


@pytest.mark.parametrize("vdd", trim.SUPPLIES)
def test_levels_rise_on_the_full_grid_from_rail_to_rail(vdd):
    levels = trim.sweep_levels(vdd)
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(vdd, abs=1e-9)
    steps = numpy.diff(levels)
    assert steps.min() > STEP - 1e-9 and steps.max() < trim.COARSE_STEP + 1e-9
    assert numpy.allclose(levels / STEP, numpy.round(levels / STEP), atol=1e-6)
    assert len(levels) <= trim.LEVELS


def test_coarse_levels_lie_only_between_the_fine_stretches():
    levels = trim.sweep_levels(3.6)
    coarse = levels[1:][numpy.diff(levels) > STEP + 1e-9]
    assert coarse.min() > trim.RAIL_BAND and coarse.max() < 3.6 - trim.RAIL_BAND
    assert not numpy.any((coarse > trim.HANDOVER[0]) & (coarse <= trim.HANDOVER[1]))


@pytest.mark.parametrize("vdd", [3.33, 4.0, 0.0, -3.3, float("nan")])
def test_a_supply_off_the_grid_or_out_of_range_is_refused(vdd):
    with pytest.raises(ValueError):
        trim.sweep_levels(vdd)


# DISTANCE FROM THE KEPT LEVELS
def bend(common_mode, left, right):
    return numpy.where(common_mode < 1.0, left, right) * (common_mode - 1.0) ** 2


def test_a_parabola_leaves_its_chord_by_a_quarter_of_its_height_at_the_middle():
    common_mode = fine_levels(0.0, 2.0)
    for left, right, where in ((1e-3, 2e-3, 1.5), (2e-3, 1e-3, 0.5)):
        for sign in (1, -1):
            distance, at = trim.measure.interpolation_error(common_mode, sign * bend(common_mode, left, right), [0.0, 1.0, 2.0])
            assert distance == pytest.approx(max(left, right) / 4, rel=1e-9)
            assert at == pytest.approx(where)


def test_a_straight_curve_has_no_distance():
    common_mode = fine_levels(0.0, 3.3)
    distance, _ = trim.measure.interpolation_error(common_mode, 1e-4 * common_mode - 2e-5, trim.sweep_levels(3.3))
    assert distance == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("kept", [[0.0, 1.02, 2.0], [0.0, 1.0], [0.5, 2.0], [0.0, 1.5, 1.0, 2.0], []])
def test_kept_levels_off_the_curve_or_without_its_ends_fail(kept):
    common_mode = fine_levels(0.0, 2.0)
    with pytest.raises(trim.measure.MeasurementError):
        trim.measure.interpolation_error(common_mode, bend(common_mode, 1e-3, 1e-3), kept)


def test_an_offset_of_another_length_fails():
    common_mode = fine_levels(0.0, 2.0)
    with pytest.raises(trim.measure.MeasurementError):
        trim.measure.interpolation_error(common_mode, bend(common_mode, 1e-3, 1e-3)[:-1], [0.0, 2.0])


# CURVES READ BACK
def curve_file(path, heights):
    """Full-grid curves at 3.3 V with a bump of the given height at 2.5 V, between two coarse levels."""
    curves = {}
    common_mode = fine_levels(0.0, 3.3)
    for celsius, height in zip(trim.TEMPERATURES, heights):
        curves[(celsius, 3.3)] = (common_mode, height * (numpy.abs(common_mode - 2.5) < 0.01))
    trim.write_curves(path, curves, 40, 20)
    return path


@pytest.mark.parametrize("heights, worst", [((1e-6, 3e-6, 0.0), 25.0), ((3e-6, 0.0, 1e-6), -40.0)])
def test_the_curve_furthest_from_its_kept_levels_comes_first(tmp_path, heights, worst):
    errors = trim.coarse_error(trim.read_curves(curve_file(tmp_path / "curves.csv", heights)))
    distance, where, name, celsius, vdd = errors[0]
    assert (distance, where, name, celsius, vdd) == (pytest.approx(3e-6), pytest.approx(2.5), "trimmed", worst, 3.3)
    assert [error[0] for error in errors] == sorted([error[0] for error in errors], reverse=True)


@pytest.mark.parametrize("damage", ["header", "number", "short", "empty"])
def test_a_garbled_curve_file_fails(tmp_path, damage):
    path = curve_file(tmp_path / "curves.csv", (1e-6, 2e-6, 3e-6))
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("vcm_v", "vcm")
    elif damage == "number":
        lines[5] = lines[5].replace(",0.", ",O.")
    elif damage == "short":
        lines[7] = ",".join(lines[7].split(",")[:-1])
    else:
        lines = lines[:1]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(trim.measure.MeasurementError):
        trim.read_curves(path)


def test_curves_swept_on_fewer_levels_are_refused(tmp_path):
    common_mode = trim.sweep_levels(3.3)
    trim.write_curves(tmp_path / "curves.csv", {(25.0, 3.3): (common_mode, 0 * common_mode)}, 40, 20)
    with pytest.raises(trim.measure.MeasurementError, match="levels"):
        trim.coarse_error(trim.read_curves(tmp_path / "curves.csv"))


def test_a_missing_curve_file_fails(tmp_path):
    assert trim.main(["--coarse-error", str(tmp_path / "none.csv")]) == 1
