#!/usr/bin/env python3
"""DCMS figures of a whole-column transient: codes against decimator-weighted column samples.

The column's ADC samples its input VIN when P1 falls: the top-plate switch opens and fixes the
charge on Cs1 (bottom-plate sampling; P1D's later fall only frees the bottom plate, R3-13). A
conversion starts where RST falls; its samples u_1..u_M are VIN at the first M falls of P1 after
that, and the second-order incremental loop with the decimator's weights M+1-n gives

    D = sum_n (M+1-n) (u_n - VREFN) / S  -  residue / S,     S = VREFP - VREFN,

so with one reset conversion R and a signal conversion j, the expected code is

    E_j = D_R - D_S = sum_n (M+1-n) (uR_n - uS_n) / S        (counts, 1 LSB = S / (M(M+1)/2)).

Input: the bench's wrdata file (columns: time, v(vin), time, v(p1), time, v(rst), and optionally
time, v(x1), time, v(y)) and its log,
which holds the decimator's results as "d_r = N" and "codeJ = N" lines. Output, as
"name = number" lines:
    dcolJ_mv   decimator-weighted column difference of conversion J, in mV
    expJ       E_J in counts;  errJ_pct  100 (code_J - E_J) / E_J
    err_pct    |errJ_pct| at the middle level (three levels) or the only one (one level)
    inl_lsb    with three levels: the middle code's distance from the line through the outer two
               (two-point fit, one shared reset conversion), in LSB
With --absolute J,K (conversions judged, 0 = the first), each conversion is taken on its own:
    absJ_err_lsb  its code (d_r for the first, d_sJ for the others) minus
                  sum_n (M+1-n)(u_n - VREFN)/S, in LSB (the identity's residue term)
    abs_err_lsb   the largest |absJ_err_lsb| over the judged conversions
With the optional x1 and y columns and --vcm V, it also prints x1_dev_mv and y_dev_mv: the largest
|x1 - VX| and |y - VCM| (VX from --vx, else VCM) at the P1 falls inside the conversions (all, or those that --swing
lists, as 1,2), where both integrators hold their settled states (the loop's x1[n] and y[n]).
With --recover J,K,... (conversions, the first the reference): recover_lsb, the largest
|code K - code J| over the others, each conversion's own code (d_r, d_sK), in LSB (counts).
With --decisions (and --vcm) the record has q and CMP as sixth and seventh columns, and it
prints dec_wrong: the decisions against sign(y - VCM) where |y - VCM| > 5 mV, y taken at the strobe
(CMP's rise in each sampling P1) and q at that P1's fall, over every sample instant of every
conversion; dec_judged, how many decisions had |y - VCM| > 5 mV; and y_late_mv, the largest
|y at P1's fall - y at the strobe| (how far y still moved after the comparator took it).
With --fine (and --vcm, x1 and y in the record) it also prints each conversion's code with its
residue: the loop's identity D = M(M+1)/2 (u - VREFN)/S - (x1/a1 + x2/(a1 a2))/S, with
x2 = y - (kf/a1) x1 (DR1), gives the resolved code F = D + (x1/a1 + x2/(a1 a2))/S, x1 and y taken
from VX and VCM 3 ns before RST rises at the conversion's end (after its M-th integration). It prints
fine_d_r and fineJ = codeJ + residue_R - residue_J, which move smoothly where a code moves by a
whole count when one decision near the threshold flips (doc/convergence.md). a1, a2, kf are the
design's ratios 0.25, 0.15, 0.1125.
Any missing, garbled or short input is an error: the script exits non-zero and says why.

Usage: dcms.py --m M [--data FILE] [--log FILE] [--vdd V] [--s VOLTS]
As a bench's post script it takes its defaults from signoff's environment: the run folder's
col.dat and run.log ($SIGNOFF_DIR), $SIGNOFF_VDD, and S = $SIGNOFF_VREFP - $SIGNOFF_VREFN.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, crossings, value_at  # noqa: E402




def read_wrdata(path, columns):
    """Rows of floats from ngspice's wrdata: pairs (time, value) for each vector, side by side."""
    times, values = [], [[] for _ in range(columns)]
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}")
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, not {2 * columns}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}")
        times.append(row[0])
        for k in range(columns):
            values[k].append(row[2 * k + 1])
    if len(times) < 10:
        raise MeasureError(f"{path}: only {len(times)} rows")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return times, values






