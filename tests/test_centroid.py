from pathlib import Path

import pytest

from catcal import centroid

CASES = Path(__file__).resolve().parent / "cases"

# slot pitch of the written extractions, in Magic's units
PITCH_X = 320
PITCH_Y = 1280


def device(x, y, gate, drain, source, model="sky130_fd_pr__nfet_01v8"):
    return (f'device msubckt {model} {x} {y} {x + 1} {y + 1} l=100 w=2000 "vss" "{gate}" 200 0 '
            f'"{drain}" 2000 116000,4116 "{source}" 2000 116000,4116')


def extraction(groups, stacked=False, offset=0):
    """Lines of a flat extraction with one device (or a series stack of two) in every slot.

    groups: name -> (rows, terminals); each group is drawn below the one before.
    """
    lines = ["tech sky130A", "scale 1000 1 0.5"]
    nets = set()
    top = 0
    for rows, terminals in groups.values():
        for row_index, row in enumerate(rows):
            for column, symbol in enumerate(row):
                gate, drain, source = terminals[symbol]
                x, y = offset + column * PITCH_X, top - row_index * PITCH_Y
                nets.update((gate, drain, source))
                if stacked:
                    middle = f"a_{x}_{y}#"
                    lines.append(device(x, y + 100, gate, drain, middle))
                    lines.append(device(x, y - 100, gate, middle, source))
                else:
                    lines.append(device(x, y, gate, drain, source))
        top -= (len(rows) + 2) * PITCH_Y
    lines[2:2] = [f'node "{net}" 0 0 0 0 m3' for net in sorted(nets)]
    return "\n".join(lines) + "\n"


def write(tmp_path, groups, name="cell.ext", **options):
    path = tmp_path / name
    path.write_text(extraction(groups, **options))
    return path


def drawn_as_placed(script, tmp_path, **options):
    """An extraction drawn exactly as the script's own placement data says."""
    groups = centroid.read_script(CASES / script)
    return write(tmp_path, {name: (rows, terminals) for name, (rows, _, terminals) in groups.items()},
                 name=f"{Path(script).stem}.ext", **options)


def run(tmp_path, *names, **options):
    arguments = [str(CASES / name) for name in names]
    for name in names:
        arguments += ["--ext", str(drawn_as_placed(name, tmp_path, **options))]
    return centroid.main(arguments)


PAIR = {"A": ("inn", "tl", "tail"), "B": ("inp", "tr", "tail"), "D": ("vss", "vss", "vss")}


def test_abba_passes(tmp_path, capsys):
    assert run(tmp_path, "centroid_abba.tcl") == 0
    out = capsys.readouterr().out
    assert "centroid_abba.pair: A and B centroids 0.000 pitch apart" in out
    assert "centroid_abba.mirror: P and Q centroids 0.000 pitch apart" in out
    assert "centroid_failures = 0" in out


def test_aabb_fails_by_two_pitches(tmp_path, capsys):
    assert run(tmp_path, "centroid_aabb.tcl") == 1
    out = capsys.readouterr().out
    assert "A and B centroids 2.000 pitch apart (at most 0.1) FAIL" in out
    assert "centroid_failures = 1" in out


def test_one_bad_script_of_two_fails(tmp_path):
    assert run(tmp_path, "centroid_abba.tcl", "centroid_aabb.tcl") == 1
    assert run(tmp_path, "centroid_aabb.tcl", "centroid_abba.tcl") == 1


def test_drawn_cell_judged_over_the_placement_data(tmp_path, capsys):
    # the script says ABBA, the drawing has AABB
    script = tmp_path / "abba.tcl"
    script.write_text("set placement(pair) {\n    {D A B B A D}\n}\nset centroid(pair) common\n"
                      "set terminals(pair) {A {inn tl tail} B {inp tr tail} D {vss vss vss}}\n")
    ext = write(tmp_path, {"pair": ([["D", "A", "A", "B", "B", "D"]], PAIR)})
    assert centroid.main([str(script), "--ext", str(ext)]) == 1
    assert "pair: A and B centroids 2.000 pitch apart (at most 0.1) FAIL" in capsys.readouterr().out


