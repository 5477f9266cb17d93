# Design failures

Each entry is a failure met while building the IP, with its cause and the fix.

## Transient solver stalled on the buffer's well diode

The whole-IP transient ran at 27 Newton iterations per time point and 3 ps steps while the hold nodes floated during reset. Removing cells one at a time traced it to the kit's p-well to deep n-well diode (`sky130_fd_pr__model__parasitic__diode_pw2dn`) on each follower's isolated p-well, whose model disables its IKR term at that size. The well junction is now an estimated 25 fF capacitance on each output, and the runs are back to about 3.5 iterations per point.

## Time step set the gain

With the default truncation tolerance (trtol = 7) the cycle bench gave a gain of 0.7248 with a 100 ps output step and 0.7318 with 20 ps, a 1% spread, because the integrated hold charge depends on how the steering edges are stepped. With trtol = 1 the gain agrees within 0.1% between 100 ps and 500 ps steps, so every run now uses trtol = 1 and a 200 ps step (50 ps for the clamp bench).

## Gain low at tt

The first degeneration resistor (150 um of 1.41 um res_high_po) gave a gain of 0.731 at tt, inside the function_typical row but near its floor of 0.7125. The hold node's parasitics from the buffer followers and the steering drains came out larger than the 80 fF of the plan. The resistor is now 146 um long, for a gain near 0.75.

## Trim bits off by more than a step

The first trim scaled each bit's unit device in width (0.5 um for one unit up to 8 um for sixteen). Narrow devices carry less current per micron, so bit 4 came out at 17.15 steps against 16 and the trim_bits figure was 1.15 steps at tt. Every bit is now built from repeated unit devices, and the figure is 0.04 steps at tt and ss.

## Trim reach short at ss

With 43 nA units the step was 1.37 mV at tt and 1.04 mV at ss, where the MIM capacitance is high and the narrow units lose more current in the cold. The reach from code 16 to 31 is only 15 steps, so it came to 15.7 mV at ss against 20 mV. The unit is now 0.9 um wide for about 65 nA, which gives 22.1 mV at ss and 29.8 mV at tt.

## INL over its limit with low passives

At ss, 1.62 V, -40 C with low passives the INL came to 0.483% against 0.5%, and after the return and trim changes below it rose to 0.531%. The residual is a symmetric cubic, largest at the two ends of the range. We recorded four attempts, each run with the inl bench at ss_low.

- VCMI moved from 0.52 V to 0.6 V above the pair's Vgs, since the low side's tail cascode had only 8 mV of margin at a full-scale input. The figure did not move.
- The pair widened from 30 um to 90 um for a higher gm/ID and a smaller share of 2/gm in the degeneration. The INL rose to 0.555% and the gain at tt fell to 0.728, so we went back to 30 um.
- The buffer's current sinks widened from 2 um to 6 um units for a lower Vdsat at the bottom of the range. The INL fell to 0.508%.
- The tail cascode bias came down by 30 mV, which moved margin from the tail sources to the cascodes. The INL stayed at 0.509%.

The row stayed open with 0.509%. The remaining cubic was not from a device leaving saturation, since every pair, return, tail and cascode device kept at least 37 mV of margin there.

A static transfer bench (benches/transfer.sp) then split the error. With both hold nodes pinned at VREF the transconductor's own transfer has 0.18% at ss_low, and with them pinned at their end-of-window swing it has about 0.4%, so most of the cubic is the hold swing reaching the pair drains and the return sources through the steering devices. Narrower steering devices (NMOS 6 to 3 um, PMOS 10 to 5 um) carry less swing-dependent channel charge at the window's end, and return sources twice as wide (240 um) keep their Vdsat low at the top of the swing. On the schematic the INL at ss_low fell to 0.407%. NMOS steering at 2 um gave more but left the pair 2 mV short of saturation at ss with high passives.

## Return replica squeezed at ss

Raising the return resistor drop from 0.12 V to 0.18 V, for lower noise, left the replica's NMOS sink only about 0.24 V at ss, -40 C, because a standard PMOS needs 1.2 V of Vsg there. The sink fell into triode and each hold node took 0.95 uA less than the tail drew. The return sources, their replica and the PMOS feeds are now pfet_01v8_lvt, which puts VBP_RETURN near 0.6 V at ss and brings the net hold current within 0.22 uA at every corner.

## Booster oxide stress at 1.98 V

At ff and at tt, -40 C, 1.98 V, the lift switch saw 2.03 V from gate to drain, because the lift node dips about 50 mV below VSSA when the bottom plate falls at turn-off while the switch's gate sits at VDDA. The lift switch's gate now swings only to VREF. The keeper on the same node then showed the same 2.03 V, and rail-to-rail logic inside the booster overshoots its supply by 20 to 40 mV. The booster's logic and boot capacitor now run from a local rail at 0.95 VDDA, made by a res_high_po divider with 2 pF of MIM, and its CLAMP input is divided down to that rail. The stress figure is 1.894 to 1.907 V at ff and 1.902 V at tt, -40 C, 1.98 V. The lower rail costs gate drive, so the booster's unit test now misses its plateau and supply-current checks, which are listed.

## Steering dip above 20 mV

The cycle bench shows the pair drains dipping 37 to 51 mV below their settled level at each changeover, 47 mV at ss, against 20 mV. A waveform at tt shows why. The rising hold-side gate kicks the drain up by 64 mV, and 0.3 ns later the falling dump-side gate kicks it down by about 40 mV below its level, after which the node recovers within 0.1 ns. Both devices conduct throughout, so the node is never left undriven. The kick is gate feedthrough onto about 50 fF of drain node. Three attempts at the steering widths gave 15.3 mV with 2 um NMOS devices, which left the pair out of saturation at ss (headroom -2.15 mV), 15.4 mV with 2 um NMOS and 5 um PMOS devices, and 26.3 mV with the 3 um NMOS devices kept for headroom. On the drawn core the drain nodes carry about 57 fF of wiring each and the dip at ss is 40.2 mV. Steering devices run as cascodes from a biased gate level would remove the kick, and that change to the architecture waits for its review, so the row stays open.

## Hold nodes off VREF at the first window

Both hold nodes sit 9.5 mV below VREF at tt when the first window opens, against 1 mV. The clamp switches' channel charge and gate overlap move both nodes together at turn-off, so their difference stays under 0.01 mV and the pedestal does not see it. Three changes to the booster's turn-off gave 8.65, 7.80 and 7.00 mV. Only charge of the opposite sign on each hold node, from dummy switches in the core, can cancel the rest, and the row stays open. With the booster's turn-off rebuilt for its rail, the figure on the drawn core is 8.01 mV.

