# ---------------------------------------------------------------------------
# settle.py  Exponential fit of window means and settling residue
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from fantail import MeasurementError
from fantail.wave import window_mean

# ----------------------------------------------------------------- fit settings
MIN_WINDOWS  = 8
GRID_POINTS  = 60
REFINE_STEPS = 40
TAU_FAST     = 0.2     # window spacings
TAU_SLOW     = 3.0     # record spans
TURN_SHARE   = 0.1     # of the drift floor, the smallest move back that is a turn
MAX_TURNS    = 2
GOLDEN       = (math.sqrt(5) - 1) / 2


@dataclass(frozen=True)
class Settling:
    final: float
    tau: float
    residue: float
    misfit: float


# ----------------------------------------------------------------- windows
def window_series(t, v, start, stop, width):
    """Means of v over back-to-back windows of one width from start to stop."""
    if not (width > 0 and stop > start):
        raise MeasurementError(f"no windows of {width} from {start} to {stop}")
    count = round((stop - start) / width)
    if count < 1 or abs(start + count * width - stop) > 1e-6 * width:
        raise MeasurementError(f"{start} to {stop} is not a whole number of {width} windows")
    edges = start + width * np.arange(count + 1)
    means = np.array([window_mean(t, v, low, high) for low, high in zip(edges[:-1], edges[1:])])
    return (edges[:-1] + edges[1:]) / 2, means


def charge_series(edges, charge):
    """Window means from a running integral sampled at the window edges."""
    edges = np.asarray(edges, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if edges.shape != charge.shape or edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("window edges and integral differ in shape or are too few")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(charge))):
        raise MeasurementError("NaN or inf among the window edges or the integral")
    widths = np.diff(edges)
    if not np.all(widths > 0):
        raise MeasurementError("window edges are not strictly increasing")
    return (edges[:-1] + edges[1:]) / 2, np.diff(charge) / widths


# ----------------------------------------------------------------- fit
def _turns(values, tolerance):
    """Indices where values turn back by more than tolerance from an extreme."""
    extreme, direction, turns = 0, 0.0, []
    for index in range(1, values.size):
        move = values[index] - values[extreme]
        if direction == 0.0:
            if abs(move) > tolerance:
                direction, extreme = math.copysign(1.0, move), index
        elif move * direction > 0:
            extreme = index
        elif abs(move) > tolerance:
            turns.append(extreme)
            direction, extreme = -direction, index
    return turns


def final_approach(means, tolerance):
    """Index of the first window of the record's final approach.

    Decaying terms of opposite sign turn the record, and a sum of three
    exponentials turns at most twice, so a record that turns more often
    rings. One exponential neither turns nor bends the other way, so after
    a turn the approach starts at the steepest step, where the record stops
    bending back. A turn counts once the means have moved back by more than
    tolerance from their extreme.
    """
    means = np.asarray(means, dtype=float)
    turns = _turns(means, tolerance)
    if len(turns) > MAX_TURNS:
        raise MeasurementError(f"window means turn {len(turns)} times, a ring and not "
                               f"one exponential: settling undecided")
    if not turns:
        return 0
    steps = np.abs(np.diff(means[turns[-1]:]))
    return turns[-1] + int(np.argmax(steps))


def _solve(x, y, tau):
    """Least-squares final value and amplitude at one tau, and the squared error."""
    basis = np.column_stack((np.ones_like(x), np.exp(-x / tau)))
    (final, amplitude), *_ = np.linalg.lstsq(basis, y, rcond=None)
    error = y - basis @ (final, amplitude)
    return float(final), float(amplitude), float(error @ error)


def fit_settling(times, means, drift_floor, misfit_limit):
    """One exponential, final + amplitude exp(-t / tau), through window means.

    The residue is the last window's mean less the fitted final value.
    drift_floor is the smallest change over the record that counts as a
    drift, and misfit_limit the largest rms distance of the means from the
    fitted curve that still counts as one exponential.
    """
    times = np.asarray(times, dtype=float)
    means = np.asarray(means, dtype=float)
    if times.shape != means.shape or times.ndim != 1:
        raise MeasurementError("window times and means differ in shape")
    if times.size < MIN_WINDOWS:
        raise MeasurementError(f"{times.size} windows, a settling fit needs {MIN_WINDOWS}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(means))):
        raise MeasurementError("NaN or inf among the window means")
    if not np.all(np.diff(times) > 0):
        raise MeasurementError("window times are not strictly increasing")
    for name, value in (("drift floor", drift_floor), ("misfit limit", misfit_limit)):
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} {value!r} is not a positive size")

    # The whole record first; a record with terms of both signs turns, and
    # its final approach alone is fitted when the whole one is undecided.
    try:
        return _fit_one(times, means, drift_floor, misfit_limit)
    except MeasurementError as whole:
        first = final_approach(means, TURN_SHARE * drift_floor)
        if first == 0:
            raise
        if times.size - first < MIN_WINDOWS:
            raise MeasurementError(f"{whole}; {times.size - first} windows after the "
                                   f"record's turn, too few to fit") from None
        return _fit_one(times[first:], means[first:], drift_floor, misfit_limit)


def _fit_one(times, means, drift_floor, misfit_limit):
    """One exponential through a checked record, or an undecided error."""
    # Time from the first window in record spans, and means about the
    # last one in units of their own spread, so the solve sees numbers
    # near one whatever the record.
    span = times[-1] - times[0]
    scale = max(float(np.max(np.abs(means - means[-1]))), drift_floor)
    x = (times - times[0]) / span
    y = (means - means[-1]) / scale

    # coarse grid in log tau
    grid = np.geomspace(TAU_FAST / (times.size - 1), TAU_SLOW, GRID_POINTS)
    errors = [_solve(x, y, tau)[2] for tau in grid]
    best = int(np.argmin(errors))

    # golden-section refinement between the neighbours of the best point
    def error_at(log_tau):
        return _solve(x, y, math.exp(log_tau))[2]

    low = math.log(grid[max(best - 1, 0)])
    high = math.log(grid[min(best + 1, GRID_POINTS - 1)])
    left, right = high - GOLDEN * (high - low), low + GOLDEN * (high - low)
    error_left, error_right = error_at(left), error_at(right)
    for _ in range(REFINE_STEPS):
        if error_left <= error_right:
            high, right, error_right = right, left, error_left
            left = high - GOLDEN * (high - low)
            error_left = error_at(left)
        else:
            low, left, error_left = left, right, error_right
            right = low + GOLDEN * (high - low)
            error_right = error_at(right)
    tau = math.exp(left if error_left <= error_right else right)
    if errors[best] <= error_at(math.log(tau)):
        tau = float(grid[best])

    final, _, error = _solve(x, y, tau)
    final = float(means[-1] + scale * final)
    misfit = scale * math.sqrt(error / times.size)
    drift = float(means[-1] - means[0])

    # A tau at the slow end of the grid cannot be told from a ramp, whose
    # end is unknown, so only a record that hardly moved passes there.
    if best == GRID_POINTS - 1 and abs(drift) > drift_floor:
        raise MeasurementError(f"tau beyond {TAU_SLOW:g} record spans with a drift of "
                               f"{drift:.3g} over the record: settling undecided")
    if misfit > misfit_limit:
        raise MeasurementError(f"window means lie {misfit:.3g} rms from one exponential "
                               f"(tau {tau * span:.3g}), beyond {misfit_limit:g}: "
                               f"settling undecided")
    return Settling(final=final, tau=float(tau * span), residue=float(means[-1] - final),
                    misfit=misfit)
