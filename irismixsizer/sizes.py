import math
import tomllib
from pathlib import Path

from .measure import LO_STEPS_DB


class SizesError(ValueError):
    pass


INT, POSITIVE = "int", "positive"

# Drawing limits of the kit under $PDK_ROOT/ihp-sg13g2, from its layout rules (libs.doc/doc/SG13G2_os_layout_rules.pdf,
# rev. 0.4, and the DRC deck libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc) and its PCell parameters
# (libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json):
#
#   MOS length         0.13 to 10 um   Gat.a1, Gat.a2; nmos_maxL, pmos_maxL
#   MOS finger width   0.15 to 10 um   Act.a; nmos_maxW, pmos_maxW
#   MOS fingers        1 to 100        nmos_maxNG, pmos_maxNG
#   rppd width         0.5 to 1000 um  Rppd.a; rppd_maxW
#   rppd length        0.5 to 1000 um  Rppd.e; rppd_minL, rppd_maxL
#   cmim side          1.145 to 72.965 um  MIM.f (1.30 um2, so 1.14 um is too small); the PCell's cmim_maxC of
#                                          8 pF, 7.9997 pF at 72.965 um by its CbCapCalc (MIM.g allows 75 um)
#   cmim area          174800 um2      MIM.gR, the recommended total of a chip
#   npn13G2 emitter    0.9 x 0.07 um   npn13G2.a; "Emitter size (mask)" of libs.tech/ngspice/models/sg13g2_hbt_mod.lib
#   npn13G2 Nx         1 to 10         the npn13G2 PCell's RangeConstraint and "Valid numbers" of the same model file
MOS_LENGTH = (0.13, 10.0)
MOS_FINGERS = (1, 100)
RPPD = (0.5, 1000.0)
MIM_SIDE = (1.145, 72.965)
MIM_AREA = 174800.0
EMITTERS = (1, 10)

# Above 10 um a single finger of the kit's sg13_lv models also stops scaling with width (a 55 um PMOS
# finger carried 1.2 times the current of a 5 um one), so the PCell limit is kept for that reason too.
FINGER = (0.15, 10.0)

# The layout script draws the pair array as 32 columns of four rows (layout/bhmix.py), so 32 units of
# each pair at most, and splits the VB decoupling between the two RT ends. 16 cmim units of the largest
# size on each LO side, or 32 at VB, reach the recommended MIM area of a chip.
PAIR_UNITS = (2, 32)
PAIR_ROWS = (1, 4)
LO_CAPS = (1, 16)
VB_CAPS = (2, 32)

# bench levels. The LO pin, matched by its 50 ohm termination, gets at most half the open-circuit peak,
# and the RF balun's secondary runs into 4 kohm, so about the whole peak, half of it at each base. Even
# if all of it reached a base, its swing at the highest bench step must stay under the least emitter-base
# breakdown of npn13G2 (BVEBO 1.0 V, section 3.1 of libs.doc/doc/SG13G2_os_process_spec.pdf).
# Below the low ends the LO cannot give the noise bench its 1 mV at the bases (noise_engine.LO_FLOOR),
# and the RF tone sinks under the transient's voltage tolerance (ngspice's VNTOL, 1 uV by default).
BVEBO = 1.0
LO_AMPLITUDE = (2e-3, 2 * BVEBO / 10 ** (max(LO_STEPS_DB) / 20))
RF_AMPLITUDE = (1e-6, 2 * BVEBO)

