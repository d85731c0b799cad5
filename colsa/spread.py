import dataclasses
import math
import pathlib
import re

import numpy

from .netcheck import lines

# KIT MATCHING
# Threshold mismatch of one device is its coefficient over sqrt(W L), W and L in um.
NMOS, PMOS = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
THRESHOLD_MATCHING = {NMOS: 8.2e-3, PMOS: 12e-3}   # V um
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
BODY_MATCHING = 2.06e-2   # relative sheet resistance of the body, um, over sqrt(W L)
HEAD_MATCHING = 6.3e-2    # relative resistance of the head, um^0.5, over sqrt(W)

# CORE NETS
TAIL = {"p": "SP", "n": "SN"}
FOLD = {"p": {"o": "FBO", "m": "FBM"}, "n": {"o": "FTO", "m": "FTM"}}
DAC_GATE = {"p": "GDP", "n": "GDN"}
DAC_INPUT = {"p": "DP", "n": "DN"}
RAILS = ("VDD", "VSS")
CODE_PIN = re.compile(r"^T([PN])(\d)(B?)$")
BITS = 6
CENTRE = 1 << (BITS - 1)
SENSITIVITY_STEP = 1e-3

# NETWORK NETS: each side runs from its pin through parallel groups in series to the gain-20 tap
# (R1, cut at the gain-50 tap), then through a chain to the far end (R2).
NETWORK_SIDES = {"p": ("INP", ("TAP50P", "TAP20P"), "REF"), "n": ("INN", ("TAP50N", "TAP20N"), "OUT")}

# The imbalance is the current into the output-side folding nodes (FBO, FTO) less the current into
# the mirror-side ones. The loop cancels it with minus the imbalance over the pair's gm at the op
# amp's inputs, which is (1 + gain) / gain times that at the pins. A positive draw weakens its
# device: a larger threshold magnitude or a larger resistance.
SIDE_SIGN = {"o": 1, "m": -1}


class SpreadError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    w: float = 0.0
    l: float = 0.0

    @property
    def is_mos(self):
        return self.model in THRESHOLD_MATCHING

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def direction(self):
        """+1 when the device pushes current into its drain node (PMOS), -1 when it pulls (NMOS)."""
        return 1 if self.model == PMOS else -1


@dataclasses.dataclass
class Cell:
    name: str
    ports: tuple
    devices: list
    instances: list   # (instance name, cell name)


def read_cells(texts):
    """The subcircuits of the given netlist texts, by name."""
    cells, current = {}, None
    for text in texts:
        for line in lines(text):
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                if current or len(words) < 2:
                    raise SpreadError(f"unexpected subcircuit line: {line}")
                current = Cell(words[1], tuple(word.upper() for word in words[2:]), [], [])
            elif first == ".ends":
                if not current:
                    raise SpreadError(f"{line} without a subcircuit")
                cells[current.name] = current
                current = None
            elif current is None:
                raise SpreadError(f"line outside a subcircuit: {line}")
            elif first.startswith("x"):
                _add_instance(current, words)
            elif first.startswith("cw"):
                continue    # estimated wire load
            else:
                raise SpreadError(f"{current.name}: cannot read '{line}'")
    if current:
        raise SpreadError(f"subcircuit {current.name} has no .ends")
    return cells


def _add_instance(cell, words):
    nets = [word for word in words[1:] if "=" not in word]
    if len(nets) < 2:
        raise SpreadError(f"{cell.name}: instance {words[0]} has no model")
    model, nets = nets[-1], tuple(net.upper() for net in nets[:-1])
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise SpreadError(f"{cell.name}: {words[0]} has {word}, which is not a number") from None
    if model in THRESHOLD_MATCHING or model in (RESISTOR, CAPACITOR):
        expected = 4 if model in THRESHOLD_MATCHING else (3 if model == RESISTOR else 2)
        if len(nets) != expected or "w" not in values or "l" not in values:
            raise SpreadError(f"{cell.name}: {words[0]} needs {expected} nets, w and l")
        if values["w"] <= 0 or values["l"] <= 0:
            raise SpreadError(f"{cell.name}: {words[0]} has a size that is not positive")
        cell.devices.append(Device(words[0].upper(), nets, model, values["w"], values["l"]))
    else:
        cell.instances.append((words[0].lower(), model))


def read_netlists(paths):
    return read_cells(pathlib.Path(path).read_text() for path in paths)