## Gain 9% low on the drawn core

The first extraction of the drawn core gave a gain of 0.679 at tt against 0.749 on the schematic, below the function_typical floor. Each hold capacitor is sixteen 7.9 um MIM units for the common centroid, whose edges add 72 fF to the 2 pF, and the hold-node routing adds about 100 fF where the schematic had carried a 30 fF estimate. The units are now 7.55 um, with the schematic's single device at 30.2 by 30.2 um of the same area. On the drawn core the gain is 0.731 at tt and 1.081 at ss_low, which leaves room on both function rows.

## Device probes lost on the drawn core

The headroom, eta and noise-margin figures read Vdsat, gm and gmb of core devices by their schematic names, and extraction renumbers the devices, so the whole-IP benches stopped with an unknown device. Each bench that needs them now reads a replica, one drawn finger of the pair and of each return source, whose terminals copy the core's node voltages through unity buffers and which loads the core with nothing.

## make main ended in Error 1

`make main` ran the cycle bench at tt, which also carried the steering_dip row. Its miss made `signoff sim` exit non-zero after the gain and outputs had printed. The dip now has a bench of its own, benches/steering.sp, which runs only the first window, so the cycle bench's rows are all met at tt.

## IREF at tens of volts during the supply ramp

In the supply-ramp bench IREF rose to 72 to 100 V while VBN_CASC was still low, because the bench's ideal current source had no compliance and the master cascode was off. The fixture's reference is now a current source that stops short of VDDA, as a mirror output from VDDA would, and IREF peaks at 1.18 V at ss_low and 0.94 V at ff.

## INL at ss_low closer to its limit on the drawn core

The INL at ss_low rose from 0.407% on the schematic to 0.498% on the drawn core, against 0.5%, with 7.5 um hold units and a gain of 1.094 there. With 7.55 um units the gain at ss_low is 1.081 and the INL 0.485%. The extra swing-dependent capacitance on the pair drains and on the return sources' drains, each 30 to 60 fF, adds charge at the window's end that depends on the hold voltage. The row is met, with little room, and the crossings in doc/crossings.md show where it is not.

## Mismatch samples at every crossing

The first run of `make crossings` added an inl row with ten mismatch samples at ss_low, but `signoff sim --corner` puts every row at the corner it names, so each of the sixteen inl runs carried ten samples too. We stopped it after 25 minutes. Every crossing run now passes `--samples 0`, and only the ss_low run keeps its samples, on two cores beside the others.

## Booster gate left high at sf, -40 C

In the crossings run the cycle bench at sf, 1.62 V, -40 C with high passives read 2.9 mV on its third hold for +200 mV, for a gain of 0.496. Its waveforms show the clamp gate falling only to 1.43 V after the first clamp and staying at 1.29 V after the second, so the boot capacitor did not recharge and the third clamp never lifted the gate. The hold nodes then entered the third window from the second hold's values. The booster's unit deck at the same crossing shows why. After CLAMP falls the local logic rail sinks from 1.45 V to about 1.0 V within 10 ns, since its divider feeds only microamps and the turn-off chain draws far more while it switches. On the sagging rail late1 stalls at 0.4 to 0.7 V, late3 stays low and the gate's pull-down stays off, so the gate stays at 1.30 to 1.44 V. In the unit deck the gate fell only 25 to 45 ns after CLAMP, and in the whole IP not before the next clamp. The rail needs a lower source impedance or a larger reserve, which the booster's supply-current check already binds.

## Booster rail sag and plateau mended

The sag of the logic rail at turn-off had one main cause. The follower that drives the pass device's gate took boosten, which stays high until late1 rises, so at each turn-off it fought the pull-down on the same node with about 200 uA from the rail. The lower the rail fell, the later late1 rose and the longer the fight lasted. The follower now takes clampbuf, which falls as the pull-down turns on. The same cell change mends the booster's listed plateau, recharge and current misses.

- The boot capacitor has a 0.95 VDDA divider of its own, 3.3 uA at 1.8 V. On the logic rail its top plate followed that rail's slow recovery from each turn-off, and the second plateau sat 27 to 49 mV below the first. The logic divider runs at half its former current to pay for it.
- The boot capacitor is 0.6 pF in place of 0.4 pF, which lifts the plateau above the gate's load.
- The turn-off order is sensed, not timed. Late1 rises only once a PMOS whose gate is the bottom plate sees the plate down, late1 pulls passen low directly, and the gate's pull-down waits for releaseb, one stage after passen. The 60, 30 and 12 fF delay capacitors, the late2 and late3 stages and the 10 fF edge loads on release, releaseb and botdownb are gone, which also saves their charge.
- The logic PMOS wells sit on the logic rail, and the bottom-plate pull-down is 0.84 um, so the gate falls within 4 ns of CLAMP at ss, -40 C, where it had taken 6 to 11 ns.

The booster's unit deck before and after the change, with each cell as two cycles:

| Corner | Plateau, VDDA | Second plateau lower by | VDDA current | Gate low after CLAMP |
|---|---|---|---|---|
| tt | 0.827 to 0.866 | 45.1 to 2.1 mV | 11.62 to 8.39 uA | 3.2 to 1.5 ns |
| ss, -40 C | 0.841 to 0.874 | 77.4 to 2.3 mV | 12.42 to 7.00 uA | 10.9 to 2.4 ns |
| ss, 85 C | 0.836 to 0.872 | 60.8 to 3.1 mV | 9.87 to 6.76 uA | 5.6 to 2.2 ns |
| ff, 85 C | 0.805 to 0.851 | 27.3 to 6.6 mV | 12.98 to 10.83 uA | 1.9 to 1.0 ns |
| tt, -40 C, 1.98 V | 0.832 to 0.869 | 49.2 to 2.1 mV | 13.38 to 9.46 uA | 2.8 to 1.2 ns |
| sf, -40 C, 1.62 V, high passives | 0.839 to 0.874 | 135 to 2.8 mV | 16.82 to 6.86 uA | 28 ns to 2.1 ns |

The booster's largest gate-to-channel voltage in its unit deck is 1.915 V at tt, -40 C, 1.98 V. In the whole IP on the schematic the clamp bench gives a stress figure of 1.895 V at ff and 1.904 V at tt, -40 C, 1.98 V, and the cycle bench at sf, 1.62 V, -40 C with high passives gives holds of 146.3, -146.6 and 146.4 mV and a gain of 0.732. With the unmended booster the same run read 5.0 mV on the third hold, for a gain of 0.556.

