import numpy
import pytest

from colsa import measure, trim
from colsa.ngspice import Session, SimulationError

DIVIDER = """* divider
v1 a 0 1.0
r1 a b 1k
r2 b 0 3k"""


@pytest.fixture(scope="module")
def session():
    session = Session()
    session.load(DIVIDER)
    return session


def test_operating_point_of_a_known_divider(session):
    session.command("alter v1 dc=2.0")
    session.command("op")
    assert session.value("v(b)") == pytest.approx(1.5, rel=1e-9)


def test_sweep_gives_every_point(session):
    session.command("dc v1 0 1 0.25")
    assert session.vector("v(b)") == pytest.approx([0, 0.1875, 0.375, 0.5625, 0.75])


def test_missing_vector_fails(session):
    session.command("op")
    with pytest.raises(SimulationError):
        session.vector("v(nowhere)")


def test_unknown_command_fails(session):
    with pytest.raises(SimulationError):
        session.command("alter vnothing dc=1")


class CannedSession:
    """Answers the tester's commands with fixed vectors, as ngspice would after a sweep or op."""

    def __init__(self, vectors):
        self.vectors, self.commands = vectors, []

    def load(self, deck):
        self.deck = deck

    def command(self, text):
        self.commands.append(text)

    def vector(self, name):
        if name not in self.vectors:
            raise SimulationError(f"ngspice has no real vector {name}")
        return numpy.asarray(self.vectors[name])

    def value(self, name):
        return float(self.vector(name)[0])


def test_tester_reads_offset_at_a_point():
    macro = trim.Macro("header", "netlist", CannedSession({"v(out)": [1.65 + 20 * 0.4e-3], "v(ref)": [1.65]}))
    assert macro.offset_at(0.2) == pytest.approx(0.4e-3)
    assert "alter vcm dc=0.2" in macro.session.commands


def test_tester_sets_code_bits_at_the_supply():
    macro = trim.Macro("header", "netlist", CannedSession({}))
    macro.set_codes(37, 5)
    assert "alter vtp5 dc=3.3" in macro.session.commands[-12:]
    assert "alter vtp0 dc=3.3" in macro.session.commands[-12:]
    assert "alter vtp1 dc=0" in macro.session.commands[-12:]
    assert "alter vtn2 dc=3.3" in macro.session.commands[-12:]
    assert "alter vtn5 dc=0" in macro.session.commands[-12:]


class PointSession(CannedSession):
    """Gives V(OUT) as a function of the common mode last set with alter."""

    def __init__(self, out_of_common_mode):
        super().__init__({})
        self.out_of_common_mode, self.common_mode = out_of_common_mode, 0.0

    def command(self, text):
        super().command(text)
        if text.startswith("alter vcm dc="):
            self.common_mode = float(text.split("=")[1])

    def value(self, name):
        return {"v(out)": self.out_of_common_mode(self.common_mode), "v(ref)": 1.65}[name]


def test_sweep_visits_every_point_from_rail_to_rail():
    macro = trim.Macro("header", "netlist", PointSession(lambda volts: 1.65 + 20 * 1e-4 * volts))
    common_mode, offset = macro.sweep()
    assert common_mode == pytest.approx(trim.sweep_levels(3.3, trim.TRIM_TEMP), abs=1e-12)
    assert common_mode[0] == 0.0 and common_mode[-1] == pytest.approx(3.3)
    assert offset == pytest.approx(1e-4 * common_mode)


def test_sweep_refuses_a_garbled_point():
    macro = trim.Macro("header", "netlist", PointSession(lambda volts: float("nan") if volts == 1.0 else 1.65))
    with pytest.raises(measure.MeasurementError):
        macro.sweep()


def test_code_outside_range_is_refused():
    with pytest.raises(ValueError):
        trim.Macro("header", "netlist", CannedSession({})).set_codes(64, 32)


def test_an_operating_point_that_no_method_finds_fails(session):
    # Two sources hold one node at different voltages, so the matrix is singular.
    session.load("* conflict\nv1 a 0 1.0\nv2 a 0 2.0\nr1 a 0 1k")
    try:
        with pytest.raises(SimulationError):
            session.command("op")
    finally:
        session.load(DIVIDER)