def instance_paths(cells, top, root):
    """Hierarchical instance path of every cell under top, with top placed as root."""
    paths, pending = {top: root}, [top]
    for _ in range(len(cells) + 1):
        if not pending:
            return paths
        name = pending.pop()
        if name not in cells:
            raise SpreadError(f"cell {name} is not in the netlists")
        for instance, child in cells[name].instances:
            if child in paths:
                raise SpreadError(f"cell {child} is placed more than once")
            paths[child] = f"{paths[name]}.{instance}"
            pending.append(child)
    raise SpreadError(f"the hierarchy under {top} does not end")


# SIGMA OF ONE DEVICE
def threshold_sigma(device):
    return THRESHOLD_MATCHING[device.model] / math.sqrt(device.w * device.l)


def resistor_sigma(device, body, head):
    """Relative sigma of a res_high_po of the given body and head resistances."""
    if body <= 0 or head < 0:
        raise SpreadError(f"{device.name}: body {body} and head {head} Ohm are not a resistor")
    spread_body = body * BODY_MATCHING / math.sqrt(device.w * device.l)
    spread_head = head * HEAD_MATCHING / math.sqrt(device.w)
    return math.hypot(spread_body, spread_head) / (body + head)


# ROLES OF THE CORE'S DEVICES
@dataclasses.dataclass
class Folding:
    """A pair device or a folding source, whose drain is a folding node."""
    device: Device
    node: str
    side: str
    role: str
    resistor: Device = None


@dataclasses.dataclass
class Cascode:
    device: Device
    node: str
    side: str


@dataclasses.dataclass
class DacRoles:
    tail: list
    inputs: list
    fixed: Device
    fixed_node: str
    units: dict       # bit -> devices
    steering: dict    # bit -> (node when clear, node when set)


@dataclasses.dataclass
class CoreRoles:
    pairs: dict       # "p", "n" -> devices of the pair, on either side
    folding: list     # pair devices and folding sources
    cascodes: list
    dacs: dict        # "p", "n" -> DacRoles

    def mos(self):
        found = [entry.device for entry in self.folding] + [entry.device for entry in self.cascodes]
        for dac in self.dacs.values():
            found += dac.tail + dac.inputs + [dac.fixed] + [unit for bit in sorted(dac.units) for unit in dac.units[bit]]
        return found

    def resistors(self):
        return [entry.resistor for entry in self.folding if entry.resistor]


def fold_nodes():
    return {node: (pair, side) for pair, sides in FOLD.items() for side, node in sides.items()}


def core_roles(cell):
    nodes = fold_nodes()
    mos = [device for device in cell.devices if device.is_mos]
    resistors = [device for device in cell.devices if device.model == RESISTOR]
    folding, cascodes = [], []
    pairs = {pair: [] for pair in FOLD}
    dacs = {pair: _dac_roles(pair, mos) for pair in FOLD}
    dac_devices = {id(device) for dac in dacs.values() for device in [dac.fixed] + dac.tail + dac.inputs}

    for device in mos:
        if device.drain in nodes and device.source in nodes:
            raise SpreadError(f"{device.name} joins two folding nodes")
        if device.drain in nodes:
            pair, side = nodes[device.drain]
            if CODE_PIN.match(device.gate) or id(device) in dac_devices:
                continue    # DAC switch or fixed unit
            if device.source in TAIL.values():
                if device.source != TAIL[pair] or device.gate != ("VIP" if side == "o" else "VIN"):
                    raise SpreadError(f"{device.name} does not fit the pair on {device.drain}")
                pairs[pair].append(device)
                folding.append(Folding(device, device.drain, side, "pair"))
            else:
                folding.append(Folding(device, device.drain, side, "folding source", _degeneration(device, resistors)))
        elif device.source in nodes:
            cascodes.append(Cascode(device, device.source, nodes[device.source][1]))

    for pair, devices in pairs.items():
        sides = [entry.side for entry in folding if entry.device in devices]
        if sides.count("o") != sides.count("m") or not sides:
            raise SpreadError(f"the {pair.upper()} pair has {sides.count('o')} devices on one side and "
                              f"{sides.count('m')} on the other")
    for node in nodes:
        if sum(entry.node == node for entry in cascodes) != 1:
            raise SpreadError(f"folding node {node} needs exactly one cascode")
        if sum(entry.node == node and entry.role == "folding source" for entry in folding) != 1:
            raise SpreadError(f"folding node {node} needs exactly one folding source")
    return CoreRoles(pairs, folding, cascodes, dacs)