def test_position_read_from_the_device_not_the_slot(tmp_path, capsys):
    # one B unit of an ABBA row drawn a pitch too far right, onto the dummy's column
    text = extraction({"pair": ([["D", "A", "B", "B", "A", "D"]], PAIR)})
    text = text.replace(device(2 * PITCH_X, 0, "inp", "tr", "tail"), device(5 * PITCH_X, 0, "inp", "tr", "tail"))
    script = CASES / "centroid_aabb.tcl"
    ext = tmp_path / "moved.ext"
    ext.write_text(text)
    assert centroid.main([str(script), "--ext", str(ext)]) == 1
    assert "A and B centroids 1.500 pitch apart" in capsys.readouterr().out


def test_device_missing_from_the_drawing_fails(tmp_path, capsys):
    text = extraction({"pair": ([["D", "A", "A", "B", "B", "D"]], PAIR)})
    text = text.replace(device(PITCH_X, 0, "inn", "tl", "tail") + "\n", "")
    ext = tmp_path / "short.ext"
    ext.write_text(text)
    assert centroid.main([str(CASES / "centroid_aabb.tcl"), "--ext", str(ext)]) == 1
    assert "pair: A drawn 1 times, placed 2 times FAIL" in capsys.readouterr().out


def test_unlabelled_net_fails(tmp_path, capsys):
    ext = drawn_as_placed("centroid_abba.tcl", tmp_path)
    ext.write_text(ext.read_text().replace('"nd"', '"a_100_200#"'))
    assert centroid.main([str(CASES / "centroid_abba.tcl"), "--ext", str(ext)]) == 2
    assert "nd of terminals(mirror) not labelled" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "",
    "tech sky130A\n",
    'device msubckt sky130_fd_pr__nfet_01v8 10 x 11 1 l=100 w=2000 "vss" "inn" 200 0 "tl" 2000 0 "tail" 2000 0\n',
    'device msubckt sky130_fd_pr__nfet_01v8 10 0 11 1 l=100 w=2000 "vss" "inn" 200 0 "tl" 2000 0\n',
    'use cc_ota_unit x0 0 0\n',
])
def test_garbled_extraction_fails(tmp_path, text, capsys):
    ext = tmp_path / "garbled.ext"
    ext.write_text(text)
    assert centroid.main([str(CASES / "centroid_abba.tcl"), "--ext", str(ext)]) == 2
    assert "centroid:" in capsys.readouterr().err


def test_missing_extraction_fails(tmp_path):
    assert centroid.main([str(CASES / "centroid_abba.tcl"), "--ext", str(tmp_path / "absent.ext")]) == 2


def test_missing_drawn_cell_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert centroid.main([str(CASES / "centroid_abba.tcl")]) == 2
    assert "no drawn cell" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["centroid_garbled.tcl", "centroid_ragged.tcl", "no_such_script.tcl"])
def test_unreadable_placement_fails(tmp_path, name, capsys):
    ext = write(tmp_path, {"pair": ([["D", "A", "B", "B", "A", "D"]], PAIR)})
    assert centroid.main([str(CASES / name), "--ext", str(ext)]) == 2
    assert "centroid:" in capsys.readouterr().err


@pytest.mark.parametrize("text, word", [
    ("set placement(pair) {\n    {A B B A}\n}\nset terminals(pair) {A {a b c} B {d e f}}\n", "pair"),
    ("set placement(pair) {\n    {A B B A}\n}\nset centroid(pair) nearby\nset terminals(pair) {A {a b c} B {d e f}}\n",
     "nearby"),
    ("set placement(pair) {\n    {A B B A}\n}\nset centroid(pair) common\n", "terminals(pair)"),
    ("set placement(pair) {\n    {A B B A}\n}\nset centroid(pair) common\nset terminals(pair) {A {a b c}}\n", "B"),
    ("set placement(pair) {\n    {A B B A}\n}\nset centroid(pair) common\nset terminals(pair) {A {a b c} B {a c b}}\n",
     "same nets"),
    ("set placement(pair) {\n    {A B B A}\n}\nset centroid(pair) common\nset terminals(pair) {A {a b} B {d e f}}\n",
     "a gate, a drain and a source"),
])
def test_incomplete_script_fails(tmp_path, text, word, capsys):
    script = tmp_path / "script.tcl"
    script.write_text(text)
    ext = write(tmp_path, {"pair": ([["A", "B"]], {"A": ("a", "b", "c"), "B": ("d", "e", "f")})})
    assert centroid.main([str(script), "--ext", str(ext)]) == 2
    assert word in capsys.readouterr().err


