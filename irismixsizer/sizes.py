import math
import tomllib
from pathlib import Path


class SizesError(ValueError):
    pass


INT, POSITIVE = "int", "positive"

SCHEMA = {
    "pair": {"units": INT, "nx": INT, "le_um": POSITIVE, "we_um": POSITIVE, "rows": INT},
    "load": {"w_um": POSITIVE, "l_um": POSITIVE},
    "bleeder": {"fingers": INT, "finger_w_um": POSITIVE, "l_um": POSITIVE, "ref_w_um": POSITIVE,
                "res_unit_w_um": POSITIVE, "res_l_um": POSITIVE},
    "tail": {"fingers": INT, "finger_w_um": POSITIVE, "l_um": POSITIVE, "ref_w_um": POSITIVE,
             "res_unit_w_um": POSITIVE, "res_l_um": POSITIVE},
    "lo": {"cap_units": INT, "cap_w_um": POSITIVE, "rt_w_um": POSITIVE, "rt_l_um": POSITIVE},
    "rf": {"bias_w_um": POSITIVE, "bias_l_um": POSITIVE},
    "bias": {"ratio": INT, "ref_w_um": POSITIVE, "ref_l_um": POSITIVE, "mirror_w_um": POSITIVE,
             "mirror_l_um": POSITIVE, "tail_ref_mult": INT},
    "vb": {"target_w_um": POSITIVE, "target_l_um": POSITIVE, "amp_tail_mult": INT, "pair_fingers": INT,
           "pair_finger_w_um": POSITIVE, "pair_l_um": POSITIVE, "pass_fingers": INT, "pass_finger_w_um": POSITIVE,
           "pass_l_um": POSITIVE, "decap_units": INT, "decap_w_um": POSITIVE},
    "bench": {"lo_amplitude_v": POSITIVE, "rf_amplitude_v": POSITIVE},
}

# kit limits that the netlist would otherwise pass silently. Above 10 um a single finger of the
# kit's sg13_lv models stops scaling with width (a 55 um PMOS finger carried 1.2 times the current
# of a 5 um one), so every MOS finger stays at 10 um or less.
FINGER = (0.15, 10.0)
LIMITS = {
    ("bleeder", "finger_w_um"): FINGER,
    ("bleeder", "ref_w_um"): FINGER,
    ("tail", "finger_w_um"): FINGER,
    ("tail", "ref_w_um"): FINGER,
    ("bias", "mirror_w_um"): FINGER,
    ("vb", "pair_finger_w_um"): FINGER,
    ("vb", "pass_finger_w_um"): FINGER,
    ("pair", "nx"): (1, 10),
    ("bias", "ratio"): (2, 10),
    ("pair", "le_um"): (0.9, 0.9),
    ("pair", "we_um"): (0.07, 0.07),
    ("load", "w_um"): (0.5, math.inf),
    ("rf", "bias_w_um"): (0.5, math.inf),
    ("lo", "cap_w_um"): (1.14, 73.0),
    ("vb", "decap_w_um"): (1.14, 73.0),
}


def check(data, where="sizes"):
    """Return the sizes with every entry of the schema present, typed and in range."""
    if not isinstance(data.get("made_by"), str) or not data["made_by"].strip():
        raise SizesError(f"{where}: made_by must name what made the sizes")
    unknown = sorted(set(data) - set(SCHEMA) - {"made_by"})
    if unknown:
        raise SizesError(f"{where}: unknown section {', '.join(unknown)}")
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizesError(f"{where}: section [{section}] is missing")
        extra = sorted(set(table) - set(keys))
        if extra:
            raise SizesError(f"{where}: [{section}] has unknown key {', '.join(extra)}")
        for key, kind in keys.items():
            name = f"{section}.{key}"
            if key not in table:
                raise SizesError(f"{where}: {name} is missing")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizesError(f"{where}: {name} = {value!r} is not a number")
            if kind == INT and not isinstance(value, int):
                raise SizesError(f"{where}: {name} = {value!r} must be a whole number")
            if not math.isfinite(value) or value <= 0:
                raise SizesError(f"{where}: {name} = {value!r} must be positive")
            low, high = LIMITS.get((section, key), (0, math.inf))
            if not low - 1e-12 <= value <= high + 1e-12:
                raise SizesError(f"{where}: {name} = {value!r} is outside {low} to {high}")
    for section in ("bleeder", "tail"):
        table = data[section]
        ratio = table["fingers"] * table["finger_w_um"] / table["ref_w_um"]
        if abs(ratio - round(ratio)) > 1e-9 or ratio < 1:
            raise SizesError(f"{where}: {section}.fingers * {section}.finger_w_um / {section}.ref_w_um = {ratio:g} "
                             f"must be a whole mirror ratio")
    if data["pair"]["units"] % 2 or (2 * data["pair"]["units"]) % data["pair"]["rows"]:
        raise SizesError(f"{where}: pair.units must be even and the pair's {2 * data['pair']['units']} "
                         f"units must fill pair.rows evenly")
    return data


def load(path):
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise SizesError(f"{path}: cannot read ({error.strerror})") from error
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        line = raw[:error.start].count(b"\n") + 1
        raise SizesError(f"{path}: not UTF-8 text (byte 0x{raw[error.start]:02x} on line {line}); "
                         f"TOML files must be UTF-8") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from error
    return check(data, str(path))
