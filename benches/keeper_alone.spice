* LANCA keeper alone: unity follower loop gain into the tri-switch middle node

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iibk ibk 0 1u
ribk ibk 0 100meg
vkeep keepa 0 {vdd}
xbkeep keepa 0 0 vdd vdd keepen sky130_fd_sc_hd__buf_2

* KEEPER
* The input is the held node, so it is driven by the test source. The load stands for the middle
* node of the tri-switch with Sc closed (estimate).
xkp vdd 0 vhold keep keepen ibk lanca_keeper
vheld vhold 0 dc 0.65 ac 1
cmid keep 0 50f

* LOOP
* The feedback is inside the cell, so the loop gain is taken from the closed-loop response
* H = v(keep)/v(vhold) as T = H/(1-H).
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
