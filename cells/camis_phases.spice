* camis_phases
.subckt camis_phases CLK RST_N INT_N_PRE INT_NB_PRE INT_P_PRE INT_PB_PRE CLAMP HOLD VDDD VSSD

* CLOCK AND RESET
* RST_N asserts every flop at once through the synchroniser's own reset and
* is released two clocks later, so no flop sees the release near an edge.
Xclock CLK VSSD VSSD VDDD VDDD clock sky130_fd_sc_hd__clkbuf_4 $ 16 clock pins
Xsync1 clock VDDD RST_N VSSD VSSD VDDD VDDD sync1 sky130_fd_sc_hd__dfrtp_1 $ one load
Xsync2 clock sync1 RST_N VSSD VSSD VDDD VDDD sync2 sky130_fd_sc_hd__dfrtp_1 $ drives one buffer
Xreset sync2 VSSD VSSD VDDD VDDD reset_n sky130_fd_sc_hd__buf_4 $ 15 reset pins

* JOHNSON COUNTER
* Reset holds period 16, stages 0 to 5 clear and 6 to 9 set.
Xfeedback q9 VSSD VSSD VDDD VDDD q9_n sky130_fd_sc_hd__inv_1 $ one load
Xstage0 clock q9_n reset_n VSSD VSSD VDDD VDDD q0 sky130_fd_sc_hd__dfrtp_1 $ two loads
Xstage1 clock q0 reset_n VSSD VSSD VDDD VDDD q1 sky130_fd_sc_hd__dfrtp_1 $ two loads
Xstage2 clock q1 reset_n VSSD VSSD VDDD VDDD q2 sky130_fd_sc_hd__dfrtp_1 $ one load
Xstage3 clock q2 reset_n VSSD VSSD VDDD VDDD q3 sky130_fd_sc_hd__dfrtp_1 $ one load
Xstage4 clock q3 reset_n VSSD VSSD VDDD VDDD q4 sky130_fd_sc_hd__dfrtp_1 $ two loads
Xstage5 clock q4 reset_n VSSD VSSD VDDD VDDD q5 sky130_fd_sc_hd__dfrtp_1 $ two loads
Xstage6 clock d6 reset_n VSSD VSSD VDDD VDDD q6 sky130_fd_sc_hd__dfstp_1 $ three loads
Xstage7 clock d7 reset_n VSSD VSSD VDDD VDDD q7 sky130_fd_sc_hd__dfstp_1 $ four loads
Xstage8 clock q7 reset_n VSSD VSSD VDDD VDDD q8 sky130_fd_sc_hd__dfstp_1 $ two loads
Xstage9 clock q8 reset_n VSSD VSSD VDDD VDDD q9 sky130_fd_sc_hd__dfstp_1 $ one load

* Stage 6 drops a one that arrives while q1 and q6 are both low, and stage 7
* fills a zero that arrives while q0 and q7 are both high. Neither happens in
* the legal sequence, and together they return every one of the 1004
* illegal states to it within 17 clocks.
Xcorrect6 q1 q6 q5 VSSD VSSD VDDD VDDD d6 sky130_fd_sc_hd__o21a_1 $ one load
Xcorrect7 q0 q7 q6 VSSD VSSD VDDD VDDD d7 sky130_fd_sc_hd__a21o_1 $ one load

* DECODE AND RETIME
* Each window is decoded one period early and retimed, so both of its edges
* leave one flop.
Xdecode_int q8 q6 VSSD VSSD VDDD VDDD next_int sky130_fd_sc_hd__nor2_1 $ states 19 to 6, one load
Xdecode_clamp q5 q7 VSSD VSSD VDDD VDDD next_clamp sky130_fd_sc_hd__nor2b_1 $ states 16 and 17, one load
Xdecode_hold q7 q4 VSSD VSSD VDDD VDDD next_hold sky130_fd_sc_hd__and2_1 $ states 8 to 14, one load
Xretime_int clock next_int reset_n VSSD VSSD VDDD VDDD window sky130_fd_sc_hd__dfrtp_1 $ two loads
Xretime_clamp clock next_clamp reset_n VSSD VSSD VDDD VDDD clamp_period sky130_fd_sc_hd__dfrtp_1 $ three loads

* HOLD MASK
* HOLD stays low until a CLAMP and then an INT have run since reset.
Xclamp_seen_gate clamp_seen clamp_period VSSD VSSD VDDD VDDD next_clamp_seen sky130_fd_sc_hd__or2_1 $ one load
Xclamp_seen clock next_clamp_seen reset_n VSSD VSSD VDDD VDDD clamp_seen sky130_fd_sc_hd__dfrtp_1 $ two loads
Xint_seen_gate clamp_seen window int_seen VSSD VSSD VDDD VDDD next_int_seen sky130_fd_sc_hd__a21o_1 $ one load
Xint_seen clock next_int_seen reset_n VSSD VSSD VDDD VDDD int_seen sky130_fd_sc_hd__dfrtp_1 $ two loads
Xhold_gate next_hold int_seen VSSD VSSD VDDD VDDD next_hold_masked sky130_fd_sc_hd__and2_1 $ one load

