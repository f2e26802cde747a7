#!/usr/bin/env python3
"""Draw the datasheet's curves from the runs of datasheet/figures.py into doc/."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "datasheet"))

from catcal.waveform import WaveformError, column, read_wrdata  # noqa: E402
from figures import AMPLITUDES, CURVE_RUNS, collect_runs, find_run  # noqa: E402

DOC = ROOT / "doc"
SIZE = (8, 5)
DPI = 100
MAX_BYTES = 120_000


class PlotError(Exception):
    pass


def curve_runs():
    return {bench: collect_runs(bench, corners) for bench, corners, _ in CURVE_RUNS}


def data_of(runs, bench, file, corner, **parameters):
    run = find_run(runs[bench], corner, **parameters)
    if run is None:
        raise PlotError(f"no {bench} run at {corner}, {parameters}")
    if not run["extracted"]:
        raise PlotError(f"{bench} at {corner}, {parameters}: the run did not simulate the extracted core")
    return read_wrdata(run["folder"] / file)


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)")


def loop_gain(runs):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for load in ["1.6p", "2.4p"]:
        waves = data_of(runs, "loop_gain", "loop_gain.txt", "tt", cload=load)
        frequency = waves["frequency"]
        label = f"{load.rstrip('p')} pF"
        gain_axes.semilogx(frequency, column(waves, "loop_db"), label=label)
        phase_axes.semilogx(frequency, column(waves, "loop_deg"), label=label)
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (°)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title("Unity-gain loop gain at tt, extracted core")
    gain_axes.legend()
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    save(figure, "loop_gain.png")


def noise_density(runs):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in ["tt", "ss_hot"]:
        waves = data_of(runs, "noise_density", "noise_density.txt", corner, cload="2p")
        axes.loglog(waves["frequency"], column(waves, "inoise_spectrum") * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/√Hz)")
    axes.set_title("Input-referred noise density, unity gain into 2 pF, extracted core")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    save(figure, "noise_density.png")


def calibration(runs):
    waves = data_of(runs, "calibration", "calibration.txt", "tt", cload="2.4p")
    time = waves["time"] * 1e6
    grid = np.arange(time[0], time[-1], 0.005)
    supply = np.max(column(waves, "v(cal_en)"))
    bits = [np.interp(grid, time, column(waves, f"v(c{bit})")) > supply / 2 for bit in range(6)]
    code = sum(bit_value.astype(int) << bit for bit, bit_value in enumerate(bits))

    figure, (volts, codes, flags) = plt.subplots(3, 1, figsize=SIZE, sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    volts.plot(grid, np.interp(grid, time, column(waves, "v(out)")), label="out")
    volts.plot(grid, np.interp(grid, time, column(waves, "v(vcm)")), label="vcm", linestyle="--")
    volts.set_ylabel("V")
    volts.legend(loc="lower right")
    volts.set_title("Power-up and calibration at tt, 2.4 pF, extracted core")
    codes.step(grid, code, where="post")
    codes.set_ylabel("code")
    codes.set_ylim(-2, 66)
    flags.plot(grid, np.interp(grid, time, column(waves, "v(cal_en)")), label="cal_en")
    flags.plot(grid, np.interp(grid, time, column(waves, "v(done)")), label="done")
    flags.set_ylabel("V")
    flags.set_xlabel("time (µs)")
    flags.legend(loc="upper left")
    for axes in (volts, codes, flags):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, "calibration.png")


def thd_points(runs):
    points = []
    for amplitude in AMPLITUDES:
        run = find_run(runs["thd_amplitude"], "tt", amp=amplitude, cload="2.4p")
        if run is None or "thd_dbc" not in run["figures"] or not run["extracted"]:
            raise PlotError(f"no extracted THD at tt for {amplitude} Vpp")
        points.append((float(amplitude), run["figures"]["thd_dbc"]))
    return points


def thd_amplitude(transistor, others=()):
    """THD against amplitude. others holds (label, [(amplitude_vpp, thd_dbc), ...]) curves, such as a model's."""
    figure, axes = plt.subplots(figsize=SIZE)
    curves = [("transistors, extracted core", transistor), *others]
    for label, points in curves:
        amplitude, thd = np.array(sorted(points)).T
        axes.plot(amplitude, thd, marker="o", label=label)
    axes.set_xlabel("amplitude (Vpp), centred at 0.9 V")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD at 100 kHz against amplitude, unity gain into 2.4 pF at tt")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    save(figure, "thd_amplitude.png")


def model_record():
    path = ROOT / "build" / "yield" / "yield.json"
    if not path.is_file():
        raise PlotError(f"{path.relative_to(ROOT)} is missing: run make yield first")
    return json.loads(path.read_text())


def model_thd(record):
    return [("model, fitted transfer at tt", list(zip(record["amplitudes_vpp"], record["thd_dbc"]["tt"])))]


def calibration_yield(record):
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.linspace(0, 1.0, 51)
    for corner, residual in record["residual_mv"].items():
        label = f"{corner}, yield {100 * record['yield'][corner]:.2f} %"
        axes.hist(np.clip(residual, 0, 1.0), bins=bins, histtype="step", linewidth=1.5, label=label)
    axes.axvline(1.0, color="grey", linewidth=1)
    axes.set_xlabel("|offset after trim| (mV), model")
    axes.set_ylabel("draws")
    axes.set_title("Offset left by the search over seeded offset draws, model")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    save(figure, "calibration_yield.png")


def main():
    runs = curve_runs()
    try:
        record = model_record()
        loop_gain(runs)
        noise_density(runs)
        calibration(runs)
        thd_amplitude(thd_points(runs), model_thd(record))
        calibration_yield(record)
    except (PlotError, WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
