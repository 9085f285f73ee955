gemtap driver: make-before-break overlap, part-drain dip, reset glitches and I/Q skew of both tap drivers behind retime

* CLOCK, RESET AND TEST MODE
Vclk clk_drive 0 PULSE({vdd} 0 5n 100p 100p 4.9n 10n)
Vrst_n rst_n 0 PWL(0 0 1n 0 1.1n {vdd})
Vtm1 tm1 0 0
Vtm0 tm0 0 0
.include benches/sequencer.inc

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IBIAS vdd ibias 20u

* FRONT END
* The floating source is at rest, so the part drains carry the quiescent
* currents of the splitters. Both cores load the input, as in the IP.
Vsrc srcp srcn DC 0
Rsrcp srcp inp 50
Rsrcn srcn inn 50
Xbias ibias vcm retip retin retqp retqn gmi gmq intia intib intqa intqb vdd 0 bias

Xgmi inp inn id4p id2p id1p id4n id2n id1n gmi vdd 0 gm_splitter
Xsteeri id4p id2p id1p id4n id2n id1n retip retin iap ian ibp ibn
+ is4a ic4a is2a ic2a is1a ic1a is4b ic4b is2b ic2b is1b ic1b irsa_b irca_b irsb_b ircb_b vdd 0 steer
Cw_id4p id4p 0 30f
Cw_id2p id2p 0 30f
Cw_id1p id1p 0 30f
Cw_id4n id4n 0 30f
Cw_id2n id2n 0 30f
Cw_id1n id1n 0 30f

Xgmq inp inn qd4p qd2p qd1p qd4n qd2n qd1n gmq vdd 0 gm_splitter
Xsteerq qd4p qd2p qd1p qd4n qd2n qd1n retqp retqn qap qan qbp qbn
+ qs4a qc4a qs2a qc2a qs1a qc1a qs4b qc4b qs2b qc2b qs1b qc1b qrsa_b qrca_b qrsb_b qrcb_b vdd 0 steer
Cw_qd4p qd4p 0 30f
Cw_qd2p qd2p 0 30f
Cw_qd1p qd1p 0 30f
Cw_qd4n qd4n 0 30f
Cw_qd2n qd2n 0 30f
Cw_qd1n qd1n 0 30f

* INTEGRATOR INPUTS
* The OTAs' virtual ground is stood in for by sources at Vcm. Each steering
* output has its own, so that the charge that steer injects is read apart
* from the readout and reset gates, which Vhold takes.
Vhold hold 0 {0.55 * vdd}
Viap iap 0 {0.55 * vdd}
Vian ian 0 {0.55 * vdd}
Vibp ibp 0 {0.55 * vdd}
Vibn ibn 0 {0.55 * vdd}
Vqap qap 0 {0.55 * vdd}
Vqan qan 0 {0.55 * vdd}
Vqbp qbp 0 {0.55 * vdd}
Vqbn qbn 0 {0.55 * vdd}

* BIAS LOADS
XMia intia intia 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib intib intib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqa intqa intqa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqb intqb intqb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RETIME
* The same wire loads as in gemtap.
Xretime tapi2 tapi1 tapi0 seli rdi rsti tapq2 tapq1 tapq0 selq rdq rstq clk
+ tapi2_r tapi1_r tapi0_r seli_r rdi_r rsti_r tapq2_r tapq1_r tapq0_r selq_r rdq_r rstq_r vddd 0 retime
Cw_tapi2 tapi2_r 0 10f
Cw_tapi1 tapi1_r 0 10f
Cw_tapi0 tapi0_r 0 10f
Cw_seli seli_r 0 10f
Cw_rdi rdi_r 0 10f
Cw_rsti rsti_r 0 10f
Cw_tapq2 tapq2_r 0 10f
Cw_tapq1 tapq1_r 0 10f
Cw_tapq0 tapq0_r 0 10f
Cw_selq selq_r 0 10f
Cw_rdq rdq_r 0 10f
Cw_rstq rstq_r 0 10f

* DRIVERS AND THEIR GATE LOADS
Xdriveri tapi2_r tapi1_r tapi0_r seli_r rdi_r rsti_r clk
+ is4a ic4a is2a ic2a is1a ic1a is4b ic4b is2b ic2b is1b ic1b irsa_b irca_b irsb_b ircb_b
+ irda irda_b irdb irdb_b irsta irsta_b irstb irstb_b iph1 iph1_b iph2 iph2_b vddd 0 tap_driver
Xreadi hold hold hold hold irda irda_b irdb irdb_b hold hold vdd 0 readout

