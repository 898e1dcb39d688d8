# The transistor-level chain (pa_chain)

Generator: `src/padriver/gen/chain.py` (Hdl21; the transformer windings are SPICE text
instantiated as Hdl21 ExternalModules because Hdl21 has no K element).  Networks:
`src/padriver/gen/matching.py`.  Benches: `src/padriver/benches/chain_benches.py`.
Report: `python -m padriver.flows.chain_report [--short]` -> `reports/chain/README.md`.

## Structure
rfin -> input balun (TM2/TM1 stacked, SE 50 ohm primary, floating secondary across the
driver gates; optional series cmim at the pad) -> driver (cascode, 256/192 um per side at
16 mA; gate-to-gate rppd ~240 ohm: the input resistance the balun matches, and K) ->
inter-stage transformer (primary centre tap at VDD feeds the driver drains) -> ~210 ohm rppd
across the output gates -> output stage (cascode, 300/448 um per side at 12 mA;
compensation pmos 100 um per side, source/drain at 1.0 V since round 7) -> output transformer (primary centre tap through a trace
Ltap + Rtap to VDD, Ctap cmim to vss; optional series cmim to the pad) -> rfout.  The output
network is its own module `pa_outnet` (op on rfout vdd vss), instantiated by the chain and
measured alone by the gamma_opt_out bench.  Bias block (core + replicas) inside `pa_core`;
replica densities are derived from the stage quiescent currents (`IQ_OUT`, `IQ_DRV` in
gen/chain.py) with `replica_for`; bias core `iref` output tied to vss (50 uA).  Cascode
gates from VDD through the blocks' rppd + cmim.  4 x 5 pF cmim supply decoupling.  Top
ports rfin rfout vdd vss only.

## Network design (round 2, with the geometry parasitic model)
Every candidate (LTP, n) is realised as a stacked octagon (`fit_geometry`: one winding on
TM2, the other on TM1 under it, both assignments tried, track width 8-20 um, OD <= 400 um,
quarter turns, n within 5 %, highest worst Q) and evaluated in the **exact nodal solution of
its own lumped model** (`transformer.model_y`: RTP, RTS, CTP, CTS and CPS exactly as the
subcircuit places them, single-ended sides grounded), so the search and the SPICE netlist
agree by construction.  k = 0.80 (stacked; docs/transformer-parasitics.md).

Search: a grid (LTP 0.8-8 nH, n 0.5-2.5, shunt cmims at both ports, a series cmim on the
single-ended side of the baluns), then the six best grid points are refined continuously
(Nelder-Mead over LTP, n and the cmims with the parasitics scaled from the last fitted
geometry; the geometry is then re-fitted and the cmims re-tuned for its exact parasitics,
up to 3 passes: the thesis ch. 5 synthesis/parasitic loop).  Objective: worst |Gamma| over
2-6 GHz plus 3 dB per dB of network (dissipative) loss above a ceiling.  The networks are
the thesis 4.3.1 form: shunt C at the drains (device C + winding C + cmim: C1), the
magnetising inductance k^2 LTP as the shunt L, the leakage (1 - k^2) LTP as the series L,
shunt C at the load side (winding C + cmim) and, on the 50 ohm side, a series cmim that
resonates the leakage (the 3rd-order bandpass).
* tmn_in: |Gamma| <= -12 dB target against 50 ohm || pad C, load = driver gates || 200 ohm.
* tmn_out: |Gamma| <= -12 dB target against the load-pull Zopt of tt, ff, ss.  Zopt is
  111 + j(10..35) ohm (tt), i.e. the conjugate of ~120 ohm || 75 fF: the device C is
  inside Zopt, so the network itself must look inductive at the drains.
* tmn_is: highest lowest |Zt| over 2-6 GHz, the flattest within 0.5 dB of it (grid only).
* The design is cached in reports/chain/design.json (`chain.design()` reads it; the
  geometry parasitics are recomputed from the stored geometry).  The search (~1 min) runs
  with `python -m padriver.flows.chain_report --search`.

### Why the self-resonance rule changed (round 1: winding SRF >= 12 GHz)
The transformer's CTP/CTS sit in parallel with the network's own shunt capacitors at each
port and are absorbed by them (thesis: C1 chosen larger than the device C for exactly this
reason), so a winding's SRF alone is no figure of merit.  Required now: (a) the total
shunt C the network wants at each port >= winding + device + pad C -- true by construction,
every candidate carries its own winding C and the added cmims are >= 0; (b) each winding
still inductive over the band with margin: SRF >= 7 GHz (`matching.SRF_MIN`).  A 9 GHz
limit caps LTP near 4.5 nH and the output match at -10.6 dB (model); 12 GHz gave -6.9 dB.
Loaded output network (drain load with 50 ohm at rfout): R rises to ~220 ohm at 7 GHz
(the upper band-edge pole of the bandpass, Q ~ 1) and turns capacitive above it
(8 GHz 116 - j169 ohm, 12 GHz 5 - j73 ohm): no resonance of higher Q below 12 GHz.

### Why k = 0.80 (stacked) and not the interleaved style
Continuous optimum of the output network (lossless, CTP 10 fF/nH, optimal cmims):
k = 0.80: -14.7 dB; k = 0.70: -8.4 dB; k = 0.95: -18.2 dB.  The match needs a large
magnetising inductance (the drain load must stay ~110 ohm at 2 GHz) with a small series
leakage; lower k raises the leakage.  The interleaved style's smaller CPS (70-140 fF vs
240-360 fF) does not buy back its lower assumed k (0.6-0.7), so it is not used.

### Loss (what limits Psat/PAE)
With winding Q 6-11 at 4 GHz a 3:1 band match dissipates 4-5 dB at the band edges
(magnetising current at 2 GHz, leakage at 6 GHz): the <= 2 dB target is not reachable
with these windings (model with Q 10: -16.5 dB at 3.8 dB loss).  The search ceiling is
therefore 5.0 dB (`LOSS_MAX_IN_DB`; `LOSS_MAX_OUT_DB` was 5.0 dB too until round 4, which lowered it to 3.0 dB for the 50-65 ohm Zopt, see Status): not worse than round 1 (output
5.2 dB at -6.9 dB |Gamma|).  Raising Q needs thicker/wider windings (an EM-verified layout)
or a different top-metal assignment; this is the open item for Psat.

## Stability rows
* `stab_mu_dm`: Edwards-Sinsky mu of the chain as the single-ended 50 ohm two-port
  (rfin -> rfout): the differential mode as the baluns deliver it.
* `stab_mu_cm`: mu of the common-mode two-port Scc of `pa_core` (driver gates to output
  drains, inter-stage transformer and bias block in place, drains fed at 1.2 V through
  bench bias tees, 25 ohm common-mode references).  mu > 1 is unconditional stability for
  every passive common-mode termination, which includes what the input balun and the
  output centre-tap network present.
* `gain_ss`, `s11` of the chain are single-ended 50 ohm figures (the chain's ports are
  single-ended).  |S22| is information only (chain_sparams.json, README), no spec row.
* `gamma_opt_out`: pa_outnet alone (the generated module with its cmims at the corner's
  cap models), 3-port S-parameters (op, on, rfout; 50 ohm), rfout terminated in 50 ohm, the
  differential drain load Z = Z'11 - Z'12 - Z'21 + Z'22, and
  Gamma = (Z - Zopt) / (Z + conj(Zopt)) (the reflection at a port referenced to Zopt; the
  mismatch loss against the load-pull optimum is 1 - |Gamma|^2), worst over 2-6 GHz in
  0.5 GHz steps.  ss@125C uses the ss and ff@-40C the ff load-pull (run at 27 C only).

