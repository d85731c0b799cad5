import numpy

GAIN = 20.0
GAIN_50 = 50.0


class MeasurementError(ValueError):
    pass


def _array(values, name):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty or not a list of numbers")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{name} holds values that are not finite")
    return array


def offset(out, ref, gain=GAIN):
    """Input-referred offset at the pins, (V(OUT) - V(REF)) / gain, with INP = INN."""
    out, ref = _array(out, "V(OUT)"), _array(ref, "V(REF)")
    if out.shape != ref.shape:
        raise MeasurementError(f"V(OUT) has {out.size} points and V(REF) {ref.size}")
    return (out - ref) / gain


def max_abs(values):
    return float(numpy.max(numpy.abs(_array(values, "offset"))))


def window(common_mode, values, low, high):
    """The values whose common mode lies from low to high, ends included."""
    common_mode, values = _array(common_mode, "common mode"), _array(values, "offset")
    if common_mode.shape != values.shape:
        raise MeasurementError(f"the common mode has {common_mode.size} points and the offset {values.size}")
    if numpy.any(numpy.diff(common_mode) <= 0):
        raise MeasurementError("the common mode does not rise from point to point")
    inside = (common_mode >= low - 1e-9) & (common_mode <= high + 1e-9)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two points lie from {low} V to {high} V")
    return values[inside]


def step(common_mode, values, low, high):
    """Largest minus smallest offset over the window, the step that the handover leaves."""
    inside = window(common_mode, values, low, high)
    return float(inside.max() - inside.min())


def worst(figures):
    """The largest of several figures, each a number."""
    figures = _array(list(figures), "figures")
    return float(figures.max())


def sample(time, values, moments):
    """A transient waveform read at the given moments, linearly between its time points."""
    time, values = _array(time, "time"), _array(values, "waveform")
    moments = _array(moments, "read times")
    if time.shape != values.shape:
        raise MeasurementError(f"the time has {time.size} points and the waveform {values.size}")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("the time does not rise from point to point")
    if moments.min() < time[0] or moments.max() > time[-1]:
        raise MeasurementError(f"a read time lies outside the transient from {time[0]:.6g} s to {time[-1]:.6g} s")
    return numpy.interp(moments, time, values)


def settled_offset(time, out, ref, early, late, limit, gain=GAIN):
    """Offset at the late reads of a staircase, after checking that every level had settled.

    A level fails when its offset moved by more than limit from its early read to its late one.
    """
    early, late = _array(early, "early reads"), _array(late, "late reads")
    if early.shape != late.shape or numpy.any(late <= early):
        raise MeasurementError("every level needs an early read before its late one")
    before = offset(sample(time, out, early), sample(time, ref, early), gain)
    after = offset(sample(time, out, late), sample(time, ref, late), gain)
    drift = numpy.abs(after - before)
    if drift.max() > limit:
        level = int(drift.argmax())
        raise MeasurementError(f"level {level} has not settled: its offset moved {1e6 * drift[level]:.3g} uV "
                               f"from {early[level]:.6g} s to {late[level]:.6g} s, more than {1e6 * limit:.3g} uV")
    return after


def interpolation_error(common_mode, values, kept):
    """Largest distance of a curve from the straight lines through its kept points, and where.

    The kept points are a subset of the curve's own common modes and hold both ends. Extremes read
    on the kept points alone differ from the full curve's by no more than this distance.
    """
    common_mode, values, kept = _array(common_mode, "common mode"), _array(values, "offset"), _array(kept, "kept levels")
    if common_mode.shape != values.shape:
        raise MeasurementError(f"the common mode has {common_mode.size} points and the offset {values.size}")
    if numpy.any(numpy.diff(common_mode) <= 0) or numpy.any(numpy.diff(kept) <= 0):
        raise MeasurementError("the common mode does not rise from point to point")
    index = numpy.searchsorted(common_mode, kept)
    index = numpy.minimum(index, common_mode.size - 1)
    if numpy.any(numpy.abs(common_mode[index] - kept) > 1e-9):
        raise MeasurementError("a kept level is not a point of the curve")
    if index[0] != 0 or index[-1] != common_mode.size - 1:
        raise MeasurementError("the kept levels do not hold both ends of the curve")
    distance = numpy.abs(values - numpy.interp(common_mode, kept, values[index]))
    worst = int(distance.argmax())
    return float(distance[worst]), float(common_mode[worst])
