# The reduction after TICER, full size, tt

Reduced netlist (`build/signoff/full/pa_output_stage/pex/pa_output_stage_pex.sp`) against TICER's (`build/signoff/full/pa_output_stage/pex/pa_output_stage_pex_ticer.sp`), the same bench points; delta = reduced - TICER; limit: 0.05 dB on dB figures, 0.1 deg on phases, 0.2 % of the value otherwise (voltages: or 1 mV, whichever is more).

Verdict: PASS; largest delta against its limit: rin_6GHz_ohm at tt, 0.460633 (limit 1.21695).

| corner | figure | reduced | TICER | delta | limit | ok |
|---|---|---|---|---|---|---|
| tt | ampm_to_op1db_deg | 4.16205 | 4.16202 | 3.13335e-05 | 0.1 | yes |
| tt | cin_2GHz_ff | 821.038 | 821.03 | 0.00795254 | 1.64206 | yes |
| tt | cin_4GHz_ff | 816.436 | 816.426 | 0.0103546 | 1.63285 | yes |
| tt | cin_6GHz_ff | 805.904 | 805.889 | 0.0142847 | 1.61178 | yes |
| tt | g0_sweep_db | 9.51053 | 9.51026 | 0.000273826 | 0.05 | yes |
| tt | gain_ac_2GHz_db | 11.0318 | 11.0317 | 9.92961e-05 | 0.05 | yes |
| tt | gain_ac_4GHz_db | 9.37265 | 9.37237 | 0.000278217 | 0.05 | yes |
| tt | gain_ac_6GHz_db | 7.11355 | 7.11308 | 0.000468174 | 0.05 | yes |
| tt | gain_chain_2GHz_db | 9.18516 | 9.18502 | 0.000141697 | 0.05 | yes |
| tt | gain_chain_4GHz_db | 9.33352 | 9.33299 | 0.000528001 | 0.05 | yes |
| tt | gain_chain_6GHz_db | 8.63156 | 8.6305 | 0.00106064 | 0.05 | yes |
| tt | gain_chain_min_db | 8.63156 | 8.6305 | 0.00106064 | 0.05 | yes |
| tt | gain_t_2GHz_db | 11.0487 | 11.0486 | 9.92662e-05 | 0.05 | yes |
| tt | gain_t_4GHz_db | 9.37367 | 9.3734 | 0.000278432 | 0.05 | yes |
| tt | gain_t_6GHz_db | 7.10461 | 7.10414 | 0.000468955 | 0.05 | yes |
| tt | gain_t_min_db | 7.10461 | 7.10414 | 0.000468955 | 0.05 | yes |
| tt | ip1db_dbm | 6.37059 | 6.3708 | -0.000208495 | 0.05 | yes |
| tt | iq_at_schematic_vg_ma | 12 | 12 | 0 | 0.024 | yes |
| tt | iq_ma | 12 | 12 | 0 | 0.024 | yes |
| tt | op1db_dbm | 14.8811 | 14.8811 | 6.53314e-05 | 0.05 | yes |
| tt | op1db_raw_dbm | 14.8811 | 14.8811 | 6.53314e-05 | 0.05 | yes |
| tt | pae_peak_pct | 48.763 | 48.7619 | 0.001091 | 0.0975238 | yes |
| tt | pdc_top_mw | 60.4339 | 60.4334 | 0.000471615 | 0.120867 | yes |
| tt | pin_top_dbm | 8.5 | 8.5 | 0 | 0.05 | yes |
| tt | psat_dbm | 15.6287 | 15.6286 | 0.000105673 | 0.05 | yes |
| tt | psat_minus_op1db_db | 0.747609 | 0.747568 | 4.03421e-05 | 0.05 | yes |
| tt | psat_raw_dbm | 15.6287 | 15.6286 | 0.000105673 | 0.05 | yes |
| tt | rin_2GHz_ohm | 3646.78 | 3644.91 | 1.87663 | 7.28982 | yes |
| tt | rin_4GHz_ohm | 1256.07 | 1255.19 | 0.880787 | 2.51038 | yes |
| tt | rin_6GHz_ohm | 608.936 | 608.475 | 0.460633 | 1.21695 | yes |
| tt | soa_vds_n | 1.42924 | 1.4292 | 4.88462e-05 | 0.00285839 | yes |
| tt | soa_vds_p | 0.00021742 | 0.000218337 | -9.17671e-07 | 0.001 | yes |
| tt | soa_vgd_n | 1.41564 | 1.41562 | 2.09778e-05 | 0.00283124 | yes |
| tt | soa_vgd_p | 1.26859 | 1.26858 | 1.81107e-05 | 0.00253715 | yes |
| tt | soa_vgs_n | 1.41567 | 1.41565 | 2.14038e-05 | 0.00283129 | yes |
| tt | soa_vgs_p | 1.26861 | 1.26859 | 1.81124e-05 | 0.00253718 | yes |
| tt | vg_v | 0.597069 | 0.597069 | 4.16962e-10 | 0.00119414 | yes |
