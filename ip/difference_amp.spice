* ----------------------------------------------------------------------
* difference_amp.spice
* Folded-cascode difference amplifier, gain of ten
* ----------------------------------------------------------------------

.subckt difference_amp inp inn vref iamp out en_b vdd vss
*.PININFO inp:I inn:I vref:I iamp:B out:O en_b:I vdd:B vss:B

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
* iamp is sourced by the bias generator into two diode units (5 uA a unit),
* through two more that set iamp a unit's Vgs higher as a cascode bias
Xbias0               bias_n         bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias1               bias_n         bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_stack0         iamp           iamp           bias_n         vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_stack1         iamp           iamp           bias_n         vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u

* bias_p is the gate of the PMOS source units, two of them as its diode.
* The sinks are cascoded, because their drain follows vdd and their own
* output conductance would move every PMOS source current by about 2% a
* volt. Two units of current pull bias_p down from vdd at wake, so the
* folds are biased within about 0.5 us.
Xbias_sink0          bias_sink      bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_sink1          bias_sink      bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_sink_cascode0  bias_p         iamp           bias_sink      vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_sink_cascode1  bias_p         iamp           bias_sink      vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_source0        bias_p         bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbias_source1        bias_p         bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u

* bias_cascode sits a cascode's Vsg below bias_top, so every folding node
* rests near bias_top, about 1.1 V below vdd. The top diode is wider than a
* fold source, which leaves each source about 0.4 V above saturation.
Xbias_top            bias_top       bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbias_cascode        bias_cascode   bias_cascode   bias_top       vdd  sg13_hv_pmos w=12u   l=2u    ng=2  as=4.08p  ad=2.28p  ps=25.4u  pd=12.8u
Xbias_cascode_sink   bias_cascode   bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u

* Tails, a unit's W/L at four times its area for matching
Xtail_s              sink_sig       bias_n         vss            vss  sg13_hv_nmos w=48u   l=8u    ng=8  as=10.9p  ad=9.12p  ps=63.6u  pd=51u
Xtail_f              tail_fb        bias_n         vss            vss  sg13_hv_nmos w=48u   l=8u    ng=8  as=10.9p  ad=9.12p  ps=63.6u  pd=51u

* The signal tail is cascoded from buffer_output at the W/L of both feedback
* inputs, so sink_sig sits at the level of tail_fb and the two tails match. It
* is short so that its gate adds little load to the buffer.
Xcasc                tail_sig       buffer_output  sink_sig       vss  sg13_hv_nmos w=12u   l=6u    ng=1  as=4.08p  ad=4.08p  ps=24.7u  pd=24.7u

* ----------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------
* Balance is inn + tap = inp + buffer_output,
* so out = buffer_output + 10 (inp - inn).
* At a W/L of 0.6 the pairs run in strong inversion, where the lower body
* effect of the signal pair is offset by its lower mobility and the gain hardly
* moves with the input common mode. Neither pair steers its whole tail within
* 0.4 V of input, so out keeps a small, smooth slope against its upper rail
* through Xsource0. The signal pair is drawn 0.5% narrower to center the gain
* over the corners.
Xin_p                fold_stage1    inp            tail_sig       vss  sg13_hv_nmos w=14.33u l=24u   ng=2  as=4.87p  ad=2.72p  ps=30u    pd=15.1u
Xin_n                fold_mirror    inn            tail_sig       vss  sg13_hv_nmos w=14.33u l=24u   ng=2  as=4.87p  ad=2.72p  ps=30u    pd=15.1u
Xfb_t                fold_mirror    tap            tail_fb        vss  sg13_hv_nmos w=14.4u  l=24u   ng=2  as=4.9p   ad=2.74p  ps=30.2u  pd=15.2u
Xfb_r                fold_stage1    buffer_output  tail_fb        vss  sg13_hv_nmos w=14.4u  l=24u   ng=2  as=4.9p   ad=2.74p  ps=30.2u  pd=15.2u

* ----------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------
* Stage 1 is folded down to an NMOS mirror, so stage1 and the output driver
* are referred to vss. The Miller capacitor between two nodes that hold still
* against vss then carries no current when vdd moves. A PMOS driver's gate
* must follow vdd, and through the Miller capacitor that took the whole
* stage-1 current above a few kHz.
* Sources at a low W/L against flicker noise. Two units a side, so each cascode keeps
* current while both pairs steer their whole tails to one side.
Xfold_m0             fold_mirror    bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xfold_m1             fold_mirror    bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xfold_s0             fold_stage1    bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xfold_s1             fold_stage1    bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xcascode_m           mirror         bias_cascode   fold_mirror    vdd  sg13_hv_pmos w=12u   l=2u    ng=2  as=4.08p  ad=2.28p  ps=25.4u  pd=12.8u
Xcascode_s           stage1         bias_cascode   fold_stage1    vdd  sg13_hv_pmos w=12u   l=2u    ng=2  as=4.08p  ad=2.28p  ps=25.4u  pd=12.8u

* NMOS mirror, long against flicker noise. A longer one puts its pole near
* 1 MHz, where it spoils the cancellation of the fold currents that vdd moves.
Xload_d              mirror         mirror         vss            vss  sg13_hv_nmos w=4u    l=12u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
Xload_o              stage1         mirror         vss            vss  sg13_hv_nmos w=4u    l=12u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------
* Short drive for a high second pole, 20 uA from four top-diode units. One
* unit hangs from fold_stage1 instead of bias_top. It adds a little
* push-pull drive and keeps out moving with the input when it meets the upper
* rail, where the drive is off. fold_stage1 follows vdd as bias_top does.
Xdrive               out            stage1         vss            vss  sg13_hv_nmos w=24u   l=2u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xsource0             out            fold_stage1    vdd            vdd  sg13_hv_pmos w=4u    l=2u    ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
Xsource1             out            bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xsource2             out            bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xsource3             out            bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u