def _degeneration(device, resistors):
    if device.source in RAILS:
        return None
    found = [resistor for resistor in resistors if device.source in resistor.nets[:2]]
    if len(found) != 1 or not set(found[0].nets[:2]) - {device.source} <= set(RAILS):
        raise SpreadError(f"{device.name}: its source {device.source} needs one resistor to a rail")
    return found[0]


def _dac_roles(pair, mos):
    gate, node_in = DAC_GATE[pair], DAC_INPUT[pair]
    folds = set(FOLD[pair].values())
    # A diode on the gate (XDNK) loads the follower and mirrors nothing
    mirror = [device for device in mos if device.gate == gate and device.drain != gate]
    tail = [device for device in mos if device.source == TAIL[pair] and device.drain == node_in]
    inputs = [device for device in mirror if device.drain == node_in]
    fixed = [device for device in mirror if device.drain in folds]
    if not tail or not inputs or len(fixed) != 1:
        raise SpreadError(f"the {pair.upper()}-DAC needs tail devices, mirror inputs and one fixed unit on "
                          f"{gate}; found {len(tail)}, {len(inputs)} and {len(fixed)}")

    switches = [device for device in mos if CODE_PIN.match(device.gate) and device.drain in folds]
    steering, segment_bit = {}, {}
    for switch in switches:
        _, bit, inverted = CODE_PIN.match(switch.gate).groups()
        bit = int(bit)
        on_when_set = (switch.model == NMOS) != bool(inverted)
        clear, set_ = steering.get(bit, (None, None))
        if on_when_set:
            set_ = switch.drain
        else:
            clear = switch.drain
        steering[bit] = (clear, set_)
        if segment_bit.setdefault(switch.source, bit) != bit:
            raise SpreadError(f"segment {switch.source} is switched by two bits")

    units = {bit: [] for bit in range(BITS)}
    for device in mirror:
        if device.drain in segment_bit:
            units[segment_bit[device.drain]].append(device)
        elif device.drain not in folds | {node_in}:
            raise SpreadError(f"{device.name} on {gate} drives {device.drain}, which no switch steers")
    for bit in range(BITS):
        clear, set_ = steering.get(bit, (None, None))
        if {clear, set_} != folds:
            raise SpreadError(f"bit {bit} of the {pair.upper()}-DAC does not steer between {' and '.join(sorted(folds))}")
        if len(units[bit]) != 1 << bit:
            raise SpreadError(f"bit {bit} of the {pair.upper()}-DAC has {len(units[bit])} units, not {1 << bit}")
    return DacRoles(tail, inputs, fixed[0], fixed[0].drain, units, steering)


# ROLES OF THE NETWORK
def network_roles(cell):
    """The R1 pieces (parallel groups, one after the other) and R2 units (a chain) of each side."""
    resistors = [device for device in cell.devices if device.model == RESISTOR]
    roles, used = {}, set()
    for side, (pin, taps, far) in NETWORK_SIDES.items():
        groups, node = [], pin
        for tap in taps:
            group = [device for device in resistors if set(device.nets[:2]) == {node, tap}]
            if not group or (groups and len(group) != len(groups[0])):
                raise SpreadError(f"the network's {side.upper()} side has no even parallel group from {node} to {tap}")
            groups.append(group)
            node = tap
        parallel = [device for group in groups for device in group]
        middle = node
        chain = []
        for _ in range(len(resistors)):
            if node == far:
                break
            step = [device for device in resistors if node in device.nets[:2]
                    and device not in parallel and device not in chain]
            if len(step) != 1:
                raise SpreadError(f"the network's chain from {middle} to {far} is broken at {node}")
            chain.append(step[0])
            node = next(net for net in step[0].nets[:2] if net != node)
        if node != far or not parallel:
            raise SpreadError(f"the network's {side.upper()} side does not run from {pin} to {far}")
        roles[side] = (groups, chain)
        used |= {device.name for device in parallel + chain}
    left = [device.name for device in resistors if device.name not in used]
    if left:
        raise SpreadError(f"network resistors {', '.join(left)} belong to neither side")
    return roles


# OPERATING POINT
@dataclasses.dataclass(frozen=True)
class MosPoint:
    id: float
    gm: float
    gmbs: float
    gds: float

    def __post_init__(self):
        values = (self.id, self.gm, self.gmbs, self.gds)
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise SpreadError(f"operating point {values} is not a set of non-negative numbers")


