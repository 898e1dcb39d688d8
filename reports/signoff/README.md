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
| DRC | clean | 862 rules, 0 items | 28.04 |
| LVS | match | 8/8 pins | 6.09 |
| PEX | ok | 2074 R, 2291 C (293.9 fF) after TICER (tau 0.1ps) and the reduction (C < 10 aF merged per net pair; TICER alone: 2074 R, 10806 C; unreduced: 5384 R, 11722 C), 109 devices | 109.67 |

Post-layout bench (`postlayout_ci/`):

delta = extracted - schematic.

| corner | figure | unit | schematic | extracted | delta |
|---|---|---|---|---|---|
| tt | gate bias at the design Iq | V | 0.596 | 0.597 | 0.001 |
| tt | drain current at the schematic's vg (full size) | mA | 12.000 | 11.879 | -0.121 |
| tt | G_T small signal, 2 GHz | dB | 10.838 | 10.247 | -0.591 |
| tt | G_T small signal, 4 GHz | dB | 10.323 | 8.710 | -1.614 |
| tt | G_T small signal, 6 GHz | dB | 9.004 | 6.483 | -2.522 |
| tt | G_T from AC (check), 2 GHz | dB | 10.816 | 10.233 | -0.583 |
| tt | G_T from AC (check), 4 GHz | dB | 10.315 | 8.711 | -1.604 |
| tt | G_T from AC (check), 6 GHz | dB | 9.006 | 6.493 | -2.513 |
| tt | G_T from AC, unreduced extraction, 2 GHz | dB | - | 10.233 | - |
| tt | G_T from AC, unreduced extraction, 4 GHz | dB | - | 8.711 | - |
| tt | G_T from AC, unreduced extraction, 6 GHz | dB | - | 6.493 | - |
| tt | G_chain small signal, 2 GHz | dB | 8.495 | 8.438 | -0.057 |
| tt | G_chain small signal, 4 GHz | dB | 9.110 | 8.827 | -0.283 |
| tt | G_chain small signal, 6 GHz | dB | 9.028 | 8.285 | -0.743 |
| tt | C_in per side, 2 GHz (full size) | fF | 602.308 | 905.942 | 303.634 |
| tt | C_in per side, 4 GHz (full size) | fF | 600.582 | 901.263 | 300.681 |
| tt | C_in per side, 6 GHz (full size) | fF | 594.784 | 890.389 | 295.605 |
| tt | R_in differential, 2 GHz (full size) | ohm | 963.073 | 908.213 | -54.860 |
| tt | R_in differential, 4 GHz (full size) | ohm | 760.226 | 629.335 | -130.891 |
| tt | R_in differential, 6 GHz (full size) | ohm | 565.977 | 420.436 | -145.541 |
| tt | Psat, 4 GHz (full size) | dBm | 15.977 | 15.416 | -0.561 |
| tt | OP1dB, 4 GHz (full size) | dBm | 15.084 | 14.815 | -0.269 |
| tt | Psat - OP1dB, 4 GHz | dB | 0.894 | 0.601 | -0.292 |
| tt | peak PAE, 4 GHz | % | 50.861 | 46.913 | -3.948 |
| tt | AM-PM up to OP1dB, 4 GHz | deg | 2.298 | 4.553 | 2.255 |
| tt | peak VGS (abs) nmos, 4 GHz sweep | V | 1.471 | 1.351 | -0.120 |
| tt | peak VGD (abs) nmos, 4 GHz sweep | V | 1.352 | 1.351 | -0.002 |
| tt | peak VDS (abs) nmos, 4 GHz sweep | V | 1.439 | 1.393 | -0.047 |
| tt | peak VGS (abs) pmos, 4 GHz sweep | V | 1.349 | 1.208 | -0.141 |
| tt | peak VGD (abs) pmos, 4 GHz sweep | V | 1.349 | 1.208 | -0.141 |
| tt | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |

The reduction after TICER against TICER's netlist (`postlayout_ci/reduction_table.md`, tt): PASS on 37 figures; largest against its limit: rin_6GHz_ohm +0.2305 (limit 0.84) at tt.

Spec rows on this run (`padriver check postlayout_ci --bench postlayout`, corners tt): 10 pass, 0 fail, 0 missing

