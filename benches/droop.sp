* droop: full-scale input, hold nodes from the end of the window to the clamp
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/camis_fixture.spice

* SIGNAL
vsignal_p inp_source inp_common 0.2
vsignal_n inn_source inp_common -0.2

.control
set num_threads=1
save v(array_outp) v(array_outn) v(outp) v(outn) v(hold) v(xdut.int_n) v(xdut.clamp) v(xdut.holdp) v(xdut.holdn)
tran 200p 140n
write droop.raw v(array_outp) v(array_outn) v(outp) v(outn) v(hold)

* HOLD DROOP
* The first clamp after reset precedes the first window, so the second clamp ends this hold.
meas tran window_end when v(xdut.int_n)=0.8 fall=1
meas tran clamp_start when v(xdut.clamp)=0.8 rise=2
let droop_from = window_end + 1n
let held = v(xdut.holdp) - v(xdut.holdn)
meas tran held_early find held at=$&droop_from
meas tran held_late find held at=$&clamp_start
let droop_uv = abs(held_late - held_early) * 1e6

* OUTPUT AFTER HOLD FALLS
meas tran hold_fall when v(hold)=0.8 fall=1
let release_at = hold_fall + 2n
let output = v(array_outp) - v(array_outn)
meas tran output_at_fall find output at=$&hold_fall
meas tran output_after find output at=$&release_at
let release_uv = abs(output_after - output_at_fall) * 1e6
print droop_uv release_uv
.endc
.end
