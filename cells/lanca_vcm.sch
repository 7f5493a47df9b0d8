v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=dump}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=ib}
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
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R0 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l2P lab=vdd}
C {devices/lab_pin.sym} 800 30 0 0 {name=l2M lab=rt1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l2B lab=vss}
T {unit 0.35/50: 55 units keep 1 uA or less at fast_hot} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l3P lab=rt1}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l3M lab=rt2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l4P lab=rt2}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l4M lab=rt3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l4B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l5P lab=rt3}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l5M lab=rt4}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l5B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l6P lab=rt4}
C {devices/lab_pin.sym} 0 330 0 0 {name=l6M lab=rt5}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l7P lab=rt5}
C {devices/lab_pin.sym} 400 330 0 0 {name=l7M lab=rt6}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l8P lab=rt6}
C {devices/lab_pin.sym} 800 330 0 0 {name=l8M lab=rt7}
C {devices/lab_pin.sym} 780 300 0 0 {name=l8B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l9P lab=rt7}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l9M lab=rt8}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l9B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l10P lab=rt8}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l10M lab=rt9}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l10B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=R9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l11P lab=rt9}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l11M lab=rt10}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l11B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l12P lab=rt10}
C {devices/lab_pin.sym} 0 630 0 0 {name=l12M lab=rt11}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l13P lab=rt11}
C {devices/lab_pin.sym} 400 630 0 0 {name=l13M lab=rt12}
C {devices/lab_pin.sym} 380 600 0 0 {name=l13B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l14P lab=rt12}
C {devices/lab_pin.sym} 800 630 0 0 {name=l14M lab=rt13}
C {devices/lab_pin.sym} 780 600 0 0 {name=l14B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R13 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l15P lab=rt13}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l15M lab=rt14}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l15B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R14 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l16P lab=rt14}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l16M lab=rt15}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l16B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R15 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l17P lab=rt15}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l17M lab=rt16}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l17B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R16 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l18P lab=rt16}
C {devices/lab_pin.sym} 0 930 0 0 {name=l18M lab=rt17}
C {devices/lab_pin.sym} -20 900 0 0 {name=l18B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R17 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 870 0 0 {name=l19P lab=rt17}
C {devices/lab_pin.sym} 400 930 0 0 {name=l19M lab=rt18}
C {devices/lab_pin.sym} 380 900 0 0 {name=l19B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=R18 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 870 0 0 {name=l20P lab=rt18}
C {devices/lab_pin.sym} 800 930 0 0 {name=l20M lab=rt19}
C {devices/lab_pin.sym} 780 900 0 0 {name=l20B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=R19 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l21P lab=rt19}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l21M lab=rt20}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l21B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=R20 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 870 0 0 {name=l22P lab=rt20}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l22M lab=rt21}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l22B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=R21 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 870 0 0 {name=l23P lab=rt21}
C {devices/lab_pin.sym} 2000 930 0 0 {name=l23M lab=rt22}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l23B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R22 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l24P lab=rt22}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l24M lab=rt23}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l24B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R23 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l25P lab=rt23}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l25M lab=rt24}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l25B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R24 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l26P lab=rt24}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l26M lab=rt25}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l26B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R25 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l27P lab=rt25}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l27M lab=rt26}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l27B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R26 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l28P lab=rt26}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l28M lab=rt27}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l28B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R27 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l29P lab=rt27}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l29M lab=rt28}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l29B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R28 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l30P lab=rt28}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l30M lab=vcm}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l30B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=R29 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l31P lab=vcm}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l31M lab=rb1}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l31B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1500 0 0 {name=R30 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l32P lab=rb1}
C {devices/lab_pin.sym} 800 1530 0 0 {name=l32M lab=rb2}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l32B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=R31 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1470 0 0 {name=l33P lab=rb2}
C {devices/lab_pin.sym} 1200 1530 0 0 {name=l33M lab=rb3}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l33B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=R32 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l34P lab=rb3}
C {devices/lab_pin.sym} 1600 1530 0 0 {name=l34M lab=rb4}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l34B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=R33 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1470 0 0 {name=l35P lab=rb4}
C {devices/lab_pin.sym} 2000 1530 0 0 {name=l35M lab=rb5}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l35B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R34 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l36P lab=rb5}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l36M lab=rb6}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l36B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=R35 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1770 0 0 {name=l37P lab=rb6}
C {devices/lab_pin.sym} 400 1830 0 0 {name=l37M lab=rb7}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l37B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1800 0 0 {name=R36 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1770 0 0 {name=l38P lab=rb7}
C {devices/lab_pin.sym} 800 1830 0 0 {name=l38M lab=rb8}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l38B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=R37 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1770 0 0 {name=l39P lab=rb8}
C {devices/lab_pin.sym} 1200 1830 0 0 {name=l39M lab=rb9}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l39B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1800 0 0 {name=R38 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1770 0 0 {name=l40P lab=rb9}
C {devices/lab_pin.sym} 1600 1830 0 0 {name=l40M lab=rb10}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l40B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1800 0 0 {name=R39 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1770 0 0 {name=l41P lab=rb10}
C {devices/lab_pin.sym} 2000 1830 0 0 {name=l41M lab=rb11}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l41B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=R40 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l42P lab=rb11}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l42M lab=rb12}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l42B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2100 0 0 {name=R41 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2070 0 0 {name=l43P lab=rb12}
C {devices/lab_pin.sym} 400 2130 0 0 {name=l43M lab=rb13}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l43B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 2100 0 0 {name=R42 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2070 0 0 {name=l44P lab=rb13}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l44M lab=rb14}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l44B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=R43 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2070 0 0 {name=l45P lab=rb14}
C {devices/lab_pin.sym} 1200 2130 0 0 {name=l45M lab=rb15}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l45B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=R44 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2070 0 0 {name=l46P lab=rb15}
C {devices/lab_pin.sym} 1600 2130 0 0 {name=l46M lab=rb16}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l46B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2100 0 0 {name=R45 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 2070 0 0 {name=l47P lab=rb16}
C {devices/lab_pin.sym} 2000 2130 0 0 {name=l47M lab=rb17}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l47B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R46 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l48P lab=rb17}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l48M lab=rb18}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l48B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=R47 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l49P lab=rb18}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l49M lab=rb19}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l49B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 2400 0 0 {name=R48 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l50P lab=rb19}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l50M lab=rb20}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l50B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 2400 0 0 {name=R49 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l51P lab=rb20}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l51M lab=rb21}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l51B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=R50 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l52P lab=rb21}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l52M lab=rb22}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l52B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2400 0 0 {name=R51 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l53P lab=rb22}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l53M lab=rb23}
C {devices/lab_pin.sym} 1980 2400 0 0 {name=l53B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2700 0 0 {name=R52 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l54P lab=rb23}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l54M lab=rb24}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l54B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 2700 0 0 {name=R53 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 2670 0 0 {name=l55P lab=rb24}
C {devices/lab_pin.sym} 400 2730 0 0 {name=l55M lab=rb25}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l55B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 2700 0 0 {name=R54 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l56P lab=rb25}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l56M lab=rbot}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l56B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2700 0 0 {name=Mren L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l57D lab=rbot}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l57G lab=en}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l57S lab=vss}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l57B lab=vss}
T {divider off when idle} 1240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2700 0 0 {name=Cf W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2670 0 0 {name=l58c0 lab=vcm}
C {devices/lab_pin.sym} 1600 2730 0 0 {name=l58c1 lab=vss}
T {10 pF: tap noise filtered near 20 kHz} 1640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2700 0 0 {name=Mib0 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 2730 0 0 {name=l59D lab=ib}
C {devices/lab_pin.sym} 1980 2700 0 0 {name=l59G lab=ib}
C {devices/lab_pin.sym} 2020 2670 0 0 {name=l59S lab=vdd}
C {devices/lab_pin.sym} 2020 2700 0 0 {name=l59B lab=vdd}
T {unit pfet 1/8 at 0.25 uA} 2040 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3000 0 0 {name=Mib1 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l60D lab=ib}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l60G lab=ib}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l60S lab=vdd}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l60B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3000 0 0 {name=Mib2 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3030 0 0 {name=l61D lab=ib}
C {devices/lab_pin.sym} 380 3000 0 0 {name=l61G lab=ib}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l61S lab=vdd}
C {devices/lab_pin.sym} 420 3000 0 0 {name=l61B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3000 0 0 {name=Mib3 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3030 0 0 {name=l62D lab=ib}
C {devices/lab_pin.sym} 780 3000 0 0 {name=l62G lab=ib}
C {devices/lab_pin.sym} 820 2970 0 0 {name=l62S lab=vdd}
C {devices/lab_pin.sym} 820 3000 0 0 {name=l62B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3000 0 0 {name=Mpen L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l63D lab=ib}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l63G lab=enb}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l63S lab=pb}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l63B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3000 0 0 {name=Mpoff L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3030 0 0 {name=l64D lab=pb}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l64G lab=en}
C {devices/lab_pin.sym} 1620 2970 0 0 {name=l64S lab=vdd}
C {devices/lab_pin.sym} 1620 3000 0 0 {name=l64B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3000 0 0 {name=Mnref0 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 3030 0 0 {name=l65D lab=nb}
C {devices/lab_pin.sym} 1980 3000 0 0 {name=l65G lab=pb}
C {devices/lab_pin.sym} 2020 2970 0 0 {name=l65S lab=vdd}
C {devices/lab_pin.sym} 2020 3000 0 0 {name=l65B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3300 0 0 {name=Mnref1 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l66D lab=nb}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l66G lab=pb}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l66S lab=vdd}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l66B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3300 0 0 {name=Mnd0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3270 0 0 {name=l67D lab=nb}
C {devices/lab_pin.sym} 380 3300 0 0 {name=l67G lab=nb}
C {devices/lab_pin.sym} 420 3330 0 0 {name=l67S lab=vss}
C {devices/lab_pin.sym} 420 3300 0 0 {name=l67B lab=vss}
T {unit nfet 1/20} 440 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3300 0 0 {name=Mnd1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3270 0 0 {name=l68D lab=nb}
C {devices/lab_pin.sym} 780 3300 0 0 {name=l68G lab=nb}
C {devices/lab_pin.sym} 820 3330 0 0 {name=l68S lab=vss}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l68B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3300 0 0 {name=Mnoff L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3270 0 0 {name=l69D lab=nb}
C {devices/lab_pin.sym} 1180 3300 0 0 {name=l69G lab=enb}
C {devices/lab_pin.sym} 1220 3330 0 0 {name=l69S lab=vss}
C {devices/lab_pin.sym} 1220 3300 0 0 {name=l69B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3300 0 0 {name=Mhsrc0 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3330 0 0 {name=l70D lab=hn}
C {devices/lab_pin.sym} 1580 3300 0 0 {name=l70G lab=pb}
C {devices/lab_pin.sym} 1620 3270 0 0 {name=l70S lab=vdd}
C {devices/lab_pin.sym} 1620 3300 0 0 {name=l70B lab=vdd}
T {0.5 uA} 1640 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3300 0 0 {name=Mhsrc1 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 3330 0 0 {name=l71D lab=hn}
C {devices/lab_pin.sym} 1980 3300 0 0 {name=l71G lab=pb}
C {devices/lab_pin.sym} 2020 3270 0 0 {name=l71S lab=vdd}
C {devices/lab_pin.sym} 2020 3300 0 0 {name=l71B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3600 0 0 {name=Mpin L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l72D lab=vss}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l72G lab=drv}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l72S lab=hn}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l72B lab=hn}
T {level shift up, own well} 40 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3600 0 0 {name=Mnin L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3570 0 0 {name=l73D lab=vdd}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l73G lab=drv}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l73S lab=ln}
C {devices/lab_pin.sym} 420 3600 0 0 {name=l73B lab=vss}
T {level shift down} 440 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3600 0 0 {name=Mlsnk0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3570 0 0 {name=l74D lab=ln}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l74G lab=nb}
C {devices/lab_pin.sym} 820 3630 0 0 {name=l74S lab=vss}
C {devices/lab_pin.sym} 820 3600 0 0 {name=l74B lab=vss}
T {0.5 uA} 840 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3600 0 0 {name=Mlsnk1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 0 {name=l75D lab=ln}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l75G lab=nb}
C {devices/lab_pin.sym} 1220 3630 0 0 {name=l75S lab=vss}
C {devices/lab_pin.sym} 1220 3600 0 0 {name=l75B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 3600 0 0 {name=Mnout0 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3570 0 0 {name=l76D lab=vdd}
C {devices/lab_pin.sym} 1580 3600 0 0 {name=l76G lab=hn}
C {devices/lab_pin.sym} 1620 3630 0 0 {name=l76S lab=dump}
C {devices/lab_pin.sym} 1620 3600 0 0 {name=l76B lab=vss}
T {4 x the level shifters: 2 uA quiescent} 1640 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 3600 0 0 {name=Mnout1 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 3570 0 0 {name=l77D lab=vdd}
C {devices/lab_pin.sym} 1980 3600 0 0 {name=l77G lab=hn}
C {devices/lab_pin.sym} 2020 3630 0 0 {name=l77S lab=dump}
C {devices/lab_pin.sym} 2020 3600 0 0 {name=l77B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3900 0 0 {name=Mnout2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3870 0 0 {name=l78D lab=vdd}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l78G lab=hn}
C {devices/lab_pin.sym} 20 3930 0 0 {name=l78S lab=dump}
C {devices/lab_pin.sym} 20 3900 0 0 {name=l78B lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 3900 0 0 {name=Mnout3 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3870 0 0 {name=l79D lab=vdd}
C {devices/lab_pin.sym} 380 3900 0 0 {name=l79G lab=hn}
C {devices/lab_pin.sym} 420 3930 0 0 {name=l79S lab=dump}
C {devices/lab_pin.sym} 420 3900 0 0 {name=l79B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 3900 0 0 {name=Mpout0 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3930 0 0 {name=l80D lab=vss}
C {devices/lab_pin.sym} 780 3900 0 0 {name=l80G lab=ln}
C {devices/lab_pin.sym} 820 3870 0 0 {name=l80S lab=dump}
C {devices/lab_pin.sym} 820 3900 0 0 {name=l80B lab=dump}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 3900 0 0 {name=Mpout1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3930 0 0 {name=l81D lab=vss}
C {devices/lab_pin.sym} 1180 3900 0 0 {name=l81G lab=ln}
C {devices/lab_pin.sym} 1220 3870 0 0 {name=l81S lab=dump}
C {devices/lab_pin.sym} 1220 3900 0 0 {name=l81B lab=dump}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3900 0 0 {name=Mpout2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3930 0 0 {name=l82D lab=vss}
C {devices/lab_pin.sym} 1580 3900 0 0 {name=l82G lab=ln}
C {devices/lab_pin.sym} 1620 3870 0 0 {name=l82S lab=dump}
C {devices/lab_pin.sym} 1620 3900 0 0 {name=l82B lab=dump}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 3900 0 0 {name=Mpout3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 3930 0 0 {name=l83D lab=vss}
C {devices/lab_pin.sym} 1980 3900 0 0 {name=l83G lab=ln}
C {devices/lab_pin.sym} 2020 3870 0 0 {name=l83S lab=dump}
C {devices/lab_pin.sym} 2020 3900 0 0 {name=l83B lab=dump}
C {devices/capa.sym} 0 4200 0 0 {name=Cwire_dump value=20f}
C {devices/lab_pin.sym} 0 4170 0 0 {name=l84p lab=dump}
C {devices/lab_pin.sym} 0 4230 0 0 {name=l84m lab=vss}
T {wire load (estimate)} 40 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 4500 0 0 {name=Mea0 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 4470 0 0 {name=lMea0D lab=ed}
C {devices/lab_pin.sym} -20 4500 0 0 {name=lMea0G lab=vcm}
C {devices/lab_pin.sym} 20 4530 0 0 {name=lMea0S lab=et}
C {devices/lab_pin.sym} 20 4500 0 0 {name=lMea0B lab=vss}
T {error amp pair 4/4: LVT for headroom at vcm} 40 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 4500 0 0 {name=Mea1 L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 4470 0 0 {name=lMea1D lab=drv}
C {devices/lab_pin.sym} 380 4500 0 0 {name=lMea1G lab=dump}
C {devices/lab_pin.sym} 420 4530 0 0 {name=lMea1S lab=et}
C {devices/lab_pin.sym} 420 4500 0 0 {name=lMea1B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 4500 0 0 {name=Mel0 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 4530 0 0 {name=lMel0D lab=ed}
C {devices/lab_pin.sym} 780 4500 0 0 {name=lMel0G lab=ed}
C {devices/lab_pin.sym} 820 4470 0 0 {name=lMel0S lab=vdd}
C {devices/lab_pin.sym} 820 4500 0 0 {name=lMel0B lab=vdd}
T {load 2/8: long for gain} 840 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 4500 0 0 {name=Mel1 L=8 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 4530 0 0 {name=lMel1D lab=drv}
C {devices/lab_pin.sym} 1180 4500 0 0 {name=lMel1G lab=ed}
C {devices/lab_pin.sym} 1220 4470 0 0 {name=lMel1S lab=vdd}
C {devices/lab_pin.sym} 1220 4500 0 0 {name=lMel1B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4500 0 0 {name=Met0 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 4470 0 0 {name=lMet0D lab=et}
C {devices/lab_pin.sym} 1580 4500 0 0 {name=lMet0G lab=nb}
C {devices/lab_pin.sym} 1620 4530 0 0 {name=lMet0S lab=vss}
C {devices/lab_pin.sym} 1620 4500 0 0 {name=lMet0B lab=vss}
T {tail 0.5 uA} 1640 4540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 4500 0 0 {name=Met1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 4470 0 0 {name=lMet1D lab=et}
C {devices/lab_pin.sym} 1980 4500 0 0 {name=lMet1G lab=nb}
C {devices/lab_pin.sym} 2020 4530 0 0 {name=lMet1S lab=vss}
C {devices/lab_pin.sym} 2020 4500 0 0 {name=lMet1B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 4800 0 0 {name=Mdoff L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4830 0 0 {name=lMdoffD lab=drv}
C {devices/lab_pin.sym} -20 4800 0 0 {name=lMdoffG lab=en}
C {devices/lab_pin.sym} 20 4770 0 0 {name=lMdoffS lab=vdd}
C {devices/lab_pin.sym} 20 4800 0 0 {name=lMdoffB lab=vdd}
T {drive high when off} 40 4840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 4800 0 0 {name=Cc W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 4770 0 0 {name=lCcc0 lab=drv}
C {devices/lab_pin.sym} 400 4830 0 0 {name=lCcc1 lab=vss}
T {0.8 pF: dominant pole near 1 MHz} 440 4840 0 0 0.2 0.2 {}
