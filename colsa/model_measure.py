import numpy

from .measure import MeasurementError

BITS = 6
CODES = 1 << BITS
CENTRE = CODES // 2
SEGMENT_CODES = (0,) + tuple(1 << bit for bit in range(BITS))
SAME_POINT = 1e-6         # V, common modes closer than this are one point

# PAIRS' FIT
# A coordinate search: each round tries GRID values of one shape parameter about its best value so
# far, over a span that halves from round to round (a factor for the geometric ones). Each entry is
# the lowest and highest value, the first round's span and whether the grid is geometric. The
# centre stays within the measured range.
ROUNDS = 8
GRID = 25
SHAPES = {"ho_vos_centre": (None, None, 0.2, False), "ho_vos_width": (0.005, 0.5, 4.0, True),
          "p_rail_scale": (0.01, 0.5, 8.0, True), "n_rail_scale": (0.01, 0.5, 8.0, True)}
LINEAR = ("p_cm_slope", "p_rail", "n_cm_slope", "n_rail")


def finite(values, name, size=None):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} is empty or not a list of numbers")
    if size is not None and array.size != size:
        raise MeasurementError(f"{name} has {array.size} values, not {size}")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{name} holds values that are not finite")
    return array


def segments(offsets):
    """Offset at code 32 and the six segment weights, from the offsets at code 0 and at each single-bit code.

    offsets maps a code to the pair's offset in volts. A set bit lowers the offset by its weight, and
    code 32 is the reference, so code 0 sits one MSB weight above it.
    """
    missing = [code for code in SEGMENT_CODES if code not in offsets]
    if missing:
        raise MeasurementError(f"no offset at code {', '.join(map(str, missing))}")
    values = finite([offsets[code] for code in SEGMENT_CODES], "segment offsets")
    at = dict(zip(SEGMENT_CODES, values))
    weights = [float(at[0] - at[1 << bit]) for bit in range(BITS)]
    return float(at[CENTRE]), weights


def dac_offset(offset, weights, code):
    """Offset of a pair whose DAC is at code, the inverse of segments()."""
    if not 0 <= code < CODES:
        raise MeasurementError(f"code {code} is outside 0 to {CODES - 1}")
    weights = finite(weights, "segment weights", BITS)
    set_bits = numpy.array([code >> bit & 1 for bit in range(BITS)])
    return float(offset - weights @ set_bits + weights[-1])


def network(inp, inn, ref, out, vip, vin):
    """Differential gain and common-mode slope of the difference network from its node voltages.

    Each argument holds one node's voltage at several operating points. The ratios R1 / (R1 + R2)
    of both sides are fitted through the origin, and the gain and the slope are those that the
    network gives around an ideal op amp. The slope is the input-referred offset per volt of input
    common mode against REF.
    """
    names = ("INP", "INN", "REF", "OUT", "VIP", "VIN")
    nodes = [finite(values, name) for values, name in zip((inp, inn, ref, out, vip, vin), names)]
    if len({node.size for node in nodes}) != 1:
        raise MeasurementError("the node voltages do not hold the same number of operating points")
    inp, inn, ref, out, vip, vin = nodes
    ratio_p = through_origin(ref - inp, vip - inp, "REF - INP")
    ratio_n = through_origin(out - inn, vin - inn, "OUT - INN")
    gain = (2.0 - ratio_p) / (2.0 * ratio_n) - 0.5
    return float(gain), float((1.0 - ratio_p / ratio_n) / gain)


def through_origin(x, y, name, least=0.1):
    if numpy.max(numpy.abs(x)) < least:
        raise MeasurementError(f"{name} stays within {least} V of zero, too little to fit a ratio")
    return float(x @ y / (x @ x))


def share(first, second, span):
    """The N pair's share of the tail from two offset curves at two N codes.

    span is the offset difference of the two codes with the N pair alone.
    """
    first, second = finite(first, "first curve"), finite(second, "second curve")
    if first.shape != second.shape:
        raise MeasurementError(f"the curves have {first.size} and {second.size} points")
    if not numpy.isfinite(span) or abs(span) < 1e-6:
        raise MeasurementError(f"the two N codes differ by {span:.3g} V, too little to normalise")
    return (first - second) / span


