* model follower: output follower gain and noise into the SAR sampling array
* KLU has no noise analysis
.options sparse
.param differential=0

* SUPPLIES AND REFERENCES
vsupply_analog vdda 0 {vdd}
vsar_logic sar_vdd 0 {vdd}
vreference vref_drive 0 1.08
rreference vref_drive vref 50
ireference 0 iref 10u
rreference_shunt iref 0 10meg

* HOLD NODES
* Driven about VREF, as the hold capacitors hold them
vholdp holdp vref dc {differential/2} ac 1
vholdn vref holdn {differential/2}

xbias iref vbn_casc vbp_return vbp_steer vbn_buf vbn_trim vcmi vref vdda 0 camis_bias
xbuffer holdp holdn outp outn vbn_buf vdda 0 camis_buffer

* SAMPLING ARRAY WITH ITS SWITCHES CLOSED
xsample_outp_n outp sar_vdd array_outp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsample_outp_p outp 0 array_outp sar_vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsample_outn_n outn sar_vdd array_outn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsample_outn_p outn 0 array_outn sar_vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xarray_outp array_outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xarray_outn array_outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

.control
set num_threads=1

* NOISE
* Differential, into the array capacitors, every device's noise to 10 GHz, which the
* open sample switches then hold. The sinks' shared bias line moves both outputs
* together and drops out.
noise v(array_outp,array_outn) vholdp dec 20 1k 10g
setplot noise2
let follower_noise = sqrt(onoise_total^2)
set noise_text = "$&follower_noise"

* GAIN
* Straight line over one hold node's swing at full scale
dc vholdp -0.16 0.16 0.02
let output = v(array_outp) - v(array_outn)
let input = v(holdp) - v(holdn)
let input_mean = mean(input)
let follower_gain = mean((input - input_mean) * (output - mean(output))) / mean((input - input_mean) * (input - input_mean))
set gain_text = "$&follower_gain"

setplot const
let follower_gain = $gain_text
let follower_noise_uv = $noise_text * 1e6
print follower_gain follower_noise_uv
.endc
.end
