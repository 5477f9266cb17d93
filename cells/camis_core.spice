* camis_core
.subckt camis_core INP INN SRC_INP SRC_INN HOLDP HOLDN VREF INT_N INT_NB INT_P INT_PB GATE VBP_RETURN VDDA VSSA

* INPUT PAIR
* The INP device sinks from HOLDN, so a positive INP - INN raises OUTP - OUTN.
xpair_inp drain_inp INP SRC_INP VSSA sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6   $ gm/ID near 20 at 20 uA, 15 um2 for offset
xpair_inn drain_inn INN SRC_INN VSSA sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.6 ps=60.6   $ matched to xpair_inp

* FLOATING DEGENERATION
xdegeneration SRC_INP SRC_INN VSSA sky130_fd_pr__res_high_po_1p41 l=146   $ gain 0.75 at tt with eta, 2/gm and Cp, 206 um2

* NMOS STEERING
* Bodies tied to the pair drains, one isolated p-well per side. While both devices of a
* side conduct at the end of the window they join the hold node to VREF, and that charge
* depends on the hold voltage. Narrow devices keep it small. W = 2 um left the pair 2 mV
* short of saturation at ss with high passives, and 3 um keeps it 22 mV there. At 20 um
* that charge took the INL at ss_low to 0.71%.
xsteer_inp_hold HOLDN INT_N drain_inp drain_inp sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6   $ W/L 20, saturates near the top of the swing
xsteer_inp_dump VREF INT_NB drain_inp drain_inp sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6   $ matched to the hold side
xsteer_inn_hold HOLDP INT_N drain_inn drain_inn sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6   $ W/L 20
xsteer_inn_dump VREF INT_NB drain_inn drain_inn sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.6 ps=6.6   $ matched to the hold side

* RETURN SOURCES
xreturn_res_holdp VDDA return_top_holdp VSSA sky130_fd_pr__res_high_po_2p85 l=75   $ 0.18 V drop for low noise, 210 um2
xreturn_res_holdn VDDA return_top_holdn VSSA sky130_fd_pr__res_high_po_2p85 l=75   $ matched
xreturn_holdp return_holdp VBP_RETURN return_top_holdp VDDA sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 ad=69.6 as=69.6 pd=480.6 ps=480.6   $ 360 um2, lower Vdsat for the top of the swing
xreturn_holdn return_holdn VBP_RETURN return_top_holdn VDDA sky130_fd_pr__pfet_01v8_lvt w=240 l=1.5 ad=69.6 as=69.6 pd=480.6 ps=480.6   $ matched

* PMOS STEERING
* Switched cascodes. The conducting device's gate sits at VBP_STEER, so the return
* source's drain stays put while the hold node swings, and the hold node and VREF are
* never joined through both devices, since each is a drain. Wide for a low Vdsat at
* the top of the swing, which is where the stack binds.
xsteer_return_holdp_hold HOLDP INT_PB return_holdp VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6   $ Vdsat 61 mV at ss, -40 C
xsteer_return_holdp_dump VREF INT_P return_holdp VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6   $ matched to the hold side
xsteer_return_holdn_hold HOLDN INT_PB return_holdn VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6   $ Vdsat 61 mV at ss, -40 C
xsteer_return_holdn_dump VREF INT_P return_holdn VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6   $ matched to the hold side

* CLAMP SWITCHES
xclamp_holdp HOLDP GATE VREF VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ below 300 Ohm at ss, 85 C
xclamp_holdn HOLDN GATE VREF VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ matched

* HOLD CAPACITORS
xhold_holdp HOLDP VSSA sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2   $ 16 drawn units, 2 pF with their edges and wiring
xhold_holdn HOLDN VSSA sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2   $ matched

.ends camis_core
