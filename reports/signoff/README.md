# Sign-off of `pa_output_stage`

Written by `make signoff` (python -m padriver.flows.signoff report) from the run folders under build/.  The ci size is what CI runs (tests/conftest.py: stage_ci); the full size is the design's.

## ci size

- area 8893 µm² (bounding box (-77.48,-15.335;80.08,41.105) µm), guard rings asserted on the GDS; picture `pa_output_stage_ci.png`
- dummy fingers per row: {'cs': 4, 'cas': 4, 'comp': 2}
- current density (peak drain current per side = 0.43 mA/um x CS width (VGS = 1.2 V); EM-relevant mean = peak/pi (class-AB half-sine)): peak 13.76 mA, mean 4.38 mA per side.  The limits are the process specification's DC electromigration limits (section 2.15, 11 years at 105 °C); a class-AB drain current's electromigration figure is its mean, so a 'no' under peak alone marks a pitch-bound Metal2 stub whose mean is within (layout/output_stage.py module note)

| conductor | peak mA | mean mA | limit mA | peak within | mean within |
|---|---|---|---|---|---|
| S/D column Cont (6 per 2 um finger) | 1.72 | 0.55 | 1.8 | yes | yes |
| S/D column Via1/Via2 | 1.72 | 0.55 | 2.0 | yes | yes |
| CS drain stub Metal2 0.36 um (in the row) | 1.72 | 0.55 | 0.72 | no | yes |
| CS drain stub Metal2 0.78 um (beyond the row) | 1.72 | 0.55 | 1.56 | no | yes |
| cascode source stub Metal2 0.36 um (in the row) | 1.25 | 0.4 | 0.72 | no | yes |
| S/D column Metal1 0.29 um (between Cont and Via1) | 0.34 | 0.11 | 0.36 | yes | yes |
| out band Via3/Via4 arrays, one side | 13.76 | 4.38 | 19.2 | yes | yes |
| out band TopVia1 row, one side | 13.76 | 4.38 | 19.6 | yes | yes |
| outp/outn TopMetal1 2.5 um (half a side) | 6.88 | 2.19 | 37.5 | yes | yes |
| vss band Via3/Via4 arrays (both sides) | 27.52 | 8.76 | 44.4 | yes | yes |
| vss band TopVia1 row (both sides) | 27.52 | 8.76 | 44.8 | yes | yes |
| vss TopMetal1+2 2.5 um (both sides) | 27.52 | 8.76 | 77.5 | yes | yes |

| step | verdict | figures | run time s |
|---|---|---|---|
| DRC | clean | main 862 + antenna 31 rules, 0 items | 19.24 |
| LVS | match | 8/8 pins | 3.65 |
| PEX | ok | 2019 R, 2046 C (274.3 fF) after TICER (tau 0.1ps) and the reduction (C < 10 aF merged per net pair; TICER alone: 2019 R, 9400 C; unreduced: 5170 R, 10841 C), 105 devices | 107.92 |
| BALANCE | ok | greatest mismatch 0.618 % (in, c_wire) against 5.0 % (layout_pair_balance; per pair and term below) | - |

