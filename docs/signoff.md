# Layout sign-off: how the output stage goes from generator to post-layout figures

The path, for `pa_output_stage` now and for the driver, the bias and `pa_core` later:

| step | code | what makes it pass | what makes it an error (exit 2), never a pass |
|---|---|---|---|
| layout | `padriver.layout.output_stage` (klayout.db, SG13_dev PCells; primitives in `layout/primitives.py`) | the guard-ring assertion (`layout/checks.py`) on the GDS as written: ptap ring closed around every device and on `vss`, ntap ring closed around every PMOS, inside NWell, on `vdd` | kit or PCell library missing |
| LVS netlist | `padriver.gen.cdl` from the same Hdl21 generator as the simulation netlist, plus the layout's dummy fingers | — | a device with no LVS form |
| DRC | the kit's `run_drc.py` twice: full deck with `--no_density`, then the antenna deck with `--antenna_only` (the default run skips antenna rules) | no item in either report (`*.lyrdb`, read with an XML parser) | a run without its one report, a report for another top cell or none, a report with another number of rule categories than its deck's (main 862, antenna 31: `signoff.DRC_RULES`, counted on the tiny cell and both stage sizes), exit 1 with no item, any other exit |
| LVS | the kit's `run_lvs.py`, deep mode | exit 0 **and** "Congratulations! Netlists match." in the log **and** the layout's pins equal the schematic's ports **and** the schematic's `.SUBCKT` port order is the generator's (`gen.output_stage.PORTS`; the kit pairs pins by name, so a swap reads "match" there) | exit ≠ 0 (its summary may still say PASS), no log, no verdict or both verdicts in the log, no `.lvsdb`, no extracted netlist, no port order given |
| extraction | klayout-pex 0.6.12 (`build/venv-pex`, Python 3.12) run through `signoff/kpex_fast.py` (its netlist, faster), 2.5D RC, cmim black box, TICER, then `signoff/reduce.py` (C < 10 aF merged per net pair) | the unreduced netlist holds R and C with C on every port net; devices add up to the schematic's (MOS W, cmim area, others by count); each reduction keeps the total C, and the last every net pair's C; an ngspice operating point of the wrapped netlist | kpex exits ≠ 0 or writes no netlist (or one without R and C: `tests/test_signoff.py` runs a stand-in kpex that writes one); another kpex version than the patches were written for; run alone (`signoff pex`), no LVS match of this layout in the run folder (no `lvs.json`, not a match, or older than the GDS or CDL) |
| balance | `signoff/balance.py` on the wrapped (reduced) extraction; step `balance` of the flow | each differential pair (inp/inn, midp/midn, outp/outn) within the spec row `layout_pair_balance` (5 %, relative to the pair's mean) in each term: wiring C on the net (to every other net), S/D diffusion area (as/ad), gate area on it; the greatest mismatch is the row's figure (`balance/results_layout_balance.json`, held by the spec gate) | no extraction, no `.ENDS` (cut off), no vss port, a mid net not found as the nmos gated by its input, a term the pair must have (wiring C; gate area of the inputs; diffusion of mid and out) zero on both sides, a device without w/l, a cell without known pairs |
| post-layout bench | `padriver.benches.postlayout` | the post-layout rows of `spec/spec.json` (held by the spec gate) | a netlist given as extracted that has no parasitics, other ports, no devices |

`make signoff` runs them all on both sizes and writes `reports/signoff/` (README, signoff.json,
the pictures, `postlayout_<size>/`).  CI runs the ci size: `tests/conftest.py` (`stage_ci`)
lays it out and signs it off once per session, `tests/test_postlayout.py` runs the bench on
its extraction and leaves the result file that `flows/ci_check.py` holds at tt.

## What the extraction needed (measured on the ci-size stage)

1. **Pin shapes.**  kpex puts a port node where a label sits on a *pin* shape (`MetalN.pin`,
   datatype 2).  With text labels alone (all LVS needs) it named the net's first device
   terminal after the port: the port `inp` was one gate finger's poly end, and every other
   gate hung off that finger's 80 Ω of poly (93.8 Ω from the port to all gates shorted, 9.4 Ω
   with the pin).  Every label is now drawn with a 0.3 µm pin square (`Canvas.label`).