def sample_times(times, p1, rst, m, vdd):
    """For each conversion (each fall of RST), the first m falls of P1 after it."""
    starts = crossings(times, rst, vdd / 2, falling=True)
    falls = crossings(times, p1, vdd / 2, falling=True)
    if not starts:
        raise MeasureError("RST never falls: no conversion in the record")
    found = []
    for start in starts:
        mine = [t for t in falls if t > start][:m]
        if len(mine) < m:
            raise MeasureError(f"the conversion starting at {start * 1e6:.3f} us has {len(mine)} samples, not {m}")
        found.append(mine)
    return found


def conversion_samples(times, vin, p1, rst, m, vdd):
    """For each conversion (each fall of RST), VIN at the first m falls of P1 after it."""
    return [[value_at(times, vin, t) for t in mine] for mine in sample_times(times, p1, rst, m, vdd)]


def settled_swing(times, wave, instants, vcm):
    """The largest |wave - vcm| at the given instants, in mV."""
    return 1e3 * max(abs(value_at(times, wave, t) - vcm) for conversion in instants for t in conversion)


def wrong_decisions(times, y, q, cmp, instants, vcm, vdd, margin=5e-3):
    """Decisions against sign(y - vcm) at the strobe where |y - vcm| > margin, how many were
    judged, and the largest move of y from the strobe to the sample instant (V)."""
    strobes = crossings(times, cmp, vdd / 2, falling=False)
    wrong = judged = 0
    late = 0.0
    for conversion in instants:
        for t in conversion:
            before = [s for s in strobes if s < t]
            if not before or t - before[-1] > 150e-9:
                raise MeasureError(f"no strobe in the P1 that ends at {t * 1e6:.3f} us")
            at_strobe = value_at(times, y, before[-1])
            late = max(late, abs(value_at(times, y, t) - at_strobe))
            dy = at_strobe - vcm
            if abs(dy) <= margin:
                continue
            judged += 1
            if (value_at(times, q, t) > vdd / 2) != (dy > 0):
                wrong += 1
    return wrong, judged, late


def read_log_codes(path, prefix):
    """d_r and prefix1..prefixN (prefix 'code' or 'd_s') from the bench's log, the decimator's own
    printout, as (d_r, [the others in order])."""
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}")
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(d_r|{prefix}\d+)\s*=\s*(\S+)\s*$", text):
        try:
            found[name] = int(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value} is not a whole number")
    if "d_r" not in found:
        raise MeasureError(f"{path}: no d_r line: the first (reset) conversion did not finish")
    others = [found[f"{prefix}{k}"] for k in range(1, len(found)) if f"{prefix}{k}" in found]
    if not others or len(others) != len(found) - 1:
        raise MeasureError(f"{path}: codes missing or out of order: {sorted(found)}")
    return found["d_r"], others


def read_codes(path):
    """d_r and code1..codeN (code J = D_R - D_S of signal conversion J)."""
    return read_log_codes(path, "code")


def read_own_codes(path):
    """Each conversion's own code: d_r for the first, d_sJ for the others."""
    d_r, others = read_log_codes(path, "d_s")
    return [d_r] + others


def absolute(samples, codes, m, s, vrefn, judged):
    """Each conversion's code against the signal term of the identity, in LSB."""
    if len(samples) != len(codes):
        raise MeasureError(f"{len(samples)} conversions in the record but {len(codes)} codes in the log")
    if s <= 0:
        raise MeasureError(f"reference span {s} V is not positive")
    if not judged or any(j < 0 or j >= len(codes) for j in judged):
        raise MeasureError(f"conversions judged {judged}: the record has 0 to {len(codes) - 1}")
    w = weights(m)
    out = {}
    for j, (u, code) in enumerate(zip(samples, codes)):
        out[f"abs{j}_err_lsb"] = code - sum(wn * (x - vrefn) for wn, x in zip(w, u)) / s
    out["abs_err_lsb"] = max(abs(out[f"abs{j}_err_lsb"]) for j in judged)
    return out


