import argparse
import dataclasses
import math
import os
import pathlib
import sys
import time
import tomllib

import numpy

from . import measure, spread, spread_point, trim
from .model import ModelMacro, osdi_path
from .ngspice import Session, SimulationError
from .spread import SpreadError

ROOT = trim.ROOT
LIMITS = ROOT / "signoff/colsa.limits.toml"
NETLISTS = [ROOT / "netlist" / f"{cell}.sp" for cell in
            ("colsa_bias", "colsa_core", "colsa_output", "colsa_network", "colsa_opamp", "colsa")]

SAMPLES = 500
CONFIDENCE = 0.95
LIMIT_ROW = "offset_trimmed"
BISECTIONS = 100


class YieldError(ValueError):
    pass


# JUDGEMENT
@dataclasses.dataclass
class Outcome:
    index: int
    tp: int
    tn: int
    residuals: tuple
    middle: float
    converged: bool
    worst: float
    passed: bool
    parameters: dict


def judge(converged, offsets, limit):
    """A sample passes when its trim converged and its offset stays within the limit everywhere."""
    if not isinstance(converged, (bool, numpy.bool_)):
        raise measure.MeasurementError(f"convergence {converged!r} is not true or false")
    if not (isinstance(limit, (int, float)) and math.isfinite(limit) and limit > 0):
        raise measure.MeasurementError(f"limit {limit!r} is not a positive number")
    worst = measure.max_abs(offsets)
    return bool(converged) and worst <= limit, worst


def trim_sample(macro, index, parameters, limit):
    macro.set_parameters(parameters)
    p, n, middle, converged = trim.trim(macro)
    _, offsets = macro.sweep()
    macro.forget()
    passed, worst = judge(converged, offsets, limit)
    return Outcome(index, p.code, n.code, (p.residual, n.residual), middle, converged, worst, passed, parameters)


# CONFIDENCE INTERVAL
def binomial_tail(successes, trials, probability):
    """Probability of at least the given number of successes."""
    if successes <= 0:
        return 1.0
    if probability <= 0:
        return 0.0
    if probability >= 1:
        return 1.0
    total = 0.0
    for count in range(successes, trials + 1):
        total += math.exp(math.lgamma(trials + 1) - math.lgamma(count + 1) - math.lgamma(trials - count + 1)
                          + count * math.log(probability) + (trials - count) * math.log1p(-probability))
    return min(total, 1.0)


def _root(function):
    """Root of a function that rises from 0 to 1, by bisection."""
    low, high = 0.0, 1.0
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def clopper_pearson(successes, trials, confidence=CONFIDENCE):
    """Exact two-sided binomial confidence interval of a proportion."""
    for value in (successes, trials):
        if not isinstance(value, (int, numpy.integer)) or isinstance(value, bool):
            raise YieldError(f"{value!r} is not a count")
    if trials < 1 or not 0 <= successes <= trials:
        raise YieldError(f"{successes} successes in {trials} trials is not a binomial outcome")
    if not 0 < confidence < 1:
        raise YieldError(f"confidence {confidence} lies outside 0 to 1")
    tail = (1 - confidence) / 2
    lower = 0.0 if successes == 0 else _root(lambda p: binomial_tail(successes, trials, p) - tail)
    upper = 1.0 if successes == trials else _root(lambda p: tail - (1 - binomial_tail(successes + 1, trials, p)))
    return lower, upper


# INPUTS
def offset_limit(path=LIMITS):
    rows = [row for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])
            if row.get("name") == LIMIT_ROW]
    if len(rows) != 1 or rows[0].get("unit") != "mV" or not isinstance(rows[0].get("max"), (int, float)):
        raise YieldError(f"{path} has no single row {LIMIT_ROW} with a max in mV")
    return rows[0]["max"] * 1e-3


# BENCH
def run(header, netlist, seed, samples, limit, osdi, folder):
    session = Session()
    session.command(f"osdi {osdi}")

    cells = spread.read_netlists(NETLISTS)
    core = spread.core_roles(cells["colsa_core"])
    network = spread.network_roles(cells["colsa_network"])
    paths = spread.instance_paths(cells, "colsa", "xdut")
    point = spread_point.measure(trim.Macro(header, netlist, session=session), core, network, paths)
    spread_point.save(point, pathlib.Path(folder) / "operating_point.json")
    model_spread = spread.compute(core, network, point)
    session.command("remcirc")

    macro = ModelMacro(session, model_spread.nominal)
    rng = numpy.random.default_rng(seed)
    outcomes = [trim_sample(macro, index, model_spread.draw(rng), limit) for index in range(samples)]
    return point, model_spread, outcomes


SCALES = {"vos": (1e3, "mV"), "w": (1e3, "mV"), "gain": (1.0, "V/V"), "cm_slope": (1e6, "uV/V"),
          "ho": (1.0, "V")}


def _scale(name):
    return SCALES[next((key for key in SCALES if name.startswith(key)), "w")]


