import argparse
import dataclasses
import os
import pathlib
import sys
import time
import tomllib

import numpy

from . import measure
from .ngspice import Session, SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent

# TRIM CONDITIONS
TRIM_VDD = 3.3
TRIM_TEMP = 25.0
P_POINT = 0.2             # V above VSS, P pair alone
N_POINT = 0.2             # V below VDD, N pair alone
MID_LIMIT = 0.5e-3        # mid-supply check, V
LSB = 0.11e-3             # bound on a search's residual, V
GAINS = {False: measure.GAIN, True: measure.GAIN_50}   # nominal gain by the level of G50
BITS = 6
CENTRE = 1 << (BITS - 1)
TOP = (1 << BITS) - 1

# Sign of d(offset)/d(code) for each DAC, fixed by the core's steering: raising
# either code lowers the offset at the pins.
POLARITY = {"p": -1, "n": -1}

# CHARACTERISATION GRID
SWEEP_STEP = 0.05
SUPPLIES = (2.7, 3.3, 3.6)
TEMPERATURES = (-40.0, 25.0, 125.0)
STEP_MARGIN = 0.2         # V kept from each rail in the handover step

# STAIRCASE SWEEP
# Each level is held for 40 ms. Wherever the DAC input loops are closed they cross over above
# 10 kHz, and below their turn-off they open cleanly, so no level rings for milliseconds any more.
# Every level still has to agree within SETTLE_LIMIT between its two reads. The ramps are slow,
# because a fast one sets off the fast loops, which then need steps of ns.
HOLD = 40e-3              # s at each common-mode level
RAMP = 1e-3               # s from one level to the next
EARLY = 0.5               # settling read, as a fraction of the hold
MAX_STEP = HOLD / 4
SETTLE_LIMIT = 1e-6       # V input-referred from the settling read to the last, a tenth of 0.01 mV
FOLLOW_LIMIT = 1e-6       # V, largest error of the common mode against its level
LEVELS = int(round(max(SUPPLIES) / SWEEP_STEP)) + 1

# STAIRCASE LEVELS
# The offset curve moves fast only near the rails and from where the N pair begins to conduct to the
# end of the handover, and those stretches keep every SWEEP_STEP. Elsewhere one pair works alone and
# the curve is smooth, so only multiples of COARSE_STEP are kept there. The N-DAC's span leaves its
# floor by 0.01 % of its full span from 0.95 V at -40 C and 25 C and from 1.0 V at 125 C, and on the
# full grid the curves come within 1 uV of the straight lines through the kept levels from 1.5 V at
# -40 C, 1.55 V at 25 C and 1.7 V at 125 C (N-DAC span at code 0 against 63 on tt, ss_cold and ff_hot
# sample 1, and --coarse-error on 198 curves of signoff sim of trim at cad3639, tt and ss_cold samples
# 1 to 8, ff_hot samples 1 and 2). Each stretch starts at least 0.15 V below the first figure and ends
# 0.1 V above the second. The stretch at 125 C keeps its start at 0.7 V.
RAIL_BAND = 0.3           # V from either rail
HANDOVER = {-40.0: (0.8, 1.6), 25.0: (0.8, 1.65), 125.0: (0.7, 1.8)}   # V above VSS, by temperature
COARSE_STEP = 0.2
SWEEP_METHODS = ("staircase", "points")
CURVES_FILE = "offset_curves.csv"   # in the work folder


@dataclasses.dataclass
class Search:
    code: int
    residual: float
    converged: bool
    trials: dict