def recovery(codes, chosen, conversions):
    """The largest |code K - code J| (J the first of chosen, K the others), in counts."""
    if len(codes) != conversions:
        raise MeasureError(f"{conversions} conversions in the record but {len(codes)} codes in the log")
    if len(chosen) < 2 or any(j < 0 or j >= len(codes) for j in chosen):
        raise MeasureError(f"conversions {chosen}: give a reference and at least one other, of 0 to {len(codes) - 1}")
    reference = codes[chosen[0]]
    return {"recover_lsb": max(abs(codes[k] - reference) for k in chosen[1:])}


def end_states(times, x1, y, rst, vdd, vcm, before=3e-9, vx=None):
    """x1 from its centre vx (VCM if not given) and y from VCM at each conversion's end: just
    before RST rises after each RST fall."""
    vx = vcm if vx is None else vx
    falls = crossings(times, rst, vdd / 2, falling=True)
    rises = crossings(times, rst, vdd / 2, falling=False)
    out = []
    for start in falls:
        later = [t for t in rises if t > start]
        if not later:
            raise MeasureError(f"the conversion starting at {start * 1e6:.3f} us never ends (RST stays low)")
        t = later[0] - before
        out.append((value_at(times, x1, t) - vx, value_at(times, y, t) - vcm))
    return out


def residue_counts(x1, y, s, a1=0.25, a2=0.15, kf=0.1125):
    """(x1/a1 + x2/(a1 a2))/S with x2 = y - (kf/a1) x1: the identity's residue, in counts."""
    x2 = y - (kf / a1) * x1
    return (x1 / a1 + x2 / (a1 * a2)) / s


def fine_codes(codes, ends, s):
    """fine_d_r and fineJ: each code with the residue of its own conversion and of the reset one."""
    d_r, signal = codes
    if len(ends) != len(signal) + 1:
        raise MeasureError(f"{len(ends)} conversions in the record but {len(signal) + 1} codes in the log")
    res = [residue_counts(x1, y, s) for x1, y in ends]
    out = {"fine_d_r": d_r + res[0]}
    for j, code in enumerate(signal, 1):
        out[f"fine{j}"] = code + res[0] - res[j]
    return out


def weights(m):
    """The decimator's weights of the samples u_1..u_M: M+1-n."""
    return [m + 1 - n for n in range(1, m + 1)]


