"""Device figures of the thin-oxide MOS (sg13_lv_nmos / sg13_lv_pmos) for the specification review.

`python -m padriver.hand.device` simulates one unit device (W = 10 µm, L = 0.13 µm, ng = 4)
at tt, ff and ss (27 °C) through the project runner and writes spec/device_figures.json:

  * gm, Cgg, Cdd, fT = gm / (2π Cgg) against current density at VDS = 0.6 V (a cascoded common-
    source device sits near VDD/2) — read at the design current densities below, which is how
    a bias core holds the devices (a fixed current, not a fixed VGS);
  * ID–VDS at full gate drive (|VGS| = 1.2 V), of one device and of the nmos cascode stack
    of the output stage: on-resistance at 50 mV and the knee voltage Vknee = ID(VDD) * Ron
    (where the triode line meets the saturated current, the load-line knee);
  * the stack with its input off and the drain at the top of the swing: how that voltage
    splits between the cascode and the common-source device (safe operating area);
  * the hand estimates the review (spec/REVIEW.md) uses: per-stage gain at 6 GHz, Psat of a
    differential cascode output stage with a transformer, drain efficiency, transformer
    insertion loss for Q = 8 and 10, and PAE.

AC figures come from an AC analysis at 6 GHz with the drain held by a DC source (AC short):
gm = Re(-Id)/vg, Cgg = -Im(Ig)/(ω vg); Cdd likewise with the AC drive moved to the drain.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from ..sim.ngspice import BUILD, REPO, Job, run_many

CORNERS = ("tt", "ff", "ss")
W_UM, L_UM, NG = 10.0, 0.13, 4
F_AC = 6e9              # upper band edge: the worst case for every capacitive estimate
VDS_AC = 0.6            # |VDS| of a cascoded CS device at rest
VGS_STEP = 0.025
VDD = 1.2
# Design current densities [A/m of gate width]: a class-A driver and a class-AB output stage
# at rest.  They are the points the gain and quiescent-current estimates are read at.
J_DRIVER = 0.15e-3 / 1e-6
J_OUT_Q = 0.05e-3 / 1e-6
OUT = REPO / "spec" / "device_figures.json"


def _deck(dev: str) -> str:
    s = 1 if dev == "nmos" else -1  # pmos: source and bulk at 0, gate and drain negative
    return f"""
Vg g 0 dc {s * 0.3} ac 0
Vd d 0 dc {s * VDS_AC} ac 0
X1 d g 0 0 sg13_lv_{dev} w={W_UM:g}u l={L_UM:g}u ng={NG}
.control
set appendwrite
let mag = 0.2
while mag < 1.2125
  alter vd dc = {s} * {VDS_AC}
  alter vg dc = {s} * mag
  alter vg acmag = 1
  alter vd acmag = 0
  ac lin 1 {F_AC:g} {F_AC:g}
  write gate.raw i(vd) i(vg)
  alter vg acmag = 0
  alter vd acmag = 1
  ac lin 1 {F_AC:g} {F_AC:g}
  write drain.raw i(vd)
  op
  write op.raw i(vd)
  let mag = mag + {VGS_STEP}
end
alter vg acmag = 0
alter vd acmag = 0
alter vg dc = {s * VDD}
dc vd 0 {s * VDD} {s * 0.01}
write ivd.raw i(vd)
.endc
"""


def _stack_deck() -> str:
    """nmos cascode stack of the output stage: cascode gate at VDD, common-source gate at full
    drive (on-state, knee) and at 0 V (off-state: how the top of the swing splits)."""
    dev = f"w={W_UM:g}u l={L_UM:g}u ng={NG}"
    return f"""
