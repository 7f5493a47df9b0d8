v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=step}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=hold}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=ib}
T {TAIL AND ITS SAMPLED GATE} 0 -130 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MB L=4 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ib diode, two 8/4 units at 1 uA} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MSG L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l5 lab=ib}
C {devices/lab_pin.sym} 920 30 0 1 {name=l6 lab=tail_gate}
C {devices/lab_pin.sym} 880 0 0 0 {name=l7 lab=hold}
C {devices/lab_pin.sym} 920 0 0 1 {name=l8 lab=ib}
T {opens in hold and keeps the noise of ib off the tail; 2/0.5 settles in microseconds} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MTI L=4 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l11 lab=tail_gate}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l12 lab=vss}
T {2 uA, always on} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=MTH L=4 W=2848 nf=356 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l13 lab=tail_sw}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l15 lab=tail_gate}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l16 lab=vss}
T {178 uA in step and hold, L 4 for output resistance} 2760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MSH L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l18 lab=tail_sw}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l19 lab=hold}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l20 lab=vss}
T {20 mV at 180 uA} 3660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MSS L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -30 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 4520 30 0 1 {name=l22 lab=tail_sw}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l23 lab=step}
C {devices/lab_pin.sym} 4520 0 0 1 {name=l24 lab=vss}
T {as MSH} 4560 -10 0 0 0.2 0.2 {}
T {The well of MSG sits on ib, so the sampled gate has no junction to ground and the operating point puts it at ib.} 0 60 0 0 0.2 0.2 {}
T {INPUT PAIR AND CASCODES} 0 270 0 0 0.4 0.4 {}
T {M1 and M2 sit in a p-well in deep n-well with the body on the tail, so their gate-to-bulk charge rides with the source.} 0 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M1_0 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=e1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} -20 400 0 0 {name=l27 lab=inp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=tail}
T {16 of 200/0.75: weak inversion, 1/f over 2400 um2, short L for low Cgs} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=M1_1 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l29 lab=e1}
C {devices/lab_pin.sym} 920 430 0 1 {name=l30 lab=tail}
C {devices/lab_pin.sym} 880 400 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 920 400 0 1 {name=l32 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=M1_2 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l33 lab=e1}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l34 lab=tail}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l35 lab=inp}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l36 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 400 0 0 {name=M1_3 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 370 0 1 {name=l37 lab=e1}
C {devices/lab_pin.sym} 2720 430 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l39 lab=inp}
C {devices/lab_pin.sym} 2720 400 0 1 {name=l40 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 400 0 0 {name=M1_4 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l41 lab=e1}
C {devices/lab_pin.sym} 3620 430 0 1 {name=l42 lab=tail}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l43 lab=inp}
C {devices/lab_pin.sym} 3620 400 0 1 {name=l44 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 400 0 0 {name=M1_5 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 370 0 1 {name=l45 lab=e1}
C {devices/lab_pin.sym} 4520 430 0 1 {name=l46 lab=tail}
C {devices/lab_pin.sym} 4480 400 0 0 {name=l47 lab=inp}
C {devices/lab_pin.sym} 4520 400 0 1 {name=l48 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 400 0 0 {name=M1_6 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 370 0 1 {name=l49 lab=e1}
C {devices/lab_pin.sym} 5420 430 0 1 {name=l50 lab=tail}
C {devices/lab_pin.sym} 5380 400 0 0 {name=l51 lab=inp}
C {devices/lab_pin.sym} 5420 400 0 1 {name=l52 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 400 0 0 {name=M1_7 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6320 370 0 1 {name=l53 lab=e1}
C {devices/lab_pin.sym} 6320 430 0 1 {name=l54 lab=tail}
C {devices/lab_pin.sym} 6280 400 0 0 {name=l55 lab=inp}
C {devices/lab_pin.sym} 6320 400 0 1 {name=l56 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 400 0 0 {name=M1_8 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7220 370 0 1 {name=l57 lab=e1}
C {devices/lab_pin.sym} 7220 430 0 1 {name=l58 lab=tail}
C {devices/lab_pin.sym} 7180 400 0 0 {name=l59 lab=inp}
C {devices/lab_pin.sym} 7220 400 0 1 {name=l60 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8100 400 0 0 {name=M1_9 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8120 370 0 1 {name=l61 lab=e1}
C {devices/lab_pin.sym} 8120 430 0 1 {name=l62 lab=tail}
C {devices/lab_pin.sym} 8080 400 0 0 {name=l63 lab=inp}
C {devices/lab_pin.sym} 8120 400 0 1 {name=l64 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9000 400 0 0 {name=M1_10 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9020 370 0 1 {name=l65 lab=e1}
C {devices/lab_pin.sym} 9020 430 0 1 {name=l66 lab=tail}
C {devices/lab_pin.sym} 8980 400 0 0 {name=l67 lab=inp}
C {devices/lab_pin.sym} 9020 400 0 1 {name=l68 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9900 400 0 0 {name=M1_11 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9920 370 0 1 {name=l69 lab=e1}
C {devices/lab_pin.sym} 9920 430 0 1 {name=l70 lab=tail}
C {devices/lab_pin.sym} 9880 400 0 0 {name=l71 lab=inp}
C {devices/lab_pin.sym} 9920 400 0 1 {name=l72 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10800 400 0 0 {name=M1_12 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 10820 370 0 1 {name=l73 lab=e1}
C {devices/lab_pin.sym} 10820 430 0 1 {name=l74 lab=tail}
C {devices/lab_pin.sym} 10780 400 0 0 {name=l75 lab=inp}
C {devices/lab_pin.sym} 10820 400 0 1 {name=l76 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 11700 400 0 0 {name=M1_13 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 11720 370 0 1 {name=l77 lab=e1}
C {devices/lab_pin.sym} 11720 430 0 1 {name=l78 lab=tail}
C {devices/lab_pin.sym} 11680 400 0 0 {name=l79 lab=inp}
C {devices/lab_pin.sym} 11720 400 0 1 {name=l80 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 12600 400 0 0 {name=M1_14 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 12620 370 0 1 {name=l81 lab=e1}
C {devices/lab_pin.sym} 12620 430 0 1 {name=l82 lab=tail}
C {devices/lab_pin.sym} 12580 400 0 0 {name=l83 lab=inp}
C {devices/lab_pin.sym} 12620 400 0 1 {name=l84 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 13500 400 0 0 {name=M1_15 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 13520 370 0 1 {name=l85 lab=e1}
C {devices/lab_pin.sym} 13520 430 0 1 {name=l86 lab=tail}
C {devices/lab_pin.sym} 13480 400 0 0 {name=l87 lab=inp}
C {devices/lab_pin.sym} 13520 400 0 1 {name=l88 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 700 0 0 {name=M2_0 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l89 lab=e2}
C {devices/lab_pin.sym} 20 730 0 1 {name=l90 lab=tail}
C {devices/lab_pin.sym} -20 700 0 0 {name=l91 lab=inn}
C {devices/lab_pin.sym} 20 700 0 1 {name=l92 lab=tail}
T {16 of 200/0.75: weak inversion, 1/f over 2400 um2, short L for low Cgs} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 700 0 0 {name=M2_1 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l93 lab=e2}
C {devices/lab_pin.sym} 920 730 0 1 {name=l94 lab=tail}
C {devices/lab_pin.sym} 880 700 0 0 {name=l95 lab=inn}
C {devices/lab_pin.sym} 920 700 0 1 {name=l96 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 700 0 0 {name=M2_2 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l97 lab=e2}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l98 lab=tail}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l99 lab=inn}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l100 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 700 0 0 {name=M2_3 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l101 lab=e2}
C {devices/lab_pin.sym} 2720 730 0 1 {name=l102 lab=tail}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l103 lab=inn}
C {devices/lab_pin.sym} 2720 700 0 1 {name=l104 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 700 0 0 {name=M2_4 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 670 0 1 {name=l105 lab=e2}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l106 lab=tail}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l107 lab=inn}
C {devices/lab_pin.sym} 3620 700 0 1 {name=l108 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 700 0 0 {name=M2_5 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 670 0 1 {name=l109 lab=e2}
C {devices/lab_pin.sym} 4520 730 0 1 {name=l110 lab=tail}
C {devices/lab_pin.sym} 4480 700 0 0 {name=l111 lab=inn}
C {devices/lab_pin.sym} 4520 700 0 1 {name=l112 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 700 0 0 {name=M2_6 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 670 0 1 {name=l113 lab=e2}
C {devices/lab_pin.sym} 5420 730 0 1 {name=l114 lab=tail}
C {devices/lab_pin.sym} 5380 700 0 0 {name=l115 lab=inn}
C {devices/lab_pin.sym} 5420 700 0 1 {name=l116 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 700 0 0 {name=M2_7 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6320 670 0 1 {name=l117 lab=e2}
C {devices/lab_pin.sym} 6320 730 0 1 {name=l118 lab=tail}
C {devices/lab_pin.sym} 6280 700 0 0 {name=l119 lab=inn}
C {devices/lab_pin.sym} 6320 700 0 1 {name=l120 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 700 0 0 {name=M2_8 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7220 670 0 1 {name=l121 lab=e2}
C {devices/lab_pin.sym} 7220 730 0 1 {name=l122 lab=tail}
C {devices/lab_pin.sym} 7180 700 0 0 {name=l123 lab=inn}
C {devices/lab_pin.sym} 7220 700 0 1 {name=l124 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8100 700 0 0 {name=M2_9 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 8120 670 0 1 {name=l125 lab=e2}
C {devices/lab_pin.sym} 8120 730 0 1 {name=l126 lab=tail}
C {devices/lab_pin.sym} 8080 700 0 0 {name=l127 lab=inn}
C {devices/lab_pin.sym} 8120 700 0 1 {name=l128 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9000 700 0 0 {name=M2_10 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9020 670 0 1 {name=l129 lab=e2}
C {devices/lab_pin.sym} 9020 730 0 1 {name=l130 lab=tail}
C {devices/lab_pin.sym} 8980 700 0 0 {name=l131 lab=inn}
C {devices/lab_pin.sym} 9020 700 0 1 {name=l132 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 9900 700 0 0 {name=M2_11 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9920 670 0 1 {name=l133 lab=e2}
C {devices/lab_pin.sym} 9920 730 0 1 {name=l134 lab=tail}
C {devices/lab_pin.sym} 9880 700 0 0 {name=l135 lab=inn}
C {devices/lab_pin.sym} 9920 700 0 1 {name=l136 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 10800 700 0 0 {name=M2_12 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 10820 670 0 1 {name=l137 lab=e2}
C {devices/lab_pin.sym} 10820 730 0 1 {name=l138 lab=tail}
C {devices/lab_pin.sym} 10780 700 0 0 {name=l139 lab=inn}
C {devices/lab_pin.sym} 10820 700 0 1 {name=l140 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 11700 700 0 0 {name=M2_13 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 11720 670 0 1 {name=l141 lab=e2}
C {devices/lab_pin.sym} 11720 730 0 1 {name=l142 lab=tail}
C {devices/lab_pin.sym} 11680 700 0 0 {name=l143 lab=inn}
C {devices/lab_pin.sym} 11720 700 0 1 {name=l144 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 12600 700 0 0 {name=M2_14 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 12620 670 0 1 {name=l145 lab=e2}
C {devices/lab_pin.sym} 12620 730 0 1 {name=l146 lab=tail}
C {devices/lab_pin.sym} 12580 700 0 0 {name=l147 lab=inn}
C {devices/lab_pin.sym} 12620 700 0 1 {name=l148 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 13500 700 0 0 {name=M2_15 L=0.75 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 13520 670 0 1 {name=l149 lab=e2}
C {devices/lab_pin.sym} 13520 730 0 1 {name=l150 lab=tail}
C {devices/lab_pin.sym} 13480 700 0 0 {name=l151 lab=inn}
C {devices/lab_pin.sym} 13520 700 0 1 {name=l152 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MC1_0 L=0.6 W=150 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l153 lab=d1}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l154 lab=e1}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l155 lab=casc_gate}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l156 lab=tail}
T {4 of 150/0.6: the pair's drain stays still, so Cgd puts no Miller charge on inp} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1000 0 0 {name=MC1_1 L=0.6 W=150 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l157 lab=d1}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l158 lab=e1}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l159 lab=casc_gate}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l160 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MC1_2 L=0.6 W=150 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l161 lab=d1}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l162 lab=e1}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l163 lab=casc_gate}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l164 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 1000 0 0 {name=MC1_3 L=0.6 W=150 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 970 0 1 {name=l165 lab=d1}
C {devices/lab_pin.sym} 2720 1030 0 1 {name=l166 lab=e1}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l167 lab=casc_gate}
C {devices/lab_pin.sym} 2720 1000 0 1 {name=l168 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1000 0 0 {name=MC2_0 L=0.6 W=150 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 970 0 1 {name=l169 lab=d2}
C {devices/lab_pin.sym} 3620 1030 0 1 {name=l170 lab=e2}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l171 lab=casc_gate}
C {devices/lab_pin.sym} 3620 1000 0 1 {name=l172 lab=tail}
T {as MC1} 3660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 1000 0 0 {name=MC2_1 L=0.6 W=150 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 970 0 1 {name=l173 lab=d2}
C {devices/lab_pin.sym} 4520 1030 0 1 {name=l174 lab=e2}
C {devices/lab_pin.sym} 4480 1000 0 0 {name=l175 lab=casc_gate}
C {devices/lab_pin.sym} 4520 1000 0 1 {name=l176 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 1000 0 0 {name=MC2_2 L=0.6 W=150 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5420 970 0 1 {name=l177 lab=d2}
C {devices/lab_pin.sym} 5420 1030 0 1 {name=l178 lab=e2}
C {devices/lab_pin.sym} 5380 1000 0 0 {name=l179 lab=casc_gate}
C {devices/lab_pin.sym} 5420 1000 0 1 {name=l180 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 1000 0 0 {name=MC2_3 L=0.6 W=150 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6320 970 0 1 {name=l181 lab=d2}
C {devices/lab_pin.sym} 6320 1030 0 1 {name=l182 lab=e2}
C {devices/lab_pin.sym} 6280 1000 0 0 {name=l183 lab=casc_gate}
C {devices/lab_pin.sym} 6320 1000 0 1 {name=l184 lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 1000 0 0 {name=MCD L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7220 970 0 1 {name=l185 lab=casc_ref}
C {devices/lab_pin.sym} 7220 1030 0 1 {name=l186 lab=tail}
C {devices/lab_pin.sym} 7180 1000 0 0 {name=l187 lab=casc_ref}
C {devices/lab_pin.sym} 7220 1000 0 1 {name=l188 lab=tail}
T {0.42/1.5 at 0.5 uA: pair drain 0.17 V above the tail} 7260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8100 1000 0 0 {name=MCP L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8120 970 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 8120 1030 0 1 {name=l190 lab=casc_ref}
C {devices/lab_pin.sym} 8080 1000 0 0 {name=l191 lab=pbias}
C {devices/lab_pin.sym} 8120 1000 0 1 {name=l192 lab=vdd}
T {as MBP, 0.5 uA} 8160 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9000 1000 0 0 {name=MSC L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 9020 970 0 1 {name=l193 lab=casc_ref}
C {devices/lab_pin.sym} 9020 1030 0 1 {name=l194 lab=casc_gate}
C {devices/lab_pin.sym} 8980 1000 0 0 {name=l195 lab=hold}
C {devices/lab_pin.sym} 9020 1000 0 1 {name=l196 lab=casc_ref}
T {as MSG: no bias noise on the cascode gate} 9060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 9900 1000 0 0 {name=CCG model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 9900 970 0 1 {name=l197 lab=casc_gate}
C {devices/lab_pin.sym} 9900 1030 0 1 {name=l198 lab=vss}
T {5 pF: keeps the sample within 15 mV of casc_ref across the load step at the hold edge} 9960 990 0 0 0.2 0.2 {}
T {FIRST-STAGE LOADS} 0 1270 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=ML1 L=2 W=400 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l199 lab=load1_src}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l200 lab=d1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l201 lab=cm}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l202 lab=vdd}
T {400/2 at 89 uA, low gm against the pair} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1400 0 0 {name=RSL1 W=1.41 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 900 1430 0 1 {name=l204 lab=load1_src}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l205 lab=vss}
T {2.2 kohm: 0.2 V drop in hold} 960 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MSL1 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l207 lab=load1_src}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l208 lab=stepb}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l209 lab=vdd}
T {shorts RSL in step, sized as MSPO} 1860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1400 0 0 {name=ML2 L=2 W=400 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 1370 0 1 {name=l210 lab=load2_src}
C {devices/lab_pin.sym} 2720 1430 0 1 {name=l211 lab=d2}
C {devices/lab_pin.sym} 2680 1400 0 0 {name=l212 lab=cm}
C {devices/lab_pin.sym} 2720 1400 0 1 {name=l213 lab=vdd}
T {as ML1} 2760 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 1400 0 0 {name=RSL2 W=1.41 L=8.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1370 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 3600 1430 0 1 {name=l215 lab=load2_src}
C {devices/lab_pin.sym} 3580 1400 0 0 {name=l216 lab=vss}
T {as RSL1} 3660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1400 0 0 {name=MSL2 L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1370 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 4520 1430 0 1 {name=l218 lab=load2_src}
C {devices/lab_pin.sym} 4480 1400 0 0 {name=l219 lab=stepb}
C {devices/lab_pin.sym} 4520 1400 0 1 {name=l220 lab=vdd}
T {as MSL1} 4560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1700 0 0 {name=RL1 W=0.35 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1670 0 1 {name=l221 lab=d1}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l222 lab=idle1}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l223 lab=vss}
T {7.8 kohm: first-stage gain, sets the hold crossing} 60 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1700 0 0 {name=RL2 W=0.35 L=7.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1670 0 1 {name=l224 lab=d2}
C {devices/lab_pin.sym} 900 1730 0 1 {name=l225 lab=idle2}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l226 lab=vss}
T {as RL1} 960 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1700 0 0 {name=RLI1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1670 0 1 {name=l227 lab=idle1}
C {devices/lab_pin.sym} 1800 1730 0 1 {name=l228 lab=cm}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l229 lab=vss}
T {270 kohm added in idle for the cell's DC current} 1860 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1700 0 0 {name=RLI2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 1670 0 1 {name=l230 lab=idle2}
C {devices/lab_pin.sym} 2700 1730 0 1 {name=l231 lab=cm}
C {devices/lab_pin.sym} 2680 1700 0 0 {name=l232 lab=vss}
T {as RLI1} 2760 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1700 0 0 {name=MRI1 L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1670 0 1 {name=l233 lab=cm}
C {devices/lab_pin.sym} 3620 1730 0 1 {name=l234 lab=idle1}
C {devices/lab_pin.sym} 3580 1700 0 0 {name=l235 lab=idle}
C {devices/lab_pin.sym} 3620 1700 0 1 {name=l236 lab=vdd}
T {shorts RLI unless idle, 20/0.35 small against RL} 3660 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 1700 0 0 {name=MRI2 L=0.35 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 1670 0 1 {name=l237 lab=cm}
C {devices/lab_pin.sym} 4520 1730 0 1 {name=l238 lab=idle2}
C {devices/lab_pin.sym} 4480 1700 0 0 {name=l239 lab=idle}
C {devices/lab_pin.sym} 4520 1700 0 1 {name=l240 lab=vdd}
T {as MRI1} 4560 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=RS1 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l241 lab=d1}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l242 lab=step1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l243 lab=vss}
T {28 kohm in parallel in step: step Gm and sink-off margin} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2000 0 0 {name=MRS1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 1 {name=l244 lab=cm}
C {devices/lab_pin.sym} 920 2030 0 1 {name=l245 lab=step1}
C {devices/lab_pin.sym} 880 2000 0 0 {name=l246 lab=stepb}
C {devices/lab_pin.sym} 920 2000 0 1 {name=l247 lab=vdd}
T {small against 28 kohm} 960 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2000 0 0 {name=RS2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1970 0 1 {name=l248 lab=d2}
C {devices/lab_pin.sym} 1800 2030 0 1 {name=l249 lab=step2}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l250 lab=vss}
T {as RS1} 1860 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2000 0 0 {name=MRS2 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1970 0 1 {name=l251 lab=cm}
C {devices/lab_pin.sym} 2720 2030 0 1 {name=l252 lab=step2}
C {devices/lab_pin.sym} 2680 2000 0 0 {name=l253 lab=stepb}
C {devices/lab_pin.sym} 2720 2000 0 1 {name=l254 lab=vdd}
T {as MRS1} 2760 1990 0 0 0.2 0.2 {}
T {CLASS-AB OUTPUT} 0 2370 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2500 0 0 {name=MPO L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l255 lab=po_src}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l256 lab=po_casc}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l257 lab=d1}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l258 lab=vdd}
T {source side, 1:5 of ML1, 18 uA in hold} 60 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 2500 0 0 {name=MPOC L=0.5 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2470 0 1 {name=l259 lab=po_casc}
C {devices/lab_pin.sym} 920 2530 0 1 {name=l260 lab=out}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l261 lab=pcasc}
C {devices/lab_pin.sym} 920 2500 0 1 {name=l262 lab=vdd}
T {200/0.5, one gate for both: equal drains, no offset step at the bias change} 960 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2500 0 0 {name=RSPO W=1.41 L=48.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2470 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1800 2530 0 1 {name=l264 lab=po_src}
C {devices/lab_pin.sym} 1780 2500 0 0 {name=l265 lab=vss}
T {11 kohm: the 0.2 V of RSL} 1860 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2500 0 0 {name=MSPO L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2470 0 1 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 2720 2530 0 1 {name=l267 lab=po_src}
C {devices/lab_pin.sym} 2680 2500 0 0 {name=l268 lab=stepb}
C {devices/lab_pin.sym} 2720 2500 0 1 {name=l269 lab=vdd}
T {shorts the degeneration in step} 2760 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 2500 0 0 {name=MPX L=2 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 2470 0 1 {name=l270 lab=px_src}
C {devices/lab_pin.sym} 3620 2530 0 1 {name=l271 lab=px_casc}
C {devices/lab_pin.sym} 3580 2500 0 0 {name=l272 lab=d2}
C {devices/lab_pin.sym} 3620 2500 0 1 {name=l273 lab=vdd}
T {drives the sink side, 1:5 of ML2} 3660 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4500 2500 0 0 {name=MPXC L=0.5 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 2470 0 1 {name=l274 lab=px_casc}
C {devices/lab_pin.sym} 4520 2530 0 1 {name=l275 lab=sink_gate}
C {devices/lab_pin.sym} 4480 2500 0 0 {name=l276 lab=pcasc}
C {devices/lab_pin.sym} 4520 2500 0 1 {name=l277 lab=vdd}
T {as MPOC} 4560 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 2500 0 0 {name=RSPX W=1.41 L=48.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 2470 0 1 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 5400 2530 0 1 {name=l279 lab=px_src}
C {devices/lab_pin.sym} 5380 2500 0 0 {name=l280 lab=vss}
T {as RSPO} 5460 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 2500 0 0 {name=MSPX L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 2470 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 6320 2530 0 1 {name=l282 lab=px_src}
C {devices/lab_pin.sym} 6280 2500 0 0 {name=l283 lab=stepb}
C {devices/lab_pin.sym} 6320 2500 0 1 {name=l284 lab=vdd}
T {as MSPO} 6360 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2800 0 0 {name=MNDC L=0.5 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l285 lab=sink_gate}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l286 lab=nd_casc}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l287 lab=ncasc}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l288 lab=vss}
T {200/0.5, one gate for both: wide for the step peak} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 2800 0 0 {name=MND L=2 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2770 0 1 {name=l289 lab=nd_casc}
C {devices/lab_pin.sym} 920 2830 0 1 {name=l290 lab=nd_src}
C {devices/lab_pin.sym} 880 2800 0 0 {name=l291 lab=sink_gate}
C {devices/lab_pin.sym} 920 2800 0 1 {name=l292 lab=vss}
T {sink mirror 1:1, 80/2 for 1/f} 960 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2800 0 0 {name=RSND W=1.41 L=48.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2770 0 1 {name=l293 lab=nd_src}
C {devices/lab_pin.sym} 1800 2830 0 1 {name=l294 lab=vss}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l295 lab=vss}
T {11 kohm: 0.2 V in hold} 1860 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 2800 0 0 {name=MSND L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2770 0 1 {name=l296 lab=nd_src}
C {devices/lab_pin.sym} 2720 2830 0 1 {name=l297 lab=vss}
C {devices/lab_pin.sym} 2680 2800 0 0 {name=l298 lab=step}
C {devices/lab_pin.sym} 2720 2800 0 1 {name=l299 lab=vss}
T {shorts the degeneration in step} 2760 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2800 0 0 {name=MNOC L=0.5 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 2770 0 1 {name=l300 lab=out}
C {devices/lab_pin.sym} 3620 2830 0 1 {name=l301 lab=no_casc}
C {devices/lab_pin.sym} 3580 2800 0 0 {name=l302 lab=ncasc}
C {devices/lab_pin.sym} 3620 2800 0 1 {name=l303 lab=vss}
T {as MNDC} 3660 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 2800 0 0 {name=MNO L=2 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 2770 0 1 {name=l304 lab=no_casc}
C {devices/lab_pin.sym} 4520 2830 0 1 {name=l305 lab=no_src}
C {devices/lab_pin.sym} 4480 2800 0 0 {name=l306 lab=sink_gate}
C {devices/lab_pin.sym} 4520 2800 0 1 {name=l307 lab=vss}
T {as MND} 4560 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 2800 0 0 {name=RSNO W=1.41 L=48.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 2770 0 1 {name=l308 lab=no_src}
C {devices/lab_pin.sym} 5400 2830 0 1 {name=l309 lab=vss}
C {devices/lab_pin.sym} 5380 2800 0 0 {name=l310 lab=vss}
T {as RSND} 5460 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 2800 0 0 {name=MSNO L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 2770 0 1 {name=l311 lab=no_src}
C {devices/lab_pin.sym} 6320 2830 0 1 {name=l312 lab=vss}
C {devices/lab_pin.sym} 6280 2800 0 0 {name=l313 lab=step}
C {devices/lab_pin.sym} 6320 2800 0 1 {name=l314 lab=vss}
T {as MSND} 6360 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3100 0 0 {name=COUT model=cap_mim_m3_1 W=141 L=141 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3070 0 1 {name=l315 lab=out}
C {devices/lab_pin.sym} 0 3130 0 1 {name=l316 lab=vss}
T {40 pF: output pole with the electrode open; more makes the sink-off loop ring} 60 3090 0 0 0.2 0.2 {}
T {CASCODE BIAS} 0 3470 0 0 0.4 0.4 {}
T {RSPR and RSNR drop what the output degeneration drops in hold, so the cascodes keep their margin in every bias.} 0 3530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=MBN1 L=4 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l317 lab=pcasc}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l318 lab=vss}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l319 lab=ib}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l320 lab=vss}
T {one unit, 0.5 uA} 60 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 3600 0 0 {name=MDP L=6 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 3570 0 1 {name=l321 lab=pcasc_src}
C {devices/lab_pin.sym} 920 3630 0 1 {name=l322 lab=pcasc}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l323 lab=pcasc}
C {devices/lab_pin.sym} 920 3600 0 1 {name=l324 lab=vdd}
T {0.42/6: PMOS cascode gate} 960 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 3600 0 0 {name=RSPR W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 3570 0 1 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1800 3630 0 1 {name=l326 lab=pcasc_src}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l327 lab=vss}
T {400 kohm: 0.2 V at 0.5 uA} 1860 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 3600 0 0 {name=MSPR L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3570 0 1 {name=l328 lab=vdd}
C {devices/lab_pin.sym} 2720 3630 0 1 {name=l329 lab=pcasc_src}
C {devices/lab_pin.sym} 2680 3600 0 0 {name=l330 lab=hold}
C {devices/lab_pin.sym} 2720 3600 0 1 {name=l331 lab=vdd}
T {shorts RSPR unless hold} 2760 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=MBN2 L=4 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l332 lab=pbias}
C {devices/lab_pin.sym} 20 3930 0 1 {name=l333 lab=vss}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l334 lab=ib}
C {devices/lab_pin.sym} 20 3900 0 1 {name=l335 lab=vss}
T {one unit, 0.5 uA} 60 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 3900 0 0 {name=MBP L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 3870 0 1 {name=l336 lab=vdd}
C {devices/lab_pin.sym} 920 3930 0 1 {name=l337 lab=pbias}
C {devices/lab_pin.sym} 880 3900 0 0 {name=l338 lab=pbias}
C {devices/lab_pin.sym} 920 3900 0 1 {name=l339 lab=vdd}
T {2/4 mirror at 0.5 uA} 960 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3900 0 0 {name=MBP2 L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3870 0 1 {name=l340 lab=vdd}
C {devices/lab_pin.sym} 1820 3930 0 1 {name=l341 lab=ncasc}
C {devices/lab_pin.sym} 1780 3900 0 0 {name=l342 lab=pbias}
C {devices/lab_pin.sym} 1820 3900 0 1 {name=l343 lab=vdd}
T {as MBP} 1860 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 3900 0 0 {name=MDN L=3 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 3870 0 1 {name=l344 lab=ncasc}
C {devices/lab_pin.sym} 2720 3930 0 1 {name=l345 lab=ncasc_src}
C {devices/lab_pin.sym} 2680 3900 0 0 {name=l346 lab=ncasc}
C {devices/lab_pin.sym} 2720 3900 0 1 {name=l347 lab=vss}
T {0.5/3: NMOS cascode gate} 2760 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 3900 0 0 {name=RSNR W=0.35 L=440 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 3870 0 1 {name=l348 lab=ncasc_src}
C {devices/lab_pin.sym} 3600 3930 0 1 {name=l349 lab=vss}
C {devices/lab_pin.sym} 3580 3900 0 0 {name=l350 lab=vss}
T {as RSPR} 3660 3890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 3900 0 0 {name=MSNR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 3870 0 1 {name=l351 lab=ncasc_src}
C {devices/lab_pin.sym} 4520 3930 0 1 {name=l352 lab=vss}
C {devices/lab_pin.sym} 4480 3900 0 0 {name=l353 lab=holdb}
C {devices/lab_pin.sym} 4520 3900 0 1 {name=l354 lab=vss}
T {shorts RSNR unless hold} 4560 3890 0 0 0.2 0.2 {}
T {BIAS SELECTION} 0 4270 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4400 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l355 lab=vdd}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l356 lab=stepb}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l357 lab=step}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l358 lab=vdd}
T {minimum logic from here on} 60 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 4400 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 4370 0 1 {name=l359 lab=stepb}
C {devices/lab_pin.sym} 920 4430 0 1 {name=l360 lab=vss}
C {devices/lab_pin.sym} 880 4400 0 0 {name=l361 lab=step}
C {devices/lab_pin.sym} 920 4400 0 1 {name=l362 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 4400 0 0 {name=MIHP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 4370 0 1 {name=l363 lab=vdd}
C {devices/lab_pin.sym} 1820 4430 0 1 {name=l364 lab=holdb}
C {devices/lab_pin.sym} 1780 4400 0 0 {name=l365 lab=hold}
C {devices/lab_pin.sym} 1820 4400 0 1 {name=l366 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 4400 0 0 {name=MIHN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 4370 0 1 {name=l367 lab=holdb}
C {devices/lab_pin.sym} 2720 4430 0 1 {name=l368 lab=vss}
C {devices/lab_pin.sym} 2680 4400 0 0 {name=l369 lab=hold}
C {devices/lab_pin.sym} 2720 4400 0 1 {name=l370 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 4400 0 0 {name=MNRP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 4370 0 1 {name=l371 lab=vdd}
C {devices/lab_pin.sym} 3620 4430 0 1 {name=l372 lab=idle_p}
C {devices/lab_pin.sym} 3580 4400 0 0 {name=l373 lab=step}
C {devices/lab_pin.sym} 3620 4400 0 1 {name=l374 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4500 4400 0 0 {name=MNRP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 4370 0 1 {name=l375 lab=idle_p}
C {devices/lab_pin.sym} 4520 4430 0 1 {name=l376 lab=idle}
C {devices/lab_pin.sym} 4480 4400 0 0 {name=l377 lab=hold}
C {devices/lab_pin.sym} 4520 4400 0 1 {name=l378 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 4400 0 0 {name=MNRN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 4370 0 1 {name=l379 lab=idle}
C {devices/lab_pin.sym} 5420 4430 0 1 {name=l380 lab=vss}
C {devices/lab_pin.sym} 5380 4400 0 0 {name=l381 lab=step}
C {devices/lab_pin.sym} 5420 4400 0 1 {name=l382 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6300 4400 0 0 {name=MNRN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6320 4370 0 1 {name=l383 lab=idle}
C {devices/lab_pin.sym} 6320 4430 0 1 {name=l384 lab=vss}
C {devices/lab_pin.sym} 6280 4400 0 0 {name=l385 lab=hold}
C {devices/lab_pin.sym} 6320 4400 0 1 {name=l386 lab=vss}
T {idle: neither step nor hold} 6360 4390 0 0 0.2 0.2 {}
T {WIRE LOADS (ESTIMATES)} 0 4770 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 4900 0 0 {name=Cwire_out m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 4870 0 1 {name=l387 lab=out}
C {devices/lab_pin.sym} 0 4930 0 1 {name=l388 lab=vss}
T {wire load (estimate)} 40 4910 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 4900 0 0 {name=Cwire_inn m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 4870 0 1 {name=l389 lab=inn}
C {devices/lab_pin.sym} 500 4930 0 1 {name=l390 lab=vss}
T {wire load (estimate)} 540 4910 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 4900 0 0 {name=Cwire_inp m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 4870 0 1 {name=l391 lab=inp}
C {devices/lab_pin.sym} 1000 4930 0 1 {name=l392 lab=vss}
T {wire load (estimate)} 1040 4910 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 4900 0 0 {name=Cwire_d1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 4870 0 1 {name=l393 lab=d1}
C {devices/lab_pin.sym} 1500 4930 0 1 {name=l394 lab=vss}
T {wire load (estimate)} 1540 4910 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 4900 0 0 {name=Cwire_d2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 4870 0 1 {name=l395 lab=d2}
C {devices/lab_pin.sym} 2000 4930 0 1 {name=l396 lab=vss}
T {wire load (estimate)} 2040 4910 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 4900 0 0 {name=Cwire_tail m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 4870 0 1 {name=l397 lab=tail}
C {devices/lab_pin.sym} 2500 4930 0 1 {name=l398 lab=vss}
T {wire load (estimate)} 2540 4910 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 4900 0 0 {name=Cwire_cm m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 4870 0 1 {name=l399 lab=cm}
C {devices/lab_pin.sym} 3000 4930 0 1 {name=l400 lab=vss}
T {wire load (estimate)} 3040 4910 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 4900 0 0 {name=Cwire_sink_gate m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3500 4870 0 1 {name=l401 lab=sink_gate}
C {devices/lab_pin.sym} 3500 4930 0 1 {name=l402 lab=vss}
T {wire load (estimate)} 3540 4910 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 4900 0 0 {name=Cwell_tail m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 4000 4870 0 1 {name=l403 lab=tail}
C {devices/lab_pin.sym} 4000 4930 0 1 {name=l404 lab=vss}
T {p-well to deep n-well under the pair (estimate)} 4040 4910 0 0 0.2 0.2 {}
T {Generated by scripts/ctrlamp_schematic.py} 0 -200 0 0 0.3 0.3 {}
