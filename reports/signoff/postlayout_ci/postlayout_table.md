# Output stage, schematic vs extracted, ci size (x9.375 normalised), tt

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