@dataclasses.dataclass(frozen=True)
class ResistorPoint:
    body: float
    head: float

    @property
    def total(self):
        return self.body + self.head


@dataclasses.dataclass
class OperatingPoint:
    mos: dict           # region "p" or "n" -> device name -> MosPoint
    resistors: dict     # device name -> ResistorPoint, core and network
    offset: dict        # region -> offset at the pins with both codes at mid-scale, V
    vip: dict           # region -> op amp input voltage at the trim point, V
    centre: float       # handover centre in the op amp input voltage, V
    width: float        # handover logistic scale, V
    fit_error: float = 0.0   # largest share the logistic fit misses by

    def share(self, vip):
        return 1.0 / (1.0 + math.exp(-(vip - self.centre) / self.width))


# SPREAD
@dataclasses.dataclass
class Dac:
    current: numpy.ndarray    # nominal current of each unit, A, the fixed unit first
    bit: numpy.ndarray        # bit of each unit, -1 for the fixed unit
    draw: numpy.ndarray       # draw of each unit
    spread: numpy.ndarray     # relative current change of each unit per unit draw
    gain: numpy.ndarray       # relative change of every unit per unit of each draw
    side_clear: numpy.ndarray # side sign of each unit's node with its bit clear
    side_set: numpy.ndarray
    direction: int
    transconductance: float   # of the pair, S

    def currents(self, draws):
        return self.current * (1 + self.gain @ draws) * (1 + self.spread * draws[self.draw])

    def imbalance(self, currents, code):
        """Current imbalance at the folding nodes for a code, A."""
        bits = numpy.where(self.bit < 0, 0, (code >> numpy.maximum(self.bit, 0)) & 1)
        side = numpy.where(bits == 1, self.side_set, self.side_clear)
        return float(self.direction * numpy.sum(side * currents))


@dataclasses.dataclass
class Spread:
    names: list           # one standard normal draw for each mismatch source
    groups: list          # group of each draw
    sigma: numpy.ndarray  # threshold (V) or relative resistance of each draw's device
    offset: dict          # "p", "n": pin offset per unit of each draw, V, DAC units excluded
    dacs: dict            # "p", "n": Dac
    network: dict         # "p", "n": (R1 draws, R1 Ohm, R2 draws, R2 Ohm)
    nominal: dict         # model parameters without mismatch
    kappa: float          # pin offset per op amp input offset

    def parameters(self, draws):
        draws = numpy.asarray(draws, dtype=float)
        if draws.shape != (len(self.names),) or not numpy.all(numpy.isfinite(draws)):
            raise SpreadError(f"{len(self.names)} finite draws are needed")
        values = dict(self.nominal)
        for pair, dac in self.dacs.items():
            currents = dac.currents(draws)
            shift = dac.imbalance(currents, CENTRE) - dac.imbalance(dac.current, CENTRE)
            values[f"vos_{pair}"] += float(self.offset[pair] @ draws) - self.kappa * shift / dac.transconductance
            for bit in range(BITS):
                segment = currents[dac.bit == bit].sum()
                swing = dac.direction * (dac.side_set[dac.bit == bit][0] - dac.side_clear[dac.bit == bit][0])
                values[f"{pair}_w{bit}"] = self.kappa * swing * segment / dac.transconductance
        values.update(network_gain(self.network, draws * self.sigma))
        return values

    def draw(self, rng):
        return self.parameters(rng.standard_normal(len(self.names)))

    def sensitivity(self):
        """Change of each model parameter per unit of each draw, by central differences."""
        centre = self.parameters(numpy.zeros(len(self.names)))
        table = {name: numpy.zeros(len(self.names)) for name in centre}
        for index in range(len(self.names)):
            step = numpy.zeros(len(self.names))
            step[index] = SENSITIVITY_STEP
            up, down = self.parameters(step), self.parameters(-step)
            for name in centre:
                table[name][index] = (up[name] - down[name]) / (2 * SENSITIVITY_STEP)
        return centre, table

    def sigmas(self):
        """Linearised sigma of every model parameter, in all and by group of draws."""
        centre, table = self.sensitivity()
        groups = sorted(set(self.groups))
        member = {group: numpy.array([entry == group for entry in self.groups]) for group in groups}
        result = {}
        for name, row in table.items():
            by_group = {group: float(numpy.sqrt(numpy.sum(row[member[group]] ** 2))) for group in groups}
            result[name] = (centre[name], float(numpy.sqrt(numpy.sum(row ** 2))), by_group)
        return result