SCHEMA = {
    "pair": {"units": (INT, PAIR_UNITS), "nx": (INT, EMITTERS), "le_um": (POSITIVE, (0.9, 0.9)),
             "we_um": (POSITIVE, (0.07, 0.07)), "rows": (INT, PAIR_ROWS)},
    "load": {"w_um": (POSITIVE, RPPD), "l_um": (POSITIVE, RPPD)},
    "bleeder": {"fingers": (INT, MOS_FINGERS), "finger_w_um": (POSITIVE, FINGER), "l_um": (POSITIVE, MOS_LENGTH),
                "ref_w_um": (POSITIVE, FINGER), "res_unit_w_um": (POSITIVE, RPPD), "res_l_um": (POSITIVE, RPPD)},
    "tail": {"fingers": (INT, MOS_FINGERS), "finger_w_um": (POSITIVE, FINGER), "l_um": (POSITIVE, MOS_LENGTH),
             "ref_w_um": (POSITIVE, FINGER), "res_unit_w_um": (POSITIVE, RPPD), "res_l_um": (POSITIVE, RPPD)},
    "lo": {"cap_units": (INT, LO_CAPS), "cap_w_um": (POSITIVE, MIM_SIDE), "rt_w_um": (POSITIVE, RPPD),
           "rt_l_um": (POSITIVE, RPPD)},
    "rf": {"bias_w_um": (POSITIVE, RPPD), "bias_l_um": (POSITIVE, RPPD)},
    # xqn2 has ratio emitters against one, so the ratio needs 2 at least
    "bias": {"ratio": (INT, (2, EMITTERS[1])), "ref_w_um": (POSITIVE, RPPD), "ref_l_um": (POSITIVE, RPPD),
             "mirror_w_um": (POSITIVE, FINGER), "mirror_l_um": (POSITIVE, MOS_LENGTH),
             "tail_ref_mult": (INT, MOS_FINGERS)},
    "vb": {"target_w_um": (POSITIVE, RPPD), "target_l_um": (POSITIVE, RPPD), "amp_tail_mult": (INT, MOS_FINGERS),
           "pair_fingers": (INT, MOS_FINGERS), "pair_finger_w_um": (POSITIVE, FINGER),
           "pair_l_um": (POSITIVE, MOS_LENGTH), "pass_fingers": (INT, MOS_FINGERS),
           "pass_finger_w_um": (POSITIVE, FINGER), "pass_l_um": (POSITIVE, MOS_LENGTH),
           "decap_units": (INT, VB_CAPS), "decap_w_um": (POSITIVE, MIM_SIDE)},
    "bench": {"lo_amplitude_v": (POSITIVE, LO_AMPLITUDE), "rf_amplitude_v": (POSITIVE, RF_AMPLITUDE)},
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
        for key, (kind, (low, high)) in keys.items():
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
            if not low - 1e-12 <= value <= high + 1e-12:
                raise SizesError(f"{where}: {name} = {value!r} is outside {low:g} to {high:g}")

    # mirror ratios and the source resistors drawn from them
    for section in ("bleeder", "tail"):
        table = data[section]
        ratio = table["fingers"] * table["finger_w_um"] / table["ref_w_um"]
        if abs(ratio - round(ratio)) > 1e-9 or ratio < 1:
            raise SizesError(f"{where}: {section}.fingers * {section}.finger_w_um / {section}.ref_w_um = {ratio:g} "
                             f"must be a whole mirror ratio")
        width = table["res_unit_w_um"] * round(ratio)
        if width > RPPD[1] + 1e-12:
            raise SizesError(f"{where}: {section}.res_unit_w_um times the mirror ratio {round(ratio)} draws a "
                             f"{width:g} um rppd, wider than {RPPD[1]:g} um")

    # pair array and cmim units
    if data["pair"]["units"] % 2 or (2 * data["pair"]["units"]) % data["pair"]["rows"]:
        raise SizesError(f"{where}: pair.units must be even and the pair's {2 * data['pair']['units']} "
                         f"units must fill pair.rows evenly")
    if data["vb"]["decap_units"] % 2:
        raise SizesError(f"{where}: vb.decap_units = {data['vb']['decap_units']} must be even, half at each RT end")
    lo, vb = data["lo"], data["vb"]
    area = 2 * lo["cap_units"] * lo["cap_w_um"] ** 2 + vb["decap_units"] * vb["decap_w_um"] ** 2
    if area > MIM_AREA:
        raise SizesError(f"{where}: the lo and vb cmim units cover {area:g} um2, over the {MIM_AREA:g} um2 "
                         f"that the kit's rule MIM.gR allows on a chip")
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
