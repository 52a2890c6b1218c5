#!/usr/bin/env python3
"""noise: column-line noise with DCMS at ratio 255 over 66 ms, from .noise of the blocks."""
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import noise as nm  # noqa: E402

M = 255
T_S = 200e-9
T_D = 66e-3
T_HEAD = 0.4e-6           # SEL up, integrator reset, before the first signal sample
T_TAIL = 3.8e-6           # rest of the 110 us row after the last reset sample (as pixleak)
I_DARK = 0.1e-15
PD_DARK = 0.99
BAND = (1e3, 20e3)        # 1/f and white levels: above the selected SF's gate-leak corner
PD_BAND = (1.0, 1.0 / T_D)  # PD-node current noise: below 1/T_d, where the held charge sees it
QUANT_SPAN = 0.025        # quantisation: reset level +/- 25 mV


class BenchError(Exception):
    pass


# ---- ngspice output ----

def read_raw(path):
    """An ngspice ASCII raw file: (names, columns), the real parts."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as err:
        raise BenchError(f"{path}: {err}") from err
    head, sep, body = text.partition("\nValues:\n")
    if not sep:
        raise BenchError(f"{path}: no Values section")
    m_vars = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    m_pts = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not (m_vars and m_pts and "\nVariables:\n" in head):
        raise BenchError(f"{path}: no variable list")
    nvar, npts = int(m_vars.group(1)), int(m_pts.group(1))
    names = []
    for line in head.split("\nVariables:\n", 1)[1].splitlines():
        parts = line.split("\t")
        if len(parts) < 3:
            raise BenchError(f"{path}: garbled variable line {line!r}")
        names.append(parts[2])
    if len(names) != nvar:
        raise BenchError(f"{path}: {len(names)} variables listed, {nvar} announced")
    toks = body.split()
    if len(toks) != npts * (nvar + 1):
        raise BenchError(f"{path}: {len(toks)} values, {npts} x ({nvar} + 1) expected")
    cols = [[] for _ in names]
    k = 0
    for _ in range(npts):
        k += 1
        for j in range(nvar):
            try:
                value = float(toks[k].split(",")[0])
            except ValueError as err:
                raise BenchError(f"{path}: not a number: {toks[k]!r}") from err
            if not math.isfinite(value):
                raise BenchError(f"{path}: {names[j]} not finite")
            cols[j].append(value)
            k += 1
    return names, cols


def leaf_sources(names, prefix):
    """Noise sources of a noise plot: names under prefix that no other name extends by '_'
    (a device's total is the sum of its components). Same-named components are all kept."""
    full = [n for n in names if n.startswith(prefix) and n not in (prefix + "spectrum",
                                                                   prefix + "total")]
    stems = set(full)
    leaves = []
    for j, n in enumerate(names):
        if n not in stems:
            continue
        if any(o != n and o.startswith(n + "_") for o in stems):
            continue
        leaves.append(j)
    return leaves


def is_flicker(name):
    return any(tag in name for tag in ("flicker", "1overf", "1/f"))


def group_sum(cols, idx):
    n = len(cols[0])
    return [math.fsum(cols[j][i] for j in idx) for i in range(n)]


def band_points(f, lo, hi):
    idx = [i for i, x in enumerate(f) if lo <= x <= hi]
    if len(idx) < 3:
        raise BenchError(f"fewer than 3 points in {lo:g}-{hi:g} Hz")
    return idx


def flicker_coefficient(f, s, lo, hi):
    """N_f of S(f) = N_f / f: the geometric mean of f S(f) over lo..hi."""
    idx = band_points(f, lo, hi)
    if any(s[i] <= 0.0 for i in idx):
        raise BenchError("flicker spectrum not positive in its band")
    return math.exp(math.fsum(math.log(f[i] * s[i]) for i in idx) / len(idx))


def band_mean(f, s, lo, hi):
    idx = band_points(f, lo, hi)
    return math.fsum(s[i] for i in idx) / len(idx)


def corner_frequency(f, s, n_f):
    """First frequency above the band where f S(f) falls below n_f / 2 (the 1/f's cut-off)."""
    for i in range(len(f)):
        if f[i] > BAND[1] and f[i] * s[i] < 0.5 * n_f:
            return f[i]
    raise BenchError("the 1/f never falls to half: sweep too short")


def check_sum(names, cols, key, leaves, what):
    """The leaves must add up to ngspice's own total (key), or a source was missed or counted
    twice."""
    if key not in names:
        raise BenchError(f"{what}: no {key}")
    got = group_sum(cols, leaves)
    for a, b in zip(got, cols[names.index(key)]):
        if abs(a - b) > 1e-3 * abs(b) + 1e-40:
            raise BenchError(f"{what}: sources add to {a:.4e}, ngspice's total {b:.4e}")


def source_name(name):
    """A noise source's name without ngspice's onoise_/onoise_total_ prefix."""
    for pre in ("onoise_total_", "onoise_"):
        if name.startswith(pre):
            return name[len(pre):]
    return name


# ---- netlist reading ----

def subckt_lines(netlist, name):
    lines, inside = [], False
    with open(netlist) as fh:
        for raw in fh:
            line = raw.strip()
            low = line.lower()
            if low.startswith(".subckt ") and low.split()[1] == name:
                inside = True
                continue
            if inside and low.startswith(".ends"):
                return lines
            if inside and line and not line.startswith("*"):
                lines.append(line)
    raise BenchError(f"{netlist}: no subckt {name}")


def cs1_lines(netlist):
    """sc1's elements between ts and bp (Cs1's units and, extracted, their coupling)."""
    out = []
    for line in subckt_lines(netlist, "sc1"):
        p = line.split()
        if len(p) >= 4 and {p[1].lower(), p[2].lower()} == {"ts", "bp"}:
            out.append(line)
    if not out:
        raise BenchError("sc1 has no element between ts and bp")
    return out


def pd_devices(netlist):
    """The pixel's transistors with a terminal on pd: {name: (model, role)}, role 'gate' for a
    gate on pd, 'drain' or 'source' for that terminal on pd."""
    out = {}
    for line in subckt_lines(netlist, "pixel"):
        p = line.split()
        if not p[0].lower().startswith("x") or len(p) < 6 or "mos" not in p[5].lower():
            continue
        d, g, s = (x.lower() for x in p[1:4])
        role = "gate" if g == "pd" else "drain" if d == "pd" else "source" if s == "pd" else None
        if role:
            out[p[0].lower()] = (p[5].lower(), role)
    if not out:
        raise BenchError("no pixel transistor on pd")
    return out


# each role's paths on pd: (current, its bias) as the kit's PSP names them. ig*_ov are the gate's
# overlap paths (ig* less the gate-to-channel share igc*), igc the gate-to-channel current (at the
# source's potential: the channel is off or pinched towards the drain), ij* the junctions. A
# channel on pd (the reset switch) is left to .noise, whose channel noise holds at any bias.
PD_PATHS = {
    "gate": (("igs_ov", "vgs"), ("igd_ov", "vgd"), ("igc", "vgs"), ("igb", "vgb")),
    "drain": (("igd_ov", "vgd"), ("igcd", "vgs"), ("ijd", "vdb")),
    "source": (("igs_ov", "vgs"), ("igcs", "vgs"), ("ijs", "vsb")),
}
OP_VARS = ("igs", "igd", "igcs", "igcd", "igb", "ijs", "ijd", "vgs", "vds", "vsb")


def path_lets(devices, inst, state):
    """ngspice lines that print each PD-node device's path currents and biases at the op."""
    lets, names = [], []
    for dev, (model, _) in sorted(devices.items()):
        for var in OP_VARS:
            name = f"pth_{state}_{dev}_{var}"
            lets.append(f"let {name} = @n.{inst}.{dev}.n{model}[{var}]")
            names.append(name)
    return "\n".join(lets + ["print " + " ".join(names)])


def pd_path_noise(text, devices, state, temp_c):
    """The PD node's paths at the op printed by path_lets: (S of the tunnelling paths as
    2qI coth(qV/2kT), the shot noise 2q|I| that .noise gives them, the junctions' excess of
    2qI coth(qV/2kT) over 2q|I|), one-sided A^2/Hz."""
    tun = tun_shot = junction = 0.0
    for dev, (_, role) in sorted(devices.items()):
        v = {k: printed(text, f"pth_{state}_{dev}_{k}") for k in OP_VARS}
        v.update(igs_ov=v["igs"] - v["igcs"], igd_ov=v["igd"] - v["igcd"],
                 igc=v["igcs"] + v["igcd"])
        bias = {"vgs": v["vgs"], "vgd": v["vgs"] - v["vds"], "vgb": v["vgs"] + v["vsb"],
                "vdb": v["vds"] + v["vsb"], "vsb": v["vsb"]}
        for cur, volt in PD_PATHS[role]:
            s_path = nm.path_noise(v[cur], bias[volt], temp_c)
            if cur.startswith("ig"):
                tun += s_path
                tun_shot += 2.0 * nm.Q * abs(v[cur])
            else:
                junction += s_path - 2.0 * nm.Q * abs(v[cur])
    return tun, tun_shot, junction


# ---- decks ----

COLUMN = """* column {c}: wire from the pixels' end colfar{c} to the ADC end col{c}
rw{c}1 colfar{c} cw{c}1 500
cw{c}1 cw{c}1 0 0.5p
rw{c}2 cw{c}1 cw{c}2 500
cw{c}2 cw{c}2 0 0.5p
rw{c}3 cw{c}2 cw{c}3 500
cw{c}3 cw{c}3 0 0.5p
rw{c}4 cw{c}3 col{c} 500
cw{c}4 col{c} 0 0.5p
xoff{c} pdoff vrst seloff colfar{c} 0 offpix
xir{c} iref{c} vdd irefmir
xsk{c} col{c} iref{c} vbn{c} vbp{c} 0 vdd colsink
"""

PIX_DECK = """noise_pix: pixel, off pixels, column wire and colsink: .noise at COL and at PD
.include {header}
.include {netlist}
.include {root}/benches/iref.inc
.include {root}/benches/offpix.inc
vsup vdd 0 {{vdd}}
vvrst vrst 0 {{vrst}}
vrstn rstn 0 {{vrow}}
vselon selon 0 {{vdd}}
vseloff seloff 0 0
vpdoff pdoff 0 {pd}
* A: the selected pixel; PD at the dark level through 1e15 H, floating above 0.1 Hz
vpda pdas 0 {pd}
lpda pdas pda 1e15
cpda pda 0 10f
iinja 0 pda dc 0 ac 1
xpa pda vrst rstn selon colfara vdd 0 pixel
{col_a}
* B: the pixel under test unselected, beside its column's selected pixel (PD held)
vpdb pdbs 0 {pd}
lpdb pdbs pdb 1e15
cpdb pdb 0 10f
iinjb 0 pdb dc 0 ac 1
xpb pdb vrst rstn seloff colfarb vdd 0 pixel
vpdr pdr 0 {pd}
xpr pdr vrst rstn selon colfarb vdd 0 pixel
{col_b}
.control
set sqrnoise
set filetype=ascii
op
let noise_i_sel = -i(vpda)
let noise_i_unsel = -i(vpdb)
let noise_v_col = v(cola)
print noise_i_sel noise_i_unsel noise_v_col
{paths_sel}
{paths_unsel}
* PD's relaxation: the unselected PD node swept +/- 5 mV about its level
dc vpdb {pd_lo} {pd_hi} 0.005
let noise_i_sweep = -i(vpdb)
wrdata {d}/noise_pd_sweep.txt noise_i_sweep
ac dec 10 100 100k
let zcol = mag(v(cola))
let zpd = mag(v(pda))
let zpdb = mag(v(pdb))
wrdata {d}/noise_pix_ac.txt zcol zpd zpdb
noise v(cola) iinja dec 10 1 100g 1
setplot noise1
write {d}/noise_col.raw all
setplot noise2
write {d}/noise_col_tot.raw all
noise v(pda) iinja dec 10 1 1k 1
setplot noise3
write {d}/noise_pdsel.raw frequency inoise_spectrum
noise v(pdb) iinjb dec 10 1 1k 1
setplot noise5
write {d}/noise_pdunsel.raw frequency inoise_spectrum
.endc
.end
"""

INT_DECK = """noise_int: first integrator (ota1 + sc1) held in P1 and in P2: .noise across Cs1
.include {header}
.include {netlist}
.include {root}/benches/iref.inc
.subckt intcopy vdd p1 p1b p1d p1db p2 p2b p2d p2db p2p p2pb p2n p2nb rst vnin
* bias: colsink fed by IREF through the mirror, its column held at 0.3 V
XCS colh iref vbn vbp 0 vdd colsink
Xiref iref vdd irefmir
Vcol colh 0 dc 0.3
* references through 1 kohm; VIN's own noise is the column's
Vcm vcms 0 dc 0.3
Rcm vcms vcm 1k
Vx vxs 0 dc 0.5
Rx vxs vx 1k
Vrp vrps 0 dc {{vrefp}}
Rrp vrps vrefp 1k
Vrn vrns 0 dc {{vrefn}}
Rrn vrns vrefn 1k
Vin vins 0 dc 0.3
Rin vins vin 1k noisy=0
* ota2's virtual ground
Vcm2 vcm2 0 dc 0.3
Rg2 vg2 vcm2 1k
* ota1's inp through the referral source
Ei inp vcm vnin 0 1
XOTA inp vg x1 vbp vdd 0 ota1
XSC vin vrefp vrefn vcm vx vg x1 vg2 p1 p1b p1d p1db p2 p2b p2d p2db p2p p2pb p2n p2nb rst vdd 0 sc1
* operating point of the held integrator (x1 at VX), noiseless
Edc xd vcm x1 vx 1
Rdc vg xd 1G noisy=0
Rcx xsc.cx vx 1G noisy=0
.ends
Vdd vdd 0 dc {{vdd}}
vn1 vn1 0 dc 0 ac 1
vn2 vn2 0 dc 0 ac 1
* pins:  vdd p1  p1b p1d p1db p2  p2b p2d p2db p2p p2pb p2n p2nb rst
XP1 vdd      vdd 0   vdd 0    0   vdd 0   vdd  0   vdd  0   vdd  0   vn1 intcopy
XP2 vdd      0   vdd 0   vdd  vdd 0   vdd 0    0   vdd  vdd 0    0   vn2 intcopy
.nodeset v(xp1.vg)=0.3 v(xp1.x1)=0.5 v(xp2.vg)=0.3 v(xp2.x1)=0.5
* Cs1 alone
{cs1}
vcs cta 0 dc 0 ac 1
.control
set sqrnoise
set filetype=ascii
op
ac lin 1 1meg 1meg
let noise_cs1 = mag(i(vcs)) / (2 * pi * 1e6)
print noise_cs1
noise v(xp1.xsc.bp, xp1.xsc.ts) vn1 dec 10 1 100g 1
setplot noise2
write {d}/noise_p1_tot.raw all
noise v(xp2.xsc.bp, xp2.xsc.ts) vn2 dec 10 1 100g 1
setplot noise3
write {d}/noise_p2.raw all
setplot noise4
write {d}/noise_p2_tot.raw all
.endc
.end
"""


def run_ngspice(deck, folder, env):
    log = deck[:-3] + ".log"
    with open(log, "w") as fh:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=fh,
                             stderr=subprocess.STDOUT, env=env)
    with open(log) as fh:
        text = fh.read()
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|simulation interrupted|singular matrix|no convergence",
                        ln, re.I)]
    if rc != 0 or bad:
        raise BenchError(f"{deck}: ngspice rc {rc}; " + "; ".join(bad[:3]))
    return text


