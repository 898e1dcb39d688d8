# Output stage, schematic vs extracted, full size (x1 normalised), tt, ff, ss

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
