# ============================================================================
# tests/waves.py          synthetic DAC waveforms for the tests
# ============================================================================

import numpy as np

from tools import schedule


def staircase(time, levels, tau):
    """Each period's level reached with one pole from its update edge.

    tau is one time constant, or one for each period's step.
    """
    taus = np.broadcast_to(np.asarray(tau, dtype=float), (len(levels),))
    volts = np.full_like(time, levels[0])
    for period in range(1, len(levels)):
        edge = schedule.update_time(period)
        after = time > edge
        volts[after] += (levels[period] - levels[period - 1]) * (
            1 - np.exp(-(time[after] - edge) / taus[period]))
    return volts
