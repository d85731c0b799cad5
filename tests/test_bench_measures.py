import math
import os
from pathlib import Path

import numpy
import pytest

from colsa.ngspice import Session, SimulationError

BENCH = Path(__file__).resolve().parents[1] / "bench"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def run(deck):
    session = Session()
    session.load(deck)
    return session


# SHARE SEARCH

def share_cm(ppair, target, law, analysis="dc"):
    sweep = {"dc": "dc vcm 0 3.3 5m", "tran": "tran 1u 1.1m"}[analysis]
    session = run(f"""* share search
Vcm cm 0 DC 0 PWL(0 0 1m 3.3)
Bh 0 x I={{{law}}}
Vhandover x 0 0
.control
{sweep}
let handover = i(vhandover)
let commonmode = v(cm)
set share_analysis = {analysis}
let ppair = {ppair}
let target = {target}
.include {BENCH / "share.inc"}
.endc""")
    return session.value("share_cm"), "\n".join(session.output)


QUADRATIC = "16u*(v(cm)/3.3)^2"
LOGISTIC = "16u/(1 + exp(-(v(cm) - 1.65)/0.05))"


def test_share_of_each_pair_on_a_quadratic_handover():
    assert share_cm(0, 0.3, QUADRATIC)[0] == pytest.approx(3.3 * math.sqrt(0.3), abs=2e-3)
    assert share_cm(1, 0.3, QUADRATIC)[0] == pytest.approx(3.3 * math.sqrt(0.7), abs=2e-3)
    assert share_cm(0, 0.6, QUADRATIC)[0] == pytest.approx(3.3 * math.sqrt(0.6), abs=2e-3)


def test_small_shares_on_an_exponential_handover():
    assert share_cm(0, 0.002, LOGISTIC)[0] == pytest.approx(1.65 + 0.05 * math.log(0.002 / 0.998), abs=5e-4)
    assert share_cm(1, 0.02, LOGISTIC)[0] == pytest.approx(1.65 + 0.05 * math.log(0.98 / 0.02), abs=5e-4)
    assert share_cm(1, 0.04, LOGISTIC)[0] == pytest.approx(1.65 + 0.05 * math.log(0.96 / 0.04), abs=5e-4)


def test_share_from_a_transient_ramp():
    assert share_cm(1, 0.3, QUADRATIC, "tran")[0] == pytest.approx(3.3 * math.sqrt(0.7), abs=2e-3)


@pytest.mark.parametrize("ppair, target, law", [(1, -0.03, QUADRATIC), (0, 1.2, QUADRATIC), (1, 0.3, "16u"), (0, 0.3, "0")])
def test_share_out_of_reach_gives_no_common_mode(ppair, target, law):
    found, said = share_cm(ppair, target, law)
    assert found == -1
    assert "No " in said


def test_share_without_handover_current_fails():
    with pytest.raises(SimulationError, match="handover"):
        run(f"""* no handover vector
Vcm cm 0 0
R1 cm 0 1k
.control
dc vcm 0 3.3 5m
unlet handover
let commonmode = v(cm)
set share_analysis = dc
let ppair = 1
let target = 0.3
.include {BENCH / "share.inc"}
.endc""")


# LATE PEAK-TO-PEAK

def late_swing(first, second, window="0.4m", nets="a b"):
    session = run(f"""* late swing
.subckt nets amp=10m
Va a 0 SIN(1 {{amp}} 10k)
Vb b 0 EXP(0 1 0 1e-4 1 1)
Ra a 0 1k
Rb b 0 1k
.ends
xone nets amp={first}
xtwo nets amp={second}
.control
tran 1u 1m
set cycle_cases = ( xone xtwo )
set cycle_nets = ( {nets} )
let window = {window}
.include {BENCH / "cycle.inc"}
.endc""")
    return session.value("late_pp_mv"), session.value("cycle_mv"), "\n".join(session.output)


