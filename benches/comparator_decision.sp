Comparator decision

* supplies, one for each block
Vclock_supply vdd_clock 0 {vdd}
Vcomparator_supply vdd_comparator 0 {vdd}
Vselect_supply vdd_select 0 {vdd}

* clock, reset released on the rising edge at 1 us
Vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
Rclk clk_source clk 100
Vreset reset_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Rreset reset_source reset 100

* input of 1 mV that changes sign in every phase 2, positive at the first latch edge
Vinp inp_source 0 pulse({vdd/2+0.5m} {vdd/2-0.5m} 2.5u 2n 2n 1.998u 4u)
Vinn inn_source 0 pulse({vdd/2-0.5m} {vdd/2+0.5m} 2.5u 2n 2n 1.998u 4u)
Rinp inp_source inp 1k
Rinn inn_source inn 1k
Cinp inp 0 0.1p
Cinn inn 0 0.1p

* end of the rising edge's breakpoint window of the long runs, read back
.include clock_windows.inc
Vwindow window_end_value 0 {min(rise_window_end, rise_window_start + window_reach)}

* blocks
Xclock clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd_clock 0 clock_generator
Xcomparator inp inn latch rstb d db vdd_comparator 0 comparator
Xselect d db p2d p2db rp rpb rn rnb vdd_select 0 reference_select

* loads of the integrators and the pad
Cp1 p1 0 0.5p
Cp1b p1b 0 0.5p
Cp1d p1d 0 0.5p
Cp1db p1db 0 0.5p
Cp2 p2 0 0.5p
Cp2b p2b 0 0.5p
Cp2d p2d 0 0.5p
Cp2db p2db 0 0.5p
Clatch latch 0 0.1p
Cd d 0 0.1p
Crp rp 0 0.3p
Crpb rpb 0 0.3p
Crn rn 0 0.3p
Crnb rnb 0 0.3p

.control
set num_threads=1
save v(vdd_comparator) v(latch) v(d) v(db) i(Vcomparator_supply) v(window_end_value)
tran 0.1n 11.2u 0 5n

* thresholds
meas tran supply find v(vdd_comparator) at=0.5u > /dev/null
let half = supply/2
let decision_pos_ns = 0
let decision_neg_ns = 0
let wrong_decisions = 0
let untimed_decisions = 0
let latch_edge_ns = 0
let latch_decision_ns = 0

* check every latch edge, the sign alternating from positive
foreach edge 1 3 5 7 9
  let start = $edge*1e-6
  let stop = start + 0.5e-6
  let sign = 1 - 2*(($edge - 1)/2 - 2*floor(($edge - 1)/4))
  meas tran latch_rise when v(latch)=$&half rise=1 from=$&start to=$&stop > /dev/null
  if (latch_rise - start)*1e9 > latch_edge_ns
    let latch_edge_ns = (latch_rise - start)*1e9
  end

  * decision valid from 150 ns after the edge to the next edge
  let early = latch_rise + 150e-9
  let late = latch_rise + 1.95e-6
  meas tran d_early find v(d) at=$&early > /dev/null
  meas tran d_late find v(d) at=$&late > /dev/null
  meas tran db_early find v(db) at=$&early > /dev/null
  if sign > 0
    let right = (d_early gt half) and (d_late gt half) and (db_early lt half)
  else
    let right = (d_early lt half) and (d_late lt half) and (db_early gt half)
  end

  * decision time, to d passing half the supply
  * A decision that repeats the last one has no edge to time.
  let before = latch_rise - 10e-9
  meas tran d_before find v(d) at=$&before > /dev/null
  let toggled = ((sign gt 0) and (d_before lt half)) or ((sign lt 0) and (d_before gt half))
  let timed = right and toggled
  let untimed_decisions = untimed_decisions + (right and not toggled)
  if timed
    if sign > 0
      meas tran d_cross when v(d)=$&half rise=1 from=$&latch_rise to=$&early > /dev/null
      let delay = (d_cross - latch_rise)*1e9
      if delay > decision_pos_ns
        let decision_pos_ns = delay
      end
      if (d_cross - start)*1e9 > latch_decision_ns
        let latch_decision_ns = (d_cross - start)*1e9
      end
    else
      meas tran d_cross when v(d)=$&half fall=1 from=$&latch_rise to=$&early > /dev/null
      let delay = (d_cross - latch_rise)*1e9
      if delay > decision_neg_ns
        let decision_neg_ns = delay
      end
      if (d_cross - start)*1e9 > latch_decision_ns
        let latch_decision_ns = (d_cross - start)*1e9
      end
    end
  end
  let wrong_decisions = wrong_decisions + (not right)
end
let decision_ns = decision_pos_ns
if decision_neg_ns > decision_ns
  let decision_ns = decision_neg_ns
end

* latch edge plus decision, from the clock source's edge, against the window's end
let window_end_ns = v(window_end_value)[0]*1e9
let window_margin_ns = window_end_ns - latch_decision_ns

* supply over four whole periods
meas tran comparator_current avg i(Vcomparator_supply) from=1u to=9u > /dev/null
let comparator_current_ua = -comparator_current*1e6
let comparator_power_uw = comparator_current_ua*supply

* figures
echo "decision_pos_ns = $&decision_pos_ns"
echo "decision_neg_ns = $&decision_neg_ns"
echo "decision_ns = $&decision_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "untimed_decisions = $&untimed_decisions"
echo "latch_edge_ns = $&latch_edge_ns"
echo "latch_decision_ns = $&latch_decision_ns"
echo "window_end_ns = $&window_end_ns"
echo "window_margin_ns = $&window_margin_ns"
echo "comparator_current_ua = $&comparator_current_ua"
echo "comparator_power_uw = $&comparator_power_uw"
.endc

.end
