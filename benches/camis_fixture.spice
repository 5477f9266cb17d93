* camis_fixture
.include cells/camis.spice

* SUPPLIES AND REFERENCES
vsupply_analog vdda 0 {vdd}
vsupply_digital vddd 0 {vdd}
vreference vref_drive 0 1.08
rreference vref_drive vref 50
ireference 0 iref 10u
rreference_shunt iref 0 10meg

* CLOCK AND RESET
* Reset is released between clock edges, 12.3 ns into the run.
vclock clk_drive 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rclock clk_drive clk 50
vreset rst_drive 0 pwl(0 0 12.3n 0 12.4n {vdd})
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

* LOADS
* One kit MIM capacitor of about 1 pF stands for each SAR sampling array.
xload_outp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xload_outn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
chold_pin hold 0 20f
