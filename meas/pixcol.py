#!/usr/bin/env python3
"""Column-line figures of the pixcol bench, from its sampled waveform.

The deck (benches/pixcol.sp) writes pixcol.dat with `wrdata` (wr_singlescale, wr_vecnames): a
header line naming the vectors, then rows of time and v(col), v(p1d), v(sel), v(pd), v(mark).
COL is read where the ADC reads it: at each fall of P1D through half its high level (the
bottom-plate sampling instant), by linear interpolation. Two events are taken from the same file:
SEL's rise through half its high level, and the PD step (the rise of the marker `mark` through
0.5). Each event's window runs to the next event (or the end of the file).

Settling: within a window, the samples after the event are compared with a straight line fitted
to the window's last FIT samples (the line carries the slow drift of PD through the selected SF's
gate current, which is not settling). The settling time is from the event to the first sample
from which every later sample of the window stays within TOL_V of that line. A window whose
last samples are not yet inside TOL_V of each other, or with too few samples, stops the script.

Prints, as "name = number":
    col_reset_v     COL at the last sample before the PD step (the reset level), V
    sf_gain         (COL before - COL after) / (PD before - PD after) across the step, the last
                    sample before the step against the last sample of the run
    pd_step_mv      PD before - PD after, mV
    settle_sel_ns   settling after SEL rises, ns
    settle_pd_ns    settling after the PD step, ns
    settle_ns       the larger of the two
    pd_drift_fa     PD's drift while selected, before the step (SEL's rise + DRIFT_SKIP to
                    STEP_GUARD before the step), as the current drawn out of PD, fA: C_PD x the
                    slope of a line fitted to v(pd), with C_PD = the deck's injected charge
                    (pd_qstep_fc in run.log) over pd_step_mv. It should match the selected SF's gate current (pixleak's
                    i_sel_099_fa), not a simulator artefact (R3-14).

The run folder is the first argument, else $SIGNOFF_DIR. Missing or garbled input stops the
script with a message and a non-zero exit.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, value_at  # noqa: E402
from waves import crossings as waves_crossings  # noqa: E402

TOL_V = 1e-4        # settled: within 0.1 mV
FIT = 5             # samples in the end-of-window line fit
DRIFT_SKIP = 0.5e-6  # PD's drift is fitted from this long after SEL's rise
STEP_GUARD = 20e-9   # ... and up to this long before the step
NAMES = ("v(col)", "v(p1d)", "v(sel)", "v(pd)", "v(mark)")


PixcolError = MeasureError   # input that can't give the column figures


def read_waves(path):
    """Return a dict name -> list of floats, with 'time', from a wrdata file with a header."""
    if not os.path.isfile(path):
        raise PixcolError(f"{path}: no such file (did the deck run its wrdata?)")
    with open(path) as fh:
        header = fh.readline().split()
        if not header or header[0] != "time":
            raise PixcolError(f"{path}: first line must name the vectors, starting with 'time' "
                              f"(wr_vecnames); found {' '.join(header)[:80]!r}")
        missing = [n for n in NAMES if n not in header]
        if missing:
            raise PixcolError(f"{path}: vectors missing from the header: {', '.join(missing)}")
        cols = {name: [] for name in header}
        for n, line in enumerate(fh, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise PixcolError(f"{path}:{n}: expected {len(header)} columns, found {len(words)}")
            try:
                vals = [float(w) for w in words]
            except ValueError:
                raise PixcolError(f"{path}:{n}: not a number: {line.strip()[:80]!r}") from None
            if not all(math.isfinite(v) for v in vals):
                raise PixcolError(f"{path}:{n}: non-finite value")
            for name, v in zip(header, vals):
                cols[name].append(v)
    t = cols["time"]
    if len(t) < 10:
        raise PixcolError(f"{path}: only {len(t)} rows")
    if any(b < a for a, b in zip(t, t[1:])):
        raise PixcolError(f"{path}: time is not increasing")
    return cols


def crossings(t, v, level, rising):
    """Times where v crosses level (rising or falling), by linear interpolation."""
    return waves_crossings(t, v, level, falling=not rising)


interp = value_at   # v at a time, linear


def settle_time(event, times, values, tol=TOL_V, fit=FIT):
    """Settling time after event of the samples (times, values) of one window, in seconds."""
    pts = [(x, y) for x, y in zip(times, values) if x > event]
    if len(pts) < fit + 2:
        raise PixcolError(f"only {len(pts)} samples after the event at {event:g} s: "
                          f"need at least {fit + 2}")
    tail = pts[-fit:]
    n = len(tail)
    mx = sum(x for x, _ in tail) / n
    my = sum(y for _, y in tail) / n
    sxx = sum((x - mx) ** 2 for x, _ in tail)
    slope = sum((x - mx) * (y - my) for x, y in tail) / sxx if sxx > 0 else 0.0
    line = lambda x: my + slope * (x - mx)
    if any(abs(y - line(x)) > tol / 2 for x, y in tail):
        raise PixcolError(f"the window after {event:g} s has not settled: its last {fit} samples "
                          f"are not within {tol / 2:g} V of a line")
    first = len(pts) - 1
    for k in range(len(pts) - 1, -1, -1):
        x, y = pts[k]
        if abs(y - line(x)) > tol:
            break
        first = k
    return pts[first][0] - event


def line_slope(times, values):
    """Least-squares slope of values against times."""
    n = len(times)
    if n < 2:
        raise PixcolError("need at least two points for a slope")
    mx = sum(times) / n
    my = sum(values) / n
    sxx = sum((x - mx) ** 2 for x in times)
    if sxx <= 0:
        raise PixcolError("no time span for a slope")
    return sum((x - mx) * (y - my) for x, y in zip(times, values)) / sxx


def figures(cols, qstep_fc=None):
    t = cols["time"]
    col, p1d, sel, pd, mark = (cols[n] for n in NAMES)
    hi = max(p1d)
    if hi <= 0.5:
        raise PixcolError("P1D never goes high: no sampling instants")
    samples = crossings(t, p1d, 0.5 * hi, rising=False)
    sel_up = crossings(t, sel, 0.5 * max(sel), rising=True) if max(sel) > 0.5 else []
    step = crossings(t, mark, 0.5, rising=True)
    if len(sel_up) != 1:
        raise PixcolError(f"expected one SEL rise, found {len(sel_up)}")
    if len(step) != 1:
        raise PixcolError(f"expected one PD step marker, found {len(step)}")
    t_sel, t_step = sel_up[0], step[0]
    if t_step <= t_sel:
        raise PixcolError("the PD step comes before SEL rises")
    win1 = [x for x in samples if t_sel < x < t_step]
    win2 = [x for x in samples if x > t_step]
    v1 = [interp(t, col, x) for x in win1]
    v2 = [interp(t, col, x) for x in win2]
    out = {}
    out["settle_sel_ns"] = 1e9 * settle_time(t_sel, win1, v1)
    out["settle_pd_ns"] = 1e9 * settle_time(t_step, win2, v2)
    out["settle_ns"] = max(out["settle_sel_ns"], out["settle_pd_ns"])
    before, after = win1[-1], win2[-1]
    dcol = interp(t, col, before) - interp(t, col, after)
    dpd = interp(t, pd, before) - interp(t, pd, after)
    if abs(dpd) < 1e-3:
        raise PixcolError(f"PD moved only {1e3 * dpd:.3f} mV across the step")
    out["col_reset_v"] = interp(t, col, before)
    out["sf_gain"] = dcol / dpd
    out["pd_step_mv"] = 1e3 * dpd
    if qstep_fc is not None:
        span = [(x, y) for x, y in zip(t, pd) if t_sel + DRIFT_SKIP <= x <= t_step - STEP_GUARD]
        if len(span) < 10:
            raise PixcolError(f"only {len(span)} PD samples between SEL's rise + "
                              f"{DRIFT_SKIP:g} s and the step")
        slope = line_slope([x for x, _ in span], [y for _, y in span])
        c_pd = 1e-15 * qstep_fc / dpd
        out["pd_drift_fa"] = -1e15 * c_pd * slope
    return out


def read_logged(log, name):
    """The value the deck printed as `name = number` in run.log, or None when the log is absent."""
    if not os.path.isfile(log):
        return None
    m = None
    with open(log) as fh:
        for line in fh:
            r = re.match(r"\s*" + re.escape(name) + r"\s*=\s*(\S+)", line)
            if r:
                m = r.group(1)
    if m is None:
        raise PixcolError(f"{log}: no '{name} = ' line")
    try:
        return float(m)
    except ValueError:
        raise PixcolError(f"{log}: {name} is not a number: {m!r}") from None


def main(argv):
    run = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not run:
        raise PixcolError("no run folder: give it as the argument or set SIGNOFF_DIR")
    cols = read_waves(os.path.join(run, "pixcol.dat"))
    qstep = read_logged(os.path.join(run, "run.log"), "pd_qstep_fc")
    for name, value in figures(cols, qstep).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PixcolError as err:
        sys.exit(f"pixcol: {err}")