def figures(samples, codes, m, s):
    """The figures of one reset conversion (samples[0]) and its signal conversions."""
    if len(samples) != len(codes) + 1:
        raise MeasureError(f"{len(samples)} conversions in the record but {len(codes) + 1} codes in the log")
    if s <= 0:
        raise MeasureError(f"reference span {s} V is not positive")
    w = weights(m)
    total = sum(w)
    reset = samples[0]
    out, dcol, expected = {}, [], []
    for j, (signal, code) in enumerate(zip(samples[1:], codes), 1):
        diff = sum(wn * (r - x) for wn, r, x in zip(w, reset, signal))
        dcol.append(diff / total)
        expected.append(diff / s)
        if expected[-1] == 0:
            raise MeasureError(f"conversion {j}: no column difference to judge a code against")
        out[f"dcol{j}_mv"] = 1e3 * dcol[-1]
        out[f"exp{j}"] = expected[-1]
        out[f"err{j}_pct"] = 100.0 * (code - expected[-1]) / expected[-1]
    if len(codes) == 3:
        (x1, x2, x3), (c1, c2, c3) = dcol, codes
        if x3 == x1:
            raise MeasureError("the outer levels are equal: no line to fit")
        line = c1 + (c3 - c1) * (x2 - x1) / (x3 - x1)
        out["inl_lsb"] = abs(c2 - line)
        out["err_pct"] = abs(out["err2_pct"])
    elif len(codes) == 1:
        out["err_pct"] = abs(out["err1_pct"])
    else:
        raise MeasureError(f"{len(codes)} signal conversions: the bench makes one or three")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--m", type=int, required=True)
    parser.add_argument("--data")
    parser.add_argument("--log")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--s", type=float)
    parser.add_argument("--vrefn", type=float)
    parser.add_argument("--absolute", help="conversions to judge one by one, as 0,3")
    parser.add_argument("--vcm", type=float, help="with x1 and y in the record: print their settled swings")
    parser.add_argument("--vx", type=float, help="x1's centre (default: --vcm)")
    parser.add_argument("--swing", help="conversions whose settled swings count, as 1,2 (default: all)")
    parser.add_argument("--recover", help="reference conversion, then those judged against it, as 0,2,3")
    parser.add_argument("--fine", action="store_true", help="with x1 and y: each code with its residue (fine_d_r, fineJ)")
    parser.add_argument("--decisions", action="store_true", help="with q in the record: count decisions against sign(y - VCM)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        args.data = args.data or (folder and os.path.join(folder, "col.dat"))
        args.log = args.log or (folder and os.path.join(folder, "run.log"))
        if args.vdd is None:
            args.vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
        if args.s is None and "SIGNOFF_VREFP" in os.environ and "SIGNOFF_VREFN" in os.environ:
            args.s = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
        if not args.data or not args.log or args.vdd is None or args.s is None:
            raise MeasureError("give --data, --log, --vdd and --s, or run as a post script under signoff")
        if args.m not in (64, 255):
            raise MeasureError(f"M = {args.m}: the decimator runs at 64 or 255")
        if args.fine and args.vcm is None:
            raise MeasureError("--fine needs --vcm")
        if args.decisions and args.vcm is None:
            raise MeasureError("--decisions needs --vcm")
        waves = 7 if args.decisions else 5 if args.vcm is not None else 3
        times, columns = read_wrdata(args.data, waves)
        vin, p1, rst = columns[:3]
        samples = conversion_samples(times, vin, p1, rst, args.m, args.vdd)
        if args.recover:
            try:
                chosen = [int(word) for word in args.recover.split(",")]
            except ValueError:
                raise MeasureError(f"--recover {args.recover}: give conversion numbers, as 0,2,3")
            out = recovery(read_own_codes(args.log), chosen, len(samples))
        elif args.absolute:
            if args.vrefn is None and "SIGNOFF_VREFN" in os.environ:
                args.vrefn = float(os.environ["SIGNOFF_VREFN"])
            if args.vrefn is None:
                raise MeasureError("--absolute needs --vrefn, or $SIGNOFF_VREFN under signoff")
            try:
                judged = [int(word) for word in args.absolute.split(",")]
            except ValueError:
                raise MeasureError(f"--absolute {args.absolute}: give conversion numbers, as 0,3")
            out = absolute(samples, read_own_codes(args.log), args.m, args.s, args.vrefn, judged)
        else:
            d_r, codes = read_codes(args.log)
            out = figures(samples, codes, args.m, args.s)
        if args.vcm is not None:
            instants = sample_times(times, p1, rst, args.m, args.vdd)
            if args.swing:
                try:
                    chosen = [int(word) for word in args.swing.split(",")]
                except ValueError:
                    raise MeasureError(f"--swing {args.swing}: give conversion numbers, as 1,2")
                if any(j < 0 or j >= len(instants) for j in chosen):
                    raise MeasureError(f"--swing {args.swing}: the record has conversions 0 to {len(instants) - 1}")
                instants = [instants[j] for j in chosen]
            out["x1_dev_mv"] = settled_swing(times, columns[3], instants,
                                             args.vcm if args.vx is None else args.vx)
            out["y_dev_mv"] = settled_swing(times, columns[4], instants, args.vcm)
        if args.fine:
            out |= fine_codes(read_codes(args.log), end_states(times, columns[3], columns[4], rst, args.vdd, args.vcm,
                                                                    vx=args.vx), args.s)
        if args.decisions:
            every = sample_times(times, p1, rst, args.m, args.vdd)
            wrong, judged, late = wrong_decisions(times, columns[4], columns[5], columns[6], every, args.vcm, args.vdd)
            out["dec_wrong"], out["dec_judged"], out["y_late_mv"] = wrong, judged, 1e3 * late
    except MeasureError as error:
        print(f"dcms: error: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