Balance of the differential halves on the extraction (spec row layout_pair_balance, limit 5.0 % of the pair's mean):

| pair | term | p side | n side | mismatch |
|---|---|---|---|---|
| inp/inn | c_wire | 17.17 fF | 17.06 fF | 0.618 % |
| inp/inn | a_diff | 0 um2 | 0 um2 | 0.000 % |
| inp/inn | a_gate | 5.72 um2 | 5.72 um2 | 0.000 % |
| midp/midn | c_wire | 26.32 fF | 26.38 fF | 0.226 % |
| midp/midn | a_diff | 16.56 um2 | 16.56 um2 | 0.000 % |
| midp/midn | a_gate | 0.52 um2 | 0.52 um2 | 0.000 % |
| outp/outn | c_wire | 16.93 fF | 16.94 fF | 0.102 % |
| outp/outn | a_diff | 8.36 um2 | 8.36 um2 | 0.000 % |
| outp/outn | a_gate | 0 um2 | 0 um2 | 0.000 % |

Post-layout bench (`postlayout_ci/`):

delta = extracted - schematic.

| corner | figure | unit | schematic | extracted | delta |
|---|---|---|---|---|---|
| tt | gate bias at the design Iq | V | 0.596 | 0.597 | 0.001 |
| tt | drain current at the schematic's vg (full size) | mA | 12.000 | 11.869 | -0.131 |
| tt | G_T small signal, 2 GHz | dB | 10.838 | 10.511 | -0.326 |
| tt | G_T small signal, 4 GHz | dB | 10.323 | 9.445 | -0.878 |
| tt | G_T small signal, 6 GHz | dB | 9.004 | 7.616 | -1.389 |
| tt | G_T from AC (check), 2 GHz | dB | 10.816 | 10.495 | -0.321 |
| tt | G_T from AC (check), 4 GHz | dB | 10.315 | 9.443 | -0.872 |
| tt | G_T from AC (check), 6 GHz | dB | 9.006 | 7.623 | -1.383 |
| tt | G_T from AC, unreduced extraction, 2 GHz | dB | - | 10.495 | - |
| tt | G_T from AC, unreduced extraction, 4 GHz | dB | - | 9.443 | - |
| tt | G_T from AC, unreduced extraction, 6 GHz | dB | - | 7.623 | - |
| tt | G_chain small signal, 2 GHz | dB | 8.495 | 8.423 | -0.071 |
| tt | G_chain small signal, 4 GHz | dB | 9.110 | 8.889 | -0.221 |
| tt | G_chain small signal, 6 GHz | dB | 9.028 | 8.518 | -0.511 |
| tt | C_in per side, 2 GHz (full size) | fF | 602.308 | 758.103 | 155.795 |
| tt | C_in per side, 4 GHz (full size) | fF | 600.582 | 754.709 | 154.127 |
| tt | C_in per side, 6 GHz (full size) | fF | 594.784 | 746.059 | 151.275 |
| tt | R_in differential, 2 GHz (full size) | ohm | 963.073 | 918.858 | -44.215 |
| tt | R_in differential, 4 GHz (full size) | ohm | 760.226 | 649.863 | -110.364 |
| tt | R_in differential, 6 GHz (full size) | ohm | 565.977 | 438.884 | -127.093 |
| tt | Psat, 4 GHz (full size) | dBm | 15.977 | 15.624 | -0.353 |
| tt | OP1dB, 4 GHz (full size) | dBm | 15.084 | 14.864 | -0.219 |
| tt | Psat - OP1dB, 4 GHz | dB | 0.894 | 0.760 | -0.134 |
| tt | peak PAE, 4 GHz | % | 50.861 | 48.658 | -2.203 |
| tt | AM-PM up to OP1dB, 4 GHz | deg | 2.298 | 4.196 | 1.898 |
| tt | peak VGS (abs) nmos, 4 GHz sweep | V | 1.471 | 1.408 | -0.063 |
| tt | peak VGD (abs) nmos, 4 GHz sweep | V | 1.352 | 1.408 | 0.055 |
| tt | peak VDS (abs) nmos, 4 GHz sweep | V | 1.439 | 1.405 | -0.035 |
| tt | peak VGS (abs) pmos, 4 GHz sweep | V | 1.349 | 1.268 | -0.081 |
| tt | peak VGD (abs) pmos, 4 GHz sweep | V | 1.349 | 1.268 | -0.081 |
| tt | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |

The reduction after TICER against TICER's netlist (`postlayout_ci/reduction_table.md`, tt): PASS on 37 figures; largest against its limit: rin_6GHz_ohm +0.1333 (limit 0.878) at tt.

Spec rows on this run (`padriver check postlayout_ci --bench postlayout`, corners tt): 10 pass, 0 fail, 0 missing

| row | corner | limit | measured | status |
|---|---|---|---|---|
| soa_vgs_n | tt | <= 1.65 V | 1.408 | PASS |
| soa_vgd_n | tt | <= 1.65 V | 1.408 | PASS |
| soa_vds_n | tt | <= 2 V | 1.405 | PASS |
| soa_vgs_p | tt | <= 1.65 V | 1.268 | PASS |
| soa_vgd_p | tt | <= 1.65 V | 1.268 | PASS |
| soa_vds_p | tt | <= 2.2 V | 0.0001302 | PASS |
| stage_gain_ss | tt | >= 8.1 dB | 8.423 | PASS |
| stage_psat | tt | >= 13.3 dBm | 15.62 | PASS |
| stage_psat_minus_op1db | tt | <= 3 dB | 0.7596 | PASS |
| stage_pae_peak | tt | >= 32.1 % | 48.66 | PASS |

## full size

- area 20522 µm² (bounding box (-180.5,-15.335;183.1,41.105) µm), guard rings asserted on the GDS; picture `pa_output_stage_full.png`
- dummy fingers per row: {'cs': 4, 'cas': 4, 'comp': 2}
- current density (peak drain current per side = 0.43 mA/um x CS width (VGS = 1.2 V); EM-relevant mean = peak/pi (class-AB half-sine)): peak 129.0 mA, mean 41.06 mA per side.  The limits are the process specification's DC electromigration limits (section 2.15, 11 years at 105 °C); a class-AB drain current's electromigration figure is its mean, so a 'no' under peak alone marks a pitch-bound Metal2 stub whose mean is within (layout/output_stage.py module note)

| conductor | peak mA | mean mA | limit mA | peak within | mean within |
|---|---|---|---|---|---|
| S/D column Cont (6 per 2 um finger) | 1.72 | 0.55 | 1.8 | yes | yes |
| S/D column Via1/Via2 | 1.72 | 0.55 | 2.0 | yes | yes |
| CS drain stub Metal2 0.36 um (in the row) | 1.72 | 0.55 | 0.72 | no | yes |
| CS drain stub Metal2 0.78 um (beyond the row) | 1.72 | 0.55 | 1.56 | no | yes |
| cascode source stub Metal2 0.36 um (in the row) | 1.15 | 0.37 | 0.72 | no | yes |
| S/D column Metal1 0.29 um (between Cont and Via1) | 0.34 | 0.11 | 0.36 | yes | yes |
| out band Via3/Via4 arrays, one side | 129.0 | 41.06 | 175.2 | yes | yes |
| out band TopVia1 row, one side | 129.0 | 41.06 | 191.8 | yes | yes |
| outp/outn TopMetal1 4.5 um (half a side) | 64.5 | 20.53 | 67.5 | yes | yes |
| vss band Via3/Via4 arrays (both sides) | 258.0 | 82.12 | 357.6 | yes | yes |
| vss band TopVia1 row (both sides) | 258.0 | 82.12 | 389.2 | yes | yes |
| vss TopMetal1+2 8.5 um (both sides) | 258.0 | 82.12 | 263.5 | yes | yes |

| step | verdict | figures | run time s |
|---|---|---|---|
| DRC | clean | main 862 + antenna 31 rules, 0 items | 52.91 |
| LVS | match | 8/8 pins | 9.7 |
| PEX | ok | 15735 R, 18232 C (1223.4 fF) after TICER (tau 0.1ps) and the reduction (C < 10 aF merged per net pair; TICER alone: 15735 R, 78036 C; unreduced: 38663 R, 88314 C), 865 devices | 855.89 |
| BALANCE | ok | greatest mismatch 0.063 % (in, c_wire) against 5.0 % (layout_pair_balance; per pair and term below) | - |

Balance of the differential halves on the extraction (spec row layout_pair_balance, limit 5.0 % of the pair's mean):

| pair | term | p side | n side | mismatch |
|---|---|---|---|---|
| inp/inn | c_wire | 144.8 fF | 144.7 fF | 0.063 % |
| inp/inn | a_diff | 0 um2 | 0 um2 | 0.000 % |
| inp/inn | a_gate | 52 um2 | 52 um2 | 0.000 % |
| midp/midn | c_wire | 242.6 fF | 242.7 fF | 0.024 % |
| midp/midn | a_diff | 144.2 um2 | 144.2 um2 | 0.000 % |
| midp/midn | a_gate | 0.52 um2 | 0.52 um2 | 0.000 % |
| outp/outn | c_wire | 171.1 fF | 171.2 fF | 0.044 % |
| outp/outn | a_diff | 85.12 um2 | 85.12 um2 | 0.000 % |
| outp/outn | a_gate | 0 um2 | 0 um2 | 0.000 % |

Post-layout bench (`postlayout_full/`):

delta = extracted - schematic.

| corner | figure | unit | schematic | extracted | delta |
|---|---|---|---|---|---|
| tt | gate bias at the design Iq | V | 0.596 | 0.597 | 0.001 |
| tt | drain current at the schematic's vg (full size) | mA | 12.000 | 11.834 | -0.166 |
| tt | G_T small signal, 2 GHz | dB | 11.705 | 11.244 | -0.460 |
| tt | G_T small signal, 4 GHz | dB | 10.990 | 9.902 | -1.088 |
| tt | G_T small signal, 6 GHz | dB | 9.552 | 7.881 | -1.671 |
| tt | G_T from AC (check), 2 GHz | dB | 11.680 | 11.226 | -0.454 |
| tt | G_T from AC (check), 4 GHz | dB | 10.980 | 9.899 | -1.081 |
| tt | G_T from AC (check), 6 GHz | dB | 9.552 | 7.888 | -1.664 |
| tt | G_T from AC, unreduced extraction, 2 GHz | dB | - | 11.226 | - |
| tt | G_T from AC, unreduced extraction, 4 GHz | dB | - | 9.899 | - |
| tt | G_T from AC, unreduced extraction, 6 GHz | dB | - | 7.888 | - |
| tt | G_chain small signal, 2 GHz | dB | 9.372 | 9.175 | -0.197 |
| tt | G_chain small signal, 4 GHz | dB | 9.811 | 9.365 | -0.446 |
| tt | G_chain small signal, 6 GHz | dB | 9.614 | 8.736 | -0.879 |
| tt | C_in per side, 2 GHz (full size) | fF | 570.206 | 720.426 | 150.220 |
| tt | C_in per side, 4 GHz (full size) | fF | 568.104 | 716.677 | 148.573 |
| tt | C_in per side, 6 GHz (full size) | fF | 562.233 | 707.433 | 145.200 |
| tt | R_in differential, 2 GHz (full size) | ohm | 5313.260 | 3695.094 | -1618.166 |
| tt | R_in differential, 4 GHz (full size) | ohm | 2183.291 | 1276.067 | -907.224 |
| tt | R_in differential, 6 GHz (full size) | ohm | 1123.392 | 614.712 | -508.679 |
| tt | Psat, 4 GHz (full size) | dBm | 16.240 | 15.748 | -0.492 |
| tt | OP1dB, 4 GHz (full size) | dBm | 15.165 | 14.916 | -0.249 |
| tt | Psat - OP1dB, 4 GHz | dB | 1.076 | 0.833 | -0.243 |
| tt | peak PAE, 4 GHz | % | 54.268 | 50.092 | -4.177 |
| tt | AM-PM up to OP1dB, 4 GHz | deg | 2.502 | 3.858 | 1.356 |
| tt | peak VGS (abs) nmos, 4 GHz sweep | V | 1.534 | 1.457 | -0.077 |
| tt | peak VGD (abs) nmos, 4 GHz sweep | V | 1.418 | 1.458 | 0.040 |
| tt | peak VDS (abs) nmos, 4 GHz sweep | V | 1.580 | 1.431 | -0.149 |
| tt | peak VGS (abs) pmos, 4 GHz sweep | V | 1.419 | 1.316 | -0.103 |
| tt | peak VGD (abs) pmos, 4 GHz sweep | V | 1.419 | 1.316 | -0.103 |
| tt | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |
| ff | gate bias at the design Iq | V | 0.535 | 0.536 | 0.001 |
| ff | drain current at the schematic's vg (full size) | mA | 12.000 | 11.833 | -0.167 |
| ff | G_T small signal, 2 GHz | dB | 11.409 | 10.964 | -0.445 |
| ff | G_T small signal, 4 GHz | dB | 10.207 | 9.213 | -0.994 |
| ff | G_T small signal, 6 GHz | dB | 9.128 | 7.608 | -1.520 |
| ff | G_T from AC (check), 2 GHz | dB | 11.378 | 10.940 | -0.438 |
| ff | G_T from AC (check), 4 GHz | dB | 10.192 | 9.206 | -0.986 |
| ff | G_T from AC (check), 6 GHz | dB | 9.125 | 7.613 | -1.513 |
| ff | G_T from AC, unreduced extraction, 2 GHz | dB | - | 10.940 | - |
| ff | G_T from AC, unreduced extraction, 4 GHz | dB | - | 9.206 | - |
| ff | G_T from AC, unreduced extraction, 6 GHz | dB | - | 7.612 | - |
| ff | G_chain small signal, 2 GHz | dB | 9.139 | 8.931 | -0.207 |
| ff | G_chain small signal, 4 GHz | dB | 9.206 | 8.761 | -0.446 |
| ff | G_chain small signal, 6 GHz | dB | 9.466 | 8.584 | -0.882 |
| ff | C_in per side, 2 GHz (full size) | fF | 607.400 | 739.992 | 132.591 |
| ff | C_in per side, 4 GHz (full size) | fF | 604.744 | 734.661 | 129.917 |
| ff | C_in per side, 6 GHz (full size) | fF | 600.066 | 727.147 | 127.081 |
| ff | R_in differential, 2 GHz (full size) | ohm | 4962.917 | 3482.722 | -1480.196 |
| ff | R_in differential, 4 GHz (full size) | ohm | 2156.478 | 1248.465 | -908.013 |
| ff | R_in differential, 6 GHz (full size) | ohm | 1095.100 | 598.852 | -496.248 |
| ff | Psat, 4 GHz (full size) | dBm | 16.484 | 15.970 | -0.514 |
| ff | OP1dB, 4 GHz (full size) | dBm | 15.802 | 15.435 | -0.367 |
| ff | Psat - OP1dB, 4 GHz | dB | 0.682 | 0.535 | -0.147 |
| ff | peak PAE, 4 GHz | % | 52.157 | 48.562 | -3.595 |
| ff | AM-PM up to OP1dB, 4 GHz | deg | 3.279 | 4.267 | 0.988 |
| ff | peak VGS (abs) nmos, 4 GHz sweep | V | 1.459 | 1.387 | -0.072 |
| ff | peak VGD (abs) nmos, 4 GHz sweep | V | 1.318 | 1.388 | 0.070 |
| ff | peak VDS (abs) nmos, 4 GHz sweep | V | 1.463 | 1.339 | -0.124 |
| ff | peak VGS (abs) pmos, 4 GHz sweep | V | 1.469 | 1.368 | -0.101 |
| ff | peak VGD (abs) pmos, 4 GHz sweep | V | 1.469 | 1.368 | -0.101 |
| ff | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |
| ss | gate bias at the design Iq | V | 0.655 | 0.656 | 0.001 |
| ss | drain current at the schematic's vg (full size) | mA | 12.000 | 11.832 | -0.168 |
| ss | G_T small signal, 2 GHz | dB | 12.715 | 12.254 | -0.461 |
| ss | G_T small signal, 4 GHz | dB | 11.582 | 10.461 | -1.121 |
| ss | G_T small signal, 6 GHz | dB | 10.131 | 8.387 | -1.745 |
| ss | G_T from AC (check), 2 GHz | dB | 12.703 | 12.247 | -0.456 |
| ss | G_T from AC (check), 4 GHz | dB | 11.581 | 10.465 | -1.116 |
| ss | G_T from AC (check), 6 GHz | dB | 10.138 | 8.398 | -1.740 |
| ss | G_T from AC, unreduced extraction, 2 GHz | dB | - | 12.247 | - |
| ss | G_T from AC, unreduced extraction, 4 GHz | dB | - | 10.465 | - |
| ss | G_T from AC, unreduced extraction, 6 GHz | dB | - | 8.398 | - |
| ss | G_chain small signal, 2 GHz | dB | 10.350 | 10.168 | -0.182 |
| ss | G_chain small signal, 4 GHz | dB | 10.303 | 9.880 | -0.423 |
| ss | G_chain small signal, 6 GHz | dB | 10.045 | 9.191 | -0.854 |
| ss | C_in per side, 2 GHz (full size) | fF | 549.626 | 710.244 | 160.618 |
| ss | C_in per side, 4 GHz (full size) | fF | 546.447 | 705.592 | 159.146 |
| ss | C_in per side, 6 GHz (full size) | fF | 540.721 | 697.078 | 156.357 |
| ss | R_in differential, 2 GHz (full size) | ohm | 5642.583 | 3946.638 | -1695.944 |
| ss | R_in differential, 4 GHz (full size) | ohm | 2290.365 | 1339.606 | -950.759 |
| ss | R_in differential, 6 GHz (full size) | ohm | 1175.792 | 639.724 | -536.068 |
| ss | Psat, 4 GHz (full size) | dBm | 15.983 | 15.495 | -0.488 |
| ss | OP1dB, 4 GHz (full size) | dBm | 14.366 | 14.074 | -0.292 |
| ss | Psat - OP1dB, 4 GHz | dB | 1.617 | 1.421 | -0.196 |
| ss | peak PAE, 4 GHz | % | 54.396 | 50.277 | -4.120 |
| ss | AM-PM up to OP1dB, 4 GHz | deg | 2.161 | 3.270 | 1.109 |
| ss | peak VGS (abs) nmos, 4 GHz sweep | V | 1.608 | 1.527 | -0.082 |
| ss | peak VGD (abs) nmos, 4 GHz sweep | V | 1.503 | 1.527 | 0.024 |
| ss | peak VDS (abs) nmos, 4 GHz sweep | V | 1.648 | 1.481 | -0.167 |
| ss | peak VGS (abs) pmos, 4 GHz sweep | V | 1.371 | 1.267 | -0.105 |
| ss | peak VGD (abs) pmos, 4 GHz sweep | V | 1.371 | 1.267 | -0.105 |
| ss | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |

The reduction after TICER against TICER's netlist (`postlayout_full/reduction_table.md`, tt): PASS on 37 figures; largest against its limit: rin_6GHz_ohm +0.3679 (limit 1.23) at tt.

Spec rows on this run (`padriver check postlayout_full --bench postlayout`, corners tt, ff, ss): 30 pass, 0 fail, 0 missing

| row | corner | limit | measured | status |
|---|---|---|---|---|
| soa_vgs_n | tt | <= 1.65 V | 1.457 | PASS |
| soa_vgs_n | ff | <= 1.65 V | 1.387 | PASS |
| soa_vgs_n | ss | <= 1.65 V | 1.527 | PASS |
| soa_vgd_n | tt | <= 1.65 V | 1.458 | PASS |
| soa_vgd_n | ff | <= 1.65 V | 1.388 | PASS |
| soa_vgd_n | ss | <= 1.65 V | 1.527 | PASS |
| soa_vds_n | tt | <= 2 V | 1.431 | PASS |
| soa_vds_n | ff | <= 2 V | 1.339 | PASS |
| soa_vds_n | ss | <= 2 V | 1.481 | PASS |
| soa_vgs_p | tt | <= 1.65 V | 1.316 | PASS |
| soa_vgs_p | ff | <= 1.65 V | 1.368 | PASS |
| soa_vgs_p | ss | <= 1.65 V | 1.267 | PASS |
| soa_vgd_p | tt | <= 1.65 V | 1.316 | PASS |
| soa_vgd_p | ff | <= 1.65 V | 1.368 | PASS |
| soa_vgd_p | ss | <= 1.65 V | 1.267 | PASS |
| soa_vds_p | tt | <= 2.2 V | 0.0002858 | PASS |
| soa_vds_p | ff | <= 2.2 V | 0.0002928 | PASS |
| soa_vds_p | ss | <= 2.2 V | 0.0002742 | PASS |
| stage_gain_ss | tt | >= 8.1 dB | 8.736 | PASS |
| stage_gain_ss | ff | >= 8.1 dB | 8.584 | PASS |
| stage_gain_ss | ss | >= 8.1 dB | 9.191 | PASS |
| stage_psat | tt | >= 13.3 dBm | 15.75 | PASS |
| stage_psat | ff | >= 13.3 dBm | 15.97 | PASS |
| stage_psat | ss | >= 13.3 dBm | 15.49 | PASS |
| stage_psat_minus_op1db | tt | <= 3 dB | 0.8327 | PASS |
| stage_psat_minus_op1db | ff | <= 3 dB | 0.5349 | PASS |
| stage_psat_minus_op1db | ss | <= 3 dB | 1.421 | PASS |
| stage_pae_peak | tt | >= 32.1 % | 50.09 | PASS |
| stage_pae_peak | ff | >= 32.1 % | 48.56 | PASS |
| stage_pae_peak | ss | >= 32.1 % | 50.28 | PASS |

