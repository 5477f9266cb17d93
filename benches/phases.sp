* phases: the phase generator and the steering drivers from reset through two cycles

* The whole IP runs at zero input, so each steering line carries its real gates in
* the extracted core and the trim, and every phase output its real load.
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/camis_fixture.spice

* SIGNAL
vsignal_p inp_source inp_common 0
vsignal_n inn_source inp_common 0

.control
set num_threads=1
save v(vddd) v(clk) v(rst_n) v(xdut.int_n) v(xdut.int_nb) v(xdut.int_p) v(xdut.int_pb) v(xdut.clamp) v(hold) v(xdut.vbp_steer)

* STEERING DRIVER NETS FOR THE STRESS CHECK
save v(vdda) v(xdut.int_n_pre) v(xdut.int_nb_pre) v(xdut.int_p_pre) v(xdut.int_pb_pre)
tran 0.5n 230n
write steer_nodes.raw v(vdda) v(xdut.int_n_pre) v(xdut.int_nb_pre) v(xdut.int_p_pre) v(xdut.int_pb_pre) v(xdut.int_n) v(xdut.int_nb) v(xdut.int_p) v(xdut.int_pb) v(xdut.vbp_steer)
let supply = v(vddd)[0]
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9
let period = 5n
let cycle = 100n

* The steering lines swing to VDDA, which VDDD may stand off by vddd_offset. The
* PMOS lines swing between VBP_STEER and VDDA, and are timed at the middle of that.
let analog = v(vdda)[0]
let analog_half = analog / 2
let bias_level = v(xdut.vbp_steer)[length(v(xdut.vbp_steer)) - 1]
let pmos_half = (analog + bias_level) / 2

* EDGES
* Two cycles follow the release, with a third clamp at the end of the run.
meas tran release when v(rst_n)=$&half rise=1
meas tran clock_first when v(clk)=$&half rise=1
meas tran int_n_rise1 when v(xdut.int_n)=$&analog_half rise=1
meas tran int_n_rise2 when v(xdut.int_n)=$&analog_half rise=2
meas tran int_n_fall1 when v(xdut.int_n)=$&analog_half fall=1
meas tran int_n_fall2 when v(xdut.int_n)=$&analog_half fall=2
meas tran int_pb_fall1 when v(xdut.int_pb)=$&pmos_half fall=1
meas tran int_pb_fall2 when v(xdut.int_pb)=$&pmos_half fall=2
meas tran int_pb_rise1 when v(xdut.int_pb)=$&pmos_half rise=1
meas tran int_pb_rise2 when v(xdut.int_pb)=$&pmos_half rise=2
meas tran clamp_rise1 when v(xdut.clamp)=$&half rise=1
meas tran clamp_rise2 when v(xdut.clamp)=$&half rise=2
meas tran clamp_rise3 when v(xdut.clamp)=$&half rise=3
meas tran clamp_fall1 when v(xdut.clamp)=$&half fall=1
meas tran clamp_fall2 when v(xdut.clamp)=$&half fall=2
meas tran hold_rise1 when v(hold)=$&half rise=1
meas tran hold_rise2 when v(hold)=$&half rise=2
meas tran hold_fall1 when v(hold)=$&half fall=1
meas tran hold_fall2 when v(hold)=$&half fall=2

* PULSE COUNTS
* An output whose last edge is not the one counted above has a pulse too many.
meas tran int_n_rise_last when v(xdut.int_n)=$&analog_half rise=last
meas tran int_n_fall_last when v(xdut.int_n)=$&analog_half fall=last
meas tran int_pb_fall_last when v(xdut.int_pb)=$&pmos_half fall=last
meas tran int_pb_rise_last when v(xdut.int_pb)=$&pmos_half rise=last
meas tran clamp_rise_last when v(xdut.clamp)=$&half rise=last
meas tran clamp_fall_last when v(xdut.clamp)=$&half fall=last
meas tran hold_rise_last when v(hold)=$&half rise=last
meas tran hold_fall_last when v(hold)=$&half fall=last
let pulse_count_errors = (abs(int_n_rise_last - int_n_rise2) gt 1p) + (abs(int_n_fall_last - int_n_fall2) gt 1p)
let pulse_count_errors = pulse_count_errors + (abs(int_pb_fall_last - int_pb_fall2) gt 1p) + (abs(int_pb_rise_last - int_pb_rise2) gt 1p)
let pulse_count_errors = pulse_count_errors + (abs(clamp_rise_last - clamp_rise3) gt 1p) + (abs(clamp_fall_last - clamp_fall2) gt 1p)
let pulse_count_errors = pulse_count_errors + (abs(hold_rise_last - hold_rise2) gt 1p) + (abs(hold_fall_last - hold_fall2) gt 1p)
print pulse_count_errors

* RESET STATE
meas tran reset_int_n max v(xdut.int_n) from=0.5n to=$&release
meas tran reset_int_p max v(xdut.int_p) from=0.5n to=$&release
meas tran reset_clamp max v(xdut.clamp) from=0.5n to=$&release
meas tran reset_hold max v(hold) from=0.5n to=$&release
meas tran reset_int_nb min v(xdut.int_nb) from=0.5n to=$&release
meas tran reset_int_pb min v(xdut.int_pb) from=0.5n to=$&release
let reset_excursion = reset_int_n
foreach excursion reset_int_p-bias_level reset_clamp reset_hold analog-reset_int_nb analog-reset_int_pb
  if $excursion > reset_excursion
    let reset_excursion = $excursion
  end
end
let reset_excursion_pct = reset_excursion / supply * 100
print reset_excursion_pct

