# The reduction after TICER, full size, tt

Reduced netlist (`build/signoff/full/pa_output_stage/pex/pa_output_stage_pex.sp`) against TICER's (`build/signoff/full/pa_output_stage/pex/pa_output_stage_pex_ticer.sp`), the same bench points; delta = reduced - TICER; limit: 0.05 dB on dB figures, 0.1 deg on phases, 0.2 % of the value otherwise (voltages: or 1 mV, whichever is more).

Verdict: PASS; largest delta against its limit: rin_6GHz_ohm at tt, 0.367855 (limit 1.22869).

| corner | figure | reduced | TICER | delta | limit | ok |
|---|---|---|---|---|---|---|
| tt | ampm_to_op1db_deg | 3.85761 | 3.85745 | 0.00016413 | 0.1 | yes |
| tt | cin_2GHz_ff | 720.426 | 720.412 | 0.0147786 | 1.44082 | yes |
| tt | cin_4GHz_ff | 716.677 | 716.661 | 0.0158729 | 1.43332 | yes |
| tt | cin_6GHz_ff | 707.433 | 707.415 | 0.0178199 | 1.41483 | yes |
| tt | g0_sweep_db | 10.0545 | 10.0543 | 0.000189172 | 0.05 | yes |
| tt | gain_ac_2GHz_db | 11.2258 | 11.2257 | 6.43119e-05 | 0.05 | yes |
| tt | gain_ac_4GHz_db | 9.89874 | 9.89854 | 0.000198081 | 0.05 | yes |
| tt | gain_ac_6GHz_db | 7.888 | 7.88764 | 0.000364023 | 0.05 | yes |
| tt | gain_chain_2GHz_db | 9.17529 | 9.17518 | 0.000109121 | 0.05 | yes |
| tt | gain_chain_4GHz_db | 9.36526 | 9.36485 | 0.000407635 | 0.05 | yes |
| tt | gain_chain_6GHz_db | 8.73563 | 8.7348 | 0.000832578 | 0.05 | yes |
| tt | gain_chain_min_db | 8.73563 | 8.7348 | 0.000832578 | 0.05 | yes |
| tt | gain_t_2GHz_db | 11.2443 | 11.2442 | 6.39946e-05 | 0.05 | yes |
| tt | gain_t_4GHz_db | 9.90228 | 9.90208 | 0.000197823 | 0.05 | yes |
| tt | gain_t_6GHz_db | 7.88126 | 7.8809 | 0.000364466 | 0.05 | yes |
| tt | gain_t_min_db | 7.88126 | 7.8809 | 0.000364466 | 0.05 | yes |
| tt | ip1db_dbm | 5.86117 | 5.86129 | -0.000118272 | 0.05 | yes |
| tt | iq_at_schematic_vg_ma | 12 | 12 | 0 | 0.024 | yes |
| tt | iq_ma | 12 | 12 | 0 | 0.024 | yes |
| tt | op1db_dbm | 14.9157 | 14.9156 | 7.09004e-05 | 0.05 | yes |
| tt | op1db_raw_dbm | 14.9157 | 14.9156 | 7.09004e-05 | 0.05 | yes |
| tt | pae_peak_pct | 50.0917 | 50.0907 | 0.00105572 | 0.100181 | yes |
| tt | pdc_top_mw | 61.2274 | 61.2271 | 0.000298728 | 0.122454 | yes |
| tt | pin_top_dbm | 8.5 | 8.5 | 0 | 0.05 | yes |
| tt | psat_dbm | 15.7484 | 15.7483 | 8.32335e-05 | 0.05 | yes |
| tt | psat_minus_op1db_db | 0.832676 | 0.832664 | 1.23332e-05 | 0.05 | yes |
| tt | psat_raw_dbm | 15.7484 | 15.7483 | 8.32335e-05 | 0.05 | yes |
| tt | rin_2GHz_ohm | 3695.09 | 3693.61 | 1.4869 | 7.38721 | yes |
| tt | rin_4GHz_ohm | 1276.07 | 1275.36 | 0.702037 | 2.55073 | yes |
| tt | rin_6GHz_ohm | 614.712 | 614.345 | 0.367855 | 1.22869 | yes |
| tt | soa_vds_n | 1.43114 | 1.43106 | 7.35397e-05 | 0.00286213 | yes |
| tt | soa_vds_p | 0.000285836 | 0.000286523 | -6.8761e-07 | 0.001 | yes |
| tt | soa_vgd_n | 1.45789 | 1.45787 | 2.28353e-05 | 0.00291573 | yes |
| tt | soa_vgd_p | 1.31607 | 1.31603 | 4.33878e-05 | 0.00263205 | yes |
| tt | soa_vgs_n | 1.45746 | 1.45744 | 1.90394e-05 | 0.00291488 | yes |
| tt | soa_vgs_p | 1.31607 | 1.31603 | 4.33473e-05 | 0.00263206 | yes |
| tt | vg_v | 0.59711 | 0.59711 | 5.48477e-10 | 0.00119422 | yes |