## Headroom and noise at hot crossings

At ss and fs, 1.62 V, 85 C with high passives, a device leaves saturation by up to 12.6 mV at the end of a full-scale window, while the INL there is 0.42% and 0.45%. At every process at 1.62 V, 85 C with low passives the output noise is 262 to 265 uV against 250 uV, where the specification gives noise only at tt and ss. Both are listed with their figures.

The pair was the device short of saturation with high passives, and the tail cascode had the least margin with low passives. VCMI stood a half-size pair device on 10 uA through 60 kOhm of res_high_po, and that drop moves by about 84 mV between the kit's resistor corners, while the tail's own resistor drop moves by 16 mV. Most of VCMI's level now comes from VREF through a divider, and the tail cascode's bias diode is wider so that about 10 mV of margin moves from the tail sources to the cascodes. We recorded five versions of the divider, each with the inl bench at the crossings shown (least Vds - Vdsat in mV, the device in brackets).

| Level under the VCMI device | ss_hot_high | fs_hot_high | ss_hot_low | INL at ss_low |
|---|---|---|---|---|
| 10 uA through 60 kOhm | -11.9 (pair) | -12.6 (pair) | 5.7 (cascode) | 0.485% |
| 0.28 VREF, 30 kOhm source | -3.8 (pair) | -5.9 (pair) | 20.5 (pair) | not run |
| 0.27 VREF, 30 kOhm source | 1.8 (pair) | -0.9 (pair) | 29.0 (pair) | not run |
| 0.25 VREF, 30 kOhm source | not run | 7.2 (pair) | 26.0 (cascode) | 0.509% |
| 0.11 VREF, 46 kOhm source | -0.7 (pair) | -2.9 (pair) | 9.2 (cascode) | 0.492% |
| 0.096 VREF, 46 kOhm source, wider cascode diode | 7.2 (pair) | 3.8 (pair) | 7.1 (cascode) | 0.482% |

The third version met the headroom but raised the INL at ss_low over its limit, because a higher VCMI with low passives takes drain voltage from the pair, and the INL there follows the pair's margin even at 60 to 100 mV. The last version keeps the resistor share that the low-passive corners need and is the one built. The divider draws about 1.2 uA from VREF.

For the noise we recorded three attempts at 85 C with low passives, each with the noise bench at ss_hot_low and ff_hot_low.

| Change | ss_hot_low | ff_hot_low | Cost |
|---|---|---|---|
| none | 261.7 uV | 264.6 uV | |
| return resistor drop 0.18 to 0.24 V | 256.1 uV | 259.0 uV | 52 mV of return margin |
| tail resistor drop 0.12 to 0.15 V | 254.8 uV | 257.9 uV | 25 mV of cascode margin at zero input |
| both | 249.1 uV | 252.2 uV | both, which leaves the cascode short of saturation at ss_hot_low |

The window noise is set by the resistor drops that degenerate the tails and return sources, and those drops are what the headroom stack has left. None of the attempts is built, and the row stays listed with the figures of the crossings run.

## HOLD late at ss

At ss, -40 C, 1.62 V the phase generator's test found HOLD rising 0.66 ns and falling 0.70 ns after the clock edge that starts its period, against 0.5 ns. HOLD came from a dfrtp_4 clocked straight from CLK, so the whole delay was that flop's own clock-to-output time into 70 fF. The next period's HOLD is now captured on the falling edge, half a period early, and a copy taken on the rising edge keeps it through the low phase. An o211ai_4 passes the first value while CLK is high and the copy while it is low, with a consensus term so that HOLD does not glitch when CLK falls. CLK pulls HOLD down directly and lifts it through one NAND gate.

| Corner | HOLD rise | HOLD fall |
|---|---|---|
| tt | 0.20 ns | 0.19 ns |
| ss | 0.34 ns | 0.25 ns |
| ff | 0.17 ns | 0.16 ns |

HOLD still covers periods 9 to 15, one period after the window ends and one period before the next clamp. On the schematic the cycle bench's gain moved from 0.8391 to 0.8390 at tt and from 0.7327 to 0.7332 at ss.

## INL at sf, -40 C with low passives and under mismatch

The crossings run found the INL over its limit at sf, 1.62 V, -40 C with low passives, and in some mismatch samples at ss_low. Both are the symmetric cubic of the inl rows, which comes from the hold swing reaching the pair drains through the steering devices, and it is largest where the swing is largest. Besides the steering and return sizes above, we recorded three attempts.

- In the static transfer bench at sf_cold_low, NMOS steering gates 0.4 V above VDDA keep the steering devices in triode over the whole window, and the transconductor's INL with the hold nodes at their swing fell from 0.60% to 0.53%. A gate level above the supply needs a booster on every steering line, so it was not built.
- VCMI at 0.25 VREF from its divider raised the pair's sources with low passives, and the INL rose to 0.612% at sf_cold_low and 0.509% at ss_low.
- The VCMI divider that is built gives 0.608% at sf_cold_low, 0.480% at ss_low and 0.447% to 0.522% over the ten mismatch samples there, against 0.600%, 0.485% and 0.460% to 0.537% before.

Steering devices run as cascodes from a biased gate level would hold the pair drains still, but they need about 0.1 V across them at the bottom of the window where the triode devices need 30 mV, and the headroom row keeps only 3.7 to 49 mV over the crossings at 1.62 V. Both rows stay listed with these figures.

## Pedestal sigma above its stretch target

With the VCMI divider, the rebuilt booster and the HOLD retiming in one CI run, the untrimmed pedestal's sigma over 60 mismatch samples at ss rose from 2.66 mV to 3.28 mV against the stretch target of 3 mV, and its range from -8.27..4.01 mV to -8.76..5.85 mV, well inside the trim reach of 22.3 mV. The stretch row gates nothing. We have not yet traced which of the three changes moved it.

With VBP_STEER's bias branch split into two halves, the same bench gives 3.48 mV and -11.995..4.42 mV (`signoff sim signoff/camis.toml pedestal --corner ss --samples 60`, core extracted). The split adds devices, so the mismatch draws of the devices after them in the netlist change too. Sample 54 kept its pedestal within 0.05 mV when we widened the branch's devices without adding any, and moved by 0.5 and by 9.0 mV when we added them in two different orders, so this rise is not yet told apart from a new draw.

## Model gain 2.1% high at ff

