gemtap driver: make-before-break overlap, part-drain dip and reset glitches of one tap_driver

.include benches/stimulus/normal.inc

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdd ibias 20u

* FRONT END
* The floating source is at rest, so the part drains carry the quiescent
* currents of the splitter.
Vsrc srcp srcn DC 0
Rsrcp srcp inp 50
Rsrcn srcn inn 50
Xbias ibias vcm retp retn retqp retqn gmi gmq intia intib intqa intqb vdd 0 bias
Xgm inp inn d4p d2p d1p d4n d2n d1n gmi vdd 0 gm_splitter
Xsteer d4p d2p d1p d4n d2n d1n retp retn ap an bp bn
+ s4a c4a s2a c2a s1a c1a s4b c4b s2b c2b s1b c1b rsa_b rca_b rsb_b rcb_b vdd 0 steer
Cw_d4p d4p 0 30f
Cw_d2p d2p 0 30f
Cw_d1p d1p 0 30f
Cw_d4n d4n 0 30f
Cw_d2n d2n 0 30f
Cw_d1n d1n 0 30f

* INTEGRATOR INPUTS
* The OTAs' virtual ground is stood in for by sources at Vcm. Each steering
* output has its own, so that the charge that steer injects is read apart
* from the readout and reset gates, which Vhold takes with the Q side's
* returns.
Vhold hold 0 {0.55 * vdd}
Vap ap 0 {0.55 * vdd}
Van an 0 {0.55 * vdd}
Vbp bp 0 {0.55 * vdd}
Vbn bn 0 {0.55 * vdd}
Vretq retqp retqn 0
Rretq retqn hold 1

* BIAS LOADS
* The Q side's IBN diode with its degeneration, as in the core. The drawn core
* is a flat cell, so its bias part can't be instanced alone.
XMgmq gmq gmq gmq_degen1 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrgmq1 gmq_degen1 gmq_degen2 0 sky130_fd_pr__res_high_po_2p85 l=16.3
Xrgmq2 gmq_degen2 gmq_degen3 0 sky130_fd_pr__res_high_po_2p85 l=16.3
Xrgmq3 gmq_degen3 gmq_degen4 0 sky130_fd_pr__res_high_po_2p85 l=16.3
Xrgmq4 gmq_degen4 gmq_degen5 0 sky130_fd_pr__res_high_po_2p85 l=16.3
Xrgmq5 gmq_degen5 0 0 sky130_fd_pr__res_high_po_2p85 l=16.3
XMia intia intia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib intib intib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqa intqa intqa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqb intqb intqb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DRIVER AND ITS GATE LOADS
Xdriver tapi2 tapi1 tapi0 seli rd rst clk
+ s4a c4a s2a c2a s1a c1a s4b c4b s2b c2b s1b c1b rsa_b rca_b rsb_b rcb_b
+ rda rda_b rdb rdb_b rsta rsta_b rstb rstb_b ph1 ph1_b ph2 ph2_b vddd 0 tap_driver
Xread hold hold hold hold rda rda_b rdb rdb_b hold hold vdd 0 readout

* Reset gates and CMFB switches of both integrators
XMrsta1 hold rsta hold 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrsta2 hold rsta_b hold hold sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMrstb1 hold rstb hold 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrstb2 hold rstb_b hold hold sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMph1n hold ph1 hold 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMph1p hold ph1_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMph2n hold ph2 hold 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMph2p hold ph2_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* READOUT AND RESET
* Window 0 resets both integrators. In window 1 (A integrating) RST rises
* 300 ps ahead of the fall of RD, and in window 2 (B integrating) 300 ps
* after it. The other controls come from the stimulus file.
Vrd rd_drive 0 PWL(0 {vdd} 240n {vdd} 240.1n 0 320n 0 320.1n {vdd} 400n {vdd} 400.1n 0 480n 0 480.1n {vdd})
Rrd rd_drive rd 50
Vrst rst_drive 0 PWL(0 {vdd} 160n {vdd} 160.1n 0 239.7n 0 239.8n {vdd} 310n {vdd} 310.1n 0
+ 400.3n 0 400.4n {vdd} 470n {vdd} 470.1n 0)
Rrst rst_drive rst 50

