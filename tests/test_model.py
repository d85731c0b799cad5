import numpy
import pytest

from colsa import model, trim
from colsa.measure import MeasurementError
from colsa.model_measure import (bandwidth, dac_offset, dnl, fit_pairs, largest_difference, logistic, logistic_fit,
                                 network, pair_offsets, rail_shape, segments, share)

LSB = 0.11e-3
BINARY = [LSB * (1 << bit) for bit in range(6)]


def dac_curve(offset, weights):
    return [dac_offset(offset, weights, code) for code in range(64)]


# SEGMENT WEIGHTS
def test_segments_recover_a_known_offset_and_unequal_weights():
    weights = [0.10e-3, 0.23e-3, 0.41e-3, 0.90e-3, 1.70e-3, 3.60e-3]
    offsets = {code: dac_offset(0.7e-3, weights, code) for code in (0, 1, 2, 4, 8, 16, 32)}
    offset, found = segments(offsets)
    assert offset == pytest.approx(0.7e-3, abs=1e-12)
    assert found == pytest.approx(weights, abs=1e-12)


def test_segments_of_literal_offsets_with_code_zero_above_code_32():
    # 0.5 mV at code 32, binary segments of 0.11 mV, and code 0 one MSB (3.52 mV) above code 32
    offsets = {0: 4.02e-3, 1: 3.91e-3, 2: 3.80e-3, 4: 3.58e-3, 8: 3.14e-3, 16: 2.26e-3, 32: 0.5e-3}
    offset, weights = segments(offsets)
    assert offset == pytest.approx(0.5e-3, abs=1e-12)
    assert weights == pytest.approx(BINARY, abs=1e-12)


def test_dac_offset_falls_as_the_code_rises():
    assert dac_offset(0.0, BINARY, 0) == pytest.approx(3.52e-3)
    assert dac_offset(0.0, BINARY, 32) == pytest.approx(0.0, abs=1e-15)
    assert dac_offset(0.0, BINARY, 63) == pytest.approx(-31 * LSB)


@pytest.mark.parametrize("offsets", [
    {0: 1e-3, 1: 1e-3, 2: 1e-3, 4: 1e-3, 8: 1e-3, 16: 1e-3},
    {0: 1e-3, 1: 1e-3, 2: float("nan"), 4: 1e-3, 8: 1e-3, 16: 1e-3, 32: 1e-3},
    {0: "x", 1: 1e-3, 2: 1e-3, 4: 1e-3, 8: 1e-3, 16: 1e-3, 32: 1e-3},
    {},
])
def test_segments_refuse_a_missing_or_garbled_offset(offsets):
    with pytest.raises(MeasurementError):
        segments(offsets)


# NETWORK
def ideal_op_amp(r1p, r2p, r1n, r2n, inp, inn, ref):
    """Node voltages of the network around an ideal op amp."""
    ratio_p, ratio_n = r1p / (r1p + r2p), r1n / (r1n + r2n)
    vip = inp + (ref - inp) * ratio_p
    out = inn + (vip - inn) / ratio_n
    return dict(inp=inp, inn=inn, ref=ref, out=out, vip=vip, vin=vip)


def network_of(resistors, points):
    nodes = [ideal_op_amp(*resistors, *point) for point in points]
    return network(*([node[name] for node in nodes] for name in ("inp", "inn", "ref", "out", "vip", "vin")))


POINTS = [(0.2, 0.2, 1.65), (3.1, 3.1, 1.65), (1.0, 0.999, 1.65)]


def test_network_of_matched_resistors_has_gain_20_and_no_slope():
    gain, slope = network_of((6e3, 120e3, 6e3, 120e3), POINTS)
    assert gain == pytest.approx(20.0, rel=1e-9)
    assert slope == pytest.approx(0.0, abs=1e-12)


def test_network_gain_follows_the_feedback_ratio():
    gain, _ = network_of((6e3, 240e3, 6e3, 240e3), POINTS)
    assert gain == pytest.approx(40.0, rel=1e-9)


