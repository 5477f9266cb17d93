* inl: 11 DC inputs across 800 mVpp
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.param differential=0
.include benches/camis_fixture.spice
.include benches/core_replica.spice

* CORE REPLICA
xreplica xdut.xcore.drain_inp xdut.xcore.drain_inn inp inn xdut.src_inp xdut.src_inn xdut.xcore.return_holdp xdut.xcore.return_holdn
+ xdut.xcore.return_top_holdp xdut.xcore.return_top_holdn xdut.holdp xdut.holdn xdut.int_pb xdut.vbp_return vdda 0 core_replica

* SIGNAL
vsignal_p inp_source inp_common {differential/2}
vsignal_n inn_source inp_common {-differential/2}

.control
set num_threads=1
* INPUT LEVELS
* Each level is a fresh run from reset, read at the first valid hold.
* A failed measure keeps the value set before it, so each is counted.
let margin = 1
let step = 0
let landed = 0
foreach record inl_00.raw inl_01.raw inl_02.raw inl_03.raw inl_04.raw inl_05.raw inl_06.raw inl_07.raw inl_08.raw inl_09.raw inl_10.raw
  let level = -0.4 + 0.08 * step
  alterparam differential = $&level
  reset
  * reset drops the save list, so it is given again for each run
  save v(array_outp) v(array_outn) v(hold) v(inp) v(inn) v(xdut.int_n) v(vdda)
  save v(xdut.xcore.drain_inp) v(xdut.xcore.drain_inn) v(xdut.src_inp) v(xdut.src_inn)
  save v(xdut.holdp) v(xdut.holdn) v(xdut.xcore.return_holdp) v(xdut.xcore.return_holdn) v(xdut.xcore.return_top_holdp) v(xdut.xcore.return_top_holdn)
  save @m.xreplica.xpair_inp.msky130_fd_pr__nfet_01v8[vdsat] @m.xreplica.xpair_inn.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xreplica.xreturn_holdp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xreplica.xreturn_holdn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  save @m.xreplica.xsteer_holdp.msky130_fd_pr__pfet_01v8[vdsat] @m.xreplica.xsteer_holdn.msky130_fd_pr__pfet_01v8[vdsat]
  save v(xdut.xtail.middle_inp) v(xdut.xtail.middle_inn) v(xdut.xtail.bottom_inp) v(xdut.xtail.bottom_inn)
  save @m.xdut.xtail.xsource_inp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xtail.xsource_inn.msky130_fd_pr__nfet_01v8[vdsat]
  save @m.xdut.xtail.xcascode_inp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xtail.xcascode_inn.msky130_fd_pr__nfet_01v8[vdsat]
  * the first valid hold falls at 121.2 ns
  tran 200p 125n
  write $record v(array_outp) v(array_outn) v(hold) v(inp) v(inn)

  * HEADROOM AT THE END OF THE WINDOW
  let window_end = -1
  meas tran window_end when v(xdut.int_n)=0.8 fall=1
  if window_end > 0
    let landed = landed + 1
  end
  let probe = window_end - 0.5n
  let pair_inp = v(xdut.xcore.drain_inp) - v(xdut.src_inp) - @m.xreplica.xpair_inp.msky130_fd_pr__nfet_01v8[vdsat]
  let pair_inn = v(xdut.xcore.drain_inn) - v(xdut.src_inn) - @m.xreplica.xpair_inn.msky130_fd_pr__nfet_01v8[vdsat]
  let return_holdp = v(xdut.xcore.return_top_holdp) - v(xdut.xcore.return_holdp) - abs(@m.xreplica.xreturn_holdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let return_holdn = v(xdut.xcore.return_top_holdn) - v(xdut.xcore.return_holdn) - abs(@m.xreplica.xreturn_holdn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let tail_inp = v(xdut.xtail.middle_inp) - v(xdut.xtail.bottom_inp) - @m.xdut.xtail.xsource_inp.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_inn = v(xdut.xtail.middle_inn) - v(xdut.xtail.bottom_inn) - @m.xdut.xtail.xsource_inn.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_inp = v(xdut.src_inp) - v(xdut.xtail.middle_inp) - @m.xdut.xtail.xcascode_inp.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_inn = v(xdut.src_inn) - v(xdut.xtail.middle_inn) - @m.xdut.xtail.xcascode_inn.msky130_fd_pr__nfet_01v8[vdsat]
  let steer_holdp = v(xdut.xcore.return_holdp) - v(xdut.holdp) - abs(@m.xreplica.xsteer_holdp.msky130_fd_pr__pfet_01v8[vdsat])
  let steer_holdn = v(xdut.xcore.return_holdn) - v(xdut.holdn) - abs(@m.xreplica.xsteer_holdn.msky130_fd_pr__pfet_01v8[vdsat])
  foreach device pair_inp_end pair_inn_end return_holdp_end return_holdn_end tail_inp_end tail_inn_end cascode_inp_end cascode_inn_end steer_holdp_end steer_holdn_end
    let $device = -10
  end
  meas tran pair_inp_end find pair_inp at=$&probe
  meas tran pair_inn_end find pair_inn at=$&probe
  meas tran return_holdp_end find return_holdp at=$&probe
  meas tran return_holdn_end find return_holdn at=$&probe
  meas tran tail_inp_end find tail_inp at=$&probe
  meas tran tail_inn_end find tail_inn at=$&probe
  meas tran cascode_inp_end find cascode_inp at=$&probe
  meas tran cascode_inn_end find cascode_inn at=$&probe
  meas tran steer_holdp_end find steer_holdp at=$&probe
  meas tran steer_holdn_end find steer_holdn at=$&probe
  foreach device pair_inp_end pair_inn_end return_holdp_end return_holdn_end tail_inp_end tail_inn_end cascode_inp_end cascode_inn_end steer_holdp_end steer_holdn_end
    if $device > -10
      let landed = landed + 1
    end
    if $device < margin
      let margin = $device
    end
  end

  * STACK BUDGET AT +400 MV
  * HOLDP is the high node and the INP device sinks from HOLDN, the low one.
  if step = 10
    let return_resistor = v(vdda) - v(xdut.xcore.return_top_holdp)
    let return_source = v(xdut.xcore.return_top_holdp) - v(xdut.xcore.return_holdp)
    let return_vdsat = abs(@m.xreplica.xreturn_holdp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let steer_p = v(xdut.xcore.return_holdp) - v(xdut.holdp)
    let steer_p_vdsat = abs(@m.xreplica.xsteer_holdp.msky130_fd_pr__pfet_01v8[vdsat])
    let steer_n = v(xdut.holdn) - v(xdut.xcore.drain_inp)
    let pair = v(xdut.xcore.drain_inp) - v(xdut.src_inp)
    let pair_vdsat = @m.xreplica.xpair_inp.msky130_fd_pr__nfet_01v8[vdsat]
    let tail_cascode = v(xdut.src_inp) - v(xdut.xtail.middle_inp)
    let tail_cascode_vdsat = @m.xdut.xtail.xcascode_inp.msky130_fd_pr__nfet_01v8[vdsat]
    let tail_source = v(xdut.xtail.middle_inp) - v(xdut.xtail.bottom_inp)
    let tail_source_vdsat = @m.xdut.xtail.xsource_inp.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran budget_vdda find v(vdda) at=$&probe
    meas tran budget_return_resistor find return_resistor at=$&probe
    meas tran budget_return_source find return_source at=$&probe
    meas tran budget_return_vdsat find return_vdsat at=$&probe
    meas tran budget_steer_p find steer_p at=$&probe
    meas tran budget_steer_p_vdsat find steer_p_vdsat at=$&probe
    meas tran budget_hold_high find v(xdut.holdp) at=$&probe
    meas tran budget_hold_low find v(xdut.holdn) at=$&probe
    meas tran budget_steer_n find steer_n at=$&probe
    meas tran budget_pair find pair at=$&probe
    meas tran budget_pair_vdsat find pair_vdsat at=$&probe
    meas tran budget_tail_cascode find tail_cascode at=$&probe
    meas tran budget_tail_cascode_vdsat find tail_cascode_vdsat at=$&probe
    meas tran budget_tail_source find tail_source at=$&probe
    meas tran budget_tail_source_vdsat find tail_source_vdsat at=$&probe
    meas tran budget_tail_resistor find v(xdut.xtail.bottom_inp) at=$&probe
  end
  let step = step + 1
end
if landed < 121
  echo "error: only $&landed of 121 headroom measures landed"
  quit 1
end
let margin_mv = margin * 1000
print margin_mv
.endc
.end