| row | corner | limit | measured | status |
|---|---|---|---|---|
| soa_vgs_n | tt | <= 1.65 V | 1.351 | PASS |
| soa_vgd_n | tt | <= 1.65 V | 1.351 | PASS |
| soa_vds_n | tt | <= 2 V | 1.393 | PASS |
| soa_vgs_p | tt | <= 1.65 V | 1.208 | PASS |
| soa_vgd_p | tt | <= 1.65 V | 1.208 | PASS |
| soa_vds_p | tt | <= 2.2 V | 0.0001103 | PASS |
| stage_gain_ss | tt | >= 8.1 dB | 8.285 | PASS |
| stage_psat | tt | >= 13.3 dBm | 15.42 | PASS |
| stage_psat_minus_op1db | tt | <= 3 dB | 0.6011 | PASS |
| stage_pae_peak | tt | >= 32.1 % | 46.91 | PASS |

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
| DRC | clean | 862 rules, 0 items | 21.08 |
| LVS | match | 8/8 pins | 4.78 |
| PEX | ok | 16079 R, 19658 C (1318.1 fF) after TICER (tau 0.1ps) and the reduction (C < 10 aF merged per net pair; TICER alone: 16079 R, 87662 C; unreduced: 39233 R, 91512 C), 869 devices | 1651.44 |

Post-layout bench (`postlayout_full/`):

delta = extracted - schematic.

