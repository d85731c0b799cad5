import argparse
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/colsa.toml"
GAIN = 20.0
DPI = 100

# STEP BENCH TIMING
# The same instants as in the step bench: edges start at 2 us and 42 us, each is judged from 3 us
# after it starts, against OUT at the end of its plateau.
EDGES = {"rising": (2e-6, 41.9e-6), "falling": (42e-6, 81.9e-6)}
RECOVERY = 3e-6

# FILES OF A RUN
TRIM_CURVES = "offset_curves.csv"
LOOP_DATA = "loop_{}.data"
STEP_DATA = "step.data"

# CASE NAMES
LOOP_LOADS = {"cap": "20 pF", "rc": "10 kOhm, 20 pF"}
LOOP_COMMON_MODES = {"low": "CM 0.1 V", "handover": "CM at the handover", "high": "CM VDD - 0.1 V"}
STEP_CASES = {"mid": "codes 32, 32", "pfull": "TP 63, TN 0", "nfull": "TP 0, TN 63"}
TEMPERATURE_COLOURS = {-40.0: "tab:blue", 25.0: "tab:green", 125.0: "tab:red"}
SUPPLY_STYLES = {2.7: ":", 3.3: "-", 3.6: "--"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")
ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b|failed!")


class MissingData(Exception):
    pass


def limits():
    """The [[spec]] rows of the configuration and the files it includes, by name."""
    rows, files = {}, [CONFIG]
    while files:
        config = tomllib.loads(files.pop().read_text())
        included = config.get("include", [])
        files += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        rows |= {row["name"]: row for row in config.get("spec", [])}
    return rows


def limit(rows, name, side):
    if name not in rows or side not in rows[name]:
        raise MissingData(f"the row {name} has no {side} limit in {CONFIG.relative_to(ROOT)}")
    return float(rows[name][side])


def runs(folders, bench):
    """Every run folder of a bench under the given sign-off output folders."""
    found = sorted(run for folder in folders for run in (folder / "spec" / bench).glob("*") if run.is_dir())
    if not found:
        raise MissingData(f"no run of bench {bench} under {', '.join(str(folder) for folder in folders)}")
    return found


def printed(log):
    """The 'name = number' lines of a run's log, each name with its values in order."""
    if not log.is_file():
        raise MissingData(f"{log} is missing")
    text = log.read_text(errors="replace")
    if error := ERROR.search(text):
        line = text[error.start():].split("\n", 1)[0].strip()
        raise MissingData(f"{log} reports an error or a failed measure: {line}")
    values = {}
    for line in text.split("\n"):
        if match := PRINTED.match(line):
            values.setdefault(match[1].lower(), []).append(float(match[2]))
    return values


def figure(values, name, log, count=1):
    found = values.get(name, [])
    if len(found) != count or not numpy.all(numpy.isfinite(found)):
        raise MissingData(f"{log} prints {name} {len(found)} times, not {count}")
    return found[0] if count == 1 else found


def columns(path, count):
    """The numeric columns of a data file."""
    if not path.is_file():
        raise MissingData(f"{path} is missing")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MissingData(f"{path} cannot be read: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != count or not numpy.all(numpy.isfinite(table)):
        raise MissingData(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, not {count} columns")
    return table.T


def agree(measured, expected, tolerance, what, source):
    if abs(measured - expected) > tolerance:
        raise MissingData(f"{what} is {measured:.6g} in {source} but printed as {expected:.6g}")


def case_names(run):
    deck = run / "run.sp"
    if not deck.is_file():
        raise MissingData(f"{deck} is missing")
    text = deck.read_text()
    cases = re.search(r"(?m)^\s*foreach\s+case\s+(.+)$", text)
    if cases:
        names = cases[1].split()
        # A shared measure loops over a list that the deck sets
        if len(names) == 1 and names[0].startswith("$"):
            listed = re.search(r"(?m)^\s*set\s+" + re.escape(names[0][1:]) + r"\s*=\s*\((.*)\)", text)
            if not listed:
                raise MissingData(f"{deck} loops over {names[0]} but never sets it")
            names = listed[1].split()
        return names

    # The loop deck names each case by its load and then its common mode.
    loads = re.search(r"(?m)^\s*foreach\s+load\s+(.+)$", text)
    points = re.search(r"(?m)^\s*foreach\s+point\s+(.+)$", text)
    if not loads or not points:
        raise MissingData(f"{deck} has no foreach line of cases, nor of loads and common modes")
    return [load + point for load in loads[1].split() for point in points[1].split()]


def label(run):
    return re.sub(r"_sample_(\d+)$", r" sample \1", run.name)


# OFFSET AGAINST COMMON MODE
def read_curves(run):
    path = run / TRIM_CURVES
    if not path.is_file():
        raise MissingData(f"{path} is missing")
    lines = path.read_text().strip().split("\n")
    if lines[0] != "curve,temp_c,vdd_v,tp_code,tn_code,vcm_v,offset_mv":
        raise MissingData(f"{path} does not begin with the header of the trim bench's curves")
    curves = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            name, values = fields[0], [float(field) for field in fields[1:]]
        except ValueError:
            raise MissingData(f"line {number} of {path} cannot be read") from None
        if len(values) != 6 or name not in ("trimmed", "trimmed_g50", "untrimmed"):
            raise MissingData(f"line {number} of {path} cannot be read")
        celsius, vdd, tp, tn, volts, offset = values
        curves.setdefault((name, celsius, vdd), {"codes": (int(tp), int(tn)), "vcm": [], "offset": []})
        curves[(name, celsius, vdd)]["vcm"].append(volts)
        curves[(name, celsius, vdd)]["offset"].append(offset)
    held = [(celsius, vdd) for celsius in TEMPERATURE_COLOURS for vdd in SUPPLY_STYLES]
    for key in [("trimmed", celsius, vdd) for celsius, vdd in held] + [("untrimmed", 25.0, 3.3)]:
        if key not in curves:
            raise MissingData(f"{path} has no {key[0]} curve at {key[1]:g} C and {key[2]:g} V")
        curve = curves[key]
        curve["vcm"], curve["offset"] = numpy.array(curve["vcm"]), numpy.array(curve["offset"])
        # The staircase keeps 50 mV levels only near the rails and through the handover
        levels = curve["vcm"]
        if (len(levels) < 2 or abs(levels[0]) > 1e-9 or abs(levels[-1] - key[2]) > 1e-9
                or numpy.any(numpy.diff(levels) <= 0)):
            raise MissingData(f"the {key[0]} curve at {key[1]:g} C and {key[2]:g} V in {path} does not "
                              f"rise from 0 V to VDD")
    return curves


def plot_offset(folders, rows):
    # tt sample with the largest held offset
    candidates = [run for run in runs(folders, "trim") if re.fullmatch(r"tt(_sample_\d+)?", run.name)]
    if not candidates:
        raise MissingData("no trim run at the corner tt")
    held = {run: figure(printed(run / "command.log"), "offset_held_mv", run / "command.log") for run in candidates}
    run = max(candidates, key=lambda candidate: held[candidate])
    log = run / "command.log"
    values = printed(log)
    curves = read_curves(run)
    if figure(values, "converged", log) != 1:
        raise MissingData(f"the trim of {run} did not converge")

    # curves against the printed figures
    trimmed = curves[("trimmed", 25.0, 3.3)]
    untrimmed = curves[("untrimmed", 25.0, 3.3)]
    heldmax = max(numpy.abs(curve["offset"]).max() for key, curve in curves.items() if key[0] == "trimmed")
    for measured, name in ((numpy.abs(trimmed["offset"]).max(), "offset_trim_mv"),
                           (heldmax, "offset_held_mv"), (numpy.abs(untrimmed["offset"]).max(), "offset_raw_mv")):
        agree(measured, figure(values, name, log), 2e-4, name, run / TRIM_CURVES)
    codes = (int(figure(values, "tp_code", log)), int(figure(values, "tn_code", log)))
    if trimmed["codes"] != codes:
        raise MissingData(f"the curves of {run} hold codes {trimmed['codes']}, not the printed {codes}")

    trim_limit = limit(rows, "offset_trimmed", "max")
    held_limit = limit(rows, "offset_held", "max")
    stretch_limit = limit(rows, "offset_held_stretch", "max")

    handle, (before, after) = pyplot.subplots(1, 2, figsize=(9, 4.2), sharex=True)
    before.plot(untrimmed["vcm"], untrimmed["offset"], color="0.55", label="untrimmed, codes 32, 32")
    before.plot(trimmed["vcm"], trimmed["offset"], color="tab:blue", lw=2, label=f"trimmed, codes {codes[0]}, {codes[1]}")
    for sign in (1, -1):
        before.axhline(sign * trim_limit, color="tab:red", ls="--", lw=1, label=f"{trim_limit:g} mV" if sign > 0 else None)
    before.set_title("25 C, 3.3 V", fontsize=10)
    before.set_ylabel("input-referred offset (mV)")

    for (name, celsius, vdd), curve in curves.items():
        if name == "trimmed":
            after.plot(curve["vcm"], curve["offset"], color=TEMPERATURE_COLOURS[celsius], ls=SUPPLY_STYLES[vdd], lw=1.2)
    for sign in (1, -1):
        after.axhline(sign * held_limit, color="tab:red", ls="--", lw=1, label=f"{held_limit:g} mV" if sign > 0 else None)
        after.axhline(sign * stretch_limit, color="tab:orange", ls="-.", lw=1,
                      label=f"{stretch_limit:g} mV (stretch)" if sign > 0 else None)
    for celsius, colour in TEMPERATURE_COLOURS.items():
        after.plot([], [], color=colour, label=f"{celsius:g} C")
    for vdd, style in SUPPLY_STYLES.items():
        after.plot([], [], color="black", ls=style, label=f"{vdd:g} V")
    after.set_title("trimmed, codes held over temperature and supply", fontsize=10)

    for axes in (before, after):
        axes.set_xlabel("input common mode (V)")
        axes.grid(alpha=0.3)
    before.legend(fontsize=7, loc="upper right")
    after.legend(fontsize=7, ncol=2, loc="lower left")
    handle.suptitle(f"Offset against common mode, trim at {label(run)}", fontsize=11)
    handle.tight_layout()
    return handle, "offset_common_mode.png", run


# LOOP GAIN
def unity(frequency, gain_db, phase):
    """Phase at the first falling crossing of 0 dB, interpolated linearly as ngspice's meas does."""
    falling = numpy.nonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[0]
    if not falling.size:
        return None
    index = falling[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    crossing = frequency[index] + share * (frequency[index + 1] - frequency[index])
    return crossing, phase[index] + share * (phase[index + 1] - phase[index])


def plot_loop(folders, rows):
    margins = {}
    for run in runs(folders, "loop"):
        log = run / "run.log"
        values = printed(log)
        for case in case_names(run):
            margins[(run, case)] = 180 + figure(values, f"phase_{case}", log)
    run, worst = min(margins, key=lambda key: margins[key])
    cases = case_names(run)

    curves = {}
    for case in cases:
        path = run / LOOP_DATA.format(case)
        frequency, gain_db, again, phase = columns(path, 4)
        if not numpy.array_equal(frequency, again):
            raise MissingData(f"{path} holds two different frequency columns")
        found = unity(frequency, gain_db, phase)
        if found is None:
            raise MissingData(f"the loop gain in {path} never falls through 0 dB")
        agree(180 + found[1], margins[(run, case)], 0.01, f"the phase margin of case {case}", path)
        curves[case] = (frequency, gain_db, phase, found[0])

    margin_limit = limit(rows, "phase_margin", "min")
    handle, (gain_axes, phase_axes) = pyplot.subplots(2, 1, figsize=(8, 6), sharex=True)
    for case in cases:
        frequency, gain_db, phase, _ = curves[case]
        load = next(text for prefix, text in LOOP_LOADS.items() if case.startswith(prefix))
        level = LOOP_COMMON_MODES[case.removeprefix("cap").removeprefix("rc")]
        width = 2.2 if case == worst else 1.0
        gain_axes.semilogx(frequency, gain_db, lw=width, label=f"{load}, {level}")
        phase_axes.semilogx(frequency, phase, lw=width)
    crossing = curves[worst][3]
    for axes in (gain_axes, phase_axes):
        axes.axvline(crossing, color="0.4", ls=":", lw=1)
        axes.grid(alpha=0.3)
        axes.set_xlim(10, 1e8)
    phase_axes.plot([crossing], [margins[(run, worst)] - 180], "o", color="black", ms=4)
    gain_axes.axhline(0, color="black", lw=0.8)
    phase_axes.axhline(margin_limit - 180, color="tab:red", ls="--", lw=1,
                       label=f"{margin_limit:g} deg of margin")
    gain_axes.set_ylim(-40, 110)
    phase_axes.set_ylim(-360, 20)
    phase_axes.set_yticks(range(-360, 1, 60))
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=7)
    phase_axes.legend(fontsize=7, loc="lower left")
    gain_axes.set_title(f"Loop gain at {label(run)}: {margins[(run, worst)]:.1f} deg of phase margin "
                        f"at {crossing / 1e3:.0f} kHz (bold)", fontsize=10)
    handle.tight_layout()
    return handle, "loop_gain.png", run


# COMMON-MODE STEP
def plot_step(folders, rows):
    # The plot is of cm_step_recovery at a gain of 20, so the runs with G50 high are left out
    settle = {}
    for run in (run for run in runs(folders, "step") if "g50_1" not in run.name):
        settle[run] = figure(printed(run / "run.log"), "settle_mv", run / "run.log")
    run = max(settle, key=lambda candidate: settle[candidate])
    log = run / "run.log"
    values = printed(log)
    cases = case_names(run)
    printed_mv = {"rising": figure(values, "rise_mv", log, len(cases)),
                  "falling": figure(values, "fall_mv", log, len(cases))}

    table = columns(run / STEP_DATA, 2 * len(cases))
    time = table[0]
    if any(not numpy.array_equal(time, table[2 * index]) for index in range(len(cases))):
        raise MissingData(f"{run / STEP_DATA} holds different time columns")
    if time[-1] < max(end for _, end in EDGES.values()):
        raise MissingData(f"{run / STEP_DATA} ends at {time[-1] * 1e6:.3g} us, before the second plateau ends")

    band = limit(rows, "cm_step_recovery", "max")
    deviation = {}
    for index, case in enumerate(cases):
        out_volts = table[2 * index + 1]
        for edge, (start, end) in EDGES.items():
            settled = numpy.interp(end, time, out_volts)
            millivolts = 1e3 * (out_volts - settled) / GAIN
            judged = (time >= start + RECOVERY) & (time <= end)
            agree(numpy.abs(millivolts[judged]).max(), printed_mv[edge][index], 5e-4 + 2e-3 * printed_mv[edge][index],
                  f"the {edge} deviation of case {case}", run / STEP_DATA)
            deviation[(case, edge)] = millivolts

    worst = max(numpy.abs(millivolts[(time >= EDGES[edge][0] + RECOVERY) & (time <= EDGES[edge][1])]).max()
                for (case, edge), millivolts in deviation.items())
    span = max(4 * band, 1.3 * worst)
    handle, axes_pair = pyplot.subplots(1, 2, figsize=(9, 4.2), sharey=True)
    for axes, (edge, (start, _)) in zip(axes_pair, EDGES.items()):
        axes.axhspan(-band, band, color="tab:green", alpha=0.12, label=f"{band:g} mV")
        axes.axvline(1e6 * RECOVERY, color="tab:red", ls="--", lw=1, label=f"{1e6 * RECOVERY:g} us")
        for case in cases:
            axes.plot(1e6 * (time - start), deviation[(case, edge)], lw=1.2, label=STEP_CASES.get(case, case))
        axes.set_xlim(-1, 20)
        axes.set_ylim(-span, span)
        axes.set_xlabel(f"time after the {edge} edge (us)")
        axes.set_title(f"{edge} edge, common mode {'0 V to VDD' if edge == 'rising' else 'VDD to 0 V'}", fontsize=10)
        axes.grid(alpha=0.3)
    axes_pair[0].set_ylabel("OUT from its settled value, input-referred (mV)")
    axes_pair[1].legend(fontsize=7, loc="upper right")
    handle.suptitle(f"Common-mode step at {label(run)}: {settle[run]:.3f} mV from 3 us on",
                    fontsize=11)
    handle.tight_layout()
    return handle, "cm_step.png", run


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the run folders of sign-off runs.")
    parser.add_argument("folders", nargs="*", type=pathlib.Path, default=[ROOT / "build/signoff/colsa"],
                        help="sign-off output folders, each holding spec/BENCH/RUN (default build/signoff/colsa)")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc", help="folder for the PNGs")
    options = parser.parse_args(arguments)

    # Every plot is checked before any file is written, so a failed run never leaves a mix of old and new plots.
    try:
        rows = limits()
        drawn = [plot(options.folders, rows) for plot in (plot_offset, plot_loop, plot_step)]
    except MissingData as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for handle, name, run in drawn:
        handle.savefig(options.out / name, dpi=DPI)
        pyplot.close(handle)
        print(f"{name} from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
