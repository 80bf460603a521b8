"""The model's fitted parameters as the bench prints them, and read back from its log."""
import math

import numpy as np

from fit import HOLD_DEGREE, SINK_DEGREE, TRANSFER_DEGREE, TRANSFER_HIGH, TRANSFER_LOW
from held import InverseTransfer, ModelError
from records import RecordError
from spicerun import read_figures

TRANSFER = [f"ota_vin_c{index:02d}_uv" for index in range(TRANSFER_DEGREE + 1)]
SINK = ["sink_i_ua", "sink_g_ua_per_v", "sink_g2_ua_per_v2", "sink_g3_ua_per_v3"][:SINK_DEGREE + 1]
HOLD = ["q_hold_fc", "q_hold_1_fc_per_v", "q_hold_2_fc_per_v2"][:HOLD_DEGREE + 1]

# printed name, the model's key and the scale from the printed unit to SI
SCALAR = [
    ("cs_ff", "cs", 1e-15),
    ("cf_ff", "cf", 1e-15),
    ("cp_ff", "cp", 1e-15),
    ("c_ota_ff", "c_ota", 1e-15),
    ("c_amp_ff", "c_amp", 1e-15),
    ("c_hold_ff", "c_hold", 1e-15),
    ("ota_gm_ua_per_v", "gm", 1e-6),
    ("slew_rise_ua", "slew_rise", 1e-6),
    ("slew_fall_ua", "slew_fall", 1e-6),
    ("q_az_fc", "q_az", 1e-15),
    ("ota_noise_nv", "ota_noise", 1e-9),
    ("ota_noise_corner_khz", "ota_corner", 1e3),
    ("col_noise_nv", "column_noise", 1e-9),
    ("col_noise_corner_khz", "column_corner", 1e3),
    ("col_pole_mhz", "column_pole", 1e6),
    ("t_bias_ok_us", "bias_ok", 1e-6),
    ("t_lines_us", "settled", 1e-6),
    ("temp_c", "temperature", 1.0),
]
SERIES = [(TRANSFER, "transfer", 1e-6), (SINK, "sink", 1e-6), (HOLD, "q_hold", 1e-15)]
NAMES = [name for name, _, _ in SCALAR] + [name for names, _, _ in SERIES for name in names]

UNITS = {
    "cs_ff": "fF", "cf_ff": "fF", "cp_ff": "fF", "c_ota_ff": "fF", "c_amp_ff": "fF", "c_hold_ff": "fF",
    "ota_gm_ua_per_v": "uA/V", "slew_rise_ua": "uA", "slew_fall_ua": "uA", "q_az_fc": "fC",
    "ota_noise_nv": "nV/rtHz", "ota_noise_corner_khz": "kHz", "col_noise_nv": "nV/rtHz",
    "col_noise_corner_khz": "kHz", "col_pole_mhz": "MHz", "t_bias_ok_us": "us", "t_lines_us": "us", "temp_c": "C",
    **{name: "uV" for name in TRANSFER},
    **dict(zip(SINK, ["uA", "uA/V", "uA/V^2", "uA/V^3"])),
    **dict(zip(HOLD, ["fC", "fC/V", "fC/V^2"])),
    "ota_gain_db": "dB", "ota_gain_mid_db": "dB", "ota_gain_min_db": "dB", "vos_mv": "mV", "beta": "",
    "ugf_mhz": "MHz", "ugf_az_mhz": "MHz", "slew_v_per_us": "V/us", "wake_us": "us",
    "offset_mv": "mV", "injection_az_mv": "mV", "gain_error_mv": "mV", "injection_hold_mv": "mV",
    "settling_uv": "uV", "col_step_model_mv": "mV", "col_step_tran_mv": "mV", "vout_model_v": "V",
    "vout_tran_v": "V", "agree_mv": "mV",
}


def figures(parameters):
    """{printed name: value} of every fitted parameter."""
    printed = {name: parameters[key] / scale for name, key, scale in SCALAR}
    for names, key, scale in SERIES:
        values = parameters[key]
        if len(values) != len(names):
            raise ModelError(f"{key} has {len(values)} coefficients, {len(names)} expected")
        printed.update({name: value / scale for name, value in zip(names, values)})
    return printed


def from_figures(printed):
    """The model's parameters from printed figures; every name must be there and finite."""
    missing = [name for name in NAMES if name not in printed]
    if missing:
        raise ModelError(f"no figure {', '.join(missing)}")
    bad = [name for name in NAMES if not math.isfinite(printed[name])]
    if bad:
        raise ModelError(f"figures that are not finite: {', '.join(bad)}")
    parameters = {key: printed[name] * scale for name, key, scale in SCALAR}
    for names, key, scale in SERIES:
        parameters[key] = np.array([printed[name] * scale for name in names])
    parameters["inverse"] = InverseTransfer(parameters["transfer"], TRANSFER_LOW, TRANSFER_HIGH)
    parameters["kelvin"] = parameters["temperature"] + 273.15
    return parameters


def read_log(path):
    """{name: value} of the name = value lines of a log. A line of that form whose value is not a number fails."""
    try:
        return read_figures(path)
    except RecordError as error:
        raise ModelError(str(error)) from None
