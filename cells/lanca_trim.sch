v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=t5}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=t4}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=t1}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=t0}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=en}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=iref_unit}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=xi_enp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0D lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0G lab=en}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0S lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=xi_enn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1D lab=enb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1G lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l1S lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l1B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Men L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l2D lab=iref_unit}
C {devices/lab_pin.sym} 780 0 0 0 {name=l2G lab=en}
C {devices/lab_pin.sym} 820 30 0 0 {name=l2S lab=ng}
C {devices/lab_pin.sym} 820 0 0 0 {name=l2B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mdis L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l3D lab=ng}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3G lab=enb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l3S lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3B lab=vss}
C {devices/capa.sym} 1600 0 0 0 {name=Cwire_ng value=5f}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l4p lab=ng}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l4m lab=vss}
T {wire load (estimate)} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mref0 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l5D lab=pg}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l5G lab=ng}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l5S lab=Mref_s1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l5B lab=vss}
T {16 stacked copies of the Iref diode 2/8: near Iref/16} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mref1 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l6D lab=Mref_s1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6G lab=ng}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6S lab=Mref_s2}
C {devices/lab_pin.sym} 20 300 0 0 {name=l6B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mref2 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l7D lab=Mref_s2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7G lab=ng}
C {devices/lab_pin.sym} 420 330 0 0 {name=l7S lab=Mref_s3}
C {devices/lab_pin.sym} 420 300 0 0 {name=l7B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mref3 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l8D lab=Mref_s3}
C {devices/lab_pin.sym} 780 300 0 0 {name=l8G lab=ng}
C {devices/lab_pin.sym} 820 330 0 0 {name=l8S lab=Mref_s4}
C {devices/lab_pin.sym} 820 300 0 0 {name=l8B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mref4 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l9D lab=Mref_s4}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l9G lab=ng}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l9S lab=Mref_s5}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l9B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mref5 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l10D lab=Mref_s5}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l10G lab=ng}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l10S lab=Mref_s6}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l10B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Mref6 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l11D lab=Mref_s6}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l11G lab=ng}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l11S lab=Mref_s7}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l11B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mref7 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l12D lab=Mref_s7}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12G lab=ng}
C {devices/lab_pin.sym} 20 630 0 0 {name=l12S lab=Mref_s8}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mref8 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l13D lab=Mref_s8}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13G lab=ng}
C {devices/lab_pin.sym} 420 630 0 0 {name=l13S lab=Mref_s9}
C {devices/lab_pin.sym} 420 600 0 0 {name=l13B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Mref9 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l14D lab=Mref_s9}
C {devices/lab_pin.sym} 780 600 0 0 {name=l14G lab=ng}
C {devices/lab_pin.sym} 820 630 0 0 {name=l14S lab=Mref_s10}
C {devices/lab_pin.sym} 820 600 0 0 {name=l14B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mref10 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l15D lab=Mref_s10}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l15G lab=ng}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l15S lab=Mref_s11}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l15B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mref11 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l16D lab=Mref_s11}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l16G lab=ng}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l16S lab=Mref_s12}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l16B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=Mref12 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l17D lab=Mref_s12}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l17G lab=ng}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l17S lab=Mref_s13}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l17B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mref13 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l18D lab=Mref_s13}
C {devices/lab_pin.sym} -20 900 0 0 {name=l18G lab=ng}
C {devices/lab_pin.sym} 20 930 0 0 {name=l18S lab=Mref_s14}
C {devices/lab_pin.sym} 20 900 0 0 {name=l18B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=Mref14 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l19D lab=Mref_s14}
C {devices/lab_pin.sym} 380 900 0 0 {name=l19G lab=ng}
C {devices/lab_pin.sym} 420 930 0 0 {name=l19S lab=Mref_s15}
C {devices/lab_pin.sym} 420 900 0 0 {name=l19B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mref15 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l20D lab=Mref_s15}
C {devices/lab_pin.sym} 780 900 0 0 {name=l20G lab=ng}
C {devices/lab_pin.sym} 820 930 0 0 {name=l20S lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l20B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=Mpd0 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l21D lab=pg}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l21G lab=pg}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l21S lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l21B lab=vdd}
T {29 unit diode: the stack gives 29 nA, so 1 nA a unit} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=Mpd1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l22D lab=pg}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l22G lab=pg}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l22S lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l22B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=Mpd2 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l23D lab=pg}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l23G lab=pg}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l23S lab=vdd}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l23B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mpd3 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l24D lab=pg}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l24G lab=pg}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l24S lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l24B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mpd4 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l25D lab=pg}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l25G lab=pg}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l25S lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l25B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Mpd5 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l26D lab=pg}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l26G lab=pg}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l26S lab=vdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l26B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=Mpd6 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l27D lab=pg}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l27G lab=pg}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l27S lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l27B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Mpd7 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l28D lab=pg}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l28G lab=pg}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l28S lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l28B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=Mpd8 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l29D lab=pg}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l29G lab=pg}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l29S lab=vdd}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l29B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Mpd9 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l30D lab=pg}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l30G lab=pg}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l30S lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l30B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Mpd10 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l31D lab=pg}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l31G lab=pg}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l31S lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l31B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=Mpd11 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l32D lab=pg}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l32G lab=pg}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l32S lab=vdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l32B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=Mpd12 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l33D lab=pg}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l33G lab=pg}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l33S lab=vdd}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l33B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=Mpd13 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l34D lab=pg}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l34G lab=pg}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l34S lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l34B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=Mpd14 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l35D lab=pg}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l35G lab=pg}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l35S lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l35B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mpd15 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l36D lab=pg}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l36G lab=pg}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l36S lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l36B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=Mpd16 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l37D lab=pg}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l37G lab=pg}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l37S lab=vdd}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l37B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=Mpd17 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l38D lab=pg}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l38G lab=pg}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l38S lab=vdd}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l38B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=Mpd18 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l39D lab=pg}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l39G lab=pg}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l39S lab=vdd}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l39B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=Mpd19 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l40D lab=pg}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l40G lab=pg}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l40S lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l40B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=Mpd20 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l41D lab=pg}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l41G lab=pg}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l41S lab=vdd}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l41B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=Mpd21 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l42D lab=pg}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l42G lab=pg}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l42S lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l42B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=Mpd22 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l43D lab=pg}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l43G lab=pg}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l43S lab=vdd}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l43B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=Mpd23 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l44D lab=pg}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l44G lab=pg}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l44S lab=vdd}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l44B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=Mpd24 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l45D lab=pg}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l45G lab=pg}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l45S lab=vdd}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l45B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2100 0 0 {name=Mpd25 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l46D lab=pg}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l46G lab=pg}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l46S lab=vdd}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l46B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=Mpd26 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l47D lab=pg}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l47G lab=pg}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l47S lab=vdd}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l47B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=Mpd27 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l48D lab=pg}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l48G lab=pg}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l48S lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l48B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=Mpd28 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l49D lab=pg}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l49G lab=pg}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l49S lab=vdd}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l49B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=Mfix0 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l53D lab=out}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l53G lab=ng}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l53S lab=Mfix_s1}
C {devices/lab_pin.sym} 2020 2400 0 0 {name=l53B lab=vss}
T {14 stacked: 32.6 nA, code 32 less a half unit} 2040 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=Mfix1 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l54D lab=Mfix_s1}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l54G lab=ng}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l54S lab=Mfix_s2}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l54B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=Mfix2 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l55D lab=Mfix_s2}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l55G lab=ng}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l55S lab=Mfix_s3}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l55B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2700 0 0 {name=Mfix3 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 0 {name=l56D lab=Mfix_s3}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l56G lab=ng}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l56S lab=Mfix_s4}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l56B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=Mfix4 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l57D lab=Mfix_s4}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l57G lab=ng}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l57S lab=Mfix_s5}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l57B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2700 0 0 {name=Mfix5 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2670 0 0 {name=l58D lab=Mfix_s5}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l58G lab=ng}
C {devices/lab_pin.sym} 1620 2730 0 0 {name=l58S lab=Mfix_s6}
C {devices/lab_pin.sym} 1620 2700 0 0 {name=l58B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2700 0 0 {name=Mfix6 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2670 0 0 {name=l59D lab=Mfix_s6}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l59G lab=ng}
C {devices/lab_pin.sym} 2020 2730 0 0 {name=l59S lab=Mfix_s7}
C {devices/lab_pin.sym} 2020 2700 0 0 {name=l59B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3000 0 0 {name=Mfix7 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l60D lab=Mfix_s7}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l60G lab=ng}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l60S lab=Mfix_s8}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l60B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 3000 0 0 {name=Mfix8 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l61D lab=Mfix_s8}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l61G lab=ng}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l61S lab=Mfix_s9}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l61B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 3000 0 0 {name=Mfix9 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l62D lab=Mfix_s9}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l62G lab=ng}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l62S lab=Mfix_s10}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l62B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3000 0 0 {name=Mfix10 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l63D lab=Mfix_s10}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l63G lab=ng}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l63S lab=Mfix_s11}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l63B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3000 0 0 {name=Mfix11 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2970 0 0 {name=l64D lab=Mfix_s11}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l64G lab=ng}
C {devices/lab_pin.sym} 1620 3030 0 0 {name=l64S lab=Mfix_s12}
C {devices/lab_pin.sym} 1620 3000 0 0 {name=l64B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3000 0 0 {name=Mfix12 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2970 0 0 {name=l65D lab=Mfix_s12}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l65G lab=ng}
C {devices/lab_pin.sym} 2020 3030 0 0 {name=l65S lab=Mfix_s13}
C {devices/lab_pin.sym} 2020 3000 0 0 {name=l65B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=Mfix13 L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l66D lab=Mfix_s13}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l66G lab=ng}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l66S lab=vss}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l66B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3300 0 0 {name=Mb0_0 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3330 0 0 {name=l69D lab=b0}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l69G lab=pg}
C {devices/lab_pin.sym} 1220 3270 0 0 {name=l69S lab=vdd}
C {devices/lab_pin.sym} 1220 3300 0 0 {name=l69B lab=vdd}
T {bit 0: 1 units} 1240 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3300 0 0 {name=Msw0 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3270 0 0 {name=l70D lab=b0}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l70G lab=t0}
C {devices/lab_pin.sym} 1620 3330 0 0 {name=l70S lab=out}
C {devices/lab_pin.sym} 1620 3300 0 0 {name=l70B lab=vss}
T {bit switch} 1640 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3300 0 0 {name=Mb1_0 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3330 0 0 {name=l71D lab=b1}
C {devices/lab_pin.sym} 1980 3300 0 0 {name=l71G lab=pg}
C {devices/lab_pin.sym} 2020 3270 0 0 {name=l71S lab=vdd}
C {devices/lab_pin.sym} 2020 3300 0 0 {name=l71B lab=vdd}
T {bit 1: 2 units} 2040 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=Mb1_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l72D lab=b1}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l72G lab=pg}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l72S lab=vdd}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l72B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=Msw1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3570 0 0 {name=l73D lab=b1}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l73G lab=t1}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l73S lab=out}
C {devices/lab_pin.sym} 420 3600 0 0 {name=l73B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 3600 0 0 {name=Mb2_0 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3630 0 0 {name=l74D lab=b2}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l74G lab=pg}
C {devices/lab_pin.sym} 820 3570 0 0 {name=l74S lab=vdd}
C {devices/lab_pin.sym} 820 3600 0 0 {name=l74B lab=vdd}
T {bit 2: 4 units} 840 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3600 0 0 {name=Mb2_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3630 0 0 {name=l75D lab=b2}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l75G lab=pg}
C {devices/lab_pin.sym} 1220 3570 0 0 {name=l75S lab=vdd}
C {devices/lab_pin.sym} 1220 3600 0 0 {name=l75B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3600 0 0 {name=Mb2_2 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3630 0 0 {name=l76D lab=b2}
C {devices/lab_pin.sym} 1580 3600 0 0 {name=l76G lab=pg}
C {devices/lab_pin.sym} 1620 3570 0 0 {name=l76S lab=vdd}
C {devices/lab_pin.sym} 1620 3600 0 0 {name=l76B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3600 0 0 {name=Mb2_3 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3630 0 0 {name=l77D lab=b2}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l77G lab=pg}
C {devices/lab_pin.sym} 2020 3570 0 0 {name=l77S lab=vdd}
C {devices/lab_pin.sym} 2020 3600 0 0 {name=l77B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=Msw2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l78D lab=b2}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l78G lab=t2}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l78S lab=out}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l78B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 3900 0 0 {name=Mb3_0 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3930 0 0 {name=l79D lab=b3}
C {devices/lab_pin.sym} 380 3900 0 0 {name=l79G lab=pg}
C {devices/lab_pin.sym} 420 3870 0 0 {name=l79S lab=vdd}
C {devices/lab_pin.sym} 420 3900 0 0 {name=l79B lab=vdd}
T {bit 3: 8 units} 440 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3900 0 0 {name=Mb3_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3930 0 0 {name=l80D lab=b3}
C {devices/lab_pin.sym} 780 3900 0 0 {name=l80G lab=pg}
C {devices/lab_pin.sym} 820 3870 0 0 {name=l80S lab=vdd}
C {devices/lab_pin.sym} 820 3900 0 0 {name=l80B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3900 0 0 {name=Mb3_2 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3930 0 0 {name=l81D lab=b3}
C {devices/lab_pin.sym} 1180 3900 0 0 {name=l81G lab=pg}
C {devices/lab_pin.sym} 1220 3870 0 0 {name=l81S lab=vdd}
C {devices/lab_pin.sym} 1220 3900 0 0 {name=l81B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3900 0 0 {name=Mb3_3 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3930 0 0 {name=l82D lab=b3}
C {devices/lab_pin.sym} 1580 3900 0 0 {name=l82G lab=pg}
C {devices/lab_pin.sym} 1620 3870 0 0 {name=l82S lab=vdd}
C {devices/lab_pin.sym} 1620 3900 0 0 {name=l82B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3900 0 0 {name=Mb3_4 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3930 0 0 {name=l83D lab=b3}
C {devices/lab_pin.sym} 1980 3900 0 0 {name=l83G lab=pg}
C {devices/lab_pin.sym} 2020 3870 0 0 {name=l83S lab=vdd}
C {devices/lab_pin.sym} 2020 3900 0 0 {name=l83B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=Mb3_5 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l84D lab=b3}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l84G lab=pg}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l84S lab=vdd}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l84B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 4200 0 0 {name=Mb3_6 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4230 0 0 {name=l85D lab=b3}
C {devices/lab_pin.sym} 380 4200 0 0 {name=l85G lab=pg}
C {devices/lab_pin.sym} 420 4170 0 0 {name=l85S lab=vdd}
C {devices/lab_pin.sym} 420 4200 0 0 {name=l85B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 4200 0 0 {name=Mb3_7 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 4230 0 0 {name=l86D lab=b3}
C {devices/lab_pin.sym} 780 4200 0 0 {name=l86G lab=pg}
C {devices/lab_pin.sym} 820 4170 0 0 {name=l86S lab=vdd}
C {devices/lab_pin.sym} 820 4200 0 0 {name=l86B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4200 0 0 {name=Msw3 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4170 0 0 {name=l87D lab=b3}
C {devices/lab_pin.sym} 1180 4200 0 0 {name=l87G lab=t3}
C {devices/lab_pin.sym} 1220 4230 0 0 {name=l87S lab=out}
C {devices/lab_pin.sym} 1220 4200 0 0 {name=l87B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4200 0 0 {name=Mb4_0 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 4230 0 0 {name=l88D lab=b4}
C {devices/lab_pin.sym} 1580 4200 0 0 {name=l88G lab=pg}
C {devices/lab_pin.sym} 1620 4170 0 0 {name=l88S lab=vdd}
C {devices/lab_pin.sym} 1620 4200 0 0 {name=l88B lab=vdd}
T {bit 4: 16 units} 1640 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 4200 0 0 {name=Mb4_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 4230 0 0 {name=l89D lab=b4}
C {devices/lab_pin.sym} 1980 4200 0 0 {name=l89G lab=pg}
C {devices/lab_pin.sym} 2020 4170 0 0 {name=l89S lab=vdd}
C {devices/lab_pin.sym} 2020 4200 0 0 {name=l89B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 4500 0 0 {name=Mb4_2 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4530 0 0 {name=l90D lab=b4}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l90G lab=pg}
C {devices/lab_pin.sym} 20 4470 0 0 {name=l90S lab=vdd}
C {devices/lab_pin.sym} 20 4500 0 0 {name=l90B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 4500 0 0 {name=Mb4_3 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4530 0 0 {name=l91D lab=b4}
C {devices/lab_pin.sym} 380 4500 0 0 {name=l91G lab=pg}
C {devices/lab_pin.sym} 420 4470 0 0 {name=l91S lab=vdd}
C {devices/lab_pin.sym} 420 4500 0 0 {name=l91B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 4500 0 0 {name=Mb4_4 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 4530 0 0 {name=l92D lab=b4}
C {devices/lab_pin.sym} 780 4500 0 0 {name=l92G lab=pg}
C {devices/lab_pin.sym} 820 4470 0 0 {name=l92S lab=vdd}
C {devices/lab_pin.sym} 820 4500 0 0 {name=l92B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4500 0 0 {name=Mb4_5 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4530 0 0 {name=l93D lab=b4}
C {devices/lab_pin.sym} 1180 4500 0 0 {name=l93G lab=pg}
C {devices/lab_pin.sym} 1220 4470 0 0 {name=l93S lab=vdd}
C {devices/lab_pin.sym} 1220 4500 0 0 {name=l93B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4500 0 0 {name=Mb4_6 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 4530 0 0 {name=l94D lab=b4}
C {devices/lab_pin.sym} 1580 4500 0 0 {name=l94G lab=pg}
C {devices/lab_pin.sym} 1620 4470 0 0 {name=l94S lab=vdd}
C {devices/lab_pin.sym} 1620 4500 0 0 {name=l94B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 4500 0 0 {name=Mb4_7 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 4530 0 0 {name=l95D lab=b4}
C {devices/lab_pin.sym} 1980 4500 0 0 {name=l95G lab=pg}
C {devices/lab_pin.sym} 2020 4470 0 0 {name=l95S lab=vdd}
C {devices/lab_pin.sym} 2020 4500 0 0 {name=l95B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 4800 0 0 {name=Mb4_8 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4830 0 0 {name=l96D lab=b4}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l96G lab=pg}
C {devices/lab_pin.sym} 20 4770 0 0 {name=l96S lab=vdd}
C {devices/lab_pin.sym} 20 4800 0 0 {name=l96B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 4800 0 0 {name=Mb4_9 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4830 0 0 {name=l97D lab=b4}
C {devices/lab_pin.sym} 380 4800 0 0 {name=l97G lab=pg}
C {devices/lab_pin.sym} 420 4770 0 0 {name=l97S lab=vdd}
C {devices/lab_pin.sym} 420 4800 0 0 {name=l97B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 4800 0 0 {name=Mb4_10 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 4830 0 0 {name=l98D lab=b4}
C {devices/lab_pin.sym} 780 4800 0 0 {name=l98G lab=pg}
C {devices/lab_pin.sym} 820 4770 0 0 {name=l98S lab=vdd}
C {devices/lab_pin.sym} 820 4800 0 0 {name=l98B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4800 0 0 {name=Mb4_11 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4830 0 0 {name=l99D lab=b4}
C {devices/lab_pin.sym} 1180 4800 0 0 {name=l99G lab=pg}
C {devices/lab_pin.sym} 1220 4770 0 0 {name=l99S lab=vdd}
C {devices/lab_pin.sym} 1220 4800 0 0 {name=l99B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4800 0 0 {name=Mb4_12 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 4830 0 0 {name=l100D lab=b4}
C {devices/lab_pin.sym} 1580 4800 0 0 {name=l100G lab=pg}
C {devices/lab_pin.sym} 1620 4770 0 0 {name=l100S lab=vdd}
C {devices/lab_pin.sym} 1620 4800 0 0 {name=l100B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 4800 0 0 {name=Mb4_13 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 4830 0 0 {name=l101D lab=b4}
C {devices/lab_pin.sym} 1980 4800 0 0 {name=l101G lab=pg}
C {devices/lab_pin.sym} 2020 4770 0 0 {name=l101S lab=vdd}
C {devices/lab_pin.sym} 2020 4800 0 0 {name=l101B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 5100 0 0 {name=Mb4_14 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5130 0 0 {name=l102D lab=b4}
C {devices/lab_pin.sym} -20 5100 0 0 {name=l102G lab=pg}
C {devices/lab_pin.sym} 20 5070 0 0 {name=l102S lab=vdd}
C {devices/lab_pin.sym} 20 5100 0 0 {name=l102B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 5100 0 0 {name=Mb4_15 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 5130 0 0 {name=l103D lab=b4}
C {devices/lab_pin.sym} 380 5100 0 0 {name=l103G lab=pg}
C {devices/lab_pin.sym} 420 5070 0 0 {name=l103S lab=vdd}
C {devices/lab_pin.sym} 420 5100 0 0 {name=l103B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 5100 0 0 {name=Msw4 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 5070 0 0 {name=l104D lab=b4}
C {devices/lab_pin.sym} 780 5100 0 0 {name=l104G lab=t4}
C {devices/lab_pin.sym} 820 5130 0 0 {name=l104S lab=out}
C {devices/lab_pin.sym} 820 5100 0 0 {name=l104B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 5100 0 0 {name=Mb5_0 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 5130 0 0 {name=l105D lab=b5}
C {devices/lab_pin.sym} 1180 5100 0 0 {name=l105G lab=pg}
C {devices/lab_pin.sym} 1220 5070 0 0 {name=l105S lab=vdd}
C {devices/lab_pin.sym} 1220 5100 0 0 {name=l105B lab=vdd}
T {bit 5: 32 units} 1240 5140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 5100 0 0 {name=Mb5_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 5130 0 0 {name=l106D lab=b5}
C {devices/lab_pin.sym} 1580 5100 0 0 {name=l106G lab=pg}
C {devices/lab_pin.sym} 1620 5070 0 0 {name=l106S lab=vdd}
C {devices/lab_pin.sym} 1620 5100 0 0 {name=l106B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 5100 0 0 {name=Mb5_2 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 5130 0 0 {name=l107D lab=b5}
C {devices/lab_pin.sym} 1980 5100 0 0 {name=l107G lab=pg}
C {devices/lab_pin.sym} 2020 5070 0 0 {name=l107S lab=vdd}
C {devices/lab_pin.sym} 2020 5100 0 0 {name=l107B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 5400 0 0 {name=Mb5_3 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5430 0 0 {name=l108D lab=b5}
C {devices/lab_pin.sym} -20 5400 0 0 {name=l108G lab=pg}
C {devices/lab_pin.sym} 20 5370 0 0 {name=l108S lab=vdd}
C {devices/lab_pin.sym} 20 5400 0 0 {name=l108B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 5400 0 0 {name=Mb5_4 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 5430 0 0 {name=l109D lab=b5}
C {devices/lab_pin.sym} 380 5400 0 0 {name=l109G lab=pg}
C {devices/lab_pin.sym} 420 5370 0 0 {name=l109S lab=vdd}
C {devices/lab_pin.sym} 420 5400 0 0 {name=l109B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 5400 0 0 {name=Mb5_5 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 5430 0 0 {name=l110D lab=b5}
C {devices/lab_pin.sym} 780 5400 0 0 {name=l110G lab=pg}
C {devices/lab_pin.sym} 820 5370 0 0 {name=l110S lab=vdd}
C {devices/lab_pin.sym} 820 5400 0 0 {name=l110B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 5400 0 0 {name=Mb5_6 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 5430 0 0 {name=l111D lab=b5}
C {devices/lab_pin.sym} 1180 5400 0 0 {name=l111G lab=pg}
C {devices/lab_pin.sym} 1220 5370 0 0 {name=l111S lab=vdd}
C {devices/lab_pin.sym} 1220 5400 0 0 {name=l111B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 5400 0 0 {name=Mb5_7 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 5430 0 0 {name=l112D lab=b5}
C {devices/lab_pin.sym} 1580 5400 0 0 {name=l112G lab=pg}
C {devices/lab_pin.sym} 1620 5370 0 0 {name=l112S lab=vdd}
C {devices/lab_pin.sym} 1620 5400 0 0 {name=l112B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 5400 0 0 {name=Mb5_8 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 5430 0 0 {name=l113D lab=b5}
C {devices/lab_pin.sym} 1980 5400 0 0 {name=l113G lab=pg}
C {devices/lab_pin.sym} 2020 5370 0 0 {name=l113S lab=vdd}
C {devices/lab_pin.sym} 2020 5400 0 0 {name=l113B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 5700 0 0 {name=Mb5_9 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5730 0 0 {name=l114D lab=b5}
C {devices/lab_pin.sym} -20 5700 0 0 {name=l114G lab=pg}
C {devices/lab_pin.sym} 20 5670 0 0 {name=l114S lab=vdd}
C {devices/lab_pin.sym} 20 5700 0 0 {name=l114B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 5700 0 0 {name=Mb5_10 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 5730 0 0 {name=l115D lab=b5}
C {devices/lab_pin.sym} 380 5700 0 0 {name=l115G lab=pg}
C {devices/lab_pin.sym} 420 5670 0 0 {name=l115S lab=vdd}
C {devices/lab_pin.sym} 420 5700 0 0 {name=l115B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 5700 0 0 {name=Mb5_11 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 5730 0 0 {name=l116D lab=b5}
C {devices/lab_pin.sym} 780 5700 0 0 {name=l116G lab=pg}
C {devices/lab_pin.sym} 820 5670 0 0 {name=l116S lab=vdd}
C {devices/lab_pin.sym} 820 5700 0 0 {name=l116B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 5700 0 0 {name=Mb5_12 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 5730 0 0 {name=l117D lab=b5}
C {devices/lab_pin.sym} 1180 5700 0 0 {name=l117G lab=pg}
C {devices/lab_pin.sym} 1220 5670 0 0 {name=l117S lab=vdd}
C {devices/lab_pin.sym} 1220 5700 0 0 {name=l117B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 5700 0 0 {name=Mb5_13 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 5730 0 0 {name=l118D lab=b5}
C {devices/lab_pin.sym} 1580 5700 0 0 {name=l118G lab=pg}
C {devices/lab_pin.sym} 1620 5670 0 0 {name=l118S lab=vdd}
C {devices/lab_pin.sym} 1620 5700 0 0 {name=l118B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 5700 0 0 {name=Mb5_14 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 5730 0 0 {name=l119D lab=b5}
C {devices/lab_pin.sym} 1980 5700 0 0 {name=l119G lab=pg}
C {devices/lab_pin.sym} 2020 5670 0 0 {name=l119S lab=vdd}
C {devices/lab_pin.sym} 2020 5700 0 0 {name=l119B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 6000 0 0 {name=Mb5_15 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6030 0 0 {name=l120D lab=b5}
C {devices/lab_pin.sym} -20 6000 0 0 {name=l120G lab=pg}
C {devices/lab_pin.sym} 20 5970 0 0 {name=l120S lab=vdd}
C {devices/lab_pin.sym} 20 6000 0 0 {name=l120B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 6000 0 0 {name=Mb5_16 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 6030 0 0 {name=l121D lab=b5}
C {devices/lab_pin.sym} 380 6000 0 0 {name=l121G lab=pg}
C {devices/lab_pin.sym} 420 5970 0 0 {name=l121S lab=vdd}
C {devices/lab_pin.sym} 420 6000 0 0 {name=l121B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 6000 0 0 {name=Mb5_17 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 6030 0 0 {name=l122D lab=b5}
C {devices/lab_pin.sym} 780 6000 0 0 {name=l122G lab=pg}
C {devices/lab_pin.sym} 820 5970 0 0 {name=l122S lab=vdd}
C {devices/lab_pin.sym} 820 6000 0 0 {name=l122B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 6000 0 0 {name=Mb5_18 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 6030 0 0 {name=l123D lab=b5}
C {devices/lab_pin.sym} 1180 6000 0 0 {name=l123G lab=pg}
C {devices/lab_pin.sym} 1220 5970 0 0 {name=l123S lab=vdd}
C {devices/lab_pin.sym} 1220 6000 0 0 {name=l123B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 6000 0 0 {name=Mb5_19 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 6030 0 0 {name=l124D lab=b5}
C {devices/lab_pin.sym} 1580 6000 0 0 {name=l124G lab=pg}
C {devices/lab_pin.sym} 1620 5970 0 0 {name=l124S lab=vdd}
C {devices/lab_pin.sym} 1620 6000 0 0 {name=l124B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 6000 0 0 {name=Mb5_20 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 6030 0 0 {name=l125D lab=b5}
C {devices/lab_pin.sym} 1980 6000 0 0 {name=l125G lab=pg}
C {devices/lab_pin.sym} 2020 5970 0 0 {name=l125S lab=vdd}
C {devices/lab_pin.sym} 2020 6000 0 0 {name=l125B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 6300 0 0 {name=Mb5_21 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6330 0 0 {name=l126D lab=b5}
C {devices/lab_pin.sym} -20 6300 0 0 {name=l126G lab=pg}
C {devices/lab_pin.sym} 20 6270 0 0 {name=l126S lab=vdd}
C {devices/lab_pin.sym} 20 6300 0 0 {name=l126B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 6300 0 0 {name=Mb5_22 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 6330 0 0 {name=l127D lab=b5}
C {devices/lab_pin.sym} 380 6300 0 0 {name=l127G lab=pg}
C {devices/lab_pin.sym} 420 6270 0 0 {name=l127S lab=vdd}
C {devices/lab_pin.sym} 420 6300 0 0 {name=l127B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 6300 0 0 {name=Mb5_23 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 6330 0 0 {name=l128D lab=b5}
C {devices/lab_pin.sym} 780 6300 0 0 {name=l128G lab=pg}
C {devices/lab_pin.sym} 820 6270 0 0 {name=l128S lab=vdd}
C {devices/lab_pin.sym} 820 6300 0 0 {name=l128B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 6300 0 0 {name=Mb5_24 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 6330 0 0 {name=l129D lab=b5}
C {devices/lab_pin.sym} 1180 6300 0 0 {name=l129G lab=pg}
C {devices/lab_pin.sym} 1220 6270 0 0 {name=l129S lab=vdd}
C {devices/lab_pin.sym} 1220 6300 0 0 {name=l129B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 6300 0 0 {name=Mb5_25 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 6330 0 0 {name=l130D lab=b5}
C {devices/lab_pin.sym} 1580 6300 0 0 {name=l130G lab=pg}
C {devices/lab_pin.sym} 1620 6270 0 0 {name=l130S lab=vdd}
C {devices/lab_pin.sym} 1620 6300 0 0 {name=l130B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 6300 0 0 {name=Mb5_26 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 6330 0 0 {name=l131D lab=b5}
C {devices/lab_pin.sym} 1980 6300 0 0 {name=l131G lab=pg}
C {devices/lab_pin.sym} 2020 6270 0 0 {name=l131S lab=vdd}
C {devices/lab_pin.sym} 2020 6300 0 0 {name=l131B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 6600 0 0 {name=Mb5_27 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 6630 0 0 {name=l132D lab=b5}
C {devices/lab_pin.sym} -20 6600 0 0 {name=l132G lab=pg}
C {devices/lab_pin.sym} 20 6570 0 0 {name=l132S lab=vdd}
C {devices/lab_pin.sym} 20 6600 0 0 {name=l132B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 6600 0 0 {name=Mb5_28 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 6630 0 0 {name=l133D lab=b5}
C {devices/lab_pin.sym} 380 6600 0 0 {name=l133G lab=pg}
C {devices/lab_pin.sym} 420 6570 0 0 {name=l133S lab=vdd}
C {devices/lab_pin.sym} 420 6600 0 0 {name=l133B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 6600 0 0 {name=Mb5_29 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 6630 0 0 {name=l134D lab=b5}
C {devices/lab_pin.sym} 780 6600 0 0 {name=l134G lab=pg}
C {devices/lab_pin.sym} 820 6570 0 0 {name=l134S lab=vdd}
C {devices/lab_pin.sym} 820 6600 0 0 {name=l134B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 6600 0 0 {name=Mb5_30 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 6630 0 0 {name=l135D lab=b5}
C {devices/lab_pin.sym} 1180 6600 0 0 {name=l135G lab=pg}
C {devices/lab_pin.sym} 1220 6570 0 0 {name=l135S lab=vdd}
C {devices/lab_pin.sym} 1220 6600 0 0 {name=l135B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 6600 0 0 {name=Mb5_31 L=8 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 6630 0 0 {name=l136D lab=b5}
C {devices/lab_pin.sym} 1580 6600 0 0 {name=l136G lab=pg}
C {devices/lab_pin.sym} 1620 6570 0 0 {name=l136S lab=vdd}
C {devices/lab_pin.sym} 1620 6600 0 0 {name=l136B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 6600 0 0 {name=Msw5 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 6570 0 0 {name=l137D lab=b5}
C {devices/lab_pin.sym} 1980 6600 0 0 {name=l137G lab=t5}
C {devices/lab_pin.sym} 2020 6630 0 0 {name=l137S lab=out}
C {devices/lab_pin.sym} 2020 6600 0 0 {name=l137B lab=vss}
C {devices/capa.sym} 0 6900 0 0 {name=Cwire_out value=10f}
C {devices/lab_pin.sym} 0 6870 0 0 {name=l138p lab=out}
C {devices/lab_pin.sym} 0 6930 0 0 {name=l138m lab=vss}
T {wire load (estimate)} 40 6940 0 0 0.2 0.2 {}
