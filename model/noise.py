"""Column-line noise of mimcol through digital correlated multiple sampling (doc/dcms-noise.md)."""
import math

Q = 1.602176634e-19       # C
K_B = 1.380649e-23        # J/K
EULER_GAMMA = 0.5772156649015329


class NoiseInputError(Exception):
    """A parameter file that is missing, garbled or incomplete."""


# ---- weights ----

def decimator_weights(m):
    """Weights of rtl/decimator.sv, normalised: w_n = 2 (M + 1 - n) / (M (M + 1)), n = 1..M."""
    return [2.0 * (m + 1 - n) / (m * (m + 1)) for n in range(1, m + 1)]


def equal_weights(m):
    """Plain averaging, w_n = 1/M (the reference's DCMS)."""
    return [1.0 / m] * m


def lag_products(w):
    """r_k = sum_n w_n w_{n+k}, k = 0..M-1 (r_-k = r_k)."""
    m = len(w)
    return [math.fsum(w[n] * w[n + k] for n in range(m - k)) for k in range(m)]


def noise_gain(w):
    """H_dec = sum w_n^2: white-noise gain of one conversion."""
    return math.fsum(x * x for x in w)


def decimator_noise_gain(m):
    """Closed form of noise_gain(decimator_weights(m)) = 2 (2M + 1) / (3 M (M + 1))."""
    return 2.0 * (2 * m + 1) / (3.0 * m * (m + 1))


# ---- the DCMS transfer ----

def dcms_variance(w, t_s, t_d, structure):
    """var(y) of y = sum_n w_n [v(t_n) - v(t_n - T_d)], t_n = n T_s, for a stationary noise v of
    structure function D(tau) = E[(v(t + tau) - v(t))^2] = structure(tau), tau >= 0:
    var(y) = sum_k r_k [D(T_d + k T_s) - D(|k| T_s)], r_k = sum_n w_n w_{n+k}, |k| < M."""
    r = lag_products(w)
    total = r[0] * (structure(t_d) - structure(0.0))
    for k in range(1, len(r)):
        total += r[k] * (structure(t_d + k * t_s) + structure(t_d - k * t_s)
                         - 2.0 * structure(k * t_s))
    return total


def flicker_structure(n_f, f_hi):
    """D(tau) of S(f) = n_f / f (one-sided) up to f_hi: 2 n_f (gamma + ln(2 pi f_hi tau)).

    The asymptote of 2 n_f integral_0^f_hi (1 - cos 2 pi f tau) / f df for 2 pi f_hi tau >> 1; a
    single pole at f_hi gives the same asymptote. D(0) = 0."""
    def d(tau):
        if tau == 0.0:
            return 0.0
        return 2.0 * n_f * (EULER_GAMMA + math.log(2.0 * math.pi * f_hi * abs(tau)))
    return d


def white_structure(var, tau_c):
    """D(tau) of a noise of variance var and autocorrelation var exp(-|tau|/tau_c)."""
    def d(tau):
        if tau_c <= 0.0:
            return 0.0 if tau == 0.0 else 2.0 * var
        return 2.0 * var * (1.0 - math.exp(-abs(tau) / tau_c))
    return d


def flicker_gain(w, t_s, t_d, f_hi):
    """G: var(y) = G N_f for S(f) = N_f / f one-sided, by the sum over the samples."""
    return dcms_variance(w, t_s, t_d, flicker_structure(1.0, f_hi))


def _xsq_log(x, p):
    """x^p ln x, 0 at x = 0."""
    return 0.0 if x == 0 else x ** p * math.log(x)


def flicker_gain_equal(n_r):
    """G for equal weights, M large (the reference's Section IV-E, eq. 41):
    (N_r - 1)^2 ln(N_r - 1) - 2 N_r^2 ln N_r + (N_r + 1)^2 ln(N_r + 1)."""
    return (_xsq_log(n_r - 1, 2) - 2.0 * _xsq_log(n_r, 2) + _xsq_log(n_r + 1, 2))