## Status
Round 4 (short form: tt, ss@125C, ff@-40C; commit "Output stage 300/448 um ...").
Changes: output stage 300/448 um per side at 12 mA (was 150/224 um at 10 mA), compensation
pmos 200 um (2/3 of the CS width, as before); load-pull (`benches/loadpull.py`, now on the
chain's own output stage, Pin,av 6.9 dBm, grid moved down to 30-110 ohm) gives Zopt
52-64 ohm (tt), 47-62 (ff), 60-67 (ss) differential and 15.1-16.4 dBm at the drains (was
111 ohm, 12.3-12.8 dBm).  Output network re-synthesised for it at a 3.0 dB loss ceiling
(`LOSS_MAX_OUT_DB`): 2.5:4 turns, 15 um tracks, Q 10.4 / 10.9 at 4 GHz, winding loss
2.8 dB (was 4.4 dB), model |Gamma| -13.4 dB.  Inter-stage turns ratio held >= 1
(`N_MIN_IS`), driver 16 mA (was 18).

| row (tt / ss@125C / ff@-40C) | round 3 | round 4 |
|---|---|---|
| psat (dBm, >= 10) | 6.24 / 5.66 / 6.45 | **10.57** / 9.60 / **10.77** |
| pae_peak (%, >= 15) | 6.7 / 5.4 / 7.0 | 11.2 / 7.8 / 13.0 |
| psat_minus_op1db (dB, <= 3) | 3.18 / 3.67 / 3.40 | 3.08 / 4.05 / **2.85** |
| gain_ss (dB, >= 15) | 12.33 / 9.58 / 13.81 | 9.82 / 6.83 / 11.67 |
| s11 (dB) | -11.8 / -11.5 / -12.0 | -12.2 / -11.8 / -12.5 |
| gamma_opt_out (dB) | -12.6 / -10.9 / -12.1 | -12.0 / -11.0 / -14.2 |
| idd_q (mA, <= 30) | 26.7 / 26.3 / 27.7 | 27.5 / 27.1 / 28.4 |
| soa_vds_n (V, <= 2) | 1.93 / 1.67 / 1.77 | 1.96 / 1.68 / 1.88 |
| soa_vgs_n (V, <= 1.65) | 1.63 / 1.45 / 1.53 | 1.55 / 1.46 / 1.51 |
| am_pm (deg) | 2.3 / 0.7 / 3.4 | 3.2 / 3.6 / 2.3 |

stab_mu_dm 1.001, stab_mu_cm 1.10, every SOA row passes.  Psat now passes at tt and ff@-40C;
at ss@125C it is 0.4 dB short.  The price is gain: the 300 um stage has about 2 dB less
voltage gain into its lower Zopt (AC, 60 ohm load: 1.7 vs 2.2) and twice the gate C
(324 vs 166 fF differential) on the inter-stage.  The stage-side constants in
`gen/matching.py` are re-measured (AC of the generated block at its bias, tt, 60 ohm load).

Why the inter-stage turns ratio is held >= 1: with the 300 um stage the free search chose
n = 0.82 at LTP 6 nH, the driver drains then swing more than the output gates and at the top
of the drive sweep (IP1dB + 10 dB, 2 GHz) the driver cascode saw VDS 2.14 / 2.09 / 2.33 V
(> BVDSS 2.0 V); 18 mA driver current also put idd_q at 30.2 mA at ff@-40C.

Tried in round 4 and not kept (all measured with the short form):
* Gain recovery (input balun at a 3.5 dB loss ceiling against the re-measured 256 um driver
  input, 2.2 k || 222 fF; 100 um compensation pmos; REST_TILT_DB 4; a drain-impedance cap
  |Zd(2 GHz)| <= 80 ohm on the inter-stage): gain_ss 11.7 / 9.1 / 13.2 dB, pae 11.8 / 8.2 /
  13.2 %, psat 10.5 / 9.4 / 10.9 dBm, but the driver cascode VDS reached 2.035 V at tt.  The
  same with a 70 ohm cap: 2.09 V at ff@-40C; gate shunt 350 ohm: 2.03 V at tt; 300 ohm:
  2.20 V at ff@-40C; driver cascode 256 um: VDS passes (1.95 V) but the output CS VGS reaches
  1.72-1.76 V; 224 um with 350 ohm: VDS 2.09 V and VGS 1.67 V.  The peak stresses sit at the
  top of the drive sweep, whose 3 dB grid moves with IP1dB, so they do not follow the small-
  signal drain impedance; every gain step so far has pushed either the driver cascode VDS
  or the output gate VGS past its limit at 10 dB overdrive.  A clamp on the driver's drain
  swing (or a driver that saturates softly) is needed before the gain can come back.
* 100 um compensation pmos alone (gate C 278 fF): gain +0.6 dB in small signal, but psat /
  pae fell (10.2 / 9.1 / 10.9 dBm, 10.2 / 6.4 / 12.3 %) and VGS 1.67 V at tt.
* Output loss ceiling 2.7 dB: model |Gamma| -12.1 dB (no margin to the -12 dB target).
* Driver at 15 mA: the sweep top rises with the lower gain and the driver cascode VDS
  reached 2.41 V at tt.

### Winding geometry: what limits Q
For the output transformer the search's binding constraint is the 7 GHz self-resonance rule
(`SRF_MIN`, which includes the stacked windings' inter-winding CPS of 200-500 fF), not the
track width (<= 20 um) or the outer diameter (<= 400 um): at LTP 3.06 nH, n 1.41 the best
geometries are w 8 um: Q 6.8 / 7.7, SRF 7.1 GHz; w 10 um: 6.8 / 12.2, 7.4 GHz; w 12 um
and wider only with SRF 6.1-6.3 GHz (Q 7.8 / 8.5), i.e. self-resonant near the top of the
band.  The lower-ratio network of round 4 reaches Q ~10.4 / 10.9 with 2.5 turns of 15 um.
The 3 um turn spacing is legal inside an inductor (IND) region: TM2.bR (5 um between lines
wider than 5 um over 50 um of parallel run) is not checked there (SG13G2 layout rules
5.25).  No parasitic assumption was changed (one-face skin bound and 0.8 derating kept).

Centre-tap HD2 (Monte Carlo, 30 samples, chain): -8.1 dBc mean + 3 sigma (round 3: -11.1 dBc):
the 300 um pair's common-mode 2nd-harmonic current is twice as large.
Two-tone IM3 (chain short form, 4 GHz, OP1dB - 6 dB, both tone spacings): worst -39.5 / -37.5 / -39.1 dBc
(tt / ss@125C / ff@-40C) against <= -25 dBc.
Not re-measured in round 4: the standalone output-stage reports
(reports/ampm, reports/loadpull/power_sweep_output_stage.*), which still describe the
150 um stage.

Round 3 (short form: tt, ss@125C, ff@-40C; reports/chain/README.md is still the round-2 full
run).  Changes: driver 256 um per side at 18 mA (was 128 um, 12.8 mA); the inter-stage search
maximises the chain-referred transimpedance (|Zt| weighted by the rest of the chain's
5.5 dB roll-off from 2 to 6 GHz, REST_TILT_DB) instead of |Zt| itself; AM-PM compensation
pmos 100 um per side (was 152 um).  gain_ss worst 12.3 / 9.6 / 13.8 dB (was 7.4 / 4.3 / 9.3),
band edges now balanced (2 and 6 GHz within 0.3 dB at tt), in-band peak 19.5 dB at 4 GHz;
s11 -11.8 / -11.5 / -12.0 dB; gamma_opt_out unchanged; stab_mu_cm 1.05; AM-PM 2.3 / 0.7 /
3.4 deg; every SOA row passes (the round-2 output-gate overdrive failures are gone); idd_q
26.3-27.7 mA.  Psat 5.7-6.5 dBm and PAE 5.4-7.0 % still fail: Psat is set by the output
network (about 10.6 dBm at the drains for a 1.6 V differential swing into Zopt, less its
4.4 dB loss), so the output-network loss is the open item for Psat/PAE.  The lowest in-band
|Zt| is held at 2 GHz by the magnetising reactance of a realisable inter-stage winding
(about 75 ohm at 5 nH), so the last 3-5 dB of gain needs more than this inter-stage.
Tried and not kept: output-gate shunt 600 ohm with the 100 um pmos (+0.7 dB, but the driver
cascode drain reaches 2.17 V > 2 V under overdrive at tt); driver input shunt 250/300 ohm
(balun loss 5.4 dB, s11 fails at 2 GHz with 300 ohm); a lower output-network loss ceiling
(3.5 dB: its best match only reaches -10.2 dB gamma in the model).

## Centre tap chosen on the measured chain
`flows/tap_select.py` (round 4).  The hand model's figure for the tap (fraction of 4-12 GHz
where the drains' 2nd-harmonic load is in the thesis region, `design_centre_tap`) did not
predict the large-signal result: on the 150 um stage its tap (0.5 nH, 0.78 pF) lost
1.0-1.3 dB of Psat at 2 GHz against the tap tied straight to VDD (below).  So the tap is now
chosen like a load-pull optimum: the hand-model pick and a 3 x 3 grid (Ltap 0.15 / 0.3 /
0.5 nH, Ctap 0.8 / 2 / 5 pF) through the chain power sweep at tt, 2 / 4 / 6 GHz; the figure
maximised is the spec's (lowest Psat over the band, then lowest peak PAE), among the
candidates that are nowhere worse on the SOA rows than the hand-model tap at CI's corners
(checked in rank order).  For the 300 um stage (reports/chain/tap_select.csv): hand-model tap
(0.5 nH, 1.39 pF) 10.57 dBm / 11.2 %; the best by Psat, 0.5 nH / 2 pF (10.96 dBm / 11.3 %),
and the next two (0.15 nH with 2 or 5 pF) all raise the peak gate or driver-cascode voltages
at 10 dB overdrive (output CS VGS 2.16 V against 2.00 V at ff@-40C, driver cascode VDS
2.14-2.42 V), so the hand-model tap is kept.  One candidate (0.3 nH, 2 pF) was rejected: at
4 GHz and 9 dBm drive its supply current never settled (the last two windows differ by the
same 0.28 % after 160 and 320 ns, a persistent modulation rather than a slow transient).
The pick is stored in reports/chain/design.json; `chain_report --search` writes the
hand-model tap back, so tap_select runs after a search.

## Round 5: networks refined on the simulated chain; the gate overstress closed
Why: the three networks were synthesised one at a time against fixed stage impedances, and
their product peaked at 20.7 dB near 3 GHz while falling to 9.8 dB at 6 GHz (tt).  The peak
is also what overdrove the output gates: at the top of the drive sweep the driver is
saturated and its drains swing ~1.4 V per side at every frequency, so the output gates see
that swing times the inter-stage's gate/drain voltage ratio, which was 1.48 at 5 GHz (VGS
2.18 V) against 0.88 at 2 GHz (VGS 1.66 V).  The measured peak VGS follows
0.6 V + ~1.0 V x ratio.

How (`flows/joint_match.py`, `sim/linear.py`): the input balun (LTP, n, three cmims), the
inter-stage (LTP, n, two cmims) and the two gate shunts are refined together.  The stages
(driver without its shunt, output stage, and the output network pa_outnet) enter as
admittance blocks measured by ngspice AC at their own bias (bias block in place); the
windings enter as their own subcircuit text (R, L, K, C) in a small nodal solver, every
candidate realised as its fitted geometry with that geometry's parasitics.  The model
reproduces ngspice AC of the whole chain within 0.1-0.6 dB (tests/test_linear_model.py), so
differential evolution (15 x 11 members, 150 generations, fixed seed, Nelder-Mead polish)
costs minutes; the result is re-measured by ngspice.  Objective: the mean over tt and
ss@125C of the lowest |S21| in 2-6 GHz, with penalties for S11 above -11.5 dB, for a
driver-gate to output-gate gain ripple above 6 dB and for an inter-stage gate/drain ratio
above 0.95 (n >= 1 kept for the driver cascode's VDS).  The compensation pmos went from 200
to 100 um (its 200 um of gate C cost ~3 dB at 4 GHz, round 4; the chain's AM-PM was 3.0 / 2.3 /
3.7 deg without any pmos then, against the 10 deg row), and its source/drain potential was
re-chosen on the refined chain (tt and ff@-40C, 2/4/6 GHz; worst AM-PM up to IP1dB):

| compensation | tt (deg) | ff@-40C (deg) |
|---|---|---|
| none | 2.95 | 3.15 |
| 100 um, S/D 0.925 V (stage-level choice) | 3.42 | 3.62 |
| 100 um, S/D 0.80 V | 3.16 | 3.43 |
| 100 um, S/D 1.05 V (kept) | 2.61 | 2.38 |
| 150 um, S/D 0.85 V | 3.47 | 3.78 |

With the refined inter-stage the gates swing differently from the stage bench that chose
0.925 V, and at 0.925 V the pmos made the 4 GHz AM-PM worse than no pmos; at 1.05 V it
lowers it at every frequency at tt (2 / 4 / 6 GHz: 0.54 / 2.61 / 1.76 deg against 0.74 / 2.95
/ 2.09 without it).  The centre tap was re-chosen on the
refined chain by flows/tap_select.py: 0.5 nH / 2 pF (lowest Psat over 2/4/6 GHz at tt
10.46 dBm against 10.15 dBm with the hand-model tap; 0.3 nH / 2 pF reached 11.02 dBm but
puts the driver cascode at 2.17 V at ff@-40C).

| row (tt / ss@125C / ff@-40C) | round 4 | round 5 |
|---|---|---|
| gain_ss (dB, >= 15) | 9.82 / 6.83 / 11.67 | 12.55 / 10.05 / 13.91 |
| s11 (dB) | -12.2 / -11.8 / -12.5 | -11.6 / -10.8 / -12.2 |
| psat (dBm, >= 10) | 10.57 / 9.60 / 10.77 | 10.46 / 9.00 / 10.77 |
| psat_minus_op1db (dB, <= 3) | 3.08 / 4.05 / 2.85 | 2.71 / 3.19 / 2.77 |
| pae_peak (%, >= 15) | 11.2 / 7.8 / 13.0 | 12.3 / 9.1 / 13.1 |
| soa_vgs_n (V, <= 1.65) | 2.18 / 2.11 / 2.00 | 1.59 / 1.57 / 1.63 |
| soa_vgd_n (V, <= 1.65) | 2.06 / 1.98 / 1.89 | 1.44 / 1.42 / 1.49 |
| soa_vds_n (V, <= 2) | 1.96 / 1.96 / 1.88 | 1.77 / 1.56 / 1.89 |
| soa_vgs_p (V, <= 1.65) | 1.77 / 1.66 / 1.67 | 1.53 / 1.48 / 1.62 |
| am_pm (deg, <= 10) | 3.2 / 3.6 / 2.3 | 2.6 / 2.6 / 2.4 |
| im3 (dBc, <= -25) | | -35.5 / -38.1 / -34.6 |
| idd_q (mA, <= 30) | 27.5 / 27.1 / 28.4 | 27.4 / 27.1 / 28.4 |
| hd2_ct (dBc, <= -30; 30 MC samples) | -8.1 | -10.4 |

stab_mu_dm 1.001, stab_mu_cm 1.10, gamma_opt_out -11.9 / -10.9 / -14.1 dB.  Every SOA row
passes at full drive; the thinnest margins are ff@-40C: output CS VGS 1.627 V and the
compensation pmos |VGS| 1.622 V (its S/D at 1.05 V, see below).  Open: gain_ss (every corner), psat and psat_minus_op1db (ss@125C
only), pae_peak, hd2_ct.

Tried in round 5 and not kept (tt, short form):
* A flat driver-to-output gain (ripple <= 3 dB, gate shunt down to 132 ohm): S21 within
  10.6-13.7 dB, but the low shunt burns drive: Psat 10.0 / 8.9 dBm (tt / ss@125C), PAE
  6.8-13.6 %, and the overdriven driver gates reached VGS 1.80 V.
* A step-down inter-stage (n = 0.71, ratio <= 0.8): the driver cascode VDS reached 2.59 V
  and Psat at 2 GHz fell to 8.7 dBm.
* Limiters in place of the flatter networks: a tail current source under the driver pair
  (400-800 um, L 0.13-1 um; soft, the gates still reached 1.7-1.8 V), an rppd in the
  driver's supply (15 ohm: the 4 GHz gates still reached 1.85 V while 2 GHz Psat fell 1.9 dB), a
  lower driver cascode gate (0.8-0.9 V: the CS device enters triode, -1.6 dB gain), diode
  stacks across the output gates (3-4 x 40-80 um: no measurable clamping against the
  driver's current) and across the driver gates (the driver saturates at 4 GHz with its
  gates at +-0.2 V, below any stack's knee).  The driver-input limiter stays in the
  generator as an option (`DriverParams.clamp_n`, 0 in the chain).
* Low-impedance centre taps (5-20 pF): centre-tap HD2 -16 to -26 dBc (hand tap -8.7 dBc,
  nominal, 4 GHz, Pin -10 dBm) and 2 GHz Psat +2 dB, but 6 GHz Psat -0.4 to -1.7 dB and
  AM-PM at 4 GHz up to 8 deg; their lowest Psat over the band is below the chosen tap's.

## Gate overstress at 4 GHz overdrive (round 4; closed in round 5)
The CI short form of the power sweep ran 2 and 6 GHz only; with 4 GHz added (where the
chain's gain peaks) the 300 um design breaks the oxide rows at the top of the sweep
(IP1dB + 10 dB): output CS VGS 2.18 / 2.11 / 2.00 V, VGD 2.06 / 1.98 / 1.89 V and the
compensation pmos |VGS| 1.77 / 1.66 / 1.67 V (tt / ss@125C / ff@-40C), against 1.65 V.  The
150 um stage reached 1.65 V there (tt, short form).  Cause: the bigger stage moved IP1dB up
by ~12 dB, so the sweep's top drives the driver into hard saturation and its full drain
swing reaches the output gates through the n >= 1 inter-stage.  A step-down inter-stage
(n = 0.82) pushed the driver cascode VDS past 2 V instead (round 4 above), so the fix needs
a swing limit of its own (driver supply/cascode headroom or a gate clamp of kit devices).
Listed in spec/open_failures.json with these figures.

## Second-harmonic termination: measured with and without
`benches/harmonic_termination.py` sweeps the chain twice through the power-sweep bench: with
the designed tap and with the tap tied straight to VDD (`chain.without_termination`).
Round 3 (150 um stage, hand-model tap: Ltap 0.5 nH + 2.5 ohm trace to VDD, Ctap 0.78 pF),
short form (tt / ss@125C / ff@-40C):

| f | dPsat (dB) | dPAE (points) |
|---|---|---|
| 2 GHz | -1.28 / -1.27 / -1.04 | -2.68 / -1.37 / -2.53 |
| 4 GHz | +0.59 / +0.69 / +0.95 | +1.22 / +1.14 / +1.34 |
| 6 GHz | -0.06 / +0.42 / -0.32 | +0.74 / +1.00 / +0.37 |

Round 4 (300 um stage, hand-model tap 0.5 nH / 1.39 pF; the committed short report):

| f | dPsat (dB) | dPAE (points) |
|---|---|---|
| 2 GHz | -2.78 / -2.39 / -2.53 | -7.71 / -4.04 / -8.13 |
| 4 GHz | +1.17 / +1.12 / +0.98 | +3.25 / +2.10 / +3.27 |
| 6 GHz | +0.57 / +1.22 / -0.29 | +2.81 / +2.94 / +2.17 |

(The thesis reports +1.9 dB and +7.5 points for its own stage and band; for comparison only.)
Round 5 (refined networks, tap 0.5 nH / 2 pF chosen on the measured chain; the committed
short report):

| f | dPsat (dB) | dPAE (points) |
|---|---|---|
| 2 GHz | -2.22 / -2.19 / -2.15 | -6.59 / -4.28 / -7.74 |
| 4 GHz | +0.91 / +0.69 / +0.89 | +2.67 / +1.34 / +3.06 |
| 6 GHz | +0.78 / +1.35 / -0.09 | +2.26 / +2.22 / +1.26 |

The lowest Psat over the band is higher with the designed tap (10.46 / 9.00 / 10.79 dBm)
than with the tap tied straight to VDD (10.04 / 8.33 / 10.87 dBm): the straight tap wins
2 GHz and loses 6 GHz, where the band's lowest point then sits.


With the tap tied to VDD the chain reaches 13.3 / 12.0 / 13.7 dBm and 18.9 / 11.9 / 21.7 % at
2 GHz, against 10.6 / 9.6 / 11.1 dBm with the termination: the low band is where the tap
network costs most, and its lowest-Psat point moves from 6 GHz (straight) to 2 GHz.
The termination helps where it was tuned (2f = 8 GHz) and costs at 2 GHz: at 4 GHz
Ltap (0.5 nH, with VDD as AC ground) is inductive and in series with LCM, so the drains' 2f
load is larger and inductive there, outside the thesis region; with the tap on VDD it is the
drain C against LCM alone.  The tap search (`design_centre_tap`) maximises the fraction of
4-12 GHz in the region (39.5 %), which does not weight the band's low end where the chain has
the most Psat to lose.  The same tap is what sets hd2_ct (open_failures.json): Ltap || Ctap
resonates near 8 GHz, so the tap node carries the pair's common-mode 2f current at a high
impedance.  A tap made low-impedance at 8 GHz (Ctap 6.7 pF through its own series-resonant
trace) was built and measured: hd2_ct -37.6 dBc, but the drains' 2f load then falls out of the
region (2.5 % of 4-12 GHz), OP1dB drops 1.9 dB and soa_vgs_n / soa_vds_n fail at ff@-40C; not
kept.  The way out is to stop the 2f current at the drains (series L-C traps at 2f per drain,
absorbed into the tmn_out synthesis), not at the tap.

## AM-PM of the whole chain against bias
`benches/chain_ampm.py`: the output stage's replica set for several quiescent currents, each
with and without the compensation pmos (`chain.with_output_bias`), through the chain power
sweep.  Short form, 4 GHz, AM-PM up to IP1dB (tt / ss@125C / ff@-40C):

| output Iq | with pmos (deg) | without (deg) |
|---|---|---|
| 7 mA | 2.96 / 2.23 / 2.75 | 4.94 / 4.00 / 4.84 |
| 10 mA (designed) | 1.09 / 0.51 / 0.56 | 2.38 / 1.43 / 2.16 |

The compensation halves the chain's AM-PM at both currents; small-signal gain moves by at
most 0.33 dB either way and OP1dB is 0.25-0.65 dB higher with it.

Round 4 (300 um stage, 200 um pmos; the committed short report), 4 GHz:

| output Iq | with pmos (deg) | without (deg) | G0 with / without (dB, tt) |
|---|---|---|---|
| 8.4 mA | 3.14 / 1.81 / 4.37 | 4.66 / 3.69 / 5.33 | 14.2 / 17.2 |
| 12 mA (designed) | 0.75 / 0.38 / 1.54 | 2.99 / 2.28 / 3.65 | 16.0 / 18.9 |

The pmos still cuts AM-PM 2-4x, but on the 300 um stage it costs 2.8-3.0 dB of small-signal
gain at 4 GHz (its 200 um of gate C on the inter-stage), the largest single item in the
gain_ss shortfall: a smaller pmos, or one whose C the inter-stage absorbs, is the next gain
step to try (the 100 um pmos alone was measured in round 4: +0.6 dB gain, lower Psat).  Every figure is well inside the 10 deg row.

Round 5 (refined networks, 100 um pmos with its S/D at 1.05 V), 4 GHz, AM-PM up to IP1dB
(tt / ss@125C / ff@-40C; the committed short report has the 8.4 mA rows at tt only since the
CI short form was trimmed, the other two corners are from the run before):

| output Iq | with pmos (deg) | without (deg) | G0 with / without (dB, tt) |
|---|---|---|---|
| 8.4 mA | 2.16 / 2.13 / 2.36 | 1.93 / 1.77 / 1.97 | 14.4 / 15.4 |
| 12 mA (designed) | 2.61 / 0.97 / 2.38 | 2.95 / 1.27 / 3.15 | 16.3 / 17.2 |

At the designed bias the pmos lowers AM-PM by 0.3-0.8 deg (it halved it in rounds 3-4 with
the stage-level 0.925 V, which on the refined chain made 4 GHz worse than no pmos); at
8.4 mA it now costs 0.2-0.4 deg.  The smaller pmos costs ~1 dB of gain instead of ~3 dB.

## Round 6: long forms on the round-5 design, the slow corner at 27 C, the driver cascode gate

### Where the small-signal gain goes
`python -m padriver.flows.joint_match --power-flow` writes the chain's small-signal power budget
per block from the linear model (reports/chain/power_flow.csv; the entries multiply out to
|S21|, tests/test_linear_model.py).  Round-5 design, tt (dB):

| f (GHz) | S21 | input balun (delivered/available) | driver | inter-stage | output stage | output network |
|---|---|---|---|---|---|---|
| 2 | 13.3 | -2.9 | 11.3 | -2.6 | 9.1 | -1.6 |
| 3 | 18.5 | -1.6 | 15.8 | -1.5 | 7.8 | -2.0 |
| 4 | 16.3 | -2.0 | 14.6 | -1.8 | 8.1 | -2.7 |
| 5 | 14.6 | -2.6 | 13.5 | -2.8 | 9.3 | -2.7 |
| 6 | 12.8 | -3.6 | 14.1 | -4.4 | 9.9 | -3.4 |

At 6 GHz the three windings dissipate 11.4 dB between them (ss@125C: 10.8 dB) against 24 dB
of stage gain; the inter-stage alone loses 4.4 dB there, because its 5.6 nH winding (needed
for the 2 GHz magnetising reactance) self-resonates at 7.0 GHz.  At 2 GHz the driver's own
gain is lowest (11.3 dB) because that same magnetising reactance loads its drains.  The gate
shunts take 84-98 % of each stage's input power: they, not the gates, set the input
resistance (the stages' power gain is ~gm^2 R_shunt Re(Z_load)), and a larger shunt narrows
the band.  With the windings' Q of 6-11 (docs/transformer-parasitics.md, kept conservative)
the 15 dB row at 6 GHz needs about 2.5 dB more at tt and 5 dB more at ss@125C than two
stages give; a third stage does not fit the 30 mA idd_q row (27.4-29.4 mA now).

### The output gates at ss, 27 C, and the driver's cascode gate
The first long-form run of the round-5 design (`make chain`, all five corners) found a row CI
had not seen: the output CS peak VGS at the top of the drive sweep was 1.680 V at ss (27 C)
against the 1.65 V limit (tt 1.597, ss@125C 1.580, ff@-40C 1.611 V).  ss at 27 C has the
highest gate DC of all corners (highest Vth at the replica's current density), and the
peak is that DC plus the saturated driver's drain swing times the inter-stage gate/drain
ratio.  CI's corners were tt and the two temperature extremes; ss (27 C) joined them.

Two ways to lower the peak were measured (short form):
* The network's ratio: the chain-level refinement re-run with the ratio held to 0.91
  instead of 0.95 (same seed and budget) found no network better than the current one with
  the ratio penalty paid: every lower-ratio network lost more than 3 dB of lowest S21 per
  dB of ratio.
* The driver's saturated swing: the driver's drains swing down until its common-source
  device leaves saturation, at about the cascode gate minus the cascode's VGS, and the
  transformer swing is symmetric, so the cascode gate sets the saturated amplitude.  A
  cascode gate below VDD from an rppd divider (`DriverParams.v_cas`):

| cascode gate, centre tap | worst peak VGS out CS | worst driver VDS | Psat tt / ss / ss@125C (dBm) | Psat - OP1dB ss / ss@125C (dB) |
|---|---|---|---|---|
| VDD, 0.5 nH / 2 pF (round 5) | 1.669 (ss) | 1.90 (ff@-40C) | 10.46 / 10.08 / 9.00 | 3.00 / 3.19 |
| 1.15 V, 0.5 nH / 2 pF | 1.633 (ss) | | - / 9.95 / 8.92 | 3.11 / 3.42 |
| **1.1 V, 0.5 nH / 2 pF (kept)** | 1.588 (ss) | 1.83 (ff@-40C) | 10.24 / 9.77 / 8.75 | 3.29 / 3.65 |
| 1.1 V, 0.3 nH / 2 pF | 1.610 (tt) | **2.056** (ff@-40C) | 10.85 / 10.32 / 9.43 | 2.33 / 2.74 |
| 1.05 V, 0.3 nH / 2 pF (2 GHz only) | 1.429 | 1.994 (ff@-40C) | 10.75 / 10.20 / 9.33 | 2.87 / 3.44 |
| 1.05 V, 0.4 nH / 2 pF (2 GHz only) | 1.317 | 1.787 | - / 9.55 / 8.55 | 3.48 / 3.86 |

1.1 V is kept with the round-5 tap: it clears every SOA row at every corner with margin
(60 mV on VGS, 170 mV on the driver VDS) for ~0.35 dB of small-signal gain and 0.2-0.3 dB of
Psat at the slow corners.  The 0.3 nH tap recovers that Psat and more, but its higher
compression point moves the top of the drive sweep up 2 dB at 2 GHz, and the driver cascode
then sees 2.06 V at ff@-40C (1.99 V, no margin, with a 1.05 V gate).  The trade left is
Psat at the slow corners against the SOA at full drive; the SOA is held.

The lower cascode gate leaves the driver's common-source device ~0.40 V of VDS at tt (0.35 V
at ss) instead of ~0.55 V, so it runs ~5 % below the current its replica (VDS = VGS ~0.65 V)
sets; the driver replica's density trim (`DENSITY_TRIM_DRV` 1.05) restores the round-5
current (14.7 mA at tt; idd_q 27.6 / 29.6 / 26.1 / 27.2 / 28.7 mA at tt / ff / ss /
ss@125C / ff@-40C).  tests/test_chain.py checks the divided gate and the CS VDS at every corner.

### Stage-level AM-PM study on the chain's own output stage
`benches/ampm_bias.py` now studies the chain's output stage (300 / 448 um, 12 mA) instead of
the 150 um generator default, and holds only the designed stage at its design current
against the am_pm row (the other currents are the study).  Into the tt Zopt, driven from the
bench's 50 ohm source (reports/ampm/ampm.json, 12 mA, AM-PM up to OP1dB at 2 / 4 / 6 GHz):

| pmos | AM-PM (deg) | C_in spread up to OP1dB | G0 4 GHz |
|---|---|---|---|
| none | 0.50 / 2.21 / 4.77 | 9.1 % | 11.5 dB |
| 100 um, S/D 1.05 V (the chain's) | 1.02 / 3.20 / 5.60 | 7.1 % | 10.9 dB |
| 288 um, S/D 0.925 V (quasi-static C-V pick) | 0.63 / 2.35 / 4.48 | 0.5 % | 10.2 dB |

Flattening C_in (the C-V pick takes its spread from 9 % to 0.5 %) does not flatten the
stage's AM-PM: at the stage level AM-PM comes from the drain side (cascode and knee), and the
input-capacitance change that the pmos cancels only matters through the source impedance
that drives it.  On the chain the gates are driven by the inter-stage, and there the 100 um /
1.05 V pmos lowers the worst AM-PM (round 5: 2.61 against 2.95 deg at tt); chain_ampm holds
that comparison (reports/ampm/chain_ampm*).  Every figure stays far inside the 10 deg row.

### Round 6 results (driver cascode gate 1.1 V, round-5 networks and tap)
Long form (`make chain`: every spec corner, 2-6 GHz every 0.5 GHz, 2 dB drive steps;
3023 s on 4 cores with other simulations on the rest of the machine) and CI short form
(tt / ss / ss@125C / ff@-40C, 2 / 4 / 6 GHz, 3 dB drive steps):

| row (tt / ff / ss / ss@125C / ff@-40C) | limit | long form | CI short form |
|---|---|---|---|
| gain_ss (dB) | >= 15 | 12.44 / 13.22 / 11.98 / 9.88 / 13.82 | 12.44 / - / 11.98 / 9.89 / 13.82 |
| s11 (dB) | <= -10 | -11.6 / -12.1 / -10.8 / -10.8 / -12.3 | same |
| psat (dBm) | >= 10 | 10.33 / 10.61 / **9.91** / **8.88** / 10.86 | 10.25 / - / 9.80 / 8.81 / 10.70 |
| psat_minus_op1db (dB) | <= 3 | 2.75 / 2.79 / **3.11** / **3.41** / 2.75 | 2.92 / - / 3.19 / 3.59 / 2.85 |
| pae_peak (%) | >= 15 | 12.2 / 12.4 / 11.1 / 8.8 / 13.1 | 12.2 / - / 11.1 / 8.7 / 13.1 |
| am_pm (deg) | <= 10 | 5.7 / 5.4 / 5.0 / 4.2 / 6.6 | 1.8 / - / 2.6 / 2.8 / 1.6 |
| soa_vgs_n (V) | <= 1.65 | 1.567 / 1.520 / 1.618 / 1.555 / 1.571 | 1.53 / - / 1.59 / 1.52 / 1.59 |
| soa_vds_n (V) | <= 2 | 1.80 / 1.82 / 1.78 / 1.71 / 1.90 | 1.73 / - / 1.69 / 1.55 / 1.84 |
| soa_vgs_p (V) | <= 1.65 | 1.52 / 1.57 / 1.44 / 1.47 / 1.56 | 1.49 / - / 1.43 / 1.42 / 1.58 |
| idd_q (mA) | <= 30 | 27.6 / 29.6 / 26.1 / 27.2 / 28.7 | same |
| im3 (dBc) | <= -25 | (two-tone bench) | -36.6 / - / -39.7 / -38.1 / -35.3 |
| hd2_ct (dBc, mean + 3 sigma) | <= -30 | -10.48 (100 samples; mean -10.94, sigma 0.15) | -10.48 (30 samples) |

stab_mu_dm 1.0005-1.0008 and stab_mu_cm 1.09-1.10 at every corner, gamma_opt_out -11.1 to
-14.6 dB.  The long form's finer frequency grid finds AM-PM peaks at 3 GHz (5-6.6 deg) that
the 2/4/6 GHz short form does not sample.  Open: gain_ss and pae_peak everywhere, psat and
psat_minus_op1db at the slow corners (ss, ss@125C), hd2_ct.

Reports of this design's long forms: reports/chain (chain report), reports/loadpull,
reports/ampm/ampm* (stage study), reports/harmonic_termination and reports/mc where their
README/JSON carry this round's figures.  reports/ampm/chain_ampm* and reports/two_tone are
the round-5 long forms (driver cascode gate at VDD): their CI short forms on this design
pass (two-tone IM3 -35.3 to -39.7 dBc at the four CI corners, chain AM-PM within the row).

## Round 7: winding loss over temperature, the pmos S/D, what winding Q the open rows need

### The windings' loss now follows temperature
Until round 6 the windings' RTP/RTS were the same at every temperature: a SPICE R without
tc1 does not change with `.temp`.  The process specification gives the TopMetal
sheet-resistance coefficients (TC1RSTM2 3800 ppm/K, TC1RSTM1 3700 ppm/K, about 300 K).
The model now carries them (docs/transformer-parasitics.md, "Temperature").  The skin depth
grows with the resistivity, so the AC resistance rises less than the DC one:
* at 125 C the windings lose 23-27 % more;
* at -40 C they lose 17-19 % less.

The same law is on the centre-tap strap and in the linear model of joint_match.  At 27 C
nothing changes, because the SPICE law is about TNOM = 27 C.

Effect on the chain (small signal, lowest |S21| over 2-6 GHz):

| corner | round 6 | round 7 |
|---|---|---|
| ss@125C | 9.88 dB | 7.51 dB |
| ff@-40C | 13.82 dB | 15.61 dB |

The hot corner had been flattered by 2.4 dB.

### The compensation pmos S/D at 1.0 V
At ff@-40C the lower winding loss lets the output gates swing further at the top of the drive
sweep (IP1dB + 10 dB).  CI short form, 4 GHz, Pin 9 dBm:
* the compensation pmos |VGS| (v_comp minus the gate's low peak) reached 1.650 V, against
  the 1.65 V limit;
* the output CS VGS reached 1.640 V.

Measured alternatives (CI short settings; ff@-40C at 3.5 / 4 / 4.5 GHz, ss at 2 GHz):

| driver cascode gate, pmos S/D | out CS VGS ff@-40C | pmos \|VGS\| ff@-40C | ss 2 GHz Psat | ss 2 GHz Psat - OP1dB | driver CS VDS at ss (DC) |
|---|---|---|---|---|---|
| 1.10 V, 1.05 V (round 6) | 1.640 | **1.650** | 9.80 dBm | 3.19 dB | 0.354 V |
| 1.06 V, 1.05 V | 1.610 | 1.624 | 9.68 dBm | 3.44 dB | 0.322 V |
| 1.08 V, 1.00 V | 1.626 | 1.588 | 9.75 dBm | 3.36 dB | 0.338 V |
| 1.09 V, 1.00 V | 1.633 | 1.594 | 9.78 dBm | 3.29 dB | ~0.346 V |
| **1.10 V, 1.00 V (kept)** | 1.640 | 1.600 | 9.80 dBm | 3.23 dB | 0.354 V |

Lowering only the pmos S/D costs nothing at the slow corner and leaves the driver as it was.
A lower cascode gate would take the driver's common-source device towards triode at ss
(0.32-0.34 V of VDS).  Long form (`make chain`) with 1.0 V, worst over every spec corner and
2-6 GHz every 0.5 GHz:
* output CS VGS 1.623 V (ff@-40C, 4 GHz);
* pmos |VGS| 1.570 V (ff@-40C);
* driver cascode VDS 1.972 V (ff@-40C, 2.5 GHz: the thinnest SOA margin now, 28 mV);
* AM-PM 6.6 deg at most (ff@-40C, 3 GHz).

The committed load-pull (reports/loadpull) and the stage-level AM-PM study
(reports/ampm/ampm*) were measured with the pmos S/D at 1.05 V.  The output stage's long-form
load-pull was re-run with 1.0 V (tt/ff/ss, 5 x 5 grid, 2/4/6 GHz) and compared with
reports/loadpull/zopt.json:
* Zopt moved by at most 0.10 ohm (ff, 6 GHz);
* Pout at Zopt moved by at most 0.02 dB.

The pmos sits on the gate side, so this was expected; the committed Zopt, and the
gamma_opt_out rows computed against it, stand.  The stage AM-PM study (`ampm_bias --long`,
reports/ampm/ampm*) was re-run with 1.0 V.  At 12 mA, into the tt Zopt, AM-PM up to OP1dB at
2 / 4 / 6 GHz:

| pmos | AM-PM (deg) | C_in spread |
|---|---|---|
| 1.0 V | 0.75 / 2.75 / 5.10 | 5.2-5.9 % |
| 1.05 V (round 6) | 1.02 / 3.20 / 5.60 | 7.1 % |
| none | 0.50 / 2.21 / 4.77 | 9.1-9.3 % |

As in round 6, at stage level the pmos flattens C_in without lowering AM-PM.

### What winding Q the open rows need
`python -m padriver.flows.q_sensitivity` (`make qsens`) divides every winding's series loss
by s and changes nothing else: networks, cmims, winding C, stages, bias and tap all stay
as designed.  reports/chain/q_sensitivity.{json,csv,png}.  Lowest |S21| over 2-6 GHz (dB):

| Q / model Q | tt | ff | ss | ss@125C | ff@-40C |
|---|---|---|---|---|---|
| 1 (the design) | 12.52 | 13.26 | 11.99 | 7.51 | 15.61 |
| 1.25 | 14.02 | 14.93 | 13.66 | 9.91 | 16.29 |
| 1.5 | 14.55 | 15.48 | 14.17 | 11.39 | 16.75 |
| 2 | 15.22 | 16.19 | 14.80 | 12.18 | 17.33 |

Above 1.25x the lowest gain moves from 6 GHz to 2 GHz.  There it is set by the magnetising
reactance the networks were sized for, not by loss, and S11 degrades (-8.8 dB at ss with
2x).  Even lossless-leaning windings therefore need re-synthesised networks to reach 15 dB at
tt/ff/ss.

The hot corner stays short even at 2x: 12.2 dB at ss@125C.  Two causes:
* the stages' own gain falls, because the replica holds the current density and gm/Id drops
  with temperature;
* the windings lose more, by their TCR.

For the EM-verified layout this means:
* windings 1.5-2x better than the conservative model (published TM2 transformers are
  1.5-2x better) would bring gain_ss at 27 C close to the row, once the networks are
  re-synthesised for them;
* 15 dB at ss@125C within the 30 mA quiescent budget needs more than better windings:
  either a bias whose gm, not its current density, tracks temperature, or a third stage.

The large-signal part of the study (Psat, PAE, Psat - OP1dB at tt and ss@125C over 2/4/6
GHz) runs with `make qsens` and was not run in this round.

### Round 7 results (long form, `make chain`)
Every spec corner, 2-6 GHz every 0.5 GHz, 2 dB drive steps.  3498 s on 8 cores, with the
two-tone long form running on 4 more workers on the same machine.  Values are tt / ff / ss /
ss@125C / ff@-40C.

| row | limit | round 6 | round 7 |
|---|---|---|---|
| gain_ss (dB) | >= 15 | 12.44 / 13.22 / 11.98 / 9.88 / 13.82 | 12.52 / 13.26 / 11.99 / **7.51** / **15.61** |
| s11 (dB) | <= -10 | -11.6 / -12.1 / -10.8 / -10.8 / -12.3 | -11.6 / -12.1 / -10.8 / -10.4 / -11.3 |
| psat (dBm) | >= 10 | 10.33 / 10.61 / 9.91 / 8.88 / 10.86 | 10.33 / 10.61 / 9.91 / **8.22** / 11.41 |
| psat_minus_op1db (dB) | <= 3 | 2.75 / 2.79 / 3.11 / 3.41 / 2.75 | 2.68 / 2.77 / 3.14 / 3.15 / **3.08** |
| pae_peak (%) | >= 15 | 12.2 / 12.4 / 11.1 / 8.8 / 13.1 | 12.2 / 12.4 / 11.2 / **5.7** / **15.6** |
| am_pm (deg) | <= 10 | 5.7 / 5.4 / 5.0 / 4.2 / 6.6 | 4.9 / 5.1 / 5.1 / 3.1 / 6.6 |
| soa_vgs_n (V) | <= 1.65 | 1.567 / 1.520 / 1.618 / 1.555 / 1.571 | 1.566 / 1.521 / 1.618 / 1.503 / 1.623 |
| soa_vds_n (V) | <= 2 | 1.80 / 1.82 / 1.78 / 1.71 / 1.90 | 1.80 / 1.82 / 1.78 / 1.68 / 1.97 |
| soa_vgs_p (V) | <= 1.65 | 1.52 / 1.57 / 1.44 / 1.47 / 1.56 | 1.47 / 1.52 / 1.39 / 1.36 / 1.57 |
| idd_q (mA) | <= 30 | 27.6 / 29.6 / 26.1 / 27.2 / 28.7 | same |

ff@-40C now meets gain_ss, psat and pae_peak.  Its Psat - OP1dB (3.08 dB at 2 GHz) fails:
the lower-loss windings raise Psat more than OP1dB.

At the 27 C corners, tt, ff and ss, the rows that fail are the same as in round 6, with
about the same figures:
* gain_ss and pae_peak everywhere;
* psat and psat_minus_op1db at ss.

### Round 7: the other long forms
* **Harmonic termination** (`make harmonic`, tt/ff/ss, 2-6 GHz every 0.5 GHz;
  reports/harmonic_termination).  The pattern of round 6 holds:

  | band | Psat | PAE |
  |---|---|---|
  | 2 GHz | -2.3 dB | -6 to -7 points |
  | 2.5-3 GHz | -0.9 to -1.6 dB | |
  | 4-5 GHz | +0.9 to +1.6 dB | +2.3 to +4.6 points |
  | 6 GHz | +0.2 to +1.2 dB | |

  The lowest Psat over the band is higher with the designed tap at tt and ss (10.33 / 9.91
  dBm against 9.90 / 9.16 dBm straight).
* **Chain AM-PM against bias** (`make ampm`, tt/ff/ss at 2/4/6 GHz; reports/ampm/chain_ampm*).
  Worst AM-PM up to IP1dB over all corners and frequencies:

  | output Iq | with pmos (deg) | without (deg) |
  |---|---|---|
  | 6 mA | 11.2 | 12.1 |
  | 8.4 mA | 6.6 | 7.4 |
  | 12 mA (designed) | 2.8 | 3.4 |
  | 16.8 mA | 3.5 | 3.6 |

  The pmos lowers the worst case at every current.  At the designed current it costs 0.9 dB
  of small-signal gain at 4 GHz (tt 16.3 against 17.1 dB) and is not better everywhere: tt
  4 GHz 2.5 against 2.3 deg.  At half the designed current (6 mA) the 6 GHz AM-PM exceeds
  the 10 deg row with or without the pmos (10.1-11.2 deg with it, 11.2-12.1 without).
* **Monte Carlo** (`make mc`, 100 samples): hd2_ct -10.55 dBc mean + 3 sigma; Iq mean + 3 sigma
  29.9 mA.

## Round 8: where the power goes; the windings at DC, the inter-stage, the class-AB depth

### The power budget
`python -m padriver.benches.power_budget --corner tt --f 4e9 --pin -1` runs one transient of
the chain in the power sweep's own bench with the netlist copy instrumented by 0 V probes
on every port of every block, and splits PDC + Pin into what each block takes (time means
over the sweep's whole-period window).  The budget closes by Kirchhoff's current law (the
residual is ~1e-14 mW); its Pout and PDC agree with the sweep's own point within 0.004 dB
and 0.04 % (tests/test_power_budget.py).  `--compare LABEL=budget.json ...` prints records
side by side.  At tt, at the PAE peak of each frequency (Pin 0 dBm at 2 and 6 GHz, -1 dBm
at 4 GHz), round-7 design and model ("r7": commit 2fa3e76) and the same design with the
skin-effect ladder ("ladder", below: commit f74de02 with `IQ_DRV = 16e-3`), mW:

| term (mW) | r7 2 GHz | r7 4 GHz | r7 6 GHz | ladder 2 GHz | ladder 4 GHz | ladder 6 GHz |
|---|---|---|---|---|---|---|
| PAE (%) | 12.43 | 16.97 | 12.18 | 13.74 | 18.71 | 11.49 |
| Pout (fundamental) | 9.65 | 15.26 | 9.20 | 10.94 | 17.58 | 8.80 |
| PDC | 69.60 | 85.20 | 67.31 | 72.34 | 89.73 | 67.89 |
|   output stage (tap) | 43.14 | 60.94 | 42.70 | 45.41 | 65.29 | 43.14 |
|   driver | 25.62 | 23.42 | 23.77 | 26.08 | 23.60 | 23.90 |
|   bias | 0.72 | 0.72 | 0.72 | 0.72 | 0.72 | 0.72 |
| input balun | 0.42 | 0.23 | 0.55 | 0.37 | 0.23 | 0.57 |
| driver devices | 18.73 | 13.57 | 14.76 | 20.02 | 14.25 | 16.26 |
| driver RF out | 5.22 | 8.51 | 7.66 | 5.31 | 8.78 | 7.08 |
| inter-stage network | 4.08 | 4.24 | 6.18 | 2.99 | 3.59 | 5.14 |
| output-gate shunt | 2.72 | 5.27 | 2.48 | 2.99 | 5.44 | 2.24 |
| into the output gates | 0.10 | 0.39 | 0.44 | 0.11 | 0.38 | 0.34 |
| output devices | 20.98 | 25.30 | 18.16 | 25.00 | 31.69 | 21.09 |
| output-stage RF out | 17.73 | 26.87 | 20.55 | 19.31 | 31.35 | 21.31 |
| output network | 11.95 | 20.77 | 15.79 | 8.75 | 16.37 | 13.52 |
| DC I²R, windings and strap | 6.32 | 10.67 | 5.98 | 2.10 | 3.38 | 1.84 |

Read down a column: at 6 GHz, the worst frequency, the driver burns 24 mW to put 7 mW into
the inter-stage, of which the windings take 5.1 mW (the 5.6 nH winding resonates at 7 GHz),
the output-gate shunt 2.2 mW and the gates 0.34 mW; the output stage turns 42 mW of DC into
21 mW at its drains (51 %), and the output network passes 8.8 mW of it to the load (41 %).

### Lever 1: the windings at DC (skin-effect ladder)
The windings' and the tap strap's series R is now a skin-effect ladder: R_dc at DC, the
derived R(f) at 2/4/6 GHz (docs/transformer-parasitics.md, "Frequency dependence").  The
DC I²R of the windings and strap at the 4 GHz PAE peak falls from 10.7 to 3.4 mW, and the
output stage gains the headroom: at 4 GHz Pout 15.3 → 17.6 mW, PAE 17.0 → 18.7 %.  At
6 GHz the derived R is 12-16 % above the 4 GHz value the model used at every frequency
until now, and the chain loses there: the lowest small-signal gain falls 1.4 dB and the
6 GHz PAE 0.7 points.  The networks were re-refined on the ladder model
(`python -m padriver.flows.joint_match --generations 40`, 449 s): the objective moved from
-6.21 to -6.69 by small changes of tmn_in's cmims only; the round-7 networks stay.  CI short
form (`python -m padriver.flows.chain_report --short`: round 7 on commit 2fa3e76, ladder on
the same design with the ladders, 404 / 428 s on 2 cores), tt / ss / ss@125C / ff@-40C:

| row | limit | round 7 | ladder |
|---|---|---|---|
| psat (dBm) | >= 10 | 10.25 / 9.80 / 8.08 / 11.38 | 10.85 / 10.32 / 8.19 / 12.04 |
| pae_peak (%) | >= 15 | 12.18 / 11.10 / 5.67 / 15.47 | 11.51 / 10.03 / 4.52 / 15.45 |
| gain_ss (dB) | >= 15 | 12.52 / 11.99 / 7.51 / 15.61 | 11.14 / 10.66 / 6.26 / 13.98 |
| psat_minus_op1db (dB) | <= 3 | 2.86 / 3.23 / 3.35 / 3.24 | 3.17 / 3.44 / 3.41 / 3.97 |
| soa_vgs_n (V) | <= 1.65 | 1.542 / 1.609 / 1.464 / 1.640 | 1.647 / 1.626 / 1.532 / **1.676** |

The baluns' model figures in reports/chain/design.json were re-evaluated on the ladder model
(tmn_out: worst |Gamma| against Zopt -13.14 dB, worst winding loss 3.05 dB at 6 GHz, against
2.84 dB on the round-7 model); the top-level loss figures stay the round-7 model's, because the
post-layout stage rows' limits were derived from them once (stage_psat = 10 dBm + 2.84 dB +
the -10 dB mismatch term = 13.3 dBm).  On the ladder model the chain would need 13.51 dBm of
the stage for 10 dBm at the pad at 6 GHz; the limit is not changed, and the 0.21 dB is written
down here.

Psat rises 0.5-0.7 dB everywhere (tt and ss now meet the row); the rest is the 6 GHz loss
the old model left out, and the extra DC headroom lets the saturated driver swing the output
gates 36 mV further at ff@-40C, 4 GHz (over the 1.65 V row).

### Lever 2: the inter-stage delivers power to the gates, not to a resistor
Measured on the round-7 model (CI short form of commit 2fa3e76 with each candidate's
design; the figures per row are recorded as attempts in the open list).  The small-signal budget of the driver's output power at tt: 2 GHz windings 45 % /
shunt 53 % / gates 2 %; 4 GHz 34 / 61 / 5 %; 6 GHz 63 / 30 / 6 %.  Removing the shunt raises
the gates' share at 6 GHz only to 12 %: there the winding, not the shunt, takes the power.

| candidate | pae_peak (%) | psat (dBm) | gain_ss (dB) | worst SOA |
|---|---|---|---|---|
| round 7 (208 ohm shunt) | 12.18 / 11.10 / 5.67 / 15.47 | 10.25 / 9.80 / 8.08 / 11.38 | 12.52 / 11.99 / 7.51 / 15.61 | VGS 1.640 |
| C1: shunt 300 ohm | 12.59 / 11.53 / 6.17 / 15.80 | 10.63 / 10.31 / 8.42 / 11.54 | 12.95 / 12.42 / 7.98 / 16.09 | **VGS 1.804, pmos 1.686** |
| C2: no shunt, 53 ohm series rppd, tmn_is re-fitted | 12.92 / 12.03 / 7.05 / 15.82 | 10.87 / 10.57 / 8.64 / 11.54 | 13.51 / 12.91 / 9.14 / 16.13 | **VGS 1.899, VDS 2.177** |
| C3: C2 + gate limiter, 3 x 70 um diode stacks | 12.33 / 11.30 / 6.27 / 15.28 | 10.77 / 10.47 / 8.34 / 11.38 | 12.60 / 12.15 / 8.18 / 15.29 | **VGS 1.668** |
| C4: C2 + gate limiter, 3 x 100 um | 12.07 / 10.98 / 5.93 / 15.09 | 10.69 / 10.37 / 8.20 / 11.32 | 12.24 / 11.77 / 7.79 / **14.94** | VGS 1.636 |

The shunt is what holds the output gates' SOA at full drive: the saturated driver's swing
times the inter-stage's mid-band voltage gain sets the gates' peak VGS, and every network
with the shunt raised or removed put it over 1.65 V at 4 GHz (and the driver cascode over
2 V).  A limiter holds the SOA but gives the gain and PAE back and lifts Psat - OP1dB at tt
to 3.2 dB.  Bounded differential-evolution runs on the linear model (the shunt from 150 ohm
to open, a series R-C damper across the gates, a series gate R; 40-80 generations each)
returned the round-7 network, and a 1134-point grid of (LTP, n, cmims, shunt) found no
buildable inter-stage at a gate/drain ratio <= 0.96: the winding sits at its 7 GHz
resonance limit.  Stability does not depend on the shunt: mu_dm 1.0004-1.0010 (0.1 GHz) and
mu_cm 1.09-1.11 (20 GHz) with the shunt at 208, 600, 3000 and 20 000 ohm and open, so no
damping network is needed for it.  A lower driver current alone leaves PAE flat (16 → 12 mA:
tt 12.43 / 16.94 / 12.18 → 12.24 / 17.01 / 12.16 % at 2 / 4 / 6 GHz; on the ladder model
13.74 / 11.50 → 13.46 / 11.19 % at 2 / 6 GHz): the drive the chain needs rises as the driver's
DC falls.  The round-7 inter-stage and 208 ohm shunt are kept.

### Lever 3: the output stage's class-AB depth
Round-7 model, CI short form on commit 2fa3e76 with `chain.IQ_OUT` set, 203-278 s each on 3
cores, IQ_OUT from 13 to 7 mA (tt / ss / ss@125C / ff@-40C):

| IQ_OUT (tt measured) | pae_peak (%) | psat (dBm) | gain_ss (dB) | psat - OP1dB (dB) | am_pm (deg) |
|---|---|---|---|---|---|
| 13 (12.84) | 12.29 / 11.24 / 5.85 / 15.55 | 10.39 / 9.94 / 8.17 / 11.41 | 12.95 / 12.42 / 7.93 / 16.04 | 3.04 / 3.37 / 3.62 / 3.52 | 2.6 / 2.1 / 2.3 / 3.2 |
| 12 (11.95) | 12.18 / 11.10 / 5.67 / 15.47 | 10.25 / 9.80 / 8.08 / 11.38 | 12.52 / 11.99 / 7.51 / 15.61 | 2.86 / 3.23 / 3.35 / 3.24 | 2.3 / 2.7 / 3.0 / 2.8 |
| 11 (11.06) | 12.06 / 10.95 / 5.47 / 15.39 | 10.10 / 9.65 / 8.19 / 11.33 | 12.05 / 11.53 / 7.06 / 15.15 | 2.60 / 3.02 / 2.96 / 2.93 | 2.3 / 3.6 / 3.9 / 2.4 |
| 10 (10.15) | 11.70 / 10.69 / 5.24 / 15.20 | 9.94 / 9.48 / 8.01 / 11.18 | 11.51 / 11.00 / 6.55 / 14.62 | 2.19 / 2.68 / 2.75 / 2.66 | 3.3 / 4.6 / 5.0 / 1.9 |
| 8.5 (8.78) | 11.07 / 10.09 / 4.86 / 14.55 | 9.66 / 9.21 / 7.72 / 10.94 | 10.59 / 10.09 / 5.67 / 13.74 | 1.67 / 1.95 / 2.42 / 2.02 | 5.2 / 6.5 / 7.1 / 3.5 |
| 7 (7.40) | 10.35 / 9.41 / 4.40 / 13.80 | 9.34 / 8.90 / 7.37 / 10.66 | 9.49 / 8.99 / 4.61 / 12.66 | 1.36 / 1.52 / 1.72 / 1.31 | 7.7 / 8.8 / 9.8 / 5.2 |

A deeper class-AB point lowers PAE here: the chain's PAE peak sits near saturation, where
the quiescent current is a small part of PDC (12 → 7 mA saves 5.3 mW at tt, 2 GHz), while
the stage's gain falls 3 dB and the drive the chain needs rises with it.  What the bias moves
is the compression: Psat - OP1dB falls 0.25-0.3 dB per mA.  At 8.5 mA soa_vgs_n fails at ss
(1.652 V), at 7 mA at ss@125C (1.94 V, driver CS).  **The compensation pmos**, measured
without it at 12 mA: AM-PM 2.25 / 3.24 / 3.43 / 3.00 deg (with it 2.30 / 2.72 / 3.03 /
2.82), so at this bias it does not carry the am_pm row; it carries Psat - OP1dB (without
it 2.96 / 3.50 / 3.69 / 3.13 dB) and costs 0.3-0.7 dB of gain_ss.

### Together
The ladder alone (lever 1) put the output gates over their SOA at ff@-40C (1.676 V at 4 GHz,
the extra DC headroom of the driver's drains) and Psat - OP1dB at tt over its row (3.17 dB,
2 GHz).  The knobs measured to hold both, on the ladder model (CI short form on commit
f74de02's code with each variant's constants, 255-425 s each on 2-3 cores):

| variant | soa_vgs_n ff@-40C (V) | psat_minus_op1db tt (dB) | pae_peak tt (%) | gain_ss tt (dB) | what else |
|---|---|---|---|---|---|
| driver cascode gate 1.08 / 1.06 V (ff@-40C and ss, 2 and 4 GHz only) | 1.661 / 1.644 | - | - | - | the driver CS VDS at ss falls to 0.34 / 0.32 V (round 7), below the 0.35 V the design holds |
| driver cascode gate 1.06 V, output stage 10.5 mA | 1.63 | 3.003 | 11.02 | 10.24 | as above |
| output gate shunt 190 / 198 ohm, output stage 11 mA | 1.615 / 1.638 | 2.97 / 2.99 | 11.14 / 11.22 | 10.53 / 10.60 | the post-layout stage_gain_ss (8.42 dB at the ci size, 0.32 dB over its row) counts the shunt's power and the stage's 12 mA: estimated -0.4 dB for 190 ohm and -0.5 dB for 11 mA (the chain's gain at 11 mA) |
| output stage 10.5 mA | 1.66 | 2.84 | 11.21 | - | as above |
| tmn_is n 1.021 -> 1.000 (driver 12 / 12.5 mA) | 1.648 / 1.653 | 2.70 / 2.82 | 11.24 / 11.30 | 9.77 / 9.97 | VGS rises: the driver drains swing more |
| driver 14 / 13 / 12 mA | 1.658 / 1.646 / 1.635 | 3.14 / 3.06 / 2.86 | 11.4 / 11.3 / 11.2 | 10.5 / 10.1 / 9.7 | 12 mA: soa_vgs_n 1.67 V at ss (4 GHz) |
| **driver 12.5 mA (adopted)** | **1.640** | **2.97** | **11.24** | **9.93** | every SOA row and the CS VDS held; the output stage and its post-layout rows unchanged |

The driver at 12.5 mA (`chain.IQ_DRV`; 11.7 mA measured at tt) is adopted: it touches neither
the output stage nor the bias of the post-layout bench, and it lowers idd_q by 3 mA (24.6 /
23.2 / 24.3 / 25.5 mA at tt / ss / ss@125C / ff@-40C).  CI short form, round 7 against round 8
(`python -m padriver.flows.chain_report --short`, 425 s on 2 cores, on a netlist byte-equal
to commit ebb23d2's; CI's run of that commit holds the same figures):

| row | limit | round 7 | round 8 |
|---|---|---|---|
| pae_peak (%) | >= 15 | 12.18 / 11.10 / 5.67 / 15.47 | 11.24 / 9.71 / 4.12 / 15.50 |
| psat (dBm) | >= 10 | 10.25 / 9.80 / 8.08 / 11.38 | 10.89 / 10.36 / 8.10 / 11.95 |
| gain_ss (dB) | >= 15 | 12.52 / 11.99 / 7.51 / 15.61 | 9.93 / 9.49 / 5.16 / 12.74 |
| psat_minus_op1db (dB) | <= 3 | 2.86 / 3.23 / 3.35 / 3.24 | 2.97 / 3.48 / 3.20 / 3.70 |
| am_pm (deg) | <= 10 | 2.3 / 2.7 / 3.0 / 2.8 | 3.4 / 4.3 / 4.7 / 3.5 |
| soa_vgs_n (V) | <= 1.65 | 1.542 / 1.609 / 1.464 / 1.640 | 1.614 / 1.601 / 1.518 / 1.640 |
| soa_vds_n (V) | <= 2 | 1.728 / 1.688 / 1.634 / 1.889 | 1.977 / 1.746 / 1.696 / 1.921 |
| soa_vgs_p (V) | <= 1.65 | 1.437 / 1.385 / 1.311 / 1.600 | 1.510 / 1.363 / 1.372 / 1.600 |
| idd_q (mA) | <= 30 | 27.6 / 26.1 / 27.2 / 28.7 | 24.6 / 23.2 / 24.3 / 25.5 |
| s11 (dB) | <= -10 | -11.57 / -10.78 / -10.35 / -11.27 | -11.10 / -10.51 / -10.54 / -10.60 |

Psat now meets its row at tt, ss and ff@-40C.  PAE and the small-signal gain are lower: most of
it is the model (the derived 6 GHz winding loss the old model left out: -0.7 to -1.2 points of
PAE and -1.4 dB of gain with the round-7 design), the rest the driver's lower current that
holds the SOA on it (-0.1 to -0.4 points, -1.2 dB).  The targets of this round (pae_peak
>= 15 % at tt, ss and ff@-40C; +3 points at ss@125C) are not met: only ff@-40C meets the row.
ff@-40C's gain_ss (15.61 dB on the round-7 model) now fails it (12.74 dB): it joins the open
list, as the model correction's consequence.  Every attempt of this round is recorded with its
figures in the open list (spec/open_failures.json, `attempts`).

Power budget at tt, the PAE peak of each frequency, round 7 (commit 2fa3e76) against round 8
(commit ebb23d2's design) (mW):

| term (mW) | r7 2 GHz | r7 4 GHz | r7 6 GHz | r8 2 GHz | r8 4 GHz | r8 6 GHz |
|---|---|---|---|---|---|---|
| PAE (%) | 12.43 | 16.97 | 12.18 | 13.52 | 18.43 | 11.24 |
| Pout (fundamental) | 9.65 | 15.26 | 9.20 | 10.18 | 16.23 | 8.02 |
| PDC | 69.60 | 85.20 | 67.31 | 67.95 | 83.75 | 62.48 |
|   output stage (tap) | 43.14 | 60.94 | 42.70 | 43.88 | 62.05 | 40.71 |
|   driver | 25.62 | 23.42 | 23.77 | 23.21 | 20.84 | 20.92 |
|   bias | 0.72 | 0.72 | 0.72 | 0.73 | 0.73 | 0.73 |
| input balun | 0.42 | 0.23 | 0.55 | 0.38 | 0.23 | 0.56 |
| driver devices | 18.73 | 13.57 | 14.76 | 18.06 | 12.88 | 14.55 |
| driver RF out | 5.22 | 8.51 | 7.66 | 4.56 | 7.54 | 5.96 |
| inter-stage network | 4.08 | 4.24 | 6.18 | 2.53 | 3.17 | 4.30 |
| output-gate shunt | 2.72 | 5.27 | 2.48 | 2.54 | 4.53 | 1.87 |
| into the output gates | 0.10 | 0.39 | 0.44 | 0.10 | 0.33 | 0.29 |
| output devices | 20.98 | 25.30 | 18.16 | 24.80 | 30.92 | 20.42 |
| output-stage RF out | 17.73 | 26.87 | 20.55 | 18.05 | 29.09 | 19.63 |
| output network | 11.95 | 20.77 | 15.79 | 8.21 | 15.22 | 12.47 |
| DC I²R, windings and strap | 6.32 | 10.67 | 5.98 | 1.85 | 2.97 | 1.56 |

Where the PAE goes at 6 GHz in round 8: the output stage's drains deliver 19.6 mW from 40.7 mW
of DC (48 %), the output network passes 8.0 mW of it to the load (41 %), and the driver's
20.9 mW put 6.0 mW into the inter-stage, whose windings take 4.3 mW.  Neither the gate shunt
nor the class-AB depth moves these; the next levers are the output network's efficiency at
6 GHz (the windings' Q: the conservative model's Q of 6-11 against 10-15 published for
TopMetal2 transformers), the inter-stage's self-resonance, and the chain's gain (round 9).

### The kit's SOA check (`.param SWSOA=1`)
`python scripts/kit_soa_check.py tt:4:0 ff@-40C:4:9 ss:2:6` runs chain power-sweep points (the
sweep's own bench) with the PSP models' SOA messages on and reports, per device, the largest
voltage flagged against the model card's 1.6 V.  Round 8 design (commit ebb23d2); tt 4 GHz at the PAE peak
(Pin 0 dBm), ff@-40C 4 GHz and ss 2 GHz at the sweep top (IP1dB + 10 dB):

| point | drain-bulk Vdb (cascodes) | Vds | gate-bulk Vgb (compensation pmos) | Vgs |
|---|---|---|---|---|
| tt, 4 GHz, 0 dBm | 2.27 V out / 1.95 V driver | - | - | - |
| ff@-40C, 4 GHz, 9 dBm | 2.55 V out / 2.39 V driver | 1.80 V out cascode | 1.82 V | 1.640 V out CS, 1.603 V pmos |
| ss, 2 GHz, 6 dBm | 2.45 V out / 2.23 V driver | 1.75 V out / driver cascode | - | - |

Argued, not clean: the card flags every terminal pair above 1.6 V (its header: "Maximum
drain-source voltage 1.5").  The specification's SOA rows take the process specification's
limits instead: VGS <= 1.65 V (gate oxide) and VDS <= 2.0 V (BVDSSN013); every Vgs and Vds
above stays inside them.  Vdb is the drain junction in reverse bias: a transformer-loaded
cascode drain swings to ~2 VDD by design, and the process specification's n+/p-well junction
breakdown (BVNPW 12 V) is far above it.  The pmos's Vgb exceeds its Vgs only while its
channel is inverted (gate below the n-well), where the inversion layer at the source potential
screens the oxide from the well: the oxide sees Vgs (1.60 V).  No row of the table covers Vdb
or Vgb; the check was run at these three points only, not over the whole sweep.

### Round 8: the long form, and the SOA it finds
`make chain` on the adopted design (commit f74de02; every spec corner, 2-6 GHz every 0.5 GHz,
2 dB drive steps; 1388 s on 6 cores; reports/chain), tt / ff / ss / ss@125C / ff@-40C:

| row | limit | round 7 (long form) | round 8 (long form) |
|---|---|---|---|
| gain_ss (dB) | >= 15 | 12.52 / 13.26 / 11.99 / 7.51 / 15.61 | 9.93 / 10.65 / 9.49 / 5.16 / 12.74 |
| psat (dBm) | >= 10 | 10.33 / 10.61 / 9.91 / 8.22 / 11.41 | 10.97 / 11.10 / 10.39 / 8.17 / 12.08 |
| psat_minus_op1db (dB) | <= 3 | 2.68 / 2.77 / 3.14 / 3.15 / 3.08 | 2.82 / **3.08** / 3.16 / 3.10 / 3.54 |
| pae_peak (%) | >= 15 | 12.2 / 12.4 / 11.2 / 5.7 / 15.6 | 11.34 / 12.16 / 9.82 / 4.36 / 15.55 |
| am_pm (deg) | <= 10 | 4.9 / 5.1 / 5.1 / 3.1 / 6.6 | 5.0 / 5.5 / 4.9 / 4.8 / 6.6 |
| soa_vgs_n (V) | <= 1.65 | 1.566 / 1.521 / 1.618 / 1.503 / 1.623 | 1.621 / 1.573 / **1.656** / 1.595 / **1.684** |
| soa_vds_n (V) | <= 2 | 1.80 / 1.82 / 1.78 / 1.68 / 1.97 | 1.93 / 1.96 / 1.89 / 1.70 / **2.10** |
| soa_vgs_p (V) | <= 1.65 | 1.47 / 1.52 / 1.39 / 1.36 / 1.57 | 1.53 / 1.57 / 1.43 / 1.36 / 1.63 |
| idd_q (mA) | <= 30 | 27.6 / 29.6 / 26.1 / 27.2 / 28.7 | 24.6 / 26.5 / 23.2 / 24.3 / 25.5 |

**The long form breaks three SOA figures that CI's short form holds**: the output CS's VGS
at ss (1.656 V) and ff@-40C (1.684 V), 4 GHz, and the driver cascode's VDS at ff@-40C
(2.095 V, 2.5 GHz), all at the top of the drive sweep.  The lower driver current lowers the
chain's gain, so IP1dB and with it the sweep top (IP1dB + 10 dB) move 2 dB up: the chain is
driven harder there (round 7: Pin 8 dBm at ff@-40C, 4 GHz; round 8: 10 dBm), and the long
form's 2 dB grid and its 2.5 / 3.5 / 4.5 GHz points find peaks the short form's 3 dB grid at
2 / 4 / 6 GHz does not sample.  The short form cannot hold these (CI measures 1.601 / 1.640 /
1.921 V there), so the open list cannot carry them: they stand in the unmet list as the part
`check:soa_long_form`, whose gate (a CI test holding the SOA rows over the long form's
frequencies and drive grid) is still to be built.  The output gates' swing at full drive needs
a limit that does not depend on the driver's gain.  Measured on the ladder model (CI short
form), the round-7 driver (16 mA) with two antiparallel stacks of three diode-connected lv nmos
across the output gates: 3 x 70 um holds soa_vgs_n at 1.57 V and soa_vds_n at 1.84 V with the
shunt kept, at pae_peak 10.99 / 9.49 / 4.00 / 15.06 % and gain_ss 10.63 / 10.15 / 5.72 /
13.47 dB, but Psat - OP1dB at tt rises to 3.29 dB (3 x 100 um: 3.33 dB), so it was not
adopted in this round; a limiter with the gain of round 9 and the compression of round 10 is
the next design step.  Psat - OP1dB at ff (3.08 dB at 2 GHz, 2.77 in round 7) fails its
row in the long form: the ladders' DC headroom raises Psat more than OP1dB there.

The chain's power budget at tt at each frequency's long-form PAE peak (`make budget`,
reports/chain/power_budget_tt_*.json) closes within 1e-5 mW at 2, 4 and 6 GHz.
