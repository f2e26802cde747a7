from pathlib import Path

import pytest

from catcal import wires

CASES = Path(__file__).parent / "cases" / "wires"


def rows():
    blocks = {"one": CASES / "one.spice", "two": CASES / "two.spice"}
    return {net: (estimate, total, own) for net, estimate, total, own
            in wires.drawn_wiring(CASES / "schematic.spice", CASES / "macro.spice", blocks)}


def test_values():
    assert wires.value("5f") == pytest.approx(5e-15)
    assert wires.value("4.0e-15") == pytest.approx(4e-15)
    assert wires.value("2.5p") == pytest.approx(2.5e-12)


def test_wiring_is_the_macro_less_the_blocks():
    found = rows()
    # a: 6 fF to vss and 1 fF of coupling in the macro, 2 fF of it inside block one
    assert found["a"] == pytest.approx((4e-15, 7e-15, 2e-15))
    # the two sides of the inner net, b_sw and b, are one net of the macro
    assert found["inner"] == pytest.approx((3e-15, 5e-15, 3e-15))


def test_main_marks_a_net_over_its_estimate(capsys):
    status = wires.main(["--schematic", str(CASES / "schematic.spice"), "--macro", str(CASES / "macro.spice"),
                         "--blocks", str(CASES)])
    out = capsys.readouterr().out
    assert status == 1
    assert "| a | 4.0 | 7.0 | 2.0 | 5.0 **over the estimate** |" in out
    assert "| inner | 3.0 | 5.0 | 3.0 | 2.0 |" in out
    assert "wires_over_estimate = 1" in out


def test_missing_block_extraction_fails(capsys, tmp_path):
    status = wires.main(["--schematic", str(CASES / "schematic.spice"), "--macro", str(CASES / "macro.spice"),
                         "--blocks", str(tmp_path)])
    assert status == 2
    assert "one.spice: missing" in capsys.readouterr().err


def test_missing_macro_fails(tmp_path):
    assert wires.main(["--macro", str(tmp_path / "none.spice")]) == 2