Vgc gc 0 dc {VDD}
Vg g 0 dc {VDD}
Vd d 0 dc {VDD}
X1 d gc m 0 sg13_lv_nmos {dev}
X2 m g 0 0 sg13_lv_nmos {dev}
.control
dc vd 0 {2 * VDD} 0.01
write on.raw i(vd) v(m)
alter vg dc = 0
dc vd 0 {2 * VDD} 0.01
write off.raw i(vd) v(m)
.endc
"""


def _jobs() -> list[Job]:
    jobs = [Job(f"dev_{dev}_{c}", _deck(dev), corner=c) for dev in ("nmos", "pmos") for c in CORNERS]
    return jobs + [Job(f"stack_nmos_{c}", _stack_deck(), corner=c) for c in CORNERS]


def _knee(vds: np.ndarray, ids: np.ndarray, v_at: float) -> tuple[float, float, float]:
    """(I at v_at, on-resistance at 50 mV, knee = I * Ron): the Cripps knee, where the triode
    line meets the saturated current."""
    i_sat = float(np.interp(v_at, vds, ids))
    ron = float(np.interp(0.05, vds, vds) / np.interp(0.05, vds, ids))
    return i_sat, ron, i_sat * ron


def extract_stack(res) -> dict:
    w = W_UM * 1e-6
    on = res.plots["on.raw"][-1]
    off = res.plots["off.raw"][-1]
    vd = on[on.names[0]].real
    i_sat, ron, knee = _knee(vd, np.abs(on["i(vd)"].real), VDD)
    vpk = VDD - knee
    vd_max = VDD + vpk
    vm = float(np.interp(vd_max, off[off.names[0]].real, off["v(m)"].real))
    return {"id_full_drive_mA_per_um": i_sat / w * 1e-3, "ron_ohm_um": ron * W_UM,
            "vknee_V": knee, "vd_max_V": vd_max,
            "off_vds_cascode_V": vd_max - vm, "off_vds_cs_V": vm,
            "off_vgd_cascode_V": vd_max - VDD}


def _interp_at(x: np.ndarray, xs: np.ndarray, ys: np.ndarray, what: str) -> float:
    if not xs.min() <= x <= xs.max():
        raise ValueError(f"{what}: {x:g} outside the simulated range {xs.min():g}..{xs.max():g}")
    return float(np.interp(x, xs, ys))


def extract(res, dev: str) -> dict:
    """Figures of one device at one corner from its run."""
    w = W_UM * 1e-6
    om = 2 * math.pi * F_AC
    gate = res.plots["gate.raw"]
    drain = res.plots["drain.raw"]
    vgs = 0.2 + VGS_STEP * np.arange(len(gate))
    gm = np.array([abs(p["i(vd)"][0].real) for p in gate])
    cgg = np.array([-p["i(vg)"][0].imag / om for p in gate])
    cdd = np.array([-p["i(vd)"][0].imag / om for p in drain])
    idc = np.array([abs(p["i(vd)"][0].real) for p in res.plots["op.raw"]])
    iv = res.plots["ivd.raw"][-1]
    vds = np.abs(iv[iv.names[0]].real)  # the swept source voltage
    idv = np.abs(iv["i(vd)"].real)
    i_full, ron, knee = _knee(vds, idv, VDD)
    jd = idc / w
    fig = {
        "id_full_drive_mA_per_um": i_full / w * 1e-3,
        "vknee_V": knee,
        "ron_ohm_um": ron * W_UM,
    }
    # pmos (bias core, current mirrors) only reaches the driver density at full drive: read
    # it at the low density alone.
    points = (("driver", J_DRIVER), ("out_q", J_OUT_Q)) if dev == "nmos" else (("out_q", J_OUT_Q),)
    for tag, j in points:
        g = _interp_at(j, jd, gm, f"{dev} {res.name} current density")
        c = _interp_at(j, jd, cgg, f"{dev} {res.name} current density")
        d = _interp_at(j, jd, cdd, f"{dev} {res.name} current density")
        v = _interp_at(j, jd, vgs, f"{dev} {res.name} current density")
        fig[tag] = {
            "J_mA_per_um": j * 1e-3,
            "vgs_V": v,
            "gm_mS_per_um": g / W_UM * 1e3,
            "cgg_fF_per_um": c / W_UM * 1e15,
            "cdd_fF_per_um": d / W_UM * 1e15,
            "ft_GHz": g / (2 * math.pi * c) * 1e-9,
            "gm_over_id_per_V": g / (j * w),
        }
    k = int(np.argmax(gm / (2 * math.pi * cgg)))
    fig["ft_peak_GHz"] = float(gm[k] / (2 * math.pi * cgg[k]) * 1e-9)
    fig["ft_peak_vgs_V"] = float(vgs[k])
    return fig


# --- hand estimates ---------------------------------------------------------------------

def transformer_il_db(q: float, k: float) -> float:
    """Insertion loss of a transformer with both windings of quality factor q, coupling k,
    at its optimum termination: eta_max = x / (1 + sqrt(1 + x))^2, x = k^2 Q1 Q2."""
    x = k * k * q * q
    return -10 * math.log10(x / (1 + math.sqrt(1 + x)) ** 2)


def stage_gain_db(gm_per_um: float, cgg_per_um: float, cdd_per_um: float,
                  f_lo: float = 2e9, f_hi: float = 6e9, c_wind_frac: float = 0.5) -> float:
    """Voltage gain (SI per-µm figures in: S/µm, F/µm) of one transformer-coupled stage driving an equal-size next stage, limited
    by the gain-bandwidth of the interstage: a critically coupled double-tuned transformer
    reaches BW = sqrt(2)/(2π R C) for a load R, so Av = gm R = sqrt(2) gm / (2π BW Ctot) with
    Ctot = Cgg(next) + Cdd(this) + winding capacitance (c_wind_frac * Cgg).  Width cancels."""
    ctot = cgg_per_um * (1 + c_wind_frac) + cdd_per_um
    av = math.sqrt(2) * gm_per_um / (2 * math.pi * (f_hi - f_lo) * ctot)
    return 20 * math.log10(av)


def output_stage(vknee: float, id_full_per_um: float, il_db: float, psat_dbm: float = 10.0,
                 margin_db: float = 1.0, r_load: float = 100.0) -> dict:
    """Differential cascode class-B/AB output stage on a centre-tapped transformer at VDD.
    Each drain swings VDD ± Vpk with Vpk = VDD - Vknee(stack) (knee of the whole stack,
    measured).  The top of the swing, VDD + Vpk < 2 VDD, is shared by the two stacked devices
    (see extract_stack).  The drain power needed is Psat + IL + margin.  r_load is the
    secondary load: the 50-ohm single-ended output seen through the transformer is 50 ohm;
    a differential 100-ohm load is the default here, set it to 50 for a balun output."""
    vpk = VDD - vknee
    p_drain = 1e-3 * 10 ** ((psat_dbm + il_db + margin_db) / 10)
    r_diff = (2 * vpk) ** 2 / (2 * p_drain)       # differential load between the drains
    n = math.sqrt(r_load / r_diff)                 # 1:n, r_load reflects as r_load / n^2
    i_max = 2 * vpk / r_diff * 2                   # class B: fundamental per side = i_max / 2
    width_um = i_max / (id_full_per_um * 1e-3)     # each side, at full gate drive
    eta_b = math.pi / 4 * vpk / VDD
    return {"vpk_V": vpk, "vd_max_V": VDD + vpk, "vds_per_device_V": (VDD + vpk) / 2,
            "p_drain_dBm": psat_dbm + il_db + margin_db, "r_diff_ohm": r_diff,
            "turns_ratio_n": n, "i_peak_mA": i_max * 1e3, "width_per_side_um": width_um,
            "drain_eff_classB": eta_b}


def pae(eta_d: float, il_db: float, gain_db: float) -> float:
    return eta_d * 10 ** (-il_db / 10) * (1 - 10 ** (-gain_db / 10))


G_OUT_DB = 6.0   # power gain assumed for the class-AB output stage (see REVIEW.md)
PAE_DRIVER = 0.15  # class-A driver stage, backed off, at its own output power


def estimates(devs: dict) -> dict:
    from .cascade import pae_cascade  # thesis eq. (5.1)
    out = {}
    il = {f"Q{q}_k{k}": transformer_il_db(q, k) for q in (8, 10) for k in (0.7, 0.8)}
    out["transformer_il_dB"] = il
    il_worst = il["Q8_k0.7"]
    for c in CORNERS:
        n = devs["nmos"][c]
        d = n["driver"]
        g1 = stage_gain_db(d["gm_mS_per_um"] * 1e-3, d["cgg_fF_per_um"] * 1e-15,
                           d["cdd_fF_per_um"] * 1e-15)
        st = devs["stack"][c]
        o = output_stage(st["vknee_V"], st["id_full_drive_mA_per_um"], il_worst, r_load=50.0)
        # Class AB sits between class B and class A: the class-B figure less 10 points
        # (quiescent current, conduction angle > 180 deg) is the expected drain efficiency.
        eta = o["drain_eff_classB"] - 0.10
        pae_out = pae(eta, il_worst, G_OUT_DB)
        # The driver's voltage gain is a power gain when the interstage impedance level is
        # kept (equal-size stages); input and output transformers each cost il_worst.
        g_drv = g1 - il_worst
        out[c] = {"stage_gain_6GHz_dB": g1,
                  "chain_gain_6GHz_dB": g_drv + G_OUT_DB - il_worst,
                  "output": o, "drain_eff_classAB": eta, "pae_out_stage": pae_out,
                  "pae_chain": pae_cascade(g_drv, PAE_DRIVER, G_OUT_DB, pae_out)}
    return out


def main(out: Path = OUT) -> dict:
    results = run_many(_jobs(), root=BUILD / "spec" / "device", progress="device figures")
    devs: dict = {"nmos": {}, "pmos": {}}
    for dev in devs:
        for c in CORNERS:
            devs[dev][c] = extract(results[f"dev_{dev}_{c}"], dev)
    devs["stack"] = {c: extract_stack(results[f"stack_nmos_{c}"]) for c in CORNERS}
    data = {"device": f"sg13_lv_nmos / sg13_lv_pmos W={W_UM:g}u L={L_UM:g}u ng={NG}, 27 C",
            "ac_frequency_GHz": F_AC * 1e-9, "vds_ac_V": VDS_AC, "figures": devs,
            "estimates": estimates(devs)}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(_round(data), indent=1) + "\n")
    return data


def _round(x):
    if isinstance(x, float):
        return float(f"{x:.4g}")
    if isinstance(x, dict):
        return {k: _round(v) for k, v in x.items()}
    return x


if __name__ == "__main__":
    d = main()
    print(json.dumps(_round(d), indent=1))
