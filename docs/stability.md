# Small-signal S-parameters and stability

Bench: `src/padriver/benches/sparams.py`. Tests: `tests/test_sparams.py`.

## How the S-parameters are measured

Every RF port k gets a Thevenin source in the bench: open-circuit amplitude 2 V behind its
reference resistance Z0k (50 Ω by default, per-port values allowed). Its incident power
wave is then a_k = 1/√Z0k. One `ac` sweep per excited port (the other sources set to 0 V by
`alter` inside one `.control` block, so one deck and one kit load per corner) gives the port
voltages V_j, and for real references

    S_jk = V_j · √(Z0k / Z0j)   (j ≠ k),        S_kk = V_k − 1.

A port pin that also needs a DC voltage is fed through an ideal bias tee (1 H choke, 1 F
block); the port voltage is read on the RF side of the tee, which is one 1 F short from the
pin over the band. Other nodes in `bias` (supply, bias lines) get an ideal source to ground,
i.e. they are AC ground. These ideal elements belong to the bench, not to the block.

The default frequency axis is the log grid 0.1–20 GHz (50 points/decade) merged with the
spec's 0.5 GHz grid over 2–6 GHz. Band figures (gain, S11, S22) are the worst over every
simulated point inside 2–6 GHz, i.e. the 0.5 GHz grid plus the log points between them.

ngspice 45 also has a working `sp` analysis (`V... portnum N z0 50`). The test
`test_rc_agrees_with_abcd_and_ngspice_sp_analysis` checks that both agree with an ABCD
cascade to 1e-9. The AC form is used because its sources and bias tees are written out in
the deck and need no special port elements. (`sp dec` and `ac dec` put their points on
different grids: `ac` ends exactly at fstop, `sp` steps by 10^(1/N) from fstart.)

## Mixed mode

A differential block is a single-ended 4-port with ports (in_p, in_n, out_p, out_n). It is
converted with `skrf.Network.se2gmm(p=2)` to mixed-mode ports [d1, d2, c1, c2]:
differential reference 2·Z0 = 100 Ω, common-mode reference Z0/2 = 25 Ω. The four 2×2
blocks are

| block | meaning |
|---|---|
| Sdd | differential response to a differential drive (gain, match of the wanted mode) |
| Scc | common-mode response to a common-mode drive |
| Sdc | differential response to a common-mode drive (mode conversion) |
| Scd | common-mode response to a differential drive (mode conversion) |

For a perfectly symmetric circuit Sdc = Scd = 0 and the two modes are independent circuits
(the half circuit with the symmetry plane at AC ground for the differential mode, open for
the common mode).

## Stability figures (per frequency, 2-port S)

    Δ   = S11·S22 − S12·S21
    K   = (1 − |S11|² − |S22|² + |Δ|²) / (2·|S12·S21|)              (Rollett)
    μ   = (1 − |S11|²) / (|S22 − Δ·S11*| + |S12·S21|)               (Edwards–Sinsky, load side)
    μ'  = (1 − |S22|²) / (|S11 − Δ·S22*| + |S12·S21|)               (source side)
    B1  = 1 + |S11|² − |S22|² − |Δ|²

The 2-port is unconditionally stable (no passive source and load make it oscillate) when
μ > 1 — equivalently μ' > 1, or K > 1 together with |Δ| < 1. μ is the distance from the
centre of the Smith chart to the nearest unstable load reflection, so its size also says
how much margin there is, which K alone does not. All of them presume that the 2-port
itself has no right-half-plane poles when terminated in its reference impedances (Rollett's
proviso); a circuit that oscillates on its own with 50 Ω terminations shows up as a
non-converging or absurd op/AC result instead, and needs a transient or pole-zero check.

Two boundary cases are exact and worth knowing when reading a curve:

- a passive network has μ ≥ 1; a network whose loss is only in series (e.g. a series
  resistor) sits exactly on μ = 1 (an open source termination makes the output look open);
- a unilateral block (S12 = 0) has μ = 1/|S22|: stable when its output reflection is < 1.

## What the bench reports (rows of spec/spec.json)

| figure | definition | band | row |
|---|---|---|---|
| gain | min of 20·log10\|S21\| (SE 2-port) or \|Sdd21\| (differential) | 2–6 GHz | `gain_ss` |
| input match | max of \|S11\| or \|Sdd11\| in dB | 2–6 GHz | `s11` |
| output match | max of \|S22\| or \|Sdd22\| in dB | 2–6 GHz | `s22_dd` |
| differential-mode stability | min μ of S (SE) or Sdd | 0.1–20 GHz | `stab_mu_dm` |
| common-mode stability | min μ of Scc (differential blocks only) | 0.1–20 GHz | `stab_mu_cm` |
| supply | the VDD the bench applied (when given) | — | `vdd` |

The JSON summary `<block>_sparams.json` also keeps min μ', min K, max |Δ| (dm), min K (cm),
max |Scc11|, max |Scc22|, reverse isolation max |S12| (2–6 GHz) and the largest mode
conversion max(|Sdc|, |Scd|) over 0.1–20 GHz, each with the frequency of its worst point.
Curves per corner are in `<block>_sparams_<corner>.csv`, Touchstone files in
`<block>_<corner>.sNp`, plots in `<block>_sparams.png` (|S21|, |S11|, |S22|) and
`<block>_stability.png` (μ dm, K dm, μ cm).

## Why the common mode needs its own check

A differential amplifier is two circuits: the differential half circuit that carries the
signal and the common-mode circuit that the differential checks never excite. The
common-mode circuit sees different impedances at the same nodes — transformer centre taps,
supply and bias lines, the tail or source node — and a common-mode loop through these can
have gain and oscillate while Sdd looks perfectly stable. The reference thesis (*Power
amplifiers for next-generation WLAN*, section 5.4, the 60 GHz PA with synthesized TMNs)
makes this point in practice: it
feeds the gate bias through resistors and the secondary winding rather than through the
transformer centre taps: "the common mode stability of the PA is improved by keeping the
center-taps of transformers floating in the PA's inter-stage matching networks" — the
centre-tap impedance only exists in the common mode. (Its differential stability comes from
Cgd neutralization, same section.) So the driver must have μ > 1 in both modes over 0.1–20 GHz.

Strictly, the mixed-mode 4-port is unconditionally stable only if every passive
termination of all four mixed-mode ports is stable; the separate Sdd and Scc tests are
exact only when the cross-mode terms vanish. The bench therefore reports the largest
|Sdc|, |Scd| beside μ_dm and μ_cm: with layout-symmetric blocks these sit tens of dB below
the in-mode terms and the two 2-port tests are the meaningful ones; a large conversion
term (mismatch, asymmetric layout, a single-ended bias line on one leg) is the flag that the
two modes must be analysed together (e.g. a 4-port μ or a normalized-determinant-function
check). The terminations in the mixed-mode analysis are the reference impedances: the
common mode sees 25 Ω at every port, whereas the transformers present their own
common-mode impedance (nearly open at a floating winding, the decoupling network at a
centre tap) — the common-mode result of a bare block is a check of the block, and the chain
with its transformers must be run again.
