* transfer: static transconductance with the hold nodes at VREF and at their end-of-window swing
.param differential=0
.param swing_p=0
.param swing_n=0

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

* INPUT
ecommon inp_common 0 vcmi 0 1
vsignal_p inp_source inp_common {differential/2}
vsignal_n inn_source inp_common {-differential/2}
rinp inp_source inp 100
rinn inn_source inn 100

* HOLD NODES PINNED
* Each sense source carries the net current into its hold node.
vsense_holdp holdp vref {swing_p}
vsense_holdn holdn vref {swing_n}

* HOLD CAPACITOR PROBE
* One hold MIM on its own, read by a 1 MHz AC run, sets the swing at this corner.
vprobe probe 0 dc 0 ac 1
xprobe probe 0 sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2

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

ac lin 1 1meg 1meg
let probe_cap = abs(imag(i(vprobe))) / (2 * pi * 1e6)
set hold_cap_value = "$&probe_cap"

* Loop state stays in the const plot, since every op opens a plot of its own.
setplot const
let hold_cap = $hold_cap_value
let hold_cap_pf = hold_cap * 1e12
print hold_cap_pf
let window = 40e-9

* INPUT LEVELS
* The first pass pins both hold nodes at VREF. The second pins each at the voltage
* its first-pass current reaches over the window on the MIM alone, which is a few
* percent above the real swing because the node's parasitics are left out.
let vin = vector(11) * 0
let current_vref = vector(11) * 0
let current_swing = vector(11) * 0
let pair_vref = vector(11) * 0
let pair_swing = vector(11) * 0
let return_vref = vector(11) * 0
let return_swing = vector(11) * 0
let swing_p_level = vector(11) * 0
let swing_n_level = vector(11) * 0
let margin_vref = 1
let margin_swing = 1
let return_least = 1
let pair_least = 1
let steer_least = 1
let landed = 0
let pass = 0
while pass < 2
  let step = 0
  while step < 11
    let level = -0.4 + 0.08 * step
    let vin[step] = level
    let high_p = swing_p_level[step]
    let high_n = swing_n_level[step]
    alterparam differential = $&level
    alterparam swing_p = $&high_p
    alterparam swing_n = $&high_n
    reset
    op
    let net_p = i(vsense_holdp)
    let net_n = i(vsense_holdn)
    * The replicas are one finger each, of two in a pair device and sixteen in a return source.
    let pair = 2 * (@m.xreplica.xpair_inp.msky130_fd_pr__nfet_01v8[id] - @m.xreplica.xpair_inn.msky130_fd_pr__nfet_01v8[id])
    let return_current = 16 * (abs(@m.xreplica.xreturn_holdp.msky130_fd_pr__pfet_01v8_lvt[id]) - abs(@m.xreplica.xreturn_holdn.msky130_fd_pr__pfet_01v8_lvt[id]))
    let margin = 1
    let device_margin = vector(10)
    let device_margin[0] = @m.xreplica.xpair_inp.msky130_fd_pr__nfet_01v8[vds] - @m.xreplica.xpair_inp.msky130_fd_pr__nfet_01v8[vdsat]
    let device_margin[1] = @m.xreplica.xpair_inn.msky130_fd_pr__nfet_01v8[vds] - @m.xreplica.xpair_inn.msky130_fd_pr__nfet_01v8[vdsat]
    let device_margin[2] = abs(@m.xreplica.xreturn_holdp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica.xreturn_holdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let device_margin[3] = abs(@m.xreplica.xreturn_holdn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xreplica.xreturn_holdn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let device_margin[4] = @m.xtail.xsource_inp.msky130_fd_pr__nfet_01v8[vds] - @m.xtail.xsource_inp.msky130_fd_pr__nfet_01v8[vdsat]
    let device_margin[5] = @m.xtail.xsource_inn.msky130_fd_pr__nfet_01v8[vds] - @m.xtail.xsource_inn.msky130_fd_pr__nfet_01v8[vdsat]
    let device_margin[6] = @m.xtail.xcascode_inp.msky130_fd_pr__nfet_01v8[vds] - @m.xtail.xcascode_inp.msky130_fd_pr__nfet_01v8[vdsat]
    let device_margin[7] = @m.xtail.xcascode_inn.msky130_fd_pr__nfet_01v8[vds] - @m.xtail.xcascode_inn.msky130_fd_pr__nfet_01v8[vdsat]
    let device_margin[8] = abs(@m.xreplica.xsteer_holdp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica.xsteer_holdp.msky130_fd_pr__pfet_01v8[vdsat])
    let device_margin[9] = abs(@m.xreplica.xsteer_holdn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreplica.xsteer_holdn.msky130_fd_pr__pfet_01v8[vdsat])
    let margin = vecmin(device_margin)
    * HEADROOM BUDGET
    * Both stacks at the full-scale hold, the return side on HOLDP and the sink side on HOLDN.
    if pass eq 1
      if step eq 10
        let budget_return_resistor_mv = (v(vdda) - v(xcore.return_top_holdp)) * 1000
        let budget_return_source_mv = (v(xcore.return_top_holdp) - v(xcore.return_holdp)) * 1000
        let budget_return_vdsat_mv = abs(@m.xreplica.xreturn_holdp.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
        let budget_steer_p_mv = (v(xcore.return_holdp) - v(holdp)) * 1000
        let budget_steer_p_vdsat_mv = abs(@m.xreplica.xsteer_holdp.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
        let budget_hold_high_mv = v(holdp) * 1000
        let budget_hold_low_mv = v(holdn) * 1000
        let budget_steer_n_mv = (v(holdn) - v(xcore.drain_inp)) * 1000
        let budget_pair_mv = (v(xcore.drain_inp) - v(src_inp)) * 1000
        let budget_pair_vdsat_mv = @m.xreplica.xpair_inp.msky130_fd_pr__nfet_01v8[vdsat] * 1000
        let budget_tail_cascode_mv = (v(src_inp) - v(xtail.middle_inp)) * 1000
        let budget_tail_cascode_vdsat_mv = @m.xtail.xcascode_inp.msky130_fd_pr__nfet_01v8[vdsat] * 1000
        let budget_tail_source_mv = (v(xtail.middle_inp) - v(xtail.bottom_inp)) * 1000
        let budget_tail_source_vdsat_mv = @m.xtail.xsource_inp.msky130_fd_pr__nfet_01v8[vdsat] * 1000
        let budget_tail_resistor_mv = v(xtail.bottom_inp) * 1000
        print budget_return_resistor_mv budget_return_source_mv budget_return_vdsat_mv budget_steer_p_mv budget_steer_p_vdsat_mv budget_hold_high_mv
        print budget_hold_low_mv budget_steer_n_mv budget_pair_mv budget_pair_vdsat_mv budget_tail_cascode_mv budget_tail_cascode_vdsat_mv budget_tail_source_mv budget_tail_source_vdsat_mv budget_tail_resistor_mv
      end
    end
    let return_margin = vecmin(device_margin[2,3])
    let pair_margin = vecmin(device_margin[0,1])
    let steer_margin = vecmin(device_margin[8,9])
    set steer_margin_value = "$&steer_margin"
    set return_margin_value = "$&return_margin"
    set pair_margin_value = "$&pair_margin"
    set net_p_value = "$&net_p"
    set net_n_value = "$&net_n"
    set pair_value = "$&pair"
    set return_value = "$&return_current"
    set margin_value = "$&margin"
    setplot const
    let net_p = $net_p_value
    let net_n = $net_n_value
    let pair = $pair_value
    let return_current = $return_value
    let margin = $margin_value
    let return_margin = $return_margin_value
    let pair_margin = $pair_margin_value
    let steer_margin = $steer_margin_value
    if pass eq 0
      let current_vref[step] = net_p - net_n
      let pair_vref[step] = pair
      let return_vref[step] = return_current
      let swing_p_level[step] = net_p * window / hold_cap
      let swing_n_level[step] = net_n * window / hold_cap
      if margin < margin_vref
        let margin_vref = margin
      end
    else
      let current_swing[step] = net_p - net_n
      let pair_swing[step] = pair
      let return_swing[step] = return_current
      if margin < margin_swing
        let margin_swing = margin
      end
      if return_margin < return_least
        let return_least = return_margin
      end
      if pair_margin < pair_least
        let pair_least = pair_margin
      end
      if steer_margin < steer_least
        let steer_least = steer_margin
      end
    end
    let landed = landed + 1
    let step = step + 1
  end
  let pass = pass + 1
end
if landed < 22
  echo transfer: only $&landed of 22 operating points landed
  quit 1
end

* STRAIGHT-LINE FITS
* INL in % of the fitted full scale, as the inl bench takes it.
let vin_mean = mean(vin)
let spread = mean((vin - vin_mean) * (vin - vin_mean))
let fit_vref = mean((vin - vin_mean) * (current_vref - mean(current_vref))) / spread
let fit_swing = mean((vin - vin_mean) * (current_swing - mean(current_swing))) / spread
let residual_vref = current_vref - mean(current_vref) - fit_vref * (vin - vin_mean)
let residual_swing = current_swing - mean(current_swing) - fit_swing * (vin - vin_mean)
let inl_vref_pct = vecmax(abs(residual_vref)) / (abs(fit_vref) * 0.8) * 100
let inl_swing_pct = vecmax(abs(residual_swing)) / (abs(fit_swing) * 0.8) * 100
let gm_vref_us = abs(fit_vref) * 1e6
let gm_swing_us = abs(fit_swing) * 1e6
let gm_loss_pct = (1 - abs(fit_swing) / abs(fit_vref)) * 100

* SHARES OF THE SWING
* The pair's and the return sources' differential currents, fitted each on its own.
let fit_pair = mean((vin - vin_mean) * (pair_swing - mean(pair_swing))) / spread
let residual_pair = pair_swing - mean(pair_swing) - fit_pair * (vin - vin_mean)
let pair_inl_pct = vecmax(abs(residual_pair)) / (abs(fit_swing) * 0.8) * 100
let fit_return = mean((vin - vin_mean) * (return_swing - mean(return_swing))) / spread
let residual_return = return_swing - mean(return_swing) - fit_return * (vin - vin_mean)
let return_inl_pct = vecmax(abs(residual_return)) / (abs(fit_swing) * 0.8) * 100
let return_slope_pct = fit_return / abs(fit_swing) * 100
let swing_mv = vecmax(abs(swing_p_level)) * 1000
let margin_vref_mv = margin_vref * 1000
let margin_swing_mv = margin_swing * 1000
let return_margin_mv = return_least * 1000
let pair_margin_mv = pair_least * 1000
let steer_margin_mv = steer_least * 1000
print inl_vref_pct inl_swing_pct gm_vref_us gm_swing_us gm_loss_pct
print pair_inl_pct return_inl_pct return_slope_pct swing_mv margin_vref_mv margin_swing_mv return_margin_mv pair_margin_mv steer_margin_mv
.endc
.end