| corner | figure | unit | schematic | extracted | delta |
|---|---|---|---|---|---|
| tt | gate bias at the design Iq | V | 0.596 | 0.597 | 0.001 |
| tt | drain current at the schematic's vg (full size) | mA | 12.000 | 11.839 | -0.161 |
| tt | G_T small signal, 2 GHz | dB | 11.705 | 11.049 | -0.656 |
| tt | G_T small signal, 4 GHz | dB | 10.990 | 9.374 | -1.617 |
| tt | G_T small signal, 6 GHz | dB | 9.552 | 7.105 | -2.448 |
| tt | G_T from AC (check), 2 GHz | dB | 11.680 | 11.032 | -0.648 |
| tt | G_T from AC (check), 4 GHz | dB | 10.980 | 9.373 | -1.607 |
| tt | G_T from AC (check), 6 GHz | dB | 9.552 | 7.114 | -2.439 |
| tt | G_T from AC, unreduced extraction, 2 GHz | dB | - | 11.032 | - |
| tt | G_T from AC, unreduced extraction, 4 GHz | dB | - | 9.372 | - |
| tt | G_T from AC, unreduced extraction, 6 GHz | dB | - | 7.113 | - |
| tt | G_chain small signal, 2 GHz | dB | 9.372 | 9.185 | -0.187 |
| tt | G_chain small signal, 4 GHz | dB | 9.811 | 9.334 | -0.478 |
| tt | G_chain small signal, 6 GHz | dB | 9.614 | 8.632 | -0.983 |
| tt | C_in per side, 2 GHz (full size) | fF | 570.206 | 821.038 | 250.832 |
| tt | C_in per side, 4 GHz (full size) | fF | 568.104 | 816.436 | 248.332 |
| tt | C_in per side, 6 GHz (full size) | fF | 562.233 | 805.904 | 243.670 |
| tt | R_in differential, 2 GHz (full size) | ohm | 5313.260 | 3646.785 | -1666.475 |
| tt | R_in differential, 4 GHz (full size) | ohm | 2183.291 | 1256.070 | -927.220 |
| tt | R_in differential, 6 GHz (full size) | ohm | 1123.392 | 608.936 | -514.456 |
| tt | Psat, 4 GHz (full size) | dBm | 16.240 | 15.629 | -0.612 |
| tt | OP1dB, 4 GHz (full size) | dBm | 15.165 | 14.881 | -0.284 |
| tt | Psat - OP1dB, 4 GHz | dB | 1.076 | 0.748 | -0.328 |
| tt | peak PAE, 4 GHz | % | 54.268 | 48.763 | -5.505 |
| tt | AM-PM up to OP1dB, 4 GHz | deg | 2.502 | 4.162 | 1.660 |
| tt | peak VGS (abs) nmos, 4 GHz sweep | V | 1.534 | 1.416 | -0.119 |
| tt | peak VGD (abs) nmos, 4 GHz sweep | V | 1.418 | 1.416 | -0.002 |
| tt | peak VDS (abs) nmos, 4 GHz sweep | V | 1.580 | 1.429 | -0.151 |
| tt | peak VGS (abs) pmos, 4 GHz sweep | V | 1.419 | 1.269 | -0.150 |
| tt | peak VGD (abs) pmos, 4 GHz sweep | V | 1.419 | 1.269 | -0.150 |
| tt | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |
| ff | gate bias at the design Iq | V | 0.535 | 0.536 | 0.001 |
| ff | drain current at the schematic's vg (full size) | mA | 12.000 | 11.838 | -0.162 |
| ff | G_T small signal, 2 GHz | dB | 11.409 | 10.765 | -0.644 |
| ff | G_T small signal, 4 GHz | dB | 10.207 | 8.695 | -1.512 |
| ff | G_T small signal, 6 GHz | dB | 9.128 | 6.845 | -2.284 |
| ff | G_T from AC (check), 2 GHz | dB | 11.378 | 10.743 | -0.635 |
| ff | G_T from AC (check), 4 GHz | dB | 10.192 | 8.690 | -1.502 |
| ff | G_T from AC (check), 6 GHz | dB | 9.125 | 6.852 | -2.274 |
| ff | G_T from AC, unreduced extraction, 2 GHz | dB | - | 10.743 | - |
| ff | G_T from AC, unreduced extraction, 4 GHz | dB | - | 8.690 | - |
| ff | G_T from AC, unreduced extraction, 6 GHz | dB | - | 6.851 | - |
| ff | G_chain small signal, 2 GHz | dB | 9.139 | 8.941 | -0.198 |
| ff | G_chain small signal, 4 GHz | dB | 9.206 | 8.741 | -0.465 |
| ff | G_chain small signal, 6 GHz | dB | 9.466 | 8.490 | -0.976 |
| ff | C_in per side, 2 GHz (full size) | fF | 607.400 | 840.631 | 233.231 |
| ff | C_in per side, 4 GHz (full size) | fF | 604.744 | 834.592 | 229.848 |
| ff | C_in per side, 6 GHz (full size) | fF | 600.066 | 825.748 | 225.681 |
| ff | R_in differential, 2 GHz (full size) | ohm | 4962.917 | 3445.863 | -1517.054 |
| ff | R_in differential, 4 GHz (full size) | ohm | 2156.478 | 1234.208 | -922.270 |
| ff | R_in differential, 6 GHz (full size) | ohm | 1095.100 | 594.602 | -500.498 |
| ff | Psat, 4 GHz (full size) | dBm | 16.484 | 15.837 | -0.647 |
| ff | OP1dB, 4 GHz (full size) | dBm | 15.802 | 15.476 | -0.326 |
| ff | Psat - OP1dB, 4 GHz | dB | 0.682 | 0.361 | -0.321 |
| ff | peak PAE, 4 GHz | % | 52.157 | 47.527 | -4.630 |
| ff | AM-PM up to OP1dB, 4 GHz | deg | 3.279 | 4.548 | 1.269 |
| ff | peak VGS (abs) nmos, 4 GHz sweep | V | 1.459 | 1.346 | -0.114 |
| ff | peak VGD (abs) nmos, 4 GHz sweep | V | 1.318 | 1.346 | 0.028 |
| ff | peak VDS (abs) nmos, 4 GHz sweep | V | 1.463 | 1.332 | -0.131 |
| ff | peak VGS (abs) pmos, 4 GHz sweep | V | 1.469 | 1.321 | -0.148 |
| ff | peak VGD (abs) pmos, 4 GHz sweep | V | 1.469 | 1.321 | -0.148 |
| ff | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |
| ss | gate bias at the design Iq | V | 0.655 | 0.656 | 0.001 |
| ss | drain current at the schematic's vg (full size) | mA | 12.000 | 11.837 | -0.163 |
| ss | G_T small signal, 2 GHz | dB | 12.715 | 12.060 | -0.655 |
| ss | G_T small signal, 4 GHz | dB | 11.582 | 9.929 | -1.652 |
| ss | G_T small signal, 6 GHz | dB | 10.131 | 7.599 | -2.532 |
| ss | G_T from AC (check), 2 GHz | dB | 12.703 | 12.054 | -0.649 |
| ss | G_T from AC (check), 4 GHz | dB | 11.581 | 9.935 | -1.646 |
| ss | G_T from AC (check), 6 GHz | dB | 10.138 | 7.612 | -2.526 |
| ss | G_T from AC, unreduced extraction, 2 GHz | dB | - | 12.054 | - |
| ss | G_T from AC, unreduced extraction, 4 GHz | dB | - | 9.935 | - |
| ss | G_T from AC, unreduced extraction, 6 GHz | dB | - | 7.612 | - |
| ss | G_chain small signal, 2 GHz | dB | 10.350 | 10.178 | -0.172 |
| ss | G_chain small signal, 4 GHz | dB | 10.303 | 9.846 | -0.457 |
| ss | G_chain small signal, 6 GHz | dB | 10.045 | 9.080 | -0.966 |
| ss | C_in per side, 2 GHz (full size) | fF | 549.626 | 810.864 | 261.238 |
| ss | C_in per side, 4 GHz (full size) | fF | 546.447 | 805.364 | 258.918 |
| ss | C_in per side, 6 GHz (full size) | fF | 540.721 | 795.545 | 254.824 |
| ss | R_in differential, 2 GHz (full size) | ohm | 5642.583 | 3880.917 | -1761.666 |
| ss | R_in differential, 4 GHz (full size) | ohm | 2290.365 | 1315.334 | -975.031 |
| ss | R_in differential, 6 GHz (full size) | ohm | 1175.792 | 632.309 | -543.482 |
| ss | Psat, 4 GHz (full size) | dBm | 15.983 | 15.380 | -0.603 |
| ss | OP1dB, 4 GHz (full size) | dBm | 14.366 | 14.227 | -0.139 |
| ss | Psat - OP1dB, 4 GHz | dB | 1.617 | 1.152 | -0.465 |
| ss | peak PAE, 4 GHz | % | 54.396 | 48.596 | -5.800 |
| ss | AM-PM up to OP1dB, 4 GHz | deg | 2.161 | 3.577 | 1.416 |
| ss | peak VGS (abs) nmos, 4 GHz sweep | V | 1.608 | 1.485 | -0.123 |
| ss | peak VGD (abs) nmos, 4 GHz sweep | V | 1.503 | 1.485 | -0.018 |
| ss | peak VDS (abs) nmos, 4 GHz sweep | V | 1.648 | 1.482 | -0.166 |
| ss | peak VGS (abs) pmos, 4 GHz sweep | V | 1.371 | 1.219 | -0.152 |
| ss | peak VGD (abs) pmos, 4 GHz sweep | V | 1.371 | 1.219 | -0.152 |
| ss | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |

