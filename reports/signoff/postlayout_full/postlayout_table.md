# Output stage, schematic vs extracted, full size (x1 normalised), tt, ff, ss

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
