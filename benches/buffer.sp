* buffer: follower gain, sink headroom, hold node load and settling after a hold ramp

* SUPPLY AND BIAS
vsupply vdda 0 {vdd}
* 10 uA into a diode, as in the bias cell
ireference vdda vbn 10u
xbias_diode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* HOLD NODES
* 5 mV/ns ramps from 5 to 45 ns, rising on P and falling on N
vholdp holdp_drive 0 dc 1.08 ac 1 pwl(0 1.0 5n 1.0 45n 1.2)
vholdn holdn_drive 0 dc 1.08 pwl(0 1.16 5n 1.16 45n 0.96)
rholdp holdp_drive holdp 100
rholdn holdn_drive holdn 100

* DEVICE UNDER TEST
xbuffer holdp holdn outp outn vbn vdda 0 camis_buffer

* SAR SAMPLING ARRAYS
xarray_outp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xarray_outn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1

* HOLD NODE LOAD
* The follower's gate is part of the 80 fF parasitic budget of each hold node.
ac lin 1 1meg 1meg
let hold_load = abs(imag(i(vholdp))) / (2 * pi * 1meg)
let hold_load_ff = hold_load * 1e15
print hold_load_ff

* GAIN AND SINK HEADROOM OVER THE HOLD RANGE
* The hold nodes span 0.8 to 1.38 V over the corners.
save v(outp) v(outn) @m.xbuffer.xsinkp1.msky130_fd_pr__nfet_01v8[vdsat]
dc vholdp 0.78 1.40 0.005
let gain = deriv(v(outp))
let sink_margin = v(outp) - @m.xbuffer.xsinkp1.msky130_fd_pr__nfet_01v8[vdsat]
meas dc gain_low min gain from=0.8 to=1.38
meas dc gain_high max gain from=0.8 to=1.38
meas dc margin_least min sink_margin from=0.8 to=1.38
let sink_margin_mv = margin_least * 1000
let gain = gain_low
print gain
let gain = gain_high
print gain
print sink_margin_mv

* SETTLING AFTER THE RAMP
* The distance from the final value 10 ns after the ramp ends. The final value leaves
* out the closing time point, which ngspice takes with a short step. A measure keeps
* seven significant digits, so each output is first taken relative to its last point.
tran 20p 80n 0 50p
let settle_uv = 0
foreach output outp outn
  let last_point = v($output)[length(v($output)) - 1]
  let relative = v($output) - last_point
  meas tran final avg relative from=70n to=79.9n
  meas tran late find relative at=55n
  if abs(late - final) * 1e6 > settle_uv
    let settle_uv = abs(late - final) * 1e6
  end
end
print settle_uv
.endc
.end
