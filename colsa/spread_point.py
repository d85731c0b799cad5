import dataclasses
import json
import pathlib
import re

import numpy

from . import spread, trim
from .model_measure import logistic, logistic_fit
from .spread import MosPoint, OperatingPoint, ResistorPoint, SpreadError

# TRIM POINTS AND HANDOVER SCAN
REGIONS = {"p": trim.P_POINT, "n": trim.TRIM_VDD - trim.N_POINT}
HANDOVER_COARSE = 0.1     # V of common mode between the points of the first scan
HANDOVER_FINE = 0.02      # V between the points around the crossing
HANDOVER_SPAN = 0.16      # V either side of the crossing
FIT_LOW, FIT_HIGH = 0.02, 0.98
FIT_POINTS = 4
MOS_READS = ("id", "gm", "gmbs", "gds")
MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", re.I | re.M)


def nominal_header(header, folder):
    """A copy of the sign-off header with the kit's mismatch switched off.

    The spreads are taken about the nominal operating point, so a mismatch sample of the header
    must not reach it.
    """
    text = pathlib.Path(header).read_text()
    if len(MISMATCH_SWITCH.findall(text)) != 1:
        raise SpreadError(f"{header} does not set MC_MM_SWITCH exactly once")
    path = pathlib.Path(folder) / "header_nominal.spice"
    path.write_text(MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=0", text))
    return path


def read(session, expression):
    session.command(f"let spread_read = {expression}")
    return session.value("spread_read")


def mos_name(path, device):
    return f"m.{path}.{device.name.lower()}.m{device.model}"


def read_mos(session, path, device):
    values = [read(session, f"@{mos_name(path, device)}[{name}]") for name in MOS_READS]
    values[0] = abs(values[0])
    return MosPoint(*values)


def read_resistor(session, path, device):
    body, head = (read(session, f"@r.{path}.{device.name.lower()}.{part}[resistance]") for part in ("rbody", "rhead"))
    if not (body > 0 and head >= 0):
        raise SpreadError(f"{device.name} reads {body} and {head} Ohm")
    return ResistorPoint(body, head)


def divider_gain(network, resistors):
    """R2 over R1 of the P side, each unit's body and head included."""
    groups, chain = network["p"]
    low = sum(1.0 / sum(1.0 / resistors[device.name].total for device in group) for group in groups)
    return sum(resistors[device.name].total for device in chain) / low


def vip_of(common_mode, vdd, gain):
    """The op amp's input voltage with both pins at the common mode and REF at mid-supply."""
    return (gain * common_mode + vdd / 2) / (gain + 1)


def measure(macro, core, network, paths):
    """Operating points of the macro at both trim points and across the handover, 25 C and 3.3 V."""
    session = macro.session
    macro.set_temperature(trim.TRIM_TEMP)
    macro.set_supply(trim.TRIM_VDD)
    macro.set_codes(trim.CENTRE, trim.CENTRE)

    resistors = {}
    for cell, devices in (("colsa_core", core.resistors()), ("colsa_network", spread.network_devices(network))):
        for device in devices:
            if device.name in resistors:
                raise SpreadError(f"resistor {device.name} appears twice")
            resistors[device.name] = read_resistor(session, paths[cell], device)
    gain = divider_gain(network, resistors)

    offsets, mos = {}, {}
    for region, common_mode in REGIONS.items():
        offsets[region] = macro.offset_at(common_mode)
        mos[region] = {device.name: read_mos(session, paths["colsa_core"], device) for device in core.mos()}

    centre, width, error = handover(macro, core, paths["colsa_core"], gain)
    vip = {region: vip_of(common_mode, trim.TRIM_VDD, gain) for region, common_mode in REGIONS.items()}
    return OperatingPoint(mos, resistors, offsets, vip, centre, width, error)


def share_at(macro, core, path, common_mode):
    """The N pair's share of the input transconductance at a common mode.

    The two pairs' offsets mix in the ratio of their transconductances, so the share is taken from
    gm rather than from the tail currents.
    """
    macro.offset_at(common_mode)
    gm = {pair: sum(read(macro.session, f"@{mos_name(path, device)}[gm]") for device in devices)
          for pair, devices in core.pairs.items()}
    if gm["p"] + gm["n"] <= 0:
        raise SpreadError(f"neither pair conducts at {common_mode} V")
    return gm["n"] / (gm["p"] + gm["n"])


def handover(macro, core, path, gain):
    """Centre and scale of a logistic fit of the N pair's share in the op amp input voltage.

    Returns both in V, and the largest difference of the fit from the shares it was fitted to.
    """
    low, high = REGIONS["p"], REGIONS["n"]
    coarse = numpy.round(numpy.arange(low, high + 1e-9, HANDOVER_COARSE), 6)
    shares = {float(volts): share_at(macro, core, path, volts) for volts in coarse}
    above = [shares[float(volts)] > 0.5 for volts in coarse]
    if above[0] or not above[-1] or sum(a != b for a, b in zip(above, above[1:])) != 1:
        raise SpreadError("the N pair's share does not cross one half exactly once between the trim points")

    crossing = float(coarse[above.index(True)])
    fine = numpy.round(numpy.arange(crossing - HANDOVER_COARSE - HANDOVER_SPAN,
                                    crossing + HANDOVER_SPAN + 1e-9, HANDOVER_FINE), 6)
    for volts in fine:
        if low <= volts <= high and float(volts) not in shares:
            shares[float(volts)] = share_at(macro, core, path, float(volts))
    return fit_logistic({vip_of(volts, trim.TRIM_VDD, gain): share for volts, share in shares.items()})


def fit_logistic(shares):
    """Logistic fit of the shares by op amp input voltage, inside FIT_LOW to FIT_HIGH.

    Returns the centre, the scale and the largest difference of the fit from every share.
    """
    inside = sorted((vip, share) for vip, share in shares.items() if FIT_LOW < share < FIT_HIGH)
    if numpy.any(numpy.diff([share for _, share in inside]) <= 0):
        raise SpreadError("the N pair's share does not rise through the handover")
    vip, share = numpy.array(sorted(shares)), numpy.array([shares[volts] for volts in sorted(shares)])
    centre, width = logistic_fit(vip, share, FIT_LOW, FIT_HIGH, FIT_POINTS)
    error = numpy.abs(logistic(vip, centre, width) - share).max()
    return centre, width, float(error)


# RECORD
def save(point, path):
    record = dataclasses.asdict(point)
    record["mos"] = {region: {name: [value.id, value.gm, value.gmbs, value.gds] for name, value in devices.items()}
                     for region, devices in point.mos.items()}
    record["resistors"] = {name: [value.body, value.head] for name, value in point.resistors.items()}
    text = json.dumps(record, indent=1)
    pathlib.Path(path).write_text(re.sub(r"\[\s+([^\[\]]+?)\s+\]", lambda match: "[" + " ".join(match.group(1).split()) + "]", text))


def load(path):
    try:
        record = json.loads(pathlib.Path(path).read_text())
        mos = {region: {name: MosPoint(*map(float, values)) for name, values in record["mos"][region].items()}
               for region in REGIONS}
        resistors = {name: ResistorPoint(*map(float, values)) for name, values in record["resistors"].items()}
        return OperatingPoint(mos, resistors, {region: float(record["offset"][region]) for region in REGIONS},
                              {region: float(record["vip"][region]) for region in REGIONS},
                              float(record["centre"]), float(record["width"]), float(record["fit_error"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SpreadError(f"{path} is not an operating point record: {error!r}") from None
