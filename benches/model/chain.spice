LANCA model parameters: conveyor, trim, mirror and converter input at DC, with the electrode open

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
xbias vdd 0 en ibn_amp ibn_conv ibn_mir ibn_int ibp_keep ibp_vcm ibp_cmp ibp_spare lanca_bias
* bias diodes of the control amp and keeper, which this deck leaves out
xdamp ibn_amp ibn_amp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdkeep ibp_keep ibp_keep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdcmp ibp_cmp ibp_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE CURRENT
iiref 0 iref 0.5u
riref iref 0 10g

* CONTROLS, STATIC THROUGH 1 KOHM
* Conversion state on the 0.5 uA range with the trim at its reset code 32, the integrator in reset
* and its input steered onto the summing node. The control section changes them.
ven s_en 0 {vdd}
ren s_en en 1k
vadc s_adc 0 {vdd}
radc s_adc adc_en 1k
vstep s_step 0 0
rstep s_step step 1k
vrng s_rng 0 0
rrng s_rng rng 1k
vrst s_rst 0 {vdd}
rrst s_rst rst 1k
vinten s_inten 0 {vdd}
rinten s_inten inten 1k
vpos s_pos 0 0
rpos s_pos posen 1k
vneg s_neg 0 0
rneg s_neg negen 1k
vt5 s_t5 0 {vdd}
rt5 s_t5 t5 1k
vt4 s_t4 0 0
rt4 s_t4 t4 1k
vt3 s_t3 0 0
rt3 s_t3 t3 1k
vt2 s_t2 0 0
rt2 s_t2 t2 1k
vt1 s_t1 0 0
rt1 s_t1 t1 1k
vt0 s_t0 0 0
rt0 s_t0 t0 1k

* BENCH CURRENT INTO WE
* It stands for the redox branch, with the double layer open and the pads left.
icell 0 we dc 0 ac 1
cpwe we 0 2p

* WORKING-ELECTRODE SIDE
* Zero-volt sources read the trim current into WE, the mirror output into the integrator and the
* reference currents into the summing node.
xconv vdd 0 we wdump mout step en rng ibn_conv lanca_conveyor
xtrim vdd 0 trimout t5 t4 t3 t2 t1 t0 adc_en iref lanca_trim
vtrim trimout we 0
xmir vdd 0 mout mirout rng adc_en ibn_mir lanca_mirror
xvcm vdd 0 adc_en vcm dump ibp_vcm lanca_vcm

* CONVERTER INPUT
vsense mirout adcin 0
xint vdd 0 adcin dump sum sum rst inten intout vcm adc_en ibn_int lanca_integrator
xref vdd 0 iref refp refn posen negen adc_en lanca_reference
vrefp refp sum 0
vrefn refn sum 0

* WIRE LOADS (ESTIMATES)
cwire_we     we     0 50f
cwire_wdump  wdump  0 80f
cwire_mout   mout   0 30f
cwire_mirout mirout 0 40f
cwire_vcm    vcm    0 40f
cwire_dump   dump   0 40f
cwire_iref   iref   0 40f

* SENSE OUTPUT FOR .NOISE, 1 V PER A
hsense nout 0 vsense 1

* KLU breaks .noise, so the control section turns to the sparse solver before it.
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let high = @vsup[dc]

* TRANSFER ON EACH RANGE, TRIM AT 32
dc icell -0.5u 0.5u 0.25u
let out = -i(vsense)
let trim = i(vtrim)
wrdata chain_narrow.txt out trim
alter vrng dc = $&high
dc icell -2u 2u 1u
let out = -i(vsense)
let trim = i(vtrim)
wrdata chain_wide.txt out trim
alter vrng dc = 0

* TRIM ARRAY, EACH BIT ALONE
alter vt5 dc = 0
op
let trim_code0 = i(vtrim)
print trim_code0
foreach bit 0 1 2 3 4 5
  alter vt$bit dc = $&high
  op
  let trim_bit$bit = i(vtrim)
  print trim_bit$bit
  alter vt$bit dc = 0
end
alter vt5 dc = $&high

* REFERENCE CURRENTS INTO THE SUMMING NODE
alter vpos dc = $&high
op
let ref_pos = i(vrefp)
print ref_pos
alter vpos dc = 0
alter vneg dc = $&high
op
let ref_neg = i(vrefn)
print ref_neg
alter vneg dc = 0

* INTEGRATOR IN RESET, INPUT ON THE DUMP NODE
alter vinten dc = 0
op
let int_offset = v(intout) - v(vcm)
print int_offset
alter vinten dc = $&high

* INPUT IMPEDANCE AND POLE AT 0.25 UA
alter icell dc = 0.25u
ac dec 20 10 100meg
let zin = mag(v(we))
let gain = mag(i(vsense))
wrdata chain_ac.txt zin gain

* NOISE INTO THE INTEGRATOR, ELECTRODE OPEN
* The spectrum plot comes before the integrated one.
alter icell dc = 0
ac dec 40 1 1meg
let gain = mag(v(nout))
wrdata chain_gain.txt gain
option sparse
noise v(nout) icell dec 40 1 1meg
setplot previous
wrdata chain_noise.txt onoise_spectrum
.endc
.end