@pytest.mark.parametrize("r1n", [6.006e3, 5.994e3])
def test_network_slope_is_the_offset_per_volt_of_common_mode(r1n):
    resistors = (6e3, 120e3, r1n, 120e3)
    gain, slope = network_of(resistors, POINTS)
    # The offset that an ideal op amp leaves at the pins with INP = INN, 1.45 V under REF
    node = ideal_op_amp(*resistors, 0.2, 0.2, 1.65)
    assert slope * (0.2 - 1.65) == pytest.approx((node["out"] - node["ref"]) / gain, rel=1e-9)
    assert abs(slope) > 1e-6
    assert numpy.sign(slope) == (-1 if r1n < 6e3 else 1)


def test_network_refuses_operating_points_without_spread():
    with pytest.raises(MeasurementError):
        network_of((6e3, 120e3, 6e3, 120e3), [(1.65, 1.65, 1.65), (1.66, 1.66, 1.65)])


@pytest.mark.parametrize("broken", ["short", "nan"])
def test_network_refuses_missing_or_garbled_nodes(broken):
    nodes = [ideal_op_amp(6e3, 120e3, 6e3, 120e3, *point) for point in POINTS]
    columns = [[node[name] for node in nodes] for name in ("inp", "inn", "ref", "out", "vip", "vin")]
    if broken == "short":
        columns[3] = columns[3][:2]
    else:
        columns[4][1] = float("nan")
    with pytest.raises(MeasurementError):
        network(*columns)


def test_pair_parameters_remove_the_network_slope_from_the_offset():
    gain, slope, ref = 20.2, 2e-5, 1.65
    readings = {}
    for pair, common_mode, offset in (("p", 0.2, 0.4e-3), ("n", 3.1, -0.3e-3)):
        readings[pair] = {}
        for code in (0, 1, 2, 4, 8, 16, 32):
            at_pins = dac_offset(offset, BINARY, code) + slope * (common_mode - ref)
            readings[pair][code] = dict(inp=common_mode, inn=common_mode, ref=ref, out=ref + gain * at_pins)
    parameters = model.pair_parameters(readings, gain, slope)
    assert parameters["vos_p"] == pytest.approx(0.4e-3, abs=1e-12)
    assert parameters["vos_n"] == pytest.approx(-0.3e-3, abs=1e-12)
    assert [parameters[f"n_w{bit}"] for bit in range(6)] == pytest.approx(BINARY, abs=1e-12)


# HANDOVER
def test_share_is_the_difference_over_the_span():
    assert share([1e-3, 2e-3], [1e-3, 0.0], 4e-3) == pytest.approx([0.0, 0.5])
    assert share([1e-3, 0.0], [1e-3, 2e-3], -4e-3) == pytest.approx([0.0, 0.5])


@pytest.mark.parametrize("first, second, span", [([1.0, 2.0], [1.0], 1e-3), ([1.0, float("nan")], [1.0, 2.0], 1e-3),
                                                 ([1.0, 2.0], [1.0, 2.0], 0.0), ([], [], 1e-3)])
def test_share_refuses_a_garbled_curve_or_span(first, second, span):
    with pytest.raises(MeasurementError):
        share(first, second, span)


@pytest.mark.parametrize("centre, width", [(1.9, 0.05), (1.32, 0.03), (1.1, 0.08)])
def test_logistic_fit_recovers_a_known_centre_and_width(centre, width):
    vip = numpy.arange(0.0, 3.3, 0.055)
    found = logistic_fit(vip, logistic(vip, centre, width))
    assert found == pytest.approx((centre, width), rel=1e-6)


def test_logistic_fit_ignores_the_flat_ends():
    vip = numpy.arange(0.0, 3.3, 0.055)
    values = logistic(vip, 1.9, 0.05) + numpy.where(vip < 1.2, 0.004, 0.0) - numpy.where(vip > 2.6, 0.003, 0.0)
    assert logistic_fit(vip, values) == pytest.approx((1.9, 0.05), rel=1e-3)


def test_logistic_fit_refuses_a_falling_share():
    vip = numpy.arange(0.0, 3.3, 0.055)
    with pytest.raises(MeasurementError):
        logistic_fit(vip, 1.0 - logistic(vip, 1.9, 0.05))


