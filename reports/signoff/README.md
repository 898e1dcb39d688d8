# Sign-off of `pa_output_stage`

Written by `make signoff` (python -m padriver.flows.signoff report) from the run folders under build/.  The ci size is what CI runs (tests/conftest.py: stage_ci); the full size is the design's.

## ci size

- area 9136 µm² (bounding box (-79.64,-15.335;82.24,41.105) µm), guard rings asserted on the GDS; picture `pa_output_stage_ci.png`
- dummy fingers per row: {'cs': 6, 'cas': 6, 'comp': 2}
- current density (peak drain current per side = 0.43 mA/um x CS width (VGS = 1.2 V); EM-relevant mean = peak/pi (class-AB half-sine)): peak 13.76 mA, mean 4.38 mA per side.  The limits are the process specification's DC electromigration limits (section 2.15, 11 years at 105 °C); a class-AB drain current's electromigration figure is its mean, so a 'no' under peak alone marks a pitch-bound Metal2 stub whose mean is within (layout/output_stage.py module note)

| conductor | peak mA | mean mA | limit mA | peak within | mean within |
|---|---|---|---|---|---|
| S/D column Cont (6 per 2 um finger) | 1.72 | 0.55 | 1.8 | yes | yes |
| S/D column Via1/Via2 | 1.72 | 0.55 | 2.0 | yes | yes |
| CS drain stub Metal2 0.36 um (in the row) | 1.72 | 0.55 | 0.72 | no | yes |
| CS drain stub Metal2 0.78 um (beyond the row) | 1.72 | 0.55 | 1.56 | no | yes |
| cascode source stub Metal2 0.36 um (in the row) | 1.25 | 0.4 | 0.72 | no | yes |
| S/D column Metal1 0.29 um (between Cont and Via1) | 0.34 | 0.11 | 0.36 | yes | yes |
| out band Via3/Via4 arrays, one A island | 6.88 | 2.19 | 10.8 | yes | yes |
| out band TopVia1 row, one A island | 6.88 | 2.19 | 9.8 | yes | yes |
| outp TopMetal2 2.5 um (half a side) | 6.88 | 2.19 | 40.0 | yes | yes |
| outn TopMetal1 2.5 um (half a side) | 6.88 | 2.19 | 37.5 | yes | yes |
| vss band Via3/Via4 arrays (both sides) | 27.52 | 8.76 | 50.4 | yes | yes |
| vss band TopVia1 row (both sides) | 27.52 | 8.76 | 53.2 | yes | yes |
| vss TopMetal1+2 2.5 um (both sides) | 27.52 | 8.76 | 77.5 | yes | yes |

| step | verdict | figures | run time s |
|---|---|---|---|
| DRC | clean | 862 rules, 0 items | 33.58 |
| LVS | match | 8/8 pins | 8.44 |
| PEX | ok | 1841 R, 8518 C (259.7 fF) after TICER (tau 0.1ps; before: 4932 R, 10022 C), 109 devices | 152.38 |

Post-layout bench (`postlayout_ci/`):

delta = extracted - schematic.