def printed(text, name):
    m = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)", text, re.M)
    if len(m) != 1:
        raise BenchError(f"{name}: printed {len(m)} times")
    try:
        value = float(m[0])
    except ValueError as err:
        raise BenchError(f"{name}: not a number: {m[0]!r}") from err
    if not math.isfinite(value):
        raise BenchError(f"{name}: not finite")
    return value


# ---- the two decks' figures ----

def pixel_figures(folder, netlist, text, temp_c):
    p, detail = {}, {}
    i_sel = printed(text, "noise_i_sel")
    i_unsel = printed(text, "noise_i_unsel")
    v_col = printed(text, "noise_v_col")
    # conversion gain (V at COL per C at PD) and SF gain, PD capacitive in the band
    rows = []
    with open(os.path.join(folder, "noise_pix_ac.txt")) as fh:
        for line in fh:
            parts = line.split()
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                continue
    band = [r for r in rows if BAND[0] / 3 <= r[0] <= BAND[0] * 3]
    if not band or len(band[0]) < 6:
        raise BenchError("noise_pix_ac.txt: no points in the band")
    conv = math.fsum(r[1] * 2 * math.pi * r[0] for r in band) / len(band)
    sf_gain = math.fsum(r[1] / r[3] for r in band) / len(band)
    # PD's capacitance unselected, from 1 A injected
    pd_c = math.fsum(1.0 / (2 * math.pi * r[0] * r[5]) for r in band) / len(band)

    names, cols = read_raw(os.path.join(folder, "noise_col.raw"))
    f = cols[names.index("frequency")]
    leaves = leaf_sources(names, "onoise_")
    check_sum(names, cols, "onoise_spectrum", leaves, "noise_col.raw")
    tnames, tcols = read_raw(os.path.join(folder, "noise_col_tot.raw"))
    tleaves = leaf_sources(tnames, "onoise_total_")
    check_sum(tnames, tcols, "onoise_total", tleaves, "noise_col_tot.raw")
    pd_dev = pd_devices(netlist)

    def on_pd(name):
        m = re.match(r"n\.xpa\.([^.]+)\.", source_name(name))
        if not m or m.group(1) not in pd_dev:
            return False
        return pd_dev[m.group(1)][1] != "gate" or re.search(r"_ig[a-z]*$", name) is not None

    def buffer_white(name):
        return not is_flicker(name) and not on_pd(name)

    def wire(name):
        return re.match(r"rwa\d_thermal$", source_name(name)) is not None

    s_fl = group_sum(cols, [j for j in leaves if is_flicker(names[j]) and not on_pd(names[j])])
    s_wh = group_sum(cols, [j for j in leaves if buffer_white(names[j])])
    p["buf_nf"] = flicker_coefficient(f, s_fl, *BAND)
    p["buf_fhi"] = corner_frequency(f, s_fl, p["buf_nf"])
    p["buf_white"] = band_mean(f, s_wh, *BAND)
    p["buf_enbw"] = math.fsum(tcols[j][0] for j in tleaves
                              if buffer_white(tnames[j])) / p["buf_white"]
    wires = [j for j in tleaves if wire(tnames[j])]
    if len(wires) != 4:
        raise BenchError(f"noise_col_tot.raw: {len(wires)} wire resistors, 4 expected")
    p["wire_v2"] = math.fsum(tcols[j][0] for j in wires)
    detail["buf_flicker_ratio_15hz"] = (f[band_points(f, 10, 20)[0]]
                                        * s_fl[band_points(f, 10, 20)[0]] / p["buf_nf"])

    # PD-node current noise, selected and unselected: S_i = inoise below 1/T_d (above it the
    # column's noise reaches PD through the SF's capacitances)
    def s_i(fname):
        n2, c2 = read_raw(os.path.join(folder, fname))
        return band_mean(c2[n2.index("frequency")], c2[n2.index("inoise_spectrum")], *PD_BAND)
    s_sel, s_unsel = s_i("noise_pdsel.raw"), s_i("noise_pdunsel.raw")
    w = nm.decimator_weights(M)
    t_sel = nm.selected_time(w, T_S, T_HEAD, T_TAIL)
    t_unsel = T_D - (M - 1) * T_S - T_HEAD - T_TAIL
    # each state's paths: tunnelling as 2qI coth(qV/2kT) in place of .noise's 2q|I|, junctions
    # the same; the rest as .noise gives it, at least the DC current's shot noise
    for state, s_noise, i_dc in (("sel", s_sel, i_sel), ("unsel", s_unsel, i_unsel)):
        tun, tun_shot, junction = pd_path_noise(text, pd_dev, state, temp_c)
        rest = s_noise - tun_shot + junction
        if rest < -1e-3 * s_noise:
            raise BenchError(f"{state}: the gate paths' shot noise {tun_shot:.3e} exceeds "
                             f".noise's S_i {s_noise:.3e} at PD")
        rest = max(rest, 2.0 * nm.Q * abs(i_dc) - tun, 0.0)
        p[f"pd_s_{state}"], p[f"pd_t_{state}"] = rest, tun
        detail[f"i_{state}_tunnel_noise"] = tun / (2 * nm.Q)
        detail[f"i_{state}_tunnel_shot"] = tun_shot / (2 * nm.Q)
    # the unselected PD node's relaxation conductance: dI/dV of the sweep about its level
    sweep = []
    with open(os.path.join(folder, "noise_pd_sweep.txt")) as fh:
        for line in fh:
            try:
                sweep.append([float(x) for x in line.split()])
            except ValueError:
                continue
    if not sweep or any(len(r) < 2 for r in sweep):
        raise BenchError("noise_pd_sweep.txt: no sweep")
    pd_g = nm.conductance([r[0] for r in sweep], [r[1] for r in sweep])
    if pd_g < 0.0:
        raise BenchError(f"PD's conductance {pd_g:.3e} S is negative: PD would not relax")
    p.update(pd_c=pd_c, pd_g=pd_g, i_dark=I_DARK, t_unsel=t_unsel, t_sel=t_sel, temp_c=temp_c)
    p["sf_gain"] = sf_gain
    p["conv_v_per_c"] = conv
    kt = nm.K_B * (temp_c + 273.15)
    detail.update(i_sel_dc=i_sel, i_unsel_dc=i_unsel, i_sel_noise=s_sel / (2 * nm.Q),
                  i_unsel_noise=s_unsel / (2 * nm.Q), t_sel=t_sel, t_unsel=t_unsel,
                  col_reset_v=v_col, uv_per_e=conv * nm.Q * 1e6, pd_c=pd_c, pd_g=pd_g,
                  i_johnson=2 * kt * pd_g / nm.Q, pd_tau=pd_c / pd_g if pd_g else math.inf,
                  int_gain=nm.integration_gain(T_D, pd_c, pd_g))
    return p, detail, v_col


