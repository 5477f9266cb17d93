* recovery: the phase generator's counter from an illegal state, reset never asserted

* SUPPLY
vsupply vddd 0 {vdd}

* CLOCK AND RESET
vclock clk_drive 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)
rclock clk_drive clk 50
vreset rst_drive 0 {vdd}
rreset rst_drive rst_n 50

* DEVICE UNDER TEST
xdut clk rst_n int_n int_nb int_p int_pb clamp hold vddd 0 camis_phases

* LOADS
cint_n int_n 0 150f
cint_nb int_nb 0 150f
cint_p int_p 0 100f
cint_pb int_pb 0 100f
cclamp clamp 0 10f
chold hold 0 50f

* ILLEGAL START
* Each flop's slave latch is forced, true node and complement, to q0 to q9 = 1101101001,
* which the counter's correction needs 17 clocks to clear. Both synchroniser flops
* hold a one, so the counter runs from the first edge.
.ic v(xdut.xsync1.a_1108_47#)={vdd} v(xdut.xsync1.a_1283_21#)=0
.ic v(xdut.xsync2.a_1108_47#)={vdd} v(xdut.xsync2.a_1283_21#)=0
.ic v(xdut.xstage0.a_1108_47#)={vdd} v(xdut.xstage0.a_1283_21#)=0 v(xdut.q0)={vdd}
.ic v(xdut.xstage1.a_1108_47#)={vdd} v(xdut.xstage1.a_1283_21#)=0 v(xdut.q1)={vdd}
.ic v(xdut.xstage2.a_1108_47#)=0 v(xdut.xstage2.a_1283_21#)={vdd} v(xdut.q2)=0
.ic v(xdut.xstage3.a_1108_47#)={vdd} v(xdut.xstage3.a_1283_21#)=0 v(xdut.q3)={vdd}
.ic v(xdut.xstage4.a_1108_47#)={vdd} v(xdut.xstage4.a_1283_21#)=0 v(xdut.q4)={vdd}
.ic v(xdut.xstage5.a_1108_47#)=0 v(xdut.xstage5.a_1283_21#)={vdd} v(xdut.q5)=0
.ic v(xdut.xstage6.a_1032_413#)={vdd} v(xdut.xstage6.a_1182_261#)=0 v(xdut.q6)={vdd}
.ic v(xdut.xstage7.a_1032_413#)=0 v(xdut.xstage7.a_1182_261#)={vdd} v(xdut.q7)=0
.ic v(xdut.xstage8.a_1032_413#)=0 v(xdut.xstage8.a_1182_261#)={vdd} v(xdut.q8)=0
.ic v(xdut.xstage9.a_1032_413#)={vdd} v(xdut.xstage9.a_1182_261#)=0 v(xdut.q9)={vdd}

.control
set num_threads=1
save v(vddd) v(clk) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7) v(xdut.q8) v(xdut.q9)
tran 0.5n 112n
let supply = v(vddd)[0]
let half = supply / 2
let period = 5n
let stop = 112n
meas tran clock_first when v(clk)=$&half rise=1

* COUNTER STATES
* The state is read before the first edge and in the middle of each period after it.
* Every state must follow from the one before by the counter's next-state logic,
* which shifts in the inverse of q9 and corrects stages 6 and 7.
compose forced values 1 1 0 1 1 0 1 0 0 1
let state = forced * 0
let previous = forced * 0
let predicted = forced * 0
let sequence_errors = 0
let recovery_clocks = 1000
let samples = 0
let moment = 1.5n
while moment lt stop
  foreach stage 0 1 2 3 4 5 6 7 8 9
    meas tran level find v(xdut.q$stage) at=$&moment
    let state[$stage] = level gt half
  end
  if samples eq 0
    let predicted = forced
  else
    let predicted[0] = 1 - previous[9]
    let predicted[1] = previous[0]
    let predicted[2] = previous[1]
    let predicted[3] = previous[2]
    let predicted[4] = previous[3]
    let predicted[5] = previous[4]
    let predicted[6] = previous[5] * (previous[1] + previous[6] - previous[1] * previous[6])
    let predicted[7] = previous[6] + previous[0] * previous[7] - previous[6] * previous[0] * previous[7]
    let predicted[8] = previous[7]
    let predicted[9] = previous[8]
  end
  if mean(abs(state - predicted)) gt 0
    let sequence_errors = sequence_errors + 1
  end

  * A legal Johnson state has at most one change between neighbouring stages.
  let changes = mean(abs(state[0,8] - state[1,9])) * 9
  if changes lt 1.5
    if recovery_clocks gt samples
      let recovery_clocks = samples
    end
  end
  let previous = state
  let samples = samples + 1
  let moment = clock_first + (samples - 0.5) * period
end
let legal_periods = samples - recovery_clocks
print sequence_errors recovery_clocks legal_periods
.endc
.end
