import os
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def resolve(path):
    """A relative path is taken in the run folder that signoff gives, if any."""
    path = Path(path)
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and run_folder and not path.exists():
        path = Path(run_folder) / path
    return path


def read_wrdata(path, ordered=True):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    ordered=False reads a table whose first column repeats, such as a nested dc sweep.
    """
    path = resolve(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    if len(names) < 2 or any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line is not a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    if ordered and np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise WaveformError(f"no vector {name}; have {', '.join(waves)}")
    return waves[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse_si(text):
    """'100k' -> 1e5, '2.4p' -> 2.4e-12, '15u' -> 1.5e-05."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = text.strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)
