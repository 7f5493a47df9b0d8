LANCA model parameters: comparator trip point at DC and its delay on the deintegration ramp

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
ven s_en 0 {vdd}
ren s_en en 1k
xbias vdd 0 en ibn_amp ibn_conv ibn_mir ibn_int ibp_keep ibp_vcm ibp_cmp ibp_spare lanca_bias
* stand-ins for the bias diodes of the cells that this deck leaves out
xdamp ibn_amp ibn_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdconv ibn_conv ibn_conv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdmir ibn_mir ibn_mir 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdint ibn_int ibn_int 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdkeep ibp_keep ibp_keep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE LEVEL
vadc s_adc 0 {vdd}
radc s_adc adc_en 1k
xvcm vdd 0 adc_en vcm dump ibp_vcm lanca_vcm

* COMPARATOR, LOADED BY ITS PAD BUFFER
* vcm follows the supply, so the input is driven from vcm itself. It ramps at 2.5 mV/us, Iref over
* Cint, as the integrator output does in deintegration: from 30 mV below vcm to 30 mV above, holds,
* and falls back.
vin s_in vcm dc 0 pwl(0 -30m 2u -30m 26u 30m 30u 30m 54u -30m)
rin s_in cmpin 1k
xcmp vdd 0 cmpin vcm comp adc_en ibp_cmp lanca_comparator
xbcomp comp 0 0 vdd vdd comp_out sky130_fd_sc_hd__buf_2

* WIRE LOADS (ESTIMATES)
cwire_in  cmpin 0 40f
cwire_vcm vcm   0 40f
cwire_out comp  0 20f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* TRIP POINT
* A coarse sweep finds it and a fine one resolves it to 10 uV.
dc vin -30m 30m 0.5m
let half = @vsup[dc] / 2
meas dc coarse when v(comp_out)=$&half cross=1
let low = coarse - 1m
let high = coarse + 1m
dc vin $&low $&high 10u
let trip = v(cmpin) - v(vcm)
wrdata comparator_dc.txt trip comp_out

* RAMP
tran 20n 54u
let trip = v(cmpin) - v(vcm)
wrdata comparator_ramp.txt trip comp_out
.endc
.end
