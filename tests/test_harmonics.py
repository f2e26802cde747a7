from pathlib import Path

import numpy as np
import pytest

from catcal import harmonics
from catcal.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, time, **vectors):
    names = ["time"] + list(vectors)
    rows = np.column_stack([time] + list(vectors.values()))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return path


def tone(time, f0, second=0.0, third=0.0):
    phase = 2 * np.pi * f0 * time
    return 0.9 + 0.25 * (np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase - 1.1))


def uneven_time(stop, steps):
    rng = np.random.default_rng(7)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, steps))))
    return time * stop / time[-1]


def test_known_harmonics():
    time = np.linspace(0, 30e-6, 60001)
    signal = tone(time, 100e3, second=1e-3, third=5e-4)
    expected = 20 * np.log10(np.hypot(1e-3, 5e-4))
    assert harmonics.thd_dbc(time, signal, 100e3, 10e-6, 2) == pytest.approx(expected, abs=0.05)


def test_uneven_steps_as_from_a_transient():
    time = uneven_time(30e-6, 20000)
    signal = tone(time, 100e3, second=3e-4)
    assert harmonics.thd_dbc(time, signal, 100e3, 10e-6, 2) == pytest.approx(20 * np.log10(3e-4), abs=0.1)


def test_only_the_window_counts():
    time = np.linspace(0, 40e-6, 80001)
    signal = np.where(time < 20e-6, tone(time, 100e3, second=0.1), tone(time, 100e3, second=1e-3))
    late = harmonics.thd_dbc(time, signal, 100e3, 20e-6, 2)
    early = harmonics.thd_dbc(time, signal, 100e3, 0.0, 2)
    assert late == pytest.approx(-60.0, abs=0.05)
    assert early == pytest.approx(-20.0, abs=0.05)


def test_command_prints_figure(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 30001)
    path = write_wrdata(tmp_path / "thd.txt", time, **{"v(out)": tone(time, 100e3, third=2e-3)})
    assert harmonics.main([str(path), "--start", "10u", "--periods", "2"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "thd_dbc"
    assert float(value) == pytest.approx(20 * np.log10(2e-3), abs=0.05)


def test_window_beyond_record(tmp_path):
    time = np.linspace(0, 15e-6, 1001)
    with pytest.raises(WaveformError, match="outside the record"):
        harmonics.thd_dbc(time, tone(time, 100e3), 100e3, 10e-6, 2)


def test_missing_file_fails(tmp_path, capsys):
    assert harmonics.main([str(tmp_path / "none.txt"), "--start", "0"]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert harmonics.main([str(CASES / "garbled_wrdata.txt"), "--start", "0"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_vector_fails(tmp_path, capsys):
    time = np.linspace(0, 30e-6, 301)
    path = write_wrdata(tmp_path / "thd.txt", time, **{"v(in)": tone(time, 100e3)})
    assert harmonics.main([str(path), "--start", "10u"]) == 1
    assert "no vector v(out)" in capsys.readouterr().err