def flicker_gain_decimator(n_r):
    """G for the decimator's weights M + 1 - n, M large (doc/dcms-noise.md):
    (1/3) [2 N^2 (N^2 - 6) ln N - (N + 1)^3 (N - 3) ln(N + 1) - (N - 1)^3 (N + 3) ln(N - 1)] - N^2/3,
    N = N_r >= 1. Above N = 10 the logs are taken as ln N + log1p(+/-1/N), so that the N^4 terms
    cancel exactly and the result (2 ln N + 7/2 + O(1/N^2)) keeps its digits."""
    n = float(n_r)
    if n <= 10.0:
        return (2.0 * n * n * (n * n - 6.0) * math.log(n)
                - (n + 1) ** 3 * (n - 3) * math.log(n + 1)
                - _xsq_log(n - 1, 3) * (n + 3)) / 3.0 - n * n / 3.0
    return (2.0 * math.log(n)
            - ((n + 1) ** 3 * (n - 3) * math.log1p(1.0 / n)
               + (n - 1) ** 3 * (n + 3) * math.log1p(-1.0 / n)) / 3.0
            - n * n / 3.0)


# ---- charge held at PD over the delay ----

def selected_time(w, t_s, t_head, t_tail):
    """Selected time that a current noise at PD counts in var(y): sample n's charge runs from its
    reset sample to its signal sample, so a moment between reset samples n and n+1 counts with
    C_n = w_1 + ... + w_n, one between signal samples n and n+1 with 1 - C_n, and the selected
    time before the first signal sample (t_head) and after the last reset sample (t_tail) with 1:
    t_head + t_tail + T_s sum_{n<M} [C_n^2 + (1 - C_n)^2]."""
    c, acc = 0.0, 0.0
    for x in w[:-1]:
        c += x
        acc += c * c + (1.0 - c) * (1.0 - c)
    return t_head + t_tail + t_s * acc


def path_noise(i, v, temp_c):
    """One-sided current noise (A^2/Hz) of a tunnelling or junction path carrying i at bias v:
    2 q |i| coth(q |v| / 2kT). Far from zero bias it is the shot noise 2 q |i|; at zero bias the
    Johnson noise 4kT |i / v| of the path's conductance."""
    kt = K_B * (temp_c + 273.15)
    x = Q * abs(v) / (2.0 * kt)
    if not (math.isfinite(i) and math.isfinite(v)):
        raise NoiseInputError(f"path current {i!r} or bias {v!r} not finite")
    if x == 0.0:
        if i != 0.0:
            raise NoiseInputError(f"a path carries {i:g} A at zero bias")
        return 0.0
    if x < 1e-4:
        return 2.0 * Q * abs(i) * (1.0 / x + x / 3.0)
    return 2.0 * Q * abs(i) / math.tanh(x)


def conductance(v, i):
    """dI/dV at the middle point of a DC sweep (v rising, equal steps, an odd count of at least 3
    points): the central difference over the two points beside it."""
    if len(v) != len(i) or len(v) < 3 or len(v) % 2 == 0:
        raise NoiseInputError(f"sweep of {len(v)} voltages and {len(i)} currents: an odd count "
                              "of at least 3 of each is needed")
    if not all(math.isfinite(x) for x in list(v) + list(i)):
        raise NoiseInputError("sweep: a value is not finite")
    steps = [b - a for a, b in zip(v, v[1:])]
    if min(steps) <= 0.0 or max(steps) - min(steps) > 1e-6 * max(steps):
        raise NoiseInputError("sweep: voltages not rising in equal steps")
    k = len(v) // 2
    return (i[k + 1] - i[k - 1]) / (v[k + 1] - v[k - 1])


def relax_factor(x):
    """(1 - exp(-2x)) / 2x: the share of a random walk's variance that a node relaxing with
    time constant tau keeps after t = x tau (1 at x = 0)."""
    if x < 0.0:
        raise NoiseInputError(f"relaxation {x:g} below zero")
    if x < 1e-6:
        return 1.0 - x
    return -math.expm1(-2.0 * x) / (2.0 * x)


def held_charge(s, t, c, g):
    """Variance (C^2) of the charge that a white current noise s (one-sided, A^2/Hz) leaves on a
    node of capacitance c relaxing through conductance g, t after a start at zero:
    (s/2) t (1 - exp(-2x)) / 2x, x = g t / c. g = 0 gives the random walk (s/2) t."""
    return 0.5 * s * t * relax_factor(g * t / c)


