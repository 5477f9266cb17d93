* boost: clamp gate booster driving both clamp switches onto full-scale holds

* SUPPLIES AND REFERENCE
vsupply_analog vdda 0 {vdd}
vsupply_digital vddd 0 {vdd}
vreference vref_drive 0 1.08
rreference vref_drive vref 50

* CLAMP FROM A LOGIC DRIVER
* High from 5 to 14 ns and from 105 to 114 ns
vphase phase 0 pulse(0 {vdd} 5n 100p 100p 8.9n 100n)
xclamp_drive phase 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2
cclamp_wire clamp 0 20f

* DEVICE UNDER TEST
xboost clamp gate vref vdda 0 camis_boost

* CLAMP SWITCHES AND HOLD CAPACITORS AS IN THE CORE
xclampp holdp gate vref 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclampn holdn gate vref 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdp holdp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xholdn holdn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* FULL-SCALE HOLDS
* HOLDP starts high for the first clamp. Transmission gates on their own supply
* set it low for the second, from 50 to 90 ns.
.ic v(holdp)=1.30 v(holdn)=0.86
vsupply_preset preset_vdd 0 {vdd}
vpreset preset_drive 0 pulse(0 {vdd} 50n 100p 100p 40n 200n)
vpreset_b preset_b_drive 0 pulse({vdd} 0 50n 100p 100p 40n 200n)
rpreset preset_drive preset 50
rpreset_b preset_b_drive preset_b 50
vset_holdp set_holdp 0 0.86
vset_holdn set_holdn 0 1.30
xpreset_holdp_n holdp preset set_holdp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpreset_holdp_p holdp preset_b set_holdp preset_vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpreset_holdn_n holdn preset set_holdn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpreset_holdn_p holdn preset_b set_holdn preset_vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* REPLICA CLAMP SWITCH
* A copy of the boosted gate drives a third switch with 1 mV across it, so the
* on-resistance is read without loading the gate line.
ecopy replica_gate 0 gate 0 1
vreplica_source replica_source 0 1.08
vreplica_drain replica_drain 0 1.081
xreplica replica_drain replica_gate replica_source 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
option method=gear
save all
tran 5p 125n 0 10p
write boost.raw all
let supply = v(vdda)[0]
let half = supply / 2

* CLAMP PULSES
meas tran clamp_rise1 when v(clamp)=$&half rise=1
meas tran clamp_fall1 when v(clamp)=$&half fall=1
meas tran clamp_rise2 when v(clamp)=$&half rise=2
meas tran clamp_fall2 when v(clamp)=$&half fall=2

* BOOSTED GATE
* The plateau is the mean from 1.5 to 0.5 ns before each CLAMP fall.
let boost = v(gate) - v(vref)
foreach k 1 2
  let from = clamp_fall$k - 1.5n
  let to = clamp_fall$k - 0.5n
  meas tran plateau$k avg boost from=$&from to=$&to
  let boost_ratio = plateau$k / supply
  print boost_ratio
end
let boost_repeat_mv = abs(plateau1 - plateau2) * 1000
print boost_repeat_mv

* GATE RELEASE AND OFF LEVEL
foreach k 1 2
  let fall = clamp_fall$k
  meas tran gate_low when v(gate)=0.05 fall=1 from=$&fall
  let release_ns = (gate_low - fall) * 1e9
  print release_ns
end
let from = clamp_fall1 + 4n
meas tran gate_off_high max v(gate) from=$&from to=$&clamp_rise2
meas tran gate_off_low min v(gate) from=$&from to=$&clamp_rise2
let gate_off_mv = abs(gate_off_high) * 1000
if abs(gate_off_low) > abs(gate_off_high)
  let gate_off_mv = abs(gate_off_low) * 1000
end
print gate_off_mv

* HOLD NODES
* A measure keeps seven significant digits, so the change of a held node is read as
* its peak-to-peak value and not as the difference of two measured levels.
* Each node's settling time is the last time it leaves 1 mV of VREF while CLAMP is
* high, or the whole clamp when it never comes within 1 mV.
foreach node holdp holdn
  let error = abs(v($node) - v(vref))
  foreach k 1 2
    let rise = clamp_rise$k
    let fall = clamp_fall$k
    meas tran error_end find error at=$&fall
    meas tran settled when error=1m cross=last from=$&rise to=$&fall
    let settle_ns = (settled - rise) * 1e9
    if error_end > 1m
      let settle_ns = (fall - rise) * 1e9
    end
    print settle_ns
  end
  meas tran held_change pp v($node) from=92n to=104n
  let hold_leak_uv = held_change * 1e6
  print hold_leak_uv
end

* CLAMP SWITCH ON-RESISTANCE
let replica_current = abs(i(vreplica_drain))
foreach k 1 2
  let from = clamp_fall$k - 1.5n
  let to = clamp_fall$k - 0.5n
  meas tran replica_mean avg replica_current from=$&from to=$&to
  let switch_ohm = 1m / replica_mean
  print switch_ohm
end

* SUPPLY CURRENT OVER ONE CYCLE
meas tran analog_mean avg i(vsupply_analog) from=$&clamp_rise1 to=$&clamp_rise2
let supply_ua = -analog_mean * 1e6
print supply_ua
.endc
.end
