* camis_buffer
.subckt camis_buffer HOLDP HOLDN OUTP OUTN VBN VDDA VSSA

* FOLLOWERS
* Each follower sits in its own isolated p-well tied to its source, so it has
* no body effect. The deep n-well is tied to VDDA.
Xfollowp VDDA HOLDP OUTP OUTP sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 60 um: sinks saturated at 0.84 V in, ss, -40 C
Xfollown VDDA HOLDN OUTN OUTN sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 60 um: sinks saturated at 0.84 V in, ss, -40 C
* The kit's p-well to deep n-well diode disables its IKR term and stalls the
* transient solver, so the well junction is an estimated capacitance instead.
Cpwellp OUTP VDDA 25f $ isolated p-well junction estimate, 100 um2
Cpwelln OUTN VDDA 25f $ isolated p-well junction estimate, 100 um2

* CURRENT SINKS, 4 x 10 uA FROM VBN
Xsinkp1 OUTP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the bias diode
Xsinkp2 OUTP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the bias diode
Xsinkp3 OUTP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the bias diode
Xsinkp4 OUTP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the bias diode
Xsinkn1 OUTN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the bias diode
Xsinkn2 OUTN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the bias diode
Xsinkn3 OUTN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the bias diode
Xsinkn4 OUTN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the bias diode

* OUTPUT LINES
Cwirep OUTP VSSA 40f $ wire estimate, output line to the pin
Cwiren OUTN VSSA 40f $ wire estimate, output line to the pin

.ends camis_buffer