Xdriverq tapq2_r tapq1_r tapq0_r selq_r rdq_r rstq_r clk
+ qs4a qc4a qs2a qc2a qs1a qc1a qs4b qc4b qs2b qc2b qs1b qc1b qrsa_b qrca_b qrsb_b qrcb_b
+ qrda qrda_b qrdb qrdb_b qrsta qrsta_b qrstb qrstb_b qph1 qph1_b qph2 qph2_b vddd 0 tap_driver
Xreadq hold hold hold hold qrda qrda_b qrdb qrdb_b hold hold vdd 0 readout

* Reset gates and CMFB switches of the four integrators
XMirsta1 hold irsta hold 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMirsta2 hold irsta_b hold hold sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMirstb1 hold irstb hold 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMirstb2 hold irstb_b hold hold sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMiph1n hold iph1 hold 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiph1p hold iph1_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiph2n hold iph2 hold 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiph2p hold iph2_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMqrsta1 hold qrsta hold 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMqrsta2 hold qrsta_b hold hold sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMqrstb1 hold qrstb hold 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMqrstb2 hold qrstb_b hold hold sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 m=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMqph1n hold qph1 hold 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqph1p hold qph1_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqph2n hold qph2 hold 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMqph2p hold qph2_b hold vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(is4a) v(ic4a) v(is2a) v(ic2a) v(is1a) v(ic1a) v(is4b) v(ic4b) v(is2b) v(ic2b) v(is1b) v(ic1b)
+ v(irsa_b) v(irca_b) v(irsb_b) v(ircb_b) v(irda_b) v(irdb_b) v(irsta) v(irsta_b) v(irstb) v(irstb_b)
+ v(id4p) v(id2p) v(id1p) v(id4n) v(id2n) v(id1n) i(viap) i(vian) i(vibp) i(vibn)
+ v(qs4a) v(qc4a) v(qs2a) v(qc2a) v(qs1a) v(qc1a) v(qs4b) v(qc4b) v(qs2b) v(qc2b) v(qs1b) v(qc1b)
+ v(qrsa_b) v(qrca_b) v(qrsb_b) v(qrcb_b) v(qrda_b) v(qrdb_b) v(qrsta) v(qrsta_b) v(qrstb) v(qrstb_b)
+ v(qd4p) v(qd2p) v(qd1p) v(qd4n) v(qd2n) v(qd1n) i(vqap) i(vqan) i(vqbp) i(vqbn)
+ v(seli_r) v(selq_r) v(vdd)

.options klu

.control
set num_threads=1
tran 20p 495n
meas tran supply find v(vdd) at=1n
let top = 0.75 * supply
let bottom = 0.25 * supply
let half = 0.5 * supply

* TAP SEQUENCE
* The sequencer's reset window ends at 160 ns, and from there the I controls
* leave retime at 160 ns + 10 ns k and the Q controls 5 ns later. The I
* figures keep their names, and the Q figures carry _q.
compose bit2 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose bit1 values 0 1 0 1 1 0 1 0 1 0 1 0 0 1 0 1
compose bit0 values 0 1 0 0 0 1 1 0 1 0 0 1 1 1 0 1
compose weights values 4 2 1

let side = 0
while side < 2
  if side = 0
    set channel = i
    set suffix = ""
    let offset = 0
  else
    set channel = q
    set suffix = "_q"
    let offset = 5n
  end

* OVERLAP AT EVERY CHANGE
* At each change, the gate that a part leaves must stay above 3/4 of the
* supply until the gate that it moves to is there, because a steering
* switch conducts only near the top of its swing. The returns are held to
* the same rule at 1/4 of the supply. A missing edge leaves the preset times
* and reads as an overlap of -2 s.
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
    let start = 160n + offset + 10n * change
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
        set old_gate = "{$channel}{$old_sign}{$&weight}{$old_side}"
        set new_gate = "{$channel}{$new_sign}{$&weight}{$new_side}"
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
          set old_return = "{$channel}r{$old_sign}{$old_side}_b"
          set new_return = "{$channel}r{$new_sign}{$new_side}_b"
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
    echo "overlap_on_{$gate}{$suffix}_ps = $&on_ps"
    echo "overlap_off_{$gate}{$suffix}_ps = $&off_ps"
    let index = index + 1
  end
  let overlap_ps = 1e12 * worst
  let return_overlap_ps = 1e12 * return_worst
  echo "overlap{$suffix}_ps = $&overlap_ps"
  echo "return_overlap{$suffix}_ps = $&return_overlap_ps"

