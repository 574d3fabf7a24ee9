.. Written by tools/results_tables.py from the values of a whole sign-off run. Do not edit.

radiometer_core.toml (verdict PASS, make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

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

babyradiometer.toml (verdict PASS, make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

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
     - 446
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
     - 0.6985
     - 1.319
     - 0.6958
     - 0.3923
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
     - 3.253
     - 3.637
     - 3.631
     - 3.007
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - powerdown_current
     - at most 200
     - nA
     -
     - 0.503
     -
     - 3.664
     -
     - pd (benches/pd.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - active_power
     - at most 1
     - mW
     - 0.4382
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
     - 68.43
     - 72.25
     - 70.13
     - 65.11
     -
     - amp (benches/amp.sp)
     - extracted core with the schematic amplifier
     - pass
   * - detector_responsivity_stretch
     - at least 300 (stretch)
     - kV/W
     - 446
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
     - 4.472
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
     - 4.453
     - 2.69
     - 5.245
     - 6.45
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
     - 3.864 to 4.692 (10)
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
     - 0.5567
     - 0.5128
     - 0.6505
     - 0.5771
     -
     - startup (benches/startup.sp)
     - extracted core with the schematic amplifier and level shifters
     - pass
   * - model_agreement
     - at most 0.5
     - dB
     - 0.001199
     - 0.05912
     - 0.005176
     - 0.08976
     -
     - model (python3 tools/model_bench.py)
     - model (extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1)
     - pass
   * - model_netd
     - reported (stretch)
     - K
     - 28.38
     - 54.21
     - 28.45
     - 16.01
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
     - 77.61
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
     - 0.107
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
     - 1.129
     - 1.074
     - 1.114
     - 1.19
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - hbt_voltage_powerdown
     - at most 1.5
     - V
     -
     - 1.074
     -
     - 1.125
     -
     - pd (benches/pd.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - channel_compression
     - at least -1 and at most 1
     - dB
     - -0.003554
     - -0.004515
     - -0.003916
     - 0.003768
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
     - -0.01259 to 0.004017 (10)
     - chan (benches/chan.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - detector_settling
     - at most 5
     - us
     - 4.358
     - 4.1
     - 4.059
     - 4.205
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - amplifier_gain
     - at least 9.9 and at most 10.1
     -
     - 10.01
     - 9.959
     - 9.99
     - 10.05
     -
     - amp (benches/amp.sp)
     - extracted core with the schematic amplifier
     - pass
   * - amplifier_gain_low_input
     - at least 9.9 and at most 10.1
     -
     - 9.984
     - 9.916
     - 9.956
     - 10.04
     -
     - amp (benches/amp.sp)
     - extracted core with the schematic amplifier
     - pass
   * - amplifier_gain_high_input
     - at least 9.9 and at most 10.1
     -
     - 10.02
     - 9.987
     - 10.02
     - 10.07
     -
     - amp (benches/amp.sp)
     - extracted core with the schematic amplifier
     - pass
   * - amplifier_input_noise
     - at most 100
     - nV/rtHz
     - 83.32
     - 95.67
     - 80.56
     - 73.55
     -
     - nep (benches/nep.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - model_output_ratio
     - at least 9.9 and at most 10.1
     -
     - 10.01
     - 9.959
     - 9.99
     - 10.05
     -
     - model_ratio (python3 tools/model_bench.py ratio)
     - extracted core with the schematic amplifier
     - pass
   * - vref_buffer_phase_margin
     - at least 55
     - deg
     - 78.39
     - 83.04
     - 82.98
     - 72.17
     -
     - amp (benches/amp.sp)
     - extracted core with the schematic amplifier
     - pass
   * - ready_time
     - at most 5
     - us
     - 4.626
     - 4.626
     - 4.626
     - 4.626
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - ready_settled
     - at most 1
     - %
     - 0.05615
     - 0.05219
     - 0.07393
     - 0.01349
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - ready_in_detector_band
     - at most 1
     - %
     - 0.5771
     - 0.4169
     - 0.7072
     - 0.1882
     -
     - wake (benches/wake.sp)
     - extracted core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - supply_rejection_1khz
     - at most -60
     - dB
     - -87.76
     - -75.07
     - -88.7
     - -91.49
     -
     - supply (benches/supply.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - supply_rejection_1mhz
     - at most -20
     - dB
     - -32.3
     - -38.67
     - -31.23
     - -28.4
     -
     - supply (benches/supply.sp)
     - extracted core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass

dband_core.toml (verdict PASS, make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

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
     - core (benches/dband/core.sp)
     - extracted D-band core
     - pass

dband.toml (verdict PASS, make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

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
   * - dband_detector_responsivity
     - at least 132
     - kV/W
     - 271.4
     - 158.2
     - 310.1
     - 416.7
     -
     - det (benches/dband/det.sp)
     - extracted D-band core with the schematic amplifier
     - pass
   * - dband_channel_responsivity
     - at least 1
     - MV/W
     - 2.719
     - 1.547
     - 3.027
     - 4.198
     -
     - chan (benches/dband/chan.sp)
     - extracted D-band core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - dband_channel_responsivity_mismatch
     - at least 1
     - MV/W
     -
     -
     -
     -
     - 2.354 to 3.159 (10)
     - chan (benches/dband/chan.sp)
     - extracted D-band core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - dband_channel_nep
     - at most 4.2
     - pW/rtHz
     - 1.143
     - 2.291
     - 1.204
     - 0.602
     -
     - nep (benches/dband/nep.sp)
     - extracted D-band core with the schematic amplifier, level shifters and sg13g2_inv_1
     - pass
   * - dband_input_match
     - at most -8
     - dB
     - -10.38
     - -11.75
     - -11.31
     - -9.277
     -
     - s11 (benches/dband/s11.sp)
     - extracted D-band core with the schematic amplifier
     - pass
   * - dband_model_agreement
     - at most 0.5
     - dB
     - 0.007612
     - 0.1559
     - 0.2002
     - 0.01656
     -
     - model (python3 tools/model_bench.py dband)
     - model (extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1)
     - pass
   * - dband_wake_time
     - at most 5
     - us
     - 3.252
     - 3.636
     - 3.63
     - 3.006
     -
     - wake (benches/dband/wake.sp)
     - extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - dband_powerdown_current
     - at most 200
     - nA
     -
     - 0.5031
     -
     - 3.664
     -
     - pd (benches/dband/pd.sp)
     - extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - dband_active_power
     - at most 1
     - mW
     - 0.4382
     -
     -
     -
     -
     - wake (benches/dband/wake.sp)
     - extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - dband_amplifier_phase_margin
     - at least 55
     - deg
     - 68.43
     - 72.25
     - 70.13
     - 65.11
     -
     - amp (benches/dband/amp.sp)
     - extracted D-band core with the schematic amplifier
     - pass
   * - dband_hbt_voltage_awake
     - at most 1.5
     - V
     - 1.147
     - 1.093
     - 1.13
     - 1.206
     -
     - wake (benches/dband/wake.sp)
     - extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass
   * - dband_hbt_voltage_powerdown
     - at most 1.5
     - V
     -
     - 1.093
     -
     - 1.144
     -
     - pd (benches/dband/pd.sp)
     - extracted D-band core with the schematic amplifier, level shifters, sg13g2_buf_1 and sg13g2_inv_1
     - pass

Figures of the wake bench of babyradiometer.toml (make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - wake.t_ready_us
     - 4.626
     - 4.626
     - 4.626
     - 4.626
   * - wake.out_at_ready_pct
     - 0.05615
     - 0.05219
     - 0.07393
     - 0.01349
   * - wake.out_at_ready_band_pct
     - 0.5771
     - 0.4169
     - 0.7072
     - 0.1882
   * - wake.t_wake_us
     - 3.253
     - 3.637
     - 3.631
     - 3.007
   * - wake.t_settle_us
     - 4.358
     - 4.1
     - 4.059
     - 4.205
   * - wake.out_settled_mv
     - 150.4
     - 210.3
     - 156.6
     - 103.2
   * - wake.vref_excursion_mv
     - 0.1479
     - 0.1393
     - 0.1448
     - 0.1806

Figures of the model bench of babyradiometer.toml (make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model.model_resp_mvw
     - 4.46
     - 2.67
     - 5.24
     - 6.528
   * - model.chan_resp_mvw
     - 4.459
     - 2.689
     - 5.243
     - 6.46
   * - model.err_signed_db
     - 0.001199
     - -0.05912
     - -0.005176
     - 0.08976
   * - model.netd_k
     - 28.38
     - 54.21
     - 28.45
     - 16.01
   * - model.netd_equation_k
     - 30.91
     - 59.04
     - 30.98
     - 17.44
   * - model.scene_estimate_k
     - 309
     - 308
     - 308.9
     - 309.4
   * - model.bandwidth_ghz
     - 11.55
     - 11.52
     - 11.51
     - 11.38
   * - model.current_resp_a_w
     - 4.46
     - 2.457
     - 3.783
     - 7.773
   * - model.load_kohm
     - 99.94
     - 109.1
     - 138.7
     - 83.52
   * - model.gain
     - 10.01
     - 9.959
     - 9.99
     - 10.05
   * - model.noise_nv
     - 3110
     - 3548
     - 3650
     - 2530
   * - model.wake_tau_us
     - 0.2748
     - 0.3642
     - 0.3516
     - 0.2219
   * - model.precharge_offset_mv
     - -0.5243
     - -0.6723
     - -0.4462
     - -0.4244
   * - model.release_offset_mv
     - -66.42
     - -166.5
     - -263.5
     - -1.769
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
     - 132.8
     - 143
     - 101.6
     - 125.6
   * - model.i_pd_na
     - 0.3851
     - 0.503
     - 0.1549
     - 0.6554

Figures of the supply bench of babyradiometer.toml (make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply.psr_1khz_db
     - -87.76
     - -75.07
     - -88.7
     - -91.49
   * - supply.psr_10khz_db
     - -73.42
     - -70.9
     - -71.05
     - -72.49
   * - supply.psr_100khz_db
     - -49.79
     - -50.31
     - -47.5
     - -49.3
   * - supply.psr_1mhz_db
     - -32.3
     - -38.67
     - -31.23
     - -28.4
   * - supply.psr_worst_db
     - -30.29
     - -34.02
     - -30
     - -27.54

Figures of the wake bench of dband.toml (make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - wake.t_ready_us
     - 4.626
     - 4.626
     - 4.626
     - 4.626
   * - wake.out_at_ready_pct
     - 0.05617
     - 0.05248
     - 0.07444
     - 0.0134
   * - wake.out_at_ready_band_pct
     - 0.5772
     - 0.4191
     - 0.712
     - 0.1869
   * - wake.t_wake_us
     - 3.252
     - 3.636
     - 3.63
     - 3.006
   * - wake.t_settle_us
     - 4.359
     - 4.098
     - 4.057
     - 4.205
   * - wake.out_settled_mv
     - 150.5
     - 210.4
     - 156.7
     - 103.2
   * - wake.vref_excursion_mv
     - 0.1479
     - 0.1392
     - 0.1449
     - 0.1811

Figures of the model bench of dband.toml (make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model.model_resp_mvw
     - 2.716
     - 1.575
     - 3.098
     - 4.19
   * - model.chan_resp_mvw
     - 2.719
     - 1.547
     - 3.027
     - 4.198
   * - model.err_signed_db
     - -0.007612
     - 0.1559
     - 0.2002
     - -0.01656
   * - model.netd_k
     - 28.13
     - 54.81
     - 28.62
     - 15.17
   * - model.netd_equation_k
     - 30.64
     - 59.7
     - 31.17
     - 16.52
   * - model.scene_estimate_k
     - 309
     - 308
     - 308.9
     - 309.4
   * - model.bandwidth_ghz
     - 19.12
     - 19.3
     - 19.34
     - 18.7
   * - model.current_resp_a_w
     - 2.716
     - 1.45
     - 2.236
     - 4.989
   * - model.load_kohm
     - 99.94
     - 109.1
     - 138.7
     - 83.52
   * - model.gain
     - 10.01
     - 9.959
     - 9.99
     - 10.05
   * - model.noise_nv
     - 3107
     - 3545
     - 3646
     - 2527
   * - model.wake_tau_us
     - 0.2745
     - 0.3637
     - 0.351
     - 0.2216
   * - model.precharge_offset_mv
     - -0.5233
     - -0.6694
     - -0.445
     - -0.4242
   * - model.release_offset_mv
     - -66.6
     - -166.6
     - -263.7
     - -1.915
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
     - 132.8
     - 143
     - 101.6
     - 125.6
   * - model.i_pd_na
     - 0.3851
     - 0.5031
     - 0.1548
     - 0.6553

Time of each configuration's sign-off run (make test in .ci/run on a clean clone of bebe01c, 2026-12-25):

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
     - 0.8
     - 0.5
     - 0.2
   * - babyradiometer
     - 4
     - 23.8
     - 86.0
     - 20.5
     - 3.3
   * - dband_core
     - 1
     - 0.7
     - 0.8
     - 0.4
     - 0.2
   * - dband
     - 4
     - 14.6
     - 51.5
     - 14.5
     - 0.1
   * - all, side by side
     -
     - 23.8
     - 139.0
     -
     -
