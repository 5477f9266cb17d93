* cycle: three cycles alternating +/-200 mV
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param first_window=41n
.include benches/camis_fixture.spice

* SIGNAL
* The input changes in the middle of each hold, well away from the windows.
vsignal_p inp_source inp_common pwl(0 0.1 {first_window+70n} 0.1 {first_window+71n} -0.1 {first_window+170n} -0.1 {first_window+171n} 0.1)
vsignal_n inn_source inp_common pwl(0 -0.1 {first_window+70n} -0.1 {first_window+71n} 0.1 {first_window+170n} 0.1 {first_window+171n} -0.1)

.control
set num_threads=1
save v(array_outp) v(array_outn) v(outp) v(outn) v(hold) v(xdut.int_n) v(xdut.clamp) v(xdut.holdp) v(xdut.holdn) v(xdut.xcore.drain_inp) v(xdut.xcore.drain_inn)

* PAIR OPERATING POINT
op
let eta = @m.xdut.xcore.xpair_inp.msky130_fd_pr__nfet_01v8[gmbs] / @m.xdut.xcore.xpair_inp.msky130_fd_pr__nfet_01v8[gm]
print eta

tran 200p 330n
write cycle.raw v(array_outp) v(array_outn) v(outp) v(outn) v(hold) v(xdut.int_n) v(xdut.clamp) v(xdut.holdp) v(xdut.holdn)

* GAIN ON THE SAMPLING ARRAY
let output = v(array_outp) - v(array_outn)
meas tran hold_fall_first when v(hold)=0.8 fall=1
meas tran hold_fall_second when v(hold)=0.8 fall=2
meas tran hold_fall_third when v(hold)=0.8 fall=3
meas tran out_first find output at=$&hold_fall_first
meas tran out_second find output at=$&hold_fall_second
meas tran out_third find output at=$&hold_fall_third
let gain = (out_first + out_third - 2 * out_second) / 0.8
print gain
let out_first_mv = out_first * 1000
let out_second_mv = out_second * 1000
print out_first_mv out_second_mv

* ARRAY SETTLING
* Peak-to-peak of the array's differential over the last 5 ns of each hold.
let settle_from_first = hold_fall_first - 5n
let settle_from_second = hold_fall_second - 5n
let settle_from_third = hold_fall_third - 5n
meas tran settle_high_first max output from=$&settle_from_first to=$&hold_fall_first
meas tran settle_low_first min output from=$&settle_from_first to=$&hold_fall_first
meas tran settle_high_second max output from=$&settle_from_second to=$&hold_fall_second
meas tran settle_low_second min output from=$&settle_from_second to=$&hold_fall_second
meas tran settle_high_third max output from=$&settle_from_third to=$&hold_fall_third
meas tran settle_low_third min output from=$&settle_from_third to=$&hold_fall_third
let array_settle_mv = (settle_high_first - settle_low_first) * 1000
print array_settle_mv
let array_settle_mv = (settle_high_second - settle_low_second) * 1000
print array_settle_mv
let array_settle_mv = (settle_high_third - settle_low_third) * 1000
print array_settle_mv

* STEERING DIP
* The largest drop of a pair drain below both its settled levels around a changeover.
let dip = 0
meas tran edge_on when v(xdut.int_n)=0.8 rise=1
meas tran edge_off when v(xdut.int_n)=0.8 fall=1
foreach edge edge_on edge_off
  let centre = $edge
  let early = centre - 1n
  let late = centre + 2n
  let window_start = centre - 0.5n
  foreach node drain_inp drain_inn
    meas tran level_before find v(xdut.xcore.$node) at=$&early
    meas tran level_after find v(xdut.xcore.$node) at=$&late
    meas tran level_low min v(xdut.xcore.$node) from=$&window_start to=$&late
    let settled = level_before
    if level_after < level_before
      let settled = level_after
    end
    if settled - level_low > dip
      let dip = settled - level_low
    end
  end
end
let dip_mv = dip * 1000
print dip_mv
.endc
.end