2. **Node names.**  kpex names unlabelled nets `$26`; ngspice reads `$26` in a `.control`
   line as a variable.  The wrapper renames `$` to `_n`.
3. **Reduction.**  The unreduced ci-size netlist has 3152 nodes, sub-milliohm via-array
   resistors and 1e-18 F nodes: a 40-period transient took minutes and, with KLU, failed
   ("Timestep too small").  kpex's own TICER (`--reduce ticer --reduce-tau 0.1p`; 0.1 ps is
   1/400 of a 24 GHz period) leaves 635 nodes with the total C kept; the same transient
   takes under a minute.  The AC gain of the reduced and the unreduced netlist agree to
   0.001 dB at 2, 4 and 6 GHz (a test holds them within 0.05 dB).
4. **`pre_layout=0` on every extracted MOS.**  The kit's MOS subcircuits default to
   `pre_layout=1`, which adds an allowance for layout overlap and fringe.  kpex writes one
   device per finger; with the default, sixteen 2 µm nmos fingers had 51.4 fF of Cgg at
   6 GHz against the schematic's w=32u ng=16 device's 39.5 fF (the allowance counted sixteen
   times).  With `pre_layout=0` they have 39.1 fF, and the extraction's wiring C comes on top.
   For the pmos the flag removes more (28.7 against 38.5 fF), so the extracted compensation
   pmos carries less than the schematic's C plus its wiring.  `tests/test_signoff.py` holds
   these figures against the kit's models.

5. **Saving every device terminal.**  The bench's SOA rows need the peak voltages of every
   extracted device, so the transient saves each device terminal (~1500 vectors at the
   full size).  Named on the `write` line as well, they exceed ngspice's argument limit
   ("write: too many args", no raw file, after the whole transient had run).  The benches
   name them once, on the `.save` card, and write with a bare `write tran.raw`
   (`tests/test_runner.py` runs 3000 vectors both ways).

## Extraction time: kpex with run-time patches

klayout-pex 0.6.12 as installed took 9555 s on the full-size stage (one core) and 197-274 s on
the ci size.  Most of it is its capacitance distribution (`ExtractionResults.summarize`),
computed three times per run, mostly clipping each capacitance's area to the Voronoi cell of
each nearby node; at the full size also a quadratic scan in its small-capacitor merge.  The
flow runs kpex through `src/padriver/signoff/kpex_fast.py` (by the extraction venv's Python),
which patches three functions at run time, no file of the package changed:

1. the distribution computed once (its three callers only read it);
2. the small-capacitor merge with an index from node to capacitors (same choice);
3. the Voronoi clipping in kpex's order, skipping each clip whose half-plane holds the
   contour's bounding box (it would return the contour unchanged) and stopping at the first
   site beyond reach in x.

Each gives kpex's own result to the bit: the patched netlists equal the stock ones, apart
from the date line, on the tiny test cell and the ci stage, both runs on one LVS result
(`tests/test_kpex_fast.py` runs stock kpex on the patched run's LVS database, `--lvsdb`, and
compares the netlists element for element within 0.1 %, and the patched functions against kpex's on
random inputs, fixed seed).  The wrapper refuses any other kpex version, or sources of the
patched functions other than those it was written for (exit 2, before extracting).
kpex's own `--threads` (FasterCap only), `--halo` and TICER's tau gave nothing.

A faster route was measured and not taken: clipping by the nearest sites first (407 s at
the full size) is the same geometry but rounds the vertices otherwise, and the mirrored
capacitors of the symmetric layout, exactly equal in kpex, come out a few ulp apart; kpex's
merge then sends a small capacitor to the other mirror: 2 of 17092 elements of the ci stage
moved 3 aF (1.7 %), against the 0.1 % the equality holds.

| size | kpex as installed | through `kpex_fast.py` | same run |
|---|---|---|---|
| ci (109 devices) | 197 s (first run today); 223 s on a loaded machine | 52-78 s (versions of the patches, lighter load); 137 s on the loaded machine, back to back with the stock run on the same core | netlist equal to the bit but the date line (`tests/test_kpex_fast.py`) |
| full (869 devices) | 9555 s (earlier session) | 859, 887 and 924 s in three runs with the machine's other cores busy (simulations, 5-8 of them); 1389 s with them oversubscribed by ~15 simulation runs (memory-bound: kpex holds 3.4 GB); 1651 s with the first exact version, without the box tests per contour (commit 7a868bc: the extraction `reports/signoff` shows) | R/C counts, total C and the multiset of element values equal across the patched versions |

All on one core (`taskset`).  The full size is still not reproducible from run to run in kpex
itself: its internal LVS runs KLayout with 22 threads (`thr`), and two extractions of the same
layout name some nets and order the ports differently (`vdd vg ...` against `vg vdd ...`);
kpex's small-capacitor merge sorts by node name, so a few aF land on other elements (same R
and C counts, same total C to 1e-12, R total within 7 ppm after TICER).  The ci size did too
once in CI (commit d9b12cd): the two cmim devices on vss came in the other order, and the
device-terminal nodes numbered in that order (`vss.P0.Metal5`, `vss.P1.Metal5`) swapped names
in 101 elements, the same circuit.  The equality is therefore held at the ci size and on the
tiny cell, with kpex's LVS run once for both.