* PART-DRAIN DIP
* The settled level is taken 0.5 ns before each change and averaged.
  let dip = 0
  foreach drain d4p d2p d1p d4n d2n d1n
    set node = "{$channel}{$drain}"
    let level_sum = 0
    let change = 0
    while change < 33
      let before = 159.5n + offset + 10n * change
      meas tran level find v($node) at=$&before
      let level_sum = level_sum + level
      let change = change + 1
    end
    let window_start = 150n + offset
    let window_stop = 490n + offset
    meas tran lowest min v($node) from=$&window_start to=$&window_stop
    let drain_dip_mv = 1000 * (level_sum / 33 - lowest)
    echo "dip_{$drain}{$suffix}_mv = $&drain_dip_mv"
    let dip = max(dip, drain_dip_mv)
  end
  echo "dip{$suffix}_mv = $&dip"

* RESET OF THE INTEGRATING SIDE
* RD falls and RST rises at clock 8 of windows 1 and 2, on the same retime
* edge. A rises in window 1 and B in window 2 only if the decode lets their
* overlap through.
  let window_start = 235n + offset
  let window_stop = 250n + offset
  meas tran lead_nmos max v({$channel}rsta) from=$&window_start to=$&window_stop
  meas tran lead_pmos min v({$channel}rsta_b) from=$&window_start to=$&window_stop
  let window_start = 395n + offset
  let window_stop = 410n + offset
  meas tran lag_nmos max v({$channel}rstb) from=$&window_start to=$&window_stop
  meas tran lag_pmos min v({$channel}rstb_b) from=$&window_start to=$&window_stop
  let glitch_lead_mv = 1000 * max(lead_nmos, supply - lead_pmos)
  let glitch_lag_mv = 1000 * max(lag_nmos, supply - lag_pmos)
  echo "glitch_lead{$suffix}_mv = $&glitch_lead_mv"
  echo "glitch_lag{$suffix}_mv = $&glitch_lag_mv"

* RESET OF THE IDLE SIDE
* Time from the readout PMOS gate passing mid-rail to the reset NMOS gate
* doing so. It must be positive, and a missing edge reads as -2 s.
  let lead_read_off = 1
  let lead_reset_on = -1
  let lag_read_off = 1
  let lag_reset_on = -1
  let window_start = 235n + offset
  let window_stop = 260n + offset
  meas tran lead_read_off when v({$channel}rdb_b)=half rise=1 from=$&window_start to=$&window_stop
  meas tran lead_reset_on when v({$channel}rstb)=half rise=1 from=$&window_start to=$&window_stop
  let window_start = 395n + offset
  let window_stop = 420n + offset
  meas tran lag_read_off when v({$channel}rda_b)=half rise=1 from=$&window_start to=$&window_stop
  meas tran lag_reset_on when v({$channel}rsta)=half rise=1 from=$&window_start to=$&window_stop
  let idle_gap_lead_ps = 1e12 * (lead_reset_on - lead_read_off)
  let idle_gap_lag_ps = 1e12 * (lag_reset_on - lag_read_off)
  echo "idle_gap_lead{$suffix}_ps = $&idle_gap_lead_ps"
  echo "idle_gap_lag{$suffix}_ps = $&idle_gap_lag_ps"