def network_devices(network):
    """Every resistor of the roles that network_roles found."""
    return [device for groups, chain in network.values() for device in [item for group in groups for item in group] + chain]


def network_gain(network, deviation):
    """Differential gain and common-mode slope of the two dividers, each unit off by its relative deviation."""
    ratio = {}
    for side, (parallel_draws, parallel, chain_draws, chain) in network.items():
        low = numpy.sum(1.0 / numpy.sum(1.0 / (parallel * (1 + deviation[parallel_draws])), axis=-1))
        high = numpy.sum(chain * (1 + deviation[chain_draws]))
        ratio[side] = high / low
    gp, gn = ratio["p"], ratio["n"]
    gain = 0.5 * ((1 + gn) * gp / (1 + gp) + gn)
    return {"gain": float(gain), "cm_slope": float((gp - gn) / ((1 + gp) * gain))}


def compute(core, network, point):
    """The spread of the model's parameters from the core's roles and its operating point."""
    devices = network_devices(network)
    missing = sorted({device.name for device in core.mos() for region in FOLD if device.name not in point.mos[region]}
                     | {device.name for device in core.resistors() + devices if device.name not in point.resistors})
    if missing:
        raise SpreadError(f"the operating point lacks {', '.join(missing)}")
    names, groups, sigma = [], [], []

    def add(device, group, value):
        names.append(device.name)
        groups.append(group)
        sigma.append(value)
        return len(names) - 1

    def add_resistor(device, group):
        return add(device, group, resistor_sigma(device, point.resistors[device.name].body, point.resistors[device.name].head))

    # DRAWS, one per device and shared by both trim points
    draws = {entry.device.name: add(entry.device, entry.role, threshold_sigma(entry.device)) for entry in core.folding}
    draws.update({entry.resistor.name: add_resistor(entry.resistor, "folding source")
                  for entry in core.folding if entry.resistor})
    draws.update({entry.device.name: add(entry.device, "cascode", threshold_sigma(entry.device)) for entry in core.cascodes})
    dac_draws = {pair: {"tail": [add(device, "DAC gain", threshold_sigma(device)) for device in roles.tail],
                        "inputs": [add(device, "DAC gain", threshold_sigma(device)) for device in roles.inputs],
                        "units": [add(device, "DAC units", threshold_sigma(device)) for device in _units(roles)]}
                 for pair, roles in core.dacs.items()}
    network_terms = {}
    for side, (parallel, chain) in network.items():
        network_terms[side] = (numpy.array([[add_resistor(device, "network") for device in piece] for piece in parallel]),
                               numpy.array([[point.resistors[device.name].total for device in piece] for piece in parallel]),
                               numpy.array([add_resistor(device, "network") for device in chain]),
                               numpy.array([point.resistors[device.name].total for device in chain]))
    sigma = numpy.array(sigma)

    # NETWORK
    gain = network_gain(network_terms, numpy.zeros(len(names)))["gain"]
    kappa = (1 + gain) / gain

    # EACH PAIR AT ITS TRIM POINT
    offset, dacs = {}, {}
    for pair in FOLD:
        transconductance = sum(point.mos[pair][device.name].gm for device in core.pairs[pair]) / 2
        if transconductance <= 0:
            raise SpreadError(f"the {pair.upper()} pair has no transconductance at its trim point")
        imbalance = _imbalance(core, point, pair, draws, sigma)
        offset[pair] = -kappa * imbalance / transconductance
        dacs[pair] = _dac(core.dacs[pair], point.mos[pair], dac_draws[pair], sigma, transconductance)

    # The pairs' own offsets and the DAC corrections hand over alike, because in weak inversion both
    # follow each pair's share of the tail current.
    nominal = {"gain": gain, "cm_slope": 0.0, "ho_centre": point.centre, "ho_width": point.width,
               "ho_vos_centre": point.centre, "ho_vos_width": point.width}
    nominal.update(_nominal_offsets(point))
    spread = Spread(names, groups, sigma, offset, dacs, network_terms, nominal, kappa)
    centre = spread.parameters(numpy.zeros(len(names)))
    for pair in dacs:
        for bit in range(BITS):
            if centre[f"{pair}_w{bit}"] <= 0:
                raise SpreadError(f"bit {bit} of the {pair.upper()}-DAC raises the offset, against the trim polarity")
    return spread