The first model took its charge gain as Gm T / C, with Gm from the static transfer, T between the crossings of the steering gates and C from an AC run of the hold nodes, times the follower's DC gain. Against the whole-IP run it was 1.21% high at tt and 2.13% high at ff, over the 2% limit, and 0.56% low at ss and ss_low. In the whole-IP run at ff the hold differential ramped to 180.4 mV at the closing crossing and settled 3.2 mV lower within 0.5 ns. While both steering devices of a side conduct at the end of the window they join the hold node to VREF, which the core's own notes describe, and faster devices conduct harder in that overlap. The model now takes that loss from a block run of the core with its phases, clamp open and hold nodes free at 200 mV input, as the step of the hold differential across the closing edge. It is 1.22% at tt, 1.62% at ff and within 0.2% of zero at ss, and the model gain is then within 0.03% at tt, 0.48% at ff, 0.37% at ss and 0.61% at ss_low (`signoff sim signoff/camis.toml model` at each corner, drawn core extracted).

## SNDR at ss_low below its stretch target

The model's SNDR for a -1 dBFS tone at 1.921 MHz is 49.2 dB at ss_low against the stretch target of 50 dB, and 51.1 to 53.4 dB at the other corners (CI, bench model). Made from the same parameters, the record gives 49.5 dB without noise and 60.2 dB without the cubic term, so the miss was the model's cubic term. That cubic came from static operating points and gave 0.248% INL, while the inl bench gave 0.480%, so this record did not show the transistors' distortion (see the entry on the model's cubic below). The attempts on the INL at sf, -40 C with low passives bear on it, and no attempt was made on this row alone.

## Model cubic from static operating points

The model took its cubic term a3 from the transconductor's static transfer, with the hold nodes pinned at VREF and at their end-of-window level and the two currents averaged. At ss_low that cubic gave an INL of 0.248%, while the inl bench gave 0.480% on the whole IP. With the hold nodes free in a windowed run, the whole IP's cubic at ss_low is -0.191 /V^2 against -0.106 /V^2 from the static transfer, so the static cubic was about half the windowed one. Even the pass pinned at the end-of-window level alone gives only -0.137 /V^2. At tt the two differ the other way, -0.029 /V^2 windowed against -0.054 /V^2 static.

The model bench now runs the inl bench's 11 levels on the whole IP through the sign-off fixture, each a fresh run from reset, and fits a3 to the hold differential 1 ns after the window closes. Gm still comes from the static transfer. The same records read on the sampling array give the transistors' INL through the inl bench's extractor, and the row model_inl holds the model's INL within 0.05 points of it. The figures below come from `signoff sim signoff/camis.toml model --corner tt` and `--corner ss_low` at commit 41a26fc, with the core extracted (model and extracted).

| Figure | tt | ss_low |
|---|---|---|
| Model INL | 0.067% | 0.450% |
| Transistors' INL | 0.089% | 0.478% |
| Difference, row model_inl | 0.022 | 0.028 |
| Model gain error, row model_gain | 0.07% | 0.95% |
| SNDR, stretch row sndr | 55.9 dB | 44.3 dB |

We split the difference by hand on the same run's records with the inl bench's fit. The model has no even term, since the pedestal takes it, and most of the remainder is the square term at the hold nodes and the follower's own cubic.

| Share of the difference, points of full scale | tt | ss_low |
|---|---|---|
| Square term of the hold differential | 0.016 | 0.012 |
| Orders above the cubic | 0.003 | -0.001 |
| Droop from the window's end to the HOLD fall | 0.000 | 0.001 |
| Follower and sampling array | 0.003 | 0.016 |

The model gain error at ss_low rose from 0.61% to 0.95%, because the +/-200 mV step of the model carries the larger cubic. The model's SNDR at ss_low fell from 49.2 dB to 44.3 dB, and the figures of the entry on the SNDR above came from the static cubic. From this run's ss_low parameters the record gives 44.4 dB without noise and 60.2 dB without the cubic term, so the model's miss is its cubic term, the one that comes within 0.028 points of the transistors' INL. We have no transistor run of the tone, so the transistors' own distortion at 1.921 MHz is not checked against it.

## Swing share of the INL in the return sources

At 1.62 V with low passives the return sources sat behind fully-on PMOS steering switches with about 54 mV above saturation at the top of the swing, so their output conductance followed the hold node. We split the INL with the transfer bench (hold nodes pinned at VREF, then at their end-of-window swing, each share fitted on its own current) and the inl bench on the whole IP, with the core extracted, before any change (`signoff sim signoff/camis.toml transfer` and `inl` at each corner, commit 145aa12 with the skew corners added).

| Corner | INL, pinned at VREF | INL, pinned at swing | Pair share | Return share | Whole IP | Dynamic rest |
|---|---|---|---|---|---|---|
| ss_low | 0.182% | 0.467% | 0.249% | 0.217% | 0.480% | 0.013% |
| sf_cold_low | 0.171% | 0.460% | 0.256% | 0.195% | 0.608% | 0.148% |
| fs_cold_low | 0.184% | 0.488% | 0.244% | 0.244% | 0.204% | -0.284% |

The pair's share is mostly its own modulation, since the INL with the hold nodes at VREF is already 0.18%. The return share was the largest part that the hold swing added, and the dynamic rest decided which skew corner failed.

The PMOS steering devices now run as switched cascodes from VBP_STEER, and the steering lines have their own output inverters in camis_steer. We recorded these attempts on the way, each on the inl bench with the core extracted unless it says otherwise.

- PMOS cascodes with the NMOS steering widened from 3 um to 20 um, for a lower drop at the bottom of the swing, gave 0.706% at ss_low on the schematic. While both NMOS devices of a side overlap at the window's end they join the hold node to VREF, and at 20 um that path carries a large, voltage-dependent charge. The gain at tt fell to 0.667 on the drawn core.
- The NMOS steering back at 3 um gave 0.398% at ss_low and 0.420% at sf_cold_low.
- A weak pull-up on the NMOS dump line, which shortens the end-of-window overlap, gave 0.362% and 0.271%, but its edges took 0.7 ns at ss.
- The dump line's turn-on at the window's end taken one buffer after the early tap gave 0.371% and 0.279%, and two buffers 0.354% and 0.283% with edges under 0.23 ns. The two-buffer lag is built.

We also ran two changes on the static transfer bench alone and did not build them. NMOS switched cascodes from a biased level gave a pair share of 0.23% against 0.25% at 68 mV of pair margin, and their bias would need a follower that does not fit under 1.62 V. VREF at 1.05 V gave the PMOS stack 30 mV but took it from the pair, whose share rose to 0.28%.

