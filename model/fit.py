"""Measurements that feed the pump model: diode fit, plate figures and node moves."""

import math

import numpy as np


class FitError(ValueError):
    pass


def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise FitError("columns of unequal length")
        if not np.all(np.isfinite(array)):
            raise FitError("a column holds a value that is not a finite number")
    if length < 3:
        raise FitError("too few samples")
    return arrays


# DIODE
def fit_diode(voltage, current):
    """I_S and n V_T of I = I_S exp(V / n V_T), least squares on ln I.

    Only samples with a positive current are used; fewer than ten of them, or
    a slope that is not positive, is an error.
    """
    voltage, current = _arrays(voltage, current)
    keep = current > 0
    if np.count_nonzero(keep) < 10:
        raise FitError("fewer than ten conducting samples")
    v, log_i = voltage[keep], np.log(current[keep])
    if np.ptp(v) <= 0:
        raise FitError("the conducting samples span no voltage")
    slope, intercept = np.polyfit(v, log_i, 1)
    if slope <= 0:
        raise FitError(f"the fitted slope {slope:.4g} 1/V is not positive")
    return math.exp(intercept), 1.0 / slope


def uniform(time, *columns, points_per_period, period):
    """Resample columns onto an even time grid, so that dense steps weigh no more."""
    (time,) = _arrays(time)
    if np.any(np.diff(time) < 0):
        raise FitError("time runs backwards")
    step = period / points_per_period
    grid = np.arange(time[0], time[-1], step)
    return (grid,) + tuple(np.interp(grid, time, np.asarray(column, dtype=float)) for column in columns)


# PLATES
def plate_levels(plate):
    """Low and high level of a plate: medians of the samples below and above its middle."""
    (plate,) = _arrays(plate)
    middle = 0.5 * (plate.min() + plate.max())
    low, high = plate[plate < middle], plate[plate >= middle]
    if len(low) == 0 or len(high) == 0:
        raise FitError("the plate does not switch")
    return float(np.median(low)), float(np.median(high))


def crossings(time, signal, level, rising=True):
    """Interpolated times at which signal crosses level in one direction."""
    time, signal = _arrays(time, signal)
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def plate_figures(time, phi1, phi2):
    """Frequency, swing and conduction share of two plates over whole periods.

    The window runs between the first and last rising crossing of phi1 at half
    its swing. A half period conducts while one plate is above half its swing
    and the other below; the conduction share is that time over the window.
    """
    time, phi1, phi2 = _arrays(time, phi1, phi2)
    low1, high1 = plate_levels(phi1)
    low2, high2 = plate_levels(phi2)
    half1, half2 = 0.5 * (low1 + high1), 0.5 * (low2 + high2)
    rises = crossings(time, phi1, half1)
    if len(rises) < 3:
        raise FitError("fewer than two whole periods of phi1")
    start, stop = rises[0], rises[-1]
    cycles = len(rises) - 1
    grid = np.linspace(start, stop, 2000 * cycles + 1)
    up1 = np.interp(grid, time, phi1) > half1
    up2 = np.interp(grid, time, phi2) > half2
    conducting = (up1 != up2).astype(float)
    share = float(np.trapezoid(conducting, grid) / (stop - start))
    return {
        "freq": cycles / (stop - start),
        "swing": 0.5 * ((high1 - low1) + (high2 - low2)),
        "conduction": share,
        "start": float(start),
        "stop": float(stop),
        "cycles": cycles,
    }


def end_moves(own, other, node, settle=0.02):
    """Moves of a node and of its own plate between the ends of the node's two half periods.

    A half period ends where its high plate starts to fall: the instants are
    where the node's own plate last starts to fall, and where the other plate
    started to fall before that. Samples are taken as evenly spaced.
    """
    own, other, node = _arrays(own, other, node)

    def fall_starts(plate):
        low, high = plate_levels(plate)
        level = high - settle * (high - low)
        return np.nonzero((plate[:-1] >= level) & (plate[1:] < level))[0]

    own_falls = fall_starts(own)
    if len(own_falls) == 0:
        raise FitError("the node's own plate never falls")
    end_high = own_falls[-1]
    other_falls = fall_starts(other)
    other_falls = other_falls[other_falls < end_high]
    if len(other_falls) == 0:
        raise FitError("the other plate does not fall before the node's own plate")
    end_low = other_falls[-1]
    return float(node[end_high] - node[end_low]), float(own[end_high] - own[end_low])
