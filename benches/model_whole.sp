* model whole: transistor gain, pedestal and droop of two holds at +/-200 mV
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param first_window=41n
.include benches/camis_fixture.spice

* SIGNAL
* The input changes in the middle of the first hold, well away from the windows.
vsignal_p inp_source inp_common pwl(0 0.1 {first_window+70n} 0.1 {first_window+71n} -0.1)
vsignal_n inn_source inp_common pwl(0 -0.1 {first_window+70n} -0.1 {first_window+71n} 0.1)

.control
set num_threads=1
save v(array_outp) v(array_outn) v(hold) v(xdut.int_n) v(xdut.clamp) v(xdut.holdp) v(xdut.holdn)
* the second valid hold falls at 221.2 ns
tran 200p 225n

* HOLDS ON THE SAMPLING ARRAY
let output = v(array_outp) - v(array_outn)
meas tran hold_fall_first when v(hold)=0.8 fall=1
meas tran hold_fall_second when v(hold)=0.8 fall=2
meas tran out_positive find output at=$&hold_fall_first
meas tran out_negative find output at=$&hold_fall_second
let transistor_gain = (out_positive - out_negative) / 0.4
let pedestal_mv = (out_positive + out_negative) / 2 * 1000

* DROOP OF THE FIRST HOLD
* The first clamp after reset precedes the first window, so the second clamp ends this hold.
meas tran window_end when v(xdut.int_n)=0.8 fall=1
meas tran clamp_start when v(xdut.clamp)=0.8 rise=2
let droop_from = window_end + 1n
let held = v(xdut.holdp) - v(xdut.holdn)
meas tran held_early find held at=$&droop_from
meas tran held_late find held at=$&clamp_start
let droop_share = (held_early - held_late) / held_early
print transistor_gain pedestal_mv droop_share
.endc
.end
