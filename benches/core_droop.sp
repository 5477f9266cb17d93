* core_droop: full-scale hold on the core alone, from the end of the window to the clamp
.include cells/camis_tail.spice
.include cells/camis_bias.spice
.include cells/camis_steer.spice

* SUPPLIES AND REFERENCES
vsupply_analog vdda 0 {vdd}
vreference vref_drive 0 1.08
rreference vref_drive vref 50
ireference 0 iref 10u
rreference_shunt iref 0 10meg

* INPUT DRIVE
* Full scale is 800 mVpp differential, so each side sits 200 mV from VCMI.
ecommon inp_common 0 vcmi 0 1
vsignal_p inp_source inp_common 0.2
vsignal_n inn_source inp_common -0.2
rinp inp_source inp 100
rinn inn_source inn 100

* PHASES
* The lines reach the core through their output inverters, so the predriver inputs
* take the opposite polarity, and the PMOS lines' low level is VBP_STEER. The cycle starts at 20 ns: the window runs to 60 ns and the clamp starts 85.5 ns
* into the cycle, after the non-overlap gap. The clamp before the window resets
* both hold nodes. Each steering pair is make-before-break, so the device that
* turns on leads its partner by one edge.
vint_n_pre int_n_drive 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 60.1n 0 60.2n {vdd})
vint_nb_pre int_nb_drive 0 pwl(0 0 20.1n 0 20.2n {vdd} 60n {vdd} 60.1n 0)
vint_pb_pre int_pb_drive 0 pwl(0 0 20n 0 20.1n {vdd} 60.1n {vdd} 60.2n 0)
vint_p_pre int_p_drive 0 pwl(0 {vdd} 20.1n {vdd} 20.2n 0 60n 0 60.1n {vdd})
rint_n int_n_drive int_n_pre 100
rint_nb int_nb_drive int_nb_pre 100
rint_pb int_pb_drive int_pb_pre 100
rint_p int_p_drive int_p_pre 100

* CLAMP GATE
* The booster lifts the gate about 0.88 VDDA above VREF.
vgate gate_drive 0 pwl(0 0 5.5n 0 5.6n {1.08+0.88*vdd} 15n {1.08+0.88*vdd} 15.1n 0 105.5n 0 105.6n {1.08+0.88*vdd} 115n {1.08+0.88*vdd} 115.1n 0)
rgate gate_drive gate 100

* BIAS AND TAILS
* The project's own bias and tails; the trim source is left out, so the return
* sources' share of its common-mode current only moves both hold nodes together.
xbias iref vbn_casc vbp_return vbp_steer vbn_buf vbn_trim vcmi vref vdda 0 camis_bias
xtail src_inp src_inn iref vbn_casc 0 camis_tail
xsteer int_n_pre int_nb_pre int_p_pre int_pb_pre int_n int_nb int_p int_pb vbp_steer vdda 0 camis_steer

* DEVICE UNDER TEST
xdut inp inn src_inp src_inn holdp holdn vref int_n int_nb int_p int_pb gate vbp_return vdda 0 camis_core

.control
set num_threads=1
save v(holdp) v(holdn) v(int_n) v(gate)
tran 100p 120n

* HOLD DROOP
let landed = 0
let window_end = -1
let clamp_start = -1
let held_early = -100
let held_late = -100
meas tran window_end when v(int_n)=0.8 fall=1
if window_end > 0
  let landed = landed + 1
end
meas tran clamp_start when v(gate)=0.2 rise=2
if clamp_start > 0
  let landed = landed + 1
end
let droop_from = window_end + 1n
let held = v(holdp) - v(holdn)
meas tran held_early find held at=$&droop_from
if held_early > -10
  let landed = landed + 1
end
meas tran held_late find held at=$&clamp_start
if held_late > -10
  let landed = landed + 1
end
if landed < 4
  echo "error: only $&landed of 4 measures landed"
  quit 1
end
let droop_uv = abs(held_late - held_early) * 1e6
let held_mv = held_early * 1e3
print droop_uv held_mv
.endc
.end