* Miller compensation, 0.44 pF and 208k
Xzero                stage1         miller         vss            rppd              w=1u    l=800u
Xcc                  miller         out            cap_cmim                         w=17u   l=17u

* ----------------------------------------------------------------------
* vref buffer
* ----------------------------------------------------------------------
* vref is a high-impedance tap (about 135k at 1 kHz), and the divider would
* load it with the output signal and raise the gain by a third. A two-stage
* unity-gain buffer gives the divider, the reference input and the tail cascode
* a stiff copy of vref instead, so nothing is drawn from vref at any frequency.
* It is folded as the main stage is, for the same rejection of vdd.
* One source unit a side, 2.5 uA in each cascode
Xbuffer_input        buffer_fold_s  vref           buffer_tail    vss  sg13_hv_nmos w=8u    l=8u    ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
Xbuffer_feedback     buffer_fold_m  buffer_sense   buffer_tail    vss  sg13_hv_nmos w=8u    l=8u    ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
Xbuffer_tail         buffer_tail    bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbuffer_fold_m       buffer_fold_m  bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbuffer_fold_s       buffer_fold_s  bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbuffer_cascode_m    buffer_mirror  bias_cascode   buffer_fold_m  vdd  sg13_hv_pmos w=6u    l=2u    ng=1  as=2.04p  ad=2.04p  ps=12.7u  pd=12.7u
Xbuffer_cascode_s    buffer_stage1  bias_cascode   buffer_fold_s  vdd  sg13_hv_pmos w=6u    l=2u    ng=1  as=2.04p  ad=2.04p  ps=12.7u  pd=12.7u
Xbuffer_load_diode   buffer_mirror  buffer_mirror  vss            vss  sg13_hv_nmos w=4u    l=16u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
Xbuffer_load_output  buffer_stage1  buffer_mirror  vss            vss  sg13_hv_nmos w=4u    l=16u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* Output, three top-diode units. The divider returns
* (out - buffer_output) / (10 r_unit) into buffer_output, up to 1.7 units at
* full swing, and the drive must stay on.
Xbuffer_drive        buffer_output  buffer_stage1  vss            vss  sg13_hv_nmos w=24u   l=2u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbuffer_source0      buffer_output  bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbuffer_source1      buffer_output  bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbuffer_source2      buffer_output  bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u

* Series unit in the buffer's feedback, where its loop gain is probed
Xbuffer_sense        buffer_output  buffer_sense   vss            rppd              w=1u    l=38u

* Compensation, 0.73 pF and 65k
Xbuffer_zero         buffer_stage1  buffer_miller  vss            rppd              w=1u    l=250u
Xbuffer_capacitor    buffer_miller  buffer_output  cap_cmim                         w=22u   l=22u

* ----------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------
* Ten matched rhigh units of about 28k, nine from out to tap and one to
* buffer_output. Wide units hold the gain spread from mismatch near 0.5%.
Xrf1                 out            fb1            vss            rhigh             w=4u    l=82u
Xrf2                 fb1            fb2            vss            rhigh             w=4u    l=82u
Xrf3                 fb2            fb3            vss            rhigh             w=4u    l=82u
Xrf4                 fb3            fb4            vss            rhigh             w=4u    l=82u
Xrf5                 fb4            fb5            vss            rhigh             w=4u    l=82u
Xrf6                 fb5            fb6            vss            rhigh             w=4u    l=82u
Xrf7                 fb6            fb7            vss            rhigh             w=4u    l=82u
Xrf8                 fb7            fb8            vss            rhigh             w=4u    l=82u
Xrf9                 fb8            tap            vss            rhigh             w=4u    l=82u
Xrg                  tap            buffer_output  vss            rhigh             w=4u    l=82u

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
Xinv_p               en_int         en_b           vdd            vdd  sg13_hv_pmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xinv_n               en_int         en_b           vss            vss  sg13_hv_nmos w=1u    l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* NMOS bias and both drive gates to ground, PMOS gates to vdd, output clamped.
* fold_stage1 is the gate of Xsource0 and must be held as well, because the
* fold sources are off and out is clamped to ground.
Xoff_b               iamp           en_b           vss            vss  sg13_hv_nmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_n               bias_n         en_b           vss            vss  sg13_hv_nmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_p               bias_p         en_int         vdd            vdd  sg13_hv_pmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_c               bias_cascode   en_int         vdd            vdd  sg13_hv_pmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_t               bias_top       en_int         vdd            vdd  sg13_hv_pmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_f               fold_stage1    en_int         vdd            vdd  sg13_hv_pmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_s               stage1         en_b           vss            vss  sg13_hv_nmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_buffer_stage1   buffer_stage1  en_b           vss            vss  sg13_hv_nmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xclamp               out            en_b           vss            vss  sg13_hv_nmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
Cw_stage1            stage1         vss            5f
Cw_mirror            mirror         vss            5f
Cw_fold_stage1       fold_stage1    vss            5f
Cw_fold_mirror       fold_mirror    vss            5f
Cw_tap               tap            vss            5f
Cw_out               out            vss            10f
Cw_buffer_stage1     buffer_stage1  vss            5f
Cw_buffer_output     buffer_output  vss            5f

.ends difference_amp