@pytest.mark.parametrize("vip, values", [(numpy.arange(0.0, 3.3, 0.5), logistic(numpy.arange(0.0, 3.3, 0.5), 1.9, 0.02)),
                                         ([1.8, 1.9, 2.0], [0.1, float("nan"), 0.9]),
                                         ([1.8, 1.9, 2.0], [0.1, 0.5])])
def test_logistic_fit_refuses_too_few_or_garbled_points(vip, values):
    with pytest.raises(MeasurementError):
        logistic_fit(vip, values)


# PAIR OFFSETS OVER COMMON MODE
def test_rail_shape_is_zero_at_the_trim_point_and_one_at_the_rail():
    assert rail_shape([0.2, 0.0], 0.2, 0.08) == pytest.approx([0.0, 1.0], abs=1e-12)
    assert 0 < rail_shape(0.1, 0.2, 0.08) < 1


def test_pair_offsets_by_default_hand_over_flat_offsets_with_the_dacs():
    common_mode = numpy.linspace(0.0, 3.3, 67)
    vip = (20 * common_mode + 1.65) / 21
    parameters = dict(vos_p=0.3e-3, vos_n=-0.2e-3, ho_centre=1.4, ho_width=0.05)
    share = logistic(vip, 1.4, 0.05)
    assert pair_offsets(common_mode, vip, 3.3, parameters) == pytest.approx(0.3e-3 * (1 - share) - 0.2e-3 * share)


def test_pair_offsets_bend_towards_each_pair_rail():
    parameters = dict(vos_p=0.0, vos_n=0.0, ho_centre=1.4, ho_width=0.05, p_rail=-0.1e-3, n_rail=0.2e-3,
                      p_cm_slope=1e-5, n_cm_slope=-2e-5)
    at = numpy.array([0.0, 0.2, 3.1, 3.3])
    vip = (20 * at + 1.65) / 21
    assert pair_offsets(at, vip, 3.3, parameters) == pytest.approx([-0.1e-3 - 2e-6, 0.0, 0.0, 0.2e-3 - 4e-6], abs=1e-9)


SHAPE = dict(vos_p=0.25e-3, vos_n=-0.45e-3, p_point=0.2, n_point=0.2, ho_vos_centre=1.45, ho_vos_width=0.04,
             p_cm_slope=4e-5, n_cm_slope=-1.5e-5, p_rail=-0.03e-3, n_rail=0.15e-3, p_rail_scale=0.06, n_rail_scale=0.09)


def fit_case(vdd=3.6, **changes):
    parameters = dict(SHAPE, **changes)
    common_mode = numpy.linspace(0.0, vdd, 61)
    vip = (20 * common_mode + vdd / 2) / 21
    fixed = dict(vos_p=parameters["vos_p"], vos_n=parameters["vos_n"], p_point=0.2, n_point=0.2,
                 ho_centre=1.40, ho_width=0.065)
    return parameters, fit_pairs(common_mode, vip, pair_offsets(common_mode, vip, vdd, parameters), vdd, fixed)


@pytest.mark.parametrize("changes", [{}, {"p_cm_slope": -4e-5, "n_cm_slope": 1.5e-5},
                                     {"p_rail": 0.0, "n_rail": 0.0}, {"p_rail": 0.15e-3, "n_rail": -0.03e-3}])
def test_fit_pairs_recovers_known_slopes_and_bends(changes):
    parameters, (found, residual) = fit_case(**changes)
    assert residual < 0.2e-6
    for name in ("p_cm_slope", "n_cm_slope"):
        assert found[name] == pytest.approx(parameters[name], abs=1e-6)
    for name in ("p_rail", "n_rail"):
        assert found[name] == pytest.approx(parameters[name], abs=3e-6)
    assert found["ho_vos_centre"] == pytest.approx(1.45, abs=3e-3)
    assert found["ho_vos_width"] == pytest.approx(0.04, rel=0.1)


def test_fit_pairs_finds_the_hand_over_on_either_side_of_the_dacs():
    for centre in (1.30, 1.50):
        _, (found, _) = fit_case(ho_vos_centre=centre)
        assert found["ho_vos_centre"] == pytest.approx(centre, abs=3e-3)


