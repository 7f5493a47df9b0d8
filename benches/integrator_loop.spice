* LANCA integrator OTA loop gain in reset and in integration

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iibint vdd ibint 1u
ribint vdd ibint 100meg
iibcmp ibcmp 0 1u
ribcmp ibcmp 0 100meg
iiref vdd iref 0.5u
riref vdd iref 1g

* VCM BUFFER OUTPUT
* The loop runs through the summing node, which the bench reaches only as refp and refn, so the
* test signal enters at vcm and T = H/(1-H) with H = v(sum)/v(vcm). This holds because vcm reaches
* the loop only through the OTA's non-inverting input.
vcms vcms 0 dc 0.85 ac 1
rvcm vcms vcm 1k
vdumps dumps 0 0.85
rdump dumps dump 1k
vcmc vcmc 0 0.85

* MIRROR OUTPUT
iin in 0 0
rin in dumps 100meg
cin in 0 1p

* CONTROLS
ven en 0 {vdd}
vrst rst 0 {vdd}
vinten inten 0 0
vpos posen 0 0
vneg negen 0 0

* CONVERTER
xint vdd 0 in dump sum sum rst inten out vcm en ibint lanca_integrator
xref vdd 0 iref sum sum posen negen en lanca_reference
xcmp vdd 0 out vcmc comp en ibcmp lanca_comparator
ccomp comp 0 3f

* DC PATH FOR THE INTEGRATING CASE
ldc out sum 1e9

.control
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"

* reset
ac dec 40 100 1g
let h = v(sum)/v(vcm)
let tloop = h/(1-h)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac fu when tdb=0
meas ac phu find tph at=fu
let pm = 180 + phu
echo "pm_deg = $&pm"

* integrating with the input steered in
alter vrst dc=0
alter vinten dc=$vhigh
ac dec 40 100 1g
let h = v(sum)/v(vcm)
let tloop = h/(1-h)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac fu when tdb=0
meas ac phu find tph at=fu
let pm = 180 + phu
echo "pm_deg = $&pm"
.endc

.end