def logistic_fit(vip, share, low=0.01, high=0.99, least=3):
    """Centre and width of the logistic share = 1 / (1 + exp(-(vip - centre) / width)).

    The logit of the points from low to high is fitted with a straight line, each weighted by
    share (1 - share) squared, because the logit magnifies the error of a share near 0 or 1.
    """
    vip, share = finite(vip, "op amp input"), finite(share, "share")
    if vip.shape != share.shape:
        raise MeasurementError(f"the op amp input has {vip.size} points and the share {share.size}")
    inside = (share > low) & (share < high)
    if inside.sum() < least:
        raise MeasurementError(f"only {inside.sum()} points lie in the handover, fewer than {least}")
    x, p = vip[inside], share[inside]
    logit = numpy.log(p / (1.0 - p))
    weight = (p * (1.0 - p)) ** 2
    slope, intercept = numpy.polyfit(x, logit, 1, w=numpy.sqrt(weight))
    if slope <= 0:
        raise MeasurementError("the N pair's share does not rise with the common mode")
    return float(-intercept / slope), float(1.0 / slope)


def logistic(vip, centre, width):
    return 1.0 / (1.0 + numpy.exp(-(numpy.asarray(vip, dtype=float) - centre) / width))


def rail_shape(distance, point, scale):
    """An exponential bend in the distance from a rail: 0 at the trim point's distance and 1 at the rail."""
    far = numpy.exp(-point / scale)
    return (numpy.exp(-numpy.asarray(distance, dtype=float) / scale) - far) / (1.0 - far)


def pair_offsets(common_mode, vip, vdd, parameters):
    """The pairs' own offsets at code 32 over the common mode, as the model gives them without the network."""
    common_mode = numpy.asarray(common_mode, dtype=float)
    get = parameters.get
    p = (get("p_cm_slope", 0.0) * (common_mode - get("p_point", 0.2))
         + get("p_rail", 0.0) * rail_shape(common_mode, get("p_point", 0.2), get("p_rail_scale", 0.1)))
    n = (get("n_cm_slope", 0.0) * (common_mode - (vdd - get("n_point", 0.2)))
         + get("n_rail", 0.0) * rail_shape(vdd - common_mode, get("n_point", 0.2), get("n_rail_scale", 0.1)))
    share = logistic(vip, get("ho_vos_centre", get("ho_centre")), get("ho_vos_width", get("ho_width")))
    return (1.0 - share) * (parameters["vos_p"] + p) + share * (parameters["vos_n"] + n)


