import math

import numpy as np

from .measure import LO_FREQUENCY

PHASES = 16


class FrozenError(ValueError):
    pass


def phases(count=PHASES):
    """LO phases θ_k at the middle of count equal steps over half a period."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 4:
        raise FrozenError(f"phases = {count!r} must be a whole number of at least 4")
    return (np.arange(count) + 0.5) * math.pi / count


def conversion_gain(gains):
    """Conversion gain from 2 f_LO to baseband: half the cos 2θ coefficient of an envelope even in θ."""
    gains = np.asarray(gains, dtype=complex)
    if gains.ndim != 1 or gains.size < 4 or not np.all(np.isfinite(gains)):
        raise FrozenError(f"the gain envelope needs four or more finite samples, not {gains.size}")
    theta = phases(gains.size)
    second = 2 / gains.size * np.sum(gains * np.cos(2 * theta))
    return abs(second) / 2


def bench():
    """The conversion bench's sources and load with LOA and LOB held through 1 H loops that return to VB."""
    return ["vdd vdd 0 {vdd}",
            "xdut vdd 0 lo rfp rfn outp outn bhmix",
            "vlo los 0 dc 0", "rlo los lo 50", "rterm lo 0 50",
            "vrf rfs 0 dc 0 ac 1", "rrf rfs rfa 50", "lpri rfa 0 10n", "lsec rfp rfn 10n", "kbal lpri lsec 0.999",
            "cop outp 0 1p", "con outn 0 1p", "rod outp outn 20k",
            "vsa nsa xdut.vb dc 0", "lsa nsa xdut.loa 1",
            "vsb nsb xdut.vb dc 0", "lsb nsb xdut.lob 1"]


def levels(lo_peak, theta):
    """The control lines that move both held LO bases to VB + lo_peak cos theta."""
    level = lo_peak * math.cos(theta)
    return [f"alter vsa dc = {level:.9g}", f"alter vsb dc = {level:.9g}"]


def running_bench(source_peak, rf_amplitude=None, rf_frequency=None):
    """The same bench with the LO source running at its peak, the LO bases free, and an optional RF tone."""
    lines = []
    for line in bench():
        if line.startswith(("vsa", "lsa", "vsb", "lsb")):
            continue
        if line.startswith("vlo "):
            line = f"vlo los 0 dc 0 sin(0 {source_peak:.9g} {LO_FREQUENCY:g})"
        elif line.startswith("vrf ") and rf_amplitude is not None:
            line = f"vrf rfs 0 dc 0 ac 1 sin(0 {rf_amplitude:.9g} {rf_frequency:g})"
        lines.append(line)
    return lines

