"""Measurements on tilref waveforms and sweeps."""

import math

import numpy as np

TARGET_A = 10e-6
TRIM_A = 40
TRIM_B = 72
TRIM_BITS = 6
TRIM_SIGN = 1 << (TRIM_BITS - 1)
CODE_MAX = (1 << TRIM_BITS) - 1

# Readings that some code can bring to 10 uA, from e = -0.5 and e = 63.5
READ_MIN_A = TRIM_B * TARGET_A / (TRIM_A + CODE_MAX + 0.5)
READ_MAX_A = TRIM_B * TARGET_A / (TRIM_A - 0.5)

SETTLE_BAND = 0.01

# outputs in the order the benches write them, main outputs first
BRANCHES = (1, 2, 3)
BRANCH_OUTPUTS = tuple(f"{kind}{branch}" for branch in BRANCHES for kind in ("sink", "source"))
OUTPUTS = ("sink", "source") + BRANCH_OUTPUTS

# A part left in its zero-current state reads about 0.1 uA at every code.
LIVE_MIN_A = 1e-6


class MeasureError(ValueError):
    pass


class TrimRefused(MeasureError):
    pass


def finite_vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number


def box_drift_ppm_per_c(temperature, current):
    """Box drift (max - min) / mean / (Tmax - Tmin) in ppm/C.

    The reference is the mean of the current samples over the sweep, so the
    sweep does not need a point at 27 C.
    """
    temperature = finite_vector(temperature, "temperature")
    current = finite_vector(current, "current")
    if temperature.size != current.size:
        raise MeasureError(
            f"temperature has {temperature.size} points, current {current.size}")
    if temperature.size < 2:
        raise MeasureError("a drift needs at least two temperatures")
    if np.any(np.diff(temperature) <= 0):
        raise MeasureError("temperature is not strictly increasing")

    mean = float(np.mean(current))
    if mean == 0:
        raise MeasureError("mean current is zero")

    span = float(temperature[-1] - temperature[0])
    spread = float(np.max(current) - np.min(current))
    return spread / abs(mean) / span * 1e6


def settling_time(time, current, event, final, band=SETTLE_BAND, tolerance=None):
    """Time from the event to the last exit from final +/- band*|final|.

    tolerance, when given, is the half-width of the band in the current's own
    unit, for a final value near zero such as an output that was turned off.
    The exit is interpolated between the last sample outside the band and
    the next one. A record that is still outside at its last sample raises.
    """
    time = finite_vector(time, "time")
    current = finite_vector(current, "current")
    event = _scalar(event, "event time")
    final = _scalar(final, "final value")
    if time.size != current.size:
        raise MeasureError(f"time has {time.size} points, current {current.size}")
    if time.size < 2:
        raise MeasureError("a settling time needs at least two samples")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not sorted")
    if tolerance is None:
        if final == 0:
            raise MeasureError("final value is zero")
        tolerance = band * abs(final)
    else:
        tolerance = _scalar(tolerance, "tolerance")
        if not tolerance > 0:
            raise MeasureError(f"tolerance {tolerance:g} is not positive")
    if time[-1] <= event:
        raise MeasureError("the record ends before the event")

    deviation = current - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return 0.0

    last = int(outside[-1])
    if last == time.size - 1:
        if final == 0:
            raise MeasureError(
                f"current is still {deviation[-1]:+.3g} from zero at the end of the record")
        raise MeasureError(
            f"current is still {deviation[-1] / final * 100:+.3g}% from its "
            "final value at the end of the record")

    # crossing of the band edge on the side of the last outside sample
    edge = final + math.copysign(tolerance, deviation[last])
    before, after = current[last], current[last + 1]
    fraction = (edge - before) / (after - before)
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, float(crossing - event))


def trim_code(reading):
    """Trim offset e for one mid-scale reading in amperes.

    e = round((A + 32) * 10 uA / reading - A), rounded half up. A reading
    that is not finite, or that no code in 0..63 brings to 10 uA, raises
    TrimRefused rather than being clipped, since a part that did not start
    reads zero.
    """
    try:
        reading = float(reading)
    except (TypeError, ValueError):
        raise TrimRefused(f"reading is not a number: {reading!r}") from None
    if not math.isfinite(reading):
        raise TrimRefused(f"reading is not finite: {reading!r}")
    if reading <= 0:
        raise TrimRefused(f"reading {reading * 1e6:.4g} uA is not positive")

    offset = math.floor(TRIM_B * TARGET_A / reading - TRIM_A + 0.5)
    if not 0 <= offset <= CODE_MAX:
        raise TrimRefused(
            f"reading {reading * 1e6:.4g} uA needs e = {offset}, outside "
            f"0..{CODE_MAX} (readings above {READ_MIN_A * 1e6:.4f} and up to "
            f"{READ_MAX_A * 1e6:.4f} uA can be trimmed)")
    return offset


def trim_word(offset):
    """Pin code for offset e, two's complement so that 000000 is e = 32."""
    if isinstance(offset, bool) or not isinstance(offset, (int, np.integer)):
        raise MeasureError(f"trim offset must be an integer: {offset!r}")
    if not 0 <= offset <= CODE_MAX:
        raise MeasureError(f"trim offset {offset} is outside 0..{CODE_MAX}")
    return int(offset) ^ TRIM_SIGN


def trim_bits(offset):
    """Pin levels trim0 (LSB) to trim5 for offset e."""
    word = trim_word(offset)
    return [(word >> bit) & 1 for bit in range(TRIM_BITS)]


def trim_law_steps(codes, current):
    """Steps of an output from e to e + 1 over every code, in % of 10 uA.

    Returns the largest and smallest step, and the largest step as a share
    of the output at its own lower code. A negative smallest step means the
    law is not monotonic.
    """
    codes = finite_vector(codes, "codes")
    current = finite_vector(current, "current")
    if codes.size != current.size:
        raise MeasureError(f"codes has {codes.size} points, current {current.size}")
    expected = np.arange(CODE_MAX + 1)
    if codes.size != expected.size:
        raise MeasureError(f"a trim law needs {expected.size} codes, got {codes.size}")
    if not np.array_equal(codes, expected):
        missing = sorted(set(expected.tolist()) - set(codes.tolist()))
        raise MeasureError(
            f"codes must run 0..{CODE_MAX} in order (missing {missing or 'none'})")

    # A dead output can step up by leakage alone and pass as monotonic.
    dead = np.flatnonzero(current < LIVE_MIN_A)
    if dead.size:
        raise MeasureError(
            f"output reads {current[dead[0]] * 1e6:.4g} uA at e = {dead[0]}, "
            f"below {LIVE_MIN_A * 1e6:g} uA")

    steps = np.diff(current)
    return {
        "largest_step_pct": float(np.max(steps)) / TARGET_A * 100,
        "smallest_step_pct": float(np.min(steps)) / TARGET_A * 100,
        "largest_relative_step_pct": float(np.max(steps / current[:-1])) * 100,
    }
