import math
import pathlib

import numpy
import pytest

from colsa import measure, model, spread, spread_point, trim, trim_yield
from colsa.ngspice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/yield"


@pytest.fixture(scope="module")
def cells():
    return spread.read_netlists(trim_yield.NETLISTS)


@pytest.fixture(scope="module")
def core(cells):
    return spread.core_roles(cells["colsa_core"])


@pytest.fixture(scope="module")
def network(cells):
    return spread.network_roles(cells["colsa_network"])


@pytest.fixture(scope="module")
def model_spread(core, network):
    # The operating point record that signoff sim of yield wrote at tt.
    return spread.compute(core, network, spread_point.load(CASES / "point_tt.json"))


def only(model_spread, draws):
    """Draws that are zero except for the named devices."""
    values = numpy.zeros(len(model_spread.names))
    for name, value in draws.items():
        values[model_spread.names.index(name)] = value
    return values


# DEVICE SIGMAS
def test_threshold_sigma_of_known_devices(core):
    by_name = {device.name: device for device in core.mos()}
    assert spread.threshold_sigma(by_name["XPP1"]) == pytest.approx(12e-3 / math.sqrt(288), rel=1e-12)
    assert spread.threshold_sigma(by_name["XDP0U1"]) == pytest.approx(8.2e-3 / math.sqrt(60), rel=1e-12)


def test_resistor_sigma_adds_body_and_head():
    device = spread.Device("XR", ("A", "B", "VSS"), spread.RESISTOR, 4.0, 25.0)
    # Body 1000 Ohm at 2.06 %/10 and head 100 Ohm at 6.3 %/2 add as 2.06 and 3.15 Ohm.
    assert spread.resistor_sigma(device, 1000.0, 100.0) == pytest.approx(math.hypot(2.06, 3.15) / 1100, rel=1e-12)
    assert spread.resistor_sigma(device, 1000.0, 0.0) == pytest.approx(2.06e-3, rel=1e-12)


# ROLES FROM THE NETLISTS
def test_core_roles_find_pairs_folding_devices_and_dacs(core):
    assert sorted(device.name for device in core.pairs["p"]) == [f"XP{side}{index}" for side in "NP" for index in range(1, 5)]
    assert sorted(device.name for device in core.pairs["n"]) == [f"XN{side}{index}" for side in "NP" for index in range(1, 5)]
    sources = {entry.device.name: entry.resistor.name for entry in core.folding if entry.role == "folding source"}
    assert sources == {"XTM": "XRTM", "XTO": "XRTO", "XBM": "XRBM", "XBO": "XRBO"}
    assert sorted((entry.device.name, entry.node) for entry in core.cascodes) == [
        ("XCNM", "FBM"), ("XCNO", "FBO"), ("XCPM", "FTM"), ("XCPO", "FTO")]
    for pair, (tail, fixed, clear, set_) in {"p": ("XDPT", "XDPX", "FBO", "FBM"), "n": ("XDNT", "XDNX", "FTM", "FTO")}.items():
        dac = core.dacs[pair]
        assert [device.name for device in dac.tail] == [tail + "1", tail + "2"]
        assert dac.fixed.name == fixed and len(dac.inputs) == 8
        assert {bit: len(units) for bit, units in dac.units.items()} == {bit: 1 << bit for bit in range(6)}
        assert all(dac.steering[bit] == (clear, set_) for bit in range(6))


def test_network_roles_find_two_groups_of_four_pieces_and_five_series_units(network):
    for side, pin in (("p", "INP"), ("n", "INN")):
        groups, chain = network[side]
        assert [len(group) for group in groups] == [4, 4] and len(chain) == 5
        assert {net for device in groups[0] for net in device.nets[:2]} == {pin, f"TAP50{side.upper()}"}


def test_instance_paths_follow_the_parents(cells):
    paths = spread.instance_paths(cells, "colsa", "xdut")
    assert paths["colsa_core"] == "xdut.xop.xcore" and paths["colsa_network"] == "xdut.xnet"


def core_text():
    return (ROOT / "netlist/colsa_core.sp").read_text()


