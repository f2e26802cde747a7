#!/usr/bin/env python3
"""Run the datasheet's testbenches on the extracted core and write doc/datasheet_figures.md."""

import datetime
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from catcal.runs import corner_lines, git_state, read_figures  # noqa: E402
CONFIG = "design/datasheet.toml"
LIMITS = "signoff/catcal_ota.limits.toml"
OUT = Path("build/signoff/datasheet")
DOC = Path("doc/datasheet_figures.md")

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
CORNER_PAIRS = [["tt", "ss_cold"], ["ss_hot", "ff_cold"]]
AMPLITUDES = ["0.1", "0.2", "0.3", "0.4", "0.5", "0.6"]
VIEW = "every block extracted"
BLOCKS = ["cc_bias", "cc_ota", "cc_trimdac", "cc_switches", "cc_comparator"]
# signoff sim names the cells that it simulated from their schematic, or says that every cell took its
# configured view
VIEW_LINE = re.compile(r"^Not a sign-off\. (?:Schematic of (.*?)|Configured netlists); runs in ", re.M)

# bench, corners, parameters
FIGURE_RUNS = [
    ("gain_error", CORNERS, {"cload": ["2p"]}),
    ("slew", CORNERS, {"cload": ["1.6p", "2.4p"]}),
    ("rejection", CORNERS, {"cload": ["1.6p", "2.4p"]}),
]
CURVE_RUNS = [
    ("loop_gain", ["tt"], {"cload": ["1.6p", "2.4p"]}),
    ("noise_density", ["tt", "ss_hot"], {"cload": ["2p"]}),
    ("thd_amplitude", ["tt"], {"cload": ["2.4p"], "amp": AMPLITUDES}),
    ("calibration", ["tt"], {"cload": ["2.4p"]}),
]

# bench, figure, load, words, unit
ROWS = [
    ("gain_error", "gain_error_pct", "2p", "Gain error, unity gain at 0.9 V, code 32", "%"),
    ("slew", "slew_rise_v_per_us", "1.6p", "Slew rate rising, 20 % to 80 %, 1.6 pF", "V/µs"),
    ("slew", "slew_rise_v_per_us", "2.4p", "Slew rate rising, 20 % to 80 %, 2.4 pF", "V/µs"),
    ("slew", "slew_fall_v_per_us", "1.6p", "Slew rate falling, 80 % to 20 %, 1.6 pF", "V/µs"),
    ("slew", "slew_fall_v_per_us", "2.4p", "Slew rate falling, 80 % to 20 %, 2.4 pF", "V/µs"),
    ("rejection", "cmrr_db", "1.6p", "CMRR at 100 kHz, 1.6 pF", "dB"),
    ("rejection", "cmrr_db", "2.4p", "CMRR at 100 kHz, 2.4 pF", "dB"),
    ("rejection", "psrr_db", "1.6p", "PSRR of vdd at 100 kHz, 1.6 pF", "dB"),
    ("rejection", "psrr_db", "2.4p", "PSRR of vdd at 100 kHz, 2.4 pF", "dB"),
]



def out_folder(bench, corners):
    return OUT / f"{bench}.{'_'.join(corners)}"


def corner_groups(corners):
    """At most two corners a process, so at most two ngspice runs at once."""
    return [group for group in CORNER_PAIRS if set(group) <= set(corners)] or [corners]


