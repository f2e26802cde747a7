import argparse
import sys

import numpy as np

from catcal.waveform import WaveformError, column, parse_si, read_wrdata


def mean_offset(time, output, reference, start, stop):
    """Mean of output - reference over [start, stop], by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    difference = np.interp(grid, time, output - reference)
    return np.trapezoid(difference, grid) / (stop - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop offset from a wrdata transient")
    parser.add_argument("file")
    parser.add_argument("--output", default="v(out)")
    parser.add_argument("--reference", default="v(vin)")
    parser.add_argument("--window", action="append", required=True, metavar="NAME:START:STOP",
                        help="figure name and time window, e.g. offset_after_mv:15u:16u")
    args = parser.parse_args(argv)

    try:
        waves = read_wrdata(args.file)
        time = waves[next(iter(waves))]
        output = column(waves, args.output)
        reference = column(waves, args.reference)
        results = []
        for window in args.window:
            name, start, stop = window.split(":")
            results.append((name, 1e3 * mean_offset(time, output, reference, parse_si(start), parse_si(stop))))
    except (WaveformError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {abs(value):.4f}")
        print(f"signed {name}: {value:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
