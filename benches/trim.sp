* trim: zero input at codes 0, 1, 2, 4, 8, 16 and 31
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0
.include benches/camis_fixture.spice

* SIGNAL
vsignal_p inp_source inp_common 0
vsignal_n inn_source inp_common 0

.control
set num_threads=1
save v(array_outp) v(array_outn) v(hold)

* CODES
* A failed measure keeps the value set before it, so each is counted.
let outputs = vector(7)
let index = 0
let landed = 0
foreach code 0 1 2 4 8 16 31
  let value = $code
  foreach bit 0 1 2 3 4
    let set = floor(value / 2^$bit) - 2 * floor(value / 2^($bit + 1))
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
  let outputs[$&index] = output
  let index = index + 1
  let output_mv = output * 1000
  echo trim code $code
  print output_mv
end

if landed < 7
  echo "error: only $&landed of 7 trim measures landed"
  quit 1
end

let code_0 = outputs[0]
let code_1 = outputs[1]
let code_2 = outputs[2]
let code_4 = outputs[3]
let code_8 = outputs[4]
let code_16 = outputs[5]
let code_31 = outputs[6]

* SIGNED REACH AND BIT WEIGHTS
* Each reach is signed, so a trim that works backwards shows as a negative range.
let range_mv = (code_31 - code_16) * 1000
if code_16 - code_0 < code_31 - code_16
  let range_mv = (code_16 - code_0) * 1000
end
let step = (code_31 - code_0) / 31
let bit_error_lsb = 0
let weights = vector(5)
let weights[0] = (code_1 - code_0) / step
let weights[1] = (code_2 - code_0) / step
let weights[2] = (code_4 - code_0) / step
let weights[3] = (code_8 - code_0) / step
let weights[4] = (code_16 - code_0) / step
foreach bit 0 1 2 3 4
  let error = abs(weights[$bit] - 2^$bit)
  if error > bit_error_lsb
    let bit_error_lsb = error
  end
end
let step_mv = step * 1000
print range_mv step_mv bit_error_lsb
.endc
.end
