* camis_steer
.subckt camis_steer INT_N_PRE INT_NB_PRE INT_P_PRE INT_PB_PRE INT_N INT_NB INT_P INT_PB VBP_STEER VDDA VSSA

* Each steering line is the output inverter of its phase generator path. All four sit
* here, on VDDA, so that the NMOS and PMOS lines keep their timing with one another.

* NMOS STEERING LINES
xhold_n_up INT_N INT_N_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ early rise against INT_PB at ss
xhold_n_down INT_N INT_N_PRE VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ fall level with INT_PB's rise
xdump_n_up INT_NB INT_NB_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 150 fF in under 0.2 ns
xdump_n_down INT_NB INT_NB_PRE VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ even rise and fall

* PMOS STEERING LINES
* The pull-downs return to VBP_STEER rather than VSSA, so a conducting PMOS steering
* device holds its return source's drain still while the hold node swings. Their gate
* drive is only VDDA less the bias, 0.9 V at ff, so they are wide low-threshold devices
* in isolated p-wells tied to VBP_STEER, free of body effect. INT_P's fall at the
* window's end follows INT_P_PRE rising to VDDD, so its pull-down is kept small to
* load that predriver lightly when VDDD sits below VDDA.
xhold_p_up INT_PB INT_PB_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ end of window level with INT_N at sf
xhold_p_down INT_PB INT_PB_PRE VBP_STEER VBP_STEER sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58   $ window start skew at ff, VDDD low
xdump_p_up INT_P INT_P_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ 210 fF in under 0.2 ns
xdump_p_down INT_P INT_P_PRE VBP_STEER VBP_STEER sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ light load on INT_P_PRE

* WELL JUNCTIONS
* p-well to deep n-well of each pull-down's well, about 60 um2 and 32 um of edge
cwell_hold VBP_STEER VDDA 35f
cwell_dump VBP_STEER VDDA 35f

* WIRE ESTIMATES
cwire_hold_n INT_N VSSA 60f   $ steering gate line
cwire_dump_n INT_NB VSSA 60f   $ steering gate line
cwire_hold_p INT_PB VSSA 60f   $ steering gate line
cwire_dump_p INT_P VSSA 60f   $ steering gate line
.ends camis_steer
