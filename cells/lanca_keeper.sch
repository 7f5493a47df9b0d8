v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=in}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=ib}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0S lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0G lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0D lab=enb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1D lab=enb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1G lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l1S lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l1B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MEN L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l2S lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l2G lab=en}
C {devices/lab_pin.sym} 820 30 0 0 {name=l2D lab=ib}
C {devices/lab_pin.sym} 820 0 0 0 {name=l2B lab=vdd}
T {off: mirror gates to vdd} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MENB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l3D lab=vbn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3G lab=enb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l3S lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MBP L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l4S lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l4G lab=ib}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l4D lab=ib}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l4B lab=vdd}
T {bias diode, 1 uA} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MT L=4 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l5S lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l5G lab=ib}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l5D lab=ts}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l5B lab=vdd}
T {tail 0.5 uA} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M1 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l6S lab=ts}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6G lab=in}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6D lab=f1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l6B lab=ts}
T {W/L 40/4 LVT, well on source: input range down to 0 V} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M2 L=4 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l7S lab=ts}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7G lab=out}
C {devices/lab_pin.sym} 420 330 0 0 {name=l7D lab=f2}
C {devices/lab_pin.sym} 420 300 0 0 {name=l7B lab=ts}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN1 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l8D lab=f1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l8G lab=vbn}
C {devices/lab_pin.sym} 820 330 0 0 {name=l8S lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l8B lab=vss}
T {sinks 0.5 uA} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN2 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l9D lab=f2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l9G lab=vbn}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l9S lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l9B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MCN1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l10D lab=o1}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l10G lab=vcn}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l10S lab=f1}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l10B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MCN2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l11D lab=out}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l11G lab=vcn}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l11S lab=f2}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l11B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP1 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l12S lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12G lab=o1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l12D lab=o1}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12B lab=vdd}
T {load mirror 0.25 uA} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MP2 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l13S lab=vdd}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13G lab=o1}
C {devices/lab_pin.sym} 420 630 0 0 {name=l13D lab=out}
C {devices/lab_pin.sym} 420 600 0 0 {name=l13B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MB1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l14S lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l14G lab=ib}
C {devices/lab_pin.sym} 820 630 0 0 {name=l14D lab=vbn}
C {devices/lab_pin.sym} 820 600 0 0 {name=l14B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MBN L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l15D lab=vbn}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l15G lab=vbn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l15S lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l15B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l16S lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l16G lab=ib}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l16D lab=vcn}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l16B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MBC L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l17D lab=vcn}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l17G lab=vcn}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l17S lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l17B lab=vss}
T {cascode bias} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CK model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l18c0 lab=out}
C {devices/lab_pin.sym} 0 930 0 0 {name=l18c1 lab=vss}
T {1 pF: output pole} 40 940 0 0 0.2 0.2 {}