def _imbalance(core, point, region, draws, sigma):
    """Imbalance at the folding nodes per unit of each draw, with the operating point of a region."""
    mos, imbalance = point.mos[region], numpy.zeros(len(sigma))
    conductance = _node_conductance(core, point, region)
    for entry in core.folding:
        device = mos[entry.device.name]
        sign = SIDE_SIGN[entry.side] * entry.device.direction
        scale = 1.0
        if entry.resistor:
            # The degeneration returns a current change through the source conductance.
            resistance = point.resistors[entry.resistor.name].total
            source = device.gm + device.gmbs + device.gds
            scale = 1 + source * resistance
            index = draws[entry.resistor.name]
            imbalance[index] = -sign * device.id * source * resistance * sigma[index] / scale
        index = draws[entry.device.name]
        imbalance[index] = -sign * device.gm * sigma[index] / scale

    # A cascode's threshold moves its folding node, and the node's conductance turns that into current.
    for entry in core.cascodes:
        device = mos[entry.device.name]
        polarity = 1 if entry.device.model == NMOS else -1
        index = draws[entry.device.name]
        imbalance[index] = (SIDE_SIGN[entry.side] * polarity * conductance[entry.node]
                            * device.gm / (device.gm + device.gmbs + device.gds) * sigma[index])
    return imbalance


def _units(roles):
    return [roles.fixed] + [unit for bit in range(BITS) for unit in roles.units[bit]]


def _node_conductance(core, point, region):
    """Conductance into each folding node from the devices whose drains are on it."""
    mos, conductance = point.mos[region], {}
    for entry in core.folding:
        device = mos[entry.device.name]
        if entry.resistor:
            resistance_total = point.resistors[entry.resistor.name].total
            value = device.gds / (1 + (device.gm + device.gmbs + device.gds) * resistance_total)
        else:
            value = device.gds
        conductance[entry.node] = conductance.get(entry.node, 0.0) + value
    for dac in core.dacs.values():
        conductance[dac.fixed_node] += mos[dac.fixed.name].gds
    return conductance


def _dac(roles, mos, draws, sigma, transconductance):
    units = _units(roles)
    current = numpy.array([mos[device.name].id for device in units])
    if numpy.any(current <= 0):
        raise SpreadError("a DAC unit carries no current at its pair's trim point")
    ratio = numpy.array([mos[device.name].gm / mos[device.name].id for device in units])
    unit_draws = numpy.array(draws["units"])

    # A weaker unit (positive draw) carries less current. A weaker mirror input raises the gate and
    # every unit with it, and a weaker tail device feeds the mirror less current.
    gain = numpy.zeros(len(sigma))
    tail_current = sum(mos[device.name].id for device in roles.tail)
    for device, index in zip(roles.tail, draws["tail"]):
        gain[index] = -mos[device.name].gm * sigma[index] / tail_current
    input_gm = sum(mos[device.name].gm for device in roles.inputs)
    for device, index in zip(roles.inputs, draws["inputs"]):
        gain[index] = ratio.mean() * mos[device.name].gm * sigma[index] / input_gm

    bit = numpy.array([-1] + [b for b in range(BITS) for _ in roles.units[b]])
    fold = {node: SIDE_SIGN[side] for sides in FOLD.values() for side, node in sides.items()}
    side_clear = numpy.array([fold[roles.fixed_node]] + [fold[roles.steering[b][0]] for b in bit[1:]])
    side_set = numpy.array([fold[roles.fixed_node]] + [fold[roles.steering[b][1]] for b in bit[1:]])
    return Dac(current, bit, unit_draws, -ratio * sigma[unit_draws], gain, side_clear, side_set,
               units[0].direction, transconductance)


def _nominal_offsets(point):
    """Each pair's offset at mid-scale, from the offsets at the two trim points and the handover there."""
    share = {region: point.share(point.vip[region]) for region in ("p", "n")}
    matrix = numpy.array([[1 - share["p"], share["p"]], [1 - share["n"], share["n"]]])
    vos_p, vos_n = numpy.linalg.solve(matrix, [point.offset["p"], point.offset["n"]])
    return {"vos_p": float(vos_p), "vos_n": float(vos_n)}