def reset_relax_charge(c, g, t, temp_c):
    """Variance (C^2) of the reset sample's kT/C that relaxes away in t and so is no longer
    common to the reset and signal levels: kT c (1 - exp(-x))^2, x = g t / c."""
    x = g * t / c
    return K_B * (temp_c + 273.15) * c * math.expm1(-x) ** 2


def integration_gain(t, c, g):
    """A node of capacitance c relaxing through g integrates a photocurrent over t to
    (1 - exp(-x)) / x of the ideal, x = g t / c."""
    x = g * t / c
    return 1.0 if x == 0.0 else -math.expm1(-x) / x


# ---- the first integrator ----

def ktc_per_sample(cs1, temp_c):
    """Charge sampled on Cs1 in P1 and given up in P2, each kT/Cs1, referred to VIN: 2kT/Cs1."""
    return 2.0 * K_B * (temp_c + 273.15) / cs1


def modulator_residue(u, m, vrefp=0.55, vrefn=0.05, a1=0.25, a2=0.15, kf=0.1125):
    """One conversion of the loop of the architecture (states from VCM; y = x2 + (kf/a1) x1):
    b = (y > 0); y += a2 x1 + kf (u - VREF(b)); x1 += a1 (u - VREF(b)); code += sum of the ones
    so far. Returns the code and its quantisation error, code - M (M + 1)/2 (u - VREFN)/S, which
    the identity puts at -(x1/a1 + x2/(a1 a2))/S."""
    s = vrefp - vrefn
    x1 = x2 = 0.0
    cnt = code = 0
    for _ in range(m):
        b = (x2 + kf / a1 * x1) > 0.0
        dv = u - (vrefp if b else vrefn)
        x2 += a2 * x1
        x1 += a1 * dv
        cnt += b
        code += cnt
    ideal = m * (m + 1) / 2.0 * (u - vrefn) / s
    return code, code - ideal, -(x1 / a1 + x2 / (a1 * a2)) / s


def quantisation_rms(m, u_lo=0.25, u_hi=0.45, points=2001):
    """rms quantisation error of one conversion, in LSB, over levels spread evenly across
    u_lo..u_hi (the column's reset levels at every corner)."""
    acc = 0.0
    for i in range(points):
        u = u_lo + (u_hi - u_lo) * (i + 0.5) / points
        acc += modulator_residue(u, m)[1] ** 2
    return math.sqrt(acc / points)


def lsb(m, s=0.5):
    """One code in volts at the input: S / (M (M + 1) / 2)."""
    return s / (m * (m + 1) / 2.0)


# ---- the budget ----

# every parameter that benches/noise.py writes to noise.txt, SI units. The PD node: pd_c and pd_g
# its capacitance and relaxation conductance unselected; pd_s_* the shot-like current noise of its
# paths (what .noise gives, the tunnelling paths taken out), pd_t_* its tunnelling paths as
# 2qI coth(qV/2kT), each unselected (_unsel) and selected (_sel), one-sided A^2/Hz
PARAMS = ("buf_nf", "buf_white", "buf_enbw", "buf_fhi", "wire_v2", "ota1_nf", "ota1_white",
          "ota1_enbw", "ota1_v2", "ota1_fhi", "ktc_v2", "white_sample_v2", "pd_c", "pd_g",
          "pd_s_unsel", "pd_t_unsel", "pd_s_sel", "pd_t_sel", "i_dark", "t_unsel", "t_sel",
          "temp_c", "sf_gain", "conv_v_per_c", "quant_v2")