def integrator_figures(folder, text, temp_c):
    p, detail = {}, {}
    cs1 = printed(text, "noise_cs1")

    def ota(name):
        return re.match(r"[a-z]\.xp\d\.(xota|xcs|xiref)\.", source_name(name)) is not None

    names, cols = read_raw(os.path.join(folder, "noise_p2.raw"))
    f = cols[names.index("frequency")]
    leaves = leaf_sources(names, "onoise_")
    check_sum(names, cols, "onoise_spectrum", leaves, "noise_p2.raw")
    ref = [i / o for i, o in zip(cols[names.index("inoise_spectrum")],
                                 cols[names.index("onoise_spectrum")])]
    fl = [j for j in leaves if ota(names[j]) and is_flicker(names[j])]
    wh = [j for j in leaves if ota(names[j]) and not is_flicker(names[j])]
    out_fl = group_sum(cols, fl)
    s_fl = [a * b for a, b in zip(out_fl, ref)]
    s_wh = [a * b for a, b in zip(group_sum(cols, wh), ref)]
    p["ota1_nf"] = flicker_coefficient(f, s_fl, *BAND)
    p["ota1_fhi"] = corner_frequency(f, out_fl, flicker_coefficient(f, out_fl, *BAND))
    p["ota1_white"] = band_mean(f, s_wh, *BAND)

    def totals(fname):
        n2, c2 = read_raw(os.path.join(folder, fname))
        lv = leaf_sources(n2, "onoise_total_")
        check_sum(n2, c2, "onoise_total", lv, fname)
        o = math.fsum(c2[j][0] for j in lv if ota(n2[j]) and not is_flicker(n2[j]))
        rest = math.fsum(c2[j][0] for j in lv if not ota(n2[j]))
        return o, rest
    o1, r1 = totals("noise_p1_tot.raw")
    o2, r2 = totals("noise_p2_tot.raw")
    p["ota1_v2"] = o1 + o2
    p["ota1_enbw"] = p["ota1_v2"] / p["ota1_white"]
    p["ktc_v2"] = nm.ktc_per_sample(cs1, temp_c)
    detail.update(cs1=cs1, ktc_noise_v2=r1 + r2, ktc_p1_v2=r1, ktc_p2_v2=r2,
                  ota1_p1_v2=o1, ota1_p2_v2=o2)
    return p, detail


