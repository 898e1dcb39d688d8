# Output stage, schematic vs extracted, ci size (x9.375 normalised), tt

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
