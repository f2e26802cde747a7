#!/usr/bin/env python3
"""Run each block's shortest testbench at the crossings and write doc/crossings.md."""

import argparse
import concurrent.futures
import datetime
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from catcal.runs import FigureError, corner_lines, git_state, read_figures  # noqa: E402
CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings/runs")
DOC = Path("doc/crossings.md")

CROSSINGS = ["ff_hot_low", "ss_cold_lowrc", "ff_hot_highrc"]
SYSTEM_CORNERS = ["tt"] + CROSSINGS
COLUMNS = ["tt"] + CROSSINGS

# bench, the blocks it holds, extra flags; the system testbench is the longest, so it starts first
BENCHES = [
    ("system", "catcal_ota with catcal_ctrl", ["--samples", "0", "--at", "cload=1.6p,2.4p"]),
    ("dac", "cc_bias, cc_trimdac", []),
    ("trim", "cc_ota", []),
    ("ac", "cc_ota", []),
    ("switch_ron", "cc_switches", []),
    ("comparator", "cc_comparator", []),
    ("headroom", "cc_ota", []),
]

# the trim's temperature tracking at a fixed process and resistor corner
TRACKING_CORNERS = ["tt", "ss_hot", "ff_cold"]
TRACKING_PROCESS = {"tt": "tt", "ss_hot": "ss", "ff_cold": "ff"}
TRACKING_RES = {"tt": "typical", "ss_hot": "high", "ff_cold": "low"}
TRACKING_TEMPS = [-40.0, 27.0, 85.0]
TRACKING_FLAGS = ["--at", "temp=-40,27,85"]
TRACKING_RUN = re.compile(r"^(tt|ss_hot|ff_cold)_cload_\S+?_temp_(-?[\d.]+)$")

TABLE_CELL = re.compile(r"(?<!\\)\|")
ECHO_FIGURE = re.compile(r'^\s*echo\s+"([A-Za-z_]\w*) = ', re.MULTILINE)


def load_config(path):
    """Corners and rows of a configuration, with its includes."""
    data = tomllib.loads((ROOT / path).read_text())
    corners = {}
    rows = []
    benches = {}
    include = data.get("include")
    if include:
        corners, rows, benches = load_config(include)
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    rows.extend(data.get("spec", []))
    for bench in data.get("bench", []):
        benches[bench["name"]] = bench
    return corners, rows, benches


def run_folder_key(name, corner):
    """Split a run folder name such as ff_hot_low_cload_2.4p_sample_3 into (cload, sample)."""
    rest = name[len(corner):]
    sample = None
    match = re.search(r"_sample_(\d+)$", rest)
    if match:
        sample = int(match.group(1))
        rest = rest[:match.start()]
    cload = None
    match = re.match(r"_cload_(\S+)$", rest)
    if match:
        cload = match.group(1)
    return cload, sample


