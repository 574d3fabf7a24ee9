.. Written by tools/results_tables.py from the values of a whole sign-off run. Do not edit.

radiometer_core.toml (verdict PASS, make test in .ci/run on a clean clone of 8f0e451, 2026-12-23):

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
     - 9.876
     - 10.62
     - 7.555
     - 9.274
     -
     - core (benches/core.sp)
     - extracted core
     - pass

babyradiometer.toml (verdict PASS, make test in .ci/run on a clean clone of 8f0e451, 2026-12-23):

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
     - 520.7
     - 310.5
     - 608.6
     - 760
     -
     - det (benches/det.sp)
     - extracted core with the schematic amplifier
     - pass
   * - channel_nep
     - at most 5
     - pW/rtHz
     - 0.7755
     - 1.505
     - 0.7244
     - 0.4415
     -
     - nep (benches/nep.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - input_match
     - at most -8
     - dB
     - -11.52
     - -11.05
     - -10.96
     - -11.19
     -
     - s11 (benches/s11.sp)
     - extracted core with the schematic amplifier
     - pass
   * - wake_time
     - at most 5
     - us
     - 3.016
     - 3.279
     - 3.247
     - 2.806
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
     - 3.258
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
     - 520.7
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
     - 1.287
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
     - 5.094
     - 3.047
     - 5.926
     - 7.414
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
     - 3.77 to 5.877 (10)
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
     - -5030 to 5710 (3sigma of 10)
     - chan (benches/chan.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - stretch
   * - bias_startup
     - at most 5
     - us
     - 0.6243
     - 0.4532
     - 0.5372
     - 0.5922
     -
     - startup (benches/startup.sp)
     - extracted core with the schematic amplifier and level shifters
     - pass
   * - model_agreement
     - at most 0.5
     - dB
     - 0.1748
     - 0.1664
     - 0.2209
     - 0.1871
     -
     - model (python3 tools/model_bench.py)
     - model (extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1)
     - pass
   * - model_netd
     - reported (stretch)
     - K
     - 31.15
     - 60.99
     - 29.21
     - 17.86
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
     - 1.126
     - 1.063
     - 1.114
     - 1.193
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - hbt_voltage_powerdown
     - at most 1.5
     - V
     -
     - 1.062
     -
     - 1.111
     -
     - pd (benches/pd.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - channel_compression
     - at least -1 and at most 1
     - dB
     - -0.006274
     - -0.005257
     - -0.007849
     - -0.005489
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
     - -0.01927 to 0.005566 (10)
     - chan (benches/chan.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - detector_settling
     - at most 5
     - us
     - 3.757
     - 4.093
     - 4.12
     - 3.494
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
     - 79.91
     - 84.33
     - 84.1
     - 73.74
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
     - 0.04088
     - 0.1468
     - 0.1328
     - 0.008944
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - supply_rejection_1khz
     - at most -60
     - dB
     - -79.76
     - -72.2
     - -78.28
     - -82.37
     -
     - supply (benches/supply.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - supply_rejection_1mhz
     - at most -20
     - dB
     - -35.36
     - -36.33
     - -38.7
     - -36.05
     -
     - supply (benches/supply.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass

Figures of the wake bench (make test in .ci/run on a clean clone of 8f0e451, 2026-12-23):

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
     - 0.04088
     - 0.1468
     - 0.1328
     - 0.008944
   * - wake.t_wake_us
     - 3.016
     - 3.279
     - 3.247
     - 2.806
   * - wake.t_settle_us
     - 3.757
     - 4.093
     - 4.12
     - 3.494
   * - wake.out_settled_mv
     - 148.3
     - 207.4
     - 156.1
     - 100.9
   * - wake.vref_excursion_mv
     - 0.2634
     - 0.2715
     - 0.2156
     - 0.2701

Figures of the model bench (make test in .ci/run on a clean clone of 8f0e451, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model.model_resp_mvw
     - 5.202
     - 3.101
     - 6.073
     - 7.588
   * - model.chan_resp_mvw
     - 5.099
     - 3.043
     - 5.921
     - 7.427
   * - model.err_signed_db
     - 0.1748
     - 0.1664
     - 0.2209
     - 0.1871
   * - model.netd_k
     - 31.15
     - 60.99
     - 29.21
     - 17.86
   * - model.netd_equation_k
     - 33.92
     - 66.43
     - 31.81
     - 19.45
   * - model.scene_estimate_k
     - 308.9
     - 307.8
     - 308.9
     - 309.3
   * - model.bandwidth_ghz
     - 11.46
     - 11.4
     - 11.38
     - 11.36
   * - model.current_resp_a_w
     - 5.215
     - 2.844
     - 4.388
     - 9.112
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
     - 3950
     - 4585
     - 4293
     - 3273
   * - model.wake_tau_us
     - 0.3175
     - 0.3899
     - 0.3902
     - 0.2602
   * - model.precharge_offset_mv
     - -6.799
     - -8.995
     - -5.263
     - -5.848
   * - model.release_offset_mv
     - -6.197
     - -15.51
     - -6.818
     - -4.577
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
     - 0.1177
     - 0.3868

Figures of the supply bench (make test in .ci/run on a clean clone of 8f0e451, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply.psr_1khz_db
     - -79.76
     - -72.2
     - -78.28
     - -82.37
   * - supply.psr_10khz_db
     - -78.19
     - -70.72
     - -75.23
     - -80.87
   * - supply.psr_100khz_db
     - -61.3
     - -55.71
     - -57.74
     - -63.83
   * - supply.psr_1mhz_db
     - -35.36
     - -36.33
     - -38.7
     - -36.05
   * - supply.psr_worst_db
     - -35.36
     - -36.33
     - -38.7
     - -36.05

Time of each configuration's sign-off run (make test in .ci/run on a clean clone of 8f0e451, 2026-12-23):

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
     - 0.7
     - 0.7
     - 0.5
     - 0.2
   * - babyradiometer
     - 8
     - 32.3
     - 99.7
     - 30.6
     - 1.7
   * - all, side by side
     -
     - 32.3
     - 100.3
     -
     -
