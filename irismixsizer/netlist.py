import math
from pathlib import Path

import jinja2

from . import drift, measure
from . import sizes as sizes_module

TEMPLATES = Path(__file__).parent / "templates"
BENCHES = ("conversion", "twotone", "startup")

# a level change ramps over this time in the gap before the next window
RAMP = 2.5e-9


class NetlistError(ValueError):
    pass


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def context(sizes, sizes_path):
    values = dict(sizes)
    values["sizes_path"] = Path(sizes_path).as_posix()
    values["pair_dummies"] = 2 * sizes["pair"]["rows"]
    conversion_end = sum(measure.CONVERSION_WINDOWS[-1])
    twotone_end = sum(measure.TWOTONE_WINDOWS[-1])
    values.update(lo_hz=measure.LO_FREQUENCY, rf_hz=measure.CONVERSION_RF, flatness_hz=measure.FLATNESS_RF,
                  twotone_hz=measure.TWOTONE_FUNDAMENTAL, twotone_dbm=measure.TWOTONE_LEVELS_DBM,
                  step_s=measure.SOLVER_STEP, conversion_window=measure.CONVERSION_WINDOWS[0],
                  conversion_stop_s=conversion_end, twotone_stop_s=twotone_end)
    lo = sizes["bench"]["lo_amplitude_v"]
    values["lo_steps"] = steps([lo * 10 ** (db / 20) for db in measure.LO_STEPS_DB], measure.CONVERSION_WINDOWS)
    # the 2.41 GHz tone stops after the nominal window, so that the short flatness windows stay coherent
    values["gain_rf_steps"] = steps([sizes["bench"]["rf_amplitude_v"], 0.0, 0.0], measure.CONVERSION_WINDOWS)
    available = [2 * math.sqrt(2 * measure.REFERENCE_RESISTANCE * 1e-3 * 10 ** (dbm / 10)) for dbm in measure.TWOTONE_LEVELS_DBM]
    values["rf_steps"] = steps(available, measure.TWOTONE_WINDOWS)
    values.update(drift_stop_s=drift.STOP, drift_file=drift.FILE, drift_columns=drift.COLUMNS)
    return values


def probe_values(probe, lo_amplitude):
    return {"about": probe.about, "lo_peak_v": lo_amplitude * 10 ** (probe.lo_db / 20),
            "extra_vb_f": probe.extra_vb_f, "hold_vb": probe.hold_vb}


def steps(levels, windows):
    """Time and value pairs of a pwl that holds each level over its window and ramps in the gap after it."""
    points = [(0.0, levels[0])]
    for (start, length), level, previous in zip(windows, levels[1:], levels):
        points += [(start + length, previous), (start + length + RAMP, level)]
    return points + [(sum(windows[-1]), levels[-1])]


def render(sizes_path, out_dir):
    """Write the cell netlist and every bench deck; return the paths written."""
    sizes = sizes_module.load(sizes_path)
    values = context(sizes, sizes_path)
    env = environment()
    out_dir = Path(out_dir)
    jobs = [("bhmix.spice.j2", out_dir / "cells" / "bhmix.spice", {})]
    jobs += [(f"{bench}.sp.j2", out_dir / "benches" / f"{bench}.sp", {}) for bench in BENCHES]
    # the probe decks stay out of build/benches, which signoff's rebuilt check holds equal to the committed benches
    jobs += [("drift.sp.j2", out_dir / "probes" / f"{probe.name}.sp",
              {"probe": probe_values(probe, sizes["bench"]["lo_amplitude_v"])}) for probe in drift.PROBES]
    texts = []
    for template, path, extra in jobs:
        try:
            texts.append((path, env.get_template(template).render(values | extra)))
        except jinja2.UndefinedError as error:
            raise sizes_module.SizesError(f"{template}: {error.message}") from error
    if out_dir.exists() and not out_dir.is_dir():
        raise NetlistError(f"{out_dir}: the output folder is a file")
    for path, text in texts:
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text, encoding="utf-8")
        except OSError as error:
            raise NetlistError(f"{out_dir}: cannot write {path} ({error.strerror or error})") from None
    return [path for path, _ in texts]