The reduction after TICER against TICER's netlist (`postlayout_full/reduction_table.md`, tt): PASS on 37 figures; largest against its limit: rin_6GHz_ohm +0.4606 (limit 1.22) at tt.

Spec rows on this run (`padriver check postlayout_full --bench postlayout`, corners tt, ff, ss): 30 pass, 0 fail, 0 missing

| row | corner | limit | measured | status |
|---|---|---|---|---|
| soa_vgs_n | tt | <= 1.65 V | 1.416 | PASS |
| soa_vgs_n | ff | <= 1.65 V | 1.346 | PASS |
| soa_vgs_n | ss | <= 1.65 V | 1.485 | PASS |
| soa_vgd_n | tt | <= 1.65 V | 1.416 | PASS |
| soa_vgd_n | ff | <= 1.65 V | 1.346 | PASS |
| soa_vgd_n | ss | <= 1.65 V | 1.485 | PASS |
| soa_vds_n | tt | <= 2 V | 1.429 | PASS |
| soa_vds_n | ff | <= 2 V | 1.332 | PASS |
| soa_vds_n | ss | <= 2 V | 1.482 | PASS |
| soa_vgs_p | tt | <= 1.65 V | 1.269 | PASS |
| soa_vgs_p | ff | <= 1.65 V | 1.321 | PASS |
| soa_vgs_p | ss | <= 1.65 V | 1.219 | PASS |
| soa_vgd_p | tt | <= 1.65 V | 1.269 | PASS |
| soa_vgd_p | ff | <= 1.65 V | 1.321 | PASS |
| soa_vgd_p | ss | <= 1.65 V | 1.219 | PASS |
| soa_vds_p | tt | <= 2.2 V | 0.0002174 | PASS |
| soa_vds_p | ff | <= 2.2 V | 0.0002253 | PASS |
| soa_vds_p | ss | <= 2.2 V | 0.0002131 | PASS |
| stage_gain_ss | tt | >= 8.1 dB | 8.632 | PASS |
| stage_gain_ss | ff | >= 8.1 dB | 8.49 | PASS |
| stage_gain_ss | ss | >= 8.1 dB | 9.08 | PASS |
| stage_psat | tt | >= 13.3 dBm | 15.63 | PASS |
| stage_psat | ff | >= 13.3 dBm | 15.84 | PASS |
| stage_psat | ss | >= 13.3 dBm | 15.38 | PASS |
| stage_psat_minus_op1db | tt | <= 3 dB | 0.7476 | PASS |
| stage_psat_minus_op1db | ff | <= 3 dB | 0.3609 | PASS |
| stage_psat_minus_op1db | ss | <= 3 dB | 1.152 | PASS |
| stage_pae_peak | tt | >= 32.1 % | 48.76 | PASS |
| stage_pae_peak | ff | >= 32.1 % | 47.53 | PASS |
| stage_pae_peak | ss | >= 32.1 % | 48.6 | PASS |

