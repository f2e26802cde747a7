from catcal import extracted

SCHEMATIC = """* The cells of bench thd
* cc_ota
.subckt cc_ota vdd vss inp inn out vbn tl tr
xm1 tl inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2
cw_tail tail vss 3f
.ends cc_ota
"""

# a drawn block's schematic has lost its wire loads
SCHEMATIC_WITHOUT_WIRES = """* The cells of bench thd
* cc_ota
.subckt cc_ota vdd vss inp inn out vbn tl tr
xm1 tl inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2
xm2 tr inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2
.ends cc_ota
"""

EXTRACTED = """* The cells of bench thd
* cc_ota, extracted by Magic
.subckt cc_ota vdd vss inp inn out vbn tl tr
X0 tl inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
X1 tr inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.5
Cw0 gl gr 4.11028e-15
C1 tail vss 2.7f
.ends cc_ota
* cc_trimdac
.subckt cc_trimdac vdd vss vbd c0 c1 c2 c3 c4 c5 half tl tr
xtop5_0 bit5 vbd mid5_0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20
.ends cc_trimdac
"""

# the run's note, over a body that still names its devices
NOTE_OVER_SCHEMATIC = """* cc_ota, extracted by Magic
.subckt cc_ota vdd vss inp inn out vbn tl tr
X0 tl inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
xm2 tr inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2
.ends cc_ota
"""

# renumbered elements with no note of an extraction
RENUMBERED_WITHOUT_NOTE = """* cc_ota
.subckt cc_ota vdd vss inp inn out vbn tl tr
X0 tl inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
.ends cc_ota
"""


def run(tmp_path, text, *cells):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return extracted.main(["--netlist", str(path), *cells])


def test_schematic_fails(tmp_path, capsys):
    assert run(tmp_path, SCHEMATIC, "cc_ota") == 1
    assert "simulated from its schematic" in capsys.readouterr().err


def test_schematic_without_wire_loads_fails(tmp_path, capsys):
    assert run(tmp_path, SCHEMATIC_WITHOUT_WIRES, "cc_ota") == 1
    assert "simulated from its schematic" in capsys.readouterr().err


def test_extracted_passes(tmp_path):
    assert run(tmp_path, EXTRACTED, "cc_ota") == 0


def test_note_over_named_devices_fails(tmp_path):
    assert run(tmp_path, NOTE_OVER_SCHEMATIC, "cc_ota") == 1


def test_renumbered_without_note_fails(tmp_path):
    assert run(tmp_path, RENUMBERED_WITHOUT_NOTE, "cc_ota") == 1


def test_one_schematic_of_two_fails(tmp_path):
    assert run(tmp_path, EXTRACTED, "cc_ota", "cc_trimdac") == 1
    assert run(tmp_path, EXTRACTED, "cc_trimdac", "cc_ota") == 1


def test_missing_cell_fails(tmp_path, capsys):
    assert run(tmp_path, SCHEMATIC, "cc_trimdac") == 1
    assert "not in" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert extracted.main(["--netlist", str(tmp_path / "none.spice"), "cc_ota"]) == 1
    assert "no netlist" in capsys.readouterr().err
