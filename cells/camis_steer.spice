* camis_steer
.subckt camis_steer INT_P_PRE INT_PB_PRE INT_P INT_PB VBP_STEER VDDA VSSA

* PMOS STEERING LINES
* Each line is the output inverter of its phase generator path, with its pull-down
* returned to VBP_STEER rather than VSSA. A conducting PMOS steering device then holds
* its return source's drain still while the hold node swings. The pull-downs are wide
* low-threshold devices, since their gate drive is only VDDA less the bias, 0.9 V at ff.
xhold_up INT_PB INT_PB_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ as the clkinv_8 and clkinv_4 it replaces
xhold_down INT_PB INT_PB_PRE VBP_STEER VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 210 fF to the bias within 0.3 ns at ff
xdump_up INT_P INT_P_PRE VDDA VDDA sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ as the hold line
xdump_down INT_P INT_P_PRE VBP_STEER VSSA sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ as the hold line

* WIRE ESTIMATES
cwire_hold INT_PB VSSA 60f   $ steering gate line
cwire_dump INT_P VSSA 60f   $ steering gate line
.ends camis_steer
