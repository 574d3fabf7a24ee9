* ----------------------------------------------------------------------
* pd.sp
* D-band power-down current of vdd in four phases
* ----------------------------------------------------------------------
* Phases: vdd up with vdd_logic absent, vdd_logic up with the sequencer
* held in reset, after one wake and power-down, and after vdd_logic is lost
* during a second wake. The worst phase is the figure. Each window starts
* after the rails and the clamped nodes settle.

.param t_reset   = 60u
.param t_enable  = 62u
.param t_disable = 70u
.param trim_code = 32
.param rf_amp    = 0
.param t_rf      = 0

Vdd_src       vdd_source       0 pwl(0 0 5u {vdd})
Vdd_logic_src vdd_logic_source 0 pwl(0 0 35u 0 40u {vdd_logic} 110u {vdd_logic} 115u 0)

.include benches/common/dband_sequenced_channel.spice

* Set after the include, so that it replaces the shared deck's default.
.param t_enable_again = 100u

.control
.include benches/common/powerdown_record.ctl
.endc