After the change the transfer bench (`signoff sim signoff/camis.toml transfer`, commit fc2f072) and the inl bench of the clean-clone CI run at commit 0d62deb give these figures, with the core extracted.

| Corner | INL, pinned at VREF | INL, pinned at swing | Pair share | Return share | Whole IP | Dynamic rest |
|---|---|---|---|---|---|---|
| ss_low | 0.182% | 0.322% | 0.257% | 0.064% | 0.350% | 0.028% |
| sf_cold_low | 0.171% | 0.317% | 0.267% | 0.041% | 0.296% | -0.021% |
| fs_cold_low | 0.184% | 0.346% | 0.257% | 0.089% | 0.305% | -0.041% |

The return share fell to a fifth and the dynamic rest to under 0.05 points at all three corners, so the skew corners no longer decide the figure. The pair's own share is what is left.

## Window skew with the PMOS lines on VBP_STEER

Once the PMOS lines fell to VBP_STEER instead of VSSA, INT_PB lagged INT_N by 24 to 162 ps at the five corners of the phases bench, against 50 ps, because the pull-downs' gate drive is VDDA less the bias, which is 1.09 V at ff. We moved all four lines' output inverters into camis_steer and sized them together, widened the pull-downs and put them in wells tied to VBP_STEER, and strengthened the phase generator's PMOS predrivers. The worst skew came down to 162, 141, 91 and then 74 ps, and the clean-clone CI run gives 72.1 ps at ss, with the INT_N window 39.894 ns long at fs_cold_low against its 39.9 ns floor. Both rows stayed open in that run, on a bench that loaded the NMOS lines with 90 fF. The next entry resizes the drivers on the real loads.

## Window skew and width at the skew corners

The phases bench loaded each NMOS steering line with 90 fF sized for the former 20 um steering devices. It now runs the whole IP at zero input, so every steering line carries its real gates in the extracted core and the trim, and every phase output its real load. With the drivers as they were, the lighter NMOS lines ran early and the skew grew to 77.1 ps at fs_cold_low and 76.2 ps at ss, against 72.1 ps on the old load.

We split each line's delay by stage with a copy of the bench that times every tap and predriver. The fast and slow transistors of the skew corners part each stage's rise from its fall, and a stage at high fanout carries most of that. The INT_N predriver, a clkinv_2 driving 24 um of output inverter, moved the INT_N window by up to 130 ps between its two edges at sf_cold_low, while the taps and the retiming flop moved it by under 20 ps. INT_PB's first inverter, a clkinv_1 driving a clkinv_8, did the same to the INT_PB window. The PMOS line's pull-down, whose drive is VDDA less VBP_STEER, is weakest at ff, so INT_PB fell late there while INT_N rose early.

We recorded these attempts, each with the phases bench at tt, ss, ff, sf_cold_low and fs_cold_low.

| Change | Worst skew | INT_N window | Rows missed |
|---|---|---|---|
| none, real loads | 77.1 ps (fs_cold_low) | 39.909 to 40.076 ns | window_skew |
| INT_PB's first inverter clkinv_4 | 145.2 ps (ss) | 39.853 to 39.972 ns | window_skew, window_width, window_delay, pmos_overlap |
| INT_N predriver clkinv_1 | 215.7 ps (ss) | 39.838 to 40.133 ns | window_skew, window_width, window_delay |
| NMOS hold line's inverter 24/12 um | 50.0 ps (ff) | 39.902 to 40.101 ns | window_width |
| INT_N from a clkbuf_2 and a clkinv_4, INT_PB from a clkinv_2 and a clkinv_16, hold lines' inverters 24/8 um (NMOS) and 32/16 um (PMOS) | 42.1 ps (ss) | 39.955 to 40.067 ns | none |

The last is built. The INT_N predriver now works at a fanout of 4 behind a buffer that stands for INT_PB's extra inverter, which halves the INT_N window's spread between sf and fs, and the INT_PB path drives a fast edge into its weaker pull-down. The PMOS overlap at the window's end is the closest row, 8.2 ps at ff against its floor of 0. On the inl bench the INL is 0.083% at tt, 0.361% at ss_low, 0.294% at sf_cold_low and 0.322% at fs_cold_low, against 0.091%, 0.350%, 0.296% and 0.305% before, and the headroom 15.3 mV at fs_cold_low (`signoff sim signoff/camis.toml inl`, core extracted).

## First two holds apart in one mismatch sample

With the steering drivers resized for the window skew, the pedestal bench's 60 mismatch samples at ss gave 0.35 to 100.54 uV between the first two valid holds at zero input, against 100 uV, where the clean-clone CI run before the change gave at most 96.8 uV. Only sample 54 missed. Its holds read 0.236 and 0.337 mV, and both hold nodes started the first window 5.78 mV below VREF.

We reran sample 54 from its signoff deck with the kit's ngspice settings and timed both windows. The differential between the hold nodes was -24.95 and -25.26 uV as the two windows opened, 0.3 uV apart, and -2131.7 and -2028.1 uV as they closed, 103.6 uV apart. So the start error carried almost none of it, and the two windows integrated different charge. Through the first window VBP_STEER averaged 318.4 mV and through the second 322.7 mV. Each window edge lifts VBP_STEER by about 37 mV, and the diode pulled it back with a time constant of about 29 ns, so the bump of each edge had not gone by the next one. The first window starts from the settled level, and later windows from a level some 8 mV higher. The return sources' drains follow VBP_STEER, and the sample's mismatch turns that common shift into the differential.

We recorded this attempt.

| Change | Sample 54 | Worst of 60 at ss | Without mismatch |
|---|---|---|---|
| none | 100.54 uV | 100.54 uV (sample 54) | 9.97 uV |
| VBP_STEER's bias branch as two equal 60 uA halves, same level | 22.93 uV | 88.998 uV (sample 23) | 3.78 uV |

The second is built. The two halves leave the bias level where it was at ss without mismatch (283.5 mV before the first window), and the bump now decays in about 16 ns, so VBP_STEER averages 1.3 mV apart through the first two windows. Each draw of the 60 samples moves with the added devices, so sample 54 is not the same draw after the change. The row is met (`signoff sim signoff/camis.toml pedestal --corner ss --samples 60`, core extracted). In the new worst sample the windows close 87.9 uV apart, and the tail gate line IREF, which the VBP_STEER sink's gate shares, still moves by 5 mV at each window start.

## Steering driver oxide stress

