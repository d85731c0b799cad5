import numpy

GAIN = 20.0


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
