.. Written by tools/results_tables.py from the values of a whole sign-off run. Do not edit.

radiometer_core.toml (verdict PASS, make test in .ci/run on a clean clone of 8c4a555, 2026-12-23):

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
     - Core
     - Status
   * - q1_bias_current
     - at least 5 and at most 15
     - uA
     - 9.87
     - 10.81
     - 5.929
     - 9.919
     -
     - extracted
     - pass

babyradiometer.toml (verdict OPEN, make test in .ci/run on a clean clone of 8c4a555, 2026-12-23):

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
     - Core
     - Status
   * - detector_responsivity
     - at least 100
     - kV/W
     - 520.6
     - 315.8
     - 486.9
     - 809
     -
     - extracted
     - pass
   * - channel_nep
     - at most 5
     - pW/rtHz
     - 0.6281
     - 1.199
     - 0.6926
     - 0.3399
     -
     - extracted
     - pass
   * - input_match
     - at most -8
     - dB
     - -11.52
     - -11.04
     - -11.07
     - -11.2
     -
     - extracted
     - pass
   * - wake_time
     - at most 5
     - us
     - 2.93
     - 3.114
     - 3.083
     - 2.761
     -
     - extracted
     - pass
   * - powerdown_current
     - at most 200
     - nA
     -
     - 0.1813
     -
     - 2.918
     -
     - extracted
     - pass
   * - active_power
     - at most 1
     - mW
     - 0.3543
     -
     -
     -
     -
     - extracted
     - pass
   * - amplifier_phase_margin
     - at least 55
     - deg
     - 77.27
     - 81.35
     - 78.17
     - 73.58
     -
     - extracted
     - pass
   * - detector_responsivity_stretch
     - at least 300 (stretch)
     - kV/W
     - 520.6
     -
     -
     -
     -
     - extracted
     - stretch
   * - channel_responsivity_typical
     - at least 1
     - MV/W
     - 1.21
     -
     -
     -
     -
     - extracted
     - pass
   * - channel_responsivity
     - at least 1
     - MV/W
     - 5.093
     - 3.09
     - 4.751
     - 7.907
     -
     - extracted
     - pass
   * - channel_responsivity_mismatch
     - at least 1
     - MV/W
     -
     -
     -
     -
     - 4.598 to 6.999 (10)
     - extracted
     - pass
   * - channel_offset
     - reported (stretch)
     - mV
     -
     -
     -
     -
     - -5473 to 5687 (3sigma of 10)
     - extracted
     - stretch
   * - bias_startup
     - at most 5
     - us
     - 0.5665
     - 0.4374
     - 0.6105
     - 0.5524
     -
     - extracted
     - pass
   * - sequencer_bench
     - at most 0
     -
     - 0
     -
     -
     -
     -
     - none
     - pass
   * - sequencer_reset
     - at most 0
     -
     - 0
     -
     -
     -
     -
     - none
     - pass
   * - hbt_voltage_awake
     - at most 1.5
     - V
     - 1.135
     - 1.069
     - 1.134
     - 1.197
     -
     - extracted
     - pass
   * - hbt_voltage_powerdown
     - at most 1.5
     - V
     -
     - 1.069
     -
     - 1.088
     -
     - extracted
     - pass
   * - channel_compression
     - at least -1 and at most 1
     - dB
     - -0.003919
     - -0.003713
     - -0.00607
     - 8.598e-05
     -
     - extracted
     - pass
   * - channel_compression_mismatch
     - at least -1 and at most 1
     - dB
     -
     -
     -
     -
     - -0.008032 to 0.003699 (10)
     - extracted
     - pass
   * - detector_settling
     - at most 5
     - us
     - 3.452
     - 3.673
     - 3.88
     - 3.219
     -
     - extracted
     - pass
   * - amplifier_gain
     - at least 9.9 and at most 10.1
     -
     - 9.982
     - 9.967
     - 10
     - 9.989
     -
     - extracted
     - pass
   * - vref_buffer_phase_margin
     - at least 55
     - deg
     - 76.4
     - 80.4
     - 77.78
     - 72.35
     -
     - extracted
     - pass

Figures of the wake bench (make test in .ci/run on a clean clone of 8c4a555, 2026-12-23):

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
