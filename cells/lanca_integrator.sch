v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -920 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 -880 0 0 {name=p4 lab=dump}
C {devices/iopin.sym} -400 -840 0 0 {name=p5 lab=refp}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=rst}
C {devices/ipin.sym} -400 -720 0 0 {name=p8 lab=inten}
C {devices/opin.sym} -400 -680 0 0 {name=p9 lab=out}
C {devices/ipin.sym} -400 -640 0 0 {name=p10 lab=vcm}
C {devices/ipin.sym} -400 -600 0 0 {name=p11 lab=en}
C {devices/iopin.sym} -400 -560 0 0 {name=p12 lab=ib}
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
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNRSTB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=rstb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=rst}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPRSTB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=rstb}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNINTB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=intenb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=inten}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPINTB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=inten}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=intenb}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=ib}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {bias gate switch} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {holds bias off} 1860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=nb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {W/L 2/2: 1 uA diode} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MTAIL L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 240 260 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 280 290 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 280 260 0 0 {name=l40 lab=vss}
T {4 uA tail: gm1/Cc sets the ramp error} 300 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 260 0 0 {name=M1 L=4 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l41 lab=p1}
C {devices/lab_pin.sym} 500 260 0 0 {name=l42 lab=sum}
C {devices/lab_pin.sym} 540 290 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 540 260 0 0 {name=l44 lab=vss}
T {W/L 10/4: LVT for headroom at vcm, area for offset} 560 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 260 0 0 {name=M2 L=4 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l45 lab=x1}
C {devices/lab_pin.sym} 760 260 0 0 {name=l46 lab=vcm}
C {devices/lab_pin.sym} 800 290 0 0 {name=l47 lab=tail}
C {devices/lab_pin.sym} 800 260 0 0 {name=l48 lab=vss}
T {matched to M1} 820 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=M3 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l50 lab=p1}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l51 lab=p1}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l52 lab=vdd}
T {W/L 2/2 LVT mirror load} 1080 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 260 0 0 {name=M4 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l54 lab=p1}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l55 lab=x1}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l56 lab=vdd}
T {matched to M3} 1340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 260 0 0 {name=M6 L=2 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l58 lab=x1}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l60 lab=vdd}
T {8x M4: 16 uA} 1600 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 260 0 0 {name=M7 L=2 W=32 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l62 lab=nb}
C {devices/lab_pin.sym} 1840 290 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l64 lab=vss}
T {16x MB: 16 uA} 1860 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l65 lab=xc}
C {devices/lab_pin.sym} 0 550 0 0 {name=l66 lab=out}
T {Miller 1 pF} 40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 520 0 0 {name=RZ W=0.35 L=16 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 490 0 0 {name=l67 lab=x1}
C {devices/lab_pin.sym} 260 550 0 0 {name=l68 lab=xc}
C {devices/lab_pin.sym} 240 520 0 0 {name=l69 lab=vss}
T {about 15 k: zero moved past p2} 300 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 520 0 0 {name=MPU L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 500 520 0 0 {name=l71 lab=en}
C {devices/lab_pin.sym} 540 550 0 0 {name=l72 lab=x1}
C {devices/lab_pin.sym} 540 520 0 0 {name=l73 lab=vdd}
T {off: second stage cut, standard Vt for low leakage} 560 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 520 0 0 {name=MRN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 0 {name=l74 lab=out}
C {devices/lab_pin.sym} 760 520 0 0 {name=l75 lab=rst}
C {devices/lab_pin.sym} 800 550 0 0 {name=l76 lab=sum}
C {devices/lab_pin.sym} 800 520 0 0 {name=l77 lab=vss}
T {reset TG: under 1 k for 3 us reset} 820 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=MRP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l78 lab=sum}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l79 lab=rstb}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l80 lab=out}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 520 0 0 {name=MIN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l82 lab=in}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l83 lab=inten}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l84 lab=sum}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l85 lab=vss}
T {steering: input to sum} 1340 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 520 0 0 {name=MDUMP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l86 lab=in}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l87 lab=intenb}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l88 lab=dump}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l89 lab=vss}
T {steering: input to dump} 1600 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m3.sym} 1820 520 0 0 {name=RREFP W=1 L=1 model=res_generic_m3 mult=1}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l90 lab=refp}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l91 lab=sum}
T {metal tie: refp is sum} 1860 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m3.sym} 0 780 0 0 {name=RREFN W=1 L=1 model=res_generic_m3 mult=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l92 lab=refn}
C {devices/lab_pin.sym} 0 810 0 0 {name=l93 lab=sum}
T {metal tie: refn is sum} 40 825 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 780 0 0 {name=Cwire_sum value=20f}
C {devices/lab_pin.sym} 260 750 0 0 {name=l94 lab=sum}
C {devices/lab_pin.sym} 260 810 0 0 {name=l95 lab=vss}
T {wire load (estimate)} 300 825 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 780 0 0 {name=Cwire_out value=10f}
C {devices/lab_pin.sym} 520 750 0 0 {name=l96 lab=out}
C {devices/lab_pin.sym} 520 810 0 0 {name=l97 lab=vss}
T {wire load (estimate)} 560 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 780 0 0 {name=CINT1 model=cap_mim_m3_1 W=112 L=112 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 750 0 0 {name=l98 lab=sum}
C {devices/lab_pin.sym} 780 810 0 0 {name=l99 lab=out}
T {Cint 200 pF in eight plates, top plate on sum} 820 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 780 0 0 {name=CINT2 model=cap_mim_m3_1 W=112 L=112 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 750 0 0 {name=l100 lab=sum}
C {devices/lab_pin.sym} 1040 810 0 0 {name=l101 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 780 0 0 {name=CINT3 model=cap_mim_m3_1 W=112 L=112 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 750 0 0 {name=l102 lab=sum}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l103 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 780 0 0 {name=CINT4 model=cap_mim_m3_1 W=112 L=112 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 750 0 0 {name=l104 lab=sum}
C {devices/lab_pin.sym} 1560 810 0 0 {name=l105 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 780 0 0 {name=CINT5 model=cap_mim_m3_1 W=112 L=112 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l106 lab=sum}
C {devices/lab_pin.sym} 1820 810 0 0 {name=l107 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=CINT6 model=cap_mim_m3_1 W=112 L=112 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l108 lab=sum}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l109 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1040 0 0 {name=CINT7 model=cap_mim_m3_1 W=112 L=112 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 1010 0 0 {name=l110 lab=sum}
C {devices/lab_pin.sym} 260 1070 0 0 {name=l111 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1040 0 0 {name=CINT8 model=cap_mim_m3_1 W=112 L=112 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 1010 0 0 {name=l112 lab=sum}
C {devices/lab_pin.sym} 520 1070 0 0 {name=l113 lab=out}
