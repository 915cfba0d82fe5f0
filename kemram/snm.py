# ==============================================================================
# snm.py  -  static noise margin from butterfly curves
# ==============================================================================
"""Static noise margin of a 6T cell from its two half-cell transfer curves.

Curve 1 is v(qb) against a swept v(q), curve 2 is v(q) against a swept
v(qb). Both are placed in the (q, qb) plane and turned by 45 degrees, where
each one becomes a single-valued function of u = (qb - q) / sqrt(2). Along a
line of constant u the distance between the curves is the diagonal of a
square that touches both, so the side of the largest square in a lobe is the
largest such distance in that lobe divided by sqrt(2).

Lobe 1 holds the state in which curve 1's swept node is low (q low, qb high);
lobe 2 holds the other state. The noise margin is the smaller of the two
squares, because under mismatch the weaker lobe is the one that flips.
"""

import math
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Input limits
# ------------------------------------------------------------------------------

MIN_POINTS  = 51       # points on each curve
MAX_STEP    = 0.02     # largest sweep step, fraction of vdd
COVER_SLACK = 0.01     # the sweep must reach 0 and vdd within this fraction of vdd
SPAN_LIMIT  = 0.25     # responses stay within -0.25 vdd and 1.25 vdd
FLOOR       = 1e-4     # V, gaps below this count as touching


class SnmError(ValueError):
    """The curves cannot give a noise margin."""


class NotBistableError(SnmError):
    """The curves cross fewer than three times, so the cell holds one state."""


@dataclass(frozen=True)
class Margin:
    """Largest square of each lobe, in volts."""

    lobe1: float
    lobe2: float

    @property
    def snm(self):
        return min(self.lobe1, self.lobe2)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _as_vector(values, what):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SnmError(f"{what} is not numeric: {error}") from None
    if vector.ndim != 1:
        raise SnmError(f"{what} must be one-dimensional, got shape {vector.shape}")
    if not np.all(np.isfinite(vector)):
        raise SnmError(f"{what} holds NaN or infinite values")
    return vector


def _checked_curve(sweep, response, vdd, name):
    sweep = _as_vector(sweep, f"{name} sweep")
    response = _as_vector(response, f"{name} response")
    if len(sweep) != len(response):
        raise SnmError(f"{name}: sweep has {len(sweep)} points, "
                       f"response has {len(response)}")
    if len(sweep) < MIN_POINTS:
        raise SnmError(f"{name}: {len(sweep)} points, at least {MIN_POINTS} needed")

    step = np.diff(sweep)
    if np.all(step < 0):
        sweep, response, step = sweep[::-1], response[::-1], -step[::-1]
    if not np.all(step > 0):
        raise SnmError(f"{name}: the sweep is not monotonic")
    if step.max() > MAX_STEP * vdd:
        raise SnmError(f"{name}: sweep step {step.max():.4g} V is coarser "
                       f"than {MAX_STEP * vdd:.4g} V")

    slack = COVER_SLACK * vdd
    if sweep[0] > slack or sweep[-1] < vdd - slack:
        raise SnmError(f"{name}: the sweep covers {sweep[0]:.4g} to {sweep[-1]:.4g} V, "
                       f"not 0 to {vdd:.4g} V")
    low, high = -SPAN_LIMIT * vdd, (1 + SPAN_LIMIT) * vdd
    if response.min() < low or response.max() > high:
        raise SnmError(f"{name}: the response leaves {low:.4g} to {high:.4g} V")
    return sweep, response


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def _rotated(sweep, response, swept_is_q, name):
    """Curve as (u, v) with u increasing; u = (qb - q)/sqrt(2), v = (q + qb)/sqrt(2)."""
    q, qb = (sweep, response) if swept_is_q else (response, sweep)
    u = (qb - q) / math.sqrt(2)
    v = (q + qb) / math.sqrt(2)
    if swept_is_q:
        u, v = u[::-1], v[::-1]
    if not np.all(np.diff(u) > 0):
        raise SnmError(f"{name} is not an inverting transfer curve "
                       "(its slope rises above one)")
    return u, v


