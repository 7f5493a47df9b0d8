v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=v1}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=v2}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=sel}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=track}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=byp}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=vhold}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=keep}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=we}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=wdump}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MISP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0S lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0G lab=sel}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0D lab=selb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l0B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MISN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l1D lab=selb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1G lab=sel}
C {devices/lab_pin.sym} 420 30 0 0 {name=l1S lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l1B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MITP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l2S lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l2G lab=track}
C {devices/lab_pin.sym} 820 30 0 0 {name=l2D lab=trackb}
C {devices/lab_pin.sym} 820 0 0 0 {name=l2B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MITN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l3D lab=trackb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l3G lab=track}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l3S lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l3B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MS1N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l4D lab=s}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l4G lab=selb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l4S lab=v1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l4B lab=vss}
T {V1 select, sel=0} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MS1P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l5S lab=v1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l5G lab=sel}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l5D lab=s}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l5B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS2N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l6D lab=s}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6G lab=sel}
C {devices/lab_pin.sym} 20 330 0 0 {name=l6S lab=v2}
C {devices/lab_pin.sym} 20 300 0 0 {name=l6B lab=vss}
T {V2 select, sel=1} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MS2P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l7S lab=v2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l7G lab=selb}
C {devices/lab_pin.sym} 420 330 0 0 {name=l7D lab=s}
C {devices/lab_pin.sym} 420 300 0 0 {name=l7B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MSAN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l8D lab=m}
C {devices/lab_pin.sym} 780 300 0 0 {name=l8G lab=track}
C {devices/lab_pin.sym} 820 330 0 0 {name=l8S lab=s}
C {devices/lab_pin.sym} 820 300 0 0 {name=l8B lab=vss}
T {Sa} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MSAP L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l9S lab=s}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l9G lab=trackb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l9D lab=m}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l9B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MSB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l10S lab=m}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l10G lab=trackb}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l10D lab=vhold}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l10B lab=m}
T {Sb: LVT PMOS, own n-well on m, so every junction on vhold sees only the keeper offset} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MSCN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l11D lab=m}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l11G lab=trackb}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l11S lab=keep}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l11B lab=vss}
T {Sc} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MSCP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l12S lab=keep}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12G lab=track}
C {devices/lab_pin.sym} 20 630 0 0 {name=l12D lab=m}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12B lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=CHOLD model=cap_mim_m3_1 W=157 L=157 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l13c0 lab=vhold}
C {devices/lab_pin.sym} 400 630 0 0 {name=l13c1 lab=we}
T {Chold 50 pF to WE, so the loop holds E: droop 2 mV/s is 100 fA} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MBYP L=0.15 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l14D lab=we}
C {devices/lab_pin.sym} 780 600 0 0 {name=l14G lab=byp}
C {devices/lab_pin.sym} 820 630 0 0 {name=l14S lab=wdump}
C {devices/lab_pin.sym} 820 600 0 0 {name=l14B lab=vss}
T {bypass: W 80 for 450 uA of step current at WE up to 0.55 V} 840 640 0 0 0.2 0.2 {}
