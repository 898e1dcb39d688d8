# Two-stage cascade and centre-tap relations (hand analysis)

Code: `src/padriver/hand/cascade.py`, `src/padriver/hand/centretap.py`,
`src/padriver/benches/fft.py`. Tests: `tests/test_cascade.py`, `tests/test_centretap.py`,
`tests/test_cascade_spice.py`. Source: the reference thesis (*Power amplifiers for
next-generation WLAN*), sections 4.2–4.3 and 5.2.1. The equation text did not survive
extraction, so the forms below are derived again here and checked against the numbers the
thesis quotes.

## PAE of a driver plus an output stage (eq. 5.1)

Stage *i* has linear power gain G_i and PAE_i = (P_out,i − P_in,i)/P_DC,i. With input power
P_in, stage 1 delivers P1 = G1·P_in and the PA delivers P_out = G1·G2·P_in, so

    P_DC1 = P_in (G1 − 1) / PAE1
    P_DC2 = P_in G1 (G2 − 1) / PAE2
    PAE_PA = (P_out − P_in)/(P_DC1 + P_DC2)
           = (G1 G2 − 1) / [ (G1 − 1)/PAE1 + G1 (G2 − 1)/PAE2 ]

P_in cancels exactly, so this is no approximation. Thesis check: GP1 = 10 dB, GP2 = 6 dB,
PAE1 = 5.7 %, PAE2 = 30 % gives 15.09 % (thesis: 15 %). Limits: equal stage PAEs give that
same PAE; the total always lies between PAE1 and PAE2; a low GP2 makes the driver's PAE
weigh more (the thesis's argument for mm-wave PAs).

Inputs: PAE in (0, 1] and gain > 0 dB (a stage with positive PAE must have gain).

## OP1dB of the cascade (eq. 5.2)

    1/OP1dB,PA = 1/(OP1dB,1 · GP2) + 1/OP1dB,2        (linear powers, GP2 small-signal)

Each stage's compression is referred to the output and added as for cascaded intercept
points. It assumes the two stages compress independently and each only a little at the
cascade's 1-dB point, so it is an approximation.

## Behavioural chain in ngspice (`tests/test_cascade_spice.py`)

Two tanh stages (12.0 dB and 8.0 dB, 50 Ω interfaces, DC block, supply current
iq + kd·|v_th| from a 1.2 V source), 4 GHz sine, drive swept in 1 dB steps. Powers from a
coherent FFT of the last 8 periods, checked against the 8 before (relative 1e-3).
Measured (one run, all three decks together ~2 s):

| quantity | chain (measured) | formula from stage figures |
|---|---|---|
| PAE, near-linear drive (stage 1 < 0.05 dB compressed) | — | error < 2e-4 relative |
| PAE at chain peak (P_in = 0 dBm) | 25.3 % | 26.3 % (+3.8 %) |
| PAE, worst (stage 1 compressed 11 dB) | 22.8 % | 24.1 % (+5.9 %) |
| OP1dB (stages: 0.09 dBm, 12.08 dBm, GP2 = 7.95 dB) | 6.70 dBm | 6.60 dBm (−0.10 dB) |

With each stage's GP and PAE measured *inside* the chain, eq. 5.1 holds to 1e-9 at every
drive level: it is an identity in the fundamental powers. With the stages measured alone
(as one characterises blocks) the difference comes from stage 2 being driven by stage 1's
distorted output in the chain: the odd harmonics flatten its input, raise mean |v_th| and
so its DC current. Test limits: 1e-3 near-linear, 7 % overall; OP1dB within 0.5 dB and
closer than the "weaker stage sets it" estimate. A designer should read eq. 5.1 with
stand-alone stage figures as optimistic by a few per cent once the driver compresses.

## Centre-tap relations (eqs. 4.4–4.8)

Primary split at the tap into two halves L_PH coupled by k12, polarity aiding for
differential current. For differential current I through both halves in series:
V = 2 jω (L_PH + M) I, so

    LDM = 2 L_PH (1 + k12)                                   (4.4)

For common-mode current I into each drain, out at the tap, the mutual flux opposes: each
drain sees V = jω (L_PH − M) I, so per drain (common-mode half circuit)

    LCM = L_PH (1 − k12)                                     (4.5)

(thesis: L_PH = 0.82 nH, k12 = 0.5 → 2.46 nH and 0.41 nH, as quoted). Seen at the tap with
both drains tied it is L_PH(1 − k12)/2. Combining: LCM = LDM (1 − k12)/(2 (1 + k12)).

In the half circuit the tap elements carry both drains' currents, so per drain they
appear as 2·Ltap and Ctap/2. The 2nd-harmonic load per drain at the current-source
reference plane (drain capacitance included) is

    Z2nd = 1 / ( jω Cdrain + 1/( R_PH + jω LCM + 2 Z_tap ) ),
    Z_tap = (jω Ltap + Rtap) ∥ 1/(jω Ctap)

Resonances:
* tap at AC ground: f = 1/(2π √(LCM Cdrain)); the thesis's 6.44 GHz with 0.41 nH implies
  Cdrain ≈ 1.49 pF.
* eq. 4.6 (Ltap taken as open): f_P,Ctap = 1/(2π √(LCM · Cdrain(Ctap/2)/(Cdrain + Ctap/2)));
  1.49 pF, 0.5 pF → 17.0 GHz (thesis: "as high as 17 GHz"; without the factor 1/2 it would
  be 12.8 GHz, which is how the half-circuit factor was confirmed).
* exact lossless poles with Ltap (x = ω²): Cd LCM Lt Ct x² − (Lt Ct + Cd LCM + 2 Cd Lt) x + 1 = 0;
  thesis values → 2.12 GHz (below 4 GHz, as the thesis requires) and 17.8 GHz.
* eq. 4.8: f = 1/(2π √(LS' Cinter-win)); 0.2 pF and 12.2 GHz imply LS' ≈ 0.85 nH.

Target region (thesis 4.2.2), at the current-source reference plane and normalised to the
optimum fundamental load Rout: close to a short, or capacitive with |Z2nd|/Rout < 1. Coded
as `in_target`: (Im Z ≤ 0 and |Z|/Rout < 1) or |Z|/Rout ≤ 0.2 — the 0.2 radius for "close to
a short" is our reading of a drawn region. For this driver (2–6 GHz) the band is 4–12 GHz.
With the thesis values (Rout = 27 Ω, Rtap = 0.55 Ω) the model is in target from 4.48 to
beyond 14 GHz (thesis, with its layout: 4.2–12 GHz); with the tap at VDD it is not.

`z2nd` agrees with an ngspice AC of two coupled inductors plus Ltap/Ctap/Cdrain/R to
1.7e-13 relative over 1–20 GHz; the differential copy returns LDM to 1e-6.

## FFT helper (`padriver.benches.fft`)

`spectrum` resamples (cubic spline) a whole number of periods ending at the last time
point and reads DC and harmonic phasors (peak, phase referred to t = 0) from exact bins;
`steady_spectrum` repeats this on the window before and raises `NotSettledError` when they
differ by more than rtol·max|X| + atol; `power_r`, `power`, `dbm`, `p1db` build the power
figures. Bound the simulator step (tmax ≤ T0/(20·highest harmonic)).