The steering lines' output inverters in camis_steer see 2.018 V at ff and 2.031 V at tt, 1.98 V, -40 C, against 1.98 V, both on xhold_n_down from gate to source (`signoff sim signoff/camis.toml phases`, core extracted). At 1.8 V and 27 C the figure is 1.847 V.

The figure is set by the gates, not by the lines. Each predriver's own input edge couples through its gate-drain capacitance and lifts its output, the output inverter's gate, past VDDD before it falls. INT_N_PRE reaches 51 mV above VDDD while INT_N is still low. The lines overshoot VDDA by 23 to 116 mV at the start of each fall, but their gates are half way up by then. One line counts, because INT_N's rise through the core's steering gates lifts INT_NB 23 mV above VDDA while INT_NB's gate sits at VSSA. With every gate held within its rails in the record, the figure at tt, 1.98 V, -40 C falls to 2.003 V, and with the lines held within theirs it stays at 2.031 V. The limit equals the supply at both points, so any excursion misses.

We recorded these attempts with the phases bench at tt, ss, ff and fs_cold_low and at tt, 1.98 V, -40 C.

| Change | ff | tt, 1.98 V, -40 C | Rows missed |
|---|---|---|---|
| none | 2.018 V | 2.031 V | the stress rows |
| about 30 ps of series gate resistance on all four lines | 2.008 V | 2.020 V | the stress rows, window_skew (57.8 ps at ff) |
| about 60 ps on the NMOS lines only | 2.003 V | 2.012 V | the stress rows, window_skew (71.3 ps at ss) |
| 60 ps on the NMOS lines and 30 ps on the PMOS lines | 2.003 V | 2.012 V | the stress rows, with the PMOS overlap 0.26 ps at ff, stopped after ff and the cold point |

None is built. Every 30 ps of gate resistance took about 10 mV off the NMOS gates' excursion, and the window skew leaves no room for the slower edges that would remove it.

## VDDD apart from VDDA

The steering lines' output inverters run on VDDA from predrivers on VDDD with no level shift. With VDDD at 1.62 V and VDDA at 1.98 V the windows' edges part by up to 189 ps at ss, -40 C, and at ff, 85 C the PMOS lines' pull-ups conduct 6.1 uA into VBP_STEER, which rises by 34 mV. We bound the split instead of adding a level shifter. VDDD and VDDA come from one 1.8 V rail and stand within 50 mV of each other, and rows of the phases bench hold the window skew, both overlaps and VBP_STEER's shift with VDDD 50 mV below and above VDDA. The fixture's parameter vddd_offset sets the split, and the bench times the steering lines against VDDA.

| VDDD less VDDA | Worst window skew | Least PMOS overlap | Least NMOS overlap | VBP_STEER shift |
|---|---|---|---|---|
| -50 mV | 50.4 ps (ff) | -5.2 ps (ff) | 71.9 ps (ff) | 0.19 mV (ff) |
| +50 mV | 48.2 ps (ss) | 22.2 ps (ff) | 59.7 ps (ff) | -0.10 mV (ff) |

The runs cover tt, ss, ff, sf_cold_low and fs_cold_low (`signoff sim signoff/camis.toml phases --at vddd_offset=-0.05` and `0.05`, core extracted). VBP_STEER stays within 0.2 mV, but with VDDD 50 mV low the skew at ff misses by 0.4 ps and the PMOS overlap at the window's end by 5.2 ps, since the predrivers on the lower rail delay INT_N more than INT_PB. We first measured which edges carry the two misses. The skew that misses is the window's start, where INT_PB falls through its pull-down to VBP_STEER after INT_PB_PRE rises to the VDDD level, while INT_N rises through its pull-up after INT_N_PRE falls. The PMOS overlap that misses is the window's end, where INT_P falls after INT_P_PRE rises to the VDDD level, while INT_PB rises after INT_PB_PRE falls. So each late edge follows a predriver edge that rises to the lower rail. At the start INT_PB falls 50.3 ps after INT_N rises at ff, and at ss with VDDD high INT_N rises 48.2 ps after INT_PB falls, so the two corners leave about 1.5 ps to share between them.

Each attempt below ran the phases bench at every configured corner and both splits (`signoff sim signoff/camis.toml phases --samples 0`, core extracted).

| camis_steer change | Worst split skew | Least split PMOS overlap | Least PMOS overlap, no split |
|---|---|---|---|
| As built | 50.4 ps (ff, VDDD low) | -5.2 ps | 10.1 ps |
| xhold_p_up 32 to 28 um | 52.7 ps (ss, VDDD high) | -4.1 ps | 11.0 ps |
| xdump_p_down 24 to 30 um, xhold_p_down 16 to 16.3 um | 49.5 ps | -13.7 ps | 0.4 ps |
| xdump_p_down 20 um, xhold_p_down 16.3 um | 49.9 ps | 0.4 ps | 16.7 ps |
| xdump_p_down 18 um, xhold_p_down 16.8 um | 49.0 ps | 2.8 ps | 19.7 ps |
| xdump_p_down 16 um, xhold_p_down 17 um | 48.8 ps | 4.5 ps | 21.9 ps |

A smaller hold-side pull-up hardly delays INT_PB's rise, and INT_PB then falls sooner at the window's start, which moved the skew at ss past the limit. A wider dump-side pull-down made the overlap worse, since its gate loads INT_P_PRE, whose rise to the lower rail is the late edge. A narrower one lightens that load and INT_P falls sooner. We build the last row. INT_P still settles within the steering edge rows (0.123 ns at most at ff against 0.2 ns), and a slightly wider hold-side pull-down brings INT_PB's fall forward at ff, which takes the window's start skew off its limit. On the same design the pedestal bench at ss gives a worst repeat of 74.5 uV over the 60 mismatch samples (89.0 uV before), the steering dip is 40.5 mV at ss and the droop 134.3 uV at ff (`signoff sim signoff/camis.toml pedestal --corner ss --samples 60`, `steering --corner ss`, `droop --corner ff`, core extracted).
 The same runs put the window delay at ss at 1.581 ns against 1.5 ns and the longest window at sf_cold_low at 40.094 ns against 40.1 ns, with VDDD low.


## Droop fourfold with the switched-cascode steering

