# Lumped transformer model and its parasitics

The transformer is the one non-device element allowed in the signal chain.  It is a lumped
model (`src/padriver/gen/transformer.py`): two coupled windings with series loss and shunt
capacitance, with every parasitic derived from a stated winding geometry and the SG13G2
back-end data.  `estimate_parasitics(WindingGeometry(...))` computes every number in this
note; `tests/test_transformer_model.py` checks the formulas and runs the subcircuits in
ngspice AC against them.

## Model

```
p1 ─ RTP ─ LTP ─ p2        K = k  (M = k·n·LTP, dots at p1 and s1)
s1 ─ RTS ─ n²LTP ─ s2
2·CTP from p1 and from p2 to ground;  2·CTS from s1 and from s2 to ground
optional CPS (primary–secondary): CPS/2 p1–s1 and CPS/2 p2–s2
```

* All values are differential, as in `padriver.hand.tmn` (CTP, CTS are the capacitances
  *across* the ports).  They are realised as 2C from each terminal to ground because the
  winding capacitance is physically to the substrate; two 2C in series are C across the
  port, and common-mode signals see 4C to ground.
* `transformer_subckt(name, ltp, k, n, rtp, ctp, rts, cts, cps=0)` → `.SUBCKT name p1 p2 s1 s2`.
* `transformer_ct_subckt(..., k12=0.5)` → `.SUBCKT name p1 p2 ct s1 s2`: the primary split at
  the centre tap into halves L_PH = LTP / (2(1+k12)), coupled with k12 (aiding for
  differential current), each coupled to the secondary with k_hs = k·√((1+k12)/2).  Then the
  differential inductance p1–p2 is 2·L_PH(1+k12) = LTP and the mutual inductance to the
  secondary 2·k_hs·√(L_PH·n²LTP) = k·n·LTP, identical to the two-winding model (checked in
  ngspice).  k12 = 0.5 is the thesis value (`padriver.hand.centretap`); it sets only the
  common-mode (2nd-harmonic) inductance L_PH(1−k12).  RTP is split RTP/2 per half.
* Hdl21 has no mutual-coupling element, so the subcircuits are SPICE text (f-strings).
* **Loss follows frequency (round 8)**: each winding's series loss is a skin-effect ladder
  (`SkinLadder`, section "Frequency dependence" below): DC sees the track's R_dc, the band
  sees the derived R(f) = R_dc × skin factor at f ÷ Q derating.  RTP/RTS, the figures in the
  tables, are that R at 4 GHz.  Until round 7 the model applied the 4 GHz R at every
  frequency, DC included (2.3–3× R_dc).

## Back-end data (SG13G2 process specification Rev 1.2, checked with `pdftotext -layout`)

| quantity | value | source |
|---|---|---|
| TopMetal2 sheet resistance RSTM2 | 11 mΩ/□ (7.5–14.5) | table 2.x, RSTM2 |
| TopMetal1 sheet resistance RSTM1 | 18 mΩ/□ (15–21) | RSTM1 |
| TopMetal2 thickness TTM2 | 3000 nm | 2.16 |
| TopMetal1 thickness TTM1 | 2000 nm | 2.16 |
| TM2–TM1 isolator TILTM2 | 2800 nm | 2.16 |
| TM1–Metal5 TILDTM1 | 850 nm | 2.16 |
| M1…M5 thickness | 420, 4 × 490 nm | 2.16 |
| ILD0 (M1–Activ), ILD1–4 | 640, 4 × 540 nm | 2.16 |
| STI | 400 nm | 2.16 |
| oxide ε_r | 4.1 (homogeneous ILD) | fig. 1.1.2 remark |
| CATOPMET2 (TM2–TM1) | 13 aF/µm² (10–16) | 2.17 (= 4.1 ε0 / 2.8 µm, consistent) |
| substrate resistivity | 50 Ω·cm | RSBLK |