@pytest.mark.parametrize("old, new", [
    ("XDP3U8 PD3", "* XDP3U8 PD3"),                   # a missing unit
    ("XRTO VDD STO VSS", "XRTO VDD STX VSS"),          # a folding source without its resistor
    ("XCNO GN VCNL FBO", "XCNO GN VCNL FBX"),          # a folding node without its cascode
    ("XPP1 FBO VIP SP", "XPP1 FBO VIN SP"),            # a pair device on the wrong input
    ("XDN0U1 ND0 GDN", "XDN0U1 NDX GDN"),             # a unit whose drain no switch steers
    ("w=288 l=1", "w=2x88 l=1"),                       # a size that is not a number
    (".ends colsa_core", ""),                          # no end
])
def test_a_garbled_core_fails(old, new):
    text = core_text()
    assert old in text
    with pytest.raises(spread.SpreadError):
        spread.core_roles(spread.read_cells([text.replace(old, new, 1)])["colsa_core"])


def test_a_broken_network_chain_fails():
    text = (ROOT / "netlist/colsa_network.sp").read_text().replace("XR2P3 chain_p2 chain_p3", "XR2P3 chain_p2 chain_px")
    with pytest.raises(spread.SpreadError):
        spread.network_roles(spread.read_cells([text])["colsa_network"])


# SPREAD AGAINST THE CIRCUIT
# Offset change of the schematic for a threshold raised by 1 mV (delvto on one device, PMOS with the
# opposite sign) or a resistor body raised by 1 %, codes at 32, read from separate operating points
# at 0.2 V (P pair) and 3.1 V (N pair). Block runs: the trim bench's deck on the schematic with the
# sign-off header of tt, 25 C and 3.3 V, outside the sign-off tool.
SIMULATED = [
    ("XPP1", "vos_p", 1e-3, +0.26772e-3),
    ("XTO", "vos_p", 1e-3, +0.36356e-3),
    ("XRTO", "vos_p", 1e-2, +0.58463e-3),
    ("XBO", "vos_p", 1e-3, -0.32479e-3),
    ("XRBO", "vos_p", 1e-2, -1.09060e-3),
    ("XCNO", "vos_p", 1e-3, -0.03609e-3),
    ("XNP1", "vos_n", 1e-3, -0.26134e-3),
    ("XTO", "vos_n", 1e-3, +0.34965e-3),
    ("XBO", "vos_n", 1e-3, -0.21327e-3),
    ("XRBO", "vos_n", 1e-2, -0.13596e-3),
]


@pytest.mark.parametrize("device, parameter, step, change", SIMULATED)
def test_offset_sensitivity_agrees_with_the_circuit(model_spread, device, parameter, step, change):
    index = model_spread.names.index(device)
    values = model_spread.parameters(only(model_spread, {device: step / model_spread.sigma[index]}))
    assert values[parameter] - model_spread.nominal[parameter] == pytest.approx(change, rel=0.06)


def test_dac_weights_agree_with_the_circuit(model_spread):
    values = model_spread.parameters(numpy.zeros(len(model_spread.names)))
    # Code 33 against 32, code 0 against 32 (bit 5 cleared) and code 63 against 32, in the same
    # block runs.
    assert values["p_w0"] == pytest.approx(0.13646e-3, rel=0.01)
    assert values["p_w5"] == pytest.approx(4.36849e-3, rel=0.01)
    assert sum(values[f"p_w{bit}"] for bit in range(5)) == pytest.approx(4.23218e-3, rel=0.01)
    assert values["n_w0"] == pytest.approx(0.11018e-3, rel=0.01)
    assert values["n_w5"] == pytest.approx(3.52515e-3, rel=0.01)


@pytest.mark.parametrize("device, pair, change", [("XDPT1", "p", -0.0099), ("XDNT1", "n", -0.0090)])
def test_dac_tail_device_scales_all_six_segments(model_spread, device, pair, change):
    # Full-scale span in the same block runs for a threshold 5 mV lower, per mV of threshold raised.
    index = model_spread.names.index(device)
    nominal = model_spread.parameters(numpy.zeros(len(model_spread.names)))
    values = model_spread.parameters(only(model_spread, {device: 1e-3 / model_spread.sigma[index]}))
    ratios = [values[f"{pair}_w{bit}"] / nominal[f"{pair}_w{bit}"] for bit in range(6)]
    assert ratios == pytest.approx([ratios[0]] * 6, rel=1e-12)
    assert ratios[0] - 1 == pytest.approx(change, rel=0.1)
    other = "n" if pair == "p" else "p"
    assert [values[f"{other}_w{bit}"] for bit in range(6)] == [nominal[f"{other}_w{bit}"] for bit in range(6)]


