import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from catcal.harmonics import thd_dbc

# the specification's signal, load and noise band
SIGNAL_VCM = 0.9
SIGNAL_VPP = 0.5
SIGNAL_HZ = 100e3
LOAD_F = 2.4e-12
NOISE_BAND_HZ = (1e3, 10e6)

# order of the transfer fit in the differential input and in the output level
VID_ORDER = 3
VO_ORDER = 6

PARAMETERS = {
    "a0": "DC loop gain of the unity-gain buffer, Gm over the output conductance, from the transfer table",
    "gm_s": "transconductance at zero differential input and 0.9 V out, from the transfer table",
    "slew_current_a": "smaller of the output currents at +-0.4 V differential input, from the transfer sweep",
    "lsb_v": "output step of one code, (out at code 0 - out at code 63) / 63, closed loop",
    "carry_lsb": "step from code 31 to 32 less one LSB, in LSB",
    "comparator_offset_v": "trip point of the comparator by bisection, kickback of the real loads included",
    "integrate_s": "open-loop integration time of one bit, the controller's INTEGRATE_CYCLES clock periods",
    "noise_white_v2_hz": "white floor of the input-referred density, fitted to the .noise spectrum",
    "noise_corner_hz": "1/f corner of the input-referred density, fitted to the .noise spectrum",
    "transfer": "output current against differential input and output level, with its fit window",
}


class ParameterError(Exception):
    pass


class Transfer:
    """Large-signal output current of the OTA in its unity-gain loop, I(vid, vo).

    A polynomial in vid and vo, fitted by least squares to a DC table swept with the output held by a
    source and the inverting input following it, as the feedback switch makes it.
    """

    def __init__(self, coefficients, vid_scale, vo_centre, vo_scale):
        self.coefficients = np.asarray(coefficients, dtype=float)
        self.vid_scale = vid_scale
        self.vo_centre = vo_centre
        self.vo_scale = vo_scale

    @classmethod
    def fit(cls, vid, vo, current):
        vid = np.asarray(vid, dtype=float)
        vo = np.asarray(vo, dtype=float)
        vid_scale = float(np.max(np.abs(vid)))
        vo_centre = float((vo.max() + vo.min()) / 2)
        vo_scale = float((vo.max() - vo.min()) / 2)
        if vid_scale <= 0 or vo_scale <= 0:
            raise ParameterError("transfer table spans no input or no output range")
        basis = _basis(vid / vid_scale, (vo - vo_centre) / vo_scale)
        coefficients, *_ = np.linalg.lstsq(basis, np.asarray(current, dtype=float), rcond=None)
        return cls(coefficients.reshape(VID_ORDER + 1, VO_ORDER + 1), vid_scale, vo_centre, vo_scale)

    def current(self, vid, vo):
        x = np.asarray(vid, dtype=float) / self.vid_scale
        y = (np.asarray(vo, dtype=float) - self.vo_centre) / self.vo_scale
        return np.polynomial.polynomial.polyval2d(x, y, self.coefficients)

    def gm(self, vo=SIGNAL_VCM, step=1e-4):
        return float((self.current(step, vo) - self.current(-step, vo)) / (2 * step))

    def output_conductance(self, vo=SIGNAL_VCM, step=1e-3):
        return float(-(self.current(0.0, vo + step) - self.current(0.0, vo - step)) / (2 * step))

    def as_dict(self):
        return {"coefficients": self.coefficients.tolist(), "vid_scale": self.vid_scale,
                "vo_centre": self.vo_centre, "vo_scale": self.vo_scale}


def _basis(x, y):
    columns = [x**i * y**j for i in range(VID_ORDER + 1) for j in range(VO_ORDER + 1)]
    return np.column_stack(columns)


# gain error of the unity-gain buffer: out/in = A0 / (1 + A0)
def gain_error(a0):
    return 1.0 / (1.0 + a0)


# open-loop gain reached while one bit integrates: the output of a Gm into CL with rout = A0/Gm,
# A0 (1 - exp(-T Gm / (A0 CL))), which tends to Gm T / CL when T is short against the output's tau
def integration_gain(a0, gm, load, integrate):
    return a0 * (1.0 - math.exp(-integrate * gm / (a0 * load)))


# deterministic residual after the search: the half-LSB unit centres the quantisation on zero, so
# the last step leaves at most half an LSB; the comparator's offset reaches the input divided by the
# gain reached while integrating; a carry error at mid-scale adds directly
def residual_offset(lsb, comparator_offset, gain, carry_lsb):
    return lsb / 2 + abs(comparator_offset) / gain + abs(carry_lsb) * lsb


# the search, MSB first from code 32: a bit is kept while the output integrates above vcm, that is
# while offset + LSB/2 (the half unit) + comparator / gain still exceeds the trim; the carry error
# rides on bit 5, and the residual is what the trim leaves in normal mode, half unit off
def trim(code, lsb, carry_lsb):
    return (code - 32) * lsb + np.where(code >= 32, carry_lsb * lsb, 0.0)


def search_residual(offset, comparator_offset, gain, lsb, carry_lsb=0.0):
    offset = np.asarray(offset, dtype=float)
    seen = offset + lsb / 2 + np.asarray(comparator_offset, dtype=float) / gain
    code = np.zeros(np.broadcast(offset, seen, carry_lsb).shape, dtype=int)
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        code = np.where(seen > trim(trial, lsb, carry_lsb), trial, code)
    return offset - trim(code, lsb, carry_lsb)


