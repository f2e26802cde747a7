import argparse
import sys

import numpy as np

from catcal.waveform import WaveformError, column, parse_si, read_wrdata


def thd_dbc(time, signal, f0, start, periods, harmonics=10, points_per_period=1024):
    """THD of a transient over a whole number of periods, by FFT."""
    stop = start + periods / f0
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")

    count = periods * points_per_period
    grid = start + np.arange(count) / (f0 * points_per_period)
    samples = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2

    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise WaveformError("no fundamental in the window")
    bins = [h * periods for h in range(2, harmonics + 1) if h * periods < len(spectrum)]
    return 10 * np.log10(spectrum[bins].sum() / fundamental)


def parser():
    """The command line, which a testbench's post command in a configuration also holds."""
    result = argparse.ArgumentParser(description="THD of a wrdata transient")
    result.add_argument("file")
    result.add_argument("--signal", default="v(out)")
    result.add_argument("--f0", default="100k")
    result.add_argument("--start", required=True, help="window start, e.g. 30u")
    result.add_argument("--periods", type=int, default=2)
    result.add_argument("--name", default="thd_dbc")
    return result


def main(argv=None):
    args = parser().parse_args(argv)

    try:
        waves = read_wrdata(args.file)
        time = waves[next(iter(waves))]
        value = thd_dbc(time, column(waves, args.signal), parse_si(args.f0), parse_si(args.start), args.periods)
    except (WaveformError, ValueError) as error:
        print(f"harmonics: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
