* clamp: full-scale input, hold nodes while CLAMP is high
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param first_window=41n
.include benches/camis_fixture.spice

* SIGNAL
vsignal_p inp_source inp_common 0.2
vsignal_n inn_source inp_common -0.2

.control
set num_threads=1
save v(hold) v(vref) v(xdut.clamp) v(xdut.holdp) v(xdut.holdn) v(xdut.gate)
tran 50p 150n
write clamp.raw v(xdut.holdp) v(xdut.holdn) v(vref) v(xdut.clamp) v(hold)
.endc
.end
