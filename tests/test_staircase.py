import re

import numpy
import pytest

from colsa import measure, trim

LIMIT = 1e-6
HOLD, RAMP = 1.0, 0.1
LEVELS = numpy.array([0.10e-3, -0.25e-3, 0.40e-3, 0.05e-3, -0.30e-3])


def staircase(levels=LEVELS, tail=None, points=41):
    """Offset levels behind a first-order settling at each step, with REF at 1.65 V."""
    early, late, pieces = [], [], []
    for index, level in enumerate(levels):
        start = index * (HOLD + RAMP)
        time = start + numpy.linspace(0, HOLD + RAMP, points, endpoint=False)
        settling = numpy.exp(-(time - start) / (HOLD / 100))
        if tail and index == tail[0]:
            settling = numpy.exp(-(time - start) / tail[1])
        previous = levels[index - 1] if index else level
        pieces.append((time, level + (previous - level) * settling))
        early.append(start + 0.5 * HOLD)
        late.append(start + HOLD)
    time = numpy.concatenate([piece[0] for piece in pieces])
    offset = numpy.concatenate([piece[1] for piece in pieces])
    ref = numpy.full_like(time, 1.65)
    return time, ref + measure.GAIN * offset, ref, numpy.array(early), numpy.array(late)


# READ-OUT
def test_sample_interpolates_between_time_points():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    assert measure.sample(time, 2 * time + 1, [0.25, 2.6]) == pytest.approx([1.5, 6.2], abs=1e-12)


def test_every_level_is_read_in_order_with_its_sign():
    time, out, ref, early, late = staircase()
    assert measure.settled_offset(time, out, ref, early, late, LIMIT) == pytest.approx(LEVELS, abs=1e-9)


def test_reads_follow_the_reference_as_well():
    time, out, ref, early, late = staircase()
    wander = 0.01 * numpy.sin(time)
    offset = measure.settled_offset(time, out + wander, ref + wander, early, late, LIMIT)
    assert offset == pytest.approx(LEVELS, abs=1e-9)


# SETTLING
def test_a_level_still_moving_fails():
    # The second level's step of 0.35 mV with a time constant of a tenth of the hold moves
    # 2.3 uV between the two reads.
    time, out, ref, early, late = staircase(tail=(1, HOLD / 10))
    with pytest.raises(measure.MeasurementError, match="level 1 has not settled"):
        measure.settled_offset(time, out, ref, early, late, LIMIT)


def test_a_tail_below_the_limit_passes():
    # A twelfth of the hold: 0.87 uV between the reads and 2 nV left at the late one.
    time, out, ref, early, late = staircase(tail=(1, HOLD / 12))
    assert measure.settled_offset(time, out, ref, early, late, LIMIT) == pytest.approx(LEVELS, abs=1e-8)


# GARBLED INPUT
def test_an_empty_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        measure.settled_offset([], [], [], [0.5], [1.0], LIMIT)


def test_time_that_does_not_rise_fails():
    time, out, ref, early, late = staircase()
    time[10], time[11] = time[11], time[10]
    with pytest.raises(measure.MeasurementError, match="does not rise"):
        measure.settled_offset(time, out, ref, early, late, LIMIT)


@pytest.mark.parametrize("trace", ["out", "ref"])
def test_a_value_that_is_not_finite_fails(trace):
    time, out, ref, early, late = staircase()
    (out if trace == "out" else ref)[7] = numpy.nan
    with pytest.raises(measure.MeasurementError, match="not finite"):
        measure.settled_offset(time, out, ref, early, late, LIMIT)


def test_vectors_of_unequal_length_fail():
    time, out, ref, early, late = staircase()
    with pytest.raises(measure.MeasurementError):
        measure.settled_offset(time, out[:-1], ref, early, late, LIMIT)


def test_a_read_outside_the_transient_fails():
    time, out, ref, early, late = staircase()
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.settled_offset(time, out, ref, early, late + HOLD + RAMP, LIMIT)


def test_a_late_read_before_its_early_one_fails():
    time, out, ref, early, late = staircase()
    with pytest.raises(measure.MeasurementError):
        measure.settled_offset(time, out, ref, late, early, LIMIT)


