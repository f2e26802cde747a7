import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from catcal import harmonics, model
from catcal.harmonics import thd_dbc
from catcal.runs import FigureError, read_figures
from catcal.waveform import WaveformError, column, parse_si, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONFIG = ROOT / "signoff" / "catcal_ota.toml"

# the controller runs from the chip's 10 MHz clock
CLOCK_HZ = 10e6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FAILURE = re.compile(r"^\s*error|cannot open|failed to load|could not find", re.M | re.I)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


def top_level(path):
    """catcal_ota's own subcircuit, without the includes of its leaves, which signoff supplies."""
    lines = [line for line in path.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def local_copy(path, folder):
    """A file that the deck includes, with $ROOT filled in as signoff does for its own decks."""
    copy = folder / path.name
    copy.write_text(path.read_text().replace("$ROOT", str(ROOT)))
    return copy


def deck(template, header, netlist, top, load):
    folder = Path(top).parent
    source = template.read_text()
    lines = source.splitlines()
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{top}"']
    if "{cload}" in source and not re.search(r"^\.param\s+cload", source, re.M):
        text.append(f".param cload={load}")
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip('"')
            if target.startswith("../spice/"):
                continue
            line = f'.include "{local_copy((template.parent / target).resolve(), folder)}"'
        text.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(text) + "\n"


def simulate(name, template, run_folder, load):
    folder = run_folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    top = folder / "catcal_ota_top.spice"
    top.write_text(top_level(ROOT / "spice" / "catcal_ota.spice"))
    path = folder / f"{name}.sp"
    path.write_text(deck(template, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), top, load))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or FAILURE.search(result.stdout + result.stderr):
        raise BenchError(f"{name}: ngspice failed, see {folder / 'run.log'}")
    return folder, read_figures(folder / "run.log")


def need(printed, name, bench):
    if name not in printed:
        raise BenchError(f"{bench}: printed no {name}")
    return printed[name]


def transfer_parameters(run_folder, load):
    folder, _ = simulate("transfer", BENCHES / "model" / "transfer.sp", run_folder, load)
    table = read_wrdata(folder / "transfer.txt", ordered=False)
    vid, vo, current = (column(table, name) for name in ("vid_v", "vo_v", "current_a"))
    transfer = model.Transfer.fit(vid, vo, current)
    misfit = np.max(np.abs(transfer.current(vid, vo) - current)) / np.max(np.abs(current))
    print(f"transfer fit: {len(current)} points, largest misfit {100 * misfit:.3f} % of full current")

    sweep = column(read_wrdata(folder / "slew.txt"), "current_a")
    gm = transfer.gm()
    return transfer, gm, gm / transfer.output_conductance(), slew_current(sweep)


def slew_current(sweep):
    """Smaller of the two output currents at -0.4 V and +0.4 V differential input, which slews the load."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.shape != (3,):
        raise BenchError(f"slew sweep has {sweep.size} points, not 3")
    if not np.all(np.isfinite(sweep)) or not sweep[0] * sweep[-1] < 0:
        raise BenchError(f"slew sweep does not source at one end and sink at the other: {sweep.tolist()}")
    return float(min(abs(sweep[0]), abs(sweep[-1])))


def code_parameters(run_folder, load):
    _, printed = simulate("codes", BENCHES / "model" / "codes.sp", run_folder, load)
    return lsb_and_carry({code: need(printed, f"out{code}_v", "codes") for code in (0, 31, 32, 63)})


def lsb_and_carry(out):
    """Mean step over the 63 codes, and the step from 31 to 32 less one LSB, in LSB.

    The steps are taken in the direction from code 0 to code 63, so that a mid-scale step against it
    reads as a carry error of more than one LSB.
    """
    values = [out.get(code) for code in (0, 31, 32, 63)]
    if any(value is None or not math.isfinite(value) for value in values):
        raise BenchError(f"codes: outputs at codes 0, 31, 32 and 63 needed, got {out}")
    span = out[63] - out[0]
    if span == 0:
        raise BenchError("codes: the output at code 63 equals that at code 0")
    lsb = abs(span) / 63
    step = (out[32] - out[31]) * math.copysign(1.0, span)
    return lsb, (step - lsb) / lsb


def comparator_offset(run_folder, load):
    _, printed = simulate("comparator", BENCHES / "comparator.sp", run_folder, load)
    return 1e-3 * need(printed, "offset_mv", "comparator")


def noise_parameters(run_folder, load):
    folder, _ = simulate("noise", BENCHES / "model" / "noise_density.sp", run_folder, load)
    spectrum = read_wrdata(folder / "density.txt")
    frequency = spectrum[next(iter(spectrum))]
    return model.fit_noise(frequency, column(spectrum, "inoise_spectrum"))


def thd_window(config=CONFIG):
    """Start and periods of the thd testbench's window, read from its post command in the configuration,
    so that the model's THD is compared on the record that the thd row reads."""
    try:
        with open(config, "rb") as handle:
            benches = tomllib.load(handle).get("bench", [])
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{config}: {error}") from error
    posts = [bench.get("post", "") for bench in benches if bench.get("name") == "thd"]
    if len(posts) != 1:
        raise BenchError(f"{config}: {len(posts)} thd testbenches, one wanted")
    words = shlex.split(posts[0])
    if "catcal.harmonics" not in words:
        raise BenchError(f"{config}: the thd testbench's post command runs no catcal.harmonics")
    try:
        args = harmonics.parser().parse_args(words[words.index("catcal.harmonics") + 1:])
    except SystemExit as error:
        raise BenchError(f"{config}: the thd testbench's post command does not parse") from error
    try:
        return parse_si(args.start), args.periods
    except ValueError as error:
        raise BenchError(f"{config}: the thd testbench's window: {error}") from error


