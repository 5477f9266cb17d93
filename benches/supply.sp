* supply: mean supply current over the first whole cycle after reset
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/camis_fixture.spice

* SIGNAL
vsignal_p inp_source inp_common 0.2
vsignal_n inn_source inp_common -0.2

.control
set num_threads=1
save i(vsupply_analog) i(vsupply_digital) v(xdut.int_n)
tran 200p 150n

* ONE WHOLE CYCLE
meas tran cycle_start when v(xdut.int_n)=0.8 rise=1
let cycle_end = cycle_start + 100n
meas tran analog_mean avg i(vsupply_analog) from=$&cycle_start to=$&cycle_end
meas tran digital_mean avg i(vsupply_digital) from=$&cycle_start to=$&cycle_end
let analog_ma = abs(analog_mean) * 1000
let digital_ma = abs(digital_mean) * 1000
let idd_ma = analog_ma + digital_ma
print analog_ma digital_ma idd_ma
.endc
.end
