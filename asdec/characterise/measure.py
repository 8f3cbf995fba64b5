"""Delay, slew and charge of sampled waveforms."""

import math

import numpy as np

from asdec.characterise.ngspice import CharacteriseError


def waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise CharacteriseError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise CharacteriseError("a waveform needs two points or more")
    return t, v


def crossing(t, v, level, rising, after=0.0):
    """Time of the first crossing of level in the given sense at or after `after`."""
    t, v = waveform(t, v)
    before, later = v[:-1], v[1:]
    if rising:
        crosses = (before < level) & (later >= level)
    else:
        crosses = (before > level) & (later <= level)

    for k in np.flatnonzero(crosses & (t[1:] >= after)):
        time = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        if time >= after:
            return float(time)
    sense = "rising" if rising else "falling"
    raise CharacteriseError(f"no {sense} crossing of {level:g} V after {after:g} s")


def last_crossing(t, v, level, after, until):
    """Time of the last falling crossing of level within [after, until], beyond which v stays
    below it."""
    t, v = waveform(t, v)
    inside = (t >= after) & (t <= until)
    if not inside.any():
        raise CharacteriseError(f"no samples between {after:g} s and {until:g} s")
    times, values = t[inside], v[inside]
    if values[-1] >= level:
        raise CharacteriseError(f"still at or above {level:g} at {times[-1]:g} s")
    above = np.flatnonzero(values >= level)
    if not above.size:
        raise CharacteriseError(f"never at or above {level:g} after {after:g} s")
    k = above[-1]
    return float(times[k] + (level - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k]))


def delay(t, vin, vout, vdd, in_rising, out_rising, threshold=0.5, after=0.0):
    """From the input's crossing of threshold x vdd to the output's next one."""
    start = crossing(t, vin, threshold * vdd, in_rising, after)
    return crossing(t, vout, threshold * vdd, out_rising, start) - start


def slew(t, v, vdd, rising, low=0.2, high=0.8, after=0.0):
    """Time between the low and high crossings of the first edge after `after`."""
    if not 0 <= low < high <= 1:
        raise CharacteriseError(f"slew thresholds {low} and {high} are not in order within 0 to 1")
    first, second = (low, high) if rising else (high, low)
    start = crossing(t, v, first * vdd, rising, after)
    return crossing(t, v, second * vdd, rising, start) - start


def charge(t, i, start, end):
    """Integral of i over [start, end] by the trapezoid rule, interpolated at both ends."""
    t, i = waveform(t, i)
    if not end > start:
        raise CharacteriseError(f"charge window {start:g} s to {end:g} s is empty or reversed")
    if start < t[0] or end > t[-1]:
        raise CharacteriseError(
            f"charge window {start:g} s to {end:g} s lies outside the waveform's "
            f"{t[0]:g} s to {t[-1]:g} s")

    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(end, t, i)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def worst(values):
    """The greatest (value, label) pair, the first of equals."""
    values = list(values)
    if not values:
        raise CharacteriseError("no values to choose the worst from")
    for value, label in values:
        if not math.isfinite(value):
            raise CharacteriseError(f"{label}: value {value} is not finite")

    greatest = values[0]
    for pair in values[1:]:
        if pair[0] > greatest[0]:
            greatest = pair
    return greatest
