Clock timing

* supplies, one for each block
Vclock_supply vdd_clock 0 {vdd}
Vselect_supply vdd_select 0 {vdd}

* clock, reset released on the rising edge at 3 us
Vclk clk_source 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
Rclk clk_source clk 100
Vreset reset_source 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
Rreset reset_source reset 100

* decision, high until the phase 1 at 7.5 us and low after it
Vd d_source 0 pwl(0 {vdd} 7.5u {vdd} 7.502u 0)
Vdb db_source 0 pwl(0 0 7.5u 0 7.502u {vdd})
Rd d_source d 100
Rdb db_source db 100

* blocks
Xclock clk reset p1 p1b p1d p1db p2 p2b p2d p2db latch rst rstb vdd_clock 0 clock_generator
Xselect d db p2d p2db rp rpb rn rnb vdd_select 0 reference_select

* switch gates of both integrators
Cp1 p1 0 0.5p
Cp1b p1b 0 0.5p
Cp1d p1d 0 0.5p
Cp1db p1db 0 0.5p
Cp2 p2 0 0.5p
Cp2b p2b 0 0.5p
Cp2d p2d 0 0.5p
Cp2db p2db 0 0.5p
Clatch latch 0 0.1p
Crst rst 0 0.1p
Crstb rstb 0 0.1p
Crp rp 0 0.3p
Crpb rpb 0 0.3p
Crn rn 0 0.3p
Crnb rnb 0 0.3p

.control
set num_threads=1
save v(clk) v(vdd_clock) v(reset) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) v(latch) v(rst) v(rstb) v(rp) v(rpb) v(rn) v(rnb) i(Vclock_supply) i(Vselect_supply)
tran 0.1n 11.5u 0 5n

* thresholds
meas tran supply find v(vdd_clock) at=1u > /dev/null
let half = supply/2
let gap_ns = 1e3
let gap_max_ns = 0
let select_margin_ns = 1e3
let advance_min_ns = 1e3
let advance_max_ns = 0
let skew_ns = 0
let latch_lead_ns = 1e3
let latch_after_p2d_ns = 1e3
let rise_first_ns = 1e3
let rise_last_ns = -1e3
let fall_first_ns = 1e3
let fall_last_ns = -1e3

* step through the four clock edges of each decision after reset
foreach edge 4 5 6 7 8 9 10 11
  let start = $edge*1e-6
  let stop = start + 0.5e-6
  if $edge < 7.5
    set select = rp
    set select_b = rpb
  else
    set select = rn
    set select_b = rnb
  end

  * name the phases that close and open at this edge
  let parity = $edge - 2*floor($edge/2)
  if parity = 0
    set off = 1
    set on = 2
  else
    set off = 2
    set on = 1
  end
  set off_advanced = p{$off}
  set off_delayed = {$off_advanced}d
  set off_advanced_b = {$off_advanced}b
  set off_delayed_b = {$off_advanced}db
  set on_advanced = p{$on}
  set on_delayed = {$on_advanced}d
  set on_advanced_b = {$on_advanced}b
  set on_delayed_b = {$on_advanced}db

  * last switch off, with the select when phase 2 closes
  let last_off = 0
  let select_off = 0
  foreach net $off_advanced $off_delayed
    meas tran edge_time when v($net)=$&half fall=1 from=$&start to=$&stop > /dev/null
    if edge_time > last_off
      let last_off = edge_time
    end
  end
  foreach net $off_advanced_b $off_delayed_b
    meas tran edge_time when v($net)=$&half rise=1 from=$&start to=$&stop > /dev/null
    if edge_time > last_off
      let last_off = edge_time
    end
  end
  if $off = 2
    meas tran edge_time when v($select)=$&half fall=1 from=$&start to=$&stop > /dev/null
    let select_off = edge_time
    meas tran edge_time when v({$select}b)=$&half rise=1 from=$&start to=$&stop > /dev/null
    if edge_time > select_off
      let select_off = edge_time
    end
    if select_off > last_off
      let last_off = select_off
    end
  end

  * first switch on, with the select when phase 2 opens
  let first_on = 1
  let delayed_on = 1
  foreach net $on_advanced $on_delayed
    meas tran edge_time when v($net)=$&half rise=1 from=$&start to=$&stop > /dev/null
    if edge_time < first_on
      let first_on = edge_time
    end
  end
  foreach net $on_advanced_b $on_delayed_b
    meas tran edge_time when v($net)=$&half fall=1 from=$&start to=$&stop > /dev/null
    if edge_time < first_on
      let first_on = edge_time
    end
  end
  if $on = 2
    meas tran edge_time when v($select)=$&half rise=1 from=$&start to=$&stop > /dev/null
    if edge_time < first_on
      let first_on = edge_time
    end
    meas tran edge_time when v({$select}b)=$&half fall=1 from=$&start to=$&stop > /dev/null
    if edge_time < first_on
      let first_on = edge_time
    end
  end

  * non-overlap gap
  let gap = (first_on - last_off)*1e9
  if gap < gap_ns
    let gap_ns = gap
  end
  if gap > gap_max_ns
    let gap_max_ns = gap
  end

  * select off against the delayed phase 1 on
  if $off = 2
    meas tran edge_time when v(p1d)=$&half rise=1 from=$&start to=$&stop > /dev/null
    let delayed_on = edge_time
    meas tran edge_time when v(p1db)=$&half fall=1 from=$&start to=$&stop > /dev/null
    if edge_time < delayed_on
      let delayed_on = edge_time
    end
    let margin = (delayed_on - select_off)*1e9
    if margin < select_margin_ns
      let select_margin_ns = margin
    end
  end

  * advanced to delayed falling edge, true and complement
  meas tran advanced when v($off_advanced)=$&half fall=1 from=$&start to=$&stop > /dev/null
  meas tran delayed when v($off_delayed)=$&half fall=1 from=$&start to=$&stop > /dev/null
  meas tran advanced_b when v($off_advanced_b)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran delayed_b when v($off_delayed_b)=$&half rise=1 from=$&start to=$&stop > /dev/null
  foreach pair 1 2
    if $pair = 1
      let advance = (delayed - advanced)*1e9
    else
      let advance = (delayed_b - advanced_b)*1e9
    end
    if advance < advance_min_ns
      let advance_min_ns = advance
    end
    if advance > advance_max_ns
      let advance_max_ns = advance
    end
  end

  * complement skew of every phase net on both edges
  meas tran true_rise when v($on_advanced)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran complement_fall when v($on_advanced_b)=$&half fall=1 from=$&start to=$&stop > /dev/null
  meas tran delayed_rise when v($on_delayed)=$&half rise=1 from=$&start to=$&stop > /dev/null
  meas tran delayed_complement_fall when v($on_delayed_b)=$&half fall=1 from=$&start to=$&stop > /dev/null
  let skews = vector(4)
  let skews[0] = abs(advanced_b - advanced)
  let skews[1] = abs(delayed_b - delayed)
  let skews[2] = abs(complement_fall - true_rise)
  let skews[3] = abs(delayed_complement_fall - delayed_rise)
  if vecmax(skews)*1e9 > skew_ns
    let skew_ns = vecmax(skews)*1e9
  end

  * first and last event after the clock source's edge, as the long runs place
  * their breakpoint windows from it
  let first_event = 1
  let last_event = 0
  foreach net clk p1 p1b p1d p1db p2 p2b p2d p2db latch $select $select_b
    let edge_time = -1
    meas tran edge_time when v($net)=$&half cross=1 from=$&start to=$&stop > /dev/null
    if edge_time < start
      echo "no $net edge after the clock edge at $&start s"
      let edge_time = stop
    end
    if edge_time < first_event
      let first_event = edge_time
    end
    if edge_time > last_event
      let last_event = edge_time
    end
  end
  let first_event = (first_event - start)*1e9
  let last_event = (last_event - start)*1e9
  if parity = 0
    if first_event < fall_first_ns
      let fall_first_ns = first_event
    end
    if last_event > fall_last_ns
      let fall_last_ns = last_event
    end
  else
    if first_event < rise_first_ns
      let rise_first_ns = first_event
    end
    if last_event > rise_last_ns
      let rise_last_ns = last_event
    end
  end

  * latch clock against the phases around it
  if $on = 1
    meas tran latch_rise when v(latch)=$&half rise=1 from=$&start to=$&stop > /dev/null
    meas tran p2d_fall when v(p2d)=$&half fall=1 from=$&start to=$&stop > /dev/null
    let lead = (true_rise - latch_rise)*1e9
    if lead < latch_lead_ns
      let latch_lead_ns = lead
    end
    let after = (latch_rise - p2d_fall)*1e9
    if after < latch_after_p2d_ns
      let latch_after_p2d_ns = after
    end
  end
