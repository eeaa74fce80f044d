# ============================================================================
# tools/waveform.py       sampling and band checks on waveforms
# ============================================================================

import numpy as np

from tools.table import ToolError


def sample(time, value, at):
    points = np.atleast_1d(np.asarray(at, dtype=float))
    if points.min() < time[0] or points.max() > time[-1]:
        raise ToolError(f"sample time {points.min() * 1e9:.6g} to "
                        f"{points.max() * 1e9:.6g} ns is outside the table "
                        f"({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)")
    result = np.interp(points, time, value)
    return result if np.ndim(at) else float(result[0])


def window_mean(time, value, start, stop):
    """Time-weighted mean over [start, stop]; the time steps are not uniform."""
    if stop <= start:
        raise ToolError("empty averaging window")
    inner = time[(time > start) & (time < stop)]
    points = np.concatenate(([start], inner, [stop]))
    return float(np.trapezoid(sample(time, value, points), points) / (stop - start))


def last_outside(time, value, start, stop, center, band):
    """Last time in [start, stop] with |value - center| > band, None if never.

    The exit from the band is interpolated between the last sample outside
    and the first sample inside it.
    """
    inner = time[(time > start) & (time < stop)]
    points = np.concatenate(([start], inner, [stop]))
    levels = sample(time, value, points)

    outside = np.flatnonzero(np.abs(levels - center) > band)
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == points.size - 1:
        return float(stop)

    before, after = levels[last], levels[last + 1]
    edge = center + band if before > center else center - band
    fraction = (before - edge) / (before - after)
    return float(points[last] + fraction * (points[last + 1] - points[last]))


def table_end(time, needed):
    """End of the table, checked to reach `needed`.

    The last time point of a run can sit a rounding step below the scheduled
    end, so a table up to 1 ps short is accepted.
    """
    if time[-1] < needed - 1e-12:
        raise ToolError(f"table ends at {time[-1] * 1e9:.6g} ns, "
                        f"{needed * 1e9:.6g} ns needed")
    return min(needed, float(time[-1]))