def test_one_dac_unit_moves_only_its_segment_and_the_mid_scale_offset(model_spread):
    nominal = model_spread.parameters(numpy.zeros(len(model_spread.names)))
    values = model_spread.parameters(only(model_spread, {"XDP3U2": 1.0}))
    loss = 18.16 * 8.2e-3 / math.sqrt(60)     # gm/Id of a P-DAC unit at the P trim point times its sigma
    assert values["p_w3"] - nominal["p_w3"] == pytest.approx(-loss * nominal["p_w0"], rel=0.01)
    assert all(values[f"p_w{bit}"] == nominal[f"p_w{bit}"] for bit in (0, 1, 2, 4, 5))
    # Bit 3 is clear at code 32, so the weaker unit pulls less from FBO and the offset falls.
    assert values["vos_p"] - nominal["vos_p"] == pytest.approx(-loss * nominal["p_w0"] / 2, rel=0.01)


def test_network_slope_agrees_with_nodal_analysis(model_spread):
    draws = only(model_spread, {"XR2P3": 2.0, "XR1N2A": -1.0, "XR1P4B": 1.5})
    values = model_spread.parameters(draws)
    deviation = draws * model_spread.sigma
    resistance = {}
    for side, (parallel_draws, parallel, chain_draws, chain) in model_spread.network.items():
        resistance[side] = (numpy.sum(1 / numpy.sum(1 / (parallel * (1 + deviation[parallel_draws])), axis=-1)),
                            numpy.sum(chain * (1 + deviation[chain_draws])))

    def out(inp, inn, ref):
        (r1p, r2p), (r1n, r2n) = resistance["p"], resistance["n"]
        vip = (inp * r2p + ref * r1p) / (r1p + r2p)
        return vip + (vip - inn) * r2n / r1n

    slope = (out(2.0, 2.0, 1.65) - out(1.0, 1.0, 1.65)) / 1.0
    gain = out(1.0005, 0.9995, 1.65) - out(1.0, 1.0, 1.65)
    assert values["gain"] == pytest.approx(gain / 1e-3, rel=1e-9)
    assert values["cm_slope"] == pytest.approx(slope / values["gain"], rel=1e-6)
    assert values["cm_slope"] != 0


# SAMPLER
def test_top_sources_are_drawn_once_and_referred_through_each_pair(model_spread):
    # XTO and XTM carry about 14.4 uA in both regions, so one draw moves both offsets the same
    # way, each over its own pair's gm (184.54 uS for P, 191.28 uS for N). The circuit gave
    # 0.36356 mV and 0.34965 mV for XTO (ratio 0.962).
    for name in ("XTO", "XTM", "XRTO", "XRTM"):
        values = model_spread.parameters(only(model_spread, {name: 1.0}))
        shift_p = values["vos_p"] - model_spread.nominal["vos_p"]
        shift_n = values["vos_n"] - model_spread.nominal["vos_n"]
        assert abs(shift_p) > 1e-5
        assert shift_n / shift_p == pytest.approx(0.962, abs=0.03)


def test_draw_uses_one_vector_of_the_generator(model_spread):
    count = len(model_spread.names)
    expected = model_spread.parameters(numpy.random.default_rng(11).standard_normal(count))
    assert model_spread.draw(numpy.random.default_rng(11)) == expected
    assert model_spread.draw(numpy.random.default_rng(12)) != expected


def test_draws_of_the_wrong_length_fail(model_spread):
    with pytest.raises(spread.SpreadError):
        model_spread.parameters(numpy.zeros(len(model_spread.names) - 1))
    with pytest.raises(spread.SpreadError):
        model_spread.parameters(numpy.full(len(model_spread.names), numpy.nan))


def test_sigmas_of_the_pairs_at_tt(model_spread):
    sigmas = model_spread.sigmas()
    # Four devices a side of 12 mV um over sqrt(288 um2), each at a quarter of the side's gm,
    # then 21/20 to the pins.
    assert sigmas["vos_p"][2]["pair"] == pytest.approx(21 / 20 * 0.25 * 12e-3 / math.sqrt(288) * math.sqrt(8), rel=0.01)
    assert sigmas["vos_p"][1] == pytest.approx(0.620e-3, rel=0.01)
    assert sigmas["vos_n"][1] == pytest.approx(0.427e-3, rel=0.01)


