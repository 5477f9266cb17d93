* camis_buffer unit bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
@PASSIVES@
.include @CELLS@/camis_buffer.spice
.temp @TEMP@

* SUPPLY AND BIAS DIODE AS IN THE BIAS CELL
Vdda vdda 0 @VDD@
Iref vdda vbn 10u
Xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* HOLD NODES, 5 MV/NS RAMPS FROM 5 TO 45 NS, RISING ON P AND FALLING ON N
Vholdp holdp 0 dc 1.08 ac 1 pwl(0 1.0 5n 1.0 45n 1.2)
Vholdn holdn 0 dc 1.08 pwl(0 1.16 5n 1.16 45n 0.96)

Xbuf holdp holdn outp outn vbn vdda 0 camis_buffer

* SAR SAMPLING ARRAYS
Xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
Xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach vin 0.8 0.84 0.96 1.08 1.2 1.32 1.38
  alter vholdp dc = $vin
  op
  echo "SINK $vin $&v(outp) $&@m.xbuf.xsinkp1.msky130_fd_pr__nfet_01v8[vdsat] $&@m.xbuf.xsinkp1.msky130_fd_pr__nfet_01v8[id]"
end
alter vholdp dc = 1.08
ac lin 1 1meg 1meg
let gainac = real(v(outp))
let cin = abs(imag(i(vholdp)))/(2*pi*1e6)
echo "AC $&gainac $&cin"
dc vholdp 0.78 1.40 0.005
wrdata @OUT@_dc.dat v(outp)
tran 20p 80n 0 50p
wrdata @OUT@_tran.dat v(outp) v(outn) v(holdp) v(holdn)
.endc
.end
