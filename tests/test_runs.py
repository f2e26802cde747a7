import pytest

from catcal.runs import FigureError, read_figures


def test_flush_left_figures_are_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ugb_mhz = 41.329\n"
                   "unity_hz            =  4.132900e+07\n"
                   "  pm_deg = 63.3\n"
                   "a0_db = -1.5e+01 \n"
                   "operating point: out 0.9 V\n")
    assert read_figures(log) == {"ugb_mhz": 41.329, "a0_db": -15.0}


def test_missing_log_gives_no_figure(tmp_path):
    assert read_figures(tmp_path / "absent.log") == {}


@pytest.mark.parametrize("line", ["ugb_mhz = ", "ugb_mhz =", "ugb_mhz = ugb_mhz", "ugb_mhz = nan",
                                  "ugb_mhz = 41.3 MHz", "ugb_mhz = inf"])
def test_unparsed_figure_line_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"pm_deg = 63.3\n{line}\n")
    with pytest.raises(FigureError, match="ugb_mhz"):
        read_figures(log)
