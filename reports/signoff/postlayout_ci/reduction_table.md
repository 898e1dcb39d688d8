# The reduction after TICER, ci size, tt

Reduced netlist (`build/signoff/ci/pa_output_stage/pex/pa_output_stage_pex.sp`) against TICER's (`build/signoff/ci/pa_output_stage/pex/pa_output_stage_pex_ticer.sp`), the same bench points; delta = reduced - TICER; limit: 0.05 dB on dB figures, 0.1 deg on phases, 0.2 % of the value otherwise (voltages: or 1 mV, whichever is more).

Verdict: PASS; largest delta against its limit: rin_6GHz_ohm at tt, 0.230481 (limit 0.840411).

| corner | figure | reduced | TICER | delta | limit | ok |
|---|---|---|---|---|---|---|
| tt | ampm_to_op1db_deg | 4.55303 | 4.55321 | -0.000186021 | 0.1 | yes |
| tt | cin_2GHz_ff | 905.942 | 905.936 | 0.00585931 | 1.81187 | yes |
| tt | cin_4GHz_ff | 901.263 | 901.254 | 0.00949792 | 1.80251 | yes |
| tt | cin_6GHz_ff | 890.389 | 890.374 | 0.0150409 | 1.78075 | yes |
| tt | g0_sweep_db | 8.81975 | 8.81948 | 0.000264888 | 0.05 | yes |
| tt | gain_ac_2GHz_db | 10.2333 | 10.2332 | 0.000101044 | 0.05 | yes |
| tt | gain_ac_4GHz_db | 8.71113 | 8.71086 | 0.000267149 | 0.05 | yes |
| tt | gain_ac_6GHz_db | 6.49308 | 6.49266 | 0.000420411 | 0.05 | yes |
| tt | gain_chain_2GHz_db | 8.43795 | 8.43782 | 0.000130459 | 0.05 | yes |
| tt | gain_chain_4GHz_db | 8.82688 | 8.82639 | 0.000488428 | 0.05 | yes |
| tt | gain_chain_6GHz_db | 8.28526 | 8.28427 | 0.000982595 | 0.05 | yes |
| tt | gain_chain_min_db | 8.28526 | 8.28427 | 0.000982595 | 0.05 | yes |
| tt | gain_t_2GHz_db | 10.2474 | 10.2473 | 0.000101145 | 0.05 | yes |
| tt | gain_t_4GHz_db | 8.70982 | 8.70955 | 0.000267467 | 0.05 | yes |
| tt | gain_t_6GHz_db | 6.48266 | 6.48224 | 0.000420983 | 0.05 | yes |
| tt | gain_t_min_db | 6.48266 | 6.48224 | 0.000420983 | 0.05 | yes |
| tt | ip1db_dbm | 6.99534 | 6.99559 | -0.000242891 | 0.05 | yes |
| tt | iq_at_schematic_vg_ma | 12 | 12 | 0 | 0.024 | yes |
| tt | iq_ma | 12 | 12 | 0 | 0.024 | yes |
| tt | op1db_dbm | 14.8151 | 14.8151 | 2.19973e-05 | 0.05 | yes |
| tt | op1db_raw_dbm | 5.09538 | 5.09536 | 2.19973e-05 | 0.05 | yes |
| tt | pae_peak_pct | 46.9132 | 46.9123 | 0.000892897 | 0.0938247 | yes |
| tt | pdc_top_mw | 59.0965 | 59.096 | 0.000460685 | 0.118192 | yes |
| tt | pin_top_dbm | 8.5 | 8.5 | 0 | 0.05 | yes |
| tt | psat_dbm | 15.4162 | 15.4161 | 9.28143e-05 | 0.05 | yes |
| tt | psat_minus_op1db_db | 0.601142 | 0.601071 | 7.08171e-05 | 0.05 | yes |
| tt | psat_raw_dbm | 5.69652 | 5.69643 | 9.28143e-05 | 0.05 | yes |
| tt | rin_2GHz_ohm | 908.213 | 908.088 | 0.124927 | 1.81618 | yes |
| tt | rin_4GHz_ohm | 629.335 | 629.099 | 0.235517 | 1.2582 | yes |
| tt | rin_6GHz_ohm | 420.436 | 420.206 | 0.230481 | 0.840411 | yes |
| tt | soa_vds_n | 1.39268 | 1.39268 | 7.67612e-06 | 0.00278535 | yes |
| tt | soa_vds_p | 0.000110304 | 0.000111206 | -9.01924e-07 | 0.001 | yes |
| tt | soa_vgd_n | 1.35069 | 1.35068 | 1.20651e-05 | 0.00270136 | yes |
| tt | soa_vgd_p | 1.20752 | 1.20751 | 1.30736e-05 | 0.00241502 | yes |
| tt | soa_vgs_n | 1.35069 | 1.35068 | 1.20522e-05 | 0.00270136 | yes |
| tt | soa_vgs_p | 1.20752 | 1.20751 | 1.3073e-05 | 0.00241502 | yes |
| tt | vg_v | 0.597088 | 0.597088 | -2.72512e-11 | 0.00119418 | yes |
