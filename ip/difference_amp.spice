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

* bias_p is the gate of the PMOS source units, three of them as its diode,
* so that a unit carries two thirds of an NMOS unit. The sinks are cascoded,
* because their drain follows vdd.
Xbias_sink0          bias_sink      bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_sink1          bias_sink      bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_sink_cascode0  bias_p         iamp           bias_sink      vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_sink_cascode1  bias_p         iamp           bias_sink      vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_source0        bias_p         bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbias_source1        bias_p         bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbias_source2        bias_p         bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u

* Output source bias, one cascoded unit into the top diode
Xbias_top            bias_top       bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbias_top_sink       top_sink       bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_top_sink_cascode bias_top     iamp           top_sink       vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u

* Replica of a fold. One cascoded unit runs through a resistor four thirds
* the length of a fold's and three cascode devices, near the current density
* a fold cascode has at rest, so bias_cascode puts each folding node close
* to fold_ref. Each fold resistor then carries four thirds of a unit, which
* tracks the tails over temperature and the sheet's spread. Both bypasses keep the references on
* vdd at 1 MHz, where the supply row read -20 dB without them. The one on
* bias_cascode is held to 14 um, because the single unit that pulls it down
* at wake took the detectors' settling to 4.7 us at ss_cold with 18 um.
Xfold_ref            vdd            fold_ref       vss            rppd              w=1u    l=540u
Xfold_ref_bypass     fold_ref       vdd            cap_cmim                         w=12u   l=12u
Xbias_cascode0       bias_cascode   bias_cascode   fold_ref       fold_ref sg13_hv_pmos w=24u   l=8u    ng=2  as=8.16p  ad=4.56p  ps=49.4u  pd=24.8u
Xbias_cascode1       bias_cascode   bias_cascode   fold_ref       fold_ref sg13_hv_pmos w=24u   l=8u    ng=2  as=8.16p  ad=4.56p  ps=49.4u  pd=24.8u
Xbias_cascode2       bias_cascode   bias_cascode   fold_ref       fold_ref sg13_hv_pmos w=24u   l=8u    ng=2  as=8.16p  ad=4.56p  ps=49.4u  pd=24.8u
Xcascode_bypass      bias_cascode   vdd            cap_cmim                         w=14u   l=14u
Xbias_cascode_sink   cascode_sink   bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias_cascode_sink_cascode bias_cascode iamp       cascode_sink   vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u

* ----------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------
* A unit's W/L at four times its area for matching. Both tails are
* cascoded from tail_bias, so their drains sit at the same level (0.2 to
* 0.27 V over the corners) whatever the input common mode. The signal
* cascode then keeps 0.14 V above its saturation voltage at det_out 1.49 V,
* three sigma of Q1's area below ss_hot's level, where its gate on
* buffer_output left it in the linear region.
Xtail_s              sink_sig       bias_n         vss            vss  sg13_hv_nmos w=48u   l=8u    ng=8  as=10.9p  ad=9.12p  ps=63.6u  pd=51u
Xtail_f              sink_fb        bias_n         vss            vss  sg13_hv_nmos w=48u   l=8u    ng=8  as=10.9p  ad=9.12p  ps=63.6u  pd=51u
Xcasc                tail_sig       tail_bias      sink_sig       vss  sg13_hv_nmos w=24u   l=2u    ng=2  as=8.16p  ad=4.56p  ps=49.4u  pd=24.8u
Xcasc_f              tail_fb        tail_bias      sink_fb        vss  sg13_hv_nmos w=24u   l=2u    ng=2  as=8.16p  ad=4.56p  ps=49.4u  pd=24.8u

* Long diode, about a cascode's Vgs plus 0.25 V
Xtail_bias           tail_bias      tail_bias      vss            vss  sg13_hv_nmos w=8u    l=16u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xtail_bias_source    tail_bias      bias_p         vdd            vdd  sg13_hv_pmos w=8u    l=12u   ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u

