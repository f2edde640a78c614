"""Branch enable: the switched branch's settling and level, the others' disturbance, a disabled branch's draw."""

import os
import sys
from pathlib import Path

import numpy as np

from tilref.measure import BRANCHES, OUTPUTS, SETTLE_BAND, MeasureError, settling_time
from tilref.settle import SettleError, read_values, read_wave

EVENTS = "enable.txt"
WAVE = "enable_wave.txt"
WAVE_NAMES = OUTPUTS + ("supply",)

# reference windows: before each event and at the end of the record for the
# off state, and before the off event for the switched branch's on state
REFERENCE_S = 2e-6
FINAL_S = 5e-6

# a switched output must carry at least this when on
ON_MIN_A = 1e-6


class EnableError(Exception):
    pass


def read_events(path):
    """Switched and disabled branch, and the on and off times of the switched enable."""
    keys = ("branch", "disabled", "on_s", "off_s")
    try:
        values = read_values(path, keys, keys)
    except SettleError as error:
        raise EnableError(str(error)) from None
    if values["branch"] not in BRANCHES:
        raise EnableError(f"{path.name} names branch {values['branch']:g}, not one of {BRANCHES}")
    if values["disabled"] not in (0,) + BRANCHES:
        raise EnableError(f"{path.name} names disabled branch {values['disabled']:g}, "
                          f"not 0 (none) or one of {BRANCHES}")
    if values["disabled"] == values["branch"]:
        raise EnableError(f"{path.name} names branch {values['branch']:g} both switched "
                          "and disabled")
    if not 0 < values["on_s"] < values["off_s"]:
        raise EnableError(f"{path.name} gives on at {values['on_s']:g} s and off at "
                          f"{values['off_s']:g} s")
    return (int(values["branch"]), int(values["disabled"]), values["on_s"],
            values["off_s"])


def branch_outputs(branch):
    return (f"sink{branch}", f"source{branch}")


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


def edge_settle_us(time, current, event, stop, final, tolerance):
    """Last exit from final +/- tolerance after the event, over the record up to stop.

    An output still outside the band at stop reads the whole time from the
    event to stop, a lower bound that fails any shorter limit.
    """
    kept = time <= stop
    time, current = time[kept], current[kept]
    if abs(current[-1] - final) > tolerance:
        return (stop - event) * 1e6
    return settling_time(time, current, event, final, tolerance=tolerance) * 1e6


def supply_draw(time, currents, supply, start, stop):
    """Supply current less every delivered output, as a mean over start to stop."""
    delivered = sum(window_mean(time, currents[name], start, stop) for name in OUTPUTS)
    return window_mean(time, supply, start, stop) - delivered


def measure(folder):
    branch, disabled, on_s, off_s = read_events(folder / EVENTS)
    try:
        time, currents = read_wave(folder / WAVE, WAVE_NAMES)
    except SettleError as error:
        raise EnableError(str(error)) from None
    currents = dict(zip(WAVE_NAMES, currents))
    supply = currents.pop("supply")
    if time[0] > on_s - REFERENCE_S or time[-1] < off_s + REFERENCE_S:
        raise EnableError(f"{WAVE} runs from {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us, "
                          "short of the events and their reference windows")
    if off_s - on_s < FINAL_S:
        raise EnableError(f"the branch is on for {(off_s - on_s) * 1e6:.4g} us, shorter than "
                          f"its {FINAL_S * 1e6:g} us final window")

    switched = branch_outputs(branch)
    idle = branch_outputs(disabled) if disabled else ()
    others = [name for name in OUTPUTS if name not in switched + idle]
    before_on = (on_s - REFERENCE_S, on_s)
    on_window = (off_s - FINAL_S, off_s)
    last = (time[-1] - REFERENCE_S, time[-1])

    # switched branch: level, settling after each edge, leakage while off
    settle_on = []
    settle_off = []
    level = []
    leakage = []
    for name in switched:
        current = currents[name]
        on_value = window_mean(time, current, *on_window)
        if on_value < ON_MIN_A:
            raise EnableError(f"{name} carries {on_value * 1e6:.4g} uA when on, below "
                              f"{ON_MIN_A * 1e6:g} uA")
        main_name = name.rstrip("0123456789")
        main = window_mean(time, currents[main_name], *on_window)
        if main < ON_MIN_A:
            raise EnableError(f"{main_name} carries {main * 1e6:.4g} uA, below "
                              f"{ON_MIN_A * 1e6:g} uA")
        level.append(abs(on_value / main - 1) * 100)

        tolerance = SETTLE_BAND * on_value
        settle_on.append(edge_settle_us(time, current, on_s, off_s, on_value, tolerance))
        off_value = window_mean(time, current, *last)
        after = time >= off_s
        settle_off.append(edge_settle_us(time[after], current[after], off_s, time[-1],
                                         off_value, tolerance))

        leakage.append(window_mean(time, current, *before_on))
        leakage.append(off_value)

    # disabled branch, over the whole record
    for name in idle:
        leakage.append(window_mean(time, currents[name], time[0], time[-1]))

    # every other enabled output against its value just before each event
    on_disturb = []
    off_disturb = []
    for name in others:
        current = currents[name]
        reference = window_mean(time, current, *before_on)
        on_disturb.append(largest_deviation_pct(time, current, time[0], off_s, reference))
        reference = window_mean(time, current, off_s - REFERENCE_S, off_s)
        off_disturb.append(largest_deviation_pct(time, current, off_s, time[-1], reference))

    # draw with the switched branch off less that with it on
    disabled_draw = supply_draw(time, currents, supply, *before_on)
    enabled_draw = supply_draw(time, currents, supply, *on_window)

    return {
        "settle_on_us": max(settle_on),
        "settle_off_us": max(settle_off),
        "settle_us": max(settle_on + settle_off),
        "on_disturb_pct": max(on_disturb),
        "off_disturb_pct": max(off_disturb),
        "disturb_pct": max(on_disturb + off_disturb),
        "off_leak_na": max(leakage) * 1e9,
        "level_pct": max(level),
        "disabled_ua": (disabled_draw - enabled_draw) * 1e6,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        figures = measure(folder)
    except (EnableError, MeasureError) as error:
        print(f"tilref.enable: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
