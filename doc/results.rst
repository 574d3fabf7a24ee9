.. Written by tools/results_tables.py from the values of a whole sign-off run. Do not edit.

radiometer_core.toml (verdict PASS, make test in .ci/run on a clean clone of 9e114fc, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Mismatch samples
     - Bench
     - Source
     - Status
   * - q1_bias_current
     - at least 5 and at most 15
     - uA
     - 9.872
     - 10.62
     - 7.552
     - 9.269
     -
     - core (benches/core.sp)
     - extracted core
     - pass

babyradiometer.toml (verdict PASS, make test in .ci/run on a clean clone of 9e114fc, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Mismatch samples
     - Bench
     - Source
     - Status
   * - detector_responsivity
     - at least 100
     - kV/W
     - 445.9
     - 268.6
     - 525.4
     - 649.1
     -
     - det (benches/det.sp)
     - extracted core with the schematic amplifier
     - pass
   * - channel_nep
     - at most 5
     - pW/rtHz
     - 0.8891
     - 1.699
     - 0.8189
     - 0.5117
     -
     - nep (benches/nep.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - input_match
     - at most -8
     - dB
     - -13.15
     - -12.39
     - -12.28
     - -12.24
     -
     - s11 (benches/s11.sp)
     - extracted core with the schematic amplifier
     - pass
   * - wake_time
     - at most 5
     - us
     - 3.01
     - 3.276
     - 3.243
     - 2.796
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - powerdown_current
     - at most 200
     - nA
     -
     - 0.288
     -
     - 3.236
     -
     - pd (benches/pd.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - active_power
     - at most 1
     - mW
     - 0.4505
     -
     -
     -
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - amplifier_phase_margin
     - at least 55
     - deg
     - 91.12
     - 93.44
     - 91.1
     - 88.66
     -
     - amp (benches/amp.sp)
     - extracted core with the schematic amplifier
     - pass
   * - detector_responsivity_stretch
     - at least 300 (stretch)
     - kV/W
     - 445.9
     -
     -
     -
     -
     - det (benches/det.sp)
     - extracted core with the schematic amplifier
     - stretch
   * - channel_responsivity_typical
     - at least 1
     - MV/W
     - 1.134
     -
     -
     -
     -
     - main (benches/main.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - channel_responsivity
     - at least 1
     - MV/W
     - 4.442
     - 2.699
     - 5.241
     - 6.396
     -
     - chan (benches/chan.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - channel_responsivity_mismatch
     - at least 1
     - MV/W
     -
     -
     -
     -
     - 3.849 to 4.649 (10)
     - chan (benches/chan.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - channel_offset
     - reported (stretch)
     - mV
     -
     -
     -
     -
     - -3865 to 3321 (3sigma of 10)
     - chan (benches/chan.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - stretch
   * - bias_startup
     - at most 5
     - us
     - 0.5957
     - 0.5204
     - 0.6524
     - 0.5878
     -
     - startup (benches/startup.sp)
     - extracted core with the schematic amplifier and level shifters
     - pass
   * - model_agreement
     - at most 0.5
     - dB
     - 0.001363
     - 0.05918
     - 0.005271
     - 0.08961
     -
     - model (python3 tools/model_bench.py)
     - model (extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1)
     - pass
   * - model_netd
     - reported (stretch)
     - K
     - 36.15
     - 69.77
     - 33.48
     - 20.9
     -
     - model (python3 tools/model_bench.py)
     - model (extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1)
     - stretch
   * - sequencer_bench
     - at most 0
     -
     - 0
     -
     -
     -
     -
     - logic (make -s logic-bench)
     - model
     - pass
   * - sequencer_reset
     - at most 0
     -
     - 0
     -
     -
     -
     -
     - logic (make -s logic-bench)
     - model
     - pass
   * - sequencer_setup_slack
     - at least 0
     - ns
     - 77.56
     -
     -
     -
     -
     - flow (flow/run.sh)
     - routed layout of the stock flow
     - pass
   * - sequencer_hold_slack
     - at least 0
     - ns
     - 0.0999
     -
     -
     -
     -
     - flow (flow/run.sh)
     - routed layout of the stock flow
     - pass
   * - sequencer_route
     - at most 0
     -
     - 0
     -
     -
     -
     -
     - flow (flow/run.sh)
     - routed layout of the stock flow
     - pass
   * - hbt_voltage_awake
     - at most 1.5
     - V
     - 1.131
     - 1.076
     - 1.116
     - 1.192
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - hbt_voltage_powerdown
     - at most 1.5
     - V
     -
     - 1.076
     -
     - 1.127
     -
     - pd (benches/pd.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - channel_compression
     - at least -1 and at most 1
     - dB
     - -0.005753
     - -0.004904
     - -0.007164
     - -0.005456
     -
     - chan (benches/chan.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - channel_compression_mismatch
     - at least -1 and at most 1
     - dB
     -
     -
     -
     -
     - -0.01274 to 0.001452 (10)
     - chan (benches/chan.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - detector_settling
     - at most 5
     - us
     - 3.76
     - 4.098
     - 4.126
     - 3.495
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - amplifier_gain
     - at least 9.9 and at most 10.1
     -
     - 9.982
     - 9.993
     - 9.981
     - 9.971
     -
     - amp (benches/amp.sp)
     - extracted core with the schematic amplifier
     - pass
   * - model_output_ratio
     - at least 9.9 and at most 10.1
     -
     - 9.982
     - 9.993
     - 9.981
     - 9.971
     -
     - model_ratio (python3 tools/model_bench.py ratio)
     - extracted core with the schematic amplifier
     - pass
   * - vref_buffer_phase_margin
     - at least 55
     - deg
     - 79.95
     - 84.37
     - 84.14
     - 73.78
     -
     - amp (benches/amp.sp)
     - extracted core with the schematic amplifier
     - pass
   * - ready_time
     - at most 5
     - us
     - 4.026
     - 4.026
     - 4.026
     - 4.026
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - ready_settled
     - at most 1
     - %
     - 0.04012
     - 0.1455
     - 0.1315
     - 0.008626
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - supply_rejection_1khz
     - at most -60
     - dB
     - -77.78
     - -71.4
     - -76.32
     - -80.58
     -
     - supply (benches/supply.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - supply_rejection_1mhz
     - at most -20
     - dB
     - -33.36
     - -34.96
     - -33.53
     - -34.05
     -
     - supply (benches/supply.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass

Figures of the wake bench (make test in .ci/run on a clean clone of 9e114fc, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - wake.t_ready_us
     - 4.026
     - 4.026
     - 4.026
     - 4.026
   * - wake.out_at_ready_pct
     - 0.04012
     - 0.1455
     - 0.1315
     - 0.008626
   * - wake.t_wake_us
     - 3.01
     - 3.276
     - 3.243
     - 2.796
   * - wake.t_settle_us
     - 3.76
     - 4.098
     - 4.126
     - 3.495
   * - wake.out_settled_mv
     - 143.7
     - 202.5
     - 151.6
     - 96.82
   * - wake.vref_excursion_mv
     - 0.2344
     - 0.2427
     - 0.19
     - 0.241

Figures of the model bench (make test in .ci/run on a clean clone of 9e114fc, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model.model_resp_mvw
     - 4.449
     - 2.679
     - 5.236
     - 6.473
   * - model.chan_resp_mvw
     - 4.448
     - 2.698
     - 5.239
     - 6.407
   * - model.err_signed_db
     - 0.001363
     - -0.05918
     - -0.005271
     - 0.08961
   * - model.netd_k
     - 36.15
     - 69.77
     - 33.48
     - 20.9
   * - model.netd_equation_k
     - 39.37
     - 76
     - 36.46
     - 22.76
   * - model.scene_estimate_k
     - 308.7
     - 307.5
     - 308.8
     - 309.2
   * - model.bandwidth_ghz
     - 11.55
     - 11.53
     - 11.51
     - 11.38
   * - model.current_resp_a_w
     - 4.46
     - 2.457
     - 3.782
     - 7.773
   * - model.load_kohm
     - 99.94
     - 109.1
     - 138.7
     - 83.52
   * - model.gain
     - 9.982
     - 9.993
     - 9.981
     - 9.971
   * - model.noise_nv
     - 3949
     - 4584
     - 4292
     - 3272
   * - model.wake_tau_us
     - 0.3182
     - 0.3904
     - 0.3914
     - 0.2608
   * - model.precharge_offset_mv
     - -6.908
     - -9.119
     - -5.365
     - -5.917
   * - model.release_offset_mv
     - -6.246
     - -15.53
     - -7.17
     - -4.625
   * - model.trim_step_mv
     - 15.55
     - 21.69
     - 16.18
     - 10.72
   * - model.trim_step_out_mv
     - 15.55
     - 21.68
     - 16.18
     - 10.71
   * - model.i_active_ua
     - 136.5
     - 145.4
     - 104.1
     - 130
   * - model.i_pd_na
     - 0.1629
     - 0.288
     - 0.1176
     - 0.3867

Figures of the supply bench (make test in .ci/run on a clean clone of 9e114fc, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply.psr_1khz_db
     - -77.78
     - -71.4
     - -76.32
     - -80.58
   * - supply.psr_10khz_db
     - -68.23
     - -65.13
     - -64.96
     - -70.17
   * - supply.psr_100khz_db
     - -48.78
     - -46.47
     - -45.47
     - -50.59
   * - supply.psr_1mhz_db
     - -33.36
     - -34.96
     - -33.53
     - -34.05
   * - supply.psr_worst_db
     - -33.36
     - -34.87
     - -33.52
     - -34.05

Time of each configuration's sign-off run (make test in .ci/run on a clean clone of 9e114fc, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Configuration
     - Cores
     - Wall (min)
     - CPU (min)
     - Spec group (min)
     - Faults group (min)
   * - radiometer_core
     - 1
     - 0.6
     - 0.6
     - 0.5
     - 0.1
   * - babyradiometer
     - 8
     - 29.0
     - 87.8
     - 27.4
     - 1.7
   * - all, side by side
     -
     - 29.0
     - 88.4
     -
     -
