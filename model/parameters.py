# ----------------------------------------------------------------------------
# parameters.py  parameter file of the channel model
# ----------------------------------------------------------------------------

import json
import math
import pathlib

from model.equations import ModelError

# Scalars and the tables that go with the levels beside them
SCALARS = {
    "temperature_c":           (-60.0, 200.0),
    "supply_v":                (1.0, 5.0),
    "reference_v":             (0.0, 3.0),
    "precharge_reference_v":   (0.0, 3.0),
    "feedback_1_f":            (1e-15, 1e-11),
    "feedback_15_f":           (1e-14, 1e-11),
    "amplifier_input_f":       (0.0, 1e-10),
    "amplifier_gm_s":          (1e-7, 1.0),
    "noise_white_v_per_rthz":  (1e-10, 1e-6),
    "noise_corner_hz":         (0.0, 1e9),
    "noise_flicker_slope":     (0.3, 2.5),
    "sample_f":                (1e-12, 1e-10),
    "bus_core_f":              (0.0, 1e-10),
    "filter_0_ohm":            (1.0, 1e8),
    "filter_3_ohm":            (1.0, 1e8),
}
TABLES = {
    "amplifier_level_v":         ("amplifier_level_v", (0.0, 5.0)),
    "amplifier_gain_db":         ("amplifier_level_v", (0.0, 200.0)),
    "follower_level_v":          ("follower_level_v", (0.0, 5.0)),
    "follower_input_f":          ("follower_level_v", (0.0, 1e-11)),
    "follower_offset_v":         ("follower_level_v", (-0.5, 0.5)),
    "injection_level_v":         ("injection_level_v", (0.0, 5.0)),
    "injection_step_v":          ("injection_level_v", (-0.1, 0.1)),
    "residue_target_v":          ("residue_target_v", (0.0, 5.0)),
    "residue_difference_v":      ("residue_target_v", (-1.0, 1.0)),
    "ripple_frequency_hz":       ("ripple_frequency_hz", (1.0, 1e10)),
    "ripple_avdd":               ("ripple_frequency_hz", (0.0, 10.0)),
    "ripple_vss":                ("ripple_frequency_hz", (0.0, 10.0)),
}
TEXTS = ("corner", "made_by")


def check(parameters, source="parameters"):
    """The parameters, or ModelError naming the first key that is missing, garbled or out of range."""
    if not isinstance(parameters, dict):
        raise ModelError(f"{source}: not a table of parameters")
    for name in TEXTS:
        if not isinstance(parameters.get(name), str) or not parameters[name]:
            raise ModelError(f"{source}: no {name}")
    for name, (low, high) in SCALARS.items():
        value = parameters.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ModelError(f"{source}: {name} is missing or not a number")
        if not math.isfinite(value) or not low <= value <= high:
            raise ModelError(f"{source}: {name} = {value!r} is outside {low:g} to {high:g}")
    for name, (axis, (low, high)) in TABLES.items():
        values = parameters.get(name)
        if not isinstance(values, list) or len(values) < 2:
            raise ModelError(f"{source}: {name} is missing or has fewer than two values")
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{source}: {name} holds {value!r}, not a finite number")
            if not low <= value <= high:
                raise ModelError(f"{source}: {name} holds {value!r}, outside {low:g} to {high:g}")
        if len(values) != len(parameters[axis]):
            raise ModelError(f"{source}: {name} has {len(values)} values against {len(parameters[axis])} of {axis}")
        if name == axis and any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise ModelError(f"{source}: {name} does not rise")
    if parameters["feedback_1_f"] >= parameters["feedback_15_f"]:
        raise ModelError(f"{source}: the 133 fF code is not smaller than the 2 pF code")
    return parameters


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    return check(parameters, str(path))


def save(parameters, path):
    check(parameters, "parameters to write")
    pathlib.Path(path).write_text(json.dumps(parameters, indent=1, sort_keys=True) + "\n")