@pytest.mark.parametrize("stacked", [False, True])
def test_units_centred_pass(tmp_path, capsys, stacked):
    assert run(tmp_path, "centroid_units.tcl", stacked=stacked) == 0
    out = capsys.readouterr().out
    assert "units: 0 centroid 0.500 pitch off centre" in out
    assert "units: 3 centroid 0.000 pitch off centre" in out


def test_unit_one_slot_off_fails(tmp_path, capsys):
    assert run(tmp_path, "centroid_units_shifted.tcl", stacked=True) == 1
    out = capsys.readouterr().out
    assert "units: 0 centroid 1.500 pitch off centre (at most 0.5) FAIL" in out
    assert "units: 3 centroid 0.125 pitch off centre (at most 0.5) ok" in out


def test_stack_joined_through_an_unlabelled_net_counts_once():
    devices = [
        {"model": "n", "x": 0.0, "y": 100.0, "gate": "vbd", "ends": ("bit0", "a_0_0#")},
        {"model": "n", "x": 0.0, "y": -100.0, "gate": "vbd", "ends": ("a_0_0#", "vss")},
        {"model": "n", "x": 50.0, "y": 0.0, "gate": "vbd", "ends": ("bit1", "vss")},
    ]
    merged = centroid.merge_stacks(devices)
    assert len(merged) == 2
    assert {"model": "n", "x": 0.0, "y": 0.0, "gate": "vbd", "ends": ("bit0", "vss")} in merged


def test_stack_of_unlike_gates_is_kept_apart():
    devices = [
        {"model": "n", "x": 0.0, "y": 100.0, "gate": "c0", "ends": ("tl", "a_0_0#")},
        {"model": "n", "x": 0.0, "y": -100.0, "gate": "vbd", "ends": ("a_0_0#", "vss")},
    ]
    assert centroid.merge_stacks(devices) == devices


def test_dummy_on_a_shared_net_joins_the_nearer_group():
    left = {"A": ("gl", "tl", "vdd"), "B": ("gl", "nd", "vdd"), "D": ("vdd", "vdd", "vdd")}
    right = {"A": ("gr", "tr", "vdd"), "B": ("gr", "out", "vdd"), "D": ("vdd", "vdd", "vdd")}
    groups = {"left": ([["D", "A", "B", "D"]], "common", left), "right": ([["D", "A", "B", "D"]], "common", right)}
    devices = []
    for start, terminals in ((0, left), (10, right)):
        for column, symbol in enumerate(["D", "A", "B", "D"]):
            gate, drain, source = terminals[symbol]
            devices.append({"model": "p", "x": float(start + column), "y": 0.0, "gate": gate, "ends": (drain, source)})
    found = centroid.classify(devices, groups)
    assert found["left"]["D"] == [(0.0, 0.0), (3.0, 0.0)]
    assert found["right"]["D"] == [(10.0, 0.0), (13.0, 0.0)]


@pytest.mark.parametrize("row", [["C", "A", "B", "B", "A"], ["A", "B", "B", "A", "C"]])
def test_common_takes_the_worst_pair_in_either_order(row):
    lines, failures = centroid.judge("trio", centroid.grid([row]), "common")
    assert failures == 1
    assert "2.500 pitch apart" in lines[0]


def test_centroid_axes_are_kept_apart():
    found, centre = centroid.centroids(centroid.grid([["A", "D", "D"], ["D", "D", "B"]]))
    assert found == {"A": (0.0, 0.0), "B": (2.0, 1.0)}
    assert centre == (1.0, 0.5)
    assert centroid.distance(found["A"], found["B"]) == 2.0
    assert centroid.distance(found["B"], found["A"]) == 2.0


def test_pitches_come_from_the_working_devices():
    places = {"A": [(100.0, 0.0), (420.0, 0.0)], "D": [(0.0, 40.0), (0.0, -40.0), (520.0, 0.0)]}
    scaled = centroid.in_pitches(places)
    assert scaled["A"] == [pytest.approx((100 / 320, 0.0)), pytest.approx((420 / 320, 0.0))]
    assert centroid.pitch([3.0, 1.0, 1.0, 7.0]) == 2.0
    assert centroid.pitch([5.0, 5.0]) is None


def test_rule_none_judges_nothing():
    lines, failures = centroid.judge("tail", centroid.grid([["T", "T", "D"]]), "none")
    assert failures == 0
    assert lines == ["tail: T placed without a matching rule"]