## The reduction after TICER

TICER (kpex's `--reduce ticer`) keeps every node of degree above 5 whatever its time
constant, so the full size still had 87663 capacitors after it (5440 nodes), most of a few
aF between two nets that share a larger one.  `src/padriver/signoff/reduce.py` merges each
capacitor below 10 aF onto the largest one of the same pair of nets on one of its nodes
(kpex's own rule for its 1 aF floor, applied at 10 aF).  The capacitance between every pair
of nets is kept exactly, and the flow checks it pair by pair (`check_pair_capacitance`),
beside the total C and the devices.  The flow writes three netlists: `<top>_pex.sp` (what
the benches run), `<top>_pex_ticer.sp` (TICER alone) and `<top>_pex_unreduced.sp`.

| size | C after TICER | after the reduction | R | nodes | an extracted transient, one core |
|---|---|---|---|---|---|
| ci | 10806 | 2291 | 2074 | 699 | 81 s (TICER) -> 14-16 s |
| full | 87662 | 19658 | 16079 | 5440 | about 3500 s of CPU (TICER, the 2 and 6 GHz small-signal points) -> 550-1130 s (the 33 points at tt/ff/ss, 4 cores busy beside it) |

`make reduction` runs the bench on TICER's netlist at tt and compares every figure with the
reduced one's (`reports/signoff/postlayout_<size>/reduction_table.md`): 0.05 dB on dB figures,
0.1 deg on phases, 0.2 % of the value otherwise (voltages: or 1 mV, whichever is more, since
the compensation pmos's peak VDS is a numerical zero of ~0.1 mV).  CI holds the ci size
(`tests/test_postlayout.py`).

Measured (17 December 2026, `make reduction`'s command per size, commit 879b98d's code):
- ci size, tt: all 37 figures within their limits; the largest against its limit is R_in
  at 6 GHz, 0.23 Ω of 0.84 Ω; every gain within 0.001 dB, Psat 0.0001 dB, peak PAE 0.001
  points (`reports/signoff/postlayout_ci/reduction_table.md`).
- full size: the reduced netlist's AC G_T against kpex's unreduced netlist (TICER and the
  merge together) within 0.001 dB at 2, 4 and 6 GHz at tt, ff and ss
  (`reports/signoff/postlayout_full/postlayout_table.md`, rows "G_T from AC").
- full size, tt, the bench on TICER's netlist beside the reduced one (`make reduction`'s
  command, 11 TICER transients of ~3400-3800 s of CPU each): all 37 figures within their
  limits; the largest against its limit is R_in at 6 GHz, 0.46 Ω of 1.22 Ω; every gain
  within 0.0011 dB, Psat 0.0001 dB, OP1dB 0.0001 dB, peak PAE 0.001 points, AM-PM 0.00003
  deg (`reports/signoff/postlayout_full/reduction_table.md`).
- Again on the mirror layout (commit 93199b1's layout; `PADRIVER_JOBS=6 python -m
  padriver.benches.postlayout --size full --corners tt --reduction-check`, 3670 s on 6 cores
  at nice 5 beside two CI runs): all 37 figures within their limits; largest against its
  limit R_in at 6 GHz, 0.37 Ω of 1.23 Ω; gains within 0.0009 dB, Psat and OP1dB 0.0001 dB,
  peak PAE 0.001 points, AM-PM 0.0002 deg.  Ci size, tt: 37 within, largest R_in at 6 GHz,
  0.13 Ω of 0.88 Ω.

## Run time of the full size

Before the patches and the reduction: 9555 s of kpex and 13-20 minutes per extracted
transient (33 at tt/ff/ss).  Every ngspice analysis has a counted point limit
(`sim/ngspice.py`, `MAX_POINTS`), never a wall-clock one, so a slow machine only takes
longer.  The time of each step of `make signoff`, measured on this machine
on 17 December 2026 (commit 879b98d's code; the extraction itself from 7a868bc's, whose
netlist is the same), one size:

| step | command (`make signoff` runs each) | full size |
|---|---|---|
| layout | `python -m padriver.layout.output_stage --size full` | 2.8 s |
| DRC | `python -m padriver.flows.signoff drc --size full` | 21 s (862 rules, clean); since the antenna deck joined (mirror layout, commit 93199b1): 27.9 s beside light load, 52.9 s beside the CI run (862 + 31 rules, clean) |
| LVS | `python -m padriver.flows.signoff lvs --size full` | 4.8 s (match 8/8); 5.5-9.7 s with the port order (mirror layout) |
| balance | `python -m padriver.flows.signoff balance --size full` | under a second (worst 0.06 %) |
| extraction | `python -m padriver.flows.signoff pex --size full` | kpex 859-924 s on one core beside busy cores, 1389 s oversubscribed (see above), then the three wraps, the checks and an ngspice op 49 s |
| post-layout bench | `PADRIVER_JOBS=4 python -m padriver.benches.postlayout --size full --corners tt,ff,ss` | 8379 s = 140 min on 4 cores: 33 extracted transients of 550-1130 s each, 3 DC sweeps at once, the AC check on the reduced and the unreduced netlist (~4 min per corner); the mirror layout (commit 93199b1's layout, 865 devices, 15735 R / 18232 C): 4293 s = 72 min on 4 cores at nice 5, beside one CI run and the ci-size benches, extracted part 3930 s |
| check, report | `padriver check ...`, `python -m padriver.flows.signoff report` | seconds |

About 2.6 hours on 4 cores, over the 2-hour goal.  The bench ran at nice 10 beside the
TICER bench of the reduction check (11 runs) and two CI runs, a memory-bound load that made
every run slower (the same extraction took 859 s and 1389 s under two loads); the same
transients took 550-630 s while the machine was less loaded.  Fewer drive points were not
tried: each point moves a figure (the three lowest set OP1dB's reference, the top ones Psat,
PAE and the SOA peaks).

## The gate feed at full size

The first layout fed each side's CS gates from one end of a 0.8 µm Metal3 bus (231 µm at full
size) with a Metal2 drop every 6 µm. The full size then lost 2.5-2.9 dB of G_chain at 6 GHz:
6.69/6.46/7.19 dB at tt/ff/ss against 8.1. An R-only extraction (kpex `--mode R`; about a
minute) found the cause: about 12 Ω in series with each side's ~550 fF of gate. Scaling one
layer's resistors at a time, in AC, showed where it sat: along the bus, in the vias (9 Ω each
in kpex's table) and in the drops. The layout now has:
- a drop every 2.5 µm;
- over each slot, a Metal4-5 plate of that slot's gate net, joined by Via3 to its own bus
  only;
- feeds into the plates' centres (since the mirror layout below: each pin by a TopMetal1
  trunk and feeder to a Metal5 riser into its own plate; before it, inn by a Metal5 trunk
  and inp by a TopMetal1 feeder to both A plates).

Each side has about 1.3 Ω left, and the R-only differential R_in at 6 GHz is 766 Ω against
the schematic's 1123 Ω. The cascode gates' 0.3 µm Metal1 strap (~100 Ω end to end) now has a
Metal2-5 bus over it.

## The antenna rule and the balanced halves

**Antenna.**  The kit's antenna deck runs only when asked (`--antenna`/`--antenna_only`); the
flow now runs it after the main deck on both sizes (`signoff.DRC_MODES`).  On the ci size it
found 92 items, Ant.b_TopMetal1 and Ant.b_TopMetal2 on the 46 cascode gates: their net has no
diffusion (a cmim plate and an rppd besides the gates), and the cumulative metal area over the
gate area passed 200 once the cap's TopMetal1 plate joined in.  The layout now joins the gcas
bus to the cap's plate over a TopMetal2 jumper (the bus's stack goes up to TopMetal2 and lands
on the plate through TopVia2): while TopMetal1 is etched the plate is not on the gates' net.
0 items at both sizes; the full size had none before either (larger gate area).

**Balance.**  The first layouts were common-centroid rows, A | B B | A per pair (A = side p).
That joins the two A units across the middle (a Metal5 bridge between the A mid sheets, outp
on TopMetal2 over outn, inp on a TopMetal1 feeder to both A plates) and, with an odd number of
fingers per unit, puts the only dummy finger beside a drain on side p (ci: two dummies on
outp, none on outn).  The balance check (`signoff/balance.py`, spec row
`layout_pair_balance`: each pair's wiring C, diffusion area and gate area within 5 % of their
mean) on the ci extraction of that layout:

| pair | wiring C p / n | mismatch | diffusion p / n | mismatch |
|---|---|---|---|---|
| inp/inn | 28.76 / 23.08 fF | 21.9 % | - | - |
| midp/midn | 31.30 / 27.31 fF | 13.6 % | 16.56 / 16.56 µm² | 0 % |
| outp/outn | 21.93 / 17.37 fF | 23.2 % | 10.48 / 8.36 µm² | 22.5 % |

The stage is now laid out as two mirror images about x = 0: one island per side and row (two
units sharing the middle column, both island ends sources, so the dummies sit on midp/midn and
vss alike), the B island the A island's mirror image, each side's mid sheet, output band
(TopMetal1, pin at its centre), input bus, plate and feed its own.  Two common nets reach one
side only, and each got a stub of the same shape on the other side: the vcomp riser and its
Metal2 bar (crossing the inp bus; 0.60 fF more on inp than inn without the stub) and the vdd
Metal4 run under the inp riser (0.66 fF).  Measured (`python -m padriver.flows.signoff all
--size ci|full`, commit 93199b1's layout):

| size | in: wiring C | mid: wiring C | out: wiring C | diffusion, gate area | worst |
|---|---|---|---|---|---|
| ci | 17.17 / 17.06 fF (0.62 %) | 26.32 / 26.38 fF (0.23 %) | 16.93 / 16.94 fF (0.10 %) | equal | 0.62 % |
| full | 144.8 / 144.7 fF (0.06 %) | 242.6 / 242.7 fF (0.02 %) | 171.1 / 171.2 fF (0.04 %) | equal | 0.06 % |

What the mirror layout gives up is common centroid's cancelling of a linear gradient across
the row; the two halves sit side by side with 3 µm between them at the centre.  It also has 4
dummy fingers fewer (865 devices at full size, 105 at ci, against 869 and 109).

**Post-layout figures on the mirror layout, beside the previous layout's.**  Full size:
`PADRIVER_JOBS=4 python -m padriver.benches.postlayout --size full --corners tt,ff,ss --out
reports/signoff/postlayout_full` on the extraction of `python -m padriver.flows.signoff all
--size full` (commit 93199b1's layout); before: the same command on commit 879b98d's layout
(`reports/signoff/postlayout_full` at commit 75e1d3b).  Extracted figures:

| figure | unit | tt before | tt now | ff before | ff now | ss before | ss now |
|---|---|---|---|---|---|---|---|
| G_chain 2 GHz | dB | 9.19 | 9.18 | 8.94 | 8.93 | 10.2 | 10.2 |
| G_chain 4 GHz | dB | 9.33 | 9.37 | 8.74 | 8.76 | 9.85 | 9.88 |
| G_chain 6 GHz (stage_gain_ss, >= 8.1) | dB | 8.63 | 8.74 | 8.49 | 8.58 | 9.08 | 9.19 |
| G_T 6 GHz (transient) | dB | 7.10 | 7.88 | 6.84 | 7.61 | 7.60 | 8.39 |
| G_T 6 GHz (AC check) | dB | 7.11 | 7.89 | 6.85 | 7.61 | 7.61 | 8.40 |
| C_in per side, 4 GHz | fF | 816 | 717 | 835 | 735 | 805 | 706 |
| R_in differential, 6 GHz | ohm | 609 | 615 | 595 | 599 | 632 | 640 |
| Psat 4 GHz (>= 13.3) | dBm | 15.63 | 15.75 | 15.84 | 15.97 | 15.38 | 15.49 |
| OP1dB 4 GHz | dBm | 14.88 | 14.92 | 15.48 | 15.43 | 14.23 | 14.07 |
| Psat - OP1dB (<= 3) | dB | 0.75 | 0.83 | 0.36 | 0.53 | 1.15 | 1.42 |
| peak PAE (>= 32.1) | % | 48.8 | 50.1 | 47.5 | 48.6 | 48.6 | 50.3 |
| AM-PM to OP1dB | deg | 4.16 | 3.86 | 4.55 | 4.27 | 3.58 | 3.27 |
| peak VGS nmos (<= 1.65) | V | 1.42 | 1.46 | 1.35 | 1.39 | 1.49 | 1.53 |
| peak VDS nmos (<= 2.0) | V | 1.43 | 1.43 | 1.33 | 1.34 | 1.48 | 1.48 |

All 30 post-layout rows pass at the three corners (`padriver check
reports/signoff/postlayout_full --bench postlayout --corner tt --corner ff --corner ss`).  The
input carries about 100 fF less per side (the TopMetal1 feeder across the whole row and the
Metal5 bridge are gone), which is most of the 0.8 dB of G_T at 6 GHz; Psat - OP1dB grows by
0.1-0.3 dB and the peak VGS by 0.04 V.  Ci size, tt (`reports/signoff/postlayout_ci`, before:
at commit 75e1d3b): G_chain 8.44/8.83/8.29 -> 8.42/8.89/8.52 dB at 2/4/6 GHz, G_T 6 GHz 6.48
-> 7.62 dB, C_in 901 -> 755 fF, Psat 15.42 -> 15.62 dBm, PAE 46.9 -> 48.7 %, Psat - OP1dB
0.60 -> 0.76 dB; the reduction check: 37 figures within their limits (largest against its
limit: R_in 6 GHz, 0.13 of 0.88 ohm).

The planted cases: `tests/test_balance.py` holds each pair and term, each side, just past
and just inside the limit on small netlists and on copies of the ci extraction, and one layout
copy (`tests/layout_faults.py` `widen`) with outp's output band 1.5 µm taller and inn's trunk
4.7 µm wider, extracted like the design: out 5.82 %, in 5.11 %, mid untouched 0.21 %.

## The two sizes

CI lays out about one tenth of the widths (`OutputStageParams` at the `ci` size, even finger
counts, the same passives) and runs the bench scaled: source and load × k, Iq / k, powers
+10 log10 k dB (k = 9.375).  The passives that stay at full value (5 kΩ gate feeds, the
v_comp divider) make the ci stage read 0.3–1.1 dB low in the schematic already.  The full
size is run by `make signoff` at tt, ff and ss.
