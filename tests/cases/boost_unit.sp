* camis_boost unit bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
@PASSIVES@
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @CELLS@/camis_boost.spice
.temp @TEMP@

* SUPPLIES AND REFERENCE
Vdda vdda 0 @VDD@
Vddd vddd 0 @VDD@
Vrefsrc vrefsrc 0 1.08
Rref vrefsrc vref 50

* CLAMP FROM A LOGIC DRIVER, HIGH 5 TO 14 NS AND 105 TO 114 NS
Vphase phase 0 pulse(0 @VDD@ 5n 100p 100p 8.9n 100n)
Xdrive phase 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2
Cclampwire clamp 0 20f

Xboost clamp gate vref vdda 0 camis_boost

* CLAMP SWITCHES AND HOLD CAPACITORS AS IN THE CORE
Xclampp holdp gate vref 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xclampn holdn gate vref 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xholdp holdp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xholdn holdn 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* FULL-SCALE HOLD, HOLDP HIGH IN THE FIRST CYCLE AND LOW IN THE SECOND
.ic v(holdp)=1.30 v(holdn)=0.86
Vsetp setp 0 0.86
Vsetn setn 0 1.30
Vpreset preset 0 pulse(0 1 50n 100p 100p 40n 200n)
Ssetp holdp setp preset 0 presetswitch
Ssetn holdn setn preset 0 presetswitch
.model presetswitch sw vt=0.5 vh=0 ron=10 roff=1e13

* REPLICA SWITCH WITH 1 MV ACROSS IT, GATE COPIED FROM THE BOOSTED GATE
Ecopy rongate 0 gate 0 1
Vronsource ronsource 0 1.08
Vrondrain rondrain 0 1.081
Xronswitch rondrain rongate ronsource 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear
tran 5p 125n 0 10p
wrdata @OUT@ v(clamp) v(gate) v(vref) v(vdda) v(holdp) v(holdn) i(vrondrain) i(vdda) i(vrefsrc) @INTERNAL@
.endc
.end
