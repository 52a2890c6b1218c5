"""Tests of model/noise.py (the DCMS transfer and the budget) and of benches/noise.py's readers,
on inputs with known answers. No ngspice."""
import importlib.util
import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import noise as nm  # noqa: E402  model/noise.py

CASES = os.path.join(os.path.dirname(__file__), "cases")
M, T_S, T_D = 255, 200e-9, 66e-3


def load_bench():
    """benches/noise.py under another name (model/noise.py is `noise`)."""
    spec = importlib.util.spec_from_file_location("noise_bench",
                                                  os.path.join(ROOT, "benches", "noise.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


bench = load_bench()


# ---- the DCMS transfer ----

def rtl_weights(m):
    """The weights rtl/decimator.sv applies: acc = sum (M + 1 - n) b[n], scaled to sum 1."""
    raw = [m + 1 - n for n in range(1, m + 1)]
    return [x / sum(raw) for x in raw]


def test_flicker_gain_equal_weights_against_closed_form():
    n_r = 1289
    g = nm.flicker_gain(nm.equal_weights(M), T_S, n_r * M * T_S, f_hi=5e6)
    assert g == pytest.approx(nm.flicker_gain_equal(n_r), rel=0.02)
    assert nm.flicker_gain_equal(n_r) == pytest.approx(17.3, abs=0.05)


def test_flicker_gain_decimator_weights_against_derived_form():
    n_r = 1289
    g = nm.flicker_gain(rtl_weights(M), T_S, n_r * M * T_S, f_hi=5e6)
    assert g == pytest.approx(nm.flicker_gain_decimator(n_r), rel=0.02)
    assert nm.flicker_gain_decimator(n_r) == pytest.approx(17.8, abs=0.05)
    # the two weightings differ by 1/2, more than the 2 % tolerance: a swapped form fails
    assert abs(g - nm.flicker_gain_equal(n_r)) > 0.02 * g


def test_derived_form_against_its_large_delay_limit():
    # 2 ln N + 7/2 for the decimator's weights, 2 ln N + 3 for equal weights
    for n_r in (100, 1289, 10000):
        assert nm.flicker_gain_decimator(n_r) == pytest.approx(2 * math.log(n_r) + 3.5, abs=1e-3)
        assert nm.flicker_gain_equal(n_r) == pytest.approx(2 * math.log(n_r) + 3.0, abs=1e-3)
    # both branches of the derived form meet
    assert nm.flicker_gain_decimator(10.0) == pytest.approx(nm.flicker_gain_decimator(10.0001),
                                                            rel=1e-4)


def test_reference_cds_case():
    # N_r = 1 (correlated multiple sampling with a 4T pixel), equal weights: 4 ln 2
    assert nm.flicker_gain_equal(1) == pytest.approx(4 * math.log(2), rel=1e-12)
    g = nm.flicker_gain(nm.equal_weights(M), T_S, M * T_S, f_hi=5e6)
    assert g == pytest.approx(4 * math.log(2), rel=0.02)


@pytest.mark.parametrize("m", [64, 255])
def test_decimator_noise_gain(m):
    closed = 2.0 * (2 * m + 1) / (3.0 * m * (m + 1))
    assert nm.noise_gain(rtl_weights(m)) == pytest.approx(closed, rel=1e-12)
    assert nm.noise_gain(nm.decimator_weights(m)) == pytest.approx(closed, rel=1e-12)
    assert nm.decimator_noise_gain(m) == pytest.approx(closed, rel=1e-12)
    # equal weights give 1/M: the reference's first-order case
    assert nm.noise_gain(nm.equal_weights(m)) == pytest.approx(1.0 / m, rel=1e-12)


def test_white_noise_through_dcms_is_twice_h_dec():
    w = rtl_weights(M)
    var = 3e-8
    got = nm.dcms_variance(w, T_S, T_D, nm.white_structure(var, 0.0))
    assert got == pytest.approx(2 * nm.noise_gain(w) * var, rel=1e-12)
    # correlated samples (tau_c = T_s) weigh more: r_1 counts
    corr = nm.dcms_variance(w, T_S, T_D, nm.white_structure(var, T_S))
    assert corr > 1.5 * got


def test_selected_time():
    # two samples of equal weight: C_1 = 1/2 counts 1/4 + 1/4 of T_s
    assert nm.selected_time([0.5, 0.5], 1.0, 0.0, 0.0) == pytest.approx(0.5)
    assert nm.selected_time([0.5, 0.5], 1.0, 2.0, 3.0) == pytest.approx(5.5)
    # decimator weights: M T_s (8/15 + 1/5) for M large
    t = nm.selected_time(nm.decimator_weights(M), T_S, 0.0, 0.0)
    assert t == pytest.approx(M * T_S * (8 / 15 + 1 / 5), rel=0.01)


def test_held_charge_known_answer():
    # 0.1 fA over 66 ms: 41.2 electrons, 6.42 e- rms; s is one-sided, so 2qI holds q I t
    var = nm.held_charge(2 * nm.Q * 0.1e-15, 66e-3, 10e-15, 0.0)
    assert math.sqrt(var) / nm.Q == pytest.approx(6.42, abs=0.01)
    assert var == pytest.approx(nm.Q * 0.1e-15 * 66e-3, rel=1e-12)


KT300 = nm.K_B * 300.0
G_PD, C_PD, T_U = 84e-15, 12e-15, 66e-3


def test_johnson_held_random_walk_form():
    # 4kTG held without relaxation: 2kTGT = 4.593e-35 C^2, 42.3 e- rms
    var = nm.held_charge(4 * KT300 * G_PD, T_U, C_PD, 0.0)
    assert var == pytest.approx(2 * KT300 * G_PD * T_U, rel=1e-12)
    assert math.sqrt(var) / nm.Q == pytest.approx(42.3, abs=0.1)


def test_johnson_held_relaxed_form():
    # relaxing with tau = C/G, the reset's kT/C taken with it: 2kTC (1 - exp(-GT/C)), 37.9 e- rms
    x = G_PD * T_U / C_PD
    var = (nm.held_charge(4 * KT300 * G_PD, T_U, C_PD, G_PD)
           + nm.reset_relax_charge(C_PD, G_PD, T_U, 300.0 - 273.15))
    assert var == pytest.approx(2 * KT300 * C_PD * (1 - math.exp(-x)), rel=1e-9)
    assert math.sqrt(var) / nm.Q == pytest.approx(37.9, abs=0.1)
    # the OU part alone: the stationary kT/C times 1 - exp(-2x)
    assert nm.held_charge(4 * KT300 * G_PD, T_U, C_PD, G_PD) == pytest.approx(
        KT300 * C_PD * (1 - math.exp(-2 * x)), rel=1e-9)
    # far past tau: the node forgets its reset and holds 2kT/C in volts
    far = (nm.held_charge(4 * KT300 * G_PD, 100.0, C_PD, G_PD)
           + nm.reset_relax_charge(C_PD, G_PD, 100.0, 300.0 - 273.15))
    assert far / C_PD ** 2 == pytest.approx(2 * KT300 / C_PD, rel=1e-9)


def test_path_noise_limits():
    # far from zero bias: shot noise 2q|I|, either sign
    assert nm.path_noise(1e-15, 0.5, 27.0) == pytest.approx(2 * nm.Q * 1e-15, rel=1e-6)
    assert nm.path_noise(-1e-15, -0.5, 27.0) == pytest.approx(2 * nm.Q * 1e-15, rel=1e-6)
    # at zero bias: Johnson noise 4kT G of the path's conductance (a factor of 2 would fail)
    kt = nm.K_B * 300.15
    for v in (1e-7, 1e-5, 1e-4):
        assert nm.path_noise(50e-15 * v, v, 27.0) == pytest.approx(4 * kt * 50e-15, rel=1e-6)
    # between: qV/2kT = 1 gives 2qI coth(1)
    v1 = 2 * kt / nm.Q
    assert nm.path_noise(1e-15, v1, 27.0) == pytest.approx(2 * nm.Q * 1e-15 * 1.3130353, rel=1e-6)
    assert nm.path_noise(0.0, 0.0, 27.0) == 0.0
    with pytest.raises(nm.NoiseInputError):
        nm.path_noise(1e-15, 0.0, 27.0)


def test_conductance_known_answer_and_garbled():
    v = [0.985, 0.99, 0.995]
    i = [1e-16 + 84e-15 * (x - 0.99) + 1e-12 * (x - 0.99) ** 2 for x in v]
    assert nm.conductance(v, i) == pytest.approx(84e-15, rel=1e-9)
    five = [0.98, 0.985, 0.99, 0.995, 1.0]
    assert nm.conductance(five, [84e-15 * x for x in five]) == pytest.approx(84e-15, rel=1e-9)
    for bad_v, bad_i in (([0.985, 0.99], i[:2]),                  # too few points
                         (v[::-1], i),                            # falling
                         ([0.985, 0.99, 0.996], i),               # unequal steps
                         (v, [i[0], float("nan"), i[2]]),         # not finite
                         ([0.98, 0.985, 0.99, 0.995], i + [0.0]),  # even count
                         (v, i[:2])):                             # lengths differ
        with pytest.raises(nm.NoiseInputError):
            nm.conductance(bad_v, bad_i)


def test_integration_gain():
    x = G_PD * T_U / C_PD
    assert nm.integration_gain(T_U, C_PD, G_PD) == pytest.approx((1 - math.exp(-x)) / x, rel=1e-12)
    assert nm.integration_gain(T_U, C_PD, 0.0) == 1.0
    assert nm.relax_factor(0.0) == 1.0
    with pytest.raises(nm.NoiseInputError):
        nm.relax_factor(-0.1)


def test_ktc_per_sample():
    assert nm.ktc_per_sample(200e-15, 27.0) == pytest.approx(4.1440e-8, rel=1e-4)


def test_modulator_identity_and_ends():
    for u in (0.05, 0.1234, 0.3, 0.4567, 0.53):
        code, err, identity = nm.modulator_residue(u, 64)
        assert err == pytest.approx(identity, abs=1e-9)
    assert nm.modulator_residue(0.05, 255)[0] == 0
    assert nm.modulator_residue(0.3, 255)[0] == 255 * 256 // 4
    # 0.85 of full scale: within the architecture's +/-3.5 LSB
    assert abs(nm.modulator_residue(0.5125, 255)[1]) < 3.5
    assert nm.lsb(255) == pytest.approx(15.32e-6, rel=1e-3)
    assert nm.lsb(64) == pytest.approx(240.4e-6, rel=1e-3)


# ---- the budget from noise.txt ----

def test_terms_known_answer():
    p = nm.read_params(os.path.join(CASES, "noise_params.txt"))
    w = rtl_weights(M)
    t = nm.terms(p, w, T_S, T_D)
    h = nm.noise_gain(w)
    g = nm.flicker_gain(w, T_S, T_D, 5e6)
    assert t["buf_1f"] == pytest.approx(g * 4e-10, rel=1e-9)
    assert t["ota1"] == pytest.approx(g * 1e-10 + 2 * h * 4e-8, rel=1e-6)
    assert t["ktc"] == pytest.approx(2 * h * 4e-8, rel=1e-12)
    assert t["buf_thermal"] == pytest.approx(2 * h * 4e-15 * 1e9, rel=1e-6)
    assert t["wire"] == pytest.approx(2 * h * 5e-9, rel=1e-6)
    assert t["quant"] == pytest.approx(2 * 3e-11, rel=1e-12)
    # PD: no relaxation (pd_g 0): held charges q I t read at 5.6e13 V/C
    conv2 = 5.6e13 ** 2
    assert t["dark_shot"] == pytest.approx(conv2 * nm.Q * 1e-16 * (6.5e-2 + 5e-5), rel=1e-12)
    assert t["pd_leak"] == pytest.approx(conv2 * 1.6e-35 * 6.5e-2, rel=1e-12)
    assert t["pd_tunnel"] == pytest.approx(conv2 * (0.8e-34 * 6.5e-2 + 1.6e-32 * 5e-5), rel=1e-12)
    parts = [t[k] for k in t if k != "wire"]
    assert nm.total(t) == pytest.approx(math.sqrt(sum(parts)), rel=1e-12)


def test_read_params_missing_file(tmp_path):
    with pytest.raises(nm.NoiseInputError):
        nm.read_params(str(tmp_path / "noise.txt"))


@pytest.mark.parametrize("garble", [
    lambda s: s.replace("buf_nf 4e-10", "buf_nf four"),
    lambda s: s.replace("buf_nf 4e-10", "buf_nf 4e-10 V2"),
    lambda s: s.replace("buf_nf 4e-10", "buf_nf nan"),
    lambda s: s.replace("buf_nf 4e-10\n", ""),
    lambda s: s + "ktc_v2 1e-8\n",
    lambda s: s[: len(s) // 2],
    lambda s: s.replace("pd_g 0", "pd_g -1e-15"),
    lambda s: s.replace("pd_c 1.2e-14", "pd_c 0"),
])
def test_read_params_garbled(tmp_path, garble):
    with open(os.path.join(CASES, "noise_params.txt")) as fh:
        text = fh.read()
    path = tmp_path / "noise.txt"
    path.write_text(garble(text))
    with pytest.raises(nm.NoiseInputError):
        nm.terms(nm.read_params(str(path)), rtl_weights(M), T_S, T_D)


def test_write_then_read(tmp_path):
    p = nm.read_params(os.path.join(CASES, "noise_params.txt"))
    nm.write_params(str(tmp_path / "n.txt"), p)
    assert nm.read_params(str(tmp_path / "n.txt")) == pytest.approx(p, rel=1e-6)


# ---- benches/noise.py: its readers of ngspice's output ----

N_F, WHITE, FC = 4e-10, 4e-15, 5e6
SOURCES = ["onoise_n.xpa.xmsf.nsg13_lv_nmos", "onoise_n.xpa.xmsf.nsg13_lv_nmos_flicker",
           "onoise_n.xpa.xmsf.nsg13_lv_nmos_idid", "onoise_rwa1", "onoise_rwa1_thermal"]


def spectrum_case(folder, drop=None, cut=False, word=None):
    """An ngspice ASCII noise plot: SF flicker N_F/f and white WHITE behind one pole at FC, the
    wire resistor white WHITE/4; device totals as ngspice writes them."""
    f = [10 ** (k / 10) for k in range(0, 91)]
    rows = []
    for x in f:
        h = 1.0 / (1.0 + (x / FC) ** 2)
        fl, wh, rw = N_F / x * h, WHITE * h, WHITE / 4 * h
        vals = [fl + wh, fl, wh, rw, rw]
        rows.append([x, 1.0, fl + wh + rw] + vals)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + SOURCES
    if drop is not None:
        j = names.index(drop)
        names.pop(j)
        rows = [r[:j] + r[j + 1:] for r in rows]
    lines = ["Title: case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage^2-density" for i, n in enumerate(names)]
    lines.append("Values:")
    for k, r in enumerate(rows):
        lines.append(f" {k}\t{r[0]:.15e}")
        lines += [f"\t{v:.15e}" for v in r[1:]]
        lines.append("")
    text = "\n".join(lines)
    if cut:
        text = text[: len(text) - 200]
    if word:
        text = text.replace(f"{rows[40][3]:.15e}", word, 1)
    path = os.path.join(folder, "case.raw")
    with open(path, "w") as fh:
        fh.write(text)
    return path


def test_spectrum_reader_known_answer(tmp_path):
    names, cols = bench.read_raw(spectrum_case(str(tmp_path)))
    f = cols[0]
    leaves = bench.leaf_sources(names, "onoise_")
    assert sorted(names[j] for j in leaves) == sorted(
        ["onoise_n.xpa.xmsf.nsg13_lv_nmos_flicker", "onoise_n.xpa.xmsf.nsg13_lv_nmos_idid",
         "onoise_rwa1_thermal"])
    bench.check_sum(names, cols, "onoise_spectrum", leaves, "case")
    fl = bench.group_sum(cols, [j for j in leaves if bench.is_flicker(names[j])])
    wh = bench.group_sum(cols, [j for j in leaves if not bench.is_flicker(names[j])])
    assert bench.flicker_coefficient(f, fl, *bench.BAND) == pytest.approx(N_F, rel=1e-4)
    assert bench.band_mean(f, wh, *bench.BAND) == pytest.approx(1.25 * WHITE, rel=1e-4)
    fc = bench.corner_frequency(f, fl, N_F)
    assert FC < fc < 1.3 * FC


def test_spectrum_reader_missing_source_fails(tmp_path):
    names, cols = bench.read_raw(spectrum_case(str(tmp_path),
                                               drop="onoise_n.xpa.xmsf.nsg13_lv_nmos_idid"))
    leaves = bench.leaf_sources(names, "onoise_")
    with pytest.raises(bench.BenchError):
        bench.check_sum(names, cols, "onoise_spectrum", leaves, "case")


@pytest.mark.parametrize("kind", ["cut", "word", "none"])
def test_spectrum_reader_garbled_fails(tmp_path, kind):
    if kind == "none":
        path = str(tmp_path / "absent.raw")
    else:
        path = spectrum_case(str(tmp_path), cut=(kind == "cut"),
                             word="garbled" if kind == "word" else None)
    with pytest.raises(bench.BenchError):
        bench.read_raw(path)


def pd_op_text(state, dev, **vals):
    return "\n".join(f"pth_{state}_{dev}_{k} = {v:e}" for k, v in vals.items())


def test_pd_paths_split_overlap_and_channel():
    # an SF's gate on PD: overlaps at 10 mV (Johnson), the channel share at vgs = 0.58 V (shot)
    devices = {"xmsf": ("sg13_lv_nmos", "gate")}
    text = pd_op_text("sel", "xmsf", igs=1.2e-13, igd=6.5e-14, igcs=1.1e-13, igcd=6.0e-14,
                      igb=0.0, ijs=0.0, ijd=0.0, vgs=0.58, vds=0.59, vsb=0.41)
    tun, shot, junction = bench.pd_path_noise(text, devices, "sel", 27.0)
    kt = nm.K_B * 300.15
    ov_s = nm.path_noise(1e-14, 0.58, 27.0)
    ov_d = 4 * kt * 5e-15 / 0.01 * (0.01 * nm.Q / (2 * kt)) / math.tanh(0.01 * nm.Q / (2 * kt))
    chan = 2 * nm.Q * 1.7e-13
    assert tun == pytest.approx(ov_s + ov_d + chan, rel=1e-6)
    assert shot == pytest.approx(2 * nm.Q * 1.85e-13, rel=1e-9)
    assert junction == 0.0
    # the drain overlap taken at vgs instead of vgd would be 5x lower: caught
    assert tun - chan - ov_s > 4.5 * 2 * nm.Q * 5e-15


def test_pd_paths_missing_value_fails():
    devices = {"xmsf": ("sg13_lv_nmos", "gate")}
    text = pd_op_text("unsel", "xmsf", igs=1e-16, igd=-1e-16, igcs=0.0, igcd=0.0, igb=0.0,
                      ijs=0.0, ijd=0.0, vgs=0.0175, vds=0.0275)
    with pytest.raises(bench.BenchError):
        bench.pd_path_noise(text, devices, "unsel", 27.0)


def test_printed_value():
    text = "noise_cs1 = 2.0e-13\nnoise_i_sel = nan\nx = 1\nx = 2\n"
    assert bench.printed(text, "noise_cs1") == 2e-13
    for name in ("noise_i_sel", "x", "absent"):
        with pytest.raises(bench.BenchError):
            bench.printed(text, name)


def test_params_case_is_complete():
    # the committed case lists every parameter the bench writes
    p = nm.read_params(os.path.join(CASES, "noise_params.txt"))
    assert set(p) == set(nm.PARAMS)
