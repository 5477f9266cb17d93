* model window: transconductor transfer, hold node capacitance and trim step
.param differential=0
.param swing_p=0
.param swing_n=0
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

* SUPPLIES AND REFERENCES
vsupply_analog vdda 0 {vdd}
vreference vref_drive 0 1.08
rreference vref_drive vref 50
ireference 0 iref 10u
rreference_shunt iref 0 10meg

* PHASES HELD IN THE WINDOW
* The lines reach the core through their output inverters, so the predriver inputs
* take the opposite polarity.
vint_n_pre int_n_pre 0 0
vint_nb_pre int_nb_pre 0 {vdd}
vint_p_pre int_p_pre 0 0
vint_pb_pre int_pb_pre 0 {vdd}
vgate gate 0 0
vtrim4 trim4 0 {vdd*trim4}
vtrim3 trim3 0 {vdd*trim3}
vtrim2 trim2 0 {vdd*trim2}
vtrim1 trim1 0 {vdd*trim1}
vtrim0 trim0 0 {vdd*trim0}

* INPUT
ecommon inp_common 0 vcmi 0 1
vsignal_p inp_source inp_common {differential/2}
vsignal_n inn_source inp_common {-differential/2}
rinp inp_source inp 100
rinn inn_source inn 100

* HOLD NODES PINNED
* Each sense source carries the net current into its hold node, and drives the
* nodes in antiphase for the capacitance.
vsense_holdp holdp vref dc {swing_p} ac 1
vsense_holdn holdn vref dc {swing_n} ac -1

* BLOCKS ON THE HOLD NODES
* The follower carries its window load, the open sample switch and its wiring.
xbias iref vbn_casc vbp_return vbp_steer vbn_buf vbn_trim vcmi vref vdda 0 camis_bias
xsteer int_n_pre int_nb_pre int_p_pre int_pb_pre int_n int_nb int_p int_pb vbp_steer vdda 0 camis_steer
xtail src_inp src_inn iref vbn_casc 0 camis_tail
xcore inp inn src_inp src_inn holdp holdn vref int_n int_nb int_p int_pb gate vbp_return vdda 0 camis_core
xtrim trim0 trim1 trim2 trim3 trim4 holdp holdn vref int_n int_nb vbn_trim vdda 0 camis_trim
xbuffer holdp holdn outp outn vbn_buf vdda 0 camis_buffer
coutp outp 0 10f
coutn outn 0 10f

.control
set num_threads=1

* HOLD NODE CAPACITANCE
* Differential drive at 1 MHz, so the coupling between the nodes counts twice as
* it does for a differential charge.
ac lin 1 1meg 1meg
let hold_capacitance_value = abs(imag(i(vsense_holdp))) / (2 * pi * 1e6)
set capacitance_text = "$&hold_capacitance_value"

* Loop state stays in the const plot, since every op opens a plot of its own.
setplot const
let hold_capacitance = $capacitance_text
let window = 40e-9

* TRANSFER
* The first pass pins both hold nodes at VREF, the second at the level that the
* first pass's current reaches over the window. The window's mean current lies
* between them.
let current_start = vector(11) * 0
let current_end = vector(11) * 0
let swing_p_level = vector(11) * 0
let swing_n_level = vector(11) * 0
let landed = 0
let pass = 0
while pass < 2
  let step = 0
  while step < 11
    let level = -0.4 + 0.08 * step
    let high_p = swing_p_level[step]
    let high_n = swing_n_level[step]
    alterparam differential = $&level
    alterparam swing_p = $&high_p
    alterparam swing_n = $&high_n
    reset
    op
    let net_p = i(vsense_holdp)
    let net_n = i(vsense_holdn)
    set net_p_text = "$&net_p"
    set net_n_text = "$&net_n"
    setplot const
    let net_p = $net_p_text
    let net_n = $net_n_text
    if pass eq 0
      let current_start[step] = net_p - net_n
      let swing_p_level[step] = net_p * window / hold_capacitance
      let swing_n_level[step] = net_n * window / hold_capacitance
    else
      let current_end[step] = net_p - net_n
    end
    let landed = landed + 1
    let step = step + 1
  end
  let pass = pass + 1
end

* TRIM STEP
* One LSB above code 16 at zero input and the hold nodes at VREF
alterparam differential = 0
alterparam swing_p = 0
alterparam swing_n = 0
alterparam trim0 = 0
reset
op
let trim_base = i(vsense_holdp) - i(vsense_holdn)
set trim_base_text = "$&trim_base"
alterparam trim0 = 1
reset
op
let trim_next = i(vsense_holdp) - i(vsense_holdn)
set trim_next_text = "$&trim_next"
setplot const
let trim_lsb_current = $trim_next_text - $trim_base_text
let landed = landed + 2
if landed < 24
  echo model window: only $&landed of 24 operating points landed
  quit 1
end

* Each sense current is the current that would charge its hold node.
let index = 0
while index < 11
  let start_value = current_start[index]
  let end_value = current_end[index]
  echo current $&index $&start_value $&end_value
  let index = index + 1
end
let trim_lsb_na = trim_lsb_current * 1e9
let hold_capacitance_ff = hold_capacitance * 1e15
print hold_capacitance_ff trim_lsb_na
.endc
.end
