import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings_report", ROOT / "crossings" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

ROWS = {"phase margin into 1.6 pF": "phase_margin", "unity-gain bandwidth into 2.4 pF": "ugb"}
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| unity-gain bandwidth into 2.4 pF | at least 25 | 38.31 | MHz | ff_hot_low cload=2.4p | 38.31 | 38.31 | met on the schematic |
| phase margin into 1.6 pF | at least 55 | 54.2 | deg | ff_hot_low cload=1.6p | 54.2 | 54.2 | missed |
"""


def job(tmp_path, returncode=1, output="", table=TABLE, log="pm_deg = 54.2\nugb_mhz = 38.31\n"):
    out = tmp_path / "ac.ff_hot_low"
    run = out / "spec" / "ac" / "ff_hot_low_cload_1.6p"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    if table is not None:
        (out / "spec" / "table.md").write_text(table)
    return {"bench": "ac", "corner": "ff_hot_low", "out": out, "returncode": returncode, "output": output,
            "seconds": 1.0}


def test_rows_are_quoted_from_signoff(tmp_path):
    found = report.collect(job(tmp_path), ROWS)
    assert found["failures"] == []
    assert found["runs"] == {("1.6p", None): {"pm_deg": 54.2, "ugb_mhz": 38.31}}
    assert found["judged"]["phase_margin"] == {"limit": "at least 55", "worst": "54.2", "unit": "deg",
                                               "where": "ff_hot_low cload=1.6p", "status": "missed"}
    report.COLUMNS = ["ff_hot_low"]
    lines = report.row_lines([found], [{"name": "phase_margin", "figure": "ac.pm_deg"}])
    assert lines[-1] == "| phase_margin | ac | at least 55 | **54.2 deg at ff_hot_low cload=1.6p, missed** |"


def test_a_run_that_signoff_reports_failed_is_a_failure(tmp_path):
    output = "ac ff_hot_low cload=1.6p: ngspice: ERROR: fatal error in ngspice, exit(1); see run.log\n"
    found = report.collect(job(tmp_path, output=output), ROWS)
    assert found["failures"] == [("ff_hot_low cload=1.6p", "ngspice: ERROR: fatal error in ngspice, exit(1); see run.log")]
    assert report.failed_lines([found])


def test_an_error_exit_with_nothing_missed_is_a_failure(tmp_path):
    found = report.collect(job(tmp_path, table=TABLE.replace("| missed |", "| met |")), ROWS)
    assert found["failures"] == [("ff_hot_low", "signoff sim exited with 1")]


@pytest.mark.parametrize("table", [
    "",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| phase margin into 1.6 pF | at least 55 |\n",
    TABLE.replace("phase margin into 1.6 pF", "gain into 2 pF"),
])
def test_garbled_signoff_table_fails(tmp_path, table):
    found = report.collect(job(tmp_path, returncode=0, table=table), ROWS)
    assert found["failures"]


def test_missing_table_and_unparsed_figure_fail(tmp_path):
    assert report.collect(job(tmp_path / "a", returncode=0, table=None), ROWS)["failures"]
    assert report.collect(job(tmp_path / "b", log="pm_deg = \n"), ROWS)["failures"]


def tracking_job(tmp_path, lsb):
    out = tmp_path / "trim.tracking"
    for (corner, temp), value in lsb.items():
        run = out / "spec" / "trim" / f"{corner}_cload_2p_temp_{temp:.1f}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"range_mv = 20.0\nlsb_mv = {value}\n")
    return {"out": out, "returncode": 0}


def full_tracking(cold, hot):
    lsb = {}
    for corner in report.TRACKING_CORNERS:
        lsb.update({(corner, -40.0): cold, (corner, 27.0): 0.8, (corner, 85.0): hot})
    return lsb


def test_tracking_ratio_and_sign(tmp_path):
    lsb, failures = report.tracking_figures(tracking_job(tmp_path, full_tracking(0.78, 0.84)))
    assert failures == []
    lines = report.tracking_lines(lsb)
    assert lines[2] == "| tt | typical | 0.8 | -2.50 % | +5.00 % |"


def test_tracking_with_a_missing_temperature_fails(tmp_path):
    lsb = full_tracking(0.84, 0.78)
    del lsb[("ff_cold", 85.0)]
    found, failures = report.tracking_figures(tracking_job(tmp_path, lsb))
    assert failures == [("ff_cold at 85 C", "no run left its LSB")]
    assert report.tracking_lines(found)[4].endswith("| **failed** |")


def test_tracking_with_a_garbled_figure_fails(tmp_path):
    job = tracking_job(tmp_path, full_tracking(0.78, 0.84))
    (job["out"] / "spec" / "trim" / "tt_cload_2p_temp_85.0" / "run.log").write_text("lsb_mv = \n")
    _, failures = report.tracking_figures(job)
    assert failures


def test_an_escaped_pipe_stays_inside_its_cell(tmp_path):
    rows = {"whole IP calibrates itself: |closed-loop out - in| after trim": "main"}
    table = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
             "| whole IP calibrates itself: \\|closed-loop out - in\\| after trim | at most 1 | 0.19 | mV | tt | 0.19 | 0.19 | met |\n")
    path = tmp_path / "table.md"
    path.write_text(table)
    assert report.read_table(path, rows)["main"]["worst"] == "0.19"