def pd_terms(p):
    """Charge variance (C^2) at PD between a pixel's reset and signal samples, by term:
    - dark_shot: the dark current's shot noise;
    - pd_leak:   the PD node's other currents, their shot noise as .noise gives it;
    - pd_tunnel: the tunnelling paths as 2qI coth(qV/2kT) (the Johnson noise of their
                 conductance near zero bias), and the reset level's kT/C that the node's
                 relaxation takes away before the signal samples (reset_relax_charge).
    Unselected, PD relaxes with tau = pd_c / pd_g over t_unsel (held_charge); the selected time
    t_sel (tens of us, tau/t_sel above 1000) is taken as a random walk."""
    for k in ("pd_c", "pd_g", "pd_s_unsel", "pd_t_unsel", "pd_s_sel", "pd_t_sel", "i_dark",
              "t_unsel", "t_sel"):
        if p[k] < 0.0:
            raise NoiseInputError(f"{k} = {p[k]:g} below zero")
    if p["pd_c"] <= 0.0:
        raise NoiseInputError("pd_c must be above zero")
    c, g, tu, ts = p["pd_c"], p["pd_g"], p["t_unsel"], p["t_sel"]
    s_dark = 2.0 * Q * p["i_dark"]
    return {
        "dark_shot": held_charge(s_dark, tu, c, g) + 0.5 * s_dark * ts,
        "pd_leak": held_charge(p["pd_s_unsel"], tu, c, g) + 0.5 * p["pd_s_sel"] * ts,
        "pd_tunnel": (held_charge(p["pd_t_unsel"], tu, c, g) + 0.5 * p["pd_t_sel"] * ts
                      + reset_relax_charge(c, g, tu, p["temp_c"])),
    }


def terms(p, w, t_s, t_d):
    """Variance at COL of each term (V^2) from the parameters p of noise.txt:
    - buf_1f:      G_buf buf_nf, G through the weights with the 1/f up to the column's pole;
    - buf_thermal: buf_white x buf_enbw, sampled with the autocorrelation of a single pole of
                   that noise bandwidth (tau_c = 1/(4 ENBW)), both conversions;
    - wire:        the wire's resistors' share of buf_thermal, the same way;
    - ota1:        G_ota ota1_nf plus the sampled thermal ota1_v2 (both phases' variance at Cs1);
    - ktc:         ktc_v2 per sample, both conversions;
    - dark_shot, pd_leak, pd_tunnel: charge held at PD over the delay (pd_terms), read at COL
                   through conv_v_per_c;
    - quant:       quant_v2 per conversion, both conversions (their inputs lie many LSB apart)."""
    def sampled(var, enbw=None):
        tau_c = 0.0 if enbw is None else 1.0 / (4.0 * enbw)
        return dcms_variance(w, t_s, t_d, white_structure(var, tau_c))
    conv2 = p["conv_v_per_c"] ** 2
    out = {k: conv2 * v for k, v in pd_terms(p).items()}
    out.update({
        "buf_1f": flicker_gain(w, t_s, t_d, p["buf_fhi"]) * p["buf_nf"],
        "ota1": (flicker_gain(w, t_s, t_d, p["ota1_fhi"]) * p["ota1_nf"]
                 + sampled(p["ota1_v2"], p["ota1_enbw"])),
        "ktc": sampled(p["ktc_v2"]),
        "buf_thermal": sampled(p["buf_white"] * p["buf_enbw"], p["buf_enbw"]),
        "quant": 2.0 * p["quant_v2"],
        "wire": sampled(p["wire_v2"], p["buf_enbw"]),
    })
    return out


def total(t):
    """Root sum of squares of the terms, wire excluded (it is a share of buf_thermal)."""
    return math.sqrt(math.fsum(v for k, v in t.items() if k != "wire"))


# ---- noise.txt ----

def write_params(path, p):
    with open(path, "w") as fh:
        for name in PARAMS:
            fh.write(f"{name} {p[name]:.6e}\n")


def read_params(path):
    """noise.txt: one "name value" a line, every name of PARAMS, finite values."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise NoiseInputError(f"{path}: {err}") from err
    p = {}
    for i, line in enumerate(lines, 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise NoiseInputError(f"{path}:{i}: not 'name value': {line!r}")
        try:
            value = float(parts[1])
        except ValueError as err:
            raise NoiseInputError(f"{path}:{i}: not a number: {line!r}") from err
        if not math.isfinite(value):
            raise NoiseInputError(f"{path}:{i}: not finite: {line!r}")
        if parts[0] in p:
            raise NoiseInputError(f"{path}:{i}: {parts[0]} twice")
        p[parts[0]] = value
    missing = [n for n in PARAMS if n not in p]
    if missing:
        raise NoiseInputError(f"{path}: missing {' '.join(missing)}")
    return p
