* LANCA control loop gain through the cell and with the electrode open, in step, hold and idle bias

* In idle the mirror, vcm buffer and ADC are off and their nodes float, so at slow_cold the last gmin
* step needs more than the default 100 iterations. Without them ngspice falls back to a transient
* operating point that is not a DC solution.
.options itl1=1000

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ven ena 0 {vdd}
xben ena 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en ibn1 ibn2 ibn3 ibn4 ibp1 ibp2 ibp3 ibp4 lanca_bias
xdp4 ibp4 ibp4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SETPOINT AND REFERENCE CURRENT
vv1 v1s 0 0.65
rv1 v1s v1 1k
vv2 v2s 0 0.85
rv2 v2s v2 1k
iiref 0 iref 0.5u
riref iref 0 100meg

* CONTROLS
* The control section sets the levels of each phase in turn. V1 is selected and the trim code is 32.
vlo lo 0 0
vhi hi 0 {vdd}
vtrack tracka 0 {vdd}
vbyp bypa 0 {vdd}
vastep astepa 0 {vdd}
vahold aholda 0 0
vcstep cstepa 0 {vdd}
vadc adca 0 {vdd}
xbsel lo 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xbtrack tracka 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbbyp bypa 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2
xbkeep hi 0 0 vdd vdd keep sky130_fd_sc_hd__buf_2
xbastep astepa 0 0 vdd vdd amp_step sky130_fd_sc_hd__buf_2
xbahold aholda 0 0 vdd vdd amp_hold sky130_fd_sc_hd__buf_2
xbcstep cstepa 0 0 vdd vdd conv_step sky130_fd_sc_hd__buf_2
xbrng lo 0 0 vdd vdd rng sky130_fd_sc_hd__buf_2
xbinten lo 0 0 vdd vdd inten sky130_fd_sc_hd__buf_2
xbrst hi 0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_2
xbrefp lo 0 0 vdd vdd ref_pos sky130_fd_sc_hd__buf_2
xbrefn lo 0 0 vdd vdd ref_neg sky130_fd_sc_hd__buf_2
xbadc adca 0 0 vdd vdd adc_en sky130_fd_sc_hd__buf_2
xbt5 hi 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 lo 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 lo 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 lo 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 lo 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 lo 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2

* CELL SIDE
xamp vdd 0 vhold re ao amp_step amp_hold ibn1 lanca_ctrlamp
xhold vdd 0 v1 v2 sel track byp vhold keepnode we wdump lanca_holdpath
xkeep vdd 0 vhold keepnode keep ibp1 lanca_keeper

* The held node has no DC path once the hold path holds. This silent 1 Tohm stands for the sample
* of V1 and only fixes the operating point (its corner with Chold is near 3 mHz).
rheld v1 vhold 1e12 noisy=0

* WORKING-ELECTRODE SIDE AND CONVERTER
xconv vdd 0 we wdump mout conv_step en rng ibn2 lanca_conveyor
xtrim vdd 0 we t5 t4 t3 t2 t1 t0 adc_en iref lanca_trim
xmir vdd 0 mout mirout rng adc_en ibn3 lanca_mirror
xvcm vdd 0 adc_en vcm dump ibp2 lanca_vcm
xadc vdd 0 mirout dump vcm iref ref_pos ref_neg rst_int inten adc_en ibn4 ibp3 comp lanca_adc
xbcomp comp 0 0 vdd vdd comp_out sky130_fd_sc_hd__buf_2

* ELECTRODE
* The pads stay when the electrode is open, which the control section sets by opening rs.
rs re x 100
cdl x we {cdl}
ired x we dc 0.25u ac 0
cpadre re 0 5p
cpadwe we 0 2p

* WIRE LOADS (ESTIMATES)
cwire_re re 0 50f
cwire_we we 0 50f
cwire_wdump wdump 0 80f
cwire_mout mout 0 30f
cwire_mirout mirout 0 40f
cwire_vcm vcm 0 40f
cwire_dump dump 0 40f
cwire_iref iref 0 40f

