"""Waveform helpers shared by the benches' measurement scripts: threshold crossings and linear
interpolation of an ngspice record, and the error that each script turns into a non-zero exit."""


class MeasureError(Exception):
    """A missing, garbled or short input, or a record that can't give the figure."""


def crossings(times, values, level, falling):
    """Times where the waveform crosses level in the given direction, by linear interpolation."""
    found = []
    for k in range(1, len(times)):
        a, b = values[k - 1] - level, values[k] - level
        if (falling and a > 0 >= b) or (not falling and a < 0 <= b):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * a / (a - b))
    return found


def value_at(times, values, when):
    """Linear interpolation of the waveform at one time (times ascending)."""
    lo, hi = 0, len(times) - 1
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:g} s outside the record")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if times[mid] <= when:
            lo = mid
        else:
            hi = mid
    span = times[hi] - times[lo]
    share = 0.0 if span == 0 else (when - times[lo]) / span
    return values[lo] + share * (values[hi] - values[lo])
