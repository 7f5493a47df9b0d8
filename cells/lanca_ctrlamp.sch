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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0D lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0G lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0S lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0B lab=vss}
T {bias diode, 1 uA} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT0 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1D lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1G lab=ib}
C {devices/lab_pin.sym} 420 30 0 0 {name=l1S lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l1B lab=vss}
T {idle tail 1 uA} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MT1 L=2 W=124 nf=31 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l2D lab=tsw}
C {devices/lab_pin.sym} 780 0 0 0 {name=l2G lab=ib}
C {devices/lab_pin.sym} 820 30 0 0 {name=l2S lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l2B lab=vss}
T {step and hold tail 31 uA} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSS L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l3D lab=tail}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3G lab=step}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l3S lab=tsw}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MSH L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l4D lab=tail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l4G lab=hold}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l4S lab=tsw}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l4B lab=vss}
T {parallel switches: tail on in step or hold} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M1 L=2 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l5D lab=a}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l5G lab=inp}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l5S lab=tail}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l5B lab=vss}
T {W/L 200/2 LVT: weak inversion, 1/f} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M2 L=2 W=200 nf=20 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l6D lab=b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6G lab=inn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6S lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l6B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=M3 L=1 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l7S lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7G lab=a}
C {devices/lab_pin.sym} 420 330 0 0 {name=l7D lab=a3}
C {devices/lab_pin.sym} 420 300 0 0 {name=l7B lab=vdd}
T {unit 6/1} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MC3 L=0.5 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l8S lab=a3}
C {devices/lab_pin.sym} 780 300 0 0 {name=l8G lab=vcp}
C {devices/lab_pin.sym} 820 330 0 0 {name=l8D lab=a}
C {devices/lab_pin.sym} 820 300 0 0 {name=l8B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M4 L=1 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l9S lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l9G lab=b}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l9D lab=b4}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l9B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MC4 L=0.5 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l10S lab=b4}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l10G lab=vcp}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l10D lab=b}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l10B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=M5A L=1 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l11S lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l11G lab=a}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l11D lab=p5}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l11B lab=vdd}
T {B = 2 in hold and idle} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M5B L=1 W=72 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l12S lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12G lab=a}
C {devices/lab_pin.sym} 20 630 0 0 {name=l12D lab=pb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12B lab=vdd}
T {adds 6 in step: 256 uA peak} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MC5A L=0.5 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l13S lab=p5}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13G lab=vcp}
C {devices/lab_pin.sym} 420 630 0 0 {name=l13D lab=out}
C {devices/lab_pin.sym} 420 600 0 0 {name=l13B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MC5B L=0.5 W=72 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l14S lab=pb}
C {devices/lab_pin.sym} 780 600 0 0 {name=l14G lab=vcp}
C {devices/lab_pin.sym} 820 630 0 0 {name=l14D lab=pc}
C {devices/lab_pin.sym} 820 600 0 0 {name=l14B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MSP L=0.15 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l15S lab=pc}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l15G lab=stepb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l15D lab=out}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l15B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=M6 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l16S lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l16G lab=b}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l16D lab=p6}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l16B lab=vdd}
T {half copy} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MC6 L=0.5 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l17S lab=p6}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l17G lab=vcp}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l17D lab=c}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l17B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l18D lab=n7}
C {devices/lab_pin.sym} -20 900 0 0 {name=l18G lab=c}
C {devices/lab_pin.sym} 20 930 0 0 {name=l18S lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l18B lab=vss}
T {unit 2/1} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MC7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l19D lab=c}
C {devices/lab_pin.sym} 380 900 0 0 {name=l19G lab=vcn}
C {devices/lab_pin.sym} 420 930 0 0 {name=l19S lab=n7}
C {devices/lab_pin.sym} 420 900 0 0 {name=l19B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M8A L=1 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l20D lab=n8}
C {devices/lab_pin.sym} 780 900 0 0 {name=l20G lab=c}
C {devices/lab_pin.sym} 820 930 0 0 {name=l20S lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l20B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M8B L=1 W=24 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l21D lab=nb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l21G lab=c}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l21S lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l21B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MC8A L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l22D lab=out}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l22G lab=vcn}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l22S lab=n8}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l22B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MC8B L=0.5 W=24 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l23D lab=nc}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l23G lab=vcn}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l23S lab=nb}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l23B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSN L=0.15 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l24D lab=out}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l24G lab=step}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l24S lab=nc}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l24B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MBN L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l25D lab=vcp}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l25G lab=ib}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l25S lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l25B lab=vss}
T {cascode bias 0.5 uA} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MBP L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l26S lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l26G lab=vcp}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l26D lab=vcp}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l26B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MBP2 L=8 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l27S lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l27G lab=vcp}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l27D lab=vcn}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l27B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MBC1 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l28D lab=vcn}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l28G lab=vcn}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l28S lab=vbc}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l28B lab=vss}
T {two in series: L 30} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MBC2 L=15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l29D lab=vbc}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l29G lab=vcn}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l29S lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l29B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l30S lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l30G lab=step}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l30D lab=stepb}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l30B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l31D lab=stepb}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l31G lab=step}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l31S lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l31B lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=COUT model=cap_mim_m3_1 W=141 L=141 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l32c0 lab=out}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l32c1 lab=vss}
T {output pole for the open electrode} 840 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1500 0 0 {name=Cwire_out m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l33p lab=out}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l33m lab=vss}
T {wire load (estimate)} 1240 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1500 0 0 {name=Cwire_inn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l34p lab=inn}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l34m lab=vss}
T {wire load (estimate)} 1640 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1500 0 0 {name=Cwire_inp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l35p lab=inp}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l35m lab=vss}
T {wire load (estimate)} 2040 1540 0 0 0.2 0.2 {}
