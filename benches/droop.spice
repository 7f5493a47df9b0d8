* LANCA droop of the held setpoint, keeper on, no clock

* ngspice puts gmin across every junction, and 1 pS alone would read as tens of mV/s on 50 pF.
.options gmin=1e-16 abstol=1e-16

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iiba 0 iba 1u
riba 0 iba 100meg
iibk ibk 0 1u
ribk ibk 0 100meg

* SETPOINT
vv1 v1s 0 0.65
rv1 v1s v1 1k
vv2 v2s 0 0.85
rv2 v2s v2 1k

* CONTROLS
* V2 is sampled at 100 us and held, with the control amplifier at hold bias.
vsel sela 0 {vdd}
vtrack tracka 0 pwl 0 {vdd} 100u {vdd} 100.005u 0
vbyp bypa 0 {vdd}
vkeep keepa 0 {vdd}
vstep stepa 0 0
vhold holda 0 {vdd}
xbsel sela 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbtrack tracka 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbbyp bypa 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2
xbkeep keepa 0 0 vdd vdd keepen sky130_fd_sc_hd__buf_2
xbstep stepa 0 0 vdd vdd step sky130_fd_sc_hd__buf_2
xbhold holda 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* HOLD PATH, KEEPER AND CONTROL AMPLIFIER
xhp vdd 0 v1 v2 sel track byp vhold keep we wdump lanca_holdpath
xkp vdd 0 vhold keep keepen ibk lanca_keeper
xca vdd 0 vhold re re step hold iba lanca_ctrlamp

* WORKING ELECTRODE AND CELL
* WE is held at 0.45 V through the bypass switch in place of the conveyor.
vwd wdump 0 0.45
rs re x 100
cdl x we 100n

.tran 10u 51.2m 0 20u

.control
run
wrdata droop.txt v(vhold)
.endc

.end