* LOOP BREAK
* Voltage and current injection at the amplifier output give the exact return ratio (Tian's method).
* The break must sit there, because in hold the loop returns both to inn and, through the cell, WE
* and Chold, to inp.
vprobe ao re dc 0 ac 1
iprobe 0 ao dc 0 ac 0

.include spice/lanca_adc.spice

.control
let high = @vdd[dc]
let cdl_value = @cdl[capacitance]

* PHASES OF THE CYCLE
* step          step bias, tracking, bypass closed, step sink on
* sink_off      step bias, tracking, bypass closed, WE on the dump follower at its low bias
* settle_track  hold bias, tracking, bypass closed
* settle_hold   hold bias, holding, bypass closed
* hold          hold bias, holding, bypass open, WE on the regulated cascode alone
* idle          idle bias, tracking, bypass closed, mirror and ADC off
* With the electrode open, step bias is taken as in calibration (tracking, bypass open).
compose amp_step_level values 1 1 0 0 0 0 1 0 0
compose amp_hold_level values 0 0 1 1 1 0 0 1 0
compose track_level values 1 1 1 0 0 1 1 0 1
compose byp_level values 1 1 1 1 0 1 0 0 1
compose sink_level values 1 0 0 0 0 0 0 0 0
compose adc_level values 1 1 1 1 1 0 1 1 0
compose open_level values 0 0 0 0 0 0 1 1 1

let k = 0
foreach phase step sink_off settle_track settle_hold hold idle step_open hold_open idle_open
  let level = amp_step_level[k] * high
  alter vastep dc = $&level
  let level = amp_hold_level[k] * high
  alter vahold dc = $&level
  let level = track_level[k] * high
  alter vtrack dc = $&level
  let level = byp_level[k] * high
  alter vbyp dc = $&level
  let level = sink_level[k] * high
  alter vcstep dc = $&level
  let level = adc_level[k] * high
  alter vadc dc = $&level
  if open_level[k] gt 0
    alter rs resistance = 1e15
    alter ired dc = 0
  else
    alter rs resistance = 100
    alter ired dc = 0.25u
  end

  * RE must follow vhold at the operating point, or the margins below belong to another circuit
  op
  let offset = abs(v(re) - v(vhold))
  if offset gt 50m
    echo "Error: $phase operating point has RE $&offset V away from vhold"
  end

  * voltage injection, then current injection
  ac dec 40 1 1g
  set injected = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1 1g
  alter vprobe acmag = 1
  alter iprobe acmag = 0

  let v1 = {$injected}.v(ao)
  let i1 = {$injected}.i(vprobe)
  let v2 = v(ao)
  let i2 = i(vprobe)
  let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  let f = real(frequency)

  * Every downward unity-gain crossing counts, and the smallest margin is the figure. The margin is
  * taken from the phase unwrapped from DC, so a loop whose phase leads past 180 deg reads negative.
  let n = length(gain_db)
  let m = 1
  let crossings = 0
  let pm = 0
  let fu = 0
  while m lt n
    if (gain_db[m-1] ge 0) and (gain_db[m] lt 0)
      let w = gain_db[m-1] / (gain_db[m-1] - gain_db[m])
      let margin = 180 - abs(phase_deg[m-1] + w * (phase_deg[m] - phase_deg[m-1]))
      if crossings eq 0
        let pm = margin
        let fu = f[m-1] * (f[m] / f[m-1]) ^ w
      end
      if margin lt pm
        let pm = margin
      end
      let crossings = crossings + 1
    end
    let m = m + 1
  end
  let dc_gain = gain_db[0]
  echo "$phase: loop gain $&dc_gain dB at 1 Hz, unity gain at $&fu Hz, $&crossings crossing(s)"
  if crossings eq 0
    echo "$phase: no unity-gain crossing, so no margin can be taken"
  end
  echo "pm_deg = $&pm"

  if k eq 4
    if cdl_value gt 50e-9
      echo "hold_fu_hz = $&fu"
    end

    * RE follows WE by Chold over Chold and the stray of vhold. WE is moved by the cell current with
    * the loop closed, as at release. An injection at the break would move RE far more than WE, and
    * the input pair's coupling from RE would then read as stray.
    alter vprobe acmag = 0
    alter ired acmag = 1
    ac lin 1 10 10
    alter ired acmag = 0
    alter vprobe acmag = 1
    let follow = mag(v(vhold) / v(we))
    let stray = 100 * (1 - follow)
    echo "vhold follows WE by $&follow at 10 Hz"
    echo "stray_pct = $&stray"
  end
  let k = k + 1
end
.endc

.end
