"""Start-up settling of the outputs, a disabled branch's current and the I1 at injector release."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from tilref.measure import BRANCH_OUTPUTS, BRANCHES, SETTLE_BAND, MeasureError, settling_time

SUMMARY = "startup.txt"
WAVE = "startup_wave.txt"
RELEASE_WAVE = "release_wave.txt"
SUMMARY_KEYS = ("event_s", "op_sink_a", "op_source_a", "op_r3_v")
BRANCH_KEYS = tuple(f"op_{name}_a" for name in BRANCH_OUTPUTS)
DISABLED_KEY = "disabled"
OP_MIN_A = 7e-6
OP_MAX_A = 14e-6
RECORD_AFTER_EVENT_S = 50e-6

# a disabled output's settled current is its mean over the end of the record
DISABLED_WINDOW_S = 5e-6

# detb counts as high above half the supply of the moment, and never below
# 0.2 V, where the injector passes nothing that counts even at ff, 125 C
DETB_FLOOR_V = 0.2


class SettleError(Exception):
    pass


def read_values(path, allowed, required):
    """Finite values of a file of 'key value' lines, each key allowed and given once."""
    if not path.is_file():
        raise SettleError(f"{path.name} is missing")

    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in allowed:
            raise SettleError(f"{path.name} line {number} is garbled: {line!r}")
        if fields[0] in values:
            raise SettleError(f"{path.name} gives {fields[0]} twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise SettleError(
                f"{path.name} line {number} is garbled: {line!r}") from None
        if not math.isfinite(value):
            raise SettleError(f"{path.name} gives {fields[0]} = {fields[1]}")
        values[fields[0]] = value

    missing = [key for key in required if key not in values]
    if missing:
        raise SettleError(f"{path.name} lacks {', '.join(missing)}")
    return values


def read_summary(path):
    return read_values(path, SUMMARY_KEYS + BRANCH_KEYS + (DISABLED_KEY,), SUMMARY_KEYS)


def read_pairs(path, names):
    """Columns of a wrdata file, checked to share one sorted time base."""
    if not path.is_file():
        raise SettleError(f"{path.name} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SettleError(f"{path.name} is garbled: {error}") from None

    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        expected = " ".join(f"time {name}" for name in names)
        raise SettleError(
            f"{path.name} has {table.shape[0]} rows of {table.shape[1]} "
            f"columns, expected {expected}")
    if not np.all(np.isfinite(table)):
        raise SettleError(f"{path.name} holds a value that is not finite")
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, 0], table[:, column]):
            raise SettleError(f"{path.name} has two different time columns")
    if np.any(np.diff(table[:, 0]) < 0):
        raise SettleError(f"{path.name} time is not sorted")
    return (table[:, 0],) + tuple(table[:, column] for column in range(1, table.shape[1], 2))


def read_wave(path, names=("sink", "source")):
    """Time and the current magnitude of each named output, in that order."""
    time, *currents = read_pairs(path, names)
    return time, [np.abs(current) for current in currents]


class Unsettled(float):
    """The record length after the event, for an output still off at its end."""

    def __new__(cls, value, off_pct):
        figure = super().__new__(cls, value)
        figure.off_pct = off_pct
        return figure


def settle_us(name, time, current, event, final):
    """Settling time in us, or Unsettled when the record ends outside the band.

    An output that has not settled by the end of the record is a measured miss,
    not a broken run, so it reads as the record length, a lower bound that fails
    any limit shorter than the record.
    """
    if not OP_MIN_A <= final <= OP_MAX_A:
        raise SettleError(
            f"{name} operating point {final * 1e6:.4g} uA is outside "
            f"{OP_MIN_A * 1e6:g} to {OP_MAX_A * 1e6:g} uA")
    try:
        return settling_time(time, current, event, final) * 1e6
    except MeasureError as error:
        if (time.size >= 2 and time[-1] > event
                and abs(current[-1] - final) > SETTLE_BAND * final):
            return Unsettled((time[-1] - event) * 1e6, (current[-1] / final - 1) * 100)
        raise SettleError(f"{name}: {error}") from None


def release_pct(detb, r3, supply, op_r3):
    """I1 at the last fall of detb, in % of the running I1.

    detb is high above half the supply at each instant (and above the floor).
    I1 is read as the drop on R3 against its value at the operating point.
    Returns None when detb never rose, which means that the core ran before
    det rose and the injector never fired.
    """
    if not op_r3 > 0:
        raise SettleError(f"operating point drop on R3 {op_r3:g} V is not positive")

    threshold = np.maximum(supply / 2, DETB_FLOOR_V)
    above = detb - threshold
    high = above > 0
    if not np.any(high):
        return None
    if high[-1]:
        raise SettleError(
            "detb is still high at the end of the record, so the injector never released")

    last = int(np.flatnonzero(high)[-1])
    fraction = above[last] / (above[last] - above[last + 1])
    drop = r3[last] + fraction * (r3[last + 1] - r3[last])
    return drop / op_r3 * 100


def measure(folder):
    summary = read_summary(folder / SUMMARY)

    # With the branches in the summary, the wave carries their outputs after the main two.
    given = [key for key in BRANCH_KEYS if key in summary]
    if given and len(given) != len(BRANCH_KEYS):
        missing = sorted(set(BRANCH_KEYS) - set(given))
        raise SettleError(f"{SUMMARY} lacks {', '.join(missing)}")
    names = ("sink", "source") + (BRANCH_OUTPUTS if given else ())
    time, currents = read_wave(folder / WAVE, names)
    currents = dict(zip(names, currents))
    event = summary["event_s"]

    # A summary written before branches could be disabled has none disabled.
    disabled = summary.get(DISABLED_KEY, 0)
    if disabled not in (0,) + BRANCHES:
        raise SettleError(
            f"{SUMMARY} names disabled branch {disabled:g}, not 0 (none) or one of {BRANCHES}")
    if disabled and not given:
        raise SettleError(f"{SUMMARY} names disabled branch {disabled:g} but lacks the branches")
    idle = (f"sink{int(disabled)}", f"source{int(disabled)}") if disabled else ()

    if time[-1] - event < RECORD_AFTER_EVENT_S:
        raise SettleError(
            f"the record ends {(time[-1] - event) * 1e6:.4g} us after the "
            f"event, short of {RECORD_AFTER_EVENT_S * 1e6:g} us")

    settled = {name: settle_us(name, time, currents[name], event, abs(summary[f"op_{name}_a"]))
               for name in names if name not in idle}
    figures = {
        "sink_settle_us": settled["sink"],
        "source_settle_us": settled["source"],
    }
    if given:
        figures["branch_settle_us"] = max(settled[name] for name in BRANCH_OUTPUTS
                                          if name not in idle)
    figures["enabled_settle_us"] = max(settled.values())
    if idle:
        # The settled current is judged. The peak also holds the charge that the
        # supply ramp or the pd edge moves through the pins, and is printed only.
        end = time >= time[-1] - DISABLED_WINDOW_S
        after = time >= event
        figures["disabled_na"] = max(float(np.mean(currents[name][end])) for name in idle) * 1e9
        figures["disabled_peak_na"] = max(float(np.max(currents[name][after]))
                                          for name in idle) * 1e9

    _, detb, r3, supply = read_pairs(folder / RELEASE_WAVE, ("detb", "r3", "vdd"))
    figures["release_i1_pct"] = release_pct(detb, r3, supply, summary["op_r3_v"])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = measure(folder)
    except SettleError as error:
        print(f"tilref.settle: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, Unsettled):
            print(f"{name} = {value:.4f}")
            print(f"{name} unsettled: still {value.off_pct:+.3g}% from the operating point "
                  "at the end of the record, so the figure is the record length")
        elif value is None:
            print(f"{name} none: detb never rose above half the supply, "
                  "so the core ran before det rose and the injector never fired")
        elif name in ("disabled_na", "disabled_peak_na"):
            # a leakage can read far below 1 nA
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
