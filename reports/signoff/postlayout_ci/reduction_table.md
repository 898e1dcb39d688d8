# The reduction after TICER, ci size, tt

Reduced netlist (`build/signoff/ci/pa_output_stage/pex/pa_output_stage_pex.sp`) against TICER's (`build/signoff/ci/pa_output_stage/pex/pa_output_stage_pex_ticer.sp`), the same bench points; delta = reduced - TICER; limit: 0.05 dB on dB figures, 0.1 deg on phases, 0.2 % of the value otherwise (voltages: or 1 mV, whichever is more).

Verdict: PASS; largest delta against its limit: rin_6GHz_ohm at tt, 0.133282 (limit 0.877501).

| corner | figure | reduced | TICER | delta | limit | ok |
|---|---|---|---|---|---|---|
| tt | ampm_to_op1db_deg | 4.19574 | 4.19584 | -9.15236e-05 | 0.1 | yes |
| tt | cin_2GHz_ff | 758.103 | 758.1 | 0.00331208 | 1.5162 | yes |
| tt | cin_4GHz_ff | 754.709 | 754.704 | 0.00491545 | 1.50941 | yes |
| tt | cin_6GHz_ff | 746.059 | 746.052 | 0.00753625 | 1.4921 | yes |
| tt | g0_sweep_db | 9.57568 | 9.57553 | 0.000142996 | 0.05 | yes |
| tt | gain_ac_2GHz_db | 10.4952 | 10.4951 | 5.18188e-05 | 0.05 | yes |
| tt | gain_ac_4GHz_db | 9.44328 | 9.44313 | 0.000144151 | 0.05 | yes |
| tt | gain_ac_6GHz_db | 7.62277 | 7.62255 | 0.000228205 | 0.05 | yes |
| tt | gain_chain_2GHz_db | 8.42314 | 8.42308 | 6.37785e-05 | 0.05 | yes |
| tt | gain_chain_4GHz_db | 8.88892 | 8.88868 | 0.000240693 | 0.05 | yes |
| tt | gain_chain_6GHz_db | 8.51761 | 8.51712 | 0.000491129 | 0.05 | yes |
| tt | gain_chain_min_db | 8.42314 | 8.42308 | 6.37785e-05 | 0.05 | yes |
| tt | gain_t_2GHz_db | 10.5114 | 10.5114 | 5.18678e-05 | 0.05 | yes |
| tt | gain_t_4GHz_db | 9.44535 | 9.4452 | 0.000144336 | 0.05 | yes |
| tt | gain_t_6GHz_db | 7.61575 | 7.61552 | 0.000228549 | 0.05 | yes |
| tt | gain_t_min_db | 7.61575 | 7.61552 | 0.000228549 | 0.05 | yes |
| tt | ip1db_dbm | 6.28852 | 6.28864 | -0.000122006 | 0.05 | yes |
| tt | iq_at_schematic_vg_ma | 12 | 12 | 0 | 0.024 | yes |
| tt | iq_ma | 12 | 12 | 0 | 0.024 | yes |
| tt | op1db_dbm | 14.8642 | 14.8642 | 2.09904e-05 | 0.05 | yes |
| tt | op1db_raw_dbm | 5.14448 | 5.14446 | 2.09904e-05 | 0.05 | yes |
| tt | pae_peak_pct | 48.6579 | 48.6575 | 0.000443861 | 0.097315 | yes |
| tt | pdc_top_mw | 60.4796 | 60.4793 | 0.000203347 | 0.120959 | yes |
| tt | pin_top_dbm | 8.5 | 8.5 | 0 | 0.05 | yes |
| tt | psat_dbm | 15.6238 | 15.6238 | 4.37049e-05 | 0.05 | yes |
| tt | psat_minus_op1db_db | 0.759636 | 0.759613 | 2.27144e-05 | 0.05 | yes |
| tt | psat_raw_dbm | 5.90412 | 5.90407 | 4.37049e-05 | 0.05 | yes |
| tt | rin_2GHz_ohm | 918.858 | 918.791 | 0.0665063 | 1.83758 | yes |
| tt | rin_4GHz_ohm | 649.863 | 649.731 | 0.131711 | 1.29946 | yes |
| tt | rin_6GHz_ohm | 438.884 | 438.751 | 0.133282 | 0.877501 | yes |
| tt | soa_vds_n | 1.40473 | 1.40472 | 4.10383e-06 | 0.00280945 | yes |
| tt | soa_vds_p | 0.00013019 | 0.000130866 | -6.76449e-07 | 0.001 | yes |
| tt | soa_vgd_n | 1.40754 | 1.40753 | 9.57585e-06 | 0.00281506 | yes |
| tt | soa_vgd_p | 1.26803 | 1.26802 | 1.67252e-05 | 0.00253603 | yes |
| tt | soa_vgs_n | 1.40775 | 1.40774 | 9.59077e-06 | 0.00281549 | yes |
| tt | soa_vgs_p | 1.26803 | 1.26801 | 1.6745e-05 | 0.00253603 | yes |
| tt | vg_v | 0.597172 | 0.597172 | 2.21397e-11 | 0.00119434 | yes |
