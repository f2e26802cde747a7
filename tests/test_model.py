import json
import math
from pathlib import Path

import numpy as np
import pytest

from catcal import model, model_bench


def linear_transfer(gm=1e-3, conductance=1e-5, square=0.0):
    vid = np.repeat(np.linspace(-6e-3, 6e-3, 7), 15)
    vo = np.tile(np.linspace(0.55, 1.25, 15), 7)
    x = vo - model.SIGNAL_VCM
    return model.Transfer.fit(vid, vo, gm * vid - conductance * x - square * x**2)


def test_gain_error_of_a0():
    assert model.gain_error(99.0) == pytest.approx(0.01)


def test_integration_gain_short_and_long():
    # short against rout CL: Gm T / CL
    assert model.integration_gain(1e6, 1e-3, 1e-12, 1e-7) == pytest.approx(100.0, rel=1e-3)
    # long: the DC gain
    assert model.integration_gain(50.0, 1e-3, 1e-12, 1e-3) == pytest.approx(50.0)


def test_residual_adds_magnitudes():
    # half an LSB, 5 mV over a gain of 100, and a carry of -0.1 LSB
    assert model.residual_offset(1e-3, -5e-3, 100.0, -0.1) == pytest.approx(0.65e-3)


def test_slew_rate():
    assert model.slew_rate(80e-6, 2.4e-12) == pytest.approx(33.33e6, rel=1e-3)


def test_integrated_noise_white_and_flicker():
    white = 1e-16
    assert model.integrated_noise(white, 0.0) == pytest.approx(math.sqrt(white * 9.999e6))
    flicker = white * 1e4 * math.log(1e4)
    assert model.integrated_noise(white, 1e4) == pytest.approx(math.sqrt(white * 9.999e6 + flicker))


def test_noise_fit_recovers_floor_and_corner():
    frequency = np.logspace(3, 7, 81)
    density = np.sqrt(4e-16 * (1 + 5e4 / frequency))
    white, corner = model.fit_noise(frequency, density)
    assert white == pytest.approx(4e-16, rel=1e-6)
    assert corner == pytest.approx(5e4, rel=1e-6)


def test_noise_fit_refuses_a_falling_floor():
    frequency = np.logspace(3, 7, 21)
    with pytest.raises(model.ParameterError):
        model.fit_noise(frequency, np.sqrt(1e-16 * (frequency / 1e3) ** -2))


def test_dynamic_range_of_full_scale_sine():
    # 0.5 Vpp is 176.8 mVrms
    assert model.dynamic_range_db(1e-4) == pytest.approx(64.95, abs=0.01)


def test_transfer_fit_recovers_gm_and_conductance():
    transfer = linear_transfer()
    assert transfer.gm() == pytest.approx(1e-3, rel=1e-6)
    assert transfer.output_conductance() == pytest.approx(1e-5, rel=1e-6)


def test_linear_buffer_has_no_distortion():
    assert model.buffer_thd_dbc(linear_transfer(), 0.5)[0] < -120


def test_second_order_conductance_gives_known_second_harmonic():
    # gm (u - x) = g0 x + g2 x^2 gives HD2 = g2 A / (2 (gm + g0)) for a peak A, at low frequency
    gm, g0, g2, peak = 1e-3, 1e-5, 1e-4, 0.25
    expected = 20 * math.log10(g2 * peak / (2 * (gm + g0)))
    thd = model.buffer_thd_dbc(linear_transfer(gm, g0, g2), 2 * peak)[0]
    assert thd == pytest.approx(expected, abs=0.3)


def test_distortion_rises_with_amplitude():
    thd = model.buffer_thd_dbc(linear_transfer(square=1e-4), [0.2, 0.4])
    assert thd[1] - thd[0] == pytest.approx(20 * math.log10(2), abs=0.3)


def parameters(**changes):
    values = {
        "a0": 100.0, "gm_s": 8e-4, "slew_current_a": 7e-5, "lsb_v": 7e-4, "carry_lsb": 0.0,
        "comparator_offset_v": 0.0, "integrate_s": 8e-7, "noise_white_v2_hz": 2.5e-16,
        "noise_corner_hz": 1e5, "transfer": linear_transfer().as_dict(),
    }
    values.update(changes)
    return values


def test_figures_from_a_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    results = model.figures(model.read_parameters(path))
    assert results["residual_mv"] == pytest.approx(0.35)
    assert results["gain_error_pct"] == pytest.approx(100 / 101)
    assert results["slew_v_per_us"] == pytest.approx(29.17, rel=1e-3)