def calibration_yield(offset_mean, offset_sigma, comparator_mean, comparator_sigma, carry_sigma, gain, lsb,
                      limit=1e-3, draws=100000, seed=1):
    """Fraction of seeded offset draws that the search trims to within the limit."""
    rng = np.random.default_rng(seed)
    offset = rng.normal(offset_mean, offset_sigma, draws)
    comparator = rng.normal(comparator_mean, comparator_sigma, draws)
    carry = rng.normal(0.0, carry_sigma, draws)
    residual = search_residual(offset, comparator, gain, lsb, carry)
    return float(np.mean(np.abs(residual) <= limit)), residual


# slew of the load by the largest current that the mirrors can deliver
def slew_rate(current, load):
    return current / load


# input-referred density S(f) = Sw (1 + fc / f), integrated over the band
def integrated_noise(white, corner, band=NOISE_BAND_HZ):
    low, high = band
    return math.sqrt(white * ((high - low) + corner * math.log(high / low)))


def fit_noise(frequency, density):
    """Least-squares fit of Sw + Sw fc / f to a power density, in relative error."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    weights = 1.0 / power
    basis = np.column_stack([np.ones_like(frequency), 1.0 / frequency]) * weights[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white <= 0 or flicker < 0:
        raise ParameterError(f"noise fit gives a floor of {white:g} and a 1/f term of {flicker:g}")
    return float(white), float(flicker / white)


# dynamic range: the full-scale sine's rms over the integrated input noise
def dynamic_range_db(noise_rms, vpp=SIGNAL_VPP):
    return 20 * math.log10(vpp / (2 * math.sqrt(2)) / noise_rms)


def buffer_response(transfer, amplitude, frequency=SIGNAL_HZ, load=LOAD_F, periods=4, steps=2048):
    """Output of the unity-gain buffer: CL dvo/dt = I(vin - vo, vo), integrated by RK4 from rest.

    amplitude may be an array, one waveform a row.
    """
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    step = 1.0 / (frequency * steps)
    time = np.arange(periods * steps + 1) * step
    source = SIGNAL_VCM + np.outer(amplitude / 2, np.sin(2 * np.pi * frequency * time))

    def slope(vin, vo):
        return transfer.current(vin - vo, vo) / load

    vo = np.full(amplitude.shape, SIGNAL_VCM - transfer.current(0.0, SIGNAL_VCM) / transfer.output_conductance())
    out = np.empty_like(source)
    out[:, 0] = vo
    for index in range(len(time) - 1):
        vin = source[:, index]
        vin_mid = (vin + source[:, index + 1]) / 2
        k1 = slope(vin, vo)
        k2 = slope(vin_mid, vo + step / 2 * k1)
        k3 = slope(vin_mid, vo + step / 2 * k2)
        k4 = slope(source[:, index + 1], vo + step * k3)
        vo = vo + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        out[:, index + 1] = vo
    return time, out


def buffer_thd_dbc(transfer, amplitude, frequency=SIGNAL_HZ, load=LOAD_F):
    amplitudes = np.atleast_1d(amplitude)
    periods = 4
    time, out = buffer_response(transfer, amplitudes, frequency, load, periods)
    start = (periods - 2) / frequency
    return np.array([thd_dbc(time, row, frequency, start, 2) for row in out])


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    for name in PARAMETERS:
        if name == "transfer":
            continue
        value = parameters[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} is not a number")
    transfer = parameters["transfer"]
    try:
        parameters["transfer"] = Transfer(transfer["coefficients"], transfer["vid_scale"],
                                          transfer["vo_centre"], transfer["vo_scale"])
    except (KeyError, TypeError, ValueError):
        raise ParameterError(f"{path}: transfer is not a fitted polynomial") from None
    if parameters["transfer"].coefficients.shape != (VID_ORDER + 1, VO_ORDER + 1):
        raise ParameterError(f"{path}: transfer has {parameters['transfer'].coefficients.shape} coefficients")
    return parameters


def figures(parameters, load=LOAD_F):
    transfer = parameters["transfer"]
    a0 = parameters["a0"]
    gain = integration_gain(a0, parameters["gm_s"], load, parameters["integrate_s"])
    noise = integrated_noise(parameters["noise_white_v2_hz"], parameters["noise_corner_hz"])
    return {
        "a0_db": 20 * math.log10(a0),
        "gain_error_pct": 100 * gain_error(a0),
        "integration_gain": gain,
        "residual_mv": 1e3 * residual_offset(parameters["lsb_v"], parameters["comparator_offset_v"], gain,
                                             parameters["carry_lsb"]),
        "slew_v_per_us": 1e-6 * slew_rate(parameters["slew_current_a"], load),
        "noise_uvrms": 1e6 * noise,
        "dr_db": dynamic_range_db(noise),
        "thd_model_dbc": float(buffer_thd_dbc(transfer, SIGNAL_VPP)[0]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="behavioural model of catcal_ota from block parameters")
    parser.add_argument("parameters", help="JSON file of the block simulations' parameters")
    parser.add_argument("--thd-transistor", type=float, help="transistor THD at the same corner, dBc")
    args = parser.parse_args(argv)

    try:
        parameters = read_parameters(args.parameters)
        results = figures(parameters)
    except ParameterError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if args.thd_transistor is not None:
        results["thd_transistor_dbc"] = args.thd_transistor
        results["thd_error_db"] = abs(results["thd_model_dbc"] - args.thd_transistor)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