def test_late_swing_of_a_cycle_in_either_order():
    # Four periods of 10 kHz in the last 0.4 ms, each rising and falling by twice the amplitude.
    for first, second in (("10m", "30m"), ("30m", "10m")):
        swing, reversal, _ = late_swing(first, second)
        assert swing == pytest.approx(60, rel=2e-3)
        assert reversal == pytest.approx(4 * 60, rel=1e-2)


def test_late_swing_of_a_settling_net():
    # A rise of 1 V with a time constant of 0.1 ms moves by e^-6 - e^-10 of it in the last 0.4 ms,
    # all of it upward.
    swing, reversal, said = late_swing("0", "0", nets="b")
    assert swing == pytest.approx(1e3 * (math.exp(-6) - math.exp(-10)), rel=2e-2)
    assert abs(reversal) < 1e-3
    assert "in xtwo" in said


def test_late_swing_window_longer_than_the_run():
    swing, reversal, said = late_swing("10m", "30m", window="1.5m")
    assert swing == reversal == -1
    assert "shorter than the window" in said


def test_late_swing_of_a_missing_net_fails():
    with pytest.raises(SimulationError, match="nowhere"):
        late_swing("10m", "30m", nets="a nowhere")


# PHASE MARGIN

def margin(gain, first_hz, second_hz):
    session = run(f"""* two-pole loop
v1 a 0 dc 0 ac 1
r1 a 0 1k
.control
ac dec 20 1 100meg
let s = j(frequency)
let z11 = 1 + 0*s
let z22 = 1 + 0*s
let z21 = 1 + 0*s
let z12 = -{gain}/((1 + s/{first_hz})*(1 + s/{second_hz}))
.include {BENCH / "margin.inc"}
.endc""")
    return session.value("margin_deg"), "\n".join(session.output)


def two_pole_margin(gain, first_hz, second_hz):
    frequency = numpy.logspace(0, 8, 400001)
    loop = gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    crossing = numpy.argmax(numpy.abs(loop) < 1)
    return 180 + math.degrees(numpy.angle(loop[crossing]))


@pytest.mark.parametrize("second_hz", [1e5, 2e4])
def test_margin_of_a_two_pole_loop(second_hz):
    assert margin(1000, 10, second_hz)[0] == pytest.approx(two_pole_margin(1000, 10, second_hz), abs=0.3)


def test_margin_of_a_loop_with_the_wrong_sign():
    assert margin(-1000, 10, 1e5)[0] == -180


def test_margin_of_a_loop_without_crossover():
    found, said = margin(0.5, 10, 1e5)
    assert found == -180
    assert "No crossover" in said


# DAC SPAN IN THE OTHER PAIR'S REGION

def leak(n_far, p_far):
    session = run(f"""* spans
r1 a 0 1k
.control
let n_span_trim_mv = 4
let p_span_trim_mv = -5
let n_span_fartrim_mv = {n_far[0]}
let n_span_farrail_mv = {n_far[1]}
let p_span_fartrim_mv = {p_far[0]}
let p_span_farrail_mv = {p_far[1]}
.include {BENCH / "leak.inc"}
.endc""")
    return [session.value(name) for name in ("n_leak_pct", "p_leak_pct", "leak_pct")]


def test_leak_is_the_larger_far_span_in_either_order():
    assert leak((0.02, -0.04), (0.1, 0.05)) == pytest.approx([1.0, 2.0, 2.0])
    assert leak((-0.04, 0.02), (0.05, -0.1)) == pytest.approx([1.0, 2.0, 2.0])
    assert leak((0.2, 0.01), (0.05, 0.01)) == pytest.approx([5.0, 1.0, 5.0])


def test_leak_without_a_span_fails():
    # The simulator keeps the constant plot from one deck to the next, so the far spans of the
    # tests above are taken out first.
    with pytest.raises(SimulationError, match="n_span_fartrim_mv"):
        run(f"""* spans
r1 a 0 1k
.control
unlet n_span_fartrim_mv n_span_farrail_mv p_span_fartrim_mv p_span_farrail_mv
let n_span_trim_mv = 4
let p_span_trim_mv = -5
.include {BENCH / "leak.inc"}
.endc""")


# REPLICAS

