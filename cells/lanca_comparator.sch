v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -400 -760 0 0 {name=p7 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNENB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {control inverter} 40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPENB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MEN L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {bias gate switch} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MOFFP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {holds bias off, standard Vt for low leakage} 820 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MBP L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {W/L 2/2: 1 uA diode} 1080 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MBP2 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {1 uA to NMOS diode} 1340 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MBN L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=vss}
T {W/L 1/1 NMOS diode} 1600 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=MOFFN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l30 lab=enb}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=vss}
T {holds bias off} 1860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MTAIL L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vss}
T {8 uA tail} 40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 260 0 0 {name=M1 L=2 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 230 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 240 260 0 0 {name=l38 lab=inp}
C {devices/lab_pin.sym} 280 290 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 280 260 0 0 {name=l40 lab=vss}
T {LVT for headroom at vcm, area for offset} 300 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 260 0 0 {name=M2 L=2 W=20 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 230 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 500 260 0 0 {name=l42 lab=inn}
C {devices/lab_pin.sym} 540 290 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 540 260 0 0 {name=l44 lab=vss}
T {matched to M1} 560 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 260 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 230 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 760 260 0 0 {name=l46 lab=y}
C {devices/lab_pin.sym} 800 290 0 0 {name=l47 lab=y}
C {devices/lab_pin.sym} 800 260 0 0 {name=l48 lab=vdd}
T {mirror load, short L keeps x fast} 820 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l50 lab=y}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l51 lab=x}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l52 lab=vdd}
T {matched to M3} 1080 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 260 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l54 lab=x}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l55 lab=o2}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l56 lab=vdd}
T {same as M4: 4 uA} 1340 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 260 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l57 lab=o2}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l58 lab=r}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l60 lab=vss}
T {copies the replica} 1600 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 260 0 0 {name=M6R L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l62 lab=y}
C {devices/lab_pin.sym} 1840 290 0 0 {name=l63 lab=r}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l64 lab=vdd}
T {replica of M6 at balance} 1860 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M7R L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l65 lab=r}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=r}
C {devices/lab_pin.sym} 20 550 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l68 lab=vss}
T {replica sink: trip set at x = y} 40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=MPU L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 240 520 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 280 550 0 0 {name=l71 lab=x}
C {devices/lab_pin.sym} 280 520 0 0 {name=l72 lab=vdd}
T {off: x high, standard Vt for low leakage} 300 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MPD L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 490 0 0 {name=l73 lab=o2}
C {devices/lab_pin.sym} 500 520 0 0 {name=l74 lab=enb}
C {devices/lab_pin.sym} 540 550 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 540 520 0 0 {name=l76 lab=vss}
T {off: output low} 560 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MNO1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 490 0 0 {name=l77 lab=o1}
C {devices/lab_pin.sym} 760 520 0 0 {name=l78 lab=o2}
C {devices/lab_pin.sym} 800 550 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 800 520 0 0 {name=l80 lab=vss}
T {output inverters} 820 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=MPO1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l82 lab=o2}
C {devices/lab_pin.sym} 1060 550 0 0 {name=l83 lab=o1}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MNO2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l85 lab=out}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l86 lab=o1}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 520 0 0 {name=MPO2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l90 lab=o1}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l91 lab=out}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l92 lab=vdd}
C {devices/capa.sym} 1820 520 0 0 {name=Cwire_x value=5f}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l93 lab=x}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l94 lab=vss}
T {wire load (estimate)} 1860 565 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 780 0 0 {name=Cwire_o2 value=5f}
C {devices/lab_pin.sym} 0 750 0 0 {name=l95 lab=o2}
C {devices/lab_pin.sym} 0 810 0 0 {name=l96 lab=vss}
T {wire load (estimate)} 40 825 0 0 0.2 0.2 {}