.save v(s4a) v(c4a) v(s2a) v(c2a) v(s1a) v(c1a) v(s4b) v(c4b) v(s2b) v(c2b) v(s1b) v(c1b)
+ v(rsa_b) v(rca_b) v(rsb_b) v(rcb_b) v(rda_b) v(rdb_b) v(rsta) v(rsta_b) v(rstb) v(rstb_b)
+ v(d4p) v(d2p) v(d1p) v(d4n) v(d2n) v(d1n) v(vdd) i(vap) i(van) i(vbp) i(vbn)

.options klu

.control
set num_threads=1
tran 20p 490n
meas tran supply find v(vdd) at=1n
let top = 0.75 * supply
let bottom = 0.25 * supply
let half = 0.5 * supply

* OVERLAP AT EVERY CHANGE
* Changes fall on 160 ns + 10 ns k. At each one, the gate that a part leaves
* must stay above 3/4 of the supply until the gate that it moves to is
* there, because a steering switch conducts only near the top of its
* swing. The returns are held to the same rule at 1/4 of the supply. A
* missing edge leaves the preset times and reads as an overlap of -2 s.
compose bit2 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose bit1 values 0 1 0 1 1 0 1 0 1 0 1 0 0 1 0 1
compose bit0 values 0 1 0 0 0 1 1 0 1 0 0 1 1 1 0 1
compose weights values 4 2 1
let on_worst = vector(12) * 0 + 1
let off_worst = vector(12) * 0 + 1
let return_worst = 1
let worst = 1
let old_clock = 15
let old_sel = 0
let change = 0
while change < 33
  let clock = change - 16 * floor(change / 16)
  let sel = 1 - floor(change / 16) + 2 * floor(floor(change / 16) / 2)
  let start = 160n + 10n * change
  let stop = start + 5n
  let part = 0
  while part < 3
    if part = 0
      let old_bit = bit2[old_clock]
      let new_bit = bit2[clock]
    end
    if part = 1
      let old_bit = bit1[old_clock]
      let new_bit = bit1[clock]
    end
    if part = 2
      let old_bit = bit0[old_clock]
      let new_bit = bit0[clock]
    end
    if (old_bit <> new_bit) | (old_sel <> sel)
      let weight = weights[part]
      set old_sign = c
      if old_bit = 1
        set old_sign = s
      end
      set new_sign = c
      if new_bit = 1
        set new_sign = s
      end
      set old_side = b
      if old_sel = 1
        set old_side = a
      end
      set new_side = b
      if sel = 1
        set new_side = a
      end
      set old_gate = "{$old_sign}{$&weight}{$old_side}"
      set new_gate = "{$new_sign}{$&weight}{$new_side}"
      let made = 1
      let broken = -1
      meas tran made when v($new_gate)=top rise=1 from=$&start to=$&stop
      meas tran broken when v($old_gate)=top fall=1 from=$&start to=$&stop
      let overlap = broken - made
      let old_index = 4 * part + 2 * (1 - old_bit) + 1 - old_sel
      let new_index = 4 * part + 2 * (1 - new_bit) + 1 - sel
      let on_worst[new_index] = min(on_worst[new_index], overlap)
      let off_worst[old_index] = min(off_worst[old_index], overlap)
      let worst = min(worst, overlap)
      if part = 0
        set old_return = "r{$old_sign}{$old_side}_b"
        set new_return = "r{$new_sign}{$new_side}_b"
        let return_made = 1
        let return_broken = -1
        meas tran return_made when v($new_return)=bottom fall=1 from=$&start to=$&stop
        meas tran return_broken when v($old_return)=bottom rise=1 from=$&start to=$&stop
        let return_worst = min(return_worst, return_broken - return_made)
      end
    end
    let part = part + 1
  end
  let old_clock = clock
  let old_sel = sel
  let change = change + 1
end

* OVERLAP OF EACH GATE
* Worst overlap when the gate takes a part over (on) and hands it on (off).
let index = 0
foreach gate s4a s4b c4a c4b s2a s2b c2a c2b s1a s1b c1a c1b
  let on_ps = 1e12 * on_worst[index]
  let off_ps = 1e12 * off_worst[index]
  echo "overlap_on_{$gate}_ps = $&on_ps"
  echo "overlap_off_{$gate}_ps = $&off_ps"
  let index = index + 1