# ---- the run ----

OWN_HEADER = """* tt, 1.2 V, 27 C: benches/noise.py's own header (make budget)
.lib {kit}/models/cornerMOSlv.lib mos_tt
.lib {kit}/models/cornerMOShv.lib mos_tt
.lib {kit}/models/cornerRES.lib res_typ
.lib {kit}/models/cornerCAP.lib cap_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vrst=1.0
.param vrefp=0.55
.param vrefn=0.05
.param vrow=1.5
"""

OWN_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {kit}/osdi/psp103.osdi
osdi {kit}/osdi/psp103_nqs.osdi
osdi {kit}/osdi/r3_cmc.osdi
osdi {kit}/osdi/mosvar.osdi
"""

CELLS = ("pixel", "colsink", "ota1", "sc1")


def own_setup(folder):
    """Header, netlist (the cells' schematics) and .spiceinit for a run without signoff, at tt."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                       "ngspice")
    if not os.path.isdir(kit):
        raise BenchError(f"no kit at {kit}")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as fh:
        fh.write(OWN_HEADER.format(kit=kit))
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as fh:
        for cell in CELLS:
            with open(os.path.join(ROOT, "cells", cell + ".sp")) as src:
                fh.write(src.read() + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write(OWN_INIT.format(kit=kit))
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    return header, netlist, env


def run(folder, header, netlist, env, temp_c):
    pix = os.path.join(folder, "noise_pix.sp")
    with open(pix, "w") as fh:
        devices = pd_devices(netlist)
        fh.write(PIX_DECK.format(header=header, netlist=netlist, root=ROOT, d=folder,
                                 pd=PD_DARK, pd_lo=f"{PD_DARK - 0.005:.4f}",
                                 pd_hi=f"{PD_DARK + 0.005:.4f}",
                                 col_a=COLUMN.format(c="a"), col_b=COLUMN.format(c="b"),
                                 paths_sel=path_lets(devices, "xpa", "sel"),
                                 paths_unsel=path_lets(devices, "xpb", "unsel")))
    integ = os.path.join(folder, "noise_int.sp")
    cs1 = "\n".join("xcs1_%d " % i + " ".join(["cta", "0"] + line.split()[3:])
                    if line.lower().startswith("x") else
                    "ccs1_%d cta 0 %s" % (i, line.split()[3])
                    for i, line in enumerate(cs1_lines(netlist)))
    with open(integ, "w") as fh:
        fh.write(INT_DECK.format(header=header, netlist=netlist, root=ROOT, d=folder, cs1=cs1))
    text_pix = run_ngspice(pix, folder, env)
    text_int = run_ngspice(integ, folder, env)
    p, detail, v_col = pixel_figures(folder, netlist, text_pix, temp_c)
    p2, detail2 = integrator_figures(folder, text_int, temp_c)
    p.update(p2)
    detail.update(detail2)
    p["white_sample_v2"] = p["buf_white"] * p["buf_enbw"] + p["ota1_v2"] + p["ktc_v2"]
    e_rms = nm.quantisation_rms(M, v_col - QUANT_SPAN, v_col + QUANT_SPAN, points=1001)
    p["quant_v2"] = (e_rms * nm.lsb(M)) ** 2
    detail["quant_rms_lsb"] = e_rms
    nm.write_params(os.path.join(folder, "noise.txt"), p)
    with open(os.path.join(folder, "noise_detail.txt"), "w") as fh:
        for k, v in detail.items():
            fh.write(f"{k} {v:.6e}\n")
    p = nm.read_params(os.path.join(folder, "noise.txt"))
    w = nm.decimator_weights(M)
    terms = nm.terms(p, w, T_S, T_D)
    return terms, nm.total(terms), detail


ORDER = ("dark_shot", "pd_leak", "pd_tunnel", "buf_1f", "ota1", "ktc", "buf_thermal", "quant",
         "wire")


def pixel_lines(detail):
    """The PD node's figures beside the terms: "name = value" lines."""
    return [f"conv_gain_uv_e = {detail['uv_per_e']:.4g}",
            f"pd_g_fa_v = {detail['pd_g'] * 1e15:.4g}",
            f"i_johnson_fa = {detail['i_johnson'] * 1e15:.4g}",
            f"i_unsel_noise_fa = {detail['i_unsel_noise'] * 1e15:.4g}",
            f"pd_c_ff = {detail['pd_c'] * 1e15:.4g}",
            f"pd_tau_s = {detail['pd_tau']:.4g}",
            f"int_gain = {detail['int_gain']:.4g}"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--own", metavar="DIR",
                    help="run at tt with the cells' schematics and this script's own header, in DIR")
    ap.add_argument("--table", action="store_true", help="print the budget table")
    ap.add_argument("--model-at", metavar="CORNER",
                    help="at this corner also run the block runs and the model's seeded time-domain "
                         "noise run (model/run.py), printed beside the estimate")
    args = ap.parse_args()
    try:
        if args.own:
            folder = os.path.abspath(args.own)
            header, netlist, env = own_setup(folder)
            temp_c, corner = 27.0, "tt, 1.2 V, 27 C, cells as schematics (own header)"
        else:
            folder = os.environ["SIGNOFF_DIR"]
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            env = dict(os.environ)
            temp_c = float(os.environ["SIGNOFF_TEMP"])
            corner = "%s, %s V, %s C (signoff)" % (os.environ.get("SIGNOFF_CORNER", "?"),
                                                 os.environ.get("SIGNOFF_VDD", "?"),
                                                 os.environ["SIGNOFF_TEMP"])
        terms, tot, detail = run(folder, header, netlist, env, temp_c)
        model = {}
        if args.model_at and os.environ.get("SIGNOFF_CORNER") == args.model_at:
            sys.path.insert(0, os.path.join(ROOT, "model"))
            import run as model_run
            try:
                blocks_txt = model_run.block_runs(folder)
                model = model_run.model_noise(os.path.join(folder, "noise.txt"), blocks_txt)
            except model_run.ModelError as err:
                raise BenchError(f"the model's noise run: {err}")
            model["model_vs_estimate_pct"] = 100.0 * abs(model["model_total_uv"] * 1e-6 / tot - 1.0)
    except KeyError as err:
        print(f"noise: {err} not set (run under signoff, or give --own DIR)", file=sys.stderr)
        return 1
    except (BenchError, nm.NoiseInputError, OSError, ValueError) as err:
        print(f"noise: {err}", file=sys.stderr)
        return 1
    if args.table:
        print(f"noise at COL, DCMS, M = {M}, T_d = {T_D * 1e3:g} ms, {corner}")
        print(f"run folder {folder}; .noise estimate (ngspice has no periodic noise analysis)")
        uv_e = detail["uv_per_e"]
        print(f"conversion gain at COL {uv_e:.3f} uV/e-; PD {detail['pd_c'] * 1e15:.2f} fF, "
              f"G {detail['pd_g'] * 1e15:.2f} fA/V unselected (4kTG: the shot noise of "
              f"{detail['i_johnson'] * 1e15:.2f} fA), tau {detail['pd_tau']:.3g} s")
        print(f"| {'term':<12} | {'uV rms':>8} | {'e- rms':>7} |")
        print(f"|{'-' * 14}|{'-' * 10}|{'-' * 9}|")
        for k in ORDER:
            uv = math.sqrt(terms[k]) * 1e6
            print(f"| {k:<12} | {uv:8.1f} | {uv / uv_e:7.2f} |")
        print(f"| {'total':<12} | {tot * 1e6:8.1f} | {tot * 1e6 / uv_e:7.2f} |")
        print("limit 250 uV rms, stretch 150 uV rms (wire is a share of buf_thermal, not added)")
    else:
        for k in ORDER:
            print(f"{k}_uv = {math.sqrt(terms[k]) * 1e6:.4g}")
        print(f"total_uv = {tot * 1e6:.4g}")
        print("\n".join(pixel_lines(detail)))
        for k, v in model.items():
            print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
