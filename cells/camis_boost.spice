* camis_boost
.subckt camis_boost CLAMP GATE VREF VDDA VSSA

* LOGIC AND BOOT RAILS AND INPUT DIVIDER
* The booster's logic and its boot capacitor run from 0.95 VDDA and take CLAMP through
* a 0.95 divider. Rail-to-rail edges overshoot their supply by 20 to 40 mV, which at
* 1.98 V would put more than 1.98 V across the next gate's oxide.
* The boot capacitor has a divider of its own. On the logic rail it waited for that
* rail's slow recovery from each turn-off, and the second plateau fell 20 to 40 mV
* below the first. The logic PMOS wells sit on the logic rail, free of back bias.
Xlogictop VDDA logic VSSA sky130_fd_pr__res_high_po_0p35 l=38 $ 0.95 divider with Xlogicbottom
Xlogicbottom logic VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=700 $ about 2.5 uA at 1.8 V
Xlogiccap logic VSSA sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF: the rail dips 0.15 to 0.21 V at each turn-off
Xboottop VDDA boot VSSA sky130_fd_pr__res_high_po_0p35 l=28 $ 0.95 divider with Xbootbottom
Xbootbottom boot VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=520 $ about 3.3 uA at 1.8 V, top plate within 6 mV of it at the next clamp
Xclampintop CLAMP clampin VSSA sky130_fd_pr__res_high_po_0p35 l=19 $ 0.95 divider with Xclampinbottom
Xclampinbottom clampin VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=350 $ about 5 uA while CLAMP is high

* CLAMP INPUT
Xclampinvp clampb clampin logic logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: drives the enables and keepers in 150 ps
Xclampinvn clampb clampin VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: input load near 5 fF
Xbufp clampbuf clampb logic logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: minimum fast edge
Xbufn clampbuf clampb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: turn-off edge within 100 ps
Xpullinvp pullb clampin logic logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: pull-down on in 200 ps at turn-off
Xpullinvn pullb clampin VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: slow release, little kick onto the gate

* BOOST ENABLE, HIGH FROM CLAMP RISING UNTIL LATE1 RISES
Xboostp1 boosten clampb logic logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: precharge starts within 100 ps
Xboostp2 boosten late1 logic logic sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: matches Xboostp1
Xboostn1 boosten clampb boostmid VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: stacked pull-down
Xboostn2 boostmid late1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: stacked pull-down

* PASS ENABLE AND BOTTOM-PLATE RELEASE, TWO AND FOUR STAGES AFTER BOOSTEN
* At turn-off late1 pulls passen low directly, two stages sooner than through boosten.
Xpassinv1p passenb boosten logic logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xpassinv1n passenb boosten VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
Xpassinv2p passen passenb passenmid logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xpassfastp1 passenmid clampb logic logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Xpassinv2p
Xpassfastp2 passenmid late1 logic logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Xpassinv2p
Xpassinv2n passen passenb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
Xpassfastn1 passen clampb passfastmid VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: stacked, passen down in 0.3 ns at ss
Xpassfastn2 passfastmid late1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Xpassfastn1
Xreleaseinv1p releaseb passen logic logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xreleaseinv1n releaseb passen VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
Xreleaseinv2p release releaseb logic logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Xreleaseinv2n release releaseb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* BOTTOM-PLATE PULL-DOWN ENABLE, LOW ONLY WHILE CLAMP AND RELEASE ARE HIGH
Xdownp1 botdown clampbuf logic logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: bottom plate pull-down on within 0.6 ns at ss
Xdownp2 botdown release logic logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: matches Xdownp1
Xdownn1 botdown clampbuf downmid VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: stacked pull-down
Xdownn2 downmid release VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: stacked pull-down

* TURN-OFF ORDER
* Passen must fall after the bottom plate has fallen, and the gate's pull-down must
* wait until the pass device has opened. Late1 rises only once Xlate1sense sees the
* plate down, so the order holds at every corner without a delay to size, and the
* pull-down takes releaseb, one stage after passen.
Xdowninvp botdownb botdown logic logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: fast falling input to the chain
Xdowninvn botdownb botdown VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum NMOS
Xlate1sense late1mid bot logic logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: conducts as the plate nears VSSA
Xlate1p late1 botdownb late1mid logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: matches Xlate1sense
Xlate1n late1 botdownb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* BOOT CAPACITOR AND BOTTOM PLATE
* The bottom plate is driven at all times, because a dip below VSSA would
* add to the drive of the NMOS that holds it and overstress its gate.
Xcboot top bot sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ 0.6 pF: gate 0.85 to 0.87 VDDA above VREF against the gate load
Xcharge boot GATE top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: top plate within 1 mV of the boot rail 10 ns after turn-off
Xbotlow bot botdown VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.84 um: plate down in 0.8 ns at ss, -40 C, and the gate keeps up with it at 1.98 V
Xbothold1 bot botdown holdmid VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: holds the plate within 40 mV of VSSA while the gate falls
Xbothold2 holdmid late1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: matches Xbothold1
* The lift switch's gate swings only to VREF, because the lift node dips below
* VSSA at turn-off and a full VDDA on the gate then overstresses its oxide.
Xliftgatep liftgate clampbuf VREF VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: lift gate off at VREF in 150 ps
Xliftgaten liftgate clampbuf VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: lift gate on in 100 ps
Xliftsw lift liftgate VREF VREF sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um: bottom plate within 10 mV of VREF 2.6 ns after CLAMP at ss
Xliftlow1 lift clampb liftmid VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper only
Xliftlow2 liftmid releaseb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeper only
Xbotlift lift GATE bot VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: bootstrapped follower, 1.4 V of drive at ss

* PASS DEVICE AND ITS GATE
Xpass GATE pgate top top sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um: the gate trails the top plate by under 70 mV at turn-off
* The follower takes clampbuf, which falls as Xpdrivelow turns on. Driven by boosten,
* which stays high until late1 rises, it fought Xpdrivelow with about 200 uA at each
* turn-off and sank the logic rail.
Xpdrivehigh logic clampbuf pdrive VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower: pdrive stays a threshold below the logic rail
Xpdrivelow pdrive clampb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: overrides the follower at turn-off
Xpgatelow pgate pdrive bot VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: turns the pass device on at ss with 0.9 V drive
Xpgatehold pgate GATE bot VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak: loses to Xpgateoff at turn-off
Xpgateoff pgate passen logic logic sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: opens the pass device in 100 ps

* GATE PRECHARGE AND PULL-DOWN
Xgatepre logic boosten GATE VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: gate a threshold below the logic rail within 0.5 ns at tt
Xcascode GATE logic casc VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um: gate to VSSA within 0.4 ns at ss
Xgatelow1 casc pullb pullmid VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um: matches Xcascode
Xgatelow2 pullmid releaseb VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um: matches Xcascode
Cwire GATE VSSA 15f $ wire estimate, gate line to both clamp switches

* EDGE-RATE LOADS
* Each 10 fF cap slows its node to about 150 ps, which keeps the overshoot
* that fast edges couple onto neighbouring nodes near 20 mV.
Xclampbufcap clampbuf VSSA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF
Xboostencap boosten VSSA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF
Xpassenbcap passenb VSSA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF
Xpassencap passen VSSA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF
Xbotdowncap botdown VSSA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF
Xpdrivecap pdrive VSSA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF
Xpullbcap pullb VSSA sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF

.ends camis_boost
