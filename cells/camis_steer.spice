* camis_steer
.subckt camis_steer INT_N INT_NB INT_P INT_PB STEER_N STEER_NB STEER_P STEER_PB VBP_STEER VDDA VSSA

* Each steering line is one inverter fed by the phase line of the opposite polarity
* with the same timing, so all four lines see one stage of delay and keep the phase
* generator's make-before-break overlap. INT_PB falls where INT_N rises, and INT_P
* where INT_NB rises.

* NMOS STEERING LINES, RAIL TO RAIL
xhold_n_up STEER_N INT_PB VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 90 fF in under 0.2 ns
xhold_n_down STEER_N INT_PB VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ even rise and fall
xdump_n_up STEER_NB INT_P VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as the hold line
xdump_n_down STEER_NB INT_P VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ as the hold line

* PMOS STEERING LINES, VDDA TO VBP_STEER
* The low level is the cascode bias, so a conducting PMOS steering device holds its
* return source's drain still while the hold node swings.
xhold_p_up STEER_PB INT_N VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 230 fF in under 0.2 ns
xhold_p_down STEER_PB INT_N VBP_STEER VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ wider, its gate drive is VDDA less the bias
xdump_p_up STEER_P INT_NB VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ as the hold line
xdump_p_down STEER_P INT_NB VBP_STEER VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ as the hold line

* WIRE ESTIMATES
cwire_hold_n STEER_N VSSA 40f   $ to the core's NMOS steering
cwire_dump_n STEER_NB VSSA 40f
cwire_hold_p STEER_PB VSSA 40f   $ to the core's PMOS steering
cwire_dump_p STEER_P VSSA 40f
.ends camis_steer
