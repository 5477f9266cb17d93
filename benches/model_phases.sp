* model phases: the window that the phase generator gives the steering
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

* SUPPLIES AND REFERENCES
vsupply_analog vdda 0 {vdd}
vsupply_digital vddd 0 {vdd}
vreference vref_drive 0 1.08
rreference vref_drive vref 50
ireference 0 iref 10u
rreference_shunt iref 0 10meg

* CLOCK AND RESET
* As the whole-IP benches drive them
vclock clk_drive 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclock clk_drive clk 50
vreset rst_drive 0 pwl(0 0 12.3n 0 12.4n {vdd})
rreset rst_drive rst_n 50
vtrim4 trim4 0 {vdd*trim4}
vtrim3 trim3 0 {vdd*trim3}
vtrim2 trim2 0 {vdd*trim2}
vtrim1 trim1 0 {vdd*trim1}
vtrim0 trim0 0 {vdd*trim0}

* INPUT AT ITS COMMON MODE
ecommon inp_common 0 vcmi 0 1
rinp inp_common inp 100
rinn inp_common inn 100

* HOLD NODES PINNED
* The steering and trim gates load the phase lines as in the IP.
vsense_holdp holdp vref 0
vsense_holdn holdn vref 0
xphases clk rst_n int_n_pre int_nb_pre int_p_pre int_pb_pre clamp hold vddd 0 camis_phases
xsteer int_n_pre int_nb_pre int_p_pre int_pb_pre int_n int_nb int_p int_pb vbp_steer vdda 0 camis_steer
xbias iref vbn_casc vbp_return vbp_steer vbn_buf vbn_trim vcmi vref vdda 0 camis_bias
xtail src_inp src_inn iref vbn_casc 0 camis_tail
xcore inp inn src_inp src_inn holdp holdn vref int_n int_nb int_p int_pb 0 vbp_return vdda 0 camis_core
xtrim trim0 trim1 trim2 trim3 trim4 holdp holdn vref int_n int_nb vbn_trim vdda 0 camis_trim
chold hold 0 50f

.control
set num_threads=1
save v(int_n) v(int_nb) v(int_p) v(int_pb)
tran 50p 95n

* WINDOW
* The pair current changes sides where the two steering gates cross.
let steer = v(int_n) - v(int_nb)
meas tran window_open when steer=0 rise=1
meas tran window_close when steer=0 fall=1
let window_ns = (window_close - window_open) * 1e9
print window_ns
.endc
.end
