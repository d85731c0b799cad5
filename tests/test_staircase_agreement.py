import numpy
import pytest

from colsa import measure, trim

LIMIT = 0.01e-3           # V input-referred at every level
FIGURE_LIMIT = 0.005e-3   # V, offset and step figures of the coarse staircase against the full grid


@pytest.fixture(scope="module")
def macro(tmp_path_factory):
    folder = tmp_path_factory.mktemp("staircase")
    header, netlist = trim.standalone_header(folder, "tt", 3), trim.standalone_netlist(folder)
    return trim.Macro(header, netlist, method="staircase")


def test_staircase_agrees_with_separate_operating_points(macro):
    # Full-scale codes in opposite directions, because the DAC inputs lag the most there.
    macro.set_temperature(trim.TRIM_TEMP)
    macro.set_supply(trim.TRIM_VDD)
    macro.set_codes(trim.TOP, 0)

    common_mode, staircase = macro.sweep_by_staircase()
    levels, points = macro.sweep_by_points()
    assert numpy.array_equal(common_mode, levels)
    difference = numpy.abs(staircase - points)
    worst = int(difference.argmax())
    assert difference[worst] <= LIMIT, (f"{1e3 * difference[worst]:.4f} mV apart at {common_mode[worst]:.2f} V: "
                                        f"staircase {1e3 * staircase[worst]:.4f} mV, operating point "
                                        f"{1e3 * points[worst]:.4f} mV")


@pytest.mark.parametrize("celsius", [125.0, -40.0])
def test_coarse_staircase_keeps_the_figures_of_the_full_grid(macro, monkeypatch, celsius):
    # Untrimmed and at the lowest supply. Hot, the handover's tail is longest and the rail bend
    # widest. Cold, the fine stretch is shortest at both ends.
    macro.set_temperature(celsius)
    macro.set_supply(2.7)
    macro.set_codes(trim.CENTRE, trim.CENTRE)
    common_mode, coarse = macro.sweep_by_staircase()

    every = trim.grid(2.7)
    monkeypatch.setattr(macro, "levels", lambda: every)
    _, full = macro.sweep_by_staircase()

    shared = numpy.isin(every, common_mode)
    assert numpy.abs(full[shared] - coarse).max() <= FIGURE_LIMIT
    assert measure.max_abs(coarse) == pytest.approx(measure.max_abs(full), abs=FIGURE_LIMIT)
    window = (trim.STEP_MARGIN, 2.7 - trim.STEP_MARGIN)
    assert measure.step(common_mode, coarse, *window) == pytest.approx(measure.step(every, full, *window),
                                                                        abs=FIGURE_LIMIT)
