* cycle: three cycles alternating +/-200 mV
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param first_window=41n
.include benches/camis_fixture.spice
.include benches/core_replica.spice

* CORE REPLICA
xreplica xdut.xcore.drain_inp xdut.xcore.drain_inn inp inn xdut.src_inp xdut.src_inn xdut.xcore.return_holdp xdut.xcore.return_holdn
+ xdut.xcore.return_top_holdp xdut.xcore.return_top_holdn xdut.holdp xdut.holdn xdut.int_pb xdut.vbp_return vdda 0 core_replica

* SIGNAL
* The input changes in the middle of each hold, well away from the windows.
vsignal_p inp_source inp_common pwl(0 0.1 {first_window+70n} 0.1 {first_window+71n} -0.1 {first_window+170n} -0.1 {first_window+171n} 0.1)
vsignal_n inn_source inp_common pwl(0 -0.1 {first_window+70n} -0.1 {first_window+71n} 0.1 {first_window+170n} 0.1 {first_window+171n} -0.1)

.control
set num_threads=1
save v(array_outp) v(array_outn) v(outp) v(outn) v(hold) v(xdut.int_n) v(xdut.clamp) v(xdut.holdp) v(xdut.holdn)

* PAIR OPERATING POINT
op
let eta = @m.xreplica.xpair_inp.msky130_fd_pr__nfet_01v8[gmbs] / @m.xreplica.xpair_inp.msky130_fd_pr__nfet_01v8[gm]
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

.endc
.end