def simulate(bench, corner, flags, label=None):
    out = OUT / f"{bench}.{label or corner}"
    if (ROOT / out).exists():
        shutil.rmtree(ROOT / out)
    (ROOT / out).mkdir(parents=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--out", str(out)] + flags
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    return {"bench": bench, "corner": corner, "command": command, "returncode": result.returncode,
            "output": result.stdout + result.stderr, "seconds": seconds, "out": out}


def read_table(path, rows_by_about):
    """Rows of signoff's spec/table.md by name: its limit, worst value, where, and status."""
    judged = {}
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit | Worst |"):
        raise FigureError(f"{path}: not a table of rows")
    for line in lines[2:]:
        # signoff escapes a pipe inside a cell as \|
        cells = [cell.strip().replace("\\|", "|") for cell in TABLE_CELL.split(line.strip()[1:-1])]
        if len(cells) != 8:
            raise FigureError(f"{path}: a line of {len(cells)} cells: {line}")
        if cells[0] not in rows_by_about:
            raise FigureError(f"{path}: no row is about '{cells[0]}'")
        judged[rows_by_about[cells[0]]] = {"limit": cells[1], "worst": cells[2], "unit": cells[3],
                                           "where": cells[4], "status": cells[7]}
    return judged


def collect(job, rows_by_about):
    """Figures of every run of one process, the rows as signoff judged them there, and its failures."""
    bench, corner, out = job["bench"], job["corner"], ROOT / job["out"]
    failures = []
    runs = {}
    judged = {}
    try:
        folder = out / "spec" / bench
        if folder.is_dir():
            for run in sorted(folder.iterdir()):
                if not run.is_dir() or not run.name.startswith(corner):
                    continue
                figures = read_figures(run / "run.log")
                figures.update(read_figures(run / "post.log"))
                runs[run_folder_key(run.name, corner)] = figures
        table = out / "spec" / "table.md"
        if table.is_file():
            judged = read_table(table, rows_by_about)
        elif runs:
            failures.append((corner, "signoff left no spec/table.md"))
    except (FigureError, OSError) as error:
        failures.append((corner, str(error)))

    # a line that signoff prints about one run and that is not a list of figures reports a failure
    prefix = f"{bench} {corner}"
    for line in job["output"].splitlines():
        if not line.startswith(prefix):
            continue
        head, _, message = line.partition(": ")
        if message and "=" not in message.split(",")[0]:
            failures.append((head[len(bench) + 1:], message.strip()))
    if not runs:
        failures.append((corner, f"no run folder left (signoff sim exited with {job['returncode']})"))

    # signoff sim exits 1 on a missed row; any other exit, or 1 with nothing missed, is a failed run
    missed = any("missed" in row["status"] for row in judged.values())
    if job["returncode"] not in (0, 1) or (job["returncode"] == 1 and not missed and not failures):
        failures.append((corner, f"signoff sim exited with {job['returncode']}"))
    job.update(runs=runs, judged=judged, failures=failures)
    return job


def bench_figures(bench, config_benches, rows, jobs):
    """Figures that the deck echoes, that its post prints, and that a row judges, in that order."""
    names = []
    deck = config_benches[bench].get("deck")
    if deck:
        names += ECHO_FIGURE.findall((ROOT / deck).read_text())
    for job in jobs:
        names += sorted(post_names(job))
    names += [row["figure"].split(".", 1)[1] for row in rows if row["figure"].split(".", 1)[0] == bench]
    return list(dict.fromkeys(names))


def post_names(job):
    names = set()
    for figures in job["runs"].values():
        names.update(figures)
    return names


def number(value):
    if value is None:
        return "–"
    if value == 0:
        return "0"
    return f"{value:.4g}"


def figure_lines(jobs, config_benches, rows):
    lines = ["| Bench | Figure | Load | " + " | ".join(COLUMNS) + " |",
             "|---|---|---|" + "---|" * len(COLUMNS)]
    for bench, _, _ in BENCHES:
        bench_jobs = [job for job in jobs if job["bench"] == bench]
        if not bench_jobs:
            continue
        by_corner = {job["corner"]: job for job in bench_jobs}
        loads = sorted({key[0] for job in bench_jobs for key in job["runs"]} - {None}) or [None]
        for figure in bench_figures(bench, config_benches, rows, bench_jobs):
            for cload in loads:
                cells = []
                for column in COLUMNS:
                    job = by_corner.get(column)
                    if job is None:
                        cells.append("not run")
                        continue
                    nominal = job["runs"].get((cload, None), {})
                    seeds = [figures[figure] for key, figures in job["runs"].items()
                             if key[0] == cload and key[1] is not None and figure in figures]
                    if figure in nominal:
                        cells.append(number(nominal[figure]))
                    elif seeds:
                        cells.append(f"{number(statistics.fmean(seeds))} (mean of {len(seeds)} seeds)")
                    else:
                        cells.append("**failed**")
                lines.append(f"| {bench} | {figure} | {cload or '–'} | " + " | ".join(cells) + " |")
    return lines


def row_lines(jobs, rows):
    """Each row that a bench of the crossings bears, as signoff's own table of each run gives it."""
    lines = ["| Row | Bench | Limit | " + " | ".join(COLUMNS) + " |",
             "|---|---|---|" + "---|" * len(COLUMNS)]
    for bench, _, _ in BENCHES:
        by_corner = {job["corner"]: job for job in jobs if job["bench"] == bench}
        if not by_corner:
            continue
        for row in rows:
            if row["figure"].split(".", 1)[0] != bench:
                continue
            limits = {job["judged"][row["name"]]["limit"] for job in by_corner.values() if row["name"] in job["judged"]}
            cells = []
            for column in COLUMNS:
                job = by_corner.get(column)
                if job is None:
                    cells.append("not run")
                elif row["name"] not in job["judged"]:
                    cells.append("not judged")
                else:
                    item = job["judged"][row["name"]]
                    text = f"{item['worst']} {item['unit']} at {item['where']}, {item['status']}"
                    cells.append(f"**{text}**" if "missed" in item["status"] else text)
            lines.append(f"| {row['name']} | {bench} | {'; '.join(sorted(limits)) or '–'} | " + " | ".join(cells) + " |")
    return lines


def tracking_figures(job):
    """LSB of each corner and temperature of the tracking run, and the failures met reading them."""
    lsb = {}
    failures = []
    folder = ROOT / job["out"] / "spec" / "trim"
    try:
        for run in sorted(folder.iterdir()) if folder.is_dir() else []:
            match = TRACKING_RUN.match(run.name)
            if not run.is_dir() or not match:
                continue
            figures = read_figures(run / "run.log")
            if "lsb_mv" not in figures:
                failures.append((run.name, "no lsb_mv"))
                continue
            lsb[(match.group(1), float(match.group(2)))] = figures["lsb_mv"]
    except (FigureError, OSError) as error:
        failures.append(("tracking", str(error)))
    for corner in TRACKING_CORNERS:
        for temp in TRACKING_TEMPS:
            if (corner, temp) not in lsb:
                failures.append((f"{corner} at {temp:g} C", "no run left its LSB"))
    if job["returncode"] not in (0, 1):
        failures.append(("tracking", f"signoff sim exited with {job['returncode']}"))
    return lsb, failures


def tracking_lines(lsb):
    lines = ["| Corner | Resistors | LSB at 27 °C (mV) | LSB(−40 °C)/LSB(27 °C) − 1 | LSB(85 °C)/LSB(27 °C) − 1 |",
             "|---|---|---|---|---|"]
    for corner in TRACKING_CORNERS:
        reference = lsb.get((corner, 27.0))
        cells = []
        for temp in (-40.0, 85.0):
            value = lsb.get((corner, temp))
            cells.append("**failed**" if value is None or not reference else f"{100 * (value / reference - 1):+.2f} %")
        lines.append(f"| {TRACKING_PROCESS[corner]} | {TRACKING_RES[corner]} | "
                     f"{number(reference) if reference else '**failed**'} | " + " | ".join(cells) + " |")
    return lines


def failed_lines(jobs):
    failed = []
    for bench, _, _ in BENCHES:
        for job in jobs:
            if job["bench"] == bench:
                failed += [(bench, where, message) for where, message in job["failures"]]
    return failed


def write_doc(jobs, corners, rows, config_benches, seconds, started, max_jobs, tracking):
    commit, changed = git_state(["spice", "benches", "signoff", "crossings", "rtl"])
    failed_runs = failed_lines(jobs)
    lsb, tracking_failures = tracking_figures(tracking) if tracking else ({}, [])
    failed_runs += [("trim tracking", where, message) for where, message in tracking_failures]

    text = ["# Crossings", "",
            "This file is generated by crossings/report.py (`make crossings`). Edit the generator, not this file.", "",
            "The four sign-off corners leave out some combinations that the specification's ranges allow. "
            "Each block's shortest testbench is run once at three of these crossings, and the system testbench "
            "also at tt, through `signoff sim` with the configuration crossings/crossings.toml, which adds the "
            "crossings to the corners of signoff/catcal_ota.toml. The crossings are run on demand, outside CI, "
            "and none of them is a sign-off corner.", "",
            *corner_lines(corners, COLUMNS), "",
            "## Results", "",
            "Every block is drawn and simulated from its extraction, with the top level's wire estimates "
            "between them and the testbenches' standard cells extracted too, as in CI. The status beside each "
            f"row quotes signoff's own table. Every figure is from the run of {started} on "
            f"commit {commit}"
            + (f" with local changes to {', '.join(changed)}." if changed else "."),
            "Only the system testbench runs at tt, as a reference. "
            "A figure is nominal unless its line names seeds. The system testbench runs without mismatch here, "
            "so its rows over seeds are not run.", "",
            *figure_lines(jobs, config_benches, rows), "",
            "## Rows", "",
            "Each row's limit, worst value and status are quoted from the table that `signoff sim` leaves in "
            "spec/table.md of each run, so they are signoff's own judgement at the loads it chose for the row.", "",
            *row_lines(jobs, rows), ""]

    if tracking:
        text += ["## Trim against temperature", "",
                 "The trim testbench runs at the process and resistor corners of tt, ss_hot and ff_cold, at "
                 "their own supply, at −40, 27 and 85 °C. Each LSB is the closed-loop step of one code, so its "
                 "ratio to the LSB at 27 °C is the drift of a trim that is found at 27 °C and held. The plan "
                 "budgets ±4 %.", "",
                 *tracking_lines(lsb), ""]

    text += ["## Runs that failed", ""]
    if failed_runs:
        text += ["| Bench | Where | What signoff reported |", "|---|---|---|"]
        text += [f"| {bench} | {where} | {message} |" for bench, where, message in failed_runs]
    else:
        text.append("Every run left its figures.")
    text.append("")

    text += ["## Run time", "",
             f"The run took {seconds / 60:.1f} minutes with at most {max_jobs} `signoff sim` processes at once, "
             "each on one core. Each process is one testbench at one corner.", "",
             "| Bench | Blocks | " + " | ".join(COLUMNS) + " |", "|---|---|" + "---|" * len(COLUMNS)]
    for bench, blocks, _ in BENCHES:
        by_corner = {job["corner"]: job for job in jobs if job["bench"] == bench}
        if by_corner:
            text.append(f"| {bench} | {blocks} | " + " | ".join(
                f"{by_corner[column]['seconds']:.0f} s" if column in by_corner else "–" for column in COLUMNS) + " |")
    text.append("")
    (ROOT / DOC).write_text("\n".join(text))
    return failed_runs


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim processes at once, at most 4")
    parser.add_argument("--bench", action="append", help="only these benches (the doc then lists only them)")
    args = parser.parse_args(argv)
    max_jobs = max(1, min(args.jobs, 4))

    corners, rows, config_benches = load_config(CONFIG)
    rows_by_about = {row["about"]: row["name"] for row in rows}

    plan = []
    for bench, _, flags in BENCHES:
        if args.bench and bench not in args.bench:
            continue
        for corner in SYSTEM_CORNERS if bench == "system" else CROSSINGS:
            plan.append((bench, corner, flags))

    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    start = time.monotonic()
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    jobs = []
    tracking = None
    with concurrent.futures.ThreadPoolExecutor(max_workers=max_jobs) as pool:
        if not args.bench or "trim" in args.bench:
            tracking_future = pool.submit(simulate, "trim", ",".join(TRACKING_CORNERS), TRACKING_FLAGS, "tracking")
        futures = [pool.submit(simulate, *step) for step in plan]
        for future in concurrent.futures.as_completed(futures):
            job = collect(future.result(), rows_by_about)
            jobs.append(job)
            print(f"{job['bench']} at {job['corner']}: {job['seconds']:.0f} s, "
                  f"{len(job['failures'])} failure(s)", flush=True)
        if not args.bench or "trim" in args.bench:
            tracking = tracking_future.result()
    seconds = time.monotonic() - start

    failed_runs = write_doc(jobs, corners, rows, config_benches, seconds, started, max_jobs, tracking)
    print(f"wrote {DOC} in {seconds / 60:.1f} minutes, {len(failed_runs)} failed run(s)")
    for bench, where, message in failed_runs:
        print(f"failed: {bench} at {where}: {message}", file=sys.stderr)
    return 1 if failed_runs else 0


if __name__ == "__main__":
    sys.exit(main())
