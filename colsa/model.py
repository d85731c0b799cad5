import argparse
import os
import pathlib
import sys
import time
import tomllib

import numpy

from . import measure, trim
from .model_measure import (BITS, CENTRE, CODES, SEGMENT_CODES, bandwidth, dac_offset, dnl, fit_pairs,
                            largest_difference, logistic, logistic_fit, network, segments, share)
from .ngspice import SimulationError

ROOT = trim.ROOT

# COMPARISON
POINTS = 21
SUBSTEPS = 3              # staircase levels from one comparison point to the next
NODES = {"inp": "inp", "inn": "inn", "ref": "ref", "out": "out", "vip": "xdut.vip", "vin": "xdut.vin"}
NAME = "colsa_model"
CONFIG = ROOT / "signoff/colsa.toml"
MODEL_SOURCE = ROOT / "model/colsa.va"

# MODEL SWEEP
# Five times finer than the trim bench's levels, so that no peak inside the handover (about 50 mV
# wide) falls between two points.
SWEEP_STEP = trim.SWEEP_STEP / 5
SWEEP_TOLERANCE = 1e-9    # V, common mode against its grid
READBACK_TOLERANCE = 1e-9

# LOOP AND SWING
FREQUENCIES = "dec 20 10k 20meg"
OVERDRIVE = 0.5           # V by which REF passes each rail for the swing reads


def staircase_levels(vdd):
    """Common-mode levels from 0 to VDD, every SUBSTEPS-th of them a comparison point."""
    return numpy.round(numpy.linspace(0.0, vdd, (POINTS - 1) * SUBSTEPS + 1), 5)


class Transistors(trim.Macro):
    """The macro on the trim bench's tester, with the network's nodes saved and a staircase whose
    levels include the comparison points."""

    def __init__(self, header, netlist, vdd):
        self.staircase = staircase_levels(vdd)
        super().__init__(header, netlist, method="staircase", levels=self.staircase)
        self.session.command("save v(cm) " + " ".join(f"v({node})" for node in NODES.values()))

    def levels(self):
        if abs(self.staircase[-1] - self.vdd) > 1e-6:
            raise measure.MeasurementError(f"the staircase ends at {self.staircase[-1]} V, not at VDD = {self.vdd} V")
        return self.staircase

    def pins(self, common_mode):
        """Node voltages of the network at an operating point."""
        self.offset_at(common_mode)
        return {name: self.session.value(f"v({node})") for name, node in NODES.items()}

    def bandwidth(self, common_mode):
        """Closed-loop -3 dB frequency from REF to OUT, whose loop is the one that the differential input sees."""
        self.session.command(f"alter vcm dc={common_mode:.6g}")
        self.session.command("alter vreference acmag=1")
        try:
            self.session.command(f"ac {FREQUENCIES}")
        finally:
            self.session.command("alter vreference acmag=0")
        self.session.command("let response = mag(v(out) / v(ref))")
        self.session.command("let hertz = real(frequency)")
        return bandwidth(self.session.vector("hertz"), self.session.vector("response"))

    def swing(self):
        """OUT's distance from each rail with REF driven OVERDRIVE beyond it, common mode at mid-supply."""
        vdd = self.vdd
        self.session.command(f"alter vcm dc={vdd / 2:.6g}")
        levels = []
        for ref in (-OVERDRIVE, vdd + OVERDRIVE):
            self.session.command(f"alter vreference dc={ref:.6g}")
            self.session.command("op")
            levels.append(self.session.value("v(out)"))
        self.set_supply(vdd)
        return levels[0], vdd - levels[1]


# MODEL
def osdi_path(config=CONFIG, source=MODEL_SOURCE):
    """The compiled model that the sign-off configuration loads for its own decks."""
    listed = tomllib.loads(pathlib.Path(config).read_text()).get("spice", {}).get("osdi", [])
    if len(listed) != 1:
        raise SimulationError(f"{config} lists {len(listed)} compiled models, not one")
    path = ROOT / listed[0]
    if not path.is_file():
        raise SimulationError(f"{path} is missing; make build compiles it")
    if path.stat().st_mtime < pathlib.Path(source).stat().st_mtime:
        raise SimulationError(f"{path} is older than {source}; make build compiles it again")
    return path


def model_card(parameters):
    return f".model {NAME} colsa\n" + "\n".join(f"+ {name}={value:.12g}" for name, value in parameters.items())


def model_deck(parameters):
    """The model behind the trim bench's sources and load."""
    code_pins = "\n".join(f"v{name}{bit} {name}{bit} 0 0" for name in ("tp", "tn") for bit in range(BITS))
    pins = "g50 " + " ".join(f"{name}{bit}" for name in ("tp", "tn") for bit in reversed(range(BITS)))
    return f"""* COLSA model on the trim bench's tester
{model_card(parameters)}
vsupply vdd 0 {trim.TRIM_VDD}
vreference refs 0 {trim.TRIM_VDD / 2}
rreference refs ref 10
vcm cm 0 {trim.P_POINT}
rinp cm inp 1
rinn cm inn 1
vmid mid 0 {trim.TRIM_VDD / 2}
rload out mid 10k
cload out mid 20p
vg50 g50 0 0
{code_pins}
nmodel inp inn ref out {pins} vdd 0 {NAME}"""