def report_spread(model_spread, point):
    sigmas = model_spread.sigmas()
    groups = sorted(set(model_spread.groups))
    print("spread of the model parameters (linearised), nominal and sigma, then sigma by group of draws:")
    print("  parameter  unit   nominal     sigma  " + "  ".join(f"{group:>14s}" for group in groups))
    for name, (nominal, sigma, by_group) in sigmas.items():
        scale, unit = _scale(name)
        print(f"  {name:9s}  {unit:5s} {scale * nominal:9.4f} {scale * sigma:9.4f}  "
              + "  ".join(f"{scale * by_group[group]:14.4f}" for group in groups))
    print(f"handover fit misses the scanned shares by {point.fit_error:.4f} at most; ho_centre, ho_width, "
          "ho_vos_centre and ho_vos_width are held at the fit in every sample")
    print("nominal vos, DAC weights, gain and handover come from the schematic's operating points at 25 C and "
          "3.3 V; the pairs' offset bends over common mode (p_cm_slope, n_cm_slope, p_rail, n_rail), f_pole, "
          "swing_low, swing_high and soft keep the model's defaults")

    lsb = {pair: sigmas[f"{pair}_w0"][0] for pair in ("p", "n")}
    print(f"vos_p_nominal_mv = {1e3 * sigmas['vos_p'][0]:.4f}")
    print(f"vos_n_nominal_mv = {1e3 * sigmas['vos_n'][0]:.4f}")
    print(f"vos_p_sigma_mv = {1e3 * sigmas['vos_p'][1]:.4f}")
    print(f"vos_n_sigma_mv = {1e3 * sigmas['vos_n'][1]:.4f}")
    print(f"p_lsb_mv = {1e3 * lsb['p']:.4f}")
    print(f"n_lsb_mv = {1e3 * lsb['n']:.4f}")
    for pair in ("p", "n"):
        gain = sigmas[f"{pair}_w5"][2]["DAC gain"] / sigmas[f"{pair}_w5"][0]
        print(f"{pair}_dac_gain_sigma_pct = {100 * gain:.3f}")
    print(f"cm_slope_sigma_uv = {1e6 * sigmas['cm_slope'][1]:.3f}")
    print(f"ho_centre_v = {point.centre:.4f}")
    print(f"ho_width_mv = {1e3 * point.width:.3f}")


def report(outcomes, limit):
    failures = [outcome for outcome in outcomes if not outcome.passed]
    stuck = [outcome for outcome in outcomes if not outcome.converged]
    passed = len(outcomes) - len(failures)
    low, high = clopper_pearson(passed, len(outcomes))
    for outcome in failures:
        why = "not converged" if not outcome.converged else f"over {1e3 * limit:g} mV"
        print(f"miss {outcome.index}: {why}, TP {outcome.tp}, TN {outcome.tn}, residuals "
              f"{1e3 * outcome.residuals[0]:+.4f} and {1e3 * outcome.residuals[1]:+.4f} mV, mid-supply "
              f"{1e3 * outcome.middle:+.4f} mV, worst {1e3 * outcome.worst:.4f} mV over the common mode")
        print("  parameters: " + ", ".join(f"{name} {value:.6g}" for name, value in outcome.parameters.items()))
    print(f"samples = {len(outcomes)}")
    print(f"trim_yield_pct = {100 * passed / len(outcomes):.2f}")
    print(f"failures = {len(failures)}")
    print(f"not_converged = {len(stuck)}")
    print(f"yield interval: exact (Clopper-Pearson), {100 * CONFIDENCE:g} % two-sided")
    print(f"yield_low_pct = {100 * low:.2f}")
    print(f"yield_high_pct = {100 * high:.2f}")
    print(f"worst_offset_mv = {1e3 * max(outcome.worst for outcome in outcomes):.4f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Trim yield of the COLSA Verilog-A model over drawn mismatch samples.")
    parser.add_argument("--bench", action="store_true", help="run as the sign-off command bench ($SIGNOFF_HEADER, $SIGNOFF_SEED)")
    parser.add_argument("--process", default="tt", help="kit section for a run outside the sign-off tool")
    parser.add_argument("--seed", type=int, default=0, help="seed of the draws for a run outside the sign-off tool")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="number of drawn samples for a run outside the sign-off tool")
    parser.add_argument("--folder", default="build/yield", help="work folder for a run outside the sign-off tool")
    options = parser.parse_args(arguments)

    start = time.process_time()
    try:
        # The extraction renumbers the core's devices, so the operating point is read on the
        # schematic netlists with the corner's models. The corner brings its process and passives,
        # and the trim runs at 25 C and 3.3 V as on the tester.
        if options.bench:
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            header = spread_point.nominal_header(os.environ["SIGNOFF_HEADER"], folder)
            seed, samples = int(os.environ.get("SIGNOFF_SEED") or 0), SAMPLES
        else:
            folder = pathlib.Path(options.folder)
            folder.mkdir(parents=True, exist_ok=True)
            header = trim.standalone_header(folder, options.process, 0)
            seed, samples = options.seed, options.samples
        if samples < 1:
            raise YieldError(f"{samples} samples")
        netlist = trim.standalone_netlist(folder)
        limit = offset_limit()
        point, model_spread, outcomes = run(header, netlist, seed, samples, limit, osdi_path(), folder)
        report_spread(model_spread, point)
        report(outcomes, limit)
    except (SimulationError, measure.MeasurementError, SpreadError, YieldError, OSError) as error:
        print(f"yield failed: {error}", file=sys.stderr)
        return 1
    print(f"yield_cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
