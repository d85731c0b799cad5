import numpy
import pytest

from colsa import trim

STEP = trim.SWEEP_STEP


def fine_levels(low, high):
    return numpy.round(numpy.arange(round(low / STEP), round(high / STEP) + 1) * STEP, 6)


MIDDLE = {2.7: [2.0, 2.2], 3.3: [2.0, 2.2, 2.4, 2.6, 2.8], 3.6: [2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2]}
HANDOVER = {-40.0: ([0.6], 0.8, 1.6, [1.8]), 25.0: ([0.6], 0.8, 1.65, [1.8]), 125.0: ([0.6], 0.7, 1.8, [])}
GRID = [(vdd, celsius) for vdd in trim.SUPPLIES for celsius in trim.TEMPERATURES]


@pytest.mark.parametrize("vdd, celsius", GRID)
def test_levels_are_known(vdd, celsius):
    below, start, end, above = HANDOVER[celsius]
    expected = numpy.concatenate([fine_levels(0.0, 0.3), [0.4], below, fine_levels(start, end), above,
                                  MIDDLE[vdd], fine_levels(vdd - 0.3, vdd)])
    assert trim.sweep_levels(vdd, celsius) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("celsius, count", [(-40.0, 39), (25.0, 40), (125.0, 44)])
def test_a_colder_sweep_keeps_fewer_levels(celsius, count):
    assert len(trim.sweep_levels(3.3, celsius)) == count


def test_the_handover_starts_later_and_ends_earlier_when_cold():
    assert trim.HANDOVER[-40.0] == (0.8, 1.6)
    assert trim.HANDOVER[25.0] == (0.8, 1.65)
    assert trim.HANDOVER[125.0] == (0.7, 1.8)


@pytest.mark.parametrize("vdd, celsius", GRID)
def test_every_step_is_kept_near_the_rails_and_through_the_handover(vdd, celsius):
    levels = trim.sweep_levels(vdd, celsius)
    for low, high in ((0.0, trim.RAIL_BAND), trim.HANDOVER[celsius], (vdd - trim.RAIL_BAND, vdd)):
        for volts in fine_levels(low, high):
            assert numpy.min(numpy.abs(levels - volts)) < 1e-9, f"{volts} V is missing at {vdd} V, {celsius} C"


@pytest.mark.parametrize("vdd, celsius", GRID)
def test_levels_rise_on_the_full_grid_from_rail_to_rail(vdd, celsius):
    levels = trim.sweep_levels(vdd, celsius)
    assert levels[0] == 0.0 and levels[-1] == pytest.approx(vdd, abs=1e-9)
    steps = numpy.diff(levels)
    assert steps.min() > STEP - 1e-9 and steps.max() < trim.COARSE_STEP + 1e-9
    assert numpy.allclose(levels / STEP, numpy.round(levels / STEP), atol=1e-6)
    assert len(levels) <= trim.LEVELS


@pytest.mark.parametrize("celsius", trim.TEMPERATURES)
def test_coarse_levels_lie_only_between_the_fine_stretches(celsius):
    levels = trim.sweep_levels(3.6, celsius)
    start, end = trim.HANDOVER[celsius]
    after_gap = levels[1:][numpy.diff(levels) > STEP + 1e-9]
    assert after_gap.min() > trim.RAIL_BAND and after_gap.max() < 3.6 - trim.RAIL_BAND
    assert not numpy.any((after_gap > start + 1e-9) & (after_gap <= end + 1e-9))
    fine = (levels <= trim.RAIL_BAND + 1e-9) | (levels >= 3.6 - trim.RAIL_BAND - 1e-9) \
        | ((levels >= start - 1e-9) & (levels <= end + 1e-9))
    coarse = levels[~fine]
    assert numpy.allclose(coarse / trim.COARSE_STEP, numpy.round(coarse / trim.COARSE_STEP), atol=1e-6)


@pytest.mark.parametrize("vdd", [3.33, 4.0, 0.0, -3.3, float("nan")])
def test_a_supply_off_the_grid_or_out_of_range_is_refused(vdd):
    with pytest.raises(ValueError):
        trim.sweep_levels(vdd, trim.TRIM_TEMP)


@pytest.mark.parametrize("celsius", [85.0, 0.0, -55.0, 150.0, 24.9, float("nan")])
def test_a_temperature_off_the_grid_is_refused(celsius):
    with pytest.raises(ValueError, match="C"):
        trim.sweep_levels(3.3, celsius)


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
    distance, _ = trim.measure.interpolation_error(common_mode, 1e-4 * common_mode - 2e-5, trim.sweep_levels(3.3, trim.TRIM_TEMP))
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
    common_mode = trim.sweep_levels(3.3, trim.TRIM_TEMP)
    trim.write_curves(tmp_path / "curves.csv", {(25.0, 3.3): (common_mode, 0 * common_mode)}, 40, 20)
    with pytest.raises(trim.measure.MeasurementError, match="levels"):
        trim.coarse_error(trim.read_curves(tmp_path / "curves.csv"))


def test_a_missing_curve_file_fails(tmp_path):
    assert trim.main(["--coarse-error", str(tmp_path / "none.csv")]) == 1