Resistivities: ρ_TM2 = 11 mΩ × 3 µm = 3.3·10⁻⁸ Ω·m, ρ_TM1 = 18 mΩ × 2 µm = 3.6·10⁻⁸ Ω·m
(Al–Cu).  Heights above silicon in the field (bottom of the metal):
TM1 = 0.40 + 0.64 + 0.42 + 4·0.54 + 4·0.49 + 0.85 = **6.43 µm**;
TM2 = 6.43 + 2.0 + 2.8 = **11.23 µm**.

## Formulas

* Inductance: Mohan et al. (JSSC 1999) current-sheet expression
  L = µ0 N² d_avg c1/2 · (ln(c2/ρ) + c3 ρ + c4 ρ²), octagon c = (1.07, 2.29, 0, 0.19),
  d_avg = (d_out + d_in)/2, ρ = (d_out − d_in)/(d_out + d_in).  The modified Wheeler form
  (K1 = 2.25, K2 = 3.55 for octagons) is computed as a cross-check (`ltp_wheeler`).  For a
  single turn the current-sheet value (0.48 nH below) agrees with the circular-loop formula
  µ0 R (ln(8R/a) − 2) ≈ 0.43 nH (R = 95 µm, a ≈ 0.22(w+t) = 2.9 µm) within 12 %.