* ----------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------
* Balance is inn + tap = inp + buffer_output,
* so out = buffer_output + 10 (inp - inn).
* Both pairs run at W/L 2, where gm/Id is about 10 and the pairs set half the
* input noise. Deeper in weak inversion the signal pair's lower body effect
* raises the gain with det_out's level by more than the 1% it may move over
* the corners and Q1's spread. The signal pair's gate area is held to
* 640 um2, because its gate capacitance slows det_out's settling after the
* precharge release, and the feedback pair is drawn larger against its
* flicker noise. The signal pair is drawn 1.6% narrower than W/L 2 to
* center the gain over the corners, the crossings and Q1's spread.
Xin_p                fold_stage1    inp            tail_sig       vss  sg13_hv_nmos w=35.44u l=18u  ng=4  as=9.39p  ad=6.73p  ps=55.3u  pd=36.9u
Xin_n                fold_mirror    inn            tail_sig       vss  sg13_hv_nmos w=35.44u l=18u  ng=4  as=9.39p  ad=6.73p  ps=55.3u  pd=36.9u
Xfb_t                fold_mirror    tap            tail_fb        vss  sg13_hv_nmos w=58u   l=29u   ng=4  as=15.4p  ad=11p    ps=89.1u  pd=59.5u
Xfb_r                fold_stage1    buffer_output  tail_fb        vss  sg13_hv_nmos w=58u   l=29u   ng=4  as=15.4p  ad=11p    ps=89.1u  pd=59.5u

* ----------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------
* Stage 1 is folded down to an NMOS mirror, so stage1 and the output driver
* are referred to vss. The Miller capacitor between two nodes that hold still
* against vss then carries no current when vdd moves.
* The folds are rppd resistors of about 105k a side, one device each. They
* carry no flicker noise, where two PMOS source units a side of the same
* current gave 39 nV/rtHz each at the input. At rest each carries 6.7 uA,
* the pairs 5.3 uA and each cascode the remaining 1.5 uA. At 1.2 uA the
* mirror node charged too slowly at wake, and detector_settling reached
* 5.1 us at ss_cold. Both pairs steering their whole tails to one side take
* 10.5 uA there and cut that cascode off, so the amplifier leaves its linear
* range at that overload. With each fold drawn as three series units, the
* power-down bench's transient stopped at the wake on a node between them.
Xfold_m              vdd            fold_mirror    vss            rppd              w=1u    l=405u
Xfold_s              vdd            fold_stage1    vss            rppd              w=1u    l=405u

* Cascodes in n-wells of their own, tied to their sources. Large against
* their flicker noise, which the fold resistors let through.
Xcascode_m           mirror         bias_cascode   fold_mirror    fold_mirror sg13_hv_pmos w=24u   l=8u    ng=2  as=8.16p  ad=4.56p  ps=49.4u  pd=24.8u
Xcascode_s           stage1         bias_cascode   fold_stage1    fold_stage1 sg13_hv_pmos w=24u   l=8u    ng=2  as=8.16p  ad=4.56p  ps=49.4u  pd=24.8u

* NMOS mirror at 1.5 uA, long against flicker noise
Xload_d              mirror         mirror         vss            vss  sg13_hv_nmos w=4u    l=56u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
Xload_o              stage1         mirror         vss            vss  sg13_hv_nmos w=4u    l=56u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------
* The drive is sized so that stage1 rests at the mirror diode's level, which
* gives both cascodes the same Vds. Their output conductances then cancel
* when vdd moves the folding nodes. With stage1 0.3 V lower the rejection at
* 1 kHz read -66 dB at ss_hot against -75 dB. The output pole stays above
* 4 MHz with 2 pF. The sources are four top-diode units. One unit hangs from fold_stage1
* instead of bias_top. It adds a little push-pull drive and keeps out
* moving with the input when it meets the upper rail, where the drive is off.
Xdrive               out            stage1         vss            vss  sg13_hv_nmos w=8u    l=8u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xsource0             out            fold_stage1    vdd            vdd  sg13_hv_pmos w=4u    l=2u    ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
Xsource1             out            bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xsource2             out            bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xsource3             out            bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u

* Miller compensation, 0.67 pF and 206k
Xzero                stage1         miller         vss            rppd              w=1u    l=800u
Xcc                  miller         out            cap_cmim                         w=21u   l=21u

