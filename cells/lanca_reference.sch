v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -920 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 -880 0 0 {name=p4 lab=refp}
C {devices/iopin.sym} -400 -840 0 0 {name=p5 lab=refn}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=posen}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=negen}
C {devices/ipin.sym} -400 -720 0 0 {name=p8 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNENB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {control inverters} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPENB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNPOSB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=posenb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=posen}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPPOSB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=posen}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=posenb}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNNEGB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=negenb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=negen}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPNEGB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=negen}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=negenb}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M0 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=iref}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=iref}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {W/L 2/8: Iref diode, long L for copy accuracy} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MN3 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=db3}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {cascode bias branch} 1860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 260 0 0 {name=MEN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=pcb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=db3}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {enable} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 260 0 0 {name=MPB L=16 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 240 260 0 0 {name=l38 lab=pcb}
C {devices/lab_pin.sym} 280 290 0 0 {name=l39 lab=pcb}
C {devices/lab_pin.sym} 280 260 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 260 0 0 {name=MPBOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 500 260 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 540 290 0 0 {name=l43 lab=pcb}
C {devices/lab_pin.sym} 540 260 0 0 {name=l44 lab=vdd}
T {holds bias off} 560 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 260 0 0 {name=MP2 L=16 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 760 260 0 0 {name=l46 lab=pcb}
C {devices/lab_pin.sym} 800 290 0 0 {name=l47 lab=vc}
C {devices/lab_pin.sym} 800 260 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 260 0 0 {name=MCD L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l49 lab=vc}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l50 lab=vc}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l51 lab=vb}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l52 lab=vss}
T {replica of the cascodes} 1080 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MBD L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l53 lab=vb}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l54 lab=vb}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l56 lab=vss}
T {replica of M0: copies sit at V(iref)} 1340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=MN1 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l57 lab=dn1}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l58 lab=iref}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l60 lab=vss}
T {matched to M0} 1600 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 260 0 0 {name=MC1 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l61 lab=dn1c}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l62 lab=vc}
C {devices/lab_pin.sym} 1840 290 0 0 {name=l63 lab=dn1}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l64 lab=vss}
T {cascode} 1860 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=MEN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l65 lab=dn1e}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 20 550 0 0 {name=l67 lab=dn1c}
C {devices/lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
T {enable} 40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 520 0 0 {name=MNON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 0 {name=l69 lab=refn}
C {devices/lab_pin.sym} 240 520 0 0 {name=l70 lab=negen}
C {devices/lab_pin.sym} 280 550 0 0 {name=l71 lab=dn1e}
C {devices/lab_pin.sym} 280 520 0 0 {name=l72 lab=vss}
T {steering to refn} 300 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 520 0 0 {name=MNOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 0 {name=l73 lab=dumpn}
C {devices/lab_pin.sym} 500 520 0 0 {name=l74 lab=negenb}
C {devices/lab_pin.sym} 540 550 0 0 {name=l75 lab=dn1e}
C {devices/lab_pin.sym} 540 520 0 0 {name=l76 lab=vss}
T {steering to dump} 560 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 520 0 0 {name=MDN L=4 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 760 520 0 0 {name=l78 lab=dumpn}
C {devices/lab_pin.sym} 800 550 0 0 {name=l79 lab=dumpn}
C {devices/lab_pin.sym} 800 520 0 0 {name=l80 lab=vdd}
T {dump near 1 V} 820 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MN2 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l81 lab=dn2}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l82 lab=iref}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l84 lab=vss}
T {matched to M0} 1080 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 520 0 0 {name=MC2 L=1 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l85 lab=dn2c}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l86 lab=vc}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l87 lab=dn2}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l88 lab=vss}
T {cascode} 1340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 520 0 0 {name=MEN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l89 lab=pg}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l91 lab=dn2c}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l92 lab=vss}
T {enable} 1600 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 520 0 0 {name=MP0 L=16 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 490 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l94 lab=pg}
C {devices/lab_pin.sym} 1840 550 0 0 {name=l95 lab=pg}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l96 lab=vdd}
T {W/L 4/16: leaves MC2 saturated at ss, long L for copy accuracy} 1860 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -20 780 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 20 810 0 0 {name=l99 lab=pg}
C {devices/lab_pin.sym} 20 780 0 0 {name=l100 lab=vdd}
T {holds copy off, standard Vt for low leakage} 40 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 780 0 0 {name=MP1 L=16 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 240 780 0 0 {name=l102 lab=pg}
C {devices/lab_pin.sym} 280 810 0 0 {name=l103 lab=dp1}
C {devices/lab_pin.sym} 280 780 0 0 {name=l104 lab=vdd}
T {matched to MP0} 300 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 780 0 0 {name=MEN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 0 {name=l105 lab=dp1}
C {devices/lab_pin.sym} 500 780 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 540 810 0 0 {name=l107 lab=dp1e}
C {devices/lab_pin.sym} 540 780 0 0 {name=l108 lab=vss}
T {enable} 560 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 780 0 0 {name=MPON L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 750 0 0 {name=l109 lab=dp1e}
C {devices/lab_pin.sym} 760 780 0 0 {name=l110 lab=posen}
C {devices/lab_pin.sym} 800 810 0 0 {name=l111 lab=refp}
C {devices/lab_pin.sym} 800 780 0 0 {name=l112 lab=vss}
T {steering to refp} 820 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 780 0 0 {name=MPOFF2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l113 lab=dp1e}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l114 lab=posenb}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l115 lab=dumpp}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l116 lab=vss}
T {steering to dump} 1080 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 780 0 0 {name=MDP L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l117 lab=dumpp}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l118 lab=dumpp}
C {devices/lab_pin.sym} 1320 810 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l120 lab=vss}
T {dump near 0.8 V} 1340 825 0 0 0.2 0.2 {}