* HOLD OUTPUT
* A flop's own clock-to-output delay would leave HOLD up to 0.7 ns after the
* clock edge at ss, against 0.5 ns. The next period's value is captured on the
* falling edge instead, and a copy taken on the rising edge keeps it through
* the low phase. HOLD follows the first while CLK is high and the copy while
* it is low, so each edge reaches HOLD through at most two gates.
Xhold_next CLK next_hold_masked reset_n VSSD VSSD VDDD VDDD hold_next sky130_fd_sc_hd__dfrtn_1 $ half a period early, three loads
Xhold_copy CLK hold_next reset_n VSSD VSSD VDDD VDDD hold_copy sky130_fd_sc_hd__dfrtp_1 $ equals hold_next at each falling edge, two loads
Xhold_copy_b hold_copy VSSD VSSD VDDD VDDD hold_copy_n sky130_fd_sc_hd__inv_1 $ one load
Xhold_set CLK hold_next VSSD VSSD VDDD VDDD hold_set_n sky130_fd_sc_hd__nand2_4 $ drives the output's pull-up
Xhold_keep hold_next hold_copy VSSD VSSD VDDD VDDD hold_keep_n sky130_fd_sc_hd__nand2_1 $ consensus, no glitch when CLK falls
Xhold_drive CLK hold_copy_n hold_set_n hold_keep_n VSSD VSSD VDDD VDDD HOLD sky130_fd_sc_hd__o211ai_4 $ 70 fF, falls straight from CLK
Chold_wire HOLD VSSD 20f $ wire estimate, route to pin

* CLAMP OUTPUT
* Only the rising edge is delayed, so the clamp loses nothing at its end.
Xclamp_delay clamp_period VSSD VSSD VDDD VDDD clamp_late sky130_fd_sc_hd__clkdlybuf4s50_1 $ centres the gap in 0.5 ns at ff to 2 ns at ss
Xclamp_gate clamp_period clamp_late VSSD VSSD VDDD VDDD clamp_raw sky130_fd_sc_hd__and2_1 $ one load
Xclamp_drive clamp_raw VSSD VSSD VDDD VDDD CLAMP sky130_fd_sc_hd__buf_2 $ 30 fF, booster and wire
Cclamp_wire CLAMP VSSD 20f $ wire estimate, route to booster

* WINDOW TAPS
* The hold sides switch at the middle tap. The dump sides turn off at the
* late tap and on at the early one, so each steering pair overlaps by one
* tap at both edges.
Xtap_early window VSSD VSSD VDDD VDDD early sky130_fd_sc_hd__clkbuf_2 $ evens the window's rise and fall
Xtap_middle early VSSD VSSD VDDD VDDD middle sky130_fd_sc_hd__dlygate4sd1_1 $ one tap, 0.17 ns at tt
Xtap_late middle VSSD VSSD VDDD VDDD late sky130_fd_sc_hd__dlygate4sd1_1 $ one tap, 0.17 ns at tt
Xtap_early_b early VSSD VSSD VDDD VDDD early_b sky130_fd_sc_hd__clkinv_1 $ one load
Xtap_late_b late VSSD VSSD VDDD VDDD late_b sky130_fd_sc_hd__clkinv_1 $ one load

* HOLD-SIDE DRIVERS
* INT_N goes through a buffer and an inverter and INT_PB through two inverters,
* each predriver at a low fanout, since a stage at high fanout parts its rise
* from its fall at the skew corners. The buffer holds INT_N back to meet INT_PB,
* whose pull-down to the cascode bias is the weaker edge. The four lines' output
* inverters are in camis_steer, on VDDA.
Xn_lag middle VSSD VSSD VDDD VDDD middle_lag sky130_fd_sc_hd__clkbuf_2 $ holds INT_N back to meet INT_PB
Xn_pre middle_lag VSSD VSSD VDDD VDDD INT_N_PRE sky130_fd_sc_hd__clkinv_4 $ fanout 4, even rise and fall at sf and fs
Cn_wire INT_N_PRE VSSD 20f $ wire estimate, to camis_steer
Xpb_lead middle VSSD VSSD VDDD VDDD middle_b sky130_fd_sc_hd__clkinv_2 $ fanout 8
Xpb_pre middle_b VSSD VSSD VDDD VDDD INT_PB_PRE sky130_fd_sc_hd__clkinv_16 $ fanout 2, fast edge into the weak pull-down
Cpb_wire INT_PB_PRE VSSD 20f $ wire estimate, to camis_steer

* DUMP-SIDE DRIVERS
* The dump side's turn-on at the window's end comes two buffers after the early
* tap. While both NMOS devices of a side conduct there, they join the hold node to
* VREF, and a full tap of that cost 0.03 to 0.14 points of INL at 1.62 V.
Xdump_lag1 early_b VSSD VSSD VDDD VDDD early_b_lag1 sky130_fd_sc_hd__clkbuf_1 $ one load
Xdump_lag2 early_b_lag1 VSSD VSSD VDDD VDDD early_b_lag sky130_fd_sc_hd__clkbuf_1 $ one load
Xnb_gate early_b_lag late_b VSSD VSSD VDDD VDDD INT_NB_PRE sky130_fd_sc_hd__nor2_4 $ strong series pull-up shortens the start overlap
Cnb_wire INT_NB_PRE VSSD 20f $ wire estimate, to camis_steer
Xp_gate early late VSSD VSSD VDDD VDDD INT_P_PRE sky130_fd_sc_hd__nand2_4 $ drives the output inverter in camis_steer
Cp_wire INT_P_PRE VSSD 20f $ wire estimate, to camis_steer

.ends camis_phases