class ModelMacro(trim.Macro):
    """The Verilog-A model behind the same sources as the trim bench's macro, so that the trim
    sequence and its search run on it unchanged. The session must have loaded the compiled model.
    Parameters change by altermod, without reloading."""

    def __init__(self, session, parameters):
        self.method = "points"
        self.session = session
        self.session.load(model_deck(parameters))
        self.vdd = None
        self.codes = None
        self.gain_50 = False
        self.set_temperature(trim.TRIM_TEMP)
        self.set_supply(trim.TRIM_VDD)
        self.set_codes(CENTRE, CENTRE)

    def set_parameters(self, parameters):
        # altermod applies only the first of several assignments and drops the rest silently, so
        # every parameter gets its own command and is read back.
        for name, value in parameters.items():
            self.session.command(f"altermod {NAME} {name}={value:.12g}")
        for name, value in parameters.items():
            self.session.command(f"let model_read = @{NAME}[{name}]")
            held = self.session.value("model_read")
            if abs(held - value) > READBACK_TOLERANCE * max(abs(value), 1e-12):
                raise SimulationError(f"model parameter {name} holds {held:.12g}, not {value:.12g}")

    def sweep(self):
        """Offset over the common mode from 0 to VDD by a dc sweep in SWEEP_STEP steps."""
        points = int(round(self.vdd / SWEEP_STEP))
        grid = numpy.round(numpy.arange(points + 1) * SWEEP_STEP, 9)
        self.session.command(f"dc vcm 0 {grid[-1]:.9g} {SWEEP_STEP:.9g}")
        common_mode = self.session.vector("v(cm)")
        if common_mode.shape != grid.shape or numpy.abs(common_mode - grid).max() > SWEEP_TOLERANCE:
            raise measure.MeasurementError(f"the sweep gave {common_mode.size} common-mode points, "
                                           f"not the {grid.size} from 0 to {grid[-1]} V")
        return grid, measure.offset(self.session.vector("v(out)"), self.session.vector("v(ref)"))

    def forget(self):
        # ngspice keeps a plot of every analysis, and its look-ups slow down as the plots pile up.
        self.session.command("destroy all")


# PARAMETERS FROM THE TRANSISTORS
def pair_readings(transistors, vdd):
    """Network nodes at each pair's trim point, at code 0 and each single-bit code, the other DAC at 32."""
    readings = {"p": {}, "n": {}}
    for code in SEGMENT_CODES:
        transistors.set_codes(code, CENTRE)
        readings["p"][code] = transistors.pins(trim.P_POINT)
    for code in SEGMENT_CODES:
        transistors.set_codes(CENTRE, code)
        readings["n"][code] = transistors.pins(vdd - trim.N_POINT)
    return readings


def pair_parameters(readings, gain, cm_slope):
    """Each pair's offset at code 32 without the network's share, and its segment weights, in V at the pins."""
    parameters = {}
    for pair in ("p", "n"):
        offsets = {code: (pins["out"] - pins["ref"]) / gain for code, pins in readings[pair].items()}
        offset, weights = segments(offsets)
        centre = readings[pair][CENTRE]
        offset -= cm_slope * ((centre["inp"] + centre["inn"]) / 2 - centre["ref"])
        parameters[f"vos_{pair}"] = offset
        parameters.update({f"{pair}_w{bit}": weight for bit, weight in enumerate(weights)})
    return parameters


def extract(transistors, tp, tn, vdd):
    """Every model parameter from the transistors at the present supply and temperature, and the
    transistors' offset curve at the trimmed codes."""
    readings = pair_readings(transistors, vdd)
    every = [pins for pair in readings.values() for pins in pair.values()]
    gain, cm_slope = network(*([pins[name] for pins in every] for name in NODES))
    parameters = {"gain": gain, "cm_slope": cm_slope, "p_point": trim.P_POINT, "n_point": trim.N_POINT}
    parameters.update(pair_parameters(readings, gain, cm_slope))

    # Curves at code 32, with the N code at 0, and at the trimmed codes
    curves = {}
    for codes in ((CENTRE, CENTRE), (CENTRE, 0), (tp, tn)):
        transistors.set_codes(*codes)
        common_mode, curves[codes] = transistors.sweep()
    to_pins = measure.GAIN / gain
    ref = vdd / 2
    vip = (gain * common_mode + ref) / (gain + 1)

    # DAC hand-over
    weights = [parameters[f"n_w{bit}"] for bit in range(BITS)]
    span = dac_offset(0.0, weights, CENTRE) - dac_offset(0.0, weights, 0)
    shares = share(curves[(CENTRE, CENTRE)] * to_pins, curves[(CENTRE, 0)] * to_pins, span)
    parameters["ho_centre"], parameters["ho_width"] = logistic_fit(vip, shares)
    share_error = float(numpy.max(numpy.abs(shares - logistic(vip, parameters["ho_centre"], parameters["ho_width"]))))

    # Pair offsets over the common mode
    base = curves[(CENTRE, CENTRE)] * to_pins - cm_slope * (common_mode - ref)
    pairs, pair_error = fit_pairs(common_mode, vip, base, vdd, parameters)
    parameters.update(pairs)

    # Loop and swing
    transistors.set_codes(tp, tn)
    parameters["f_pole"] = transistors.bandwidth(vdd / 2)
    parameters["swing_low"], parameters["swing_high"] = transistors.swing()

    # Gain of 50, its network slope and pole
    transistors.set_gain(True)
    every = [transistors.pins(volts) for volts in (trim.P_POINT, vdd / 2, vdd - trim.N_POINT)]
    parameters["gain_50"], parameters["cm_slope_50"] = network(*([pins[name] for pins in every] for name in NODES))
    parameters["f_pole_50"] = transistors.bandwidth(vdd / 2)
    transistors.set_gain(False)
    return parameters, (common_mode, curves[(tp, tn)]), (share_error, pair_error)


