* startup: supplies ramped from 0 V in 1 us, fixed +400 mV input
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/camis_fixture.spice

* RAMP AND RESET
* IREF flows from the start. The clock starts once the supplies are up, and reset
* is released between clock edges 202.3 ns after the ramp ends.
.param supply_start=0 supply_ramp=1u clock_start=1101n reset_release=1202.3n

* SIGNAL
vsignal_p inp_source inp_common 0.2
vsignal_n inn_source inp_common -0.2

.control
set num_threads=1
save v(array_outp) v(array_outn) v(hold) v(vdda) v(iref) v(vcmi)
save v(xdut.vbn_casc) v(xdut.vbp_return) v(xdut.vbn_buf)
tran 1n 1340n

* FINAL LEVELS
* Each line has arrived once it stays within 10 mV of its level at the end of the run.
let run_end = 1340n
let landed = 0
let missing = 0
foreach line vbn_casc vbp_return vbn_buf
  let final = -10
  meas tran final find v(xdut.$line) at=$&run_end
  if final > -10
    let landed = landed + 1
  else
    let missing = missing + 1
    echo error: no final level of $line
  end
  let distance_$line = abs(v(xdut.$line) - final)
end
let final = -10
meas tran final find v(vcmi) at=$&run_end
if final > -10
  let landed = landed + 1
else
  let missing = missing + 1
  echo error: no final level of vcmi
end
let distance_vcmi = abs(v(vcmi) - final)

* ARRIVALS
foreach line vbn_casc vbp_return vbn_buf vcmi
  let arrival = -1
  meas tran arrival when distance_$line=0.01 cross=last
  if arrival > 0
    let landed = landed + 1
    let arrival_ns_$line = arrival * 1e9
  else
    let missing = missing + 1
    echo error: $line never comes within 10 mV of its final level
  end
end

* FIRST VALID HOLD
let hold_rise = -1
let hold_fall = -1
meas tran hold_rise when v(hold)=0.8 rise=1
meas tran hold_fall when v(hold)=0.8 fall=1
let output = v(array_outp) - v(array_outn)
let first_output = -10
if hold_fall > 0
  meas tran first_output find output at=$&hold_fall
end
foreach result hold_rise hold_fall
  if $result > 0
    let landed = landed + 1
  else
    let missing = missing + 1
    echo error: no $result of the first valid hold
  end
end
if first_output > -10
  let landed = landed + 1
else
  let missing = missing + 1
  echo error: no output at the first valid hold
end

* IREF PIN
let iref_peak_v = -10
meas tran iref_peak_v max v(iref)
if iref_peak_v > -10
  let landed = landed + 1
else
  let missing = missing + 1
  echo error: no peak of IREF
end

if missing > 0
  echo error: $&missing of the startup measures are missing
  quit 1
end
echo landed $&landed startup measures
let hold_ns = hold_rise * 1e9
let gain = first_output / 0.4
print arrival_ns_vbn_casc arrival_ns_vbp_return arrival_ns_vbn_buf arrival_ns_vcmi
print hold_ns gain iref_peak_v
.endc
.end
