from pathlib import Path

import pytest

from catcal import centroid

CASES = Path(__file__).resolve().parent / "cases"


def run(*names):
    return centroid.main([str(CASES / name) for name in names])


def test_abba_passes(capsys):
    assert run("centroid_abba.tcl") == 0
    out = capsys.readouterr().out
    assert "centroid_abba.pair: A and B centroids 0.000 pitch apart" in out
    assert "centroid_failures = 0" in out


def test_aabb_fails_by_two_pitches(capsys):
    assert run("centroid_aabb.tcl") == 1
    out = capsys.readouterr().out
    assert "A and B centroids 2.000 pitch apart (at most 0.1) FAIL" in out
    assert "centroid_failures = 1" in out


def test_one_bad_script_of_two_fails():
    assert run("centroid_abba.tcl", "centroid_aabb.tcl") == 1
    assert run("centroid_aabb.tcl", "centroid_abba.tcl") == 1


@pytest.mark.parametrize("name", ["centroid_garbled.tcl", "centroid_ragged.tcl", "no_such_script.tcl"])
def test_unreadable_placement_fails(name, capsys):
    assert run(name) == 2
    assert "centroid:" in capsys.readouterr().err


def test_placement_without_rule_fails(tmp_path, capsys):
    script = tmp_path / "norule.tcl"
    script.write_text("set placement(pair) {\n    {A B B A}\n}\n")
    assert centroid.main([str(script)]) == 2
    assert "pair" in capsys.readouterr().err


def test_unknown_rule_fails(tmp_path):
    script = tmp_path / "rule.tcl"
    script.write_text("set placement(pair) {\n    {A B B A}\n}\nset centroid(pair) nearby\n")
    assert centroid.main([str(script)]) == 2


def test_units_centred_pass(capsys):
    assert run("centroid_units.tcl") == 0
    out = capsys.readouterr().out
    assert "units: 0 centroid 0.500 pitch off centre" in out
    assert "units: 3 centroid 0.000 pitch off centre" in out


def test_unit_one_slot_off_fails(capsys):
    assert run("centroid_units_shifted.tcl") == 1
    out = capsys.readouterr().out
    assert "units: 0 centroid 1.500 pitch off centre (at most 0.5) FAIL" in out
    assert "units: 3 centroid 0.125 pitch off centre (at most 0.5) ok" in out


@pytest.mark.parametrize("row", [["C", "A", "B", "B", "A"], ["A", "B", "B", "A", "C"]])
def test_common_takes_the_worst_pair_in_either_order(row):
    lines, failures = centroid.judge("trio", [row], "common")
    assert failures == 1
    assert "2.500 pitch apart" in lines[0]


def test_centroid_axes_are_kept_apart():
    found, centre = centroid.centroids([["A", "D", "D"], ["D", "D", "B"]])
    assert found == {"A": (0.0, 0.0), "B": (2.0, 1.0)}
    assert centre == (1.0, 0.5)
    assert centroid.distance(found["A"], found["B"]) == 2.0
    assert centroid.distance(found["B"], found["A"]) == 2.0


def test_rule_none_judges_nothing():
    lines, failures = centroid.judge("tail", [["T", "T", "D"]], "none")
    assert failures == 0
    assert lines == ["tail: T placed without a matching rule"]