end

* inactive select must stay off
let select_glitches = 0
meas tran rn_peak max v(rn) from=3u to=7.5u > /dev/null
meas tran rnb_dip min v(rnb) from=3u to=7.5u > /dev/null
meas tran rp_peak max v(rp) from=7.6u to=11.5u > /dev/null
meas tran rpb_dip min v(rpb) from=7.6u to=11.5u > /dev/null
if rn_peak > half
  let select_glitches = select_glitches + 1
end
if rp_peak > half
  let select_glitches = select_glitches + 1
end
if rnb_dip < half
  let select_glitches = select_glitches + 1
end
if rpb_dip < half
  let select_glitches = select_glitches + 1
end

* reset buffer
meas tran reset_fall when v(reset)=$&half fall=1 > /dev/null
meas tran rst_fall when v(rst)=$&half fall=1 > /dev/null
meas tran rstb_rise when v(rstb)=$&half rise=1 > /dev/null
let reset_delay_ns = (rst_fall - reset_fall)*1e9
let reset_skew_ns = abs(rstb_rise - rst_fall)*1e9

* supply over four whole periods after reset
meas tran clock_current avg i(Vclock_supply) from=3u to=11u > /dev/null
meas tran select_current avg i(Vselect_supply) from=3u to=11u > /dev/null
let clock_current_ua = -clock_current*1e6
let select_current_ua = -select_current*1e6
let clock_power_uw = clock_current_ua*supply
let select_power_uw = select_current_ua*supply

* figures
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "select_margin_ns = $&select_margin_ns"
echo "advance_min_ns = $&advance_min_ns"
echo "advance_max_ns = $&advance_max_ns"
echo "complement_skew_ns = $&skew_ns"
echo "latch_lead_ns = $&latch_lead_ns"
echo "latch_after_p2d_ns = $&latch_after_p2d_ns"
echo "select_glitches = $&select_glitches"
echo "rise_first_ns = $&rise_first_ns"
echo "rise_last_ns = $&rise_last_ns"
echo "fall_first_ns = $&fall_first_ns"
echo "fall_last_ns = $&fall_last_ns"
echo "reset_delay_ns = $&reset_delay_ns"
echo "reset_skew_ns = $&reset_skew_ns"
echo "clock_current_ua = $&clock_current_ua"
echo "clock_power_uw = $&clock_power_uw"
echo "select_current_ua = $&select_current_ua"
echo "select_power_uw = $&select_power_uw"
.endc

.end
