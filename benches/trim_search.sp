* trim_search: successive approximation of the trim code at zero input
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/camis_fixture.spice

* SIGNAL
vsignal_p inp_source inp_common 0
vsignal_n inn_source inp_common 0

.control
set num_threads=1
save v(array_outp) v(array_outn) v(hold)

* SEARCH
* Passes 4 to 0 test one bit each, as the calibration logic does. Pass -1 reads
* the code found and pass -2 its upper neighbour, or code 30 when 31 is found.
* Both are earlier trials, and so are not run again, unless the search ends at
* code 0. Every trial keeps the mismatch of the run, since reset does not draw again.
let outputs = vector(32)
let tried = 0 * vector(32)
let code = 0
let runs = 0
let landed = 0
foreach pass 4 3 2 1 0 -1 -2
  if $pass >= 0
    let trial = code + 2^$pass
  end
  if $pass = -1
    let trial = code
  end
  if $pass = -2
    let trial = code + 1
    if code = 31
      let trial = 30
    end
  end

  * Trial run
  * A failed measure keeps the value set before it, so each is counted.
  if tried[$&trial] = 0
    foreach bit 0 1 2 3 4
      let set = floor(trial / 2^$bit) - 2 * floor(trial / 2^($bit + 1))
      alterparam trim$bit = $&set
    end
    reset
    * the first valid hold falls at 121.2 ns
    tran 200p 125n
    let differential = v(array_outp) - v(array_outn)
    let output = -10
    meas tran output find differential when v(hold)=0.8 fall=1
    if output > -10
      let landed = landed + 1
    end
    let runs = runs + 1
    let outputs[$&trial] = output
    let tried[$&trial] = 1
    let output_mv = output * 1000
    echo trim code $&trial
    print output_mv
  end

  * Positive clears the bit
  if $pass >= 0
    if outputs[$&trial] <= 0
      let code = trial
    end
  end
end

if landed < runs
  echo "error: only $&landed of $&runs trim search measures landed"
  quit 1
end

* TRIMMED PEDESTAL
let lower = code
let upper = code + 1
if code = 31
  let lower = 30
  let upper = 31
end
let untrimmed_mv = outputs[16] * 1000
let trimmed_mv = outputs[$&code] * 1000
let step_mv = (outputs[$&upper] - outputs[$&lower]) * 1000
let residual_steps = abs(trimmed_mv) / step_mv
print untrimmed_mv trimmed_mv code step_mv residual_steps
.endc
.end
