* steering: pair drains through the first window's changeovers at +200 mV
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/camis_fixture.spice

* SIGNAL
vsignal_p inp_source inp_common 0.1
vsignal_n inn_source inp_common -0.1

.control
set num_threads=1
save v(hold) v(xdut.int_n) v(xdut.xcore.drain_inp) v(xdut.xcore.drain_inn)
tran 200p 90n

* STEERING DIP
* The largest drop of a pair drain below both its settled levels around a changeover.
* A failed measure keeps the value set before it, so each is counted.
let dip = 0
let landed = 0
let edge_on = -1
let edge_off = -1
meas tran edge_on when v(xdut.int_n)=0.8 rise=1
meas tran edge_off when v(xdut.int_n)=0.8 fall=1
foreach edge edge_on edge_off
  let centre = $edge
  if centre > 0
    let landed = landed + 1
  end
  let early = centre - 1n
  let late = centre + 2n
  let window_start = centre - 0.5n
  foreach node drain_inp drain_inn
    let level_before = -10
    let level_after = -10
    let level_low = -10
    meas tran level_before find v(xdut.xcore.$node) at=$&early
    meas tran level_after find v(xdut.xcore.$node) at=$&late
    meas tran level_low min v(xdut.xcore.$node) from=$&window_start to=$&late
    foreach level level_before level_after level_low
      if $level > -10
        let landed = landed + 1
      end
    end
    let settled = level_before
    if level_after < level_before
      let settled = level_after
    end
    if settled - level_low > dip
      let dip = settled - level_low
    end
  end
end
if landed < 14
  echo "error: only $&landed of 14 steering measures landed"
  quit 1
end
let dip_mv = dip * 1000
print dip_mv
.endc
.end
