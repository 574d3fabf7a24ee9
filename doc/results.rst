.. Written by tools/results_tables.py from the values of a whole sign-off run. Do not edit.

radiometer_core.toml (verdict PASS, make test in .ci/run on a clean clone of e46fedd, 2026-12-23):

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
     - Source
     - Status
   * - q1_bias_current
     - at least 5 and at most 15
     - uA
     - 9.87
     - 10.81
     - 5.929
     - 9.919
     -
     - extracted layout
     - pass

babyradiometer.toml (verdict PASS, make test in .ci/run on a clean clone of e46fedd, 2026-12-23):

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
     - Source
     - Status
   * - detector_responsivity
     - at least 100
     - kV/W
     - 520.6
     - 315.8
     - 486.9
     - 809
     -
     - extracted layout
     - pass
   * - channel_nep
     - at most 5
     - pW/rtHz
     - 0.6281
     - 1.199
     - 0.6926
     - 0.3399
     -
     - extracted layout
     - pass
   * - input_match
     - at most -8
     - dB
     - -11.52
     - -11.04
     - -11.07
     - -11.2
     -
     - extracted layout
     - pass
   * - wake_time
     - at most 5
     - us
     - 2.93
     - 3.114
     - 3.083
     - 2.761
     -
     - extracted layout
     - pass
   * - powerdown_current
     - at most 200
     - nA
     -
     - 0.1813
     -
     - 2.918
     -
     - extracted layout
     - pass
   * - active_power
     - at most 1
     - mW
     - 0.3543
     -
     -
     -
     -
     - extracted layout
     - pass
   * - amplifier_phase_margin
     - at least 55
     - deg
     - 77.27
     - 81.35
     - 78.17
     - 73.58
     -
     - extracted layout
     - pass
   * - detector_responsivity_stretch
     - at least 300 (stretch)
     - kV/W
     - 520.6
     -
     -
     -
     -
     - extracted layout
     - stretch
   * - channel_responsivity_typical
     - at least 1
     - MV/W
     - 1.21
     -
     -
     -
     -
     - extracted layout
     - pass
   * - channel_responsivity
     - at least 1
     - MV/W
     - 5.093
     - 3.09
     - 4.751
     - 7.907
     -
     - extracted layout
     - pass
   * - channel_responsivity_mismatch
     - at least 1
     - MV/W
     -
     -
     -
     -
     - 4.598 to 6.999 (10)
     - extracted layout
     - pass
   * - channel_offset
     - reported (stretch)
     - mV
     -
     -
     -
     -
     - -5473 to 5687 (3sigma of 10)
     - extracted layout
     - stretch
   * - bias_startup
     - at most 5
     - us
     - 0.5665
     - 0.4374
     - 0.6105
     - 0.5524
     -
     - extracted layout
     - pass
   * - model_agreement
     - at most 0.5
     - dB
     - 0.1743
     - 0.1661
     - 0.2204
     - 0.1868
     -
     - model (extracted layout)
     - pass
   * - model_netd
     - reported (stretch)
     - K
     - 25.99
     - 50.09
     - 28.79
     - 14.16
     -
     - model (extracted layout)
     - stretch
   * - sequencer_bench
     - at most 0
     -
     - 0
     -
     -
     -
     -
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
     - model
     - pass
   * - sequencer_setup_slack
     - at least 0
     - ns
     - 78.81
     -
     -
     -
     -
     - routed layout of the stock flow
     - pass
   * - sequencer_hold_slack
     - at least 0
     - ns
     - 0.1227
     -
     -
     -
     -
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
     - routed layout of the stock flow
     - pass
   * - hbt_voltage_awake
     - at most 1.5
     - V
     - 1.135
     - 1.069
     - 1.134
     - 1.197
     -
     - extracted layout
     - pass
   * - hbt_voltage_powerdown
     - at most 1.5
     - V
     -
     - 1.069
     -
     - 1.088
     -
     - extracted layout
     - pass
   * - channel_compression
     - at least -1 and at most 1
     - dB
     - -0.003919
     - -0.003713
     - -0.00607
     - 8.598e-05
     -
     - extracted layout
     - pass
   * - channel_compression_mismatch
     - at least -1 and at most 1
     - dB
     -
     -
     -
     -
     - -0.008032 to 0.003699 (10)
     - extracted layout
     - pass
   * - detector_settling
     - at most 5
     - us
     - 3.452
     - 3.673
     - 3.88
     - 3.219
     -
     - extracted layout
     - pass
   * - amplifier_gain
     - at least 9.9 and at most 10.1
     -
     - 9.982
     - 9.967
     - 10
     - 9.989
     -
     - extracted layout
     - pass
   * - model_output_ratio
     - at least 9.9 and at most 10.1
     -
     - 9.982
     - 9.967
     - 10
     - 9.989
     -
     - model (extracted layout)
     - pass
   * - vref_buffer_phase_margin
     - at least 55
     - deg
     - 76.4
     - 80.4
     - 77.78
     - 72.35
     -
     - extracted layout
     - pass

Figures of the wake bench (make test in .ci/run on a clean clone of e46fedd, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - wake.t_ready_us
     - 2.326
     - 2.326
     - 2.326
     - 2.326
   * - wake.t_wake_us
     - 2.93
     - 3.114
     - 3.083
     - 2.761
   * - wake.t_settle_us
     - 3.452
     - 3.673
     - 3.88
     - 3.219
   * - wake.out_after_ready_us
     - 0.6039
     - 0.7872
     - 0.7571
     - 0.4346
   * - wake.out_settled_mv
     - 163.5
     - 231.7
     - 129.4
     - 122.8
   * - wake.vref_excursion_mv
     - 0.2211
     - 0.242
     - 0.2471
     - 0.2187

Figures of the model bench (make test in .ci/run on a clean clone of e46fedd, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model.model_resp_mvw
     - 5.2
     - 3.145
     - 4.867
     - 8.09
   * - model.chan_resp_mvw
     - 5.096
     - 3.085
     - 4.745
     - 7.918
   * - model.err_signed_db
     - 0.1743
     - 0.1661
     - 0.2204
     - 0.1868
   * - model.netd_k
     - 25.99
     - 50.09
     - 28.79
     - 14.16
   * - model.netd_equation_k
     - 27.48
     - 52.96
     - 30.44
     - 14.97
   * - model.scene_estimate_k
     - 307.8
     - 305.8
     - 307.6
     - 308.8
   * - model.bandwidth_ghz
     - 11.46
     - 11.4
     - 11.37
     - 11.36
   * - model.current_resp_a_w
     - 5.213
     - 2.891
     - 3.511
     - 9.697
   * - model.load_kohm
     - 99.94
     - 109.1
     - 138.6
     - 83.53
   * - model.gain
     - 9.982
     - 9.967
     - 10
     - 9.989
   * - model.noise_nv
     - 3199
     - 3706
     - 3290
     - 2687
   * - model.wake_tau_us
     - 0.245
     - 0.2945
     - 0.3318
     - 0.1962
   * - model.precharge_offset_mv
     - 15.82
     - 33.44
     - 79.01
     - 9.993
   * - model.trim_step_mv
     - 14.79
     - 19.9
     - 5.036
     - 11.29
   * - model.i_active_ua
     - 107.4
     - 116.8
     - 65.15
     - 108.9
   * - model.i_pd_na
     - 0.05934
     - 0.1636
     - 0.03028
     - 0.2574