* CHARGE INTO THE INTEGRATOR INPUTS
* At each change the current into the steering outputs is integrated from
* 0.5 ns before it to 9 ns after, less its settled value over the same time,
* taken in the last 1.5 ns before the next change. The source is at rest, so
* the parts' quiescent currents stay put and only the charge that the edges
* inject is left. The common mode is the sum of the four outputs, so a SEL
* change that moves every part to the other integrator injects no charge of
* its own. The difference is taken on each integrator.
  let total = i(v{$channel}ap) + i(v{$channel}an) + i(v{$channel}bp) + i(v{$channel}bn)
  let difference_a = i(v{$channel}ap) - i(v{$channel}an)
  let difference_b = i(v{$channel}bp) - i(v{$channel}bn)
  let tap_cm = 0
  let tap_difference = 0
  let sel_cm = 0
  let sel_difference = 0
  let change = 0
  while change < 33
    let start = 159.5n + offset + 10n * change
    let stop = 169n + offset + 10n * change
    let settle_start = 167.5n + offset + 10n * change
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
  echo "inject_tap_cm{$suffix}_fc = $&tap_cm"
  echo "inject_tap_diff{$suffix}_fc = $&tap_difference"
  echo "inject_sel_cm{$suffix}_fc = $&sel_cm"
  echo "inject_sel_diff{$suffix}_fc = $&sel_difference"

* END OF THE START-UP RESET
  let window_start = 160n + offset
  let window_stop = 170n + offset
  let start_release = 1
  meas tran start_release when v({$channel}rsta)=half fall=1 from=$&window_start to=$&window_stop
  let start_release_ps = 1e12 * (start_release - window_start)
  echo "start_release{$suffix}_ps = $&start_release_ps"

  let side = side + 1
end

* I/Q SKEW
* Each Q part-gate edge at mid-rail against the same I edge 5 ns earlier,
* less 5 ns, and the same for SEL at the retime outputs. The worst of the
* rising and of the falling edges keeps its sign, so a positive skew is a Q
* edge late. A missing edge leaves the preset times and reads as about 1 s.
let rise_skew = 0
let fall_skew = 0
let old_clock = 15
let old_sel = 0
let change = 0
while change < 33
  let clock = change - 16 * floor(change / 16)
  let sel = 1 - floor(change / 16) + 2 * floor(floor(change / 16) / 2)
  let start = 160n + 10n * change
  let stop = start + 5n
  let start_q = start + 5n
  let stop_q = stop + 5n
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
      let i_rise = 0
      let q_rise = 1
      let i_fall = 0
      let q_fall = 1
      meas tran i_rise when v(i$new_gate)=half rise=1 from=$&start to=$&stop
      meas tran q_rise when v(q$new_gate)=half rise=1 from=$&start_q to=$&stop_q
      meas tran i_fall when v(i$old_gate)=half fall=1 from=$&start to=$&stop
      meas tran q_fall when v(q$old_gate)=half fall=1 from=$&start_q to=$&stop_q
      let skew = q_rise - i_rise - 5n
      if abs(skew) > abs(rise_skew)
        let rise_skew = skew
      end
      let skew = q_fall - i_fall - 5n
      if abs(skew) > abs(fall_skew)
        let fall_skew = skew
      end
    end
    let part = part + 1
  end
  let old_clock = clock
  let old_sel = sel
  let change = change + 1
end

let sel_skew = 0
foreach change 0 16 32
  let start = 160n + 10n * $change
  let stop = start + 5n
  let start_q = start + 5n
  let stop_q = stop + 5n
  let i_edge = 0
  let q_edge = 1
  if $change = 16
    meas tran i_edge when v(seli_r)=half fall=1 from=$&start to=$&stop
    meas tran q_edge when v(selq_r)=half fall=1 from=$&start_q to=$&stop_q
    let skew = q_edge - i_edge - 5n
    if abs(skew) > abs(fall_skew)
      let fall_skew = skew
    end
  else
    meas tran i_edge when v(seli_r)=half rise=1 from=$&start to=$&stop
    meas tran q_edge when v(selq_r)=half rise=1 from=$&start_q to=$&stop_q
    let skew = q_edge - i_edge - 5n
    if abs(skew) > abs(rise_skew)
      let rise_skew = skew
    end
  end
  if abs(skew) > abs(sel_skew)
    let sel_skew = skew
  end
end

let iq_skew_rise_ps = 1e12 * rise_skew
let iq_skew_fall_ps = 1e12 * fall_skew
let iq_skew_sel_ps = 1e12 * sel_skew
let iq_skew_ps = iq_skew_rise_ps
if abs(iq_skew_fall_ps) > abs(iq_skew_rise_ps)
  let iq_skew_ps = iq_skew_fall_ps
end
print iq_skew_rise_ps iq_skew_fall_ps iq_skew_sel_ps iq_skew_ps
.endc

.end
