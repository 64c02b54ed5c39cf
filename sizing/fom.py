"""Figure-of-merit sizing of the inductively degenerated cascode LNA core.

The technique is Papadimitriou, "Tool for Optimized Design of Integrated RF CMOS Low Noise
Amplifiers", sections 4.1 to 4.3 (the gm*fT/ID figure of merit with velocity saturation, on the
EKV model's normalised quantities) and 5.1 (the current-specified design of the common-source
stage). Equation numbers below are that text's.

The EKV constants are fitted to an ngspice sweep of sg13_lv_nmos at M1's finger width with the
kit's typical models; the FoM's peak then sets the inversion level and the current-specified design
gives W, C_G, gm, Ls, Cex, Lg and Cb. Run as `python -m sizing.fom` from the project root; it prints
`name = value` lines and writes doc/fom.png.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

# product and kit constants
K_BOLTZMANN_J_PER_K = 1.380649e-23
Q_ELECTRON_C = 1.602176634e-19
T_TYPICAL_K = 300.15                 # 27 C, the typical corner

L_M = 0.13e-6                        # M1 channel length: the kit's minimum for sg13_lv_nmos
FIRST_FINGER_W_M = 1.0e-6            # first sweep's finger width; the second sweep uses M1's own
FINGER_GRID_M = 10e-9                # finger widths on a 10 nm grid (contacts; tools note)
SWEEP_FINGERS = 4                    # the swept device: 4 fingers of M1's finger width
M3_FINGERS = 2                       # bias diode M3: 2 fingers of M1's finger width (lna_bias)
VDS_V = 0.6                          # M1's drain sits about here under the cascode at 1.2 V
VGS_START_V, VGS_STOP_V, VGS_STEP_V = 0.10, 1.20, 0.01
F_AC_HZ = 1e6                        # AC point for gm and Cgg (quasi-static)

ID_A = 5.3e-3                        # chosen drain current: architecture budget, core 5.0 to 5.5 mA (N = 53)
IREF_A = 100e-6                      # bias reference into lna_bias
F0_HZ = 2.44e9                       # band centre
RS_OHM = 50.0                        # source resistance
Q_INDUCTOR = 10.0                    # ind_q10: series loss R = w0*L/Q
LS_H = 0.80e-9                       # chosen degeneration: architecture budget 0.75 to 0.9 nH
CB_F = 4.0e-12                       # input DC block; its reactance is taken from Lg
AV_TARGET_DB = 17.0                  # architecture budget: 17 dB at typical
TANK_RULE = 1.35                     # architecture budget: R_T = 1.35*Av*w0*Ls (covers the losses)

ROOT = Path(__file__).resolve().parent.parent
WORK_DIR = ROOT / "build" / "fom"
PLOT_PATH = ROOT / "doc" / "fom.png"


def thermal_voltage_v(t_k=T_TYPICAL_K):
    return K_BOLTZMANN_J_PER_K * t_k / Q_ELECTRON_C


# the EKV equations (normalised quantities)
def qs_from_ic(ic, lambda_c):
    """eq. 4.14: normalised source charge from the velocity-saturated drain current id = IC."""
    ic = np.asarray(ic, dtype=float)
    return np.sqrt(ic**2 * lambda_c**2 + 2 * ic * lambda_c + 4 * ic + 1) / 2 - 0.5


def id_sat(qs, lambda_c):
    """eq. 4.11 (second of that number): velocity-saturated normalised drain current."""
    qs = np.asarray(qs, dtype=float)
    root = np.sqrt(4 * (1 + lambda_c) + lambda_c**2 * (1 + 2 * qs) ** 2)
    return 4 * (qs + qs**2) / (2 + lambda_c + root)


def qd_sat(qs, lambda_c):
    """eq. 4.13: normalised charge at the drain at velocity saturation."""
    qs = np.asarray(qs, dtype=float)
    root = np.sqrt(4 * (1 + lambda_c) + lambda_c**2 * (1 + 2 * qs) ** 2)
    return 2 * lambda_c * (qs + qs**2) / (2 + lambda_c + root)


def gms_norm(qs, lambda_c):
    """eq. 4.15: normalised source transconductance with velocity saturation."""
    qs = np.asarray(qs, dtype=float)
    return 2 * qs / np.sqrt(4 * (1 + lambda_c) + lambda_c**2 * (1 + 2 * qs) ** 2)


def cgs_norm(qs):
    """eq. 4.9: normalised intrinsic gate-source capacitance (per Cox'*W*L), saturation."""
    qs = np.asarray(qs, dtype=float)
    return qs / 3 * (2 * qs + 3) / (qs + 1) ** 2


def cgb_norm(qs, n):
    """eq. 4.10: normalised gate-bulk capacitance, EKV's ((n-1)/n)*(qs^2 + 3qs + 3)/(3(qs+1)^2).

    The text prints n/(n-1) and qs^3; those read against EKV (cgs + cgb -> (n-1)/n in weak
    inversion, -> 2/3 + small in strong) are misprints, so EKV's form is used.
    """
    qs = np.asarray(qs, dtype=float)
    return (n - 1) / n * (qs**2 + 3 * qs + 3) / (3 * (qs + 1) ** 2)


def ft_norm(ic, lambda_c, n):
    """eq. 4.8: normalised transit frequency gm/cG with gm = gms/n and cG = cgs + cgb."""
    qs = qs_from_ic(ic, lambda_c)
    return gms_norm(qs, lambda_c) / n / (cgs_norm(qs) + cgb_norm(qs, n))


def fom_norm(ic, lambda_c, n):
    """eq. 4.11 (first of that number): FoM = gms*fT/id, normalised."""
    ic = np.asarray(ic, dtype=float)
    qs = qs_from_ic(ic, lambda_c)
    return gms_norm(qs, lambda_c) * ft_norm(ic, lambda_c, n) / ic


def ic_at_fom_peak(lambda_c, n, ic_grid=None):
    """The inversion coefficient where the normalised FoM peaks (sec. 4.3: near 1/lambda_c)."""
    ic_grid = np.logspace(-3, 3, 6001) if ic_grid is None else ic_grid
    return float(ic_grid[np.argmax(fom_norm(ic_grid, lambda_c, n))])


# the same equations in SI units for a device of width W
def i_spec_a(i0_a, w_m, l_m=L_M):
    """eq. 4.6: Ispec = 2n*mu*Cox'*UT^2*W/L = I0*W/L (I0: specific current per square)."""
    return i0_a * w_m / l_m


def width_m(id_a, ic, i0_a, l_m=L_M):
    """eqs. 4.16 to 4.18: W = ID*L/(IC*I0)."""
    return id_a * l_m / (ic * i0_a)


def gm_s(ic, lambda_c, n, i0_a, w_m, ut_v, l_m=L_M):
    """gm = gms/n (sec. 5.1) in siemens: gms*Gspec/n with Gspec = Ispec/UT (eq. 4.7)."""
    qs = qs_from_ic(ic, lambda_c)
    return gms_norm(qs, lambda_c) * i_spec_a(i0_a, w_m, l_m) / ut_v / n


def c_gate_f(ic, lambda_c, n, cox_f_per_m2, cov_f_per_m, w_m, l_m=L_M):
    """eq. 4.21: C_G = Cox'*L*W*cgs + Cox'*L*W*cgb + 2*Cov (Cov = cov per width times W)."""
    qs = qs_from_ic(ic, lambda_c)
    return cox_f_per_m2 * l_m * w_m * (cgs_norm(qs) + cgb_norm(qs, n)) + 2 * cov_f_per_m * w_m


def fom_si(ic, lambda_c, n, i0_a, cox_f_per_m2, cov_f_per_m, ut_v, w_m=1e-6, l_m=L_M):
    """FoM = gm*fT/ID in Hz/V (eqs. 4.8, 4.11, 4.21); W cancels."""
    gm = gm_s(ic, lambda_c, n, i0_a, w_m, ut_v, l_m)
    ft_hz = gm / (2 * np.pi * c_gate_f(ic, lambda_c, n, cox_f_per_m2, cov_f_per_m, w_m, l_m))
    return gm * ft_hz / (np.asarray(ic) * i_spec_a(i0_a, w_m, l_m))


# the input network (sec. 5.1)
def omega_t_eff(rs_ohm, r_loss_ohm, ls_h):
    """eq. 4.19 with the inductors' loss: Ls = (Rs - R_loss)/wT,eff, solved for wT,eff."""
    return (rs_ohm - r_loss_ohm) / ls_h


def c_ex_f(gm, w_t_eff, c_g_f):
    """eq. 4.20: wT,eff = gm/(C_G + Cex), solved for Cex."""
    return gm / w_t_eff - c_g_f


def l_g_h(w0, c_tot_f, ls_h):
    """eq. 4.22: Lg = 1/(w0^2*Ctot) - Ls."""
    return 1 / (w0**2 * c_tot_f) - ls_h


def l_for_series_c_h(w0, c_f):
    """The inductance whose reactance cancels a series capacitor at w0 (Cb's reactance taken from Lg)."""
    return 1 / (w0**2 * c_f)


def r_series_q_ohm(w0, l_h, q=Q_INDUCTOR):
    """Series loss of an inductor of quality factor Q at w0 (ind_q10)."""
    return w0 * l_h / q


def input_network(gm, c_g_f, ls_h=LS_H, cb_f=CB_F, rs_ohm=RS_OHM, f0_hz=F0_HZ, q=Q_INDUCTOR):
    """Ls given; wT,eff, Cex, Lg (eq. 4.22) and the drawn Lg (with Cb), iterated on R_loss."""
    w0 = 2 * np.pi * f0_hz
    lg_drawn_h = 0.0
    for _ in range(50):
        r_loss = r_series_q_ohm(w0, lg_drawn_h + ls_h, q)
        w_t = omega_t_eff(rs_ohm, r_loss, ls_h)
        c_tot = gm / w_t
        lg = l_g_h(w0, c_tot, ls_h)
        lg_drawn_h = lg + l_for_series_c_h(w0, cb_f)
    return {
        "r_loss_ohm": r_loss,
        "w_t_eff_rad_s": w_t,
        "c_tot_f": c_tot,
        "c_ex_f": c_ex_f(gm, w_t, c_g_f),
        "lg_eq_h": lg,
        "lg_h": lg_drawn_h,
    }


# the sweep in ngspice
def sweep_deck(pdk_root, finger_w_m):
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    w_m = SWEEP_FINGERS * finger_w_m
    n_pts = int(round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V)) + 1
    vgs = " ".join(f"{VGS_START_V + k * VGS_STEP_V:.3f}" for k in range(n_pts))
    return f"""sizing.fom: sg13_lv_nmos ID, gm and Cgg over VGS at VDS = {VDS_V} V (typical)
.lib {models}/cornerMOSlv.lib mos_tt
.temp 27
Vd d 0 {VDS_V}
Vg g 0 dc 0.5 ac 1
Xm1 d g 0 0 sg13_lv_nmos w={w_m * 1e6:.4f}u l={L_M * 1e6:.3f}u ng={SWEEP_FINGERS}
.control
set num_threads=1
foreach vv {vgs}
  alter vg dc = $vv
  op
  let idop = -i(vd)
  echo "opid $vv $&idop"
  ac lin 1 {F_AC_HZ:g} {F_AC_HZ:g}
  let gmac = -real(i(vd))
  let cggac = -imag(i(vg))/(2*pi*{F_AC_HZ:g})
  echo "acgm $vv $&gmac $&cggac"
  destroy all
end
.endc
.end
""", n_pts, w_m


