import numpy

from colsa import trim

LIMIT = 0.01e-3           # V input-referred at every level


def test_staircase_agrees_with_separate_operating_points(tmp_path):
    # Full-scale codes in opposite directions, because the DAC inputs lag the most there.
    header, netlist = trim.standalone_header(tmp_path, "tt", 3), trim.standalone_netlist(tmp_path)
    macro = trim.Macro(header, netlist, method="staircase")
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
