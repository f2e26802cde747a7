import numpy as np
import pytest

from catcal import offset
from catcal.waveform import WaveformError
from test_harmonics import CASES, write_wrdata


def record(tmp_path, out_minus_in):
    time = np.linspace(0, 20e-6, 4001)
    vin = 0.9 + np.zeros_like(time)
    ripple = 2e-4 * np.sin(2 * np.pi * 10e6 * time)
    vout = vin + np.where(time < 10e-6, out_minus_in[0], out_minus_in[1]) + ripple
    return write_wrdata(tmp_path / "system.txt", time, **{"v(out)": vout, "v(vin)": vin})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_known_offsets_and_their_windows(tmp_path, capsys):
    path = record(tmp_path, (6.2e-3, -0.35e-3))
    assert offset.main([str(path), "--window", "offset_before_mv:4u:8u", "--window", "offset_after_mv:12u:16u"]) == 0
    out = capsys.readouterr().out
    assert figures(out) == pytest.approx({"offset_before_mv": 6.2, "offset_after_mv": 0.35}, abs=1e-3)
    assert "signed offset_after_mv: -0.3500" in out
    assert "signed offset_before_mv: +6.2000" in out


def test_sign_follows_output_minus_input():
    time = np.linspace(0, 1e-6, 11)
    vin = np.full_like(time, 0.9)
    assert offset.mean_offset(time, vin + 1e-3, vin, 0, 1e-6) == pytest.approx(1e-3)
    assert offset.mean_offset(time, vin, vin + 1e-3, 0, 1e-6) == pytest.approx(-1e-3)


def test_window_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert offset.mean_offset(time, value, np.zeros(4), 0.5, 2.5) == pytest.approx(0.875)


def test_window_outside_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError, match="outside the record"):
        offset.mean_offset(time, time, time, 0.5e-6, 2e-6)


def test_missing_file_fails(tmp_path, capsys):
    assert offset.main([str(tmp_path / "none.txt"), "--window", "offset_after_mv:0:1u"]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert offset.main([str(CASES / "garbled_wrdata.txt"), "--window", "offset_after_mv:0:1u"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_short_row_fails(tmp_path, capsys):
    path = tmp_path / "short.txt"
    path.write_text("time v(out) v(vin)\n0 0.9 0.9\n1e-6 0.9\n")
    assert offset.main([str(path), "--window", "offset_after_mv:0:1u"]) == 1
    assert "2 columns, header has 3" in capsys.readouterr().err
