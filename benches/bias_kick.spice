LANCA bias generator loop kicked out of vgp
.param tkick=1u
.param tstop={tkick + 4u}

vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibn1 ibn2 ibn3 ibn4 ibp1 ibp2 ibp3 ibp4 lanca_bias

* BLOCK DIODE LOADS
xdn1 ibn1 ibn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2 ibn2 ibn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3 ibn3 ibn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn4 ibn4 ibn4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp1 ibp1 ibp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2 ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp3 ibp3 ibp3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp4 ibp4 ibp4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS (ESTIMATES)
cwire_ibn1 ibn1 0 40f
cwire_ibn2 ibn2 0 40f
cwire_ibn3 ibn3 0 40f
cwire_ibn4 ibn4 0 40f
cwire_ibp1 ibp1 0 40f
cwire_ibp2 ibp2 0 40f
cwire_ibp3 ibp3 0 40f
cwire_ibp4 ibp4 0 40f

* KICK
* The cell has no pin on vgp, so the source connects to the inner node by its flattened name.
ikick xbias.vgp vdd pulse(0 100n {tkick} 2n 2n 20n 1)

* The bench keeps trapezoidal integration, which adds no numerical damping to a ring.
.tran 1n {tstop} 0 1n

.control
run
wrdata bias_kick.txt v(xbias.vgp)
.endc
.end