* CLAMP BEFORE THE FIRST WINDOW
* The synchroniser lets the counter leave period 16 on the third clock edge after
* the release, or on the fourth when the first edge comes too soon.
let clamp_edge1 = clock_first + period * floor((clamp_rise1 - clock_first) / period)
let first_window = clock_first + period * floor((int_n_rise1 - clock_first) / period)
let release_to_clamp_ns = (clamp_edge1 - release) * 1e9
let clamp_to_window_ns = (first_window - clamp_edge1) * 1e9
print release_to_clamp_ns clamp_to_window_ns

* INTEGRATION WINDOWS
* Each cycle starts on the clock edge of period 0. INT_PB is low while INT_N is high.
foreach k 1 2
  let start = first_window + ($k - 1) * cycle
  let window_delay_ns = (int_n_rise$k - start) * 1e9
  print window_delay_ns
  let window_ns = (int_n_fall$k - int_n_rise$k) * 1e9
  print window_ns
  let window_ns = (int_pb_rise$k - int_pb_fall$k) * 1e9
  print window_ns
  let window_skew_ps = abs(int_n_rise$k - int_pb_fall$k) * 1e12
  print window_skew_ps
  let window_skew_ps = abs(int_n_fall$k - int_pb_rise$k) * 1e12
  print window_skew_ps
end

* MAKE BEFORE BREAK
* At each window edge the line turning its device on must lead the line turning its
* partner off, so that the pair drain and the return source's drain always have a
* path. Each overlap is that lead, with both lines timed at the middle of their
* swings. Each dumped line's charge lifts VBP_STEER for a few ns, so the PMOS lines
* are read against the bias as it stands at each instant.
let hold_p_drive = v(xdut.int_pb) - (analog + v(xdut.vbp_steer)) / 2
let dump_p_drive = v(xdut.int_p) - (analog + v(xdut.vbp_steer)) / 2
foreach k 1 2
  meas tran hold_n_on when v(xdut.int_n)=$&analog_half rise=$k
  meas tran dump_n_off when v(xdut.int_nb)=$&analog_half fall=$k
  meas tran hold_n_off when v(xdut.int_n)=$&analog_half fall=$k
  meas tran dump_n_on when v(xdut.int_nb)=$&analog_half rise=$k
  meas tran hold_p_on when hold_p_drive=0 fall=$k
  meas tran dump_p_off when dump_p_drive=0 rise=$k
  meas tran hold_p_off when hold_p_drive=0 rise=$k
  meas tran dump_p_on when dump_p_drive=0 fall=$k
  let nmos_overlap_ps = (dump_n_off - hold_n_on) * 1e12
  print nmos_overlap_ps
  let nmos_overlap_ps = (hold_n_off - dump_n_on) * 1e12
  print nmos_overlap_ps
  let pmos_overlap_ps = (dump_p_off - hold_p_on) * 1e12
  print pmos_overlap_ps
  let pmos_overlap_ps = (hold_p_off - dump_p_on) * 1e12
  print pmos_overlap_ps
end

* STEERING EDGES, 10 TO 90% OF EACH LINE'S SWING
foreach signal xdut.int_n xdut.int_nb xdut.int_p xdut.int_pb
  let line_low = 0
  if '$signal' eq 'xdut.int_p'
    let line_low = bias_level
  end
  if '$signal' eq 'xdut.int_pb'
    let line_low = bias_level
  end
  let edge_low = line_low + (analog - line_low) * 0.1
  let edge_high = line_low + (analog - line_low) * 0.9
  foreach k 1 2
    meas tran rise_time trig v($signal) val=$&edge_low rise=$k targ v($signal) val=$&edge_high rise=$k
    meas tran fall_time trig v($signal) val=$&edge_high fall=$k targ v($signal) val=$&edge_low fall=$k
    let edge_ns = rise_time * 1e9
    print edge_ns
    let edge_ns = fall_time * 1e9
    print edge_ns
  end
end

* CLAMP
* Each clamp rises in period 17 of its cycle, after a gap that keeps it clear of
* the window, and falls at the start of period 19. The third is cut off by the end of the run.
foreach k 1 2 3
  let edge = clock_first + period * floor((clamp_rise$k - clock_first) / period)
  let clamp_delay_ns = (clamp_rise$k - edge) * 1e9
  let periods = floor((edge - first_window) / period + 0.5)
  let clamp_period = periods - 20 * floor(periods / 20)
  print clamp_delay_ns clamp_period
  if $k < 3
    let clamp_width_ns = (clamp_fall$k - clamp_rise$k) * 1e9
    let clamp_end_ns = (clamp_fall$k - edge - 2 * period) * 1e9
    print clamp_width_ns clamp_end_ns
  end
end

* HOLD
* HOLD stays low until a complete CLAMP and INT have run, then rises 45 ns and
* falls 80 ns into each cycle.
meas tran hold_early max v(hold) from=0 to=$&int_n_fall1
let hold_early_pct = hold_early / supply * 100
print hold_early_pct
foreach k 1 2
  let start = first_window + ($k - 1) * cycle
  let hold_rise_ns = (hold_rise$k - start) * 1e9
  let hold_fall_ns = (hold_fall$k - start) * 1e9
  print hold_rise_ns hold_fall_ns
end

* VBP_STEER AGAINST ONE SUPPLY
* With VDDD below VDDA the PMOS lines' pull-ups conduct into VBP_STEER. Its level over
* the 5 ns before the first window is read against the operating point with VDDD at
* VDDA, which holds the same reset state of the lines.
let from = first_window - 5n
meas tran steer_bias avg v(xdut.vbp_steer) from=$&from to=$&first_window
set steer_bias = $&steer_bias
alterparam vddd_offset = 0
reset
op
let steer_bias_shift_mv = ($steer_bias - v(xdut.vbp_steer)) * 1000
print steer_bias_shift_mv
.endc
.end