# OPERATING POINT RECORD
def test_a_missing_or_garbled_operating_point_fails(tmp_path, core, network):
    with pytest.raises(spread.SpreadError):
        spread_point.load(tmp_path / "nothing.json")
    text = (CASES / "point_tt.json").read_text()
    (tmp_path / "garbled.json").write_text(text.replace('"centre"', '"center"'))
    with pytest.raises(spread.SpreadError):
        spread_point.load(tmp_path / "garbled.json")
    point = spread_point.load(CASES / "point_tt.json")
    del point.mos["n"]["XTO"]
    with pytest.raises(spread.SpreadError):
        spread.compute(core, network, point)


def test_logistic_fit_recovers_a_known_handover():
    shares = {volts: 1 / (1 + math.exp(-(volts - 1.3) / 0.05)) for volts in numpy.arange(1.0, 1.6, 0.02)}
    centre, width, error = spread_point.fit_logistic(shares)
    assert (centre, width) == pytest.approx((1.3, 0.05), rel=1e-6)
    assert error < 1e-9
    with pytest.raises(measure.MeasurementError):
        spread_point.fit_logistic({1.0: 0.01, 1.2: 0.5, 1.4: 0.99})
    with pytest.raises(spread.SpreadError):
        spread_point.fit_logistic({1.0: 0.1, 1.1: 0.4, 1.2: 0.3, 1.3: 0.7, 1.4: 0.9})


