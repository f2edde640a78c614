"""Branch enable: settling of the switched branch and the disturbance of the other outputs."""

import os
import sys
from pathlib import Path

import numpy as np

from tilref.measure import BRANCHES, OUTPUTS, MeasureError, settling_time
from tilref.settle import SettleError, read_values, read_wave

EVENTS = "enable.txt"
WAVE = "enable_wave.txt"

# reference windows: before each event for the other outputs and the leakage,
# and before the off event for the switched branch's final value
REFERENCE_S = 2e-6
FINAL_S = 5e-6

# a switched output must carry at least this when on
ON_MIN_A = 1e-6


class EnableError(Exception):
    pass


def read_events(path):
    """Switched branch and the on and off times of its enable."""
    keys = ("branch", "on_s", "off_s")
    try:
        values = read_values(path, keys, keys)
    except SettleError as error:
        raise EnableError(str(error)) from None
    if values["branch"] not in BRANCHES:
        raise EnableError(f"{path.name} names branch {values['branch']:g}, not one of {BRANCHES}")
    if not 0 < values["on_s"] < values["off_s"]:
        raise EnableError(f"{path.name} gives on at {values['on_s']:g} s and off at "
                          f"{values['off_s']:g} s")
    return int(values["branch"]), values["on_s"], values["off_s"]


def window_mean(time, current, start, stop):
    """Time-weighted mean of current over start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise EnableError(f"the record does not cover {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))


def largest_deviation_pct(time, current, start, stop, reference):
    """Largest |current/reference - 1| in percent over start to stop."""
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(current[inside] / reference - 1))) * 100


def measure(folder):
    branch, on_s, off_s = read_events(folder / EVENTS)
    try:
        time, currents = read_wave(folder / WAVE, OUTPUTS)
    except SettleError as error:
        raise EnableError(str(error)) from None
    currents = dict(zip(OUTPUTS, currents))
    if time[0] > on_s - REFERENCE_S or time[-1] < off_s + REFERENCE_S:
        raise EnableError(f"{WAVE} runs from {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us, "
                          "short of the events and their reference windows")

    switched = (f"sink{branch}", f"source{branch}")
    others = [name for name in OUTPUTS if name not in switched]

    # switched branch: settling after the on event, leakage while off
    settle = []
    leakage = []
    before = time <= off_s
    for name in switched:
        current = currents[name]
        final = window_mean(time, current, off_s - FINAL_S, off_s)
        if final < ON_MIN_A:
            raise EnableError(f"{name} carries {final * 1e6:.4g} uA when on, below "
                              f"{ON_MIN_A * 1e6:g} uA")
        try:
            settle.append(settling_time(time[before], current[before], on_s, final) * 1e6)
        except MeasureError:
            # still outside the band when the branch turns off: the whole on time is the bound
            settle.append((off_s - on_s) * 1e6)
        leakage.append(window_mean(time, current, on_s - REFERENCE_S, on_s))
        leakage.append(window_mean(time, current, time[-1] - REFERENCE_S, time[-1]))

    # every other output against its value just before each event
    on_disturb = []
    off_disturb = []
    for name in others:
        current = currents[name]
        reference = window_mean(time, current, on_s - REFERENCE_S, on_s)
        on_disturb.append(largest_deviation_pct(time, current, on_s, off_s, reference))
        reference = window_mean(time, current, off_s - REFERENCE_S, off_s)
        off_disturb.append(largest_deviation_pct(time, current, off_s, time[-1], reference))

    return {
        "settle_us": max(settle),
        "on_disturb_pct": max(on_disturb),
        "off_disturb_pct": max(off_disturb),
        "disturb_pct": max(on_disturb + off_disturb),
        "off_leak_na": max(leakage) * 1e9,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = measure(folder)
    except EnableError as error:
        print(f"tilref.enable: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
