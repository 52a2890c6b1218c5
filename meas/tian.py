#!/usr/bin/env python3
"""Phase margin from Tian's loop gain, as written by an ngspice deck.

The deck computes the loop gain T(f) from Tian's two AC runs (a voltage source in series and a
current source at the broken port) and writes it with `wrdata tian_PHASE.dat T`: three columns,
frequency in Hz, real part, imaginary part. This script reads, from the run folder,

    tian_p1.dat   integrator held in P1
    tian_p2.dat   integrator held in P2
    tian_rst.dat  reset phase

and prints, as "name = number":

    pm_deg        the worse of P1 and P2
    pm_p1_deg, pm_p2_deg, pm_reset_deg
    ugf_mhz       the unity-gain frequency of the worse of P1 and P2
    ugf_p1_mhz, ugf_p2_mhz, ugf_reset_mhz

Sign convention: T is the return ratio of the loop, so that the closed loop goes as 1/(1 + T)
and T = -1 is the edge of instability. A stable negative-feedback loop has T > 0 at low
frequency. The phase of T is unwrapped along frequency and shifted by whole turns so that the
first (lowest-frequency) point lies in (-180, 180] deg; PM = 180 + phase(T) at the first
frequency where |T| falls through 1. The crossing is found by linear interpolation of log|T|
against log f, and the phase is interpolated linearly in log f between the same two points.

The run folder is the first argument, else $SIGNOFF_DIR. A missing, garbled or too short file, or
a loop that never crosses unity, stops the script with a message and a non-zero exit. With
--reset-peak the reset phase is judged by its largest |T| instead, printed as peak_reset_db and
peak_reset_mhz: an integrator whose reset holds both ends of its capacitor from switches, so that
the loop around its OTA stays below unity and has no margin to measure.
"""
import math
import os
import sys


class TianError(Exception):
    """A loop-gain file that can't give a phase margin."""


def read_loop(path):
    """Return (freq, re, im) lists from a wrdata file of one complex vector."""
    if not os.path.isfile(path):
        raise TianError(f"{path}: no such file (did the deck run its wrdata?)")
    freq, re, im = [], [], []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.strip()
            if not s or s.startswith(("#", "*")):
                continue
            cols = s.split()
            if len(cols) < 3:
                raise TianError(f"{path}:{n}: expected 3 columns (frequency, real, imaginary), "
                                f"found {len(cols)}")
            try:
                f, r, i = (float(c) for c in cols[:3])
            except ValueError:
                raise TianError(f"{path}:{n}: not a number: {s!r}") from None
            if not all(math.isfinite(x) for x in (f, r, i)):
                raise TianError(f"{path}:{n}: non-finite value: {s!r}")
            if f <= 0:
                raise TianError(f"{path}:{n}: frequency must be positive, found {f}")
            if freq and f <= freq[-1]:
                raise TianError(f"{path}:{n}: frequencies must rise, {f} after {freq[-1]}")
            if r == 0 and i == 0:
                raise TianError(f"{path}:{n}: loop gain is exactly zero")
            freq.append(f)
            re.append(r)
            im.append(i)
    if len(freq) < 2:
        raise TianError(f"{path}: fewer than two points")
    return freq, re, im


def unwrapped_phase_deg(re, im):
    """Phase in degrees, unwrapped, first point in (-180, 180]."""
    ph = [math.degrees(math.atan2(i, r)) for r, i in zip(re, im)]
    out = [ph[0]]
    for p in ph[1:]:
        d = p - out[-1]
        d -= 360.0 * round(d / 360.0)
        out.append(out[-1] + d)
    return out


def margin(freq, re, im, name="loop"):
    """Return (pm_deg, ugf_hz) at the first fall of |T| through 1."""
    mag = [math.hypot(r, i) for r, i in zip(re, im)]
    ph = unwrapped_phase_deg(re, im)
    if mag[0] < 1.0:
        raise TianError(f"{name}: |T| = {mag[0]:.3g} < 1 at the first frequency "
                        f"{freq[0]:.3g} Hz: the loop never crosses unity in the sweep")
    for k in range(1, len(freq)):
        if mag[k] < 1.0 <= mag[k - 1]:
            lf0, lf1 = math.log10(freq[k - 1]), math.log10(freq[k])
            lm0, lm1 = math.log10(mag[k - 1]), math.log10(mag[k])
            x = lm0 / (lm0 - lm1) if lm0 != lm1 else 0.0
            lf = lf0 + x * (lf1 - lf0)
            phase = ph[k - 1] + x * (ph[k] - ph[k - 1])
            return 180.0 + phase, 10.0 ** lf
    raise TianError(f"{name}: |T| stays at or above 1 up to {freq[-1]:.3g} Hz: "
                    f"no unity crossing in the sweep")


def peak(freq, re, im):
    """Return (largest |T| in dB, its frequency in Hz)."""
    mag = [math.hypot(r, i) for r, i in zip(re, im)]
    k = max(range(len(mag)), key=mag.__getitem__)
    return 20.0 * math.log10(mag[k]), freq[k]


def main(argv):
    phases = ("p1", "p2", "rst")
    reset_peak = "--reset-peak" in argv
    if reset_peak:
        argv = [a for a in argv if a != "--reset-peak"]
        phases = ("p1", "p2")
    if len(argv) > 1:
        run = argv[1]
    else:
        run = os.environ.get("SIGNOFF_DIR")
        if not run:
            print("tian.py: give the run folder as an argument or set SIGNOFF_DIR",
                  file=sys.stderr)
            return 2
    res = {}
    try:
        for ph in phases:
            res[ph] = margin(*read_loop(os.path.join(run, f"tian_{ph}.dat")), name=ph)
        if reset_peak:
            res["peak"] = peak(*read_loop(os.path.join(run, "tian_rst.dat")))
    except TianError as e:
        print(f"tian.py: {e}", file=sys.stderr)
        return 1
    worst = "p1" if res["p1"][0] <= res["p2"][0] else "p2"
    print(f"pm_deg = {res[worst][0]:.3f}")
    print(f"ugf_mhz = {res[worst][1] / 1e6:.4f}")
    for ph, tag in (("p1", "p1"), ("p2", "p2"), ("rst", "reset")):
        if ph not in res:
            continue
        print(f"pm_{tag}_deg = {res[ph][0]:.3f}")
        print(f"ugf_{tag}_mhz = {res[ph][1] / 1e6:.4f}")
    if reset_peak:
        print(f"peak_reset_db = {res['peak'][0]:.3f}")
        print(f"peak_reset_mhz = {res['peak'][1] / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
