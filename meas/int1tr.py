#!/usr/bin/env python3
"""Charge transfer of the first integrator, cycle by cycle, from the int1tr transient.

The integrator takes x1 += a1 (u - V) in each P2, u the VIN its bottom plate held when it was
sampled and V the reference it was switched to in that P2 (VREFP when P2P pulsed, VREFN when P2N
did). The sampled charge is fixed when P1 falls (the top plates open first; P1D's later fall moves
no charge), and x1 holds in P1, where the second integrator samples it. So x1[n] and u_n are read
1 ns (--before) before P1 falls in cycle n, and V_n 1 ns before P2P or P2N falls: just clear of
the switches' own edges, which kick the nodes behind their 1 kohm sources for about a ns. For the
cycles after the reset's release (t0):

    ideal increment   i_n = a1 (u_n - V_n)            V_n read at its node when P2P/P2N fell
    measured          d_n = x1[n+1] - x1[n]
    fit               d_n = (1 + g) i_n + c          (least squares over all cycles)

and it prints, as "name = number":

    cycles          number of increments judged
    gain_err_pct    100 g: the integrator's gain error (a1 scaled by 1 + g)
    offset_uv       c / a1 in uV: the per-cycle charge error common to every cycle (switch charge,
                    referred to VIN), which the DCMS difference cancels
    qerr_max_uv     largest |d_n - (1 + g) i_n - c| / a1 in uV: the per-cycle charge error
                    referred to VIN that neither the gain nor the offset explains (settling that
                    depends on step size or direction); a code moves by the decimator-weighted
                    mean of these, in LSB = S / (M (M + 1) / 2)
    qerr_rms_uv     rms of the same residues
    qerr_up_uv, qerr_dn_uv   mean of the raw per-cycle error (d_n - i_n) / a1 over the cycles
                    where x1 should rise (i_n > 0) and fall (i_n < 0)
    level_slope_pct 100 x the least-squares slope, against VIN, of the mean raw per-cycle error
                    (d_n - i_n) / a1 of each VIN level (cycles grouped by u to 1 mV; two levels or
                    more): the input-referred offset that changes with the input level, i.e. the
                    gain error that the ADC's code takes from this integrator over the bench's
                    bit patterns (the DCMS difference removes only the common offset)
    err_max_mv      largest |x1[n] - x1[0] - sum_{k<n} i_k| / a1 in mV: the accumulated
                    difference from the ideal integrator, referred to VIN (offset included)
    x1_min_v, x1_max_v   x1 over the samples

Input: the deck's wrdata file, columns in pairs (time, value) for x1, vin, vrefp, vrefn, p1d,
p2p, p2n and optionally more (ignored). The logic threshold is half the highest P1 level.
Any missing, garbled or short input, a P2 in which neither or both of P2P and P2N pulsed, or too
few cycles is an error: the script exits non-zero and says why.

Usage: int1tr.py [--data FILE] [--a1 0.25] [--t0 SECONDS] [--min-cycles N]
As a bench's post script it reads int1tr.dat in the run folder ($SIGNOFF_DIR).
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, crossings, value_at  # noqa: E402

NAMES = ("x1", "vin", "vrefp", "vrefn", "p1", "p2p", "p2n")




def read_wrdata(path, least=len(NAMES)):
    """Time and the first `least` vectors of an ngspice wrdata file (time, value pairs)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}")
    times, cols, width = [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if width is None:
            width = len(words)
            if width % 2 or width < 2 * least:
                raise MeasureError(f"{path}:{number}: {width} columns, expected pairs (time, "
                                   f"value) for at least {least} vectors ({', '.join(NAMES)})")
            cols = [[] for _ in range(least)]
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, not {width}")
        try:
            row = [float(w) for w in words[:2 * least]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
        times.append(row[0])
        for k in range(least):
            cols[k].append(row[2 * k + 1])
    if len(times) < 10:
        raise MeasureError(f"{path}: only {len(times)} rows")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return times, dict(zip(NAMES, cols))






def cycles(times, w, t0, before=1e-9):
    """Samples after t0: x1[n] and u_n before P1 falls, V_n before the P2P/P2N fall between."""
    level = 0.5 * max(w["p1"])
    if level <= 0:
        raise MeasureError("P1 never rises: no clock")
    t_s = [t for t in crossings(times, w["p1"], level, True) if t > t0]
    if len(t_s) < 2:
        raise MeasureError(f"only {len(t_s)} P1 falls after t0 = {t0:.4g} s")
    fp = crossings(times, w["p2p"], level, True)
    fn = crossings(times, w["p2n"], level, True)
    x1 = [value_at(times, w["x1"], t - before) for t in t_s]
    u = [value_at(times, w["vin"], t - before) for t in t_s]
    vref = []
    for n in range(len(t_s) - 1):
        a, b = t_s[n], t_s[n + 1]
        p = [t for t in fp if a < t < b]
        m = [t for t in fn if a < t < b]
        if len(p) + len(m) != 1:
            raise MeasureError(f"cycle {n} ({a:.4g}-{b:.4g} s): P2P fell {len(p)} times and "
                               f"P2N {len(m)} times; exactly one reference phase expected")
        vref.append(value_at(times, w["vrefp"], p[0] - before) if p
                    else value_at(times, w["vrefn"], m[0] - before))
    return x1, u, vref


def figures(x1, u, vref, a1):
    n = len(vref)
    ideal = [a1 * (u[k] - vref[k]) for k in range(n)]
    d = [x1[k + 1] - x1[k] for k in range(n)]
    mi, md = sum(ideal) / n, sum(d) / n
    sxx = sum((i - mi) ** 2 for i in ideal)
    if sxx <= 0:
        raise MeasureError("every ideal increment is equal: no gain to fit")
    slope = sum((i - mi) * (y - md) for i, y in zip(ideal, d)) / sxx
    c = md - slope * mi
    res = [(y - slope * i - c) / a1 for i, y in zip(ideal, d)]
    raw = [(y - i) / a1 for i, y in zip(ideal, d)]
    up = [r for r, i in zip(raw, ideal) if i > 0]
    dn = [r for r, i in zip(raw, ideal) if i < 0]
    groups = {}
    for k in range(n):
        groups.setdefault(round(u[k], 3), []).append(raw[k])
    levels = sorted(groups)
    acc, err = 0.0, [0.0]
    for k in range(n):
        acc += ideal[k]
        err.append(x1[k + 1] - x1[0] - acc)
    out = {
        "cycles": n,
        "gain_err_pct": 100 * (slope - 1),
        "offset_uv": 1e6 * c / a1,
        "qerr_max_uv": 1e6 * max(abs(r) for r in res),
        "qerr_rms_uv": 1e6 * (sum(r * r for r in res) / n) ** 0.5,
        "err_max_mv": 1e3 * max(abs(e) for e in err) / a1,
        "x1_min_v": min(x1),
        "x1_max_v": max(x1),
    }
    if len(levels) >= 2:
        means = [sum(groups[v]) / len(groups[v]) for v in levels]
        lv, lm = sum(levels) / len(levels), sum(means) / len(means)
        out["level_slope_pct"] = 100 * sum((v - lv) * (y - lm) for v, y in zip(levels, means)) \
            / sum((v - lv) ** 2 for v in levels)
    if up:
        out["qerr_up_uv"] = 1e6 * sum(up) / len(up)
    if dn:
        out["qerr_dn_uv"] = 1e6 * sum(dn) / len(dn)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--data", help="wrdata file (default: $SIGNOFF_DIR/int1tr.dat)")
    ap.add_argument("--a1", type=float, default=0.25, help="Cs1/Ci1 (default 0.25)")
    ap.add_argument("--t0", type=float, default=612e-9,
                    help="reset release: cycles start at the first P1 fall after it (s)")
    ap.add_argument("--before", type=float, default=1e-9,
                    help="read the nodes this long before each edge (s, default 1 ns)")
    ap.add_argument("--min-cycles", type=int, default=10)
    ap.add_argument("--table", action="store_true", help="also print each cycle (stderr)")
    args = ap.parse_args(argv)
    path = args.data
    if path is None:
        run = os.environ.get("SIGNOFF_DIR")
        if not run:
            print("int1tr.py: give --data or set SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(run, "int1tr.dat")
    try:
        times, w = read_wrdata(path)
        x1, u, vref = cycles(times, w, args.t0, args.before)
        if len(vref) < args.min_cycles:
            raise MeasureError(f"only {len(vref)} cycles after t0, {args.min_cycles} needed")
        res = figures(x1, u, vref, args.a1)
    except MeasureError as e:
        print(f"int1tr.py: {e}", file=sys.stderr)
        return 1
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    if args.table:
        print("# n  x1[n] V  u_n V  V_n V  raw error / a1 uV", file=sys.stderr)
        for n in range(len(vref)):
            raw = (x1[n + 1] - x1[n] - args.a1 * (u[n] - vref[n])) / args.a1
            print(f"{n:3d} {x1[n]:.5f} {u[n]:.5f} {vref[n]:.5f} {1e6 * raw:9.1f}",
                  file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
