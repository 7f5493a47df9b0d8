* LANCA keeper loop gain driving the tri-switch middle node

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iibk ibk 0 1u
ribk ibk 0 100meg

* SETPOINT
vv1 v1s 0 0.65
rv1 v1s v1 1k
vv2 v2s 0 0.85
rv2 v2s v2 1k

* CONTROLS
* Holding: Sa and Sb open, Sc closed, keeper on.
vsel sela 0 0
vtrack tracka 0 0
vbyp bypa 0 {vdd}
vkeep keepa 0 {vdd}
xbsel sela 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbtrack tracka 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbbyp bypa 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2
xbkeep keepa 0 0 vdd vdd keepen sky130_fd_sc_hd__buf_2

* HOLD PATH AND KEEPER
* The held node is driven by the test source, which stands for the charge on Chold.
xhp vdd 0 v1 v2 sel track byp vhold keep we wdump lanca_holdpath
xkp vdd 0 vhold keep keepen ibk lanca_keeper
vheld vhold 0 dc 0.65 ac 1
vwd wdump 0 0.45
rwe we 0 1meg

* LOOP
* The keeper's feedback is inside the cell, so the loop gain of its unity follower is taken from
* the closed-loop response H = v(keep)/v(vhold) as T = H/(1-H).
.control
foreach level 0.65 0.85
  alter vheld dc = $level
  ac dec 40 10 1g
  let h = v(keep)/v(vhold)
  let t = h/(1-h)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=1
  meas ac ph find tph when tdb=0 fall=1
  let pm = 180 + ph
  echo "held at $level V: unity gain $&fu Hz"
  echo "pm_deg = $&pm"
end
.endc

.end