| corner | figure | unit | schematic | extracted | delta |
|---|---|---|---|---|---|
| tt | gate bias at the design Iq | V | 0.596 | 0.597 | 0.001 |
| tt | drain current at the schematic's vg (full size) | mA | 12.000 | 11.879 | -0.121 |
| tt | G_T small signal, 2 GHz | dB | 10.838 | 10.578 | -0.260 |
| tt | G_T small signal, 4 GHz | dB | 10.323 | 9.541 | -0.782 |
| tt | G_T small signal, 6 GHz | dB | 9.004 | 7.653 | -1.351 |
| tt | G_T from AC (check), 2 GHz | dB | 10.816 | 10.561 | -0.255 |
| tt | G_T from AC (check), 4 GHz | dB | 10.315 | 9.539 | -0.777 |
| tt | G_T from AC (check), 6 GHz | dB | 9.006 | 7.660 | -1.345 |
| tt | G_T from AC, unreduced extraction, 2 GHz | dB | - | 10.561 | - |
| tt | G_T from AC, unreduced extraction, 4 GHz | dB | - | 9.539 | - |
| tt | G_T from AC, unreduced extraction, 6 GHz | dB | - | 7.660 | - |
| tt | G_chain small signal, 2 GHz | dB | 8.495 | 8.426 | -0.069 |
| tt | G_chain small signal, 4 GHz | dB | 9.110 | 8.792 | -0.318 |
| tt | G_chain small signal, 6 GHz | dB | 9.028 | 8.231 | -0.797 |
| tt | C_in per side, 2 GHz (full size) | fF | 602.308 | 722.678 | 120.369 |
| tt | C_in per side, 4 GHz (full size) | fF | 600.582 | 717.604 | 117.022 |
| tt | C_in per side, 6 GHz (full size) | fF | 594.784 | 706.019 | 111.235 |
| tt | R_in differential, 2 GHz (full size) | ohm | 963.073 | 897.859 | -65.214 |
| tt | R_in differential, 4 GHz (full size) | ohm | 760.226 | 610.121 | -150.105 |
| tt | R_in differential, 6 GHz (full size) | ohm | 565.977 | 401.987 | -163.990 |
| tt | Psat, 4 GHz (full size) | dBm | 15.977 | 15.636 | -0.341 |
| tt | OP1dB, 4 GHz (full size) | dBm | 15.084 | 14.862 | -0.221 |
| tt | Psat - OP1dB, 4 GHz | dB | 0.894 | 0.774 | -0.120 |
| tt | peak PAE, 4 GHz | % | 50.861 | 48.369 | -2.492 |
| tt | AM-PM up to OP1dB, 4 GHz | deg | 2.298 | 4.506 | 2.209 |
| tt | peak VGS (abs) nmos, 4 GHz sweep | V | 1.471 | 1.422 | -0.049 |
| tt | peak VGD (abs) nmos, 4 GHz sweep | V | 1.352 | 1.422 | 0.069 |
| tt | peak VDS (abs) nmos, 4 GHz sweep | V | 1.439 | 1.411 | -0.029 |
| tt | peak VGS (abs) pmos, 4 GHz sweep | V | 1.349 | 1.283 | -0.066 |
| tt | peak VGD (abs) pmos, 4 GHz sweep | V | 1.349 | 1.283 | -0.066 |
| tt | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |

## full size

- area 20765 µm² (bounding box (-182.66,-15.335;185.26,41.105) µm), guard rings asserted on the GDS; picture `pa_output_stage_full.png`
- dummy fingers per row: {'cs': 6, 'cas': 6, 'comp': 2}
- current density (peak drain current per side = 0.43 mA/um x CS width (VGS = 1.2 V); EM-relevant mean = peak/pi (class-AB half-sine)): peak 129.0 mA, mean 41.06 mA per side.  The limits are the process specification's DC electromigration limits (section 2.15, 11 years at 105 °C); a class-AB drain current's electromigration figure is its mean, so a 'no' under peak alone marks a pitch-bound Metal2 stub whose mean is within (layout/output_stage.py module note)

| conductor | peak mA | mean mA | limit mA | peak within | mean within |
|---|---|---|---|---|---|
| S/D column Cont (6 per 2 um finger) | 1.72 | 0.55 | 1.8 | yes | yes |
| S/D column Via1/Via2 | 1.72 | 0.55 | 2.0 | yes | yes |
| CS drain stub Metal2 0.36 um (in the row) | 1.72 | 0.55 | 0.72 | no | yes |
| CS drain stub Metal2 0.78 um (beyond the row) | 1.72 | 0.55 | 1.56 | no | yes |
| cascode source stub Metal2 0.36 um (in the row) | 1.15 | 0.37 | 0.72 | no | yes |
| S/D column Metal1 0.29 um (between Cont and Via1) | 0.34 | 0.11 | 0.36 | yes | yes |
| out band Via3/Via4 arrays, one A island | 64.5 | 20.53 | 88.8 | yes | yes |
| out band TopVia1 row, one A island | 64.5 | 20.53 | 96.6 | yes | yes |
| outp TopMetal2 4.5 um (half a side) | 64.5 | 20.53 | 72.0 | yes | yes |
| outn TopMetal1 4.5 um (half a side) | 64.5 | 20.53 | 67.5 | yes | yes |
| vss band Via3/Via4 arrays (both sides) | 258.0 | 82.12 | 363.6 | yes | yes |
| vss band TopVia1 row (both sides) | 258.0 | 82.12 | 396.2 | yes | yes |
| vss TopMetal1+2 8.5 um (both sides) | 258.0 | 82.12 | 263.5 | yes | yes |