def _crossings(u, gap):
    """Values of u where the gap changes sign, ignoring touches below FLOOR."""
    sign = np.where(np.abs(gap) <= FLOOR, 0, np.sign(gap))
    index = np.nonzero(sign)[0]
    result = []
    for a, b in zip(index[:-1], index[1:]):
        if sign[a] != sign[b]:
            result.append(u[a] + gap[a] * (u[b] - u[a]) / (gap[a] - gap[b]))
    return result


def lobe_squares(sweep1, response1, sweep2, response2, vdd):
    """Largest square of each lobe of a butterfly.

    sweep1, response1: v(q) swept and v(qb) in response (curve 1).
    sweep2, response2: v(qb) swept and v(q) in response (curve 2).
    vdd: supply of the run, which both sweeps must cover.
    Raises SnmError on truncated or garbled input, and NotBistableError
    when the curves cross fewer than three times.
    """
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise SnmError(f"supply {vdd!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise SnmError(f"supply {vdd!r} is not a positive number")

    sweep1, response1 = _checked_curve(sweep1, response1, vdd, "curve 1")
    sweep2, response2 = _checked_curve(sweep2, response2, vdd, "curve 2")
    u1, v1 = _rotated(sweep1, response1, True, "curve 1")
    u2, v2 = _rotated(sweep2, response2, False, "curve 2")

    # both curves on one grid of u, over the range they share
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if low >= high:
        raise SnmError("the curves share no range of the 45 degree axis")
    u = np.union1d(u1, u2)
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u1, v1) - np.interp(u, u2, v2)

    cross = _crossings(u, gap)
    if len(cross) < 3:
        raise NotBistableError(f"the curves cross {len(cross)} time(s), not 3, "
                               "so the cell is not bistable")
    if len(cross) > 3:
        raise SnmError(f"the curves cross {len(cross)} times, not 3")

    # lobe 2 lies between the first two crossings, lobe 1 between the last two
    inner2 = (u > cross[0]) & (u < cross[1])
    inner1 = (u > cross[1]) & (u < cross[2])
    if not (np.any(inner1) and np.any(inner2)):
        raise SnmError("a lobe holds no sample point; the sweep is too coarse")
    if gap[inner1].min() < -FLOOR or gap[inner2].max() > FLOOR:
        raise SnmError("the lobes lie on the wrong sides; "
                       "are curve 1 and curve 2 given as sweep then response?")
    side1 = gap[inner1].max() / math.sqrt(2)
    side2 = -gap[inner2].min() / math.sqrt(2)
    return Margin(lobe1=float(side1), lobe2=float(side2))


def static_noise_margin(sweep1, response1, sweep2, response2, vdd):
    """Side of the smaller lobe's largest square, in volts."""
    return lobe_squares(sweep1, response1, sweep2, response2, vdd).snm


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Blocks of an ngspice wrdata file written with wr_vecnames.

    Each block starts with its line of vector names; an appended sweep adds
    a block. Returns a list of dicts from vector name to column.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise SnmError(f"cannot read {path}: {error.strerror}") from None

    blocks, names, rows = [], None, []

    def close():
        if names is None:
            return
        if not rows:
            raise SnmError(f"{path}: a block has no data")
        data = np.array(rows)
        blocks.append({name: data[:, i] for i, name in enumerate(names)})

    for number, fields in enumerate(lines, start=1):
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if any(_is_number(field) for field in fields):
                raise SnmError(f"{path}:{number}: garbled line") from None
            close()
            names, rows = fields, []
            continue
        if names is None:
            raise SnmError(f"{path}:{number}: data before the vector names")
        if len(values) != len(names):
            raise SnmError(f"{path}:{number}: {len(values)} values "
                           f"for {len(names)} vectors")
        if not all(math.isfinite(value) for value in values):
            raise SnmError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    close()
    if not blocks:
        raise SnmError(f"{path}: no data")
    return blocks


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def supply_of(block, path):
    """The supply of one block, from its v(vdd) column, which must be flat."""
    if "v(vdd)" not in block:
        raise SnmError(f"{path}: no v(vdd) column")
    supply = block["v(vdd)"]
    if np.ptp(supply) > 1e-6:
        raise SnmError(f"{path}: the supply moves within one sweep")
    return float(supply[0])


def column(block, name, path):
    if name not in block:
        raise SnmError(f"{path}: no {name} column (has {', '.join(block)})")
    return block[name]