def test_header_mismatch_is_switched_off(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.option seed=3\n")
    assert ".param MC_MM_SWITCH=0" in spread_point.nominal_header(header, tmp_path).read_text()
    header.write_text("* tt\n.option seed=3\n")
    with pytest.raises(spread.SpreadError):
        spread_point.nominal_header(header, tmp_path)


# JUDGEMENT
@pytest.mark.parametrize("offsets", [[0.1e-3, -0.6e-3, 0.2e-3], [-0.6e-3, 0.1e-3, 0.2e-3], [0.2e-3, 0.1e-3, 0.6e-3]])
def test_a_sample_fails_on_its_worst_point_in_any_order(offsets):
    passed, worst = trim_yield.judge(True, offsets, 0.5e-3)
    assert not passed
    assert worst == pytest.approx(0.6e-3)


def test_a_sample_passes_within_the_limit_and_at_it():
    assert trim_yield.judge(True, [0.1e-3, -0.4e-3], 0.5e-3) == (True, pytest.approx(0.4e-3))
    assert trim_yield.judge(True, [-0.5e-3], 0.5e-3)[0]


def test_a_sample_that_did_not_converge_fails_however_small():
    assert trim_yield.judge(False, [0.01e-3], 0.5e-3)[0] is False


@pytest.mark.parametrize("converged, offsets, limit", [
    (True, [], 0.5e-3), (True, [0.1e-3, numpy.nan], 0.5e-3), (None, [0.1e-3], 0.5e-3),
    (True, [0.1e-3], -0.5e-3), (True, [0.1e-3], "0.5")])
def test_a_garbled_judgement_fails(converged, offsets, limit):
    with pytest.raises(measure.MeasurementError):
        trim_yield.judge(converged, offsets, limit)


def test_limit_is_the_specification_row():
    assert trim_yield.offset_limit() == pytest.approx(0.5e-3)


def test_a_limits_file_without_the_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "gain_error"\nfigure = "gain.error_pct"\nmax = 1.0\nunit = "%"\n')
    with pytest.raises(trim_yield.YieldError):
        trim_yield.offset_limit(path)


def test_a_missing_compiled_model_fails(tmp_path):
    config = tmp_path / "colsa.toml"
    config.write_text('[spice]\nosdi = ["build/nothing.osdi"]\n')
    with pytest.raises(SimulationError):
        model.osdi_path(config)


# CONFIDENCE INTERVAL
@pytest.mark.parametrize("successes, trials, low, high", [
    (5, 10, 0.187086, 0.812914),
    (10, 10, 0.025 ** (1 / 10), 1.0),
    (0, 10, 0.0, 1 - 0.025 ** (1 / 10)),
    (500, 500, 0.025 ** (1 / 500), 1.0),
])
def test_clopper_pearson_known_intervals(successes, trials, low, high):
    assert trim_yield.clopper_pearson(successes, trials) == pytest.approx((low, high), abs=2e-6)


def test_clopper_pearson_is_wider_than_the_gap_between_nearby_yields():
    # 495 of 500 (99 %) cannot exclude 98.5 % or 99.5 %.
    low, high = trim_yield.clopper_pearson(495, 500)
    assert low < 0.985 and high > 0.995


@pytest.mark.parametrize("successes, trials", [(6, 5), (-1, 5), (3, 0), (2.5, 5), (True, 5)])
def test_clopper_pearson_refuses_a_garbled_count(successes, trials):
    with pytest.raises(trim_yield.YieldError):
        trim_yield.clopper_pearson(successes, trials)


# MODEL ON ITS TESTER
class FakeSession:
    """Takes commands and answers reads, with one model parameter held wrongly."""

    def __init__(self, vectors=None, wrong=None):
        self.vectors, self.wrong, self.commands, self.values = vectors or {}, wrong, [], {}

    def load(self, deck):
        self.deck = deck

    def command(self, text):
        self.commands.append(text)
        if text.startswith("altermod"):
            name, _, value = text.split()[2].partition("=")
            self.values[name] = float(value) * (2 if name == self.wrong else 1)
        elif text.startswith("let model_read"):
            self.read = text.split("[")[1].rstrip("]")

    def value(self, name):
        return self.values[self.read]

    def vector(self, name):
        if name not in self.vectors:
            raise SimulationError(f"ngspice has no real vector {name}")
        return numpy.asarray(self.vectors[name])


def test_every_parameter_is_set_by_its_own_command_and_read_back():
    session = FakeSession()
    macro = trim_yield.ModelMacro(session, {"gain": 20.0})
    macro.set_parameters({"vos_p": 1e-4, "p_w0": 1.1e-4})
    assert [text for text in session.commands if text.startswith("altermod")] == [
        "altermod colsa_model vos_p=0.0001", "altermod colsa_model p_w0=0.00011"]
    with pytest.raises(SimulationError):
        trim_yield.ModelMacro(FakeSession(wrong="p_w0"), {}).set_parameters({"vos_p": 1e-4, "p_w0": 1.1e-4})


def test_a_sweep_that_misses_a_point_fails():
    grid = numpy.round(numpy.arange(331) * 0.01, 9)
    short = FakeSession({"v(cm)": grid[:-1], "v(out)": numpy.full(330, 1.65), "v(ref)": numpy.full(330, 1.65)})
    with pytest.raises(measure.MeasurementError):
        trim_yield.ModelMacro(short, {}).sweep()
    full = FakeSession({"v(cm)": grid, "v(out)": numpy.full(331, 1.651), "v(ref)": numpy.full(331, 1.65)})
    common_mode, offset = trim_yield.ModelMacro(full, {}).sweep()
    assert common_mode[-1] == pytest.approx(3.3) and offset == pytest.approx(numpy.full(331, 0.05e-3))


def test_the_model_trims_a_known_sample(model_session):
    nominal = {"gain": 20.0, "ho_centre": 1.335, "ho_width": 0.05, "vos_p": 0.0, "vos_n": 0.0}
    macro = trim_yield.ModelMacro(model_session, nominal)
    parameters = {"vos_p": 1.0e-3, "vos_n": -0.5e-3}
    parameters.update({f"{pair}_w{bit}": lsb * (1 << bit) for pair, lsb in (("p", 0.13e-3), ("n", 0.11e-3)) for bit in range(6)})
    outcome = trim_yield.trim_sample(macro, 0, parameters, 0.5e-3)
    # 1.0 mV is 7.7 steps of 0.13 mV and -0.5 mV is -4.5 steps of 0.11 mV.
    assert (outcome.tp, outcome.tn) == (40, 27)
    assert outcome.converged and outcome.passed
    assert outcome.worst == pytest.approx(max(abs(1.0e-3 - 8 * 0.13e-3), abs(-0.5e-3 + 5 * 0.11e-3)), abs=1e-6)
