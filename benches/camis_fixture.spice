* camis_fixture
.include cells/camis.spice

* SUPPLIES AND REFERENCES
* The supplies stand at their level from the start unless a deck sets a ramp.
* VDDD sits vddd_offset from VDDA, and ramps in proportion with it.
.param supply_start={vdd} supply_ramp=1n clock_start=1n reset_release=12.3n vddd_offset=0
vsupply_analog vdda 0 pwl(0 {supply_start} {supply_ramp} {vdd})
vsupply_digital vddd 0 pwl(0 {supply_start*(1+vddd_offset/vdd)} {supply_ramp} {vdd+vddd_offset})
vreference vref_drive 0 1.08
rreference vref_drive vref 50
* The reference is a mirror output from VDDA, so it stops short of VDDA while the
* supply ramps. An ideal source drove IREF to tens of volts there.
breference 0 iref i = 10u * min(1, max(0, v(vdda) - v(iref)) / 0.1)
rreference_shunt iref 0 10meg

* CLOCK AND RESET
* Reset is released between clock edges, 12.3 ns into the run.
vclock clk_drive 0 pulse(0 {vdd} {clock_start} 100p 100p 2.4n 5n)
rclock clk_drive clk 50
vreset rst_drive 0 pwl(0 0 {reset_release} 0 {reset_release+0.1n} {vdd})
rreset rst_drive rst_n 50

* INPUT DRIVE
* The driver holds its common mode at VCMI. Each deck adds the signal between
* inp_common and inp_source, inn_source.
ecommon inp_common 0 vcmi 0 1
rinp inp_source inp 100
rinn inn_source inn 100

* TRIM PINS
vtrim4 trim4_drive 0 {vdd*trim4}
vtrim3 trim3_drive 0 {vdd*trim3}
vtrim2 trim2_drive 0 {vdd*trim2}
vtrim1 trim1_drive 0 {vdd*trim1}
vtrim0 trim0_drive 0 {vdd*trim0}
rtrim4 trim4_drive trim4 50
rtrim3 trim3_drive trim3 50
rtrim2 trim2_drive trim2 50
rtrim1 trim1_drive trim1 50
rtrim0 trim0_drive trim0 50

* DEVICE UNDER TEST
xdut inp inn vcmi vref iref clk rst_n trim4 trim3 trim2 trim1 trim0 outp outn hold vdda 0 vddd 0 camis

* SAR SAMPLING ARRAY
* Each output charges the kit's 1 pF MIM through a transmission gate while HOLD is
* high, and the array is reset to VDDA/2 between samples. The sample switch closes a
* delay chain after HOLD rises and opens as HOLD falls. The reset switch closes the
* same delay after HOLD falls and opens as HOLD rises, so the two never conduct
* together and the held value stays on the array for a few ns after HOLD falls.
* The switch logic has its own supply, so it does not enter the IP's supply current.
vsar_logic sar_vdd 0 {vdd}
vsar_reset reset_level_drive 0 {vdd/2}
rsar_reset reset_level_drive reset_level 500
xhold_delay1 hold 0 0 sar_vdd sar_vdd hold_delay1 sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay2 hold_delay1 0 0 sar_vdd sar_vdd hold_delay2 sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay3 hold_delay2 0 0 sar_vdd sar_vdd hold_delay3 sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay4 hold_delay3 0 0 sar_vdd sar_vdd hold_delay4 sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay5 hold_delay4 0 0 sar_vdd sar_vdd hold_delay5 sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay6 hold_delay5 0 0 sar_vdd sar_vdd hold_delay6 sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay7 hold_delay6 0 0 sar_vdd sar_vdd hold_delay7 sky130_fd_sc_hd__dlygate4sd3_1
xhold_delay8 hold_delay7 0 0 sar_vdd sar_vdd hold_late sky130_fd_sc_hd__dlygate4sd3_1
xsample_gate hold hold_late 0 0 sar_vdd sar_vdd sample sky130_fd_sc_hd__and2_2
xsample_invert sample 0 0 sar_vdd sar_vdd sample_b sky130_fd_sc_hd__inv_2
xreset_gate hold hold_late 0 0 sar_vdd sar_vdd reset sky130_fd_sc_hd__nor2_2
xreset_invert reset 0 0 sar_vdd sar_vdd reset_b sky130_fd_sc_hd__inv_2

* Switches and capacitors
xsample_outp_n outp sample array_outp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsample_outp_p outp sample_b array_outp sar_vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsample_outn_n outn sample array_outn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsample_outn_p outn sample_b array_outn sar_vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Half-size dummies on the array side take up the sample switch's channel charge as
* it opens, which would otherwise step the differential by about 2 mV at full scale.
xdummy_outp_n array_outp sample_b array_outp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_outp_p array_outp sample array_outp sar_vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdummy_outn_n array_outn sample_b array_outn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_outn_p array_outn sample array_outn sar_vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_outp_n reset_level reset array_outp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_outp_p reset_level reset_b array_outp sar_vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_outn_n reset_level reset array_outn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_outn_p reset_level reset_b array_outn sar_vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xarray_outp array_outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xarray_outn array_outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
chold_pin hold 0 20f
