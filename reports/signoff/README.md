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
| DRC | clean | 862 rules, 0 items | 26.73 |
| LVS | match | 8/8 pins | 7.09 |
| PEX | ok | 2074 R, 10806 C (293.9 fF) after TICER (tau 0.1ps; before: 5384 R, 11722 C), 109 devices | 220.81 |

Post-layout bench (`postlayout_ci/`):

delta = extracted - schematic.

| corner | figure | unit | schematic | extracted | delta |
|---|---|---|---|---|---|
| tt | gate bias at the design Iq | V | 0.596 | 0.597 | 0.001 |
| tt | drain current at the schematic's vg (full size) | mA | 12.000 | 11.879 | -0.121 |
| tt | G_T small signal, 2 GHz | dB | 10.838 | 10.247 | -0.591 |
| tt | G_T small signal, 4 GHz | dB | 10.323 | 8.710 | -1.614 |
| tt | G_T small signal, 6 GHz | dB | 9.004 | 6.482 | -2.522 |
| tt | G_T from AC (check), 2 GHz | dB | 10.816 | 10.233 | -0.583 |
| tt | G_T from AC (check), 4 GHz | dB | 10.315 | 8.711 | -1.604 |
| tt | G_T from AC (check), 6 GHz | dB | 9.006 | 6.493 | -2.513 |
| tt | G_T from AC, unreduced extraction, 2 GHz | dB | - | 10.233 | - |
| tt | G_T from AC, unreduced extraction, 4 GHz | dB | - | 8.711 | - |
| tt | G_T from AC, unreduced extraction, 6 GHz | dB | - | 6.493 | - |
| tt | G_chain small signal, 2 GHz | dB | 8.495 | 8.438 | -0.057 |
| tt | G_chain small signal, 4 GHz | dB | 9.110 | 8.826 | -0.283 |
| tt | G_chain small signal, 6 GHz | dB | 9.028 | 8.284 | -0.744 |
| tt | C_in per side, 2 GHz (full size) | fF | 602.308 | 905.936 | 303.628 |
| tt | C_in per side, 4 GHz (full size) | fF | 600.582 | 901.254 | 300.672 |
| tt | C_in per side, 6 GHz (full size) | fF | 594.784 | 890.374 | 295.590 |
| tt | R_in differential, 2 GHz (full size) | ohm | 963.073 | 908.088 | -54.985 |
| tt | R_in differential, 4 GHz (full size) | ohm | 760.226 | 629.099 | -131.127 |
| tt | R_in differential, 6 GHz (full size) | ohm | 565.977 | 420.206 | -145.771 |
| tt | Psat, 4 GHz (full size) | dBm | 15.977 | 15.416 | -0.561 |
| tt | OP1dB, 4 GHz (full size) | dBm | 15.084 | 14.815 | -0.269 |
| tt | Psat - OP1dB, 4 GHz | dB | 0.894 | 0.601 | -0.292 |
| tt | peak PAE, 4 GHz | % | 50.861 | 46.912 | -3.949 |
| tt | AM-PM up to OP1dB, 4 GHz | deg | 2.298 | 4.553 | 2.256 |
| tt | peak VGS (abs) nmos, 4 GHz sweep | V | 1.471 | 1.351 | -0.120 |
| tt | peak VGD (abs) nmos, 4 GHz sweep | V | 1.352 | 1.351 | -0.002 |
| tt | peak VDS (abs) nmos, 4 GHz sweep | V | 1.439 | 1.393 | -0.047 |
| tt | peak VGS (abs) pmos, 4 GHz sweep | V | 1.349 | 1.208 | -0.141 |
| tt | peak VGD (abs) pmos, 4 GHz sweep | V | 1.349 | 1.208 | -0.141 |
| tt | peak VDS (abs) pmos, 4 GHz sweep | V | 0.000 | 0.000 | 0.000 |

Spec rows on this run (`padriver check postlayout_ci --bench postlayout`, corners tt): 10 pass, 0 fail, 0 missing

| row | corner | limit | measured | status |
|---|---|---|---|---|
| soa_vgs_n | tt | <= 1.65 V | 1.351 | PASS |
| soa_vgd_n | tt | <= 1.65 V | 1.351 | PASS |
| soa_vds_n | tt | <= 2 V | 1.393 | PASS |
| soa_vgs_p | tt | <= 1.65 V | 1.208 | PASS |
| soa_vgd_p | tt | <= 1.65 V | 1.208 | PASS |
| soa_vds_p | tt | <= 2.2 V | 0.0001112 | PASS |
| stage_gain_ss | tt | >= 8.1 dB | 8.284 | PASS |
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
| DRC | clean | 862 rules, 0 items | 74.22 |
| LVS | match | 8/8 pins | 15.33 |
| PEX | ok | 16079 R, 87663 C (1318.1 fF) after TICER (tau 0.1ps; before: 39233 R, 91512 C), 869 devices | 9554.97 |

Post-layout bench: MISSING (no signoff/postlayout_full/postlayout_table.md)

