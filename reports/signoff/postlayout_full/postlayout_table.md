# Output stage, schematic vs extracted, full size (x1 normalised), tt, ff, ss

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