* Turns ratio n = √(L_s/L_p) (same footprint, different turn counts).
* k is **not** computed: for windings stacked on TM2/TM1 with the same footprint,
  published measurements give 0.7–0.85; the model takes k = 0.75 unless the layout is
  simulated with an EM solver.
  k per winding style, as the chain's network search assumes it (conservative ends of the
  published ranges; to be replaced by EM values):
  * stacked TM2/TM1, same footprint: **k = 0.80** (published 0.7–0.85).  Large
    inter-winding C (CPS ≈ 13 aF/µm² of overlap, 240–360 fF for the chain's windings).
  * coplanar interleaved on TM2: **k = 0.60–0.70** (assumed); CPS only from the facing
    sidewalls, ε·t/s per unit of facing length (t = 3 µm, s = 3 µm: ≈ 36 aF/µm, i.e.
    70–140 fF for 2–4 mm of facing edge; smaller than stacked but not by an order).
  The search uses stacked windings only: with k ≤ 0.70 even a lossless transformer with
  optimal shunt/series cmims reaches only −8.4 dB against the output Zopt over 2–6 GHz
  (k = 0.80: −14.7 dB), because the wideband match needs a large magnetising inductance
  with a small leakage (docs/chain.md); the lower CPS does not buy that back.
* R_dc = R_sh · length / width; length = Σ perimeter at each turn's centre line
  (octagon perimeter = 8 tan(π/8) d = 3.31 d).
* Skin depth δ = √(ρ/(π f µ0)): **TM2 1.45 µm, TM1 1.51 µm at 4 GHz** (the quoted 1.3 µm is for
  pure Al, ρ = 2.7·10⁻⁸).  Two Yue–Wong forms (`r_ac_factor(t, δ, faces)`):
  one face, t / (δ(1 − e^(−t/δ))) (2.37 TM2, 1.80 TM1 at 4 GHz), the bound for a conductor
  whose other face is shielded; two faces, t / (2δ(1 − e^(−t/2δ))), an isolated wide strip
  (w ≫ t) carrying its current near both faces.  **Which applies:** along the length where
  the two windings are stacked (turn i of one over turn i of the other, same pitch) the
  facing surfaces carry opposite currents (the secondary current opposes the primary's) and
  proximity pulls each winding's current to the face towards the other winding: **one face,
  for both windings** there.  Turns with no partner above or below (the extra turns of the
  winding with more turns) are isolated strips: **two faces**.  The magnetising current,
  which is not cancelled and would spread over both faces, is ignored in favour of the
  one-face bound (conservative).  On top of that, RTP and RTS are divided by 0.8 for
  substrate loss and turn-to-turn proximity in one layer.
* Either winding may be on TopMetal2 (`WindingGeometry.primary_metal`): the network search
  puts the lossier winding on the thicker layer when that gives the higher worst Q.
* Capacitance to substrate: Sakurai–Tamaru strip over a ground plane,
  C/ℓ = ε (1.15 w/h + 2.80 (t/h)^0.222).  The secondary (TM1) sits under the primary (TM2)
  and shields it: the primary sees the substrate only through the fringe term at TM2
  height; where the top winding has turns with no partner below, those see the substrate
  as a full strip at TM2 height.  Lumping: the model puts 2·CTP from each terminal to
  ground; **CTP = C_tot/6** stores exactly the distributed energy when the winding is driven
  single-ended (voltage 0…V along it: C_tot/3 at the live end) and twice the distributed
  energy when it is driven differentially (C_tot/12 across the port).  It is never below
  the distributed value.  (The earlier C_tot/4 was 3× above it for differential drive and
  capped every winding that can match 2 GHz below a 10 GHz self-resonance.)
* Inter-winding CPS = ε w ℓ_overlap / 2.8 µm × 1.2 (side fringe).  It is reported but **not in
  the default subcircuit** (`cps=0`), because the hand matching (`hand/tmn.py`) has no CPS;
  `transformer_from_geometry(..., with_cps=True)` includes it for checks near self-resonance.
* Self-resonance: `model_srf`, the first frequency where the differential impedance of
  one winding of the *lumped model itself* (`model_y`: the nodal matrix of exactly what the
  subcircuit contains, CPS/2 at each end included, the other winding floating) turns
  capacitive; both windings (srf_p, srf_s).  Q = ωL/R(f) × (1 − (f/SRF)²).

## Reference geometries

Primary on TopMetal2, secondary on TopMetal1 directly below, octagonal, track width 10 µm
(8 µm for B), spacing 3 µm.  Track widths are far inside the current-density limits
(TM2 16 mA/µm, TM1 15 mA/µm).

| | A: 1:2 turns, d_out 200 µm, w 10 µm | B: 2:2 turns, d_out 150 µm, w 8 µm |
|---|---|---|
| LTP (current sheet / Wheeler) | 0.482 / 0.453 nH | 0.973 / 0.978 nH |
| L_s, n | 1.37 nH, 1.68 | 0.973 nH, 1.00 |
| k (assumed) | 0.75 | 0.75 |
| winding length p / s | 0.63 / 1.17 mm | 0.87 / 0.87 mm |
| R_dc p / s | 0.69 / 2.11 Ω | 1.19 / 1.95 Ω |
| **RTP / RTS at 4 GHz (derated)** | **2.05 / 4.23 Ω** (inner secondary turn: two faces) | **3.54 / 4.41 Ω** |
| **CTP / CTS** (differential) | **7.96 / 28.0 fF** | **11.0 / 18.9 fF** |
| CPS (not in default model) | 98 fF | 108 fF |
| SRF p / s (lumped model, `model_srf`) | 22.3 / 22.2 GHz | 31.3 / 31.2 GHz |
| Q primary at 2 / 4 / 6 GHz | 3.6 / 5.7 / 7.1 | 4.3 / 6.8 / 8.6 |
| Q secondary at 2 / 4 / 6 GHz | 4.6 / 7.9 / 10.3 | 3.2 / 5.5 / 7.2 |

These Q values (5–7 at band centre) are deliberately low next to published TM2 transformers
(Q ≈ 10–15 at 5 GHz): the one-face skin model and the 0.8 derating stack.  A design that
meets its specification with them has margin; the EM-simulated layout replaces them later.
The ngspice check of reference A (differential drive, secondary open) gives Q = ωL/R at
4 GHz within 0.1 % without capacitances and within 10 % of the (1 − ω²LC) estimate with them.

## Temperature

The winding loss follows temperature; the capacitances and inductances do not.  The process
specification (2.13, A.af) gives the TopMetal sheet-resistance coefficients TC1RSTM2 =
3800 ppm/K and TC1RSTM1 = 3700 ppm/K about T0 = 300 K (ngspice's TNOM, 27 C, to 0.15 K).
The AC resistance rises less than the DC one, because the skin depth grows with the
resistivity (δ ∝ √ρ): with the one-face bound, R_ac ∝ √ρ / (1 − e^(−t/δ)).  `estimate_parasitics`
evaluates RTP and RTS at −40, 27 and 125 C with ρ(T) = ρ0 (1 + TC1 (T − 27 C)) and the skin
depth of that ρ.  It then writes the SPICE quadratic law through those three points as
`tc1=`/`tc2=` on each winding resistor (`tc_fit`; the law of the fixed-R form).  Since round 8
the skin-effect ladders carry the temperature instead (section "Frequency dependence"), the
centre-tap strap's included.

| winding | tc1 (1/K) | R(125 C) / R(27 C) | R(−40 C) / R(27 C) |
|---|---|---|---|
| chain windings on TM2 (tmn_is s, tmn_out p; tmn_in s) | 2.48 (2.66)·10⁻³ | 1.23 (1.25) | 0.83 (0.82) |
| chain windings on TM1 (tmn_in p, tmn_is p; tmn_out s) | 2.75 (2.85)·10⁻³ | 1.26 (1.27) | 0.81 (0.81) |
| DC law, for comparison | 3.7–3.8·10⁻³ | 1.36–1.37 | 0.75 |

The exact figures depend on each geometry's mix of one-face and two-face length.
`tests/test_transformer_model.py` checks ngspice's winding R at −40 and 125 C against the
model.  Before this, the winding R was the same at every temperature, which flattered the
hot corner.  In the chain, ss@125C lost 2.4 dB of small-signal gain (9.9 → 7.4 dB) and
ff@−40C gained 1.8 dB (13.8 → 15.6 dB); docs/chain.md, round 7.  The linear model of
flows/joint_match.py applies the same tc1/tc2 at the corner's temperature (`sim/linear.py`).

## Frequency dependence: the skin-effect ladder (round 8)

A fixed 4 GHz resistance put 2.3–3× the track's DC resistance in the supply path: the
output primary's centre tap carries the output stage's current, the inter-stage primary's
the driver's, and the windings dropped 0.13–0.19 V of the 1.2 V headroom at DC and burned
9–11 mW (docs/chain.md, round 8).  Each winding's series R is now

```
a ─ R_dc ─ (R_1 ∥ L_1) ─ (R_2 ∥ L_2) ─ … ─ (R_m ∥ L_m) ─ winding inductor ─ b
```

* **DC**: the inductors short every section: R = R_dc = R_sh · length / width, no derating
  (substrate and proximity loss vanish at DC).
* **Fit** (`fit_ladder`): the corner frequencies R_i / (2π L_i) are fixed on a geometric grid
  (12 from 0.25 to 50 GHz), so Re Z is linear in the R_i; they are fitted by non-negative
  least squares to the derived R(f) (relative error, 0.7–17 GHz, 2/4/6 GHz weighted 300×),
  and sections that come out zero are dropped.  The 2, 4 and 6 GHz resistances are the
  derived ones (to 10⁻⁶).  The band 0.7–17 GHz is 1–12 GHz (the fundamental and its second
  harmonic) widened by the temperature scaling below.
* **Inductance**: the sections add their own (internal) inductance, falling with frequency
  as a skin-effect conductor's does (at high frequency ΔX ≈ ΔR).  The winding inductors are
  shortened by the ladder's inductance at 4 GHz and the coupling factors raised to match,
  so that at 4 GHz the model's L and M are exactly those of the plain model; at 2 GHz the
  winding is 1.1–2.6 % more inductive than LTP, at 6 GHz 0.5–1.2 % less.  Below the band the added
  inductance grows (0.9–2.8 nH at 0.1 GHz): the derived R(f) (the one-face bound and the
  0.8 derating) already rises steeply just above 1 GHz, and a ladder of R ∥ L sections
  cannot add ΔR at a frequency f with less than ΔR / (π f) of DC inductance (each section
  gives at most π f of Re Z per henry, at its own corner frequency).  It is the price of
  holding the conservative R at 2 GHz; the bulk of it acts below the band.
* **Temperature**: every resistor of the ladder carries the metal's linear coefficient
  (TC1RSTM1/2), the inductors none.  Then Z_T(f) = s · Z_27(f / s), s = 1 + TC1 ΔT, which is
  how R_dc · F(f) scales with the resistivity (the skin depth depends on ρ / f), so the
  ladder carries the skin law's temperature dependence at every frequency and DC follows
  the DC law.  Over −40…125 C, s runs 0.75…1.37, hence the fit band 0.7–17 GHz.
  `tests/test_transformer_model.py` checks ngspice's 4 GHz winding R at −40 and 125 C against
  the skin law at that temperature (within 2 %, the fit's reach).
* **Centre-tap strap** (`strap_ladder`): a straight TopMetal2 strip, 10 µm wide (both output
  devices' current, up to ~70 mA: 7 mA/µm against the layer's 16 mA/µm), its length from
  Grover's rectangular-bar formula for Ltap (513 µm for 0.5 nH); R_dc 0.56 Ω.  Its stated
  loss (Q = 10 at 8 GHz, 2.51 Ω for 0.5 nH, conservative) is held at 8 GHz; between DC and
  8 GHz the excess over R_dc follows the two-face skin law (scaled to meet it).

Fit of the chain's windings (`python scripts/ladder_fit.py` on commit f74de02, the round-7 networks):

| winding | metal | R_dc (Ω) | ladder R (Ω) at f (GHz) | derived R at the held points | worst fit error 0.7–17 GHz | sections | added L (nH) at f (GHz) |
|---|---|---|---|---|---|---|---|
| tmn_in primary | TM1 | 3.98 | 1: 6.80, 2: 7.65, 4: 8.97, 6: 10.04, 12: 12.68 | 2: 7.65, 4: 8.97, 6: 10.04 | 0.16 % | 6 | 0.1: 1.681, 2: 0.236, 4: 0.163, 6: 0.130 |
| tmn_in secondary | TM2 | 4.47 | 1: 8.16, 2: 9.40, 4: 11.31, 6: 12.89, 12: 16.73 | 2: 9.40, 4: 11.31, 6: 12.89 | 0.12 % | 8 | 0.1: 2.201, 2: 0.350, 4: 0.246, 6: 0.199 |
| tmn_is primary | TM1 | 6.62 | 1: 11.33, 2: 12.75, 4: 14.94, 6: 16.73, 12: 21.12 | 2: 12.75, 4: 14.94, 6: 16.73 | 0.16 % | 6 | 0.1: 2.801, 2: 0.394, 4: 0.271, 6: 0.217 |
| tmn_is secondary | TM2 | 4.05 | 1: 8.13, 2: 9.65, 4: 12.00, 6: 13.96, 12: 18.70 | 2: 9.65, 4: 12.00, 6: 13.96 | 0.09 % | 8 | 0.1: 2.438, 2: 0.432, 4: 0.306, 6: 0.249 |
| tmn_out primary | TM2 | 1.45 | 1: 2.92, 2: 3.47, 4: 4.32, 6: 5.02, 12: 6.72 | 2: 3.47, 4: 4.32, 6: 5.02 | 0.09 % | 8 | 0.1: 0.876, 2: 0.155, 4: 0.110, 6: 0.089 |
| tmn_out secondary | TM1 | 3.41 | 1: 5.58, 2: 6.19, 4: 7.13, 6: 7.89, 12: 9.75 | 2: 6.19, 4: 7.13, 6: 7.89 | 0.20 % | 7 | 0.1: 1.295, 2: 0.169, 4: 0.116, 6: 0.093 |
| centre-tap strap (513 x 10 um) | TM2 | 0.56 | 1: 1.17, 4: 1.87, 8: 2.51, 12: 3.04 | 4: 1.87, 8: 2.51 | 0.03 % | 9 | 0.1: 0.350, 4: 0.054, 8: 0.038, 12: 0.030 |

## What is not in the model

Substrate eddy/displacement loss (50 Ω·cm, 11 µm below TM2: derated instead), proximity
effect (derated; the derating, like the skin factor, is held at 2/4/6 GHz by the ladder),
the distributed nature of the winding (lumped pi, conservative for C), and k from geometry (assumed).
