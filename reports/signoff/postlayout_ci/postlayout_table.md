# Output stage, schematic vs extracted, ci size (x9.375 normalised), tt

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