def simulate(bench, corners, parameters):
    out = out_folder(bench, corners)
    if (ROOT / out).exists():
        shutil.rmtree(ROOT / out)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", "2", "--out", str(out)]
    for name, values in parameters.items():
        command += ["--at", f"{name}={','.join(values)}"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    print("$ " + " ".join(command), flush=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    (ROOT / out.with_suffix(out.suffix + ".log")).write_text(result.stdout + result.stderr)
    print(f"  {seconds:.0f} s, exit {result.returncode}", flush=True)
    return {"bench": bench, "corners": corners, "command": command, "returncode": result.returncode,
            "output": result.stdout + result.stderr, "seconds": seconds}


def split_run_name(name, corners):
    """'ss_cold_amp_0.1_cload_2.4p' -> ('ss_cold', {'amp': '0.1', 'cload': '2.4p'})."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            words = name[len(corner) + 1:].split("_") if name != corner else []
            if len(words) % 2:
                break
            return corner, dict(zip(words[::2], words[1::2]))
    raise ValueError(f"run folder {name} names no corner of {', '.join(corners)}")


def extracted(bench, group):
    """True when signoff's own line names none of the blocks among the cells it simulated from their schematic."""
    log = ROOT / out_folder(bench, group).with_suffix(out_folder(bench, group).suffix + ".log")
    match = VIEW_LINE.search(log.read_text(errors="replace")) if log.is_file() else None
    if match is None:
        return False
    schematic = {cell.strip() for cell in (match.group(1) or "").replace(" and ", ", ").split(",")}
    return not schematic & set(BLOCKS) and not any(cell.endswith(" more") for cell in schematic)


def collect_runs(bench, corners):
    """Every run folder of a bench: corner, parameters, figures, folder and whether the core was extracted."""
    runs = []
    for group in corner_groups(corners):
        folder = ROOT / out_folder(bench, group) / "spec" / bench
        if not folder.is_dir():
            continue
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            corner, parameters = split_run_name(run.name, CORNERS)
            figures = read_figures(run / "run.log")
            figures.update(read_figures(run / "post.log"))
            runs.append({"corner": corner, "parameters": parameters, "figures": figures, "folder": run,
                         "extracted": extracted(bench, group)})
    return runs


def find_run(runs, corner, **parameters):
    for run in runs:
        if run["corner"] == corner and all(run["parameters"].get(key) == value for key, value in parameters.items()):
            return run
    return None


def number(value):
    if value is None:
        return "failed"
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def figure_rows(runs_by_bench):
    lines = ["| Figure | Unit | Min | Typical (tt) | Max | View |", "|---|---|---|---|---|---|"]
    missing = []
    for bench, figure, load, words, unit in ROWS:
        values = {}
        view = VIEW
        for corner in CORNERS:
            run = find_run(runs_by_bench[bench], corner, cload=load)
            if run is None or figure not in run["figures"]:
                missing.append(f"{bench}.{figure} at {corner}, {load}F")
                continue
            if not run["extracted"]:
                view = "**not extracted**"
                missing.append(f"{bench} at {corner}, {load}F: signoff names a block simulated from its schematic")
            values[corner] = run["figures"][figure]

        if len(values) == len(CORNERS):
            low = min(values, key=values.get)
            high = max(values, key=values.get)
            cells = [f"{number(values[low])} ({low})", number(values["tt"]), f"{number(values[high])} ({high})"]
        else:
            cells = ["failed"] * 3
        lines.append(f"| {words} | {unit} | " + " | ".join(cells) + f" | {view} |")
    return lines, missing


def curve_lines(runs_by_bench):
    missing = []

    def value(bench, figure, corner, **parameters):
        run = find_run(runs_by_bench[bench], corner, **parameters)
        if run is None or figure not in run["figures"] or not run["extracted"]:
            missing.append(f"{bench}.{figure} at {corner}, {parameters}")
            return None
        return run["figures"][figure]

    lines = ["| Plot | Testbench | Corners | Load | Figures printed by the runs |", "|---|---|---|---|---|"]
    loop = "; ".join(f"{load.rstrip('p')} pF: UGB {number(value('loop_gain', 'ugb_mhz', 'tt', cload=load))} MHz, "
                     f"phase margin {number(value('loop_gain', 'pm_deg', 'tt', cload=load))}°, "
                     f"DC loop gain {number(value('loop_gain', 'a0_db', 'tt', cload=load))} dB"
                     for load in ["1.6p", "2.4p"])
    lines.append(f"| doc/loop_gain.png | loop_gain | tt | 1.6 pF, 2.4 pF | {loop} |")
    noise = "; ".join(f"{corner}: {number(value('noise_density', 'density_1k_nv', corner, cload='2p'))} at 1 kHz, "
                      f"{number(value('noise_density', 'density_1meg_nv', corner, cload='2p'))} at 1 MHz"
                      for corner in ["tt", "ss_hot"]) + " (nV/√Hz)"
    lines.append(f"| doc/noise_density.png | noise_density | tt, ss_hot | 2 pF | {noise} |")
    lines.append("| doc/thd_amplitude.png | thd_amplitude | tt | 2.4 pF | THD in the table below |")
    lines.append(f"| doc/calibration.png | calibration | tt | 2.4 pF | done "
                 f"{number(value('calibration', 'done_us', 'tt', cload='2.4p'))} µs after enable, final code "
                 f"{number(value('calibration', 'code_final', 'tt', cload='2.4p'))} |")

    thd = ["| Amplitude (Vpp) | " + " | ".join(AMPLITUDES) + " |", "|---|" + "---|" * len(AMPLITUDES),
           "| THD at tt, 2.4 pF (dBc) | " + " | ".join(
               number(value("thd_amplitude", "thd_dbc", "tt", amp=amplitude, cload="2.4p")) for amplitude in AMPLITUDES)
           + " |"]
    return lines, thd, missing


def sign_off_corners():
    return {corner["name"]: corner for corner in tomllib.loads((ROOT / LIMITS).read_text())["corner"]}


def write_doc(started, seconds, jobs, runs_by_bench):
    commit, changed = git_state(["spice", "benches", "design", "signoff", "layout", "rtl"])
    figures, missing = figure_rows(runs_by_bench)
    curves, thd, curves_missing = curve_lines(runs_by_bench)
    missing += curves_missing
    failed = [job for job in jobs if job["returncode"] != 0]

    text = [
        "# Datasheet figures", "",
        f"Generated by datasheet/figures.py (`make datasheet-figures`) in the run of {started}. "
        "Edit the generator, not this file.", "",
        "These figures are measured on catcal_ota in unity gain, but no row of the specification judges them. "
        f"Every run simulates the drawn blocks from their Magic extraction ({VIEW}), "
        f"through `signoff sim {CONFIG}` on commit {commit}"
        + (f" with local changes to {', '.join(changed)}." if changed else ".")
        + " The figures are nominal, without mismatch. The input sits at 0.9 V and drives vin through a "
        "1 kΩ kit poly resistor, the controls hold code 32 in normal mode, and the load is the capacitor named "
        "in each row. Min and max are taken over the four sign-off corners, which are named beside them.", "",
        *corner_lines(sign_off_corners(), CORNERS), "",
        "## Figures", "",
        *figures, "",
        "Gain error is 100 × (1 − slope) of out against in, from a DC sweep of 0.85 to 0.95 V (testbench "
        "gain_error). Slew rate is taken between 20 % and 80 % of a 0.5 V step (0.65 to 1.15 V and back, "
        "1 ns edges at the source), with the thresholds set from the settled levels (testbench slew). "
        "CMRR is Ad/Acm of the OTA in its unity-gain loop, both solved from one run driving the input and one "
        "driving a source in series with the feedback. PSRR is the closed-loop gain divided by the gain from "
        "vdd to out, with the control buffers on a separate supply (testbench rejection).", "",
        "## Curves", "",
        "The curve testbenches write their data into their run folders, and datasheet/plots.py draws the plots "
        "from them. They are run at tt, and the noise also at ss_hot.", "",
        *curves, "",
        *thd, "",
        "The loop gain comes from the Tian probe of the ac testbench, 100 Hz to 2 GHz. The noise is "
        "the input-referred density of a .noise run, 100 Hz to 100 MHz. The THD testbench is that of the "
        "thd row with the amplitude as a parameter, with the controller held in reset. The calibration testbench is "
        "the system testbench without its tone, a power-up and one search at a steady 0.9 V input, stopped at 11 µs.", "",
    ]

    text += ["## Runs that failed", ""]
    if failed or missing:
        text += [f"- `{' '.join(job['command'])}` exited with {job['returncode']}" for job in failed]
        text += [f"- no figure: {item}" for item in missing]
    else:
        text.append("Every run left its figures and its extracted view.")
    text.append("")

    text += ["## Run time", "",
             f"The generator took {seconds / 60:.1f} minutes, with at most two ngspice runs at once, "
             "each on one thread.", "",
             "| Testbench | Corners | Time (s) |", "|---|---|---|"]
    text += [f"| {job['bench']} | {', '.join(job['corners'])} | {job['seconds']:.0f} |" for job in jobs]
    text.append("")

    (ROOT / DOC).write_text("\n".join(text))
    return failed, missing


def main():
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    start = time.monotonic()

    jobs = []
    for bench, corners, parameters in FIGURE_RUNS + CURVE_RUNS:
        for group in corner_groups(corners):
            jobs.append(simulate(bench, group, parameters))
    seconds = time.monotonic() - start

    runs_by_bench = {bench: collect_runs(bench, corners) for bench, corners, _ in FIGURE_RUNS + CURVE_RUNS}
    failed, missing = write_doc(started, seconds, jobs, runs_by_bench)
    print(f"wrote {DOC} in {seconds / 60:.1f} minutes")
    if failed or missing:
        for item in [" ".join(job["command"]) for job in failed] + missing:
            print(f"failed: {item}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
