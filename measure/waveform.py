"""Edges, sampled words, decision times and supply power from transient waveforms."""

import numpy as np


def crossings(time, value, level, rising=True):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = value[index], value[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, at):
    return np.interp(at, time, value)


def words(time, bits, level, at):
    """Bits are given most significant first."""
    code = np.zeros(len(at), dtype=int)
    for bit in bits:
        code = 2 * code + (sample(time, bit, at) > level).astype(int)
    return code


def decision_times(time, clock, outputs, level, window):
    """Time from each rising clock edge to the first output rising, within window.

    An edge whose outputs stay low for the whole window is returned as nan.
    """
    edges = crossings(time, clock, level, rising=True)
    rises = [crossings(time, output, level, rising=True) for output in outputs]
    delays = []
    for edge in edges:
        first = np.inf
        for times in rises:
            after = times[(times >= edge) & (times <= edge + window)]
            if after.size:
                first = min(first, after[0])
        delays.append(first - edge if np.isfinite(first) else np.nan)
    return edges, np.array(delays)


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current drawn from the source between start and stop.

    ngspice's source current is positive into the source's plus node, so a supply
    delivering power shows a negative current; the sign is turned here.
    """
    time = np.asarray(time, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start}..{stop} lies outside the run {time[0]}..{time[-1]}")
    power = -np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)

    # integrate on the simulator's own points, since supply spikes last picoseconds
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))
    return float(np.trapezoid(values, grid) / (stop - start))


def quiet_current(time, current, edges, start, stop, window=1e-6, guard=100e-9, grid=10e-9):
    """Largest magnitude of the current averaged over any window that keeps clear of the guard after every edge."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start and start + window <= stop <= time[-1]):
        raise ValueError(f"window {start}..{stop} lies outside the run {time[0]}..{time[-1]}")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    begins = np.arange(start, stop - window + grid / 2, grid)
    edges = np.asarray(edges, dtype=float)
    clear = np.ones(begins.size, dtype=bool)
    for edge in edges:
        clear &= ~((begins < edge + guard) & (begins + window > edge))
    if not clear.any():
        raise ValueError("no window keeps clear of the clock edges")
    begins = begins[clear]
    average = (np.interp(begins + window, time, charge) - np.interp(begins, time, charge)) / window
    return float(np.max(np.abs(average)))


def stray_edges(time, value, level, edges, after):
    """Crossings of level, either way, that do not follow one of the edges within after."""
    moves = np.sort(np.concatenate([crossings(time, value, level, rising=True), crossings(time, value, level, rising=False)]))
    edges = np.sort(np.asarray(edges, dtype=float))
    index = np.searchsorted(edges, moves, side="right") - 1
    last = np.where(index >= 0, edges[index.clip(min=0)], -np.inf)
    return moves[moves - last > after]
