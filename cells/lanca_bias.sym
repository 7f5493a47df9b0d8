v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 80 50 100 50 {}
L 4 80 70 100 70 {}
L 4 80 90 100 90 {}
L 4 80 110 100 110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vdd dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vss dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=en dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=ibn1 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ibn2 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=ibn3 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=ibn4 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=ibp1 dir=out}
B 5 97.5 67.5 102.5 72.5 {name=ibp2 dir=out}
B 5 97.5 87.5 102.5 92.5 {name=ibp3 dir=out}
B 5 97.5 107.5 102.5 112.5 {name=ibp4 dir=out}
T {vdd} -75 -116 0 0 0.2 0.2 {}
T {vss} -75 -96 0 0 0.2 0.2 {}
T {en} -75 -76 0 0 0.2 0.2 {}
T {ibn1} 75 -36 0 1 0.2 0.2 {}
T {ibn2} 75 -16 0 1 0.2 0.2 {}
T {ibn3} 75 4 0 1 0.2 0.2 {}
T {ibn4} 75 24 0 1 0.2 0.2 {}
T {ibp1} 75 44 0 1 0.2 0.2 {}
T {ibp2} 75 64 0 1 0.2 0.2 {}
T {ibp3} 75 84 0 1 0.2 0.2 {}
T {ibp4} 75 104 0 1 0.2 0.2 {}
T {@symname} -80 -160 0 0 0.25 0.25 {}
T {@name} -80 135 0 0 0.2 0.2 {}
