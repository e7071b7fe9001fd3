* Decisions of the whole modulator against x2

* compare every decision after the release with the sign of x2 at its latch edge
* The window is every cycle from the release to the end, and a cycle counts only where
* |x2| exceeds 20 mV at the latch edge. D is read halfway to the next latch edge. A
* failed meas keeps its old value, so each one starts from a value that it can't
* return, and a cycle whose latch edge or D is not found counts as a wrong decision.
let x2 = v(xdut.x2p) - v(xdut.x2n)
let latch_half = v(vdd)[0]/2
let wrong_decisions = 0
let missing_decisions = 0
let decided = 0
let cycle = 0
while cycle < cycles
  let edge = release + cycle*period
  let edge_stop = edge + period/2
  let latch_time = -1
  meas tran latch_time when v(xdut.latch)=latch_half rise=1 from=$&edge to=$&edge_stop > /dev/null
  if latch_time < edge
    let missing_decisions = missing_decisions + 1
  else
    let x2_latch = 0
    let d_read = -100
    meas tran x2_latch find x2 at=$&latch_time > /dev/null
    let read_time = latch_time + period/2
    meas tran d_read find v(dout) at=$&read_time > /dev/null
    if d_read < -10
      let missing_decisions = missing_decisions + 1
    else
      if abs(x2_latch) > 0.02
        let decided = decided + 1
        if (x2_latch > 0) & (d_read < latch_half)
          let wrong_decisions = wrong_decisions + 1
        end
        if (x2_latch < 0) & (d_read > latch_half)
          let wrong_decisions = wrong_decisions + 1
        end
      end
    end
  end
  let cycle = cycle + 1
end
let wrong_decisions = wrong_decisions + missing_decisions
print decided missing_decisions wrong_decisions
