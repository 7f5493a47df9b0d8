v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CONSTANT-GM CORE} 0 -420 0 0 0.4 0.4 {}
T {START-UP} 800 -420 0 0 0.4 0.4 {}
T {ENABLE} 1400 -420 0 0 0.4 0.4 {}
T {OUTPUTS} 0 220 0 0 0.4 0.4 {}
T {1 uA sourced into each ibn pin, 1 uA sunk from each ibp pin} 0 190 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -360 0 0 {name=p3 lab=en}
C {devices/opin.sym} -300 -340 0 0 {name=p4 lab=ibn1}
C {devices/opin.sym} -300 -320 0 0 {name=p5 lab=ibn2}
C {devices/opin.sym} -300 -300 0 0 {name=p6 lab=ibn3}
C {devices/opin.sym} -300 -280 0 0 {name=p7 lab=ibn4}
C {devices/opin.sym} -300 -260 0 0 {name=p8 lab=ibp1}
C {devices/opin.sym} -300 -240 0 0 {name=p9 lab=ibp2}
C {devices/opin.sym} -300 -220 0 0 {name=p10 lab=ibp3}
C {devices/opin.sym} -300 -200 0 0 {name=p11 lab=ibp4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vgp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=vgn}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {L 4u: output mirror matching} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP2 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=vgp}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=vgp}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
T {equal to MP1} 360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MN1 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l9 lab=vgn}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l10 lab=vgn}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l12 lab=vss}
T {W/L 5: near weak inversion at 1 uA} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MN2 L=2 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l13 lab=vgp}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l14 lab=vgn}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l15 lab=nr}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l16 lab=vss}
T {four times MN1} 360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 -30 0 0 {name=R1 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l17 lab=nr}
C {devices/lab_pin.sym} 320 0 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l19 lab=vss}
T {45 um: 1 uA at tt, n Vt ln 4 / R} 360 -40 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -300 0 0 {name=Cwire_vgp value=20f}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l20 lab=vgp}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l21 lab=vss}
T {wire load (estimate), eight outputs} 520 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -150 0 0 {name=Cwire_vgn value=20f}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l22 lab=vgn}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l23 lab=vss}
T {wire load (estimate), eight outputs} 520 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=MS4 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l25 lab=en_b}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l26 lab=ns1}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l27 lab=vdd}
T {two of L 8u: weak pull-up} 860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MS3 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l28 lab=ns1}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l30 lab=ns}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 0 {name=MS2 L=0.5 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l32 lab=ns}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l33 lab=vgn}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l35 lab=vss}
T {W 40u: sinks the pull-up at 1.9 V with margin, so MS1 is off} 860 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MS1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l36 lab=vgp}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l37 lab=ns}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l38 lab=se}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l39 lab=vss}
T {start-up kick into vgp} 1160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -130 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l40 lab=se}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -350 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l46 lab=en_b}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l48 lab=en_b}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -350 0 0 {name=ME1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -380 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1580 -350 0 0 {name=l53 lab=en}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l54 lab=vgp}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l55 lab=vdd}
T {off: vgp to vdd} 1660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=ME2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l56 lab=vgn}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l57 lab=en_b}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l59 lab=vss}
T {off: vgn to vss} 1660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MO1 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l61 lab=vgp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l62 lab=ibn1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MO2 L=16 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l65 lab=vgp}
C {devices/lab_pin.sym} 220 330 0 1 {name=l66 lab=ibn2}
C {devices/lab_pin.sym} 220 300 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MO3 L=16 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l69 lab=vgp}
C {devices/lab_pin.sym} 420 330 0 1 {name=l70 lab=ibn3}
C {devices/lab_pin.sym} 420 300 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MO4 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l73 lab=vgp}
C {devices/lab_pin.sym} 620 330 0 1 {name=l74 lab=ibn4}
C {devices/lab_pin.sym} 620 300 0 1 {name=l75 lab=vdd}
T {MO1 and MO4 equal to MP1. MO2 and MO3 16/16: bias sink against pedestal} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MQ1 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l76 lab=ibp1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l77 lab=vgn}
C {devices/lab_pin.sym} 20 480 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MQ2 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 1 {name=l80 lab=ibp2}
C {devices/lab_pin.sym} 180 450 0 0 {name=l81 lab=vgn}
C {devices/lab_pin.sym} 220 480 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 220 450 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MQ3 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l84 lab=ibp3}
C {devices/lab_pin.sym} 380 450 0 0 {name=l85 lab=vgn}
C {devices/lab_pin.sym} 420 480 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 420 450 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MQ4 L=2 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l88 lab=ibp4}
C {devices/lab_pin.sym} 580 450 0 0 {name=l89 lab=vgn}
C {devices/lab_pin.sym} 620 480 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 620 450 0 1 {name=l91 lab=vss}
T {MQ1 to MQ4 equal to MN1} 0 510 0 0 0.2 0.2 {}
