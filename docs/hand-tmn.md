# Transformer matching network (TMN): matching equations

Closed forms that take the place of thesis eqs. (5.7)–(5.13), whose text was lost in
extraction. Code: `src/padriver/hand/tmn.py`; checks: `tests/test_tmn.py`.

## Model (thesis Fig. 5.4(b)/5.5)

All quantities differential. ω = 2πf0.

- Source: RS ∥ (CS + CTP + Cx_src). The transformer's primary port capacitance CTP and an
  added shunt capacitor Cx_src are booked to the source. A lossless shunt element at the
  source node changes neither the available power nor the power delivered, so |ΓS| is the
  same whichever side it is booked to (`test_ctp_side_does_not_change_gamma_magnitude`).
- Transformer: L1 = LTP with RTP in series; L2 = n²·LTP with RTS in series; M = k·n·LTP.
  Equivalent T: leakage (1−k²)LTP, magnetising k²LTP, ideal 1:(n/k).
- Load seen by the secondary winding: ZL' = CTS ∥ [ jωLx_load + RL ∥ (CL + Cx_load) ]
  (Lx_load = 0 for the thesis's 2nd-order network; a series load inductor makes it 3rd order
  without changing the equations below, only ZL').

Match target: conjugate match ΓS = (Zin − Zs*)/(Zin + Zs) = 0 with Zs = Zs_total and
Zin = RTP + jωLTP + (ωM)² / (RTS + jωn²LTP + ZL').
|ΓS|² = 1 − P_in/P_avail (power-wave reflection), the quantity the synthesis bounds.

## Equations

Let Zt = conj(Zs_total) = Rt + jXt, ZL' = a + jb, and

    A = Zt − RTP − jωLTP = Ar + jAi     (Ar = Rt − RTP, Ai = Xt − ωLTP)
    c = RTS + a,   d = b + ωLTP·n²

Zin = Zt is ω²M² = A·(c + jd). The left side is real and positive, so

    Im:  Ar·d + Ai·c = 0            →  n² = (−Ai·c/Ar − b) / (ωLTP)          (5.9)
    Re:  ω²k²n²LTP² = Ar·c − Ai·d   →  k² = (Ar·c − Ai·d) / (ω²LTP²n²)       (5.7)

Both are linear in n² and k², so for each LTP the solution is unique; it is physical when
Ar > 0 (RTP below Re Zs*), n² > 0 and 0 < k² < 1.

Lower bound on LTP (k = 1). Put k² = 1 in the real part with d = (ωLTP − Xt)c/Ar from the
imaginary part; with x = ωLTP the terms in x·d cancel and

    x·(c·Xt − b·Ar) = c·(Ar² + Xt²)   →   ωLTP_min = c(Ar² + Xt²) / (c·Xt − b·Ar)   (5.12)

(Ar does not depend on LTP.) With RTP = RTS = 0, writing Zs_total = 1/(Gs + jBs) and the load
admittance GL + jBL, Rt = Gs/|Ys|², Xt = Bs/|Ys|², a = GL/|YL|², b = −BL/|YL|², which gives

    LTP_min = 1 / (ω² (C_S,tot + C_L,tot · RL/RS))                                  (5.13)

Above LTP_min, k < 1 for every LTP and k → 1 only as LTP → ∞ (n² → c/Ar); k has a minimum
in between (Fig. 5.8). Checked on a grid in `test_ltp_min_is_where_k_reaches_one`.

## Checks

- Against a direct numeric solve (scipy `root` on Zin − Zs* = 0, Zin from the branch
  equations of the coupled-inductor circuit, not from the closed form): agreement to 1e-7,
  with and without Lx_load.
- Thesis example at f0 = 61.5 GHz (RS = 110 Ω, CS = 31.5 fF, RL = 202 Ω, CL = 75.6 fF,
  RTP = 2.5 Ω, RTS = 1.5 Ω, CTP = CTS = 5 fF): LTP = 136 pH → k = 0.341, n = 0.779
  (thesis 0.37, 0.78); +10 fF at the source, LTP = 112 pH → k = 0.311, n = 0.846 (0.35, 0.85);
  LTP = 68 pH → k = 0.679, n = 0.997 (0.68, 1). −12 dB bandwidths 9.3 GHz and 5.5 GHz
  (thesis 9 and 5.5 GHz). n agrees to 0.01; k is 0.03–0.04 lower than the values read off
  Fig. 5.8 (plot reading, or the thesis's f0 / parasitic bookkeeping differing slightly).
- The lossless reduction (5.13) to 1e-12.

## Synthesis (`src/padriver/hand/synth.py`)

For each f0 (match frequency inside the band), LTP, Cx_src, Cx_load (and Lx_load for 3rd
order) the closed form gives k, n; the transformer parasitics follow a model in LTP and
n²LTP (winding Q, capacitance per henry), iterated on n because RTS and CTS depend on it.
A grid search, then a Nelder–Mead refinement, minimises the worst-case transducer loss over
the band, (1 − |ΓS|²)·η with η the winding efficiency, subject to max |ΓS| below the limit
minus a 1 dB margin, k ≤ k_max and n in range. Minimising |ΓS| alone would reward lossy
windings, which look matched.

Bode–Fano (thesis 2.2.1): for R ∥ C, ∫ ln(1/|Γ|) dω ≤ π/(RC), so the best constant in-band
|Γ| over [ω1, ω2] is exp(−π/(RC(ω2 − ω1))). It is reported for R ∥ total shunt C at each port
of every synthesised network; `test_bode_fano_holds_for_lossless_synthesised_network`
integrates a lossless design's |ΓS| to 300 GHz and finds the integral within the bound.

## SPICE form

`spice_netlist(design)` writes `.subckt NAME pp pn sp sn ct` (primary p+/p−, secondary s+/s−,
primary centre tap): the primary as two halves LTP/4 with coupling 1 (total LTP, centre tap
for the supply), each coupled k to L2; RTP/2 and RTS/2 in each leg; CTP, CTS, Cx_src and
Cx_load across the ports; Lx_load between the winding and s+. `spice_network(design)` runs it
in ngspice (two `.ac` runs, 1 A into each port) and returns a scikit-rf two-port with
power-wave reference impedances RS ∥ CS and RL ∥ CL, whose S11 is the device-plane ΓS.