# COMPARISON AND DAC STEPS
def compare(model, common_mode, trimmed, tp, tn):
    """The model's offset curve at the comparison points beside the transistors' one, both in V."""
    points = common_mode[::SUBSTEPS]
    transistors = trimmed[::SUBSTEPS]
    model.set_codes(tp, tn)
    return points, transistors, numpy.array([model.offset_at(volts) for volts in points])


def dac_steps(model, vdd):
    """The model's offset over each DAC's 64 codes at its pair's trim point, the other DAC at 32."""
    p = []
    for code in range(CODES):
        model.set_codes(code, CENTRE)
        p.append(model.offset_at(trim.P_POINT))
    n = []
    for code in range(CODES):
        model.set_codes(CENTRE, code)
        n.append(model.offset_at(vdd - trim.N_POINT))
    return p, n


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Fit the COLSA Verilog-A model to the transistors and compare the two.")
    parser.add_argument("--bench", action="store_true", help="run as the sign-off command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)")
    parser.add_argument("--process", default="tt", help="kit section for a run outside the sign-off tool")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample for a run outside the sign-off tool (0: none)")
    parser.add_argument("--vdd", type=float, default=trim.TRIM_VDD, help="supply for a run outside the sign-off tool")
    parser.add_argument("--temp", type=float, default=trim.TRIM_TEMP, help="temperature for a run outside the sign-off tool")
    parser.add_argument("--folder", default="build/model", help="work folder for a run outside the sign-off tool")
    options = parser.parse_args(arguments)

    if options.bench:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, celsius = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        os.chdir(os.environ["SIGNOFF_DIR"])
    else:
        folder = pathlib.Path(options.folder)
        folder.mkdir(parents=True, exist_ok=True)
        header, netlist = trim.standalone_header(folder, options.process, options.seed), trim.standalone_netlist(folder)
        vdd, celsius = options.vdd, options.temp

    start = time.process_time()
    try:
        transistors = Transistors(header, netlist, vdd)
        p, n, _, converged = trim.trim(transistors)
        tp, tn = p.code, n.code
        transistors.set_temperature(celsius)
        transistors.set_supply(vdd)
        parameters, (common_mode, trimmed), (share_error, pair_error) = extract(transistors, tp, tn, vdd)

        transistors.session.command(f"osdi {osdi_path()}")
        model = ModelMacro(transistors.session, parameters)
        model.set_supply(vdd)
        points, transistor_curve, model_curve = compare(model, common_mode, trimmed, tp, tn)
        agree, where = largest_difference(points, transistor_curve, points, model_curve)
        p_offsets, n_offsets = dac_steps(model, vdd)
        p_dnl, n_dnl = dnl(p_offsets), dnl(n_offsets)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"Trimmed codes TP {tp} and TN {tn}, search {'converged' if converged else 'not converged'} at "
          f"{trim.TRIM_TEMP:g} C and {trim.TRIM_VDD:g} V")
    print(f"Model fitted at {celsius:g} C and {vdd:g} V. The logistic fits the N-DAC's share of the tail within "
          f"{share_error:.4f}, and the pairs' fit leaves {1e3 * pair_error:.4f} mV at code 32")
    print(model_card(parameters))
    print("vcm_v  transistors_mv  model_mv  difference_mv")
    for volts, measured, modelled in zip(points, transistor_curve, model_curve):
        print(f"{volts:5.3f}  {1e3 * measured:14.4f}  {1e3 * modelled:8.4f}  {1e3 * (modelled - measured):13.4f}")
    print(f"Largest difference {1e3 * agree:.4f} mV at {where:.3f} V")
    print(f"agree_mv = {1e3 * agree:.4f}")
    print(f"p_dnl_lsb = {p_dnl:.4f}")
    print(f"n_dnl_lsb = {n_dnl:.4f}")
    print(f"model_cpu_s = {time.process_time() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
