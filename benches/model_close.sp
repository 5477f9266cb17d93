* model close: held differential lost as the steering closes the window
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

* SUPPLIES AND REFERENCES
vsupply_analog vdda 0 {vdd}
vsupply_digital vddd 0 {vdd}
vreference vref_drive 0 1.08
rreference vref_drive vref 50
ireference 0 iref 10u
rreference_shunt iref 0 10meg

* CLOCK AND RESET
vclock clk_drive 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclock clk_drive clk 50
vreset rst_drive 0 pwl(0 0 12.3n 0 12.4n {vdd})
rreset rst_drive rst_n 50
vtrim4 trim4 0 {vdd*trim4}
vtrim3 trim3 0 {vdd*trim3}
vtrim2 trim2 0 {vdd*trim2}
vtrim1 trim1 0 {vdd*trim1}
vtrim0 trim0 0 {vdd*trim0}

* INPUT
* 200 mV, so the hold nodes end the window near a full-scale hold
ecommon inp_common 0 vcmi 0 1
vsignal_p inp_source inp_common 0.1
vsignal_n inn_source inp_common -0.1
rinp inp_source inp 100
rinn inn_source inn 100

* HOLD NODES FREE
* The clamp stays open, and the hold nodes start the window at VREF as the clamp
* leaves them.
.ic v(holdp)=1.08 v(holdn)=1.08
xphases clk rst_n int_n_pre int_nb_pre int_p_pre int_pb_pre clamp hold vddd 0 camis_phases
xsteer int_n_pre int_nb_pre int_p_pre int_pb_pre int_n int_nb int_p int_pb vbp_steer vdda 0 camis_steer
xbias iref vbn_casc vbp_return vbp_steer vbn_buf vbn_trim vcmi vref vdda 0 camis_bias
xtail src_inp src_inn iref vbn_casc 0 camis_tail
xcore inp inn src_inp src_inn holdp holdn vref int_n int_nb int_p int_pb 0 vbp_return vdda 0 camis_core
xtrim trim0 trim1 trim2 trim3 trim4 holdp holdn vref int_n int_nb vbn_trim vdda 0 camis_trim
xbuffer holdp holdn outp outn vbn_buf vdda 0 camis_buffer
coutp outp 0 10f
coutn outn 0 10f
chold hold 0 50f

.control
set num_threads=1
save v(int_n) v(int_nb) v(holdp) v(holdn)
tran 50p 90n

* STEP ACROSS THE CLOSING EDGE
* The differential still ramps before the edge, so its slope over the 2 ns before
* that is carried to the edge.
let steer = v(int_n) - v(int_nb)
let held = v(holdp) - v(holdn)
meas tran window_close when steer=0 fall=1
let early = window_close - 4n
let before = window_close - 2n
let after = window_close + 2n
meas tran held_early find held at=$&early
meas tran held_before find held at=$&before
meas tran held_after find held at=$&after
let held_edge = held_before + (held_before - held_early)
let close_loss = 1 - held_after / held_edge
print close_loss held_edge held_after
.endc
.end