@pytest.mark.parametrize("broken", ["short", "nan", "fixed"])
def test_fit_pairs_refuses_missing_or_garbled_input(broken):
    common_mode = numpy.linspace(0.0, 3.3, 61)
    vip = (20 * common_mode + 1.65) / 21
    offset = numpy.zeros(61)
    fixed = dict(vos_p=0.0, vos_n=0.0, p_point=0.2, n_point=0.2, ho_centre=1.4, ho_width=0.05)
    if broken == "short":
        offset = offset[:60]
    elif broken == "nan":
        offset[30] = float("nan")
    else:
        del fixed["ho_width"]
    with pytest.raises(MeasurementError):
        fit_pairs(common_mode, vip, offset, 3.3, fixed)


# DNL
def test_dnl_of_a_binary_dac_is_zero():
    assert dnl(dac_curve(0.3e-3, BINARY)) == pytest.approx(0.0, abs=1e-9)


def test_dnl_of_an_msb_two_units_short_is_about_two_lsb():
    weights = BINARY[:5] + [30 * LSB]
    # Mean step (31 + 30) / 63 units, and the step from 31 to 32 is -1 unit
    assert dnl(dac_curve(0.0, weights)) == pytest.approx(1 / (61 / 63) + 1, rel=1e-9)


@pytest.mark.parametrize("steps, expected", [({10: 1.4, 30: 0.8, 50: 0.8}, 0.4), ({10: 0.8, 30: 0.8, 50: 1.4}, 0.4),
                                             ({10: 0.5, 30: 1.25, 50: 1.25}, 0.5), ({10: 1.25, 30: 1.25, 50: 0.5}, 0.5)])
def test_dnl_picks_the_worst_step_in_either_order(steps, expected):
    # The odd steps keep the mean step at one LSB
    sizes = numpy.ones(63)
    for index, size in steps.items():
        sizes[index] = size
    curve = 1e-3 - LSB * numpy.concatenate(([0.0], numpy.cumsum(sizes)))
    assert dnl(curve) == pytest.approx(expected, rel=1e-9)


def test_dnl_refuses_a_dac_that_raises_the_offset():
    with pytest.raises(MeasurementError):
        dnl(dac_curve(0.0, BINARY)[::-1])


@pytest.mark.parametrize("curve", [dac_curve(0.0, BINARY)[:63], dac_curve(0.0, BINARY)[:40] + [float("nan")] * 24, []])
def test_dnl_refuses_a_short_or_garbled_curve(curve):
    with pytest.raises(MeasurementError):
        dnl(curve)


# CURVE DIFFERENCE
def test_largest_difference_in_either_order_and_sign():
    common_mode = numpy.linspace(0.0, 3.3, 21)
    first = numpy.zeros(21)
    second = numpy.zeros(21)
    second[3], second[15] = 0.05e-3, -0.12e-3
    assert largest_difference(common_mode, first, common_mode, second) == pytest.approx((0.12e-3, common_mode[15]))
    second[3], second[15] = -0.12e-3, 0.05e-3
    assert largest_difference(common_mode, first, common_mode, second) == pytest.approx((0.12e-3, common_mode[3]))
    assert largest_difference(common_mode, second, common_mode, first) == pytest.approx((0.12e-3, common_mode[3]))


def test_largest_difference_refuses_other_common_modes():
    common_mode = numpy.linspace(0.0, 3.3, 21)
    with pytest.raises(MeasurementError):
        largest_difference(common_mode, numpy.zeros(21), common_mode + 0.05, numpy.zeros(21))


@pytest.mark.parametrize("size, bad", [(20, None), (21, 7)])
def test_largest_difference_refuses_a_short_or_garbled_curve(size, bad):
    common_mode = numpy.linspace(0.0, 3.3, 21)
    second = numpy.zeros(size)
    if bad is not None:
        second[bad] = float("nan")
    with pytest.raises(MeasurementError):
        largest_difference(common_mode, numpy.zeros(21), common_mode[:size], second)


# LOOP POLE
@pytest.mark.parametrize("pole", [400e3, 800e3])
def test_bandwidth_of_a_known_pole(pole):
    frequency = 10 ** numpy.arange(4, 7.3, 0.05)
    magnitude = 1 / numpy.sqrt(1 + (frequency / pole) ** 2)
    assert bandwidth(frequency, magnitude) == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("frequency, magnitude", [([1e4, 1e5, 1e6], [1.0, 0.99, 0.98]), ([1e4, 1e4, 1e6], [1.0, 0.9, 0.1]),
                                                  ([1e4, 1e5], [1.0, float("nan")]), ([1e4, 1e5, 1e6], [1.0, 0.5])])