def search(measure_at, polarity, lsb=LSB, bits=BITS):
    """Successive approximation from the MSB, then the better of the two neighbouring codes.

    measure_at(code) returns the offset in volts. The search converges when the residual at
    the chosen code is within one LSB and the code is not pinned at either end.
    """
    if polarity not in (-1, 1):
        raise ValueError(f"polarity must be +1 or -1, not {polarity!r}")
    trials = {}

    def at(code):
        if code not in trials:
            trials[code] = float(measure_at(code))
        return trials[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if polarity * at(trial) < 0:
            code = trial

    top = (1 << bits) - 1
    candidates = [code] + [code + 1] * (code < top)
    chosen = min(candidates, key=lambda candidate: abs(at(candidate)))
    converged = abs(trials[chosen]) <= lsb and 0 < chosen < top
    return Search(chosen, trials[chosen], converged, trials)


class Macro:
    """The macro on its tester: supply, reference, common mode and code pins.

    The trim search reads separate operating points. The sweep either steps the common mode
    through a staircase in one transient or reads a separate operating point at every level.
    """

    def __init__(self, header, netlist, session=None, method="points", levels=None):
        if method not in SWEEP_METHODS:
            raise ValueError(f"sweep method {method!r} is none of {', '.join(SWEEP_METHODS)}")
        self.method = method
        self.session = session or Session()
        self.session.load(deck(header, netlist, levels))
        self.loaded_levels = numpy.asarray(grid(max(SUPPLIES)) if levels is None else levels, dtype=float)
        self.vdd = None
        self.temperature = None
        self.codes = None
        self.gain_50 = False
        self.set_temperature(TRIM_TEMP)
        self.set_supply(TRIM_VDD)
        self.set_codes(CENTRE, CENTRE)

    @property
    def gain(self):
        return GAINS[self.gain_50]

    def set_supply(self, vdd):
        for source, volts in (("vsupply", vdd), ("vreference", vdd / 2), ("vmid", vdd / 2)):
            self.session.command(f"alter {source} dc={volts:.6g}")
        self.vdd = vdd
        self.set_gain(self.gain_50)
        if self.codes:
            self.set_codes(*self.codes)

    def set_gain(self, gain_50):
        self.session.command(f"alter vg50 dc={self.vdd if gain_50 else 0.0:.6g}")
        self.gain_50 = bool(gain_50)

    def set_temperature(self, celsius):
        self.session.command(f"option temp={celsius:.6g}")
        self.temperature = celsius

    def set_codes(self, tp, tn):
        for name, code in (("tp", tp), ("tn", tn)):
            if not 0 <= code <= TOP:
                raise ValueError(f"code {name} = {code} is outside 0 to {TOP}")
            for bit in range(BITS):
                level = self.vdd if code >> bit & 1 else 0.0
                self.session.command(f"alter v{name}{bit} dc={level:.6g}")
        self.codes = (tp, tn)

    def offset_at(self, common_mode):
        self.session.command(f"alter vcm dc={common_mode:.6g}")
        self.session.command("op")
        return float(measure.offset([self.session.value("v(out)")], [self.session.value("v(ref)")], self.gain)[0])

    def sweep(self):
        """Offset over the common mode from 0 to VDD in SWEEP_STEP steps."""
        if self.method == "staircase":
            return self.sweep_by_staircase()
        return self.sweep_by_points()

    def sweep_by_points(self):
        """Each level is an operating point of its own, found afresh by gmin stepping."""
        common_mode = self.levels()
        return common_mode, numpy.array([self.offset_at(volts) for volts in common_mode])

    def sweep_by_staircase(self):
        """One transient through the deck's staircase, read twice at every level.

        Each level continues from the last solution, so only the transient's initial operating
        point needs gmin stepping. A level whose offset still drifts between the two reads fails.
        """
        common_mode = self.levels()
        early, late = staircase_reads(len(common_mode))
        self.load_staircase(common_mode)
        self.session.command("alter vcm dc=0")

        # Stop half a ramp after the last read, so that rounding of the stop time cannot cut it off.
        self.session.command(f"tran {RAMP:.9g} {late[-1] + RAMP / 2:.9g} 0 {MAX_STEP:.9g}")
        time = self.session.vector("time")

        reached = measure.sample(time, self.session.vector("v(cm)"), late)
        error = numpy.abs(reached - common_mode)
        if error.max() > FOLLOW_LIMIT:
            worst = int(error.argmax())
            raise measure.MeasurementError(f"the common mode reached {reached[worst]:.6g} V, "
                                           f"not its level of {common_mode[worst]:.6g} V")
        offset = measure.settled_offset(time, self.session.vector("v(out)"), self.session.vector("v(ref)"),
                                        early, late, SETTLE_LIMIT, self.gain)
        return common_mode, offset

    def levels(self):
        return sweep_levels(self.vdd, self.temperature)

    def load_staircase(self, levels):
        """Give the common-mode source a staircase that begins with the levels. ngspice cuts a
        command at about 1 kB, so the corners go into a vector one at a time and alter takes it."""
        levels = numpy.asarray(levels, dtype=float)
        if numpy.array_equal(levels, self.loaded_levels[:len(levels)]):
            return
        numbers = [number for corner in staircase_corners(levels) for number in corner]
        self.session.command(f"let staircase = vector({len(numbers)})")
        for index, number in enumerate(numbers):
            self.session.command(f"let staircase[{index}] = {number}")
        self.session.command("alter @vcm[pwl] = staircase")
        self.loaded_levels = levels


def sweep_levels(vdd, celsius):
    """Common-mode levels from 0 to VDD at a temperature of the grid: every SWEEP_STEP near the rails
    and through that temperature's handover, every COARSE_STEP elsewhere."""
    if not 0 < vdd <= max(SUPPLIES) + 1e-9:
        raise ValueError(f"no staircase for a supply of {vdd} V")
    if celsius not in HANDOVER:
        raise ValueError(f"no staircase for {celsius:g} C, only for {', '.join(f'{t:g}' for t in HANDOVER)} C")
    start, end = HANDOVER[celsius]
    every = grid(vdd)
    near_rail = (every <= RAIL_BAND + 1e-9) | (every >= vdd - RAIL_BAND - 1e-9)
    handover = (every >= start - 1e-9) & (every <= end + 1e-9)
    coarse = numpy.abs(every / COARSE_STEP - numpy.round(every / COARSE_STEP)) < 1e-6
    return every[near_rail | handover | coarse]


def grid(vdd):
    """Every SWEEP_STEP from 0 V to VDD."""
    points = int(round(vdd / SWEEP_STEP))
    if abs(points * SWEEP_STEP - vdd) > 1e-9:
        raise ValueError(f"a supply of {vdd} V is not a multiple of {SWEEP_STEP} V")
    return numpy.round(numpy.arange(points + 1) * SWEEP_STEP, 6)


def staircase_reads(count):
    """Times of the settling read and the last read of the first count levels."""
    if not 0 < count <= LEVELS:
        raise ValueError(f"the staircase has {LEVELS} levels, not {count}")
    start = numpy.arange(count) * (HOLD + RAMP)
    return start + EARLY * HOLD, start + HOLD


def staircase_corners(levels):
    """Time and level of each corner of the staircase, as the source's text gives them.

    A level has no corner at its settling read. Every corner is a breakpoint, after which ngspice
    cuts the time step to a tenth and takes several points to grow it back, so the settling read
    is interpolated between time points instead.
    """
    _, late = staircase_reads(len(levels))
    start = late - HOLD
    return [(f"{moment:.9g}", f"{volts:.6g}") for index, volts in enumerate(levels)
            for moment in (start[index], late[index])]


def staircase_source(levels=None):
    """The common-mode source: a dc value for operating points and a rising staircase for tran,
    through the given levels or else every SWEEP_STEP from 0 V."""
    if levels is None:
        levels = grid(max(SUPPLIES))
    corners = [" ".join(corner) for corner in staircase_corners(levels)]
    rows = [" ".join(corners[index:index + 6]) for index in range(0, len(corners), 6)]
    return f"vcm cm 0 dc {P_POINT} pwl(\n+ " + "\n+ ".join(rows) + ")"


def deck(header, netlist, levels=None):
    code_pins = "\n".join(f"v{name}{bit} {name}{bit}s 0 0\nr{name}{bit} {name}{bit}s {name}{bit} 1k"
                          for name in ("tp", "tn") for bit in range(BITS))
    pins = "g50 " + " ".join(f"{name}{bit}" for name in ("tp", "tn") for bit in reversed(range(BITS)))
    return f"""* COLSA trim bench
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'netlist/colsa_opamp.sp'}"
.include "{ROOT / 'netlist/colsa.sp'}"
.option klu
* Plain Newton iteration from the initial guess fails on the macro's weak-inversion branches
* (Design notes, section Measurement), so each operating point starts with gmin stepping.
.option noopiter
* Gear integration, because the trapezoidal rule rings on the long time steps of the staircase's
* holds.
.option method=gear
.save v(cm) v(out) v(ref)
vsupply vdd 0 {TRIM_VDD}
vreference refs 0 {TRIM_VDD / 2}
rreference refs ref 10
{staircase_source(levels)}
rinp cm inp 1
rinn cm inn 1
vmid mid 0 {TRIM_VDD / 2}
rload out mid 10k
cload out mid 20p
vg50 g50s 0 0
rg50 g50s g50 1k
{code_pins}
xdut inp inn ref out {pins} vdd 0 colsa"""


def trim(macro):
    """The wafer-sort sequence at 25 C and 3.3 V. Returns the codes and the convergence."""
    macro.set_temperature(TRIM_TEMP)
    macro.set_supply(TRIM_VDD)
    macro.set_codes(CENTRE, CENTRE)

    def p_offset(code):
        macro.set_codes(code, CENTRE)
        return macro.offset_at(P_POINT)

    p = search(p_offset, POLARITY["p"])

    def n_offset(code):
        macro.set_codes(p.code, code)
        return macro.offset_at(TRIM_VDD - N_POINT)

    n = search(n_offset, POLARITY["n"])
    macro.set_codes(p.code, n.code)
    middle = macro.offset_at(TRIM_VDD / 2)
    return p, n, middle, bool(p.converged and n.converged and abs(middle) <= MID_LIMIT)


def characterise(macro, tp, tn):
    """Figures of the trimmed part over common mode, supply and temperature, in mV."""
    figures, curves = {}, {}
    macro.set_codes(tp, tn)
    held, steps = [], []
    for celsius in TEMPERATURES:
        macro.set_temperature(celsius)
        for vdd in SUPPLIES:
            macro.set_supply(vdd)
            common_mode, offset = macro.sweep()
            curves[(celsius, vdd)] = (common_mode, offset)
            held.append(measure.max_abs(offset))
            if celsius == TRIM_TEMP:
                steps.append(measure.step(common_mode, offset, STEP_MARGIN, vdd - STEP_MARGIN))
    figures["offset_trim_mv"] = 1e3 * measure.max_abs(curves[(TRIM_TEMP, TRIM_VDD)][1])
    figures["offset_held_mv"] = 1e3 * measure.worst(held)
    figures["step_mv"] = 1e3 * measure.worst(steps)

    # The codes found at 20 must hold at 50, where the op amp's offset reaches the pins as (1 + 1/G)
    # of itself and the network's common-mode error differs with its taps.
    macro.set_temperature(TRIM_TEMP)
    macro.set_supply(TRIM_VDD)
    macro.set_gain(True)
    common_mode, offset = macro.sweep()
    curves["gain_50"] = (common_mode, offset)
    figures["offset_trim_g50_mv"] = 1e3 * measure.max_abs(offset)
    macro.set_gain(False)

    macro.set_codes(CENTRE, CENTRE)
    common_mode, raw = macro.sweep()
    curves["untrimmed"] = (common_mode, raw)
    figures["offset_raw_mv"] = 1e3 * measure.max_abs(raw)
    return figures, curves


def standalone_header(folder, process, seed):
    """Models for a run outside the sign-off tool: the kit's section for the process, with mismatch for a seed,
    and the simulator options of the sign-off configuration."""
    section = process + ("_mm" if seed else "")
    path = pathlib.Path(folder) / "header.spice"
    options = tomllib.loads((ROOT / "signoff/colsa.toml").read_text())["spice"]["options"]
    path.write_text(f".lib \"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice\" {section}\n"
                    f".option seed={seed or 1}\n.option {options}\n.temp {TRIM_TEMP}\n")
    return path


def standalone_netlist(folder):
    path = pathlib.Path(folder) / "cells.spice"
    path.write_text("".join((ROOT / "netlist" / f"{cell}.sp").read_text() + "\n"
                            for cell in ("colsa_bias", "colsa_core", "colsa_output", "colsa_network")))
    return path


def write_curves(path, curves, tp, tn):
    """Every offset curve of a sample, one row per common-mode level, in mV."""
    rows = [CURVES_HEADER]
    for key, (common_mode, offset) in curves.items():
        if key == "untrimmed":
            name, (celsius, vdd), codes = "untrimmed", (TRIM_TEMP, TRIM_VDD), (CENTRE, CENTRE)
        elif key == "gain_50":
            name, (celsius, vdd), codes = "trimmed_g50", (TRIM_TEMP, TRIM_VDD), (tp, tn)
        else:
            name, (celsius, vdd), codes = "trimmed", key, (tp, tn)
        rows += [f"{name},{celsius:g},{vdd:g},{codes[0]},{codes[1]},{volts:.3f},{1e3 * value:.6f}"
                 for volts, value in zip(common_mode, offset)]
    pathlib.Path(path).write_text("\n".join(rows) + "\n")


CURVES_HEADER = "curve,temp_c,vdd_v,tp_code,tn_code,vcm_v,offset_mv"


def read_curves(path):
    """The curves of a file that write_curves wrote, by name, temperature and supply, in V."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0] != CURVES_HEADER:
        raise measure.MeasurementError(f"{path} does not begin with the header {CURVES_HEADER}")
    points = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            if len(fields) != 7:
                raise ValueError
            name, celsius, vdd, volts, millivolts = fields[0], float(fields[1]), float(fields[2]), float(fields[5]), float(fields[6])
        except ValueError:
            raise measure.MeasurementError(f"{path}, line {number} is not a curve point: {line!r}") from None
        points.setdefault((name, celsius, vdd), []).append((volts, 1e-3 * millivolts))
    if not points:
        raise measure.MeasurementError(f"{path} holds no curve")
    return {key: tuple(numpy.array(column) for column in zip(*rows)) for key, rows in points.items()}


def coarse_error(curves):
    """For each curve on the full SWEEP_STEP grid, how far it leaves the straight lines through the
    levels that sweep_levels keeps, and where. Largest first."""
    errors = []
    for (name, celsius, vdd), (common_mode, offset) in curves.items():
        if len(common_mode) != len(grid(vdd)):
            raise measure.MeasurementError(f"the {name} curve at {celsius:g} C and {vdd:g} V has {len(common_mode)} "
                                           f"levels, not every {SWEEP_STEP} V")
        distance, where = measure.interpolation_error(common_mode, offset, sweep_levels(vdd, celsius))
        errors.append((distance, where, name, celsius, vdd))
    return sorted(errors, reverse=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Trim the COLSA input pairs and print the offset figures.")
    parser.add_argument("--bench", action="store_true", help="run as the sign-off command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)")
    parser.add_argument("--process", default="tt", help="kit section for a run outside the sign-off tool")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample for a run outside the sign-off tool (0: none)")
    parser.add_argument("--folder", default="build/trim", help="work folder for a run outside the sign-off tool")
    parser.add_argument("--curve", action="store_true", help="print the trimmed offset curve at 25 C and 3.3 V")
    parser.add_argument("--sweep", choices=SWEEP_METHODS, default="staircase",
                        help="common-mode sweep by one transient staircase or by separate operating points")
    parser.add_argument("--coarse-error", nargs="+", metavar="CSV",
                        help="read curves swept on the full grid and print how far each leaves its kept levels")
    options = parser.parse_args(arguments)

    if options.coarse_error:
        try:
            errors = [(error, str(path)) for path in options.coarse_error for error in coarse_error(read_curves(path))]
        except (OSError, measure.MeasurementError, ValueError) as error:
            print(f"coarse error failed: {error}", file=sys.stderr)
            return 1
        for (distance, where, name, celsius, vdd), path in sorted(errors, reverse=True):
            print(f"{1e3 * distance:.4f} mV at {where:.2f} V, {name} {celsius:g} C {vdd:g} V, {path}")
        return 0

    if options.bench:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        os.chdir(folder)
    else:
        folder = pathlib.Path(options.folder)
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = standalone_header(folder, options.process, options.seed), standalone_netlist(folder)

    start = time.process_time()
    try:
        macro = Macro(header, netlist, method=options.sweep)
        p, n, middle, converged = trim(macro)
        figures, curves = characterise(macro, p.code, n.code)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    write_curves(folder / CURVES_FILE, curves, p.code, n.code)

    print(f"tp_code = {p.code}")
    print(f"tn_code = {n.code}")
    print(f"p_residual_mv = {1e3 * p.residual:.4f}")
    print(f"n_residual_mv = {1e3 * n.residual:.4f}")
    print(f"mid_offset_mv = {1e3 * middle:.4f}")
    print(f"converged = {int(converged)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"sample_cpu_s = {time.process_time() - start:.1f}")
    for (celsius, vdd), (common_mode, offset) in ((key, curve) for key, curve in curves.items() if isinstance(key, tuple)):
        worst = int(abs(offset).argmax())
        print(f"held at {celsius:g} C, {vdd:g} V: {1e3 * offset[worst]:+.3f} mV at {common_mode[worst]:.2f} V")
    if options.curve:
        common_mode, offset = curves[(TRIM_TEMP, TRIM_VDD)]
        raw = curves["untrimmed"][1]
        print("vcm_v  trimmed_mv  untrimmed_mv")
        for volts, trimmed, untrimmed in zip(common_mode, offset, raw):
            print(f"{volts:5.2f}  {1e3 * trimmed:9.4f}  {1e3 * untrimmed:9.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
