* pedestal: zero input, TRIM = 16
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/camis_fixture.spice

* SIGNAL
vsignal_p inp_source inp_common 0
vsignal_n inn_source inp_common 0

.control
set num_threads=1
save v(array_outp) v(array_outn) v(hold) v(vref) v(xdut.int_n) v(xdut.holdp) v(xdut.holdn)
* the second valid hold falls at 221.2 ns
tran 200p 225n

* FIRST TWO VALID HOLDS
let output = v(array_outp) - v(array_outn)
meas tran pedestal_first find output when v(hold)=0.8 fall=1
meas tran pedestal_second find output when v(hold)=0.8 fall=2
let pedestal_mv = pedestal_first * 1000
let repeat_uv = abs(pedestal_second - pedestal_first) * 1e6
print pedestal_mv repeat_uv

* HOLD NODES AS THE FIRST WINDOW OPENS
meas tran window_start when v(xdut.int_n)=0.8 rise=1
let offset_holdp = v(xdut.holdp) - v(vref)
let offset_holdn = v(xdut.holdn) - v(vref)
meas tran start_holdp find offset_holdp at=$&window_start
meas tran start_holdn find offset_holdn at=$&window_start
let start_mv = abs(start_holdp) * 1000
if abs(start_holdn) > abs(start_holdp)
  let start_mv = abs(start_holdn) * 1000
end
print start_mv
.endc
.end