# TESTER
class StaircaseSession:
    """Runs tran on the deck's own PWL: V(CM) follows it and V(OUT) is REF plus 20 times a
    chosen offset of the common mode."""

    def __init__(self, offset_of, common_mode_of=None):
        self.offset_of, self.common_mode_of = offset_of, common_mode_of
        self.commands, self.vectors = [], {}

    def load(self, deck):
        match = re.search(r"^vcm cm 0 dc \S+ pwl\((.*?)\)", deck, re.S | re.M)
        self.source(numpy.array(match.group(1).replace("+", " ").split(), dtype=float))

    def source(self, numbers):
        self.corners, self.levels = numbers[0::2], numbers[1::2]

    def command(self, text):
        self.commands.append(text)
        if match := re.fullmatch(r"let staircase = vector\((\d+)\)", text):
            self.staircase = numpy.full(int(match.group(1)), numpy.nan)
        elif match := re.fullmatch(r"let staircase\[(\d+)\] = (\S+)", text):
            self.staircase[int(match.group(1))] = float(match.group(2))
        elif text == "alter @vcm[pwl] = staircase":
            self.source(self.staircase)
        elif text.startswith("tran "):
            stop = float(text.split()[2])
            time = numpy.union1d(numpy.linspace(0, stop, 4001), self.corners[self.corners <= stop])
            common_mode = numpy.interp(time, self.corners, self.levels)
            if self.common_mode_of:
                common_mode = self.common_mode_of(time, common_mode)
            self.vectors = {"time": time, "v(cm)": common_mode, "v(ref)": numpy.full_like(time, 1.65),
                            "v(out)": 1.65 + measure.GAIN * self.offset_of(common_mode)}

    def vector(self, name):
        return self.vectors[name]


def macro_on(session, vdd=3.3):
    macro = trim.Macro("header", "netlist", session, method="staircase")
    macro.set_supply(vdd)
    return macro


@pytest.mark.parametrize("vdd", trim.SUPPLIES)
def test_staircase_sweep_reads_every_level_from_rail_to_rail(vdd):
    macro = macro_on(StaircaseSession(lambda volts: 0.1e-3 - 0.2e-3 * (volts > 1.2) + 1e-5 * volts), vdd)
    common_mode, offset = macro.sweep()
    assert common_mode == pytest.approx(trim.sweep_levels(vdd, trim.TRIM_TEMP), abs=1e-12)
    assert common_mode[-1] == pytest.approx(vdd)
    expected = 0.1e-3 - 0.2e-3 * (common_mode > 1.2) + 1e-5 * common_mode
    assert offset == pytest.approx(expected, abs=1e-12)
    assert "alter vcm dc=0" in macro.session.commands


def test_each_supply_loads_its_own_staircase_once():
    macro = macro_on(StaircaseSession(lambda volts: 1e-5 * volts), 2.7)
    for vdd in (2.7, 3.6, 3.6, 2.7, 2.7):
        macro.set_supply(vdd)
        common_mode, _ = macro.sweep()
        assert common_mode[-1] == pytest.approx(vdd)
    assert macro.session.commands.count("alter @vcm[pwl] = staircase") == 3


def test_each_temperature_sweeps_its_own_levels():
    macro = macro_on(StaircaseSession(lambda volts: 1e-5 * volts), 3.3)
    for celsius in (125.0, -40.0, 25.0, 125.0):
        macro.set_temperature(celsius)
        common_mode, _ = macro.sweep()
        assert common_mode == pytest.approx(trim.sweep_levels(3.3, celsius), abs=1e-12)
    assert macro.session.commands.count("alter @vcm[pwl] = staircase") == 4


def test_a_temperature_off_the_grid_is_refused():
    macro = macro_on(StaircaseSession(lambda volts: 0 * volts))
    macro.set_temperature(85.0)
    with pytest.raises(ValueError, match="85 C"):
        macro.sweep()


def test_a_staircase_that_the_deck_already_begins_with_is_not_loaded_again():
    session = StaircaseSession(lambda volts: 1e-5 * volts)
    macro = trim.Macro("header", "netlist", session, method="staircase", levels=trim.sweep_levels(3.3, trim.TRIM_TEMP))
    macro.set_supply(3.3)
    macro.sweep()
    assert not any(command.startswith("let staircase") for command in session.commands)


def test_a_common_mode_that_leaves_its_staircase_fails():
    # A source cut short after its 38th level, as when ngspice drops the end of a long line.
    def cut(time, common_mode):
        return numpy.where(time > 38 * (trim.HOLD + trim.RAMP), 8.0, common_mode)

    macro = macro_on(StaircaseSession(lambda volts: 0 * volts, cut))
    with pytest.raises(measure.MeasurementError, match="common mode"):
        macro.sweep()


def test_a_supply_above_the_staircase_is_refused():
    with pytest.raises(ValueError):
        macro_on(StaircaseSession(lambda volts: 0 * volts), vdd=4.0).sweep()


def test_an_unknown_sweep_method_is_refused():
    with pytest.raises(ValueError):
        trim.Macro("header", "netlist", StaircaseSession(lambda volts: 0 * volts), method="dc")