def test_bandwidth_refuses_a_response_without_a_corner_or_garbled(frequency, magnitude):
    with pytest.raises(MeasurementError):
        bandwidth(frequency, magnitude)


# STAIRCASE
@pytest.mark.parametrize("vdd", [2.7, 3.3, 3.6])
def test_staircase_holds_the_comparison_points_within_the_trim_bench_levels(vdd):
    levels = model.staircase_levels(vdd)
    assert len(levels) <= trim.LEVELS
    assert levels[::model.SUBSTEPS] == pytest.approx(numpy.linspace(0.0, vdd, 21), abs=1e-5)


def test_staircase_source_holds_each_level_through_its_reads():
    levels = model.staircase_levels(3.3)
    text = trim.staircase_source(levels)
    values = [float(word) for word in text.split("pwl(")[1].replace("+", " ").replace(")", " ").split()]
    moments, volts = numpy.array(values[0::2]), numpy.array(values[1::2])
    early, late = trim.staircase_reads(len(levels))
    assert numpy.interp(early, moments, volts) == pytest.approx(levels, abs=1e-9)
    assert numpy.interp(late, moments, volts) == pytest.approx(levels, abs=1e-9)


def test_trim_deck_climbs_the_given_staircase():
    levels = model.staircase_levels(3.3)
    assert trim.deck("header.spice", "cells.spice", levels).count(trim.staircase_source(levels)) == 1
    assert trim.staircase_source(levels) != trim.staircase_source()


# MODEL AT A GAIN OF 50


def test_the_model_refers_the_op_amp_offset_to_the_pins_at_either_gain(model_session):
    # 1 mV at the pins at a gain of 20 is 1 mV 20/21 at the op amp, which reaches the pins at 52 as
    # 1 mV (1 + 1/52)/(1 + 1/20). The tester reads OUT - REF over its nominal 50.
    macro = model.ModelMacro(model_session, {"gain": 20.0, "gain_50": 52.0, "vos_p": 1.0e-3, "vos_n": 1.0e-3})
    assert macro.offset_at(trim.P_POINT) == pytest.approx(1.0e-3, rel=1e-4)
    macro.set_gain(True)
    expected = 52.0 / 50.0 * 1.0e-3 * (1 + 1 / 52.0) / (1 + 1 / 20.0)
    assert macro.offset_at(trim.P_POINT) == pytest.approx(expected, rel=1e-4)
    macro.set_gain(False)
    assert macro.offset_at(trim.P_POINT) == pytest.approx(1.0e-3, rel=1e-4)


def test_the_model_takes_the_slope_of_the_selected_taps(model_session):
    macro = model.ModelMacro(model_session, {"gain": 20.0, "gain_50": 50.0, "cm_slope": 20e-6, "cm_slope_50": -60e-6})
    low, high = 0.2, 3.1
    assert macro.offset_at(high) - macro.offset_at(low) == pytest.approx(20e-6 * (high - low), rel=1e-3)
    macro.set_gain(True)
    assert macro.offset_at(high) - macro.offset_at(low) == pytest.approx(-60e-6 * (high - low), rel=1e-3)


@pytest.mark.parametrize("gain_50, expected", [(False, 380e3), (True, 910e3)])
def test_the_model_pole_follows_g50(model_session, gain_50, expected):
    macro = model.ModelMacro(model_session, {"gain": 20.0, "gain_50": 50.0, "f_pole": 380e3, "f_pole_50": 910e3})
    macro.set_gain(gain_50)
    macro.session.command("alter vreference acmag=1")
    macro.session.command(f"ac {model.FREQUENCIES}")
    macro.session.command("let response = mag(v(out) / v(ref))")
    macro.session.command("let hertz = real(frequency)")
    found = bandwidth(macro.session.vector("hertz"), macro.session.vector("response"))
    assert found == pytest.approx(expected, rel=0.02)
