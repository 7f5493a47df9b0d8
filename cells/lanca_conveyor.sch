v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=win}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=wdump}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=mout}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=step}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=en}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=range}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=ib}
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
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=xi_stepp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l2D lab=stepb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l2G lab=step}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l2S lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l2B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=xi_stepn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l3D lab=stepb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3G lab=step}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l3S lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=xi_rngp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l4D lab=rangeb}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l4G lab=range}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l4S lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l4B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=xi_rngn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l5D lab=rangeb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l5G lab=range}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l5S lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l5B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mib0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l6D lab=ib}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6G lab=ib}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6S lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l6B lab=vss}
T {unit nfet 1/20 at 0.25 uA, ratios by instance count} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mib1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l7D lab=ib}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7G lab=ib}
C {devices/lab_pin.sym} 420 330 0 0 {name=l7S lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l7B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mib2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l8D lab=ib}
C {devices/lab_pin.sym} 780 300 0 0 {name=l8G lab=ib}
C {devices/lab_pin.sym} 820 330 0 0 {name=l8S lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l8B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mib3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l9D lab=ib}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l9G lab=ib}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l9S lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l9B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Men L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l10D lab=ib}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l10G lab=en}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l10S lab=nb}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l10B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Mdis L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l11D lab=nb}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l11G lab=enb}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l11S lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l11B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Msw_nbr L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l12D lab=nb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12G lab=range}
C {devices/lab_pin.sym} 20 630 0 0 {name=l12S lab=nbr}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12B lab=vss}
T {range units switched at the gate} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Moff_nbr L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l13D lab=nbr}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13G lab=rangeb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l13S lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l13B lab=vss}
C {devices/capa.sym} 800 600 0 0 {name=Cwire_nb value=5f}
C {devices/lab_pin.sym} 800 570 0 0 {name=l14p lab=nb}
C {devices/lab_pin.sym} 800 630 0 0 {name=l14m lab=vss}
T {wire load (estimate)} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Mpref0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l15D lab=pb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l15G lab=nb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l15S lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l15B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mpref1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l16D lab=pb}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l16G lab=nb}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l16S lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l16B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=Mpref2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l17D lab=pb}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l17G lab=nb}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l17S lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l17B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mpref3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l18D lab=pb}
C {devices/lab_pin.sym} -20 900 0 0 {name=l18G lab=nb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l18S lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l18B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=Mpd0 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l19D lab=pb}
C {devices/lab_pin.sym} 380 900 0 0 {name=l19G lab=pb}
C {devices/lab_pin.sym} 420 870 0 0 {name=l19S lab=vdd}
C {devices/lab_pin.sym} 420 900 0 0 {name=l19B lab=vdd}
T {unit pfet 1/8 at 0.25 uA} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=Mpd1 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l20D lab=pb}
C {devices/lab_pin.sym} 780 900 0 0 {name=l20G lab=pb}
C {devices/lab_pin.sym} 820 870 0 0 {name=l20S lab=vdd}
C {devices/lab_pin.sym} 820 900 0 0 {name=l20B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 900 0 0 {name=Mpd2 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l21D lab=pb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l21G lab=pb}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l21S lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l21B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=Mpd3 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l22D lab=pb}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l22G lab=pb}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l22S lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l22B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=Mpoff L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l23D lab=pb}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l23G lab=en}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l23S lab=vdd}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l23B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Msw_pbr L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l24D lab=pb}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l24G lab=rangeb}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l24S lab=pbr}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l24B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Moff_pbr L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l25D lab=pbr}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l25G lab=range}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l25S lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l25B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=Msink0_0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l26D lab=win}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l26G lab=nb}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l26S lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l26B lab=vss}
T {L 20u: 1/f noise of the bias sink} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=Msink0_1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l27D lab=win}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l27G lab=nb}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l27S lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l27B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=Msink0_2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l28D lab=win}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l28G lab=nb}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l28S lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l28B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=Msink0_3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l29D lab=win}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l29G lab=nb}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l29S lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l29B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=Msink1_0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l30D lab=win}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l30G lab=nbr}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l30S lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l30B lab=vss}
T {range 1 adds 1.5 uA} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=Msink1_1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l31D lab=win}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l31G lab=nbr}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l31S lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l31B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=Msink1_2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l32D lab=win}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l32G lab=nbr}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l32S lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l32B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=Msink1_3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l33D lab=win}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l33G lab=nbr}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l33S lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l33B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=Msink1_4 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l34D lab=win}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l34G lab=nbr}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l34S lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l34B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=Msink1_5 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l35D lab=win}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l35G lab=nbr}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l35S lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l35B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=Mload0 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l36D lab=ga}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l36G lab=pb}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l36S lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l36B lab=vdd}
T {6 uA aux bias} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=Mload1 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l37D lab=ga}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l37G lab=pb}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l37S lab=vdd}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l37B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=Mload2 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l38D lab=ga}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l38G lab=pb}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l38S lab=vdd}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l38B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=Mload3 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l39D lab=ga}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l39G lab=pb}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l39S lab=vdd}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l39B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1800 0 0 {name=Mload4 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l40D lab=ga}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l40G lab=pb}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l40S lab=vdd}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l40B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=Mload5 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l41D lab=ga}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l41G lab=pb}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l41S lab=vdd}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l41B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=Mload6 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l42D lab=ga}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l42G lab=pb}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l42S lab=vdd}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l42B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2100 0 0 {name=Mload7 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l43D lab=ga}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l43G lab=pb}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l43S lab=vdd}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l43B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2100 0 0 {name=Mload8 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l44D lab=ga}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l44G lab=pb}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l44S lab=vdd}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l44B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=Mload9 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l45D lab=ga}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l45G lab=pb}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l45S lab=vdd}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l45B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2100 0 0 {name=Mload10 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l46D lab=ga}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l46G lab=pb}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l46S lab=vdd}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l46B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2100 0 0 {name=Mload11 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l47D lab=ga}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l47G lab=pb}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l47S lab=vdd}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l47B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=Mload12 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l48D lab=ga}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l48G lab=pb}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l48S lab=vdd}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l48B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2400 0 0 {name=Mload13 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l49D lab=ga}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l49G lab=pb}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l49S lab=vdd}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l49B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2400 0 0 {name=Mload14 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l50D lab=ga}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l50G lab=pb}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l50S lab=vdd}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l50B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2400 0 0 {name=Mload15 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l51D lab=ga}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l51G lab=pb}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l51S lab=vdd}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l51B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2400 0 0 {name=Mload16 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l52D lab=ga}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l52G lab=pb}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l52S lab=vdd}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l52B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2400 0 0 {name=Mload17 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2430 0 0 {name=l53D lab=ga}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l53G lab=pb}
C {devices/lab_pin.sym} 2020 2370 0 0 {name=l53S lab=vdd}
C {devices/lab_pin.sym} 2020 2400 0 0 {name=l53B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2700 0 0 {name=Mload18 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l54D lab=ga}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l54G lab=pb}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l54S lab=vdd}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l54B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2700 0 0 {name=Mload19 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l55D lab=ga}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l55G lab=pb}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l55S lab=vdd}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l55B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2700 0 0 {name=Mload20 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l56D lab=ga}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l56G lab=pb}
C {devices/lab_pin.sym} 820 2670 0 0 {name=l56S lab=vdd}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l56B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2700 0 0 {name=Mload21 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l57D lab=ga}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l57G lab=pb}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l57S lab=vdd}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l57B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2700 0 0 {name=Mload22 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2730 0 0 {name=l58D lab=ga}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l58G lab=pb}
C {devices/lab_pin.sym} 1620 2670 0 0 {name=l58S lab=vdd}
C {devices/lab_pin.sym} 1620 2700 0 0 {name=l58B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2700 0 0 {name=Mload23 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2730 0 0 {name=l59D lab=ga}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l59G lab=pb}
C {devices/lab_pin.sym} 2020 2670 0 0 {name=l59S lab=vdd}
C {devices/lab_pin.sym} 2020 2700 0 0 {name=l59B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=Mlk0_0 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l60D lab=ga}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l60G lab=pb}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l60S lab=vdd}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l60B lab=vdd}
T {k times the bias sink feeds M1d} 40 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3000 0 0 {name=Mlk0_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l61D lab=ga}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l61G lab=pb}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l61S lab=vdd}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l61B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3000 0 0 {name=Mlk1_0 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l62D lab=ga}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l62G lab=pbr}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l62S lab=vdd}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l62B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3000 0 0 {name=Mlk1_1 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l63D lab=ga}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l63G lab=pbr}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l63S lab=vdd}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l63B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3000 0 0 {name=Mlk1_2 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3030 0 0 {name=l64D lab=ga}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l64G lab=pbr}
C {devices/lab_pin.sym} 1620 2970 0 0 {name=l64S lab=vdd}
C {devices/lab_pin.sym} 1620 3000 0 0 {name=l64B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3000 0 0 {name=Maux0 L=5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2970 0 0 {name=l65D lab=ga}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l65G lab=win}
C {devices/lab_pin.sym} 2020 3030 0 0 {name=l65S lab=vss}
C {devices/lab_pin.sym} 2020 3000 0 0 {name=l65B lab=vss}
T {5 x 40/5 LVT, 1000 um2: 1/f noise, WE 0.35 V or more} 2040 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3300 0 0 {name=Maux1 L=5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l66D lab=ga}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l66G lab=win}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l66S lab=vss}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l66B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3300 0 0 {name=Maux2 L=5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3270 0 0 {name=l67D lab=ga}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l67G lab=win}
C {devices/lab_pin.sym} 420 3330 0 0 {name=l67S lab=vss}
C {devices/lab_pin.sym} 420 3300 0 0 {name=l67B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3300 0 0 {name=Maux3 L=5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3270 0 0 {name=l68D lab=ga}
C {devices/lab_pin.sym} 780 3300 0 0 {name=l68G lab=win}
C {devices/lab_pin.sym} 820 3330 0 0 {name=l68S lab=vss}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l68B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3300 0 0 {name=Maux4 L=5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3270 0 0 {name=l69D lab=ga}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l69G lab=win}
C {devices/lab_pin.sym} 1220 3330 0 0 {name=l69S lab=vss}
C {devices/lab_pin.sym} 1220 3300 0 0 {name=l69B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 3300 0 0 {name=M1_0 L=1 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3270 0 0 {name=l70D lab=mout}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l70G lab=ga}
C {devices/lab_pin.sym} 1620 3330 0 0 {name=l70S lab=win}
C {devices/lab_pin.sym} 1620 3300 0 0 {name=l70B lab=vss}
T {common gate, weak inversion at 1 uA} 1640 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3300 0 0 {name=M1_1 L=1 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 3270 0 0 {name=l71D lab=mout}
C {devices/lab_pin.sym} 1980 3300 0 0 {name=l71G lab=ga}
C {devices/lab_pin.sym} 2020 3330 0 0 {name=l71S lab=win}
C {devices/lab_pin.sym} 2020 3300 0 0 {name=l71B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3600 0 0 {name=M1d0 L=1 W=4.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l72D lab=ga}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l72G lab=ga}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l72S lab=xr}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l72B lab=vss}
T {load at M1 density: Zin = k/gm_aux} 40 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3600 0 0 {name=Mrep_src0 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l73D lab=xr}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l73G lab=pb}
C {devices/lab_pin.sym} 420 3570 0 0 {name=l73S lab=vdd}
C {devices/lab_pin.sym} 420 3600 0 0 {name=l73B lab=vdd}
T {replica bias at aux density} 440 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3600 0 0 {name=Mrep_src1 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3630 0 0 {name=l74D lab=xr}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l74G lab=pb}
C {devices/lab_pin.sym} 820 3570 0 0 {name=l74S lab=vdd}
C {devices/lab_pin.sym} 820 3600 0 0 {name=l74B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3600 0 0 {name=Mrep_src2 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3630 0 0 {name=l75D lab=xr}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l75G lab=pb}
C {devices/lab_pin.sym} 1220 3570 0 0 {name=l75S lab=vdd}
C {devices/lab_pin.sym} 1220 3600 0 0 {name=l75B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3600 0 0 {name=Mrep_src3 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3630 0 0 {name=l76D lab=xr}
C {devices/lab_pin.sym} 1580 3600 0 0 {name=l76G lab=pb}
C {devices/lab_pin.sym} 1620 3570 0 0 {name=l76S lab=vdd}
C {devices/lab_pin.sym} 1620 3600 0 0 {name=l76B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3600 0 0 {name=Mrep_src4 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 3630 0 0 {name=l77D lab=xr}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l77G lab=pb}
C {devices/lab_pin.sym} 2020 3570 0 0 {name=l77S lab=vdd}
C {devices/lab_pin.sym} 2020 3600 0 0 {name=l77B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3900 0 0 {name=Mrep_src5 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l78D lab=xr}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l78G lab=pb}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l78S lab=vdd}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l78B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3900 0 0 {name=Mrep_src6 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3930 0 0 {name=l79D lab=xr}
C {devices/lab_pin.sym} 380 3900 0 0 {name=l79G lab=pb}
C {devices/lab_pin.sym} 420 3870 0 0 {name=l79S lab=vdd}
C {devices/lab_pin.sym} 420 3900 0 0 {name=l79B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3900 0 0 {name=Mrep_src7 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3930 0 0 {name=l80D lab=xr}
C {devices/lab_pin.sym} 780 3900 0 0 {name=l80G lab=pb}
C {devices/lab_pin.sym} 820 3870 0 0 {name=l80S lab=vdd}
C {devices/lab_pin.sym} 820 3900 0 0 {name=l80B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3900 0 0 {name=Mrep_src8 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3930 0 0 {name=l81D lab=xr}
C {devices/lab_pin.sym} 1180 3900 0 0 {name=l81G lab=pb}
C {devices/lab_pin.sym} 1220 3870 0 0 {name=l81S lab=vdd}
C {devices/lab_pin.sym} 1220 3900 0 0 {name=l81B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3900 0 0 {name=Mrep_src9 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3930 0 0 {name=l82D lab=xr}
C {devices/lab_pin.sym} 1580 3900 0 0 {name=l82G lab=pb}
C {devices/lab_pin.sym} 1620 3870 0 0 {name=l82S lab=vdd}
C {devices/lab_pin.sym} 1620 3900 0 0 {name=l82B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3900 0 0 {name=Mrep_src10 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 3930 0 0 {name=l83D lab=xr}
C {devices/lab_pin.sym} 1980 3900 0 0 {name=l83G lab=pb}
C {devices/lab_pin.sym} 2020 3870 0 0 {name=l83S lab=vdd}
C {devices/lab_pin.sym} 2020 3900 0 0 {name=l83B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4200 0 0 {name=Mrep_src11 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l84D lab=xr}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l84G lab=pb}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l84S lab=vdd}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l84B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 4200 0 0 {name=Mrep_src12 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 4230 0 0 {name=l85D lab=xr}
C {devices/lab_pin.sym} 380 4200 0 0 {name=l85G lab=pb}
C {devices/lab_pin.sym} 420 4170 0 0 {name=l85S lab=vdd}
C {devices/lab_pin.sym} 420 4200 0 0 {name=l85B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 4200 0 0 {name=Mrep_src13 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 4230 0 0 {name=l86D lab=xr}
C {devices/lab_pin.sym} 780 4200 0 0 {name=l86G lab=pb}
C {devices/lab_pin.sym} 820 4170 0 0 {name=l86S lab=vdd}
C {devices/lab_pin.sym} 820 4200 0 0 {name=l86B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 4200 0 0 {name=Mrep_src14 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 4230 0 0 {name=l87D lab=xr}
C {devices/lab_pin.sym} 1180 4200 0 0 {name=l87G lab=pb}
C {devices/lab_pin.sym} 1220 4170 0 0 {name=l87S lab=vdd}
C {devices/lab_pin.sym} 1220 4200 0 0 {name=l87B lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 4200 0 0 {name=Mrep0 L=5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 4170 0 0 {name=l88D lab=xr}
C {devices/lab_pin.sym} 1580 4200 0 0 {name=l88G lab=xr}
C {devices/lab_pin.sym} 1620 4230 0 0 {name=l88S lab=vss}
C {devices/lab_pin.sym} 1620 4200 0 0 {name=l88B lab=vss}
T {aux replica} 1640 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 4200 0 0 {name=Mrep1 L=5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 4170 0 0 {name=l89D lab=xr}
C {devices/lab_pin.sym} 1980 4200 0 0 {name=l89G lab=xr}
C {devices/lab_pin.sym} 2020 4230 0 0 {name=l89S lab=vss}
C {devices/lab_pin.sym} 2020 4200 0 0 {name=l89B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4500 0 0 {name=Mrep2 L=5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4470 0 0 {name=l90D lab=xr}
C {devices/lab_pin.sym} -20 4500 0 0 {name=l90G lab=xr}
C {devices/lab_pin.sym} 20 4530 0 0 {name=l90S lab=vss}
C {devices/lab_pin.sym} 20 4500 0 0 {name=l90B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 4500 0 0 {name=Mrs0_0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4470 0 0 {name=l91D lab=xr}
C {devices/lab_pin.sym} 380 4500 0 0 {name=l91G lab=nb}
C {devices/lab_pin.sym} 420 4530 0 0 {name=l91S lab=vss}
C {devices/lab_pin.sym} 420 4500 0 0 {name=l91B lab=vss}
T {removes M1d current from the replica} 440 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 4500 0 0 {name=Mrs0_1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 4470 0 0 {name=l92D lab=xr}
C {devices/lab_pin.sym} 780 4500 0 0 {name=l92G lab=nb}
C {devices/lab_pin.sym} 820 4530 0 0 {name=l92S lab=vss}
C {devices/lab_pin.sym} 820 4500 0 0 {name=l92B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4500 0 0 {name=Mrs1_0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4470 0 0 {name=l93D lab=xr}
C {devices/lab_pin.sym} 1180 4500 0 0 {name=l93G lab=nbr}
C {devices/lab_pin.sym} 1220 4530 0 0 {name=l93S lab=vss}
C {devices/lab_pin.sym} 1220 4500 0 0 {name=l93B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4500 0 0 {name=Mrs1_1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 4470 0 0 {name=l94D lab=xr}
C {devices/lab_pin.sym} 1580 4500 0 0 {name=l94G lab=nbr}
C {devices/lab_pin.sym} 1620 4530 0 0 {name=l94S lab=vss}
C {devices/lab_pin.sym} 1620 4500 0 0 {name=l94B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 4500 0 0 {name=Mrs1_2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 4470 0 0 {name=l95D lab=xr}
C {devices/lab_pin.sym} 1980 4500 0 0 {name=l95G lab=nbr}
C {devices/lab_pin.sym} 2020 4530 0 0 {name=l95S lab=vss}
C {devices/lab_pin.sym} 2020 4500 0 0 {name=l95B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4800 0 0 {name=Mcc0 L=20 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 0 {name=l96D lab=vss}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l96G lab=ga}
C {devices/lab_pin.sym} 20 4830 0 0 {name=l96S lab=vss}
C {devices/lab_pin.sym} 20 4800 0 0 {name=l96B lab=vss}
T {MOS capacitor: loop compensation} 40 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4800 0 0 {name=Mcc1 L=20 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4770 0 0 {name=l97D lab=vss}
C {devices/lab_pin.sym} 380 4800 0 0 {name=l97G lab=ga}
C {devices/lab_pin.sym} 420 4830 0 0 {name=l97S lab=vss}
C {devices/lab_pin.sym} 420 4800 0 0 {name=l97B lab=vss}
C {devices/capa.sym} 800 4800 0 0 {name=Cwire_ga value=10f}
C {devices/lab_pin.sym} 800 4770 0 0 {name=l98p lab=ga}
C {devices/lab_pin.sym} 800 4830 0 0 {name=l98m lab=vss}
T {wire load (estimate)} 840 4840 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 4800 0 0 {name=Cwire_xr value=5f}
C {devices/lab_pin.sym} 1200 4770 0 0 {name=l99p lab=xr}
C {devices/lab_pin.sym} 1200 4830 0 0 {name=l99m lab=vss}
T {wire load (estimate)} 1240 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 4800 0 0 {name=Mfs0 L=1 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 4770 0 0 {name=l100D lab=vdd}
C {devices/lab_pin.sym} 1580 4800 0 0 {name=l100G lab=ga}
C {devices/lab_pin.sym} 1620 4830 0 0 {name=l100S lab=wdump}
C {devices/lab_pin.sym} 1620 4800 0 0 {name=l100B lab=vss}
T {copy of M1: equal density outside the step} 1640 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 4800 0 0 {name=Mfs1 L=1 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 4770 0 0 {name=l101D lab=vdd}
C {devices/lab_pin.sym} 1980 4800 0 0 {name=l101G lab=ga}
C {devices/lab_pin.sym} 2020 4830 0 0 {name=l101S lab=wdump}
C {devices/lab_pin.sym} 2020 4800 0 0 {name=l101B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 5100 0 0 {name=Mfl0_0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5070 0 0 {name=l102D lab=wdump}
C {devices/lab_pin.sym} -20 5100 0 0 {name=l102G lab=nb}
C {devices/lab_pin.sym} 20 5130 0 0 {name=l102S lab=vss}
C {devices/lab_pin.sym} 20 5100 0 0 {name=l102B lab=vss}
T {follower bias equals the bias sink} 40 5140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 5100 0 0 {name=Mfl0_1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 5070 0 0 {name=l103D lab=wdump}
C {devices/lab_pin.sym} 380 5100 0 0 {name=l103G lab=nb}
C {devices/lab_pin.sym} 420 5130 0 0 {name=l103S lab=vss}
C {devices/lab_pin.sym} 420 5100 0 0 {name=l103B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 5100 0 0 {name=Mfl0_2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 5070 0 0 {name=l104D lab=wdump}
C {devices/lab_pin.sym} 780 5100 0 0 {name=l104G lab=nb}
C {devices/lab_pin.sym} 820 5130 0 0 {name=l104S lab=vss}
C {devices/lab_pin.sym} 820 5100 0 0 {name=l104B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 5100 0 0 {name=Mfl0_3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 5070 0 0 {name=l105D lab=wdump}
C {devices/lab_pin.sym} 1180 5100 0 0 {name=l105G lab=nb}
C {devices/lab_pin.sym} 1220 5130 0 0 {name=l105S lab=vss}
C {devices/lab_pin.sym} 1220 5100 0 0 {name=l105B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 5100 0 0 {name=Mfl1_0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 5070 0 0 {name=l106D lab=wdump}
C {devices/lab_pin.sym} 1580 5100 0 0 {name=l106G lab=nbr}
C {devices/lab_pin.sym} 1620 5130 0 0 {name=l106S lab=vss}
C {devices/lab_pin.sym} 1620 5100 0 0 {name=l106B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 5100 0 0 {name=Mfl1_1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 5070 0 0 {name=l107D lab=wdump}
C {devices/lab_pin.sym} 1980 5100 0 0 {name=l107G lab=nbr}
C {devices/lab_pin.sym} 2020 5130 0 0 {name=l107S lab=vss}
C {devices/lab_pin.sym} 2020 5100 0 0 {name=l107B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 5400 0 0 {name=Mfl1_2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5370 0 0 {name=l108D lab=wdump}
C {devices/lab_pin.sym} -20 5400 0 0 {name=l108G lab=nbr}
C {devices/lab_pin.sym} 20 5430 0 0 {name=l108S lab=vss}
C {devices/lab_pin.sym} 20 5400 0 0 {name=l108B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 5400 0 0 {name=Mfl1_3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 5370 0 0 {name=l109D lab=wdump}
C {devices/lab_pin.sym} 380 5400 0 0 {name=l109G lab=nbr}
C {devices/lab_pin.sym} 420 5430 0 0 {name=l109S lab=vss}
C {devices/lab_pin.sym} 420 5400 0 0 {name=l109B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 5400 0 0 {name=Mfl1_4 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 5370 0 0 {name=l110D lab=wdump}
C {devices/lab_pin.sym} 780 5400 0 0 {name=l110G lab=nbr}
C {devices/lab_pin.sym} 820 5430 0 0 {name=l110S lab=vss}
C {devices/lab_pin.sym} 820 5400 0 0 {name=l110B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 5400 0 0 {name=Mfl1_5 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 5370 0 0 {name=l111D lab=wdump}
C {devices/lab_pin.sym} 1180 5400 0 0 {name=l111G lab=nbr}
C {devices/lab_pin.sym} 1220 5430 0 0 {name=l111S lab=vss}
C {devices/lab_pin.sym} 1220 5400 0 0 {name=l111B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 5400 0 0 {name=Mfb0 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 5370 0 0 {name=l112D lab=vdd}
C {devices/lab_pin.sym} 1580 5400 0 0 {name=l112G lab=ga}
C {devices/lab_pin.sym} 1620 5430 0 0 {name=l112S lab=fbs}
C {devices/lab_pin.sym} 1620 5400 0 0 {name=l112B lab=vss}
T {450 uA follower, M1 density at 250 uA} 1640 5440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 5400 0 0 {name=Mfb1 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 5370 0 0 {name=l113D lab=vdd}
C {devices/lab_pin.sym} 1980 5400 0 0 {name=l113G lab=ga}
C {devices/lab_pin.sym} 2020 5430 0 0 {name=l113S lab=fbs}
C {devices/lab_pin.sym} 2020 5400 0 0 {name=l113B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 5700 0 0 {name=Mfb2 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 5670 0 0 {name=l114D lab=vdd}
C {devices/lab_pin.sym} -20 5700 0 0 {name=l114G lab=ga}
C {devices/lab_pin.sym} 20 5730 0 0 {name=l114S lab=fbs}
C {devices/lab_pin.sym} 20 5700 0 0 {name=l114B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 5700 0 0 {name=Mfb3 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 5670 0 0 {name=l115D lab=vdd}
C {devices/lab_pin.sym} 380 5700 0 0 {name=l115G lab=ga}
C {devices/lab_pin.sym} 420 5730 0 0 {name=l115S lab=fbs}
C {devices/lab_pin.sym} 420 5700 0 0 {name=l115B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 5700 0 0 {name=Mfb4 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 5670 0 0 {name=l116D lab=vdd}
C {devices/lab_pin.sym} 780 5700 0 0 {name=l116G lab=ga}
C {devices/lab_pin.sym} 820 5730 0 0 {name=l116S lab=fbs}
C {devices/lab_pin.sym} 820 5700 0 0 {name=l116B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 5700 0 0 {name=Mfb5 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 5670 0 0 {name=l117D lab=vdd}
C {devices/lab_pin.sym} 1180 5700 0 0 {name=l117G lab=ga}
C {devices/lab_pin.sym} 1220 5730 0 0 {name=l117S lab=fbs}
C {devices/lab_pin.sym} 1220 5700 0 0 {name=l117B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 5700 0 0 {name=Mfb6 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 5670 0 0 {name=l118D lab=vdd}
C {devices/lab_pin.sym} 1580 5700 0 0 {name=l118G lab=ga}
C {devices/lab_pin.sym} 1620 5730 0 0 {name=l118S lab=fbs}
C {devices/lab_pin.sym} 1620 5700 0 0 {name=l118B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 5700 0 0 {name=Mfb7 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 5670 0 0 {name=l119D lab=vdd}
C {devices/lab_pin.sym} 1980 5700 0 0 {name=l119G lab=ga}
C {devices/lab_pin.sym} 2020 5730 0 0 {name=l119S lab=fbs}
C {devices/lab_pin.sym} 2020 5700 0 0 {name=l119B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 6000 0 0 {name=Mfb8 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 5970 0 0 {name=l120D lab=vdd}
C {devices/lab_pin.sym} -20 6000 0 0 {name=l120G lab=ga}
C {devices/lab_pin.sym} 20 6030 0 0 {name=l120S lab=fbs}
C {devices/lab_pin.sym} 20 6000 0 0 {name=l120B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 6000 0 0 {name=Mfb9 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 5970 0 0 {name=l121D lab=vdd}
C {devices/lab_pin.sym} 380 6000 0 0 {name=l121G lab=ga}
C {devices/lab_pin.sym} 420 6030 0 0 {name=l121S lab=fbs}
C {devices/lab_pin.sym} 420 6000 0 0 {name=l121B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 6000 0 0 {name=Mfb10 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 5970 0 0 {name=l122D lab=vdd}
C {devices/lab_pin.sym} 780 6000 0 0 {name=l122G lab=ga}
C {devices/lab_pin.sym} 820 6030 0 0 {name=l122S lab=fbs}
C {devices/lab_pin.sym} 820 6000 0 0 {name=l122B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 6000 0 0 {name=Mfb11 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 5970 0 0 {name=l123D lab=vdd}
C {devices/lab_pin.sym} 1180 6000 0 0 {name=l123G lab=ga}
C {devices/lab_pin.sym} 1220 6030 0 0 {name=l123S lab=fbs}
C {devices/lab_pin.sym} 1220 6000 0 0 {name=l123B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 6000 0 0 {name=Mfb12 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 5970 0 0 {name=l124D lab=vdd}
C {devices/lab_pin.sym} 1580 6000 0 0 {name=l124G lab=ga}
C {devices/lab_pin.sym} 1620 6030 0 0 {name=l124S lab=fbs}
C {devices/lab_pin.sym} 1620 6000 0 0 {name=l124B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 6000 0 0 {name=Mfb13 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 5970 0 0 {name=l125D lab=vdd}
C {devices/lab_pin.sym} 1980 6000 0 0 {name=l125G lab=ga}
C {devices/lab_pin.sym} 2020 6030 0 0 {name=l125S lab=fbs}
C {devices/lab_pin.sym} 2020 6000 0 0 {name=l125B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 6300 0 0 {name=Mfb14 L=0.6 W=100 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 6270 0 0 {name=l126D lab=vdd}
C {devices/lab_pin.sym} -20 6300 0 0 {name=l126G lab=ga}
C {devices/lab_pin.sym} 20 6330 0 0 {name=l126S lab=fbs}
C {devices/lab_pin.sym} 20 6300 0 0 {name=l126B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 6300 0 0 {name=Msw_fb L=0.15 W=100 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 6270 0 0 {name=l127D lab=fbs}
C {devices/lab_pin.sym} 380 6300 0 0 {name=l127G lab=step}
C {devices/lab_pin.sym} 420 6330 0 0 {name=l127S lab=wdump}
C {devices/lab_pin.sym} 420 6300 0 0 {name=l127B lab=vss}
T {source switch: drain switch leaked uA at fast_hot} 440 6340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 6300 0 0 {name=Mss L=1 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 6270 0 0 {name=l128D lab=wdump}
C {devices/lab_pin.sym} 780 6300 0 0 {name=l128G lab=nstep}
C {devices/lab_pin.sym} 820 6330 0 0 {name=l128S lab=vss}
C {devices/lab_pin.sym} 820 6300 0 0 {name=l128B lab=vss}
T {250 uA step sink} 840 6340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 6300 0 0 {name=Msw_ss L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 6270 0 0 {name=l129D lab=nb}
C {devices/lab_pin.sym} 1180 6300 0 0 {name=l129G lab=step}
C {devices/lab_pin.sym} 1220 6330 0 0 {name=l129S lab=nstep}
C {devices/lab_pin.sym} 1220 6300 0 0 {name=l129B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 6300 0 0 {name=Moff_ss L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 6270 0 0 {name=l130D lab=nstep}
C {devices/lab_pin.sym} 1580 6300 0 0 {name=l130G lab=stepb}
C {devices/lab_pin.sym} 1620 6330 0 0 {name=l130S lab=vss}
C {devices/lab_pin.sym} 1620 6300 0 0 {name=l130B lab=vss}
C {devices/capa.sym} 2000 6300 0 0 {name=Cwire_wdump value=10f}
C {devices/lab_pin.sym} 2000 6270 0 0 {name=l131p lab=wdump}
C {devices/lab_pin.sym} 2000 6330 0 0 {name=l131m lab=vss}
T {wire load (estimate)} 2040 6340 0 0 0.2 0.2 {}