In the hold the core's hold-side steering devices are off, with INT_N at VSSA and INT_PB at VDDA, and the clamp gate is low. Each return source feeds VREF through its dump-side PMOS cascode, whose gate INT_P sits at VBP_STEER. The core_droop row reads the hold differential from 1 ns after INT_N falls until the clamp's gate edge. When the PMOS steering became switched cascodes (40 um instead of 5 um, with the PMOS lines' low level at VBP_STEER instead of VSSA), the row went from 16.7 uV to 136 uV at ff, and the whole IP's droop row from 32.1 uV to about 140 uV. Both stay under 500 uV.

A reading offered in review was leakage. In the hold the dump-side cascode holds the return drain near 1.6 V rather than near VREF, so the off hold-side cascode sees a larger and signal-dependent drain-source voltage. We measured where the charge comes from, and it is not leakage.

**What we ran.** A copy of the core_droop deck instantiates a copy of the core netlist with a 0 V source between each hold node and every element on it. Elements of one kind share a source. The groups are the off hold-side PMOS cascode, the off hold-side NMOS device, the clamp switch, the MIM units, and the extracted wiring capacitors by the net at their far end. Each current is integrated from the row's start to the clamp edge, in three parts (the first 4 ns, the rest of the hold up to 105 ns, and the clamp edge), and each group's charge is divided by its node's capacitance (MIM units plus wiring, 1.78 pF on the extracted core). The decks are the same bench with a 10 ps step, where the row reads 136.3 uV against 136.2 uV at the bench's 100 ps, and 18.5 uV against 16.7 uV before the change. A configuration includes the core's own and adds one bench for each deck. The probe decks were working copies at ff and are not kept in the repository. The row itself comes from these two runs.

    signoff sim signoff/camis_core.toml core_droop --corner ff --out build/run_droop
    signoff sim signoff/camis_core.toml core_droop --corner ff --schematic --out build/run_droop_schematic

We rebuilt the state before the switched cascodes (commit a898be4) in a separate worktree, where the unchanged bench gives 16.7 uV extracted and 2.8 uV on the schematic, and ran the same probe there on its own extraction and schematic. The extracted core now gives 136.2 uV and its schematic only 4.5 uV, so the droop comes from the extraction and not from the devices.

**Split at ff.** Differential change of HOLDP - HOLDN over the row's interval, in uV, on the extracted core, from the 10 ps decks. The rest of the hold runs from 4 ns to 105 ns, and the clamp edge after it is left out of those two columns.

| Source | Now, whole interval | Now, first 4 ns | Now, rest of hold | Before, whole interval |
|---|---|---|---|---|
| Wiring from each hold node to its own return drain | -136.0 | -134.7 | -1.3 | -29.1 |
| Off hold-side PMOS cascode | +1.8 | +2.5 | -0.5 | -0.02 |
| Off hold-side NMOS device | -1.6 | +0.2 | -1.7 | -1.4 |
| Clamp switch | +0.3 | +0.4 | -0.03 | -0.8 |
| Wiring to VREF and GATE | +0.2 | +0.2 | 0.0 | +11.4 |
| Other wiring (pair drains, the other hold node, steering lines) | +1.7 | +1.6 | +0.1 | +0.8 |
| MIM leakage | 0 | 0 | 0 | 0 |
| Sum of the groups | -133.6 | -129.8 | -3.4 | -19.2 |
| Measured | -135.9 | -132.2 | -3.4 | -18.2 |

The kit's MIM model is a plain capacitor, so it leaks nothing. The isolated p-wells' junction capacitors sit on the pair drains, not on the hold nodes, and reach the hold nodes only through the pair-drain wiring in the sixth row. The off devices' own drain junctions are inside their rows. The trim is not in this bench.

Almost all of the droop arrives in the first 4 ns. From 4 ns to 105 ns the hold moves 3.4 uV, about what the schematic gives for the whole interval (4.5 uV, of which 3.8 uV is the off NMOS device). The off PMOS cascode's current did grow. Through the steady hold it carries 139 pA into HOLDP and 161 pA into HOLDN, against 3.1 and 3.7 pA before. Only the 22 pA between the two sides counts, and that is 0.5 uV, under 0.4% of the row.

**Cause.** While a window runs, the conducting hold-side cascode (L = 0.15 um) sets its return source's drain at VBP_STEER plus its Vsg, and its threshold falls as its drain-source voltage grows, by about 0.2 V/V. So the return drain sits at 1.620 V behind HOLDP (1.267 V) and at 1.568 V behind HOLDN (0.900 V), 50 mV apart at full scale. In the hold both dump cascodes drain into VREF, so both return drains head for the same level, HOLDP's down and HOLDN's up. On the schematic the dump cascode carries 20.9 uA with a gm of 0.28 mS (gm/ID 13, below its threshold), and the return drain settles with a time constant of about 1 ns on the extracted core (0.55 ns on the schematic). One nanosecond after the window, when the row starts, 20.0 mV of the difference is left. The extraction puts 12.5 fF between each hold node and its own return drain, so the rest of that settling moves the hold differential by 20 mV x 12.5 fF / 1.78 pF, about 140 uV.

Before the change the dump device was a switch with its gate at VSSA. The return drains were 264 mV apart at the window's end but settled through the switch's on-resistance in about 0.3 ns, leaving 10.6 mV at the row's start, on 5 fF of wiring. That gave 29 uV, and the clamp edge's asymmetric coupling took about 11 uV back.

| | Before | Now |
|---|---|---|
| Return drains apart at the window's end | 264 mV | 49.8 mV |
| Apart when the row starts | 10.6 mV | 20.0 mV |
| Settling time constant | about 0.3 ns | about 1 ns |
| Wiring from hold node to own return drain | 5.2 and 4.9 fF | 12.5 and 12.5 fF |
| Row, extracted | 16.7 uV | 136.2 uV |

To confirm it, we moved the four extracted capacitors between the hold nodes and the return drains to VSSA in a copy of the netlist, which leaves each hold node's capacitance as it was. The row fell from 136.3 uV to 2.0 uV. The whole IP at ff shows the same settling. Its return drains are 20.0 mV apart when the row starts, and the held differential has moved 129 uV of the row's 138 uV within 4 ns. The hold there also swings by 6 mV about 10 ns into the hold and is back by 40 ns, which this note does not cover.

The step ends within 5 ns and scales with the held differential, so at the output it acts as a gain loss of about 0.04% at full scale, which the gain and INL rows read at HOLD's fall with the rest of the closing error. The droop row counts it because it starts 1 ns after the window. We left the row and its start as they are.

**Mend.** A leakage mend would not move the figure, since the off PMOS cascode gives 0.5 uV. A higher gate for that device in the hold, or a dump-side bias that brings the return drain nearer VREF while the cascode stays in saturation, leaves the 50 mV difference at the window's end and its settling as they are. At a fixed current the dump cascode's gm is set by its size and not by its gate level.

We tried the one mend outside the drawn core, with the dump line's pull-down returned to ground so the dump devices switch hard through the hold. On the bench a second camis_steer drives INT_P with its pull-down on VSSA, and the first still drives a 100 fF stand-in for INT_P, so VBP_STEER sees the same edges.

| | As built | Dump line to VSSA in the hold |
|---|---|---|
| Row at ff, extracted | 136.3 uV | 12.0 uV |
| Hold differential 1 ns after the window | 375.9 mV | 371.3 mV |
| Hold nodes' common level at the window's end | 1.084 V | 1.025 V |
| Off hold-side NMOS device, 4 ns to 105 ns | -1.7 uV | -7.9 uV |

The row falls to a tenth, but each window then starts by charging both return drains from VREF back up to 1.6 V from the return sources. The hold nodes end the window 58 mV lower and the gain falls by 1.2%. That is the start-of-window swing the switched cascodes were built to remove, so we do not propose it.

The cause is in the drawn core, whose geometry we did not change here. Two changes there would mend it.

- Keep the hold nodes' metal away from the return drains, or put a supply shield between them. With that coupling removed the row reads 2.0 uV.
- A longer hold-side cascode has less threshold shift with drain voltage, so the return drains end the window closer together. It needs more width for the same Vdsat at the top of the swing.

## PMOS window short at fs, 85 C

The first crossings run with the phases bench among its block benches (commit acf8d8d) gives a shortest window of 39.895 ns at fs, 1.62 V, 85 C with low passives, against 39.9 ns. It is INT_PB's window. INT_N's is 39.960 ns there, and at the configured corners both lie within 39.94 to 40.04 ns. At fs the NMOS devices are slow and the PMOS fast, so INT_PB falls late through its low-threshold pull-down to VBP_STEER and rises early through its pull-up, and at 85 C and 1.62 V the pull-down's drive is least. We have not tried a change, and the row stays in signoff/pending. A wider hold-side pull-down would bring the fall forward, as the split-supply attempts showed at ff.

## Room for the PMOS stack at 85 C

At ss and fs, 1.62 V, 85 C with low passives the INL is 0.545% and 0.543% against 0.5%, and the headroom -50.0 and -51.9 mV (`signoff sim signoff/camis.toml inl --corner ss_low,fs_cold_low --at temp=85`, core extracted, with VBP_STEER's bias in two halves). The inl bench now prints the stack budget at +400 mV, and a copy of it that runs only the two full-scale levels gave the margins at twelve points. Before any change the PMOS steering cascode on the high hold node is 46 to 52 mV into triode at the two hot points, the tail cascode keeps 7.4 and 17.7 mV at -400 mV, the pair 62 and 54 mV, and the return source 65 and 45 mV. At ff, 1.62 V, -40 C with low passives the return source is 6.9 mV short instead.

So the PMOS stack as a whole lacks only 3 mV at fs, 85 C, but the bias places its room wrongly. We split that with a DC deck of the bias cell and one return source and cascode with the hold node held at its full-scale level. The shift of VBP_STEER that would leave both devices equal margins runs from -51 mV at ff, -40 C to +55 mV at ss, 85 C with high passives. The dense 5 um diode's excess overdrive grows with temperature faster than the return source's Vdsat, so VBP_STEER falls behind at 85 C. A 120 um diode on a 30 um resistor in each half follows the cascode's Vsg, and left the worst judged point of that deck at 15 mV where the 5 um diode left -50 mV.

We recorded these attempts. "Budget" is the two-level copy at the five configured corners and the hot points, and "inl" the inl bench itself, both with the core extracted.

| Change | Figures | Rows lost |
|---|---|---|
| VREF 1.05 V, VCMI about 25 mV lower | budget: hot PMOS cascode -26.0 and -28.5 mV, hot tail cascode -16.0 and -6.2 mV | |
| VREF 1.02 V, VCMI 38 mV lower at nominal resistance and following the resistor corner half as much (11 mV higher at ss_low, as its review measured), VBN_CASC 23 mV lower, VBP_STEER from the 120 um diode and 30 um resistor | budget: least margin 13.5 mV at the configured corners (tail source at ff), 18.7 and 19.3 mV hot, -3.3 mV at ff, -40 C | |
| the same with VBN_CASC 15 mV lower | inl: 0.111, 0.214, 0.218, 0.450 and 0.449% at tt, ss, ff, ss_low and fs_cold_low, 0.344 and 0.375% hot, headroom 18.5 mV and 19.4 mV hot | inl_margin at ss_low and fs_cold_low, follower_gain at the 0.74 V end of the follower's range |
| VREF 1.035 V, VCMI 38 mV lower with the full resistor tracking, VBN_CASC 23 mV lower | budget: pair 105 and 94 mV at ss_low and fs_cold_low, hot tail cascode -4.1 and 5.8 mV | |
| the VCMI diode at 8 times the pair's density, for a VCMI that rises with temperature | budget: pair -22 mV at ss and fs, 85 C with high passives | |
| the fourth with VCMI 10 mV higher | inl: 0.102, 0.222, 0.201, 0.402 and 0.387%, 0.320 and 0.349% hot, headroom 12.9 mV at ff and 4.7 and 14.7 mV hot | inl_margin at ss_low (0.402%), pmos_overlap (-9.15 ps) and window_skew (50.1 ps) at ff, hold_release at ff (305.5 uV against 300 uV) |

None is built. The last meets the specification's 0.5% at all seven points and the project's 0.4% at both hot ones, but it loses four rows at the configured corners. With the cascode diode at 1.35 um it gives 0.402% at ss_low, and with VCMI 10 mV lower 0.398%.

- The wide diode raises VBP_STEER at ff, where the PMOS lines' pull-downs to VBP_STEER are already weakest, so INT_PB falls late at the window's end.
- The pair's margin at ss_low and fs_cold_low follows VCMI, and the INL there follows the pair's margin. The review of the second attempt moved the input common mode 46 mV lower and found 0.425% with the pair's margin restored, so the pair carries about a third of that rise and the rest is not yet placed.
- The outputs' common mode falls with VREF, and the sampling array's switch then lets 305.5 uV through as HOLD falls.

The three hot rows stay in signoff/pending. The next attempt places VBP_STEER with the PMOS lines' pull-downs resized for ff, and finds the rest of the INL rise at ss_low with the transfer bench before moving VCMI again.