@pytest.fixture(scope="module")
def replicas():
    session = run(f"""* replicas on their own devices
.lib "{KIT}" tt
.include {BENCH / "replica.sp"}
Iin 0 nti 1u
XD1 nti nti 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XD2 nti nti 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XD3 nti nti 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XD4 nti nti 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
XD5 nti nti 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=13 l=2 ad=3.77 as=3.77 pd=26.58 ps=26.58
Xhandover nti handover_meter
Vdd vdd 0 3.3
Vgdp gdp 0 0.8
Vfbo fbo 0 0.5
Vprobe fbo punit 0
XP punit gdp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xpunit gdp fbo punit_meter
Vgdn gdn 0 2.3
Vfto fto 0 2.6
Vnprobe nunit fto 0
XN nunit gdn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnunit gdn fto vdd nunit_meter""")
    return session


@pytest.mark.parametrize("current", [0.05e-6, 2e-6, 16e-6])
def test_handover_meter_reads_the_current_of_the_five_units(replicas, current):
    replicas.command(f"alter iin dc={current}")
    replicas.command("op")
    assert replicas.value("i(v.xhandover.vsense)") == pytest.approx(current, rel=1e-3)


@pytest.mark.parametrize("source, gate, probe, meter", [
    ("vgdp", 0.3, "vprobe", "xpunit"), ("vgdp", 0.8, "vprobe", "xpunit"), ("vgdp", 1.2, "vprobe", "xpunit"),
    ("vgdn", 3.2, "vnprobe", "xnunit"), ("vgdn", 2.5, "vnprobe", "xnunit"), ("vgdn", 2.0, "vnprobe", "xnunit"),
])
def test_unit_meter_reads_a_dac_unit(replicas, source, gate, probe, meter):
    replicas.command(f"alter {source} dc={gate}")
    replicas.command("op")
    unit = replicas.value(f"i({probe})")
    assert unit > 0
    assert replicas.value(f"i(v.{meter}.vsense)") == pytest.approx(unit, rel=1e-6)


# SETTLING AFTER A COMMON-MODE STEP

def edge(rise, fall, tau="1u"):
    return (f"1.65 + (time > 2u)*(time < 42u)*{rise}*exp(-(time - 2u)/{tau})"
            f" - (time > 42u)*{fall}*exp(-(time - 42u)/{tau})")


def settle(gain, outputs, missing=""):
    sources = "\n".join(f"B{case} out{case} 0 V={{{law}}}\nR{case} out{case} 0 1k" for case, law in outputs.items())
    session = run(f"""* settling
{sources}
.control
tran 10n 82u 0 20n
let gain = {gain}
set settle_cases = ( {" ".join(outputs)} {missing} )
.include {BENCH / "settle.inc"}
.endc""")
    return session.value("settle_mv")


@pytest.mark.parametrize("gain", [20, 50])
def test_settling_is_referred_to_the_input_at_the_gain(gain):
    # 3 us after each edge an exponential with a time constant of 1 us is e^-3 of its step.
    found = settle(gain, {"mid": edge("40m", "10m"), "pfull": edge("20m", "10m"), "nfull": edge("5m", "30m")})
    assert found == pytest.approx(1e3 * 40e-3 * math.exp(-3) / gain, rel=1e-2)


def test_settling_takes_the_worst_edge_in_either_order():
    first = settle(20, {"mid": edge("10m", "10m"), "pfull": edge("5m", "60m")})
    second = settle(20, {"mid": edge("5m", "60m"), "pfull": edge("10m", "10m")})
    assert first == second == pytest.approx(1e3 * 60e-3 * math.exp(-3) / 20, rel=1e-2)


def test_settling_fails_where_a_plateau_still_moves():
    with pytest.raises(SimulationError, match="not settled"):
        settle(20, {"mid": edge("40m", "40m", tau="10u")})


def test_settling_fails_at_another_gain():
    with pytest.raises(SimulationError, match="g50"):
        settle(35, {"mid": edge("40m", "10m")})


def test_settling_of_a_missing_output_fails():
    with pytest.raises(SimulationError, match="outpfull"):
        settle(20, {"mid": edge("40m", "10m")}, missing="pfull")
