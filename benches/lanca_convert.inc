* Whole channel entered in convert, for the short-conversion benches. The deck sets the straps
* (entry1 entry0 run cal short_conv range) and the cell current icell before it includes this.
.include spice/lanca_channel.spice
.include spice/lanca_adc.spice

.param trst=300n
.include benches/lanca_digital.inc

vsup vdd 0 {vdd}
xchan vdd 0 re we v1 v2 iref clkpad clk comp_out
+ c_sel c_track c_byp c_keep c_amp_step c_amp_hold c_conv_step c_rng c_inten c_rst_int
+ c_ref_pos c_ref_neg c_adc_en c_bias_en c_t5 c_t4 c_t3 c_t2 c_t1 c_t0 lanca_channel

* BENCH ELECTRODE
rs    re x  100
cdl   x  we 100n
ired  x  we dc {icell}
cpre  re 0  2p
cpwe  we 0  2p

* SETPOINTS AND REFERENCE CURRENT
vv1 v1src 0 0.65
rv1 v1src v1 1k
vv2 v2src 0 0.85
rv2 v2src v2 1k
iiref 0 iref 0.5u
riref iref 0 10g

* The hold capacitor floats in the convert preset, so its settled value is given.
.ic v(xchan.vhold)=0.65

.tran 5n 30u
.control
run

* dump_vcm_mv is signed (dump minus vcm) at the first integration edge, and no row judges it.
let dump_vcm = v(xchan.dump) - v(xchan.vcm)
meas tran dump_vcm_v find dump_vcm when v(c_inten)=0.9 rise=1
let dump_vcm_mv = 1000 * dump_vcm_v
echo "dump_vcm_mv = $&dump_vcm_mv"

wrdata convert.txt v(valid) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
