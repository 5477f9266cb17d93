* camis_trim
.subckt camis_trim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 HOLDP HOLDN VREF INT_N INT_NB VBN_TRIM VDDA VSSA

* UNIT SOURCES
* A set bit sinks its units from HOLDN, which moves OUTP - OUTN positive.
* The extra unit always sinks from HOLDP, so TRIM = 16 is balanced. Every bit is
* built from repeated unit devices, because narrow devices carry less current per
* micron and a scaled width put bit 4 more than one step off.
xunit0_0 unit0 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38   $ unit of 65 nA, 1.4 mV step at ss with high MIM
xunit1_0 unit1 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38   $ unit
xunit1_1 unit1 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit2_0 unit2 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38   $ unit
xunit2_1 unit2 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit2_2 unit2 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit2_3 unit2 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit3_0 unit3 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38   $ unit
xunit3_1 unit3 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit3_2 unit3 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit3_3 unit3 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit3_4 unit3 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit3_5 unit3 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit3_6 unit3 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit3_7 unit3 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_0 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38   $ unit
xunit4_1 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_2 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_3 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_4 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_5 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_6 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_7 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_8 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_9 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_10 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_11 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_12 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_13 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_14 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit4_15 unit4 VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38
xunit_extra sink_holdp VBN_TRIM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.9 l=3 ad=0.26 as=0.26 pd=2.38 ps=2.38   $ unit

* BIT INVERTERS
xinvert0_p bit0_b TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum, static
xinvert0_n bit0_b TRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, static
xinvert1_p bit1_b TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum, static
xinvert1_n bit1_b TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, static
xinvert2_p bit2_b TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum, static
xinvert2_n bit2_b TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, static
xinvert3_p bit3_b TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum, static
xinvert3_n bit3_b TRIM3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, static
xinvert4_p bit4_b TRIM4 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ minimum, static
xinvert4_n bit4_b TRIM4 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, static

* BIT STEERING
xselect0_set sink_holdn TRIM0 unit0 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ nA currents, minimum
xselect0_clear sink_holdp bit0_b unit0 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xselect1_set sink_holdn TRIM1 unit1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xselect1_clear sink_holdp bit1_b unit1 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xselect2_set sink_holdn TRIM2 unit2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xselect2_clear sink_holdp bit2_b unit2 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xselect3_set sink_holdn TRIM3 unit3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xselect3_clear sink_holdp bit3_b unit3 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xselect4_set sink_holdn TRIM4 unit4 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
xselect4_clear sink_holdp bit4_b unit4 VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum

* WINDOW STEERING
* As the core's NMOS steering, so trim charge flows exactly in the window.
xsteer_holdp_hold HOLDP INT_N sink_holdp sink_holdp sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ 1.4 uA at most
xsteer_holdp_dump VREF INT_NB sink_holdp sink_holdp sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ matched
xsteer_holdn_hold HOLDN INT_N sink_holdn sink_holdn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ 1.4 uA at most
xsteer_holdn_dump VREF INT_NB sink_holdn sink_holdn sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ matched
* Each side's pair sits in its own isolated p-well on its sink node, with the deep
* n-well on VDDA. The kit's well diode stalls the transient solver, so the junction
* is an estimated capacitance instead.
Cwell_holdp sink_holdp VDDA 18f   $ isolated p-well junction estimate, 28 um2 and 21 um of edge around two 0.42 um devices and their ring
Cwell_holdn sink_holdn VDDA 18f   $ isolated p-well junction estimate, 28 um2 and 21 um of edge around two 0.42 um devices and their ring
.ends camis_trim