def run_sweep(finger_w_m):
    """Runs ngspice in build/fom; returns (vgs, id, gm, cgg, w_m). Raises RuntimeError on failure."""
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    WORK_DIR.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, WORK_DIR / ".spiceinit")
    deck, n_pts, w_m = sweep_deck(pdk_root, finger_w_m)
    (WORK_DIR / "sweep.sp").write_text(deck)
    env = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=WORK_DIR, env=env,
                          capture_output=True, text=True, timeout=600)
    log = proc.stdout + proc.stderr
    (WORK_DIR / "sweep.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RuntimeError(f"ngspice failed in {WORK_DIR / 'sweep.sp'} (see sweep.log)")
    op = {float(m[0]): float(m[1]) for m in re.findall(r"^opid (\S+) (\S+)", log, re.M)}
    ac = {float(m[0]): (float(m[1]), float(m[2]))
          for m in re.findall(r"^acgm (\S+) (\S+) (\S+)", log, re.M)}
    if len(op) != n_pts or len(ac) != n_pts:
        raise RuntimeError(f"ngspice sweep in {WORK_DIR} gave {len(op)}/{len(ac)} of {n_pts} points")
    vgs = np.array(sorted(op))
    id_a = np.array([op[v] for v in vgs])
    gm = np.array([ac[v][0] for v in vgs])
    cgg = np.array([ac[v][1] for v in vgs])
    if not (np.all(np.isfinite(id_a)) and np.all(id_a > 0) and np.all(cgg > 0)):
        raise RuntimeError(f"ngspice sweep in {WORK_DIR} gave non-physical values")
    return vgs, id_a, gm, cgg, w_m


# the fit
def fit_slope_n(id_a, gm, ut_v):
    """Weak inversion: gm/ID -> 1/(n*UT), so n = 1/(UT*max(gm/ID))."""
    return float(1 / (ut_v * np.max(gm / id_a)))


def fit_i0_lambda_c(id_a, gm, w_m, n, ut_v, l_m=L_M):
    """Fits I0 and lambda_c so that n*UT*gm/ID matches gms(IC)/IC (eqs. 4.14, 4.15), IC = ID/(I0*W/L)."""
    from scipy.optimize import least_squares

    y_sim = n * ut_v * gm / id_a           # normalised gms/id (gms = n*gm in saturation)

    def residual(p):
        i0_a, lambda_c = np.exp(p)
        ic = id_a / i_spec_a(i0_a, w_m, l_m)
        return np.log(gms_norm(qs_from_ic(ic, lambda_c), lambda_c) / ic) - np.log(y_sim)

    sol = least_squares(residual, x0=np.log([0.5e-6, 0.5]))
    i0_a, lambda_c = np.exp(sol.x)
    return float(i0_a), float(lambda_c), float(np.sqrt(np.mean(sol.fun**2)))


def fit_cox_cov(ic, cgg_f, lambda_c, n, w_m, l_m=L_M):
    """Least squares of Cgg = Cox'*W*L*(cgs + cgb) + 2*Cov'*W (eq. 4.21) for Cox' and Cov'."""
    qs = qs_from_ic(ic, lambda_c)
    a = np.column_stack([w_m * l_m * (cgs_norm(qs) + cgb_norm(qs, n)), 2 * w_m * np.ones_like(qs)])
    (cox, cov), *_ = np.linalg.lstsq(a, cgg_f, rcond=None)
    return float(cox), float(cov)


def plot(ic_grid, fom_analytic, ic_sim, fom_sim, ic_opt, path=PLOT_PATH):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    ax.semilogx(ic_grid, fom_analytic / 1e9, label="EKV with velocity saturation (eqs. 4.9-4.15)")
    ax.semilogx(ic_sim, fom_sim / 1e9, "o", ms=2.5, label="ngspice, sg13_lv_nmos tt 27 C")
    ax.axvline(ic_opt, color="k", ls="--", lw=0.8)
    ax.annotate(f"IC = {ic_opt:.2f}", (ic_opt, 0.05), xycoords=("data", "axes fraction"),
                xytext=(4, 0), textcoords="offset points", fontsize=8)
    ax.set_xlabel("inversion coefficient IC = ID/Ispec")
    ax.set_ylabel("gm·fT/ID (GHz/V)")
    ax.set_title("sg13_lv_nmos, L = 0.13 um, VDS = 0.6 V", fontsize=9)
    ax.set_xlim(1e-2, 1e2)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def mirror_fingers(id_a=ID_A, iref_a=IREF_A, m3_fingers=M3_FINGERS):
    """M1's finger count: M3_FINGERS times the mirror ratio N = ID/Iref, N rounded to an integer."""
    n_mirror = int(round(id_a / iref_a))
    return n_mirror, n_mirror * m3_fingers


def finger_width_m(w_m, fingers, grid_m=FINGER_GRID_M):
    """W split into equal fingers on the contact grid."""
    return round(w_m / fingers / grid_m) * grid_m


def characterise(finger_w_m, ut):
    """Sweep and fit at one finger width: (n, I0, lambda_c, rms, Cox', Cov', sweep arrays)."""
    vgs, id_a, gm, cgg, w_sweep = run_sweep(finger_w_m)
    n = fit_slope_n(id_a, gm, ut)
    i0, lam, rms = fit_i0_lambda_c(id_a, gm, w_sweep, n, ut)
    ic_sim = id_a / i_spec_a(i0, w_sweep)
    cox, cov = fit_cox_cov(ic_sim, cgg, lam, n, w_sweep)
    return n, i0, lam, rms, cox, cov, ic_sim, id_a, gm, cgg


def fom_peak(n, i0, lam, cox, cov, ut):
    ic_grid = np.logspace(-2, 2, 2001)
    fom_a = fom_si(ic_grid, lam, n, i0, cox, cov, ut)
    return ic_grid, fom_a, float(ic_grid[np.argmax(fom_a)])


def main():
    ut = thermal_voltage_v()
    n_mirror, fingers = mirror_fingers()
    try:
        # pass 1 at a nominal finger width gives W; pass 2 refits at M1's own finger width
        n, i0, lam, _, cox, cov, *_ = characterise(FIRST_FINGER_W_M, ut)
        _, _, ic_opt = fom_peak(n, i0, lam, cox, cov, ut)
        finger_w = finger_width_m(width_m(ID_A, ic_opt, i0), fingers)
        n, i0, lam, rms, cox, cov, ic_sim, id_a, gm, cgg = characterise(finger_w, ut)
    except (RuntimeError, OSError, subprocess.SubprocessError) as err:
        print(f"sizing.fom: simulation failed: {err}", file=sys.stderr)
        return 1

    ic_grid, fom_a, ic_opt = fom_peak(n, i0, lam, cox, cov, ut)
    fom_s = gm * (gm / (2 * np.pi * cgg)) / id_a
    plot(ic_grid, fom_a, ic_sim, fom_s, ic_opt)

    # current-specified design (sec. 5.1): ID = N*Iref through M1 of `fingers` fingers
    id1 = n_mirror * IREF_A
    w_opt = width_m(id1, ic_opt, i0)
    finger_w = finger_width_m(w_opt, fingers)
    w1 = fingers * finger_w
    ic1 = id1 / i_spec_a(i0, w1)
    gm1 = float(gm_s(ic1, lam, n, i0, w1, ut))
    cg1 = float(c_gate_f(ic1, lam, n, cox, cov, w1))
    net = input_network(gm1, cg1)
    w0 = 2 * np.pi * F0_HZ
    gm_stage = (RS_OHM - net["r_loss_ohm"]) / RS_OHM / (w0 * LS_H)
    av = 10 ** (AV_TARGET_DB / 20)

    rows = [
        ("ut_v", ut), ("slope_n", n), ("i0_a_per_square", i0), ("lambda_c", lam),
        ("inv_lambda_c", 1 / lam), ("fit_rms_log_gms_over_id", rms),
        ("cox_f_per_m2", cox), ("cov_f_per_m", cov),
        ("ic_fom_peak", ic_opt), ("fom_peak_hz_per_v", float(np.max(fom_a))),
        ("fom_sim_peak_ic", float(ic_sim[np.argmax(fom_s)])),
        ("mirror_n", n_mirror), ("id_a", id1), ("m1_w_opt_m", w_opt),
        ("m1_fingers", fingers), ("m1_finger_w_m", finger_w), ("m1_w_m", w1),
        ("m3_fingers", M3_FINGERS), ("m1_ic", ic1), ("m1_gm_s", gm1), ("m1_c_g_f", cg1),
        ("m1_ft_hz", gm1 / (2 * np.pi * cg1)),
        ("ls_h", LS_H), ("r_loss_ohm", net["r_loss_ohm"]),
        ("w_t_eff_rad_s", net["w_t_eff_rad_s"]), ("c_tot_f", net["c_tot_f"]),
        ("c_ex_f", net["c_ex_f"]), ("lg_eq_h", net["lg_eq_h"]), ("cb_f", CB_F),
        ("lg_h", net["lg_h"]), ("gm_stage_s", gm_stage),
        ("r_t_ohm", TANK_RULE * av * w0 * LS_H),
    ]
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