def fit_pairs(common_mode, vip, offset, vdd, fixed):
    """Slopes, rail bends and hand-over of the pairs' own offsets, fitted to an offset curve at code 32.

    offset is the curve without the network's share, in V at the pins. fixed holds vos_p, vos_n,
    p_point, n_point and the DACs' ho_centre and ho_width, where the search starts. For each set of
    shape parameters (hand-over centre and width, rail scales) the slopes and rail offsets follow by
    linear least squares. Returns the fitted parameters and the largest residual.
    """
    common_mode, vip = finite(common_mode, "common mode"), finite(vip, "op amp input")
    offset = finite(offset, "offset")
    if not common_mode.shape == vip.shape == offset.shape:
        raise MeasurementError("the common mode, the op amp input and the offset differ in length")
    if common_mode.size < 2 * len(LINEAR):
        raise MeasurementError(f"{common_mode.size} points are too few to fit the pairs")
    missing = [name for name in ("vos_p", "vos_n", "p_point", "n_point", "ho_centre", "ho_width") if name not in fixed]
    if missing:
        raise MeasurementError(f"the pairs' fit needs {', '.join(missing)}")
    p_trim, n_trim = fixed["p_point"], vdd - fixed["n_point"]

    def solve(shape):
        share = logistic(vip, shape["ho_vos_centre"], shape["ho_vos_width"])
        target = offset - (1.0 - share) * fixed["vos_p"] - share * fixed["vos_n"]
        columns = numpy.vstack([(1.0 - share) * (common_mode - p_trim),
                                (1.0 - share) * rail_shape(common_mode, fixed["p_point"], shape["p_rail_scale"]),
                                share * (common_mode - n_trim),
                                share * rail_shape(vdd - common_mode, fixed["n_point"], shape["n_rail_scale"])]).T
        coefficients = numpy.linalg.lstsq(columns, target, rcond=None)[0]
        residual = target - columns @ coefficients
        return float(residual @ residual), coefficients, residual

    shape = {"ho_vos_centre": fixed["ho_centre"], "ho_vos_width": fixed["ho_width"],
             "p_rail_scale": 0.1, "n_rail_scale": 0.1}
    low_centre, high_centre = float(vip.min()), float(vip.max())
    best = solve(shape)[0]
    for narrowing in range(ROUNDS):
        for name, (low, high, span, geometric) in SHAPES.items():
            span = span ** (0.5 ** narrowing) if geometric else span * 0.5 ** narrowing
            if geometric:
                candidates = shape[name] * numpy.geomspace(1.0 / span, span, GRID)
                candidates = numpy.clip(candidates, low, high)
            else:
                candidates = numpy.clip(shape[name] + numpy.linspace(-span, span, GRID), low_centre, high_centre)
            for value in candidates:
                trial = dict(shape, **{name: float(value)})
                cost = solve(trial)[0]
                if cost < best:
                    best, shape = cost, trial
    _, coefficients, residual = solve(shape)
    parameters = dict(shape, **dict(zip(LINEAR, map(float, coefficients))))
    return parameters, float(numpy.max(numpy.abs(residual)))


def dnl(offsets):
    """Largest deviation of a code step from one LSB, in LSB.

    offsets holds the pair's offset at codes 0 to 63 in order. Raising the code lowers the offset,
    and the LSB is the mean step over the range.
    """
    steps = -numpy.diff(finite(offsets, "DAC offsets", CODES))
    lsb = steps.mean()
    if lsb <= 0:
        raise MeasurementError("the offset does not fall as the code rises")
    return float(numpy.max(numpy.abs(steps / lsb - 1.0)))


def largest_difference(common_mode, first, other_common_mode, second):
    """Largest absolute difference of two curves read at the same common modes, and its common mode."""
    common_mode = finite(common_mode, "common mode")
    other_common_mode = finite(other_common_mode, "other common mode")
    first, second = finite(first, "first curve"), finite(second, "second curve")
    if not common_mode.shape == other_common_mode.shape == first.shape == second.shape:
        raise MeasurementError("the curves do not have the same number of points")
    if numpy.max(numpy.abs(common_mode - other_common_mode)) > SAME_POINT:
        raise MeasurementError("the curves were not read at the same common modes")
    difference = numpy.abs(first - second)
    worst = int(difference.argmax())
    return float(difference[worst]), float(common_mode[worst])


def bandwidth(frequency, magnitude):
    """-3 dB frequency of a low-pass response against its first point, interpolated in log f."""
    frequency, magnitude = finite(frequency, "frequency"), finite(magnitude, "magnitude")
    if frequency.shape != magnitude.shape or frequency.size < 2:
        raise MeasurementError("the response needs at least two points, each with a frequency")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("the frequency does not rise from point to point")
    if magnitude[0] <= 0:
        raise MeasurementError("the response starts at no gain")
    level = magnitude[0] / numpy.sqrt(2.0)
    below = numpy.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("the response does not fall 3 dB within the sweep")
    index = below[0]
    f0, f1 = numpy.log(frequency[index - 1]), numpy.log(frequency[index])
    m0, m1 = magnitude[index - 1], magnitude[index]
    return float(numpy.exp(f0 + (level - m0) / (m1 - m0) * (f1 - f0)))
