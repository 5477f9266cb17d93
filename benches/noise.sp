* noise: window current noise of the hold nodes at the INT operating point
.options sparse

* SUPPLIES AND REFERENCES
vsupply_analog vdda 0 {vdd}
vreference vref_drive 0 1.08
rreference vref_drive vref 50
ireference 0 iref 10u
rreference_shunt iref 0 10meg

* PHASES HELD IN THE WINDOW
* The lines reach the core through their output inverters, and the PMOS lines' low
* level is VBP_STEER.
vint_n_pre int_n_pre 0 0
vint_nb_pre int_nb_pre 0 {vdd}
vint_p_pre int_p_pre 0 0
vint_pb_pre int_pb_pre 0 {vdd}
vgate gate 0 0
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0

* INPUT AT ITS COMMON MODE
ecommon inp_common 0 vcmi 0 1
vsignal inp_common inp_source dc 0 ac 1
rinp inp_source inp 100
rinn inp_common inn 100

* HOLD NODES HELD AT VREF
* Each sense source carries the net current into its hold node.
vsense_holdp holdp vref 0
vsense_holdn holdn vref 0
hsense sense 0 poly(2) vsense_holdp vsense_holdn 0 1 -1

xbias iref vbn_casc vbp_return vbp_steer vbn_buf vbn_trim vcmi vref vdda 0 camis_bias
xsteer int_n_pre int_nb_pre int_p_pre int_pb_pre int_n int_nb int_p int_pb vbp_steer vdda 0 camis_steer
xtail src_inp src_inn iref vbn_casc 0 camis_tail
.include benches/core_replica.spice
xreplica xcore.drain_inp xcore.drain_inn inp inn src_inp src_inn xcore.return_holdp xcore.return_holdn
+ xcore.return_top_holdp xcore.return_top_holdn holdp holdn int_pb vbp_return vdda 0 core_replica
xcore inp inn src_inp src_inn holdp holdn vref int_n int_nb int_p int_pb gate vbp_return vdda 0 camis_core
xtrim trim_low trim_low trim_low trim_low trim_high holdp holdn vref int_n int_nb vbn_trim vdda 0 camis_trim

.control
set num_threads=1

* SOURCE MARGINS
op
let tail_margin_mv = (@m.xtail.xsource_inp.msky130_fd_pr__nfet_01v8[vds] - @m.xtail.xsource_inp.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let cascode_margin_mv = (@m.xtail.xcascode_inp.msky130_fd_pr__nfet_01v8[vds] - @m.xtail.xcascode_inp.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let pair_margin_mv = ((v(xcore.drain_inp) - v(src_inp)) - @m.xreplica.xpair_inp.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let return_margin_mv = ((v(xcore.return_top_holdp) - v(xcore.return_holdp)) - abs(@m.xreplica.xreturn_holdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let net_holdp_na = i(vsense_holdp) * 1e9
let net_holdn_na = i(vsense_holdn) * 1e9
print tail_margin_mv cascode_margin_mv pair_margin_mv return_margin_mv net_holdp_na net_holdn_na

noise v(sense) vsignal dec 10 100 20g
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
