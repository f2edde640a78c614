"""Start-up settling of both outputs, read from the run folder."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from tilref.measure import MeasureError, settling_time

SUMMARY = "startup.txt"
WAVE = "startup_wave.txt"
SUMMARY_KEYS = ("event_s", "op_sink_a", "op_source_a")
OP_MIN_A = 7e-6
OP_MAX_A = 14e-6
RECORD_AFTER_EVENT_S = 50e-6


class SettleError(Exception):
    pass


def read_summary(path):
    if not path.is_file():
        raise SettleError(f"{path.name} is missing")

    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in SUMMARY_KEYS:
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

    missing = [key for key in SUMMARY_KEYS if key not in values]
    if missing:
        raise SettleError(f"{path.name} lacks {', '.join(missing)}")
    return values


def read_wave(path):
    """Time and current magnitudes of the sink and source outputs."""
    if not path.is_file():
        raise SettleError(f"{path.name} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SettleError(f"{path.name} is garbled: {error}") from None

    if table.shape[0] < 2 or table.shape[1] != 4:
        raise SettleError(
            f"{path.name} has {table.shape[0]} rows of {table.shape[1]} "
            "columns, expected time isnk time isrc")
    if not np.all(np.isfinite(table)):
        raise SettleError(f"{path.name} holds a value that is not finite")
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise SettleError(f"{path.name} has two different time columns")
    if np.any(np.diff(table[:, 0]) < 0):
        raise SettleError(f"{path.name} time is not sorted")
    return table[:, 0], np.abs(table[:, 1]), np.abs(table[:, 3])


def settle_us(name, time, current, event, final):
    if not OP_MIN_A <= final <= OP_MAX_A:
        raise SettleError(
            f"{name} operating point {final * 1e6:.4g} uA is outside "
            f"{OP_MIN_A * 1e6:g} to {OP_MAX_A * 1e6:g} uA")
    try:
        return settling_time(time, current, event, final) * 1e6
    except MeasureError as error:
        raise SettleError(f"{name}: {error}") from None


def measure(folder):
    summary = read_summary(folder / SUMMARY)
    time, sink, source = read_wave(folder / WAVE)
    event = summary["event_s"]

    if time[-1] - event < RECORD_AFTER_EVENT_S:
        raise SettleError(
            f"the record ends {(time[-1] - event) * 1e6:.4g} us after the "
            f"event, short of {RECORD_AFTER_EVENT_S * 1e6:g} us")

    return {
        "sink_settle_us": settle_us(
            "sink", time, sink, event, abs(summary["op_sink_a"])),
        "source_settle_us": settle_us(
            "source", time, source, event, abs(summary["op_source_a"])),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = measure(folder)
    except SettleError as error:
        print(f"tilref.settle: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
