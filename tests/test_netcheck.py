import pathlib

from colsa import netcheck

CASES = pathlib.Path(__file__).parent / "cases" / "netcheck"


def test_a_clean_cell_has_no_problem():
    assert netcheck.problems(CASES / "good_cell.sp") == []


def test_each_broken_rule_is_reported():
    found = "\n".join(netcheck.problems(CASES / "bad_cell.sp"))
    assert "XM1: m or mult" in found
    assert "XM1: a MOS without ad" in found
    assert "sky130_fd_pr__nfet_01v8 is neither" in found
    assert "E1: an ideal element" in found
    assert "not exactly bad_cell" in found


def test_the_project_netlists_keep_the_rules():
    root = pathlib.Path(__file__).parent.parent / "netlist"
    assert [problem for path in sorted(root.glob("colsa*.sp")) for problem in netcheck.problems(path)] == []