def test_main_prints_thd_error(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    assert model.main([str(path), "--thd-transistor", "-70"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["thd_error_db"]) == pytest.approx(abs(float(printed["thd_model_dbc"]) + 70))


def test_missing_parameter_file_fails(tmp_path):
    assert model.main([str(tmp_path / "absent.json")]) == 1


@pytest.mark.parametrize("text", [
    "{ not json",
    "[1, 2]",
    json.dumps({key: value for key, value in parameters().items() if key != "lsb_v"}),
    json.dumps(parameters(lsb_v="0.7m")),
    json.dumps(parameters(a0=float("nan"))),
    json.dumps(parameters(transfer={"coefficients": [[1.0]], "vid_scale": 1, "vo_centre": 0.9, "vo_scale": 1})),
    json.dumps(parameters(transfer="table")),
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(model.ParameterError):
        model.read_parameters(path)


def test_integrate_cycles_read_from_the_controller():
    assert model_bench.integrate_cycles() == 8


def test_integrate_cycles_missing_fails(tmp_path):
    rtl = tmp_path / "catcal_ctrl.sv"
    rtl.write_text("module catcal_ctrl; endmodule\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.integrate_cycles(rtl)


def test_search_rounds_to_the_nearest_code():
    lsb = 1e-3
    residual = model.search_residual(np.array([5.3, 5.7, -5.3, 0.0]) * lsb, 0.0, 100.0, lsb)
    assert residual / lsb == pytest.approx([0.3, -0.3, -0.3, 0.0], abs=1e-9)


def test_search_sees_the_comparator_through_the_gain():
    # 30 mV of comparator offset over a gain of 100 reads as 0.3 LSB more offset
    lsb = 1e-3
    residual = model.search_residual(5.3 * lsb, 30e-3, 100.0, lsb)
    assert residual / lsb == pytest.approx(-0.7, abs=1e-9)


def test_search_runs_out_of_range():
    lsb = 1e-3
    assert model.search_residual(40 * lsb, 0.0, 100.0, lsb) / lsb == pytest.approx(9.0)
    assert model.search_residual(-40 * lsb, 0.0, 100.0, lsb) / lsb == pytest.approx(-8.0)


def test_carry_error_widens_the_step_at_mid_scale():
    # a step of 1.4 LSB from code 31 to 32 leaves up to 0.9 LSB on its lower side
    lsb = 1e-3
    residual = model.search_residual(np.array([0.2, -0.2]) * lsb, 0.0, 100.0, lsb, carry_lsb=0.4)
    assert residual / lsb == pytest.approx([-0.2, 0.8], abs=1e-9)


def test_calibration_yield_of_a_clean_search():
    fraction, residual = model.calibration_yield(0.0, 3e-3, 0.0, 0.0, 0.0, 100.0, 0.7e-3, draws=2000)
    assert fraction == 1.0
    assert np.max(np.abs(residual)) <= 0.35e-3 + 1e-12
    fraction, _ = model.calibration_yield(0.0, 3e-3, 0.0, 0.0, 0.0, 100.0, 2.5e-3, draws=2000)
    assert 0.7 < fraction < 0.9


@pytest.mark.parametrize("sweep", [[-7e-5, 1e-6, 9e-5], [9e-5, 1e-6, -7e-5], [7e-5, 0.0, -9e-5], [-9e-5, 0.0, 7e-5]])
def test_slew_current_is_the_smaller_end(sweep):
    assert model_bench.slew_current(sweep) == pytest.approx(7e-5)


@pytest.mark.parametrize("sweep", [[-7e-5, 9e-5], [-7e-5, 0.0, 1e-5, 9e-5], [-7e-5, 0.0, float("nan")],
                                   [7e-5, 0.0, 9e-5], [0.0, 0.0, 9e-5], []])
def test_garbled_slew_sweep_fails(sweep):
    with pytest.raises(model_bench.BenchError):
        model_bench.slew_current(sweep)


def outputs(lsb, carry, rising=True):
    """Outputs at codes 0, 31, 32 and 63 for a given LSB and carry error, rising or falling with the code."""
    sign = 1.0 if rising else -1.0
    out = {0: 0.88, 31: 0.88 + sign * 31 * lsb}
    out[32] = out[31] + sign * (1 + carry) * lsb
    out[63] = out[32] + sign * (63 - 32 - carry) * lsb
    return out


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("carry", [0.1, -0.2])
def test_lsb_and_carry_in_both_directions(rising, carry):
    lsb, found = model_bench.lsb_and_carry(outputs(7e-4, carry, rising))
    assert lsb == pytest.approx(7e-4, rel=1e-9)
    assert found == pytest.approx(carry, abs=1e-9)


def test_a_step_against_the_slope_is_a_carry_of_more_than_one_lsb():
    # out rises 0.7 mV a code but falls 0.35 mV from 31 to 32
    out = {0: 0.88, 31: 0.88 + 31 * 7e-4, 63: 0.88 + 63 * 7e-4}
    out[32] = out[31] - 3.5e-4
    lsb, carry = model_bench.lsb_and_carry(out)
    assert lsb == pytest.approx(7e-4)
    assert carry == pytest.approx(-1.5)


@pytest.mark.parametrize("out", [
    {0: 0.88, 31: 0.90, 32: 0.901},
    {0: 0.88, 31: 0.90, 32: float("nan"), 63: 0.92},
    {0: 0.88, 31: 0.90, 32: 0.901, 63: 0.88},
])
def test_garbled_code_outputs_fail(out):
    with pytest.raises(model_bench.BenchError):
        model_bench.lsb_and_carry(out)


@pytest.mark.parametrize("corner, corners, wanted", [
    ("tt", "tt", True), ("ss_cold", "tt", False), ("ss_cold", "all", True), ("ss_hot", "tt,ss_hot", True),
    ("ff_cold", "tt, ss_hot", False),
])
def test_transistor_thd_runs_at_the_named_corners(corner, corners, wanted):
    assert model_bench.thd_wanted(corner, corners) is wanted


@pytest.mark.parametrize("corners", ["", " , "])
def test_no_thd_corner_fails(corners):
    with pytest.raises(model_bench.BenchError):
        model_bench.thd_wanted("tt", corners)


CASES = Path(__file__).resolve().parent / "cases"


def test_thd_window_is_read_from_the_thd_testbench():
    assert model_bench.thd_window(CASES / "thd_window.toml") == (pytest.approx(3e-6), 2)


def test_thd_window_of_the_project_parses():
    start, periods = model_bench.thd_window()
    assert start > 0 and periods >= 1


@pytest.mark.parametrize("case", ["thd_window_no_harmonics.toml", "centroid_abba.tcl"])
def test_thd_window_without_one_fails(case):
    with pytest.raises(model_bench.BenchError):
        model_bench.thd_window(CASES / case)
