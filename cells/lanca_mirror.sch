v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=min}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=range}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=ib}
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
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=xi_rngp L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l2D lab=rangeb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l2G lab=range}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l2S lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l2B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=xi_rngn L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l3D lab=rangeb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3G lab=range}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l3S lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mib0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l4D lab=ib}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l4G lab=ib}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l4S lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l4B lab=vss}
T {unit nfet 1/20, 8 units at 1 uA} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mib1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l5D lab=ib}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l5G lab=ib}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l5S lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l5B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mib2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l6D lab=ib}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6G lab=ib}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6S lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l6B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mib3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l7D lab=ib}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7G lab=ib}
C {devices/lab_pin.sym} 420 330 0 0 {name=l7S lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l7B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mib4 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l8D lab=ib}
C {devices/lab_pin.sym} 780 300 0 0 {name=l8G lab=ib}
C {devices/lab_pin.sym} 820 330 0 0 {name=l8S lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l8B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mib5 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l9D lab=ib}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l9G lab=ib}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l9S lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l9B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=Mib6 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l10D lab=ib}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l10G lab=ib}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l10S lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l10B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=Mib7 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l11D lab=ib}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l11G lab=ib}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l11S lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l11B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Men L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l12D lab=ib}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12G lab=en}
C {devices/lab_pin.sym} 20 630 0 0 {name=l12S lab=nb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mdis L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l13D lab=nb}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13G lab=enb}
C {devices/lab_pin.sym} 420 630 0 0 {name=l13S lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l13B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Msw_nbr L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l14D lab=nb}
C {devices/lab_pin.sym} 780 600 0 0 {name=l14G lab=rangeb}
C {devices/lab_pin.sym} 820 630 0 0 {name=l14S lab=nbr}
C {devices/lab_pin.sym} 820 600 0 0 {name=l14B lab=vss}
T {pedestal units for range 0 only} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=Moff_nbr L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l15D lab=nbr}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l15G lab=range}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l15S lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l15B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=Mcref0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l17D lab=vc}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l17G lab=nb}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l17S lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l17B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mcref1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l18D lab=vc}
C {devices/lab_pin.sym} -20 900 0 0 {name=l18G lab=nb}
C {devices/lab_pin.sym} 20 930 0 0 {name=l18S lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l18B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=Mcref2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l19D lab=vc}
C {devices/lab_pin.sym} 380 900 0 0 {name=l19G lab=nb}
C {devices/lab_pin.sym} 420 930 0 0 {name=l19S lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l19B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=Mcref3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l20D lab=vc}
C {devices/lab_pin.sym} 780 900 0 0 {name=l20G lab=nb}
C {devices/lab_pin.sym} 820 930 0 0 {name=l20S lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l20B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=Mcref4 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l21D lab=vc}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l21G lab=nb}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l21S lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l21B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=Mcref5 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l22D lab=vc}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l22G lab=nb}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l22S lab=vss}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l22B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=Mcref6 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l23D lab=vc}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l23G lab=nb}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l23S lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l23B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mcref7 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l24D lab=vc}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l24G lab=nb}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l24S lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l24B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=Mcb0 L=12 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l25D lab=vc}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l25G lab=vc}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l25S lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l25B lab=vdd}
T {1/12 at 1 uA: vdd - vc 1.04 to 1.23 V, room for the 16/64 units at every corner} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Mcoff L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l28D lab=vc}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l28G lab=en}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l28S lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l28B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=Msw_vcr L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l29D lab=vc}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l29G lab=range}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l29S lab=vcr}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l29B lab=vss}
T {range 1 input units off at cascode and gate. NMOS 1/0.5, because vc falls to 0.47 V at slow_cold} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Moff_vcr L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l30D lab=vcr}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l30G lab=range}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l30S lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l30B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Mmoff L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l31D lab=min}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l31G lab=en}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l31S lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l31B lab=vdd}
T {idle: M1 current from this switch} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=Mc0 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l33D lab=min}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l33G lab=vc}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l33S lab=a0}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l33B lab=vdd}
T {low-voltage cascode} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=Mc1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l35D lab=min}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l35G lab=vcr}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l35S lab=a1}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l35B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=Mc2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l37D lab=min}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l37G lab=vcr}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l37S lab=a2}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l37B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=Mc3 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l39D lab=min}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l39G lab=vcr}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l39S lab=a3}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l39B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=Mco L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l41D lab=out}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l41G lab=vc}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l41S lab=ao}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l41B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=Mped0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l44D lab=pd}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l44G lab=nb}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l44S lab=vss}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l44B lab=vss}
T {pedestal 1 uA or 2.5/4 uA, L 20u, cascoded} 840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=Mped1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l45D lab=pd}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l45G lab=nb}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l45S lab=vss}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l45B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=Mped2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l46D lab=pd}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l46G lab=nb}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l46S lab=vss}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l46B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=Mped3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l47D lab=pd}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l47G lab=nb}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l47S lab=vss}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l47B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=Mped4 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l48D lab=pd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l48G lab=nb}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l48S lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l48B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=Mpedr0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l49D lab=pd}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l49G lab=nbr}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l49S lab=vss}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l49B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=Mpedr1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l50D lab=pd}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l50G lab=nbr}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l50S lab=vss}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l50B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=Mpedr2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l51D lab=pd}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l51G lab=nbr}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l51S lab=vss}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l51B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2700 0 0 {name=Msw_gr L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l52D lab=gr}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l52G lab=rangeb}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l52S lab=min}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l52B lab=vdd}
T {switch, no DC current: small} 40 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=Moff_gr L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l53D lab=gr}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l53G lab=range}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l53S lab=vdd}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l53B lab=vdd}
T {range 0: gates at vdd, off LVT cascodes leaked 9 nA at fast_hot} 440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2700 0 0 {name=Mpc L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l54D lab=out}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l54G lab=vpc}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l54S lab=pd}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l54B lab=vss}
T {pedestal cascode 4/1 LVT: 0.37 V across it at slow_cold} 1240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2700 0 0 {name=Mpbp L=12 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2730 0 0 {name=l55D lab=vpc}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l55G lab=vc}
C {devices/lab_pin.sym} 1620 2670 0 0 {name=l55S lab=vdd}
C {devices/lab_pin.sym} 1620 2700 0 0 {name=l55B lab=vdd}
T {1/12 copy of Mcb0: 1 uA into the stack} 1640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3000 0 0 {name=Mpu L=1 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l56D lab=vpc}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l56G lab=vpc}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l56S lab=pl}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l56B lab=vss}
T {matched to Mpc: pd sits one Mpl Vgs up} 40 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3000 0 0 {name=Mpl L=5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l57D lab=pl}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l57G lab=pl}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l57S lab=vss}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l57B lab=vss}
T {one conveyor aux unit 40/5 at 1 uA: pd follows WE, like the bias sink drain} 440 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3300 0 0 {name=Mm0a L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3330 0 0 {name=lmm0aD lab=a0}
C {devices/lab_pin.sym} -20 3300 0 0 {name=lmm0aG lab=min}
C {devices/lab_pin.sym} 20 3270 0 0 {name=lmm0aS lab=s0a}
C {devices/lab_pin.sym} 20 3300 0 0 {name=lmm0aB lab=vdd}
T {unit, four 16/16 LVT in series (16/64): L 64u keeps the mismatch bend small} 40 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3600 0 0 {name=Mm0b L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 0 {name=lmm0bD lab=s0a}
C {devices/lab_pin.sym} -20 3600 0 0 {name=lmm0bG lab=min}
C {devices/lab_pin.sym} 20 3570 0 0 {name=lmm0bS lab=s0b}
C {devices/lab_pin.sym} 20 3600 0 0 {name=lmm0bB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3900 0 0 {name=Mm0c L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3930 0 0 {name=lmm0cD lab=s0b}
C {devices/lab_pin.sym} -20 3900 0 0 {name=lmm0cG lab=min}
C {devices/lab_pin.sym} 20 3870 0 0 {name=lmm0cS lab=s0c}
C {devices/lab_pin.sym} 20 3900 0 0 {name=lmm0cB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 4200 0 0 {name=Mm0d L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4230 0 0 {name=lmm0dD lab=s0c}
C {devices/lab_pin.sym} -20 4200 0 0 {name=lmm0dG lab=min}
C {devices/lab_pin.sym} 20 4170 0 0 {name=lmm0dS lab=vdd}
C {devices/lab_pin.sym} 20 4200 0 0 {name=lmm0dB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3300 0 0 {name=Mm1a L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3330 0 0 {name=lmm1aD lab=a1}
C {devices/lab_pin.sym} 380 3300 0 0 {name=lmm1aG lab=gr}
C {devices/lab_pin.sym} 420 3270 0 0 {name=lmm1aS lab=s1a}
C {devices/lab_pin.sym} 420 3300 0 0 {name=lmm1aB lab=vdd}
T {range 1 input unit, four 16/16 LVT in series} 440 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3600 0 0 {name=Mm1b L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3630 0 0 {name=lmm1bD lab=s1a}
C {devices/lab_pin.sym} 380 3600 0 0 {name=lmm1bG lab=gr}
C {devices/lab_pin.sym} 420 3570 0 0 {name=lmm1bS lab=s1b}
C {devices/lab_pin.sym} 420 3600 0 0 {name=lmm1bB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3900 0 0 {name=Mm1c L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3930 0 0 {name=lmm1cD lab=s1b}
C {devices/lab_pin.sym} 380 3900 0 0 {name=lmm1cG lab=gr}
C {devices/lab_pin.sym} 420 3870 0 0 {name=lmm1cS lab=s1c}
C {devices/lab_pin.sym} 420 3900 0 0 {name=lmm1cB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 4200 0 0 {name=Mm1d L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 4230 0 0 {name=lmm1dD lab=s1c}
C {devices/lab_pin.sym} 380 4200 0 0 {name=lmm1dG lab=gr}
C {devices/lab_pin.sym} 420 4170 0 0 {name=lmm1dS lab=vdd}
C {devices/lab_pin.sym} 420 4200 0 0 {name=lmm1dB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3300 0 0 {name=Mm2a L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3330 0 0 {name=lmm2aD lab=a2}
C {devices/lab_pin.sym} 780 3300 0 0 {name=lmm2aG lab=gr}
C {devices/lab_pin.sym} 820 3270 0 0 {name=lmm2aS lab=s2a}
C {devices/lab_pin.sym} 820 3300 0 0 {name=lmm2aB lab=vdd}
T {range 1 input unit, four 16/16 LVT in series} 840 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3600 0 0 {name=Mm2b L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3630 0 0 {name=lmm2bD lab=s2a}
C {devices/lab_pin.sym} 780 3600 0 0 {name=lmm2bG lab=gr}
C {devices/lab_pin.sym} 820 3570 0 0 {name=lmm2bS lab=s2b}
C {devices/lab_pin.sym} 820 3600 0 0 {name=lmm2bB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3900 0 0 {name=Mm2c L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3930 0 0 {name=lmm2cD lab=s2b}
C {devices/lab_pin.sym} 780 3900 0 0 {name=lmm2cG lab=gr}
C {devices/lab_pin.sym} 820 3870 0 0 {name=lmm2cS lab=s2c}
C {devices/lab_pin.sym} 820 3900 0 0 {name=lmm2cB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 4200 0 0 {name=Mm2d L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 4230 0 0 {name=lmm2dD lab=s2c}
C {devices/lab_pin.sym} 780 4200 0 0 {name=lmm2dG lab=gr}
C {devices/lab_pin.sym} 820 4170 0 0 {name=lmm2dS lab=vdd}
C {devices/lab_pin.sym} 820 4200 0 0 {name=lmm2dB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3300 0 0 {name=Mm3a L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3330 0 0 {name=lmm3aD lab=a3}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=lmm3aG lab=gr}
C {devices/lab_pin.sym} 1220 3270 0 0 {name=lmm3aS lab=s3a}
C {devices/lab_pin.sym} 1220 3300 0 0 {name=lmm3aB lab=vdd}
T {range 1 input unit, four 16/16 LVT in series} 1240 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3600 0 0 {name=Mm3b L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3630 0 0 {name=lmm3bD lab=s3a}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=lmm3bG lab=gr}
C {devices/lab_pin.sym} 1220 3570 0 0 {name=lmm3bS lab=s3b}
C {devices/lab_pin.sym} 1220 3600 0 0 {name=lmm3bB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3900 0 0 {name=Mm3c L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3930 0 0 {name=lmm3cD lab=s3b}
C {devices/lab_pin.sym} 1180 3900 0 0 {name=lmm3cG lab=gr}
C {devices/lab_pin.sym} 1220 3870 0 0 {name=lmm3cS lab=s3c}
C {devices/lab_pin.sym} 1220 3900 0 0 {name=lmm3cB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 4200 0 0 {name=Mm3d L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 4230 0 0 {name=lmm3dD lab=s3c}
C {devices/lab_pin.sym} 1180 4200 0 0 {name=lmm3dG lab=gr}
C {devices/lab_pin.sym} 1220 4170 0 0 {name=lmm3dS lab=vdd}
C {devices/lab_pin.sym} 1220 4200 0 0 {name=lmm3dB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3300 0 0 {name=Mmoa L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3330 0 0 {name=lmmoaD lab=ao}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=lmmoaG lab=min}
C {devices/lab_pin.sym} 1620 3270 0 0 {name=lmmoaS lab=soa}
C {devices/lab_pin.sym} 1620 3300 0 0 {name=lmmoaB lab=vdd}
T {output unit, four 16/16 LVT in series} 1640 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3600 0 0 {name=Mmob L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3630 0 0 {name=lmmobD lab=soa}
C {devices/lab_pin.sym} 1580 3600 0 0 {name=lmmobG lab=min}
C {devices/lab_pin.sym} 1620 3570 0 0 {name=lmmobS lab=sob}
C {devices/lab_pin.sym} 1620 3600 0 0 {name=lmmobB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3900 0 0 {name=Mmoc L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3930 0 0 {name=lmmocD lab=sob}
C {devices/lab_pin.sym} 1580 3900 0 0 {name=lmmocG lab=min}
C {devices/lab_pin.sym} 1620 3870 0 0 {name=lmmocS lab=soc}
C {devices/lab_pin.sym} 1620 3900 0 0 {name=lmmocB lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 4200 0 0 {name=Mmod L=16 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 4230 0 0 {name=lmmodD lab=soc}
C {devices/lab_pin.sym} 1580 4200 0 0 {name=lmmodG lab=min}
C {devices/lab_pin.sym} 1620 4170 0 0 {name=lmmodS lab=vdd}
C {devices/lab_pin.sym} 1620 4200 0 0 {name=lmmodB lab=vdd}
