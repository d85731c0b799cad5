import numpy
import pytest

from colsa import trim


class SyntheticMacro:
    """Offset curves chosen per temperature and supply; code 32 gives the untrimmed curve, and G50
    high the curve at a gain of 50."""

    def __init__(self, curves, untrimmed, gain_50=None):
        self.curves, self.untrimmed, self.curve_50 = curves, untrimmed, gain_50
        self.temperature, self.vdd, self.codes, self.gain_50 = 25.0, 3.3, (32, 32), False
        self.sweeps_50 = []

    def set_temperature(self, celsius):
        self.temperature = celsius

    def set_supply(self, vdd):
        self.vdd = vdd

    def set_codes(self, tp, tn):
        self.codes = (tp, tn)

    def set_gain(self, gain_50):
        self.gain_50 = gain_50

    def sweep(self):
        common_mode = numpy.round(numpy.arange(0, self.vdd + 1e-9, trim.SWEEP_STEP), 6)
        if self.gain_50:
            self.sweeps_50.append((self.temperature, self.vdd, self.codes))
            if self.curve_50:
                return common_mode, self.curve_50(common_mode)
        if self.codes == (32, 32):
            return common_mode, self.untrimmed(common_mode, self.vdd)
        return common_mode, self.curves(self.temperature, self.vdd, common_mode)


def handover(height):
    return lambda common_mode: numpy.where(common_mode < 1.2, 0.0, height)


def build(step_at, held_at):
    def curves(celsius, vdd, common_mode):
        offset = 0.05e-3 + handover(0.1e-3)(common_mode)
        if (celsius, vdd) == step_at:
            offset = offset + handover(0.2e-3)(common_mode)
        if (celsius, vdd) == held_at:
            offset = offset - 1.5e-3
        return offset

    return SyntheticMacro(curves, lambda common_mode, vdd: 2.0e-3 - 1e-3 * common_mode)


@pytest.mark.parametrize("step_at, held_at", [((25.0, 2.7), (-40.0, 3.6)), ((25.0, 3.6), (125.0, 2.7))])
def test_worst_supply_and_temperature_are_found_in_either_order(step_at, held_at):
    figures, _ = trim.characterise(build(step_at, held_at), 40, 20)
    assert figures["step_mv"] == pytest.approx(0.3)
    assert figures["offset_held_mv"] == pytest.approx(1.45)
    assert figures["offset_trim_mv"] == pytest.approx(0.15)
    assert figures["offset_raw_mv"] == pytest.approx(2.0)


def test_step_ignores_temperatures_other_than_the_trim_one():
    figures, _ = trim.characterise(build((125.0, 3.3), None), 40, 20)
    assert figures["step_mv"] == pytest.approx(0.1)


def test_step_ignores_the_rails():
    def curves(celsius, vdd, common_mode):
        offset = numpy.zeros_like(common_mode)
        offset[0], offset[-1] = 0.8e-3, -0.8e-3
        return offset

    figures, _ = trim.characterise(SyntheticMacro(curves, lambda common_mode, vdd: common_mode * 0), 40, 20)
    assert figures["step_mv"] == pytest.approx(0.0)
    assert figures["offset_trim_mv"] == pytest.approx(0.8)


def test_gain_50_sweeps_once_with_the_trimmed_codes_at_25_c_and_3v3():
    def curve_50(common_mode):
        return numpy.where(common_mode > 2.0, -0.35e-3, 0.02e-3)

    macro = build((25.0, 2.7), (-40.0, 3.6))
    macro.curve_50 = curve_50
    figures, curves = trim.characterise(macro, 40, 20)
    assert macro.sweeps_50 == [(25.0, 3.3, (40, 20))]
    assert figures["offset_trim_g50_mv"] == pytest.approx(0.35)
    assert figures["offset_raw_mv"] == pytest.approx(2.0)
    assert not macro.gain_50
    assert curves["gain_50"][1] == pytest.approx(curve_50(curves["gain_50"][0]))
