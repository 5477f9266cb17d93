* camis_bias
.subckt camis_bias IREF VBN_CASC VBP_RETURN VBP_STEER VBN_BUF VBN_TRIM VCMI VREF VDDA VSSA

* MASTER
* IREF is the tail gate line. The diode is taken at the top of the cascode, so the
* master's Vds matches the tails' and the 2:1 ratio holds.
xmaster_res VSSA master_bottom VSSA sky130_fd_pr__res_high_po_2p85 l=104   $ twice the tail resistor, half current
xmaster master_middle IREF master_bottom VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ half a tail source
xmaster_cascode IREF VBN_CASC master_middle VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ half a tail cascode

* CASCODE BIAS
* This branch has no cascode of its own, so VBN_CASC cannot hold itself at zero.
xstart_res VSSA start_bottom VSSA sky130_fd_pr__res_high_po_2p85 l=104   $ as the master
xstart start_top IREF start_bottom VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 10 uA
xstart_diode start_top start_top VDDA VDDA sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6   $ gm/ID 12
xcascode_feed VBN_CASC start_top VDDA VDDA sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.6 ps=30.6   $ 10 uA
xcascode_res VSSA cascode_bottom VSSA sky130_fd_pr__res_high_po_2p85 l=104   $ copies the tail resistor drop
xcascode_diode VBN_CASC VBN_CASC cascode_bottom VSSA sky130_fd_pr__nfet_01v8 w=1.15 l=0.5 ad=0.33 as=0.33 pd=2.88 ps=2.88   $ about 0.1 V more Vov than a tail cascode

* RETURN REPLICA
* 240/114 of 10 uA gives each return source the tail current plus half the trim units.
xreplica_sink_res VSSA replica_bottom VSSA sky130_fd_pr__res_high_po_2p85 l=104   $ as the master
xreplica_sink replica_middle IREF replica_bottom VSSA sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6   $ 10 uA
xreplica_sink_cascode VBP_RETURN VBN_CASC replica_middle VSSA sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ as the master
xreplica_res VDDA replica_top VSSA sky130_fd_pr__res_high_po_2p85 l=158   $ same drop as the return resistors
xreplica VBP_RETURN VBP_RETURN replica_top VDDA sky130_fd_pr__pfet_01v8_lvt w=114 l=1.5 ad=33.1 as=33.1 pd=228.6 ps=228.6   $ 114/240 of a return source

* STEERING CASCODE BIAS
* A resistor and a dense PMOS diode copy the drop from VDDA to the return source's
* drain that keeps it just in saturation. Every window edge dumps a steering line's
* charge into VBP_STEER and lifts it by about 37 mV at ss. The branch is two equal
* halves of 60 uA, so the bump decays in about 16 ns and has gone before the next
* edge. With one half it decayed in 29 ns, VBP_STEER stood 4.4 mV higher through the
* second window than through the first, and the first two holds of a mismatch
* sample at ss differed by 100 uV.
xsteer_res_first VDDA steer_top VSSA sky130_fd_pr__res_high_po_2p85 l=26.3   $ same drop as the return resistors at 60 uA
xsteer_res_second VDDA steer_top VSSA sky130_fd_pr__res_high_po_2p85 l=26.3   $ matched half
xsteer_diode_first VBP_STEER VBP_STEER steer_top VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 23 times a steering device's density, Vsg above it by the return source's Vdsat
xsteer_diode_second VBP_STEER VBP_STEER steer_top VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ matched half
xsteer_sink_res_first VSSA steer_sink_bottom VSSA sky130_fd_pr__res_high_po_2p85 l=17.3   $ the master's drop at 60 uA
xsteer_sink_res_second VSSA steer_sink_bottom VSSA sky130_fd_pr__res_high_po_2p85 l=17.3   $ matched half
xsteer_sink_first steer_sink_middle IREF steer_sink_bottom VSSA sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6   $ six times the master, 60 uA
xsteer_sink_second steer_sink_middle IREF steer_sink_bottom VSSA sky130_fd_pr__nfet_01v8 w=120 l=2 ad=34.8 as=34.8 pd=240.6 ps=240.6   $ matched half
xsteer_sink_cascode_first VBP_STEER VBN_CASC steer_sink_middle VSSA sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ six times the master's cascode
xsteer_sink_cascode_second VBP_STEER VBN_CASC steer_sink_middle VSSA sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6   $ matched half
xsteer_decap VBP_STEER VSSA sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7   $ 4 pF

* PMOS FEEDS
xfeed_buffer_res VDDA feed_buffer_top VSSA sky130_fd_pr__res_high_po_2p85 l=158   $ as the replica
xfeed_buffer VBN_BUF VBP_RETURN feed_buffer_top VDDA sky130_fd_pr__pfet_01v8_lvt w=114 l=1.5 ad=33.1 as=33.1 pd=228.6 ps=228.6   $ 10 uA
xfeed_common_res VDDA feed_common_top VSSA sky130_fd_pr__res_high_po_2p85 l=158   $ as the replica
xfeed_common VCMI VBP_RETURN feed_common_top VDDA sky130_fd_pr__pfet_01v8_lvt w=114 l=1.5 ad=33.1 as=33.1 pd=228.6 ps=228.6   $ 10 uA
xfeed_trim_res VDDA feed_trim_top VSSA sky130_fd_pr__res_high_po_2p85 l=158   $ as the replica
xfeed_trim VBN_TRIM VBP_RETURN feed_trim_top VDDA sky130_fd_pr__pfet_01v8_lvt w=114 l=1.5 ad=33.1 as=33.1 pd=228.6 ps=228.6   $ 10 uA

* BUFFER BIAS
xbuffer_diode VBN_BUF VBN_BUF VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ unit of the follower sinks, wide for a low Vdsat

* TRIM BIAS
xtrim_diode VBN_TRIM VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=116 l=3 ad=33.6 as=33.6 pd=232.6 ps=232.6   $ 129 unit widths, about 65 nA a unit

* INPUT COMMON MODE
* A half-size pair device sits on about 0.57 V at tt, 0.1 V of it from VREF through a
* divider and the rest from 10 uA through the divider's 46 kOhm. The 60 kOhm that it
* replaced left VCMI 25 mV higher with high passives, where the pair then left
* saturation at 85 C, while low passives need the level for the tail cascodes.
xcommon_pair VCMI VCMI common_middle VSSA sky130_fd_pr__nfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.6 ps=30.6   $ half a pair device, body at VSSA like the pair
xcommon_top VREF common_middle VSSA sky130_fd_pr__res_high_po_0p69 l=1021   $ 481 kOhm, 0.096 of VREF with xcommon_bottom
xcommon_bottom common_middle VSSA VSSA sky130_fd_pr__res_high_po_0p69 l=108.8   $ 51 kOhm, 46 kOhm seen by the 10 uA

* WIRE ESTIMATES
cwire_iref IREF VSSA 50f   $ tail gate line
cwire_casc VBN_CASC VSSA 50f
cwire_return VBP_RETURN VSSA 50f
cwire_steer VBP_STEER VSSA 50f
.ends camis_bias