* ----------------------------------------------------------------------
* vref buffer
* ----------------------------------------------------------------------
* vref is a high-impedance tap (about 135k at 1 kHz), and the divider would
* load it with the output signal and raise the gain by a third. A two-stage
* unity-gain buffer gives the divider, the reference input and the feedback
* pair a stiff copy of vref instead, so nothing is drawn from vref at any
* frequency. It is folded as the main stage is, for the same rejection of
* vdd. One and a half source units a side, 2.5 uA in each cascode.
Xbuffer_input        buffer_fold_s  vref           buffer_tail    vss  sg13_hv_nmos w=8u    l=8u    ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
Xbuffer_feedback     buffer_fold_m  buffer_sense   buffer_tail    vss  sg13_hv_nmos w=8u    l=8u    ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
Xbuffer_tail         buffer_tail    bias_n         vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbuffer_fold_m       buffer_fold_m  bias_p         vdd            vdd  sg13_hv_pmos w=12u   l=12u   ng=1  as=4.08p  ad=4.08p  ps=24.7u  pd=24.7u
Xbuffer_fold_s       buffer_fold_s  bias_p         vdd            vdd  sg13_hv_pmos w=12u   l=12u   ng=1  as=4.08p  ad=4.08p  ps=24.7u  pd=24.7u
Xbuffer_cascode_m    buffer_mirror  bias_cascode   buffer_fold_m  vdd  sg13_hv_pmos w=6u    l=2u    ng=1  as=2.04p  ad=2.04p  ps=12.7u  pd=12.7u
Xbuffer_cascode_s    buffer_stage1  bias_cascode   buffer_fold_s  vdd  sg13_hv_pmos w=6u    l=2u    ng=1  as=2.04p  ad=2.04p  ps=12.7u  pd=12.7u
Xbuffer_load_diode   buffer_mirror  buffer_mirror  vss            vss  sg13_hv_nmos w=4u    l=16u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
Xbuffer_load_output  buffer_stage1  buffer_mirror  vss            vss  sg13_hv_nmos w=4u    l=16u   ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* Output, three top-diode units. The divider returns
* (out - buffer_output) / (10 r_unit) into buffer_output, up to 2.6 units at
* 1.8 V of swing, which the drive sinks.
Xbuffer_drive        buffer_output  buffer_stage1  vss            vss  sg13_hv_nmos w=24u   l=2u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbuffer_source0      buffer_output  bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbuffer_source1      buffer_output  bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u
Xbuffer_source2      buffer_output  bias_top       vdd            vdd  sg13_hv_pmos w=8u    l=4u    ng=1  as=2.72p  ad=2.72p  ps=16.7u  pd=16.7u

* Series unit in the buffer's feedback, where its loop gain is probed
Xbuffer_sense        buffer_output  buffer_sense   vss            rppd              w=1u    l=38u

* Compensation, 1.0 pF and 65k, for the feedback pair's gate on its output
Xbuffer_zero         buffer_stage1  buffer_miller  vss            rppd              w=1u    l=250u
Xbuffer_capacitor    buffer_miller  buffer_output  cap_cmim                         w=26u   l=26u

* ----------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------
* Ten matched rhigh units of about 14k, nine from out to tap and one to
* buffer_output. Rg's thermal noise reaches the input almost whole, so the
* units are half the value they had, at the same area against mismatch.
Xrf1                 out            fb1            vss            rhigh             w=6u    l=61.5u
Xrf2                 fb1            fb2            vss            rhigh             w=6u    l=61.5u
Xrf3                 fb2            fb3            vss            rhigh             w=6u    l=61.5u
Xrf4                 fb3            fb4            vss            rhigh             w=6u    l=61.5u
Xrf5                 fb4            fb5            vss            rhigh             w=6u    l=61.5u
Xrf6                 fb5            fb6            vss            rhigh             w=6u    l=61.5u
Xrf7                 fb6            fb7            vss            rhigh             w=6u    l=61.5u
Xrf8                 fb7            fb8            vss            rhigh             w=6u    l=61.5u
Xrf9                 fb8            tap            vss            rhigh             w=6u    l=61.5u
Xrg                  tap            buffer_output  vss            rhigh             w=6u    l=61.5u

* ----------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------
Xinv_p               en_int         en_b           vdd            vdd  sg13_hv_pmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xinv_n               en_int         en_b           vss            vss  sg13_hv_nmos w=1u    l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* NMOS bias and both drive gates to ground, PMOS gates to vdd, output clamped.
* fold_stage1 is the gate of Xsource0 and must be held as well, because the
* cascodes are off and out is clamped to ground.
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