end
let overlap_ps = 1e12 * worst
let return_overlap_ps = 1e12 * return_worst
print overlap_ps return_overlap_ps

* PART-DRAIN DIP
* The settled level is taken 0.5 ns before each change and averaged.
let dip = 0
foreach drain d4p d2p d1p d4n d2n d1n
  let level_sum = 0
  let change = 0
  while change < 33
    let before = 159.5n + 10n * change
    meas tran level find v($drain) at=$&before
    let level_sum = level_sum + level
    let change = change + 1
  end
  meas tran lowest min v($drain) from=150n to=490n
  let drain_dip_mv = 1000 * (level_sum / 33 - lowest)
  echo "dip_{$drain}_mv = $&drain_dip_mv"
  let dip = max(dip, drain_dip_mv)
end
let dip_mv = dip
print dip_mv

* RESET OF THE INTEGRATING SIDE
* A rises in window 1 and B in window 2 only if the decode lets the
* overlap of RD and RST through.
meas tran lead_nmos max v(rsta) from=235n to=250n
meas tran lead_pmos min v(rsta_b) from=235n to=250n
meas tran lag_nmos max v(rstb) from=395n to=410n
meas tran lag_pmos min v(rstb_b) from=395n to=410n
let glitch_lead_mv = 1000 * max(lead_nmos, supply - lead_pmos)
let glitch_lag_mv = 1000 * max(lag_nmos, supply - lag_pmos)
print glitch_lead_mv glitch_lag_mv

* RESET OF THE IDLE SIDE
* Time from the readout PMOS gate passing mid-rail to the reset NMOS gate
* doing so. It must be positive.
meas tran lead_read_off when v(rdb_b)=half rise=1 from=235n to=260n
meas tran lead_reset_on when v(rstb)=half rise=1 from=235n to=260n
meas tran lag_read_off when v(rda_b)=half rise=1 from=395n to=420n
meas tran lag_reset_on when v(rsta)=half rise=1 from=395n to=420n
let idle_gap_lead_ps = 1e12 * (lead_reset_on - lead_read_off)
let idle_gap_lag_ps = 1e12 * (lag_reset_on - lag_read_off)
print idle_gap_lead_ps idle_gap_lag_ps

* CHARGE INTO THE INTEGRATOR INPUTS
* At each change the current into the steering outputs is integrated from
* 0.5 ns before it to 9 ns after, less its settled value over the same time,
* taken in the last 1.5 ns before the next change. The source is at rest, so
* the parts' quiescent currents stay put and only the charge that the edges
* inject is left. The common mode is the sum of the four outputs, so a SEL
* change that moves every part to the other integrator injects no charge of
* its own. The difference is taken on each integrator.
let total = i(vap) + i(van) + i(vbp) + i(vbn)
let difference_a = i(vap) - i(van)
let difference_b = i(vbp) - i(vbn)
let tap_cm = 0
let tap_difference = 0
let sel_cm = 0
let sel_difference = 0
let change = 0
while change < 33
  let start = 159.5n + 10n * change
  let stop = 169n + 10n * change
  let settle_start = 167.5n + 10n * change
  let charge = vector(3)
  let index = 0
  foreach current total difference_a difference_b
    meas tran flow integ $current from=$&start to=$&stop
    meas tran settled avg $current from=$&settle_start to=$&stop
    let charge[index] = 1e15 * abs(flow - settled * (stop - start))
    let index = index + 1
  end
  let difference = max(charge[1], charge[2])
  if (change = 0) | (change = 16) | (change = 32)
    let sel_cm = max(sel_cm, charge[0])
    let sel_difference = max(sel_difference, difference)
  else
    let tap_cm = max(tap_cm, charge[0])
    let tap_difference = max(tap_difference, difference)
  end
  let change = change + 1
end
let inject_tap_cm_fc = tap_cm
let inject_tap_diff_fc = tap_difference
let inject_sel_cm_fc = sel_cm
let inject_sel_diff_fc = sel_difference
print inject_tap_cm_fc inject_tap_diff_fc inject_sel_cm_fc inject_sel_diff_fc

* END OF THE START-UP RESET
meas tran start_release when v(rsta)=half fall=1 from=160n to=170n
let start_release_ps = 1e12 * (start_release - 160n)
print start_release_ps
.endc

.end