def transistor_thd(run_folder, load):
    start, periods = thd_window()
    folder, _ = simulate("thd", BENCHES / "thd.sp", run_folder, load)
    waves = read_wrdata(folder / "thd.txt")
    time = waves[next(iter(waves))]
    return float(thd_dbc(time, column(waves, "v(out)"), model.SIGNAL_HZ, start, periods))


def integrate_cycles(rtl=ROOT / "rtl" / "catcal_ctrl.sv"):
    match = re.search(r"localparam\s+int\s+INTEGRATE_CYCLES\s*=\s*(\d+)\s*;", rtl.read_text())
    if not match:
        raise BenchError(f"{rtl}: no INTEGRATE_CYCLES")
    return int(match.group(1))


def thd_wanted(corner, corners):
    """Whether the transistor THD runs at this corner: corners is 'all' or names separated by commas."""
    names = [name.strip() for name in corners.split(",") if name.strip()]
    if not names:
        raise BenchError("--thd-corners names no corner")
    return names == ["all"] or corner in names


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's parameters from block simulations at one corner")
    parser.add_argument("--thd-corners", default="all",
                        help="corners, separated by commas, at which the transistor THD runs too, or 'all'")
    args = parser.parse_args(argv)

    try:
        run_folder = Path(environment("SIGNOFF_DIR"))
        corner_name = environment("SIGNOFF_CORNER")
        load = f"{model.LOAD_F * 1e12:g}p"
        transfer, gm, a0, slew_current = transfer_parameters(run_folder, load)
        lsb, carry = code_parameters(run_folder, load)
        white, corner = noise_parameters(run_folder, load)
        parameters = {
            "a0": a0,
            "gm_s": gm,
            "slew_current_a": slew_current,
            "lsb_v": lsb,
            "carry_lsb": carry,
            "comparator_offset_v": comparator_offset(run_folder, load),
            "integrate_s": integrate_cycles() / CLOCK_HZ,
            "noise_white_v2_hz": white,
            "noise_corner_hz": corner,
            "transfer": transfer.as_dict(),
        }
        path = run_folder / "parameters.json"
        path.write_text(json.dumps(parameters, indent=1) + "\n")
        arguments = [str(path)]
        if thd_wanted(corner_name, args.thd_corners):
            arguments += ["--thd-transistor", f"{transistor_thd(run_folder, load):.4f}"]
        else:
            print(f"transistor THD not simulated at {corner_name} (--thd-corners {args.thd_corners})")
    except (BenchError, FigureError, WaveformError, model.ParameterError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name in ("a0", "gm_s", "slew_current_a", "lsb_v", "carry_lsb", "comparator_offset_v", "integrate_s",
                 "noise_white_v2_hz", "noise_corner_hz"):
        print(f"parameter {name}: {parameters[name]:.6g}")
    return model.main(arguments)


if __name__ == "__main__":
    sys.exit(main())
