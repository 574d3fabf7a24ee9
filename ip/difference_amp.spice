* ----------------------------------------------------------------------
* difference_amp.spice
* Two-stage Miller difference amplifier, gain of ten
* ----------------------------------------------------------------------

.subckt difference_amp inp inn vref iamp out en_b vdd vss
*.PININFO inp:I inn:I vref:I iamp:B out:O en_b:I vdd:B vss:B

* ----------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------
* iamp is sourced by the bias generator into two diode units (5 uA a unit)
Xbias0               iamp           iamp           vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbias1               iamp           iamp           vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u

* Tails, a unit's W/L at four times its area for matching
Xtail_s              sink_sig       iamp           vss            vss  sg13_hv_nmos w=48u   l=8u    ng=8  as=10.9p  ad=9.12p  ps=63.6u  pd=51u
Xtail_f              tail_fb        iamp           vss            vss  sg13_hv_nmos w=48u   l=8u    ng=8  as=10.9p  ad=9.12p  ps=63.6u  pd=51u

* The signal tail is cascoded from buffer_output at the W/L of both feedback
* inputs, so sink_sig sits at the level of tail_fb and the two tails match. It
* is short so that its gate adds little load to the buffer.
Xcasc                tail_sig       buffer_output  sink_sig       vss  sg13_hv_nmos w=12u   l=6u    ng=1  as=4.08p  ad=4.08p  ps=24.7u  pd=24.7u

* ----------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------
* Balance is inn + tap = inp + buffer_output,
* so out = buffer_output + 10 (inp - inn).
* At a W/L of one the pairs run near strong inversion, where the lower body
* effect of the signal pair is offset by its lower mobility and the gain hardly
* moves with the input common mode. Each pair also stays linear over the 0.2 V
* of input at full swing. The signal pair is drawn about 1% narrower to center
* the gain over the corners.
Xin_p                stage1         inp            tail_sig       vss  sg13_hv_nmos w=23.7u l=24u   ng=2  as=8.06p  ad=4.5p   ps=48.8u  pd=24.5u
Xin_n                mirror         inn            tail_sig       vss  sg13_hv_nmos w=23.7u l=24u   ng=2  as=8.06p  ad=4.5p   ps=48.8u  pd=24.5u
Xfb_t                mirror         tap            tail_fb        vss  sg13_hv_nmos w=24u   l=24u   ng=2  as=8.16p  ad=4.56p  ps=49.4u  pd=24.8u
Xfb_r                stage1         buffer_output  tail_fb        vss  sg13_hv_nmos w=24u   l=24u   ng=2  as=8.16p  ad=4.56p  ps=49.4u  pd=24.8u

* Mirror load, long against flicker noise
Xload_d              mirror         mirror         vdd            vdd  sg13_hv_pmos w=14u   l=16u   ng=2  as=4.76p  ad=2.66p  ps=29.4u  pd=14.8u
Xload_o              stage1         mirror         vdd            vdd  sg13_hv_pmos w=14u   l=16u   ng=2  as=4.76p  ad=2.66p  ps=29.4u  pd=14.8u

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------
* Short drive for a high second pole. Its current density differs from the
* mirror, so stage1 rests about 0.5 V above mirror, worth about 10 mV at out,
* which the replica trim removes with the rest of the offset.
Xdrive               out            stage1         vdd            vdd  sg13_hv_pmos w=40u   l=1u    ng=4  as=10.6p  ad=7.6p   ps=62.1u  pd=41.5u
Xsink0               out            iamp           vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xsink1               out            iamp           vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xsink2               out            iamp           vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xsink3               out            iamp           vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u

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
Xbuffer_input        buffer_stage1  vref           buffer_tail    vss  sg13_hv_nmos w=8u    l=8u    ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
Xbuffer_feedback     buffer_mirror  buffer_sense   buffer_tail    vss  sg13_hv_nmos w=8u    l=8u    ng=2  as=2.72p  ad=1.52p  ps=17.4u  pd=8.76u
Xbuffer_load_diode   buffer_mirror  buffer_mirror  vdd            vdd  sg13_hv_pmos w=4u    l=4u    ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
Xbuffer_load_output  buffer_stage1  buffer_mirror  vdd            vdd  sg13_hv_pmos w=4u    l=4u    ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
Xbuffer_tail         buffer_tail    iamp           vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u

* Output, three units of sink. The divider returns
* (out - buffer_output) / (10 r_unit) into buffer_output, up to 1.7 units at
* full swing, and the drive must stay on.
Xbuffer_drive        buffer_output  buffer_stage1  vdd            vdd  sg13_hv_pmos w=16u   l=2u    ng=2  as=5.44p  ad=3.04p  ps=33.4u  pd=16.8u
Xbuffer_sink0        buffer_output  iamp           vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbuffer_sink1        buffer_output  iamp           vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u
Xbuffer_sink2        buffer_output  iamp           vss            vss  sg13_hv_nmos w=24u   l=4u    ng=4  as=6.36p  ad=4.56p  ps=38.1u  pd=25.5u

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

* Bias to ground, PMOS gates to vdd, output clamped
Xoff_b               iamp           en_b           vss            vss  sg13_hv_nmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_m               mirror         en_int         vdd            vdd  sg13_hv_pmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_s               stage1         en_int         vdd            vdd  sg13_hv_pmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_buffer_mirror   buffer_mirror  en_int         vdd            vdd  sg13_hv_pmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xoff_buffer_stage1   buffer_stage1  en_int         vdd            vdd  sg13_hv_pmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xclamp               out            en_b           vss            vss  sg13_hv_nmos w=2u    l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
Cw_stage1            stage1         vss            5f
Cw_mirror            mirror         vss            5f
Cw_tap               tap            vss            5f
Cw_out               out            vss            10f
Cw_buffer_stage1     buffer_stage1  vss            5f
Cw_buffer_output     buffer_output  vss            5f

.ends difference_amp