| step | verdict | figures | run time s |
|---|---|---|---|
| DRC | clean | 862 rules, 0 items | 30.47 |
| LVS | match | 8/8 pins | 9.32 |
| PEX | ok | 13807 R, 72198 C (1055.9 fF) after TICER (tau 0.1ps; before: 36106 R, 79644 C), 869 devices | 4794.19 |

Post-layout bench (`postlayout_full/`):

delta = extracted - schematic.

| corner | figure | unit | schematic | extracted | delta |
|---|---|---|---|---|---|
| tt | gate bias at the design Iq | V | 0.596 | 0.597 | 0.001 |
| tt | drain current at the schematic's vg (full size) | mA | 12.000 | 11.839 | -0.161 |
| tt | G_T small signal, 2 GHz | dB | 11.705 | 11.056 | -0.649 |
| tt | G_T small signal, 4 GHz | dB | 10.990 | 9.375 | -1.616 |
| tt | G_T small signal, 6 GHz | dB | 9.552 | 7.073 | -2.480 |
| tt | G_T from AC (check), 2 GHz | dB | 11.680 | 11.038 | -0.642 |
| tt | G_T from AC (check), 4 GHz | dB | 10.980 | 9.374 | -1.605 |
| tt | G_T from AC (check), 6 GHz | dB | 9.552 | 7.083 | -2.470 |
| tt | G_T from AC, unreduced extraction, 2 GHz | dB | - | 11.038 | - |
| tt | G_T from AC, unreduced extraction, 4 GHz | dB | - | 9.374 | - |
| tt | G_T from AC, unreduced extraction, 6 GHz | dB | - | 7.083 | - |
| tt | G_chain small signal, 2 GHz | dB | 9.372 | 8.855 | -0.517 |
| tt | G_chain small signal, 4 GHz | dB | 9.811 | 8.236 | -1.575 |
| tt | G_chain small signal, 6 GHz | dB | 9.614 | 6.690 | -2.924 |
| tt | C_in per side, 2 GHz (full size) | fF | 570.206 | 671.357 | 101.151 |
| tt | C_in per side, 4 GHz (full size) | fF | 568.104 | 644.016 | 75.912 |
| tt | C_in per side, 6 GHz (full size) | fF | 562.233 | 599.486 | 37.252 |
| tt | R_in differential, 2 GHz (full size) | ohm | 5313.260 | 1663.166 | -3650.094 |
| tt | R_in differential, 4 GHz (full size) | ohm | 2183.291 | 492.430 | -1690.860 |
| tt | R_in differential, 6 GHz (full size) | ohm | 1123.392 | 240.547 | -882.845 |
| tt | Psat, 4 GHz (full size) | dBm | 16.240 | 15.540 | -0.700 |
| tt | OP1dB, 4 GHz (full size) | dBm | 15.165 | 14.729 | -0.436 |
| tt | Psat - OP1dB, 4 GHz | dB | 1.076 | 0.811 | -0.264 |
| tt | peak PAE, 4 GHz | % | 54.268 | 47.722 | -6.547 |
| tt | AM-PM up to OP1dB, 4 GHz | deg | 2.502 | 3.883 | 1.381 |
| tt | peak VGS (abs) nmos, 4 GHz sweep | V | 1.534 | 1.424 | -0.110 |
| tt | peak VGD (abs) nmos, 4 GHz sweep | V | 1.418 | 1.421 | 0.003 |
| tt | peak VDS (abs) nmos, 4 GHz sweep | V | 1.580 | 1.373 | -0.208 |
| tt | peak VGS (abs) pmos, 4 GHz sweep | V | 1.419 | 1.285 | -0.134 |
| tt | peak VGD (abs) pmos, 4 GHz sweep | V | 1.419 | 1.285 | -0.134 |
| tt | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |
| ff | gate bias at the design Iq | V | 0.535 | 0.536 | 0.001 |
| ff | drain current at the schematic's vg (full size) | mA | 12.000 | 11.838 | -0.162 |
| ff | G_T small signal, 2 GHz | dB | 11.409 | 10.762 | -0.647 |
| ff | G_T small signal, 4 GHz | dB | 10.207 | 8.669 | -1.538 |
| ff | G_T small signal, 6 GHz | dB | 9.128 | 6.777 | -2.351 |
| ff | G_T from AC (check), 2 GHz | dB | 11.378 | 10.739 | -0.639 |
| ff | G_T from AC (check), 4 GHz | dB | 10.192 | 8.665 | -1.526 |
| ff | G_T from AC (check), 6 GHz | dB | 9.125 | 6.785 | -2.340 |
| ff | G_T from AC, unreduced extraction, 2 GHz | dB | - | 10.739 | - |
| ff | G_T from AC, unreduced extraction, 4 GHz | dB | - | 8.665 | - |
| ff | G_T from AC, unreduced extraction, 6 GHz | dB | - | 6.785 | - |
| ff | G_chain small signal, 2 GHz | dB | 9.139 | 8.591 | -0.548 |
| ff | G_chain small signal, 4 GHz | dB | 9.206 | 7.584 | -1.622 |
| ff | G_chain small signal, 6 GHz | dB | 9.466 | 6.458 | -3.008 |
| ff | C_in per side, 2 GHz (full size) | fF | 607.400 | 690.265 | 82.865 |
| ff | C_in per side, 4 GHz (full size) | fF | 604.744 | 659.641 | 54.897 |
| ff | C_in per side, 6 GHz (full size) | fF | 600.066 | 614.364 | 14.298 |
| ff | R_in differential, 2 GHz (full size) | ohm | 4962.917 | 1566.835 | -3396.083 |
| ff | R_in differential, 4 GHz (full size) | ohm | 2156.478 | 472.468 | -1684.011 |
| ff | R_in differential, 6 GHz (full size) | ohm | 1095.100 | 230.338 | -864.762 |
| ff | Psat, 4 GHz (full size) | dBm | 16.484 | 15.750 | -0.734 |
| ff | OP1dB, 4 GHz (full size) | dBm | 15.802 | 15.340 | -0.462 |
| ff | Psat - OP1dB, 4 GHz | dB | 0.682 | 0.410 | -0.273 |
| ff | peak PAE, 4 GHz | % | 52.157 | 46.480 | -5.677 |
| ff | AM-PM up to OP1dB, 4 GHz | deg | 3.279 | 4.441 | 1.162 |
| ff | peak VGS (abs) nmos, 4 GHz sweep | V | 1.459 | 1.352 | -0.107 |
| ff | peak VGD (abs) nmos, 4 GHz sweep | V | 1.318 | 1.349 | 0.032 |
| ff | peak VDS (abs) nmos, 4 GHz sweep | V | 1.463 | 1.288 | -0.175 |
| ff | peak VGS (abs) pmos, 4 GHz sweep | V | 1.469 | 1.336 | -0.133 |
| ff | peak VGD (abs) pmos, 4 GHz sweep | V | 1.469 | 1.336 | -0.133 |
| ff | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |
| ss | gate bias at the design Iq | V | 0.655 | 0.656 | 0.001 |
| ss | drain current at the schematic's vg (full size) | mA | 12.000 | 11.837 | -0.163 |
| ss | G_T small signal, 2 GHz | dB | 12.715 | 12.076 | -0.639 |
| ss | G_T small signal, 4 GHz | dB | 11.582 | 9.951 | -1.631 |
| ss | G_T small signal, 6 GHz | dB | 10.131 | 7.596 | -2.536 |
| ss | G_T from AC (check), 2 GHz | dB | 12.703 | 12.069 | -0.634 |
| ss | G_T from AC (check), 4 GHz | dB | 11.581 | 9.957 | -1.623 |
| ss | G_T from AC (check), 6 GHz | dB | 10.138 | 7.610 | -2.528 |
| ss | G_T from AC, unreduced extraction, 2 GHz | dB | - | 12.069 | - |
| ss | G_T from AC, unreduced extraction, 4 GHz | dB | - | 9.957 | - |
| ss | G_T from AC, unreduced extraction, 6 GHz | dB | - | 7.610 | - |
| ss | G_chain small signal, 2 GHz | dB | 10.350 | 9.861 | -0.489 |
| ss | G_chain small signal, 4 GHz | dB | 10.303 | 8.785 | -1.518 |
| ss | G_chain small signal, 6 GHz | dB | 10.045 | 7.189 | -2.856 |
| ss | C_in per side, 2 GHz (full size) | fF | 549.626 | 661.831 | 112.205 |
| ss | C_in per side, 4 GHz (full size) | fF | 546.447 | 635.007 | 88.560 |
| ss | C_in per side, 6 GHz (full size) | fF | 540.721 | 592.729 | 52.008 |
| ss | R_in differential, 2 GHz (full size) | ohm | 5642.583 | 1747.839 | -3894.743 |
| ss | R_in differential, 4 GHz (full size) | ohm | 2290.365 | 511.901 | -1778.464 |
| ss | R_in differential, 6 GHz (full size) | ohm | 1175.792 | 248.181 | -927.611 |
| ss | Psat, 4 GHz (full size) | dBm | 15.983 | 15.280 | -0.703 |
| ss | OP1dB, 4 GHz (full size) | dBm | 14.366 | 13.925 | -0.442 |
| ss | Psat - OP1dB, 4 GHz | dB | 1.617 | 1.356 | -0.261 |
| ss | peak PAE, 4 GHz | % | 54.396 | 47.470 | -6.926 |
| ss | AM-PM up to OP1dB, 4 GHz | deg | 2.161 | 3.139 | 0.978 |
| ss | peak VGS (abs) nmos, 4 GHz sweep | V | 1.608 | 1.496 | -0.112 |
| ss | peak VGD (abs) nmos, 4 GHz sweep | V | 1.503 | 1.493 | -0.010 |
| ss | peak VDS (abs) nmos, 4 GHz sweep | V | 1.648 | 1.424 | -0.225 |
| ss | peak VGS (abs) pmos, 4 GHz sweep | V | 1.371 | 1.236 | -0.135 |
| ss | peak VGD (abs) pmos, 4 GHz sweep | V | 1.371 | 1.236 | -0.135 |
| ss | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |


## Post-layout rows on the full size (`padriver check reports/signoff/postlayout_full --bench postlayout --corner tt --corner ff --corner ss`)

(Added by hand after the run of 2026-12-17; the next `make signoff` rewrites this file.)
27 pass, 3 fail: `stage_gain_ss` (>= 8.1 dB, lowest G_chain over 2/4/6 GHz) measures 6.69 / 6.46 /
7.19 dB at tt / ff / ss, lowest at 6 GHz (schematic 9.61 / 9.47 / 10.05 dB at 6 GHz).  The ci
size passes (8.23 dB at tt).  What the extraction adds at the full size: the differential
input resistance at 6 GHz falls from 1123 to 241 ohm (tt), i.e. about 16 ohm of series
resistance per side in front of ~600 fF (15.5 ohm at 4 GHz), against ~3.5 ohm in the schematic; at the ci
size it falls only from 566 to 402 ohm (normalised).  The full-size rows are 3.7x longer and
the gate feed does not scale with them.  Psat, Psat - OP1dB, PAE and every SOA row pass at all
three corners.  Open: the full-size gate feed (strap both row ends, or a TopMetal gate bus
over the rows) and a re-run of `make signoff`.
