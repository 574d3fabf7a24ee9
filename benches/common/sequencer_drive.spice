* ----------------------------------------------------------------------
* sequencer_drive.spice
* Supplies, sequencer and logic drive of a sequenced channel
* ----------------------------------------------------------------------
* The deck sets t_reset, t_enable, t_disable, trim_code and the supply
* sources vdd_source and vdd_logic_source.

* ----------------------------------------------------------------------
* Supplies through their series resistance
* ----------------------------------------------------------------------
Rvdd       vdd_source       vdd       2
Rvdd_logic vdd_logic_source vdd_logic 2

* ----------------------------------------------------------------------
* Reset, enable and trim code at logic level
* ----------------------------------------------------------------------
Vrst    rst_source    0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd_logic})
* Second wake, off by default. A deck that needs it sets t_enable_again
* after its include, because a later .param replaces this one.
.param t_enable_again = 1
Venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 1n} {vdd_logic} {t_disable} {vdd_logic} {t_disable + 1n} 0
+                           {t_enable_again} 0 {t_enable_again + 1n} {vdd_logic})
Rrst    rst_source    rst_n    50
Renable enable_source enable   50

Vcode0  code0 0 {vdd_logic * (floor(trim_code / 1)  - 2 * floor(trim_code / 2))}
Vcode1  code1 0 {vdd_logic * (floor(trim_code / 2)  - 2 * floor(trim_code / 4))}
Vcode2  code2 0 {vdd_logic * (floor(trim_code / 4)  - 2 * floor(trim_code / 8))}
Vcode3  code3 0 {vdd_logic * (floor(trim_code / 8)  - 2 * floor(trim_code / 16))}
Vcode4  code4 0 {vdd_logic * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
Vcode5  code5 0 {vdd_logic * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}

* ----------------------------------------------------------------------
* Clock and sequencer
* ----------------------------------------------------------------------
* The 10 MHz clock reaches only the sequencer's code model, so it is a
* digital oscillator. An analog pulse source put a breakpoint into the
* 94 GHz window of main every 50 ns and stopped the transient there.
.model clock_model d_osc(cntl_array = [0 1] freq_array = [10meg 10meg] duty_cycle = 0.5
+                        init_phase = 90 rise_delay = 1n fall_delay = 1n)
Vclock_control clock_control 0 0.5
Rclock_control clock_control 0 1k
Aclock clock_control d_clk clock_model

.model logic_in adc_bridge(in_low = {vdd_logic / 2} in_high = {vdd_logic / 2})
.model logic_out dac_bridge(out_low = 0 out_high = {vdd_logic} t_rise = 1n t_fall = 1n)
.model sequencer_model d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/cosim/sequencer.vvp"]

Ain  [rst_n enable code5 code4 code3 code2 code1 code0]
+    [d_rst_n d_enable d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic_in
Aseq [d_clk d_rst_n d_enable d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+    [d_bias_en d_precharge d_ready d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] sequencer_model
Aout [d_bias_en d_precharge d_ready d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+    [s_bias_en s_precharge s_ready s_trim5 s_trim4 s_trim3 s_trim2 s_trim1 s_trim0] logic_out

* Output buffers of the logic, on vdd_logic
Xbuf_bias  bias_en   s_bias_en   vdd_logic 0 sg13g2_buf_1
Xbuf_pre   precharge s_precharge vdd_logic 0 sg13g2_buf_1
Xbuf_ready ready     s_ready     vdd_logic 0 sg13g2_buf_1
Xbuf_t0    trim0     s_trim0     vdd_logic 0 sg13g2_buf_1
Xbuf_t1    trim1     s_trim1     vdd_logic 0 sg13g2_buf_1
Xbuf_t2    trim2     s_trim2     vdd_logic 0 sg13g2_buf_1
Xbuf_t3    trim3     s_trim3     vdd_logic 0 sg13g2_buf_1
Xbuf_t4    trim4     s_trim4     vdd_logic 0 sg13g2_buf_1
Xbuf_t5    trim5     s_trim5     vdd_logic 0 sg13g2_buf_1
Cready     ready     0 5f
