# ==================================================================================================
# iris/startup.py -- The core's bias during the start-up calibration's search
# ==================================================================================================
"""Where the calibration's search lies after a power-up, and how far a node stands from its
settled value there.

The logic (rtl/iris_cal.sv) counts from bias_ok's rise: two synchroniser cycles and 14 held ones,
8 of auto-zero with the core muted, 8 of settling, then 8 decisions of 8 cycles on both codes;
cal_done follows at cycle 96. The first clock edge after bias_ok may come at once or a period
later, so the search starts 31 to 32 periods after bias_ok and ends by 96; the window taken here
is the widest, 31..96 periods. A loss of bias_ok before cal_done restarts the sequence, so the
search that ends in cal_done follows bias_ok's last rise (on a slow ramp the kit cell that drives
bias_ok follows vdd up for a while before its input is defined, with reset still held)."""
import numpy as np

CLOCK_PERIOD = 4e-9          # the 250 MHz calibration clock
SEARCH_FROM = 31             # periods after bias_ok's rise (the earliest start of the search)
SEARCH_TO = 96               # periods after bias_ok's rise (cal_done)


class StartupError(Exception):
    """A record that cannot give the figure: no bias_ok, too short, or unusable values."""


def last_rise(t, x, level):
    """The time of the last rise of x through level (linear between points), or None."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    above = x >= level
    k = np.flatnonzero(above[1:] & ~above[:-1])
    if not len(k):
        return None
    k = k[-1] + 1
    return float(t[k - 1] + (level - x[k - 1]) * (t[k] - t[k - 1]) / (x[k] - x[k - 1]))


def search_window(t, bias_ok, level, period=CLOCK_PERIOD):
    """(t_ok, t_from, t_to): bias_ok's last rise through level, after which it holds to the
    record's end, and the search's window after it. Fails when bias_ok never rises, is low at the
    record's end, or the record ends before the window does."""
    t = np.asarray(t, dtype=float)
    if len(t) < 2 or len(t) != len(bias_ok) or not np.all(np.isfinite(bias_ok)):
        raise StartupError("bias_ok: no usable record")
    if bias_ok[-1] < level:
        raise StartupError(f"bias_ok is below {level:g} V at the record's end")
    t_ok = last_rise(t, bias_ok, level)
    if t_ok is None:
        raise StartupError(f"bias_ok never rises through {level:g} V")
    t_from, t_to = t_ok + SEARCH_FROM * period, t_ok + SEARCH_TO * period
    if t[-1] < t_to:
        raise StartupError(f"the record ends at {t[-1]:.4g} s, before the search's end at {t_to:.4g} s")
    return t_ok, t_from, t_to


def largest_error(t, v, settled, t_from, t_to):
    """The largest |v - settled| over [t_from, t_to] (the record's points there and both ends,
    linearly interpolated), and the time where it stands."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) != len(v) or not np.all(np.isfinite(v)) or not np.isfinite(settled):
        raise StartupError("node: no usable record or settled value")
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise StartupError(f"window {t_from:.4g}..{t_to:.4g} s is not inside the record")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    err = np.abs(values - settled)
    k = int(np.argmax(err))
    return float(err[k]), float(times[k])


def worst_node(t, records, settled, t_from, t_to):
    """(error, time, name) of the node with the largest |v - settled| over [t_from, t_to]; records
    and settled are {name: waveform} and {name: settled value} with the same names."""
    if not records or set(records) != set(settled):
        raise StartupError("the nodes' records and settled values do not match")
    found = [largest_error(t, records[n], settled[n], t_from, t_to) + (n,) for n in sorted(records)]
    return max(found, key=lambda f: f[0])
