# The transistor-level chain (pa_chain)

Generator: `src/padriver/gen/chain.py` (Hdl21; the transformer windings are SPICE text
instantiated as Hdl21 ExternalModules because Hdl21 has no K element).  Networks:
`src/padriver/gen/matching.py`.  Benches: `src/padriver/benches/chain_benches.py`.
Report: `python -m padriver.flows.chain_report [--short]` -> `reports/chain/README.md`.

## Structure
rfin -> input balun (TM2/TM1 stacked, SE 50 ohm primary, floating secondary across the
driver gates; optional series cmim at the pad) -> driver (128/192 um per side, 12.8 mA
at 0.05 mA/um, gm ~ 44 mS per side; gate-to-gate rppd 200 ohm: the input resistance the
balun matches, and K) -> inter-stage transformer (primary centre tap at VDD feeds the
driver drains) -> 400 ohm rppd across the output gates
-> output stage (150/224 um, unchanged) -> output transformer (primary centre tap through a
trace Ltap + Rtap to VDD, Ctap cmim to vss; optional series cmim to the pad) -> rfout.
The output network is its own module `pa_outnet` (op on rfout vdd vss), instantiated by
the chain and measured alone by the gamma_opt_out bench.  Bias block (core + replicas) inside
`pa_core`; replica densities are derived from the stage quiescent currents
(10 mA output, 12.8 mA driver: 33.3 and 50 A/m) with `replica_for`; bias core `iref`
output tied to vss (50 uA).  Cascode gates from VDD through the blocks' rppd + cmim.
4 x 5 pF cmim supply decoupling.  Top ports rfin rfout vdd vss only.

## Network design (with the geometry parasitic model)
Every candidate (LTP, n) is realised as a stacked octagon (`fit_geometry`: one winding on
TM2, the other on TM1 under it, both assignments tried, track width 8-20 um, OD <= 400 um,
quarter turns, n within 5 %, highest worst Q) and evaluated in the **exact nodal solution of
its own lumped model** (`transformer.model_y`: RTP, RTS, CTP, CTS and CPS exactly as the
subcircuit places them, single-ended sides grounded), so the search and the SPICE netlist
agree by construction.  Grid: LTP 0.8-8 nH, n 0.5-2.5, shunt cmims 0-1.2 pF at both ports,
a series cmim 0-3 pF on the single-ended side of the baluns.  k = 0.80 (assumed).
* tmn_in: least worst transducer loss with |Gamma| <= -11 dB against 50 ohm || pad C,
  load = driver gates || 200 ohm.
* tmn_is: highest lowest |Zt| (drain current -> gate voltage) over 2-6 GHz, the flattest
  within 0.5 dB of it (gain_ss is the lowest gain in band, so the lowest |Zt| is the figure).
* tmn_out: least worst loss with |Gamma| <= -11 dB against the load-pull Zopt of tt, ff, ss
  (reports/loadpull/zopt.json; R and X quadratic in f through 2/4/6 GHz).
* Stage impedances: AC characterisation of the generated blocks at their chain bias
  (differential: driver gates 5.5 kohm || 103 fF without the shunt, driver drains 12 kohm
  || 62 fF, output gates 4.6 kohm || 187 fF with the compensation pmos, output drains
  72 fF), constants in gen/matching.py.

Self-resonance limit: the brief asks for ~3x the top of the band (18 GHz).  With the
lumped model's C (CTP = C_tot/6, CPS ~ 13 aF/um^2 of overlap) a stacked pair resonates at
18 GHz only up to LTP ~ 1.5 nH, and no network with LTP <= 1.5 nH matches 2 GHz (tmn_out:
-3.3 dB, tmn_in: -5 dB).  The search therefore uses **2x (12 GHz)**, stated in
`matching.SRF_MIN`; every chosen winding sits at 12.0-12.3 GHz, i.e. at that limit.

### What limits the match (measured in the model, reports/chain)
A lossless k = 0.8 transformer with shunt C at both ports reaches at best |Gamma| = -10.2 dB
against Zopt over 2-6 GHz at the three corners, with LTP ~ 7 nH (-13.3 dB with the series
cmim); the magnetising inductance must be large at 2 GHz and the leakage (1 - k^2) LTP then
dominates at 6 GHz.  With the winding Q (6-11 at 4 GHz) and the 12 GHz SRF limit (LTP <=
~3.5 nH) the best found is -6.9 dB (model) / -6.7 to -7.9 dB (SPICE).  The same holds for
tmn_in (-8.4 dB model).  Meeting -10 dB needs a higher-order network (a second resonator or
a series spiral at the pad), or k >= 0.85 from an EM-verified layout.
The inter-stage reaches |Zt| 51-200 ohm over the band (11.9 dB ripple): the driver voltage
gain is ~1.1 at the worst frequency (6 GHz) and ~4.4 at best.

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
See reports/chain/README.md.  Pass at every spec corner: vdd, idd_q (21-23.4 mA),
iref_variation, stab_mu_dm (but only 1.002-1.003, at 0.1 GHz), stab_mu_cm (1.05).
Fail: gain_ss (-4.2 to -11.7 dB worst, at 6 GHz; best in band 10.8-15.1 dB), s11 (-7.5 to
-8.5 dB), gamma_opt_out (-6.7 to -7.9 dB).  Reasons above: the two-element transformer
networks with k = 0.8, winding Q 6-11 and the SRF limit cannot hold a 3:1 band; the
inter-stage transimpedance falls to ~50 ohm at 6 GHz.  The large-signal rows come from
`padriver.benches.chain_large_signal` when that module is present.
