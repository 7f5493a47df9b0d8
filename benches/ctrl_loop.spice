* LANCA control loop gain through the cell and with the electrode open

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iibc 0 ibc 1u
ribc 0 ibc 100meg
iibo 0 ibo 1u
ribo 0 ibo 100meg

* SETPOINT
vv1 v1s 0 0.65
rv1 v1s v1 1k
vv2 v2s 0 0.85
rv2 v2s v2 1k

* CONTROLS
vsel sela 0 0
vtrack tracka 0 {vdd}
vbyp bypa 0 {vdd}
vstep stepa 0 {vdd}
vhold holda 0 0
xbsel sela 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbtrack tracka 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbbyp bypa 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2
xbstep stepa 0 0 vdd vdd step sky130_fd_sc_hd__buf_2
xbhold holda 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2

* HOLD PATH
* WE is held at 0.45 V through the bypass switch.
xhp vdd 0 v1 v2 sel track byp vhold keep we wdump lanca_holdpath
xkp vdd 0 vhold keep track ibk lanca_keeper
iibk ibk 0 1u
ribk ibk 0 100meg
vwd wdump 0 0.45

* LOOP THROUGH THE CELL
* The loop is broken at the inverting input, a gate: DC through the inductor, AC through the capacitor.
xac vdd 0 vhold innc rec step hold ibc lanca_ctrlamp
lbc rec innc 1e9
cbc innc injc 1
vinjc injc 0 dc 0 ac 1
rs rec x 100
cdl x we {cdl}
ired x we 0.25u

* LOOP WITH THE ELECTRODE OPEN
xao vdd 0 vhold inno reo step hold ibo lanca_ctrlamp
lbo reo inno 1e9
cbo inno injo 1
vinjo injo 0 dc 0 ac 1
cpad reo 0 5p

.control
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
foreach mode 1 2 3
  alter vstep dc = 0
  alter vhold dc = 0
  set bias = idle
  if $mode = 1
    alter vstep dc = $vhigh
    set bias = step
  end
  if $mode = 2
    alter vhold dc = $vhigh
    set bias = hold
  end
  ac dec 40 1 1g
  let tc = -v(rec)/v(innc)
  let to = -v(reo)/v(inno)
  let tcdb = db(tc)
  let tcph = 180/pi*cph(tc)
  let todb = db(to)
  let toph = 180/pi*cph(to)
  meas ac fuc when tcdb=0 fall=1
  meas ac phc find tcph when tcdb=0 fall=1
  meas ac fuo when todb=0 fall=1
  meas ac pho find toph when todb=0 fall=1
  let pm = 180 + phc
  echo "$bias bias with the cell: unity gain $&fuc Hz"
  echo "pm_deg = $&pm"
  let pm = 180 + pho
  echo "$bias bias, electrode open: unity gain $&fuo Hz"
  echo "pm_deg = $&pm"
end
.endc

.end
