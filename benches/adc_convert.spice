* LANCA converter alone: 64-count conversion of 0.25 uA on the 0.5 uA range

.include ../spice/lanca_adc.spice

* SUPPLY AND BIASES
vdd vdd 0 {vdd}
iibint vdd ibint 1u
ribint vdd ibint 100meg
iibcmp ibcmp 0 1u
ribcmp ibcmp 0 100meg
iiref vdd iref 0.5u
riref vdd iref 1g

* VCM BUFFER OUTPUTS
vcms vcms 0 0.85
rvcm vcms vcm 1k
rdump vcms dump 1k

* MIRROR OUTPUT, 0.25 uA sunk from the summing node
iin in 0 0.25u
rin in vcms 100meg
cin in 0 1p

* CONTROLS ON 5.12 MHz COUNTS
* reset to count 16, integrate counts 17 to 81, sign at 97, ref_pos from count 97
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} 3.125u {vdd} 3.127u 0)
vinten inten 0 pwl(0 0 3.3203125u 0 3.3223125u {vdd} 15.8203125u {vdd} 15.8223125u 0)
vrefpos refpos 0 pwl(0 0 18.9453125u 0 18.9473125u {vdd})
vrefneg refneg 0 0

* CONVERTER AND THE CONTROLLER'S INPUT BUFFER
xadc vdd 0 in dump vcm iref refpos refneg rst inten en ibint ibcmp comp lanca_adc
xbuf comp 0 0 vdd vdd compbuf sky130_fd_sc_hd__buf_2

.control
save v(comp) v(xadc.intout)
tran 5n 30u 0 20n
meas tran tflip when v(comp)=0.9 fall=1 td=18.9453125u
let counts = (tflip - 18.9453125u) * 5.12e6
let code = floor(counts + 0.5)
echo "counts = $&counts"
echo "code = $&code"
.endc

.end
