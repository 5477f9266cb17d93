# CAMIS

CAMIS is a windowed-integration sample-and-hold in SKY130 for the baseband of a low-IF receiver, and it feeds a 10-bit SAR ADC at 10 MS/s. A gated NMOS transconductor with a floating res_high_po degeneration resistor integrates the differential input for 40 ns onto two 2 pF MIM hold capacitors. PMOS sources return the tail current to the hold nodes through steering devices that run as cascodes during the window, so the hold swing does not reach them. The result is held for 45 ns while NMOS source followers present it to the SAR's 1 pF sampling arrays, and a bootstrapped NMOS switch then clamps both capacitors back to VREF. Because the input is integrated over the window rather than sampled, it sees a sinc filter with its first null at 25 MHz, and clock jitter only moves the window's width.

Every circuit is a hand-written SPICE subcircuit on the SKY130 kit's devices, and the phase logic is built from sky130_fd_sc_hd cells. The core (input pair, degeneration, steering pairs, return sources, clamp switches and hold capacitors) is drawn by a short gdstk script, and every whole-IP figure below reads the core from its extracted layout. The other analog cells are simulated from their schematics with junction areas and estimated wire loads.

## Block diagram

```
            IREF            VREF (clamp reference and dump node)
              |               |
        +-----v------+        |
        | camis_bias |---> VCMI (input common mode for the driver)
        +------------+        |
 INP --->+--------------------v---------------------+    +--------------+
 INN --->| camis_core (drawn)                       |--->| camis_buffer |---> OUTP, OUTN
         |  input pair, floating degeneration       |    +--------------+     (1 pF SAR array each)
         |  NMOS steering, PMOS steering cascodes   |
         |  return sources, clamp switches          |
         |  2 x 2 pF hold capacitors                |
         +-----^-------------^--------^------^------+
          camis_tail    camis_trim  camis_steer  camis_boost
                             ^ TRIM[4:0]  ^ VBP_STEER from camis_bias
                                          ^ four predriver lines  ^ CLAMP
 CLK, RST_N --> camis_phases (sky130_fd_sc_hd) --> predrivers, CLAMP, HOLD
```

camis_steer holds the output inverters of the four steering lines, INT_N, INT_NB, INT_P and INT_PB, on VDDA. The PMOS lines swing between VDDA and VBP_STEER, the cascode bias that camis_bias makes.

## Results

The datasheet, doc/datasheet.md, gives the IP's ports, timing and conditions of use with every figure below. The figures come from the `signoff run signoff/camis.toml` of one `.ci/run` on a clean clone with an empty HOME at commit acf8d8d, which took 34 minutes on this eight-core machine. The last sample of the crossings run shared its first five minutes, and nothing else ran. It ended SIGNOFF PASS for camis_core and SIGNOFF OPEN for camis, with 73 of its 80 rows met and the seven missed rows on signoff/pending, and 3 of 3 planted faults were caught. The Netlist column says how the core was read. "Extracted" means camis_core from its drawn layout with C-only extraction and the steering wells' junctions added, and every other cell from its schematic, the phase generator's sky130_fd_sc_hd cells as the kit's plain netlists without junction or wiring capacitance, and every bench of this run uses the core. "Model" means camis/model.py with its parameters from block runs of the same run's bench model at each corner. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff (1.98 V, 85 C, res and cap low), ss_low (1.62 V, -40 C, res and cap low), which we added because the headroom binds there, and fs_cold_low (fs at 1.62 V, -40 C, res and cap low), where the standard cells' rise and fall part and the steering edges with them. The rows inl_hot, inl_margin_hot and headroom_hot run the inl bench at 85 C on ss_low and fs_cold_low, that is ss and fs at 1.62 V, 85 C with low passives, which no configured corner reaches. sf_cold_low (sf at 1.62 V, -40 C, res and cap low) was configured in the CI run at commit 4f69d6b and is now one of the crossings, so this run prints no figure there. Each output is read on the SAR's sampling array, a kit 1 pF MIM behind a transmission gate that closes while HOLD is high and is reset to VDDA/2 between samples.

| Row | Limit | Figure | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| function_typical, gain at tt | 0.7125 to 0.7875 | 0.7534 | tt | extracted | met |
| function_corners, gain | 0.5 to 1.1 | 0.658 (ss), 0.900 (ff), 1.086 (ss_low), 1.071 (fs_cold_low) | ss_low | extracted | met |
| inl, % of full scale | at most 0.5 | 0.083 (tt), 0.228 (ss), 0.191 (ff), 0.361 (ss_low), 0.329 (fs_cold_low) | ss_low | extracted | met |
| clamp_settle | at most 8 ns | 5.15 ns (-40 C), 4.47 ns (85 C) | ss, -40 C | extracted | met |
| droop | at most 500 uV | 134.3 uV | ff | extracted | met |
| pedestal, 60 mismatch samples | -20 to 20 mV | -11.98 to 4.41 mV | ss | extracted | met |
| pedestal_sigma (stretch) | at most 3 mV | 3.48 mV | ss | extracted | missed, gates nothing |
| noise | at most 250 uV | 235.7 uV (tt), 203.6 uV (ss) | tt | extracted | met |
| supply_current, VDDA and VDDD over one cycle without IREF's 10 uA, with the standard cells' plain netlists, so VDDD on silicon draws more | at most 0.7 mA | 0.360 mA | tt | extracted | met |
| trim_range, signed | at least 20 mV | 22.3 mV | ss | extracted | met |
| model_gain, model against transistors | at most 2% | 0.47% (tt), 0.12% (ss), 0.37% (ff), 0.30% (ss_low), 0.20% (fs_cold_low) | tt | model and extracted | met |
| sndr (stretch), -1 dBFS at 1.921 MHz | at least 50 dB | 56.0 (tt), 50.4 (ss), 51.2 (ff), 46.8 (ss_low), 47.9 (fs_cold_low) dB | ss_low | model | missed, gates nothing |
| logic_bench, 60 cases around the model | 0 failures | 0 | Icarus | RTL | met |
| logic_reset, unknown outputs after reset | 0 | 0 | Icarus | RTL | met |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.130 ns (slow), 0.097 ns (fast) | fast Liberty corner, hold | routed, 5% derate | met |
| flow_violations, routing and antenna | 0 | 0 | | routed | met |

The project's own rows, from the design reviews and from the plan's verification, are in the same run.

| Row | Limit | Figure | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| inl_low_passives | at most 0.5% | 0.361% | ss_low | extracted | met |
| inl_margin | at most 0.4% | 0.361% | ss_low | extracted | met |
| inl_hot, INL at 85 C | at most 0.5% | 0.547% (ss_low, 85 C), 0.544% (fs_cold_low, 85 C) | ss_low, 85 C | extracted | missed, pending |
| inl_margin_hot, INL at 85 C | at most 0.4% | 0.547% (ss_low, 85 C), 0.544% (fs_cold_low, 85 C) | ss_low, 85 C | extracted | missed, pending |
| model_inl, model against transistors | at most 0.05 points | 0.011 (ff) to 0.033 (fs_cold_low) | fs_cold_low | model and extracted | met |
| headroom, least Vds - Vdsat at full scale | at least 0 | 18.8 mV | fs_cold_low | extracted | met |
| headroom_hot, the same at 85 C | at least 0 | -50.2 mV (ss_low, 85 C), -52.1 mV (fs_cold_low, 85 C) | fs_cold_low, 85 C | extracted | missed, pending |
| pair_eta, gmb/gm of the pair | 0.05 to 0.3 | 0.164 to 0.173 | ss | extracted | met |
| trim_bits, bit weight error | at most 0.5 steps | 0.048 steps | fs_cold_low | extracted | met |
| trimmed_pedestal, 5 mismatch samples | at most 1 step | 0.04 to 0.71 steps | ss | extracted | met |
| pedestal_repeat | at most 100 uV | 24.1 uV | tt | extracted | met |
| pedestal_repeat_mismatch | at most 100 uV | 74.5 uV (sample 45 of 60) | ss | extracted | met |
| first_window_start | at most 1 mV | 7.96 mV | tt | extracted | missed, pending |
| steering_dip | at most 20 mV | 40.5 mV | ss | extracted | missed, pending |
| hold_release | at most 300 uV | 245 uV | ff | extracted | met |
| array_settle | at most 0.29 mV | 0.0076 mV | ss | extracted | met |
| startup_gain, first valid hold after a supply ramp | 0.5 to 1.1 | 1.058 (ss_low), 0.883 (ff) | ss_low | extracted | met |
| stress_fast, oxide voltage | at most 1.98 V | 1.894 V | ff | extracted | met |
| stress_cold, oxide voltage | at most 1.98 V | 1.906 V | tt, -40 C, 1.98 V | extracted | met |
| steering_driver_stress, oxide voltage of the steering lines' output inverters | at most 1.98 V | 2.018 V | ff | extracted | missed, pending |
| steering_driver_stress_cold, the same | at most 1.98 V | 2.031 V | tt, -40 C, 1.98 V | extracted | missed, pending |
| window_skew_supply_split, VDDD 50 mV below and above VDDA | at most 50 ps | 1.0 to 48.8 ps | ff, VDDD 50 mV low | extracted | met |
| nmos_overlap_supply_split, the same | 20 to 800 ps | 59.7 to 741.4 ps | ff, VDDD 50 mV high | extracted | met |
| pmos_overlap_supply_split, the same | 0 to 800 ps | 4.5 to 291.5 ps | ff, VDDD 50 mV low | extracted | met |
| steering_bias_supply_split, shift of VBP_STEER | -1 to 1 mV | -0.10 to 0.19 mV | ff, VDDD 50 mV low | extracted | met |

signoff prints these rows as judged "on the schematic" because the cells other than camis_core have no layout. The core in every one of these runs is the netlist that Magic extracted from build/gds/camis_core.gds, with the wells' junctions added. The headroom is 43.0 (tt), 26.0 (ss), 34.6 (ff), 24.4 (ss_low) and 18.9 mV (fs_cold_low), read from each device's Vdsat at the end of the window.

At 85 C on ss_low and fs_cold_low the PMOS steering cascode on the high hold node leaves saturation at the end of a full-scale window. The headroom there is -50.2 mV at ss and -52.1 mV at fs, and the INL is 0.547% and 0.544%, over both the specification's 0.5% and the project's 0.4%. The inl bench prints the stack budget at +400 mV as its budget_* figures. At the hot points the PMOS steering cascode has 48.8 mV across it against a Vdsat of 95.4 mV at ss and 48.7 mV against 97.3 mV at fs, while at ss_low, -40 C it has 92.0 mV against 63.1 mV. Design failures, section "Room for the PMOS stack at 85 C", gives the attempts so far, and none of them is built.

The pedestal_repeat_mismatch row missed by 0.5 uV in one of its 60 samples in the CI run at commit ba6ec1a. Each window edge lifts VBP_STEER, and with a single 60 uA bias branch the bump had not gone by the next edge, so the second window of a sample ran on a slightly higher bias than the first. VBP_STEER's bias branch now runs as two equal 60 uA halves, 120 uA in all, so the bump decays in about 16 ns and the first two holds see the same bias. The row was then met with 89.0 uV at most, in sample 23 of 60 at ss. The PMOS lines' pull-downs, resized since for the VDDD split, moved it to 74.5 uV in sample 45, and the nominal repeat at tt from 4.7 to 24.1 uV. The supply current rose with the second half, from 0.303 mA in that run to 0.360 mA.

The added devices change the mismatch draws of the devices that follow them in the netlist, so the pedestal's 60 samples are new draws. Its range moved to -12.00 to 4.42 mV and its sigma to 3.48 mV, and Design failures, sections "First two holds apart in one mismatch sample" and "Pedestal sigma above its stretch target", give what is known of both.

The benches phases, recovery, boost and buffer judge the phase generator with the steering drivers, the booster with both clamp switches and the output follower on their own, in 46 more rows at the corners that bear on each (tt, ss, ff and fs_cold_low for the steering edges, ss, ff and fs_cold_low with VDDD 50 mV below and above VDDA for the supply split, tt, ss and ff for the rest of the phases, tt, ss, ff and ss_low for the booster and follower, and extra temperature and supply points where a figure is worst there). Six of them are in the table above, and two of those miss. The other 40 are met. The phases bench runs the whole IP at zero input, so each steering line carries its real gates. The NMOS and PMOS windows' edges lie within 43.1 ps of each other (ss) against 50 ps, the windows are 39.942 to 40.038 ns long against 39.9 to 40.1 ns, and the PMOS lead at the window's end is 21.9 ps at ff against its floor of 0. The closest of the rest are the booster's supply current at ff (10.82 uA against 11 uA) and the window's delay at ss (1.45 ns against 1.5 ns). signoff/camis.toml gives each row's limit and reason.

The two rows that miss among them are the steering drivers' oxide stress. The steering lines' output inverters see 2.018 V at ff and 2.031 V at tt, 1.98 V, -40 C, against the 1.98 V that the clamp and booster rows hold. The limit equals the supply, so any edge that lifts a gate past its rail misses (Design failures, Steering driver oxide stress).

With VDDD 50 mV from VDDA the window skew is 48.8 ps at most and the PMOS lead at the window's end 4.5 ps at least, both at ff with VDDD low, after the PMOS lines' pull-downs were resized so that INT_P_PRE carries less load (Design failures, VDDD apart from VDDA). VBP_STEER moves by 0.19 mV at most, within its 1 mV.

The planted faults are caught in the same run. `tests/faults/swapped_steering.patch` fails the droop row, whose hold nodes it leaves integrating through the hold, `tests/faults/small_boot_capacitor.patch` (the boot capacitor at a tenth of its area) fails the booster's row gate_boost, and `tests/faults/lower_bit_cleared.patch` (the search clears the bit below the one under test) fails logic_bench.

### Definitions

INL is the largest distance of the 11 held outputs, for DC inputs from -400 to +400 mV in 80 mV steps, from their least-squares straight line, in % of the fitted full scale (the fitted slope times 800 mV). The INL extractor refuses a sweep that does not span -400 to +400 mV in 11 levels within 3 mV.

The gain follows the kit's RC product, since it is set by the window, the degeneration resistor and the hold capacitance. It runs from 0.658 at ss to 1.086 at ss_low in the run above, so the output full scale for an 800 mVpp input spans about 526 to 869 mVpp there, and the SAR's reference must cover the widest. The crossings in doc/crossings.md reach further, and their gains are printed there.

### Crossings

`make crossings` runs, outside CI, each block's shortest bench and the inl bench at ss, ff, sf and fs at 1.62 V, at -40 C and 85 C, with res and cap both high and both low (fs cold with low passives is a configured corner and runs in CI instead), the clamp, booster and phases benches at ff and fs with 1.98 V and -40 C, and the inl bench in 20 fixed-seed mismatch samples at ss_low and at sf_cold_low. Every row is judged at the crossing alone, so a row's own temperatures, supplies and VDDD splits do not add runs there. We ran it in full once on commit acf8d8d, the design of the Results section, on a clean clone. It took 77 minutes, with nothing else running but for its last five, which a clean-clone CI run shared, and doc/crossings.md holds every figure of that run with the commands that made it. Each run exits 1 where one of its rows misses, and the cycle bench's function_typical row, which holds the gain at tt alone, is judged at every crossing as well and misses at all of them by design.

- In mismatch the INL is 0.355 to 0.410% over the 20 samples at ss_low and 0.280 to 0.329% over the 20 at sf_cold_low, all under the specification's 0.5%. One sample at ss_low is over the project's 0.4%.
- The INL is 0.174 to 0.361% at every cold crossing and at sf and ff hot, and 0.547% and 0.544% at ss and fs, 85 C with low passives, over the specification's 0.5%. With high passives at 85 C, ss and fs give 0.433% and 0.443%, over the project's 0.4%. The CI rows inl_hot and headroom_hot judge ss and fs at 1.62 V, 85 C with low passives in every run.
- The headroom is below zero at all eight hot crossings and at ff, -40 C. Hot, the PMOS steering cascode on the high hold node leaves saturation (-52.1 mV at fs with low passives), and at ff, -40 C the return source does (-6.9 mV), because VBP_STEER comes from a fixed-ratio diode that cannot suit both.
- The noise is 259.9 to 262.4 uV at 85 C with low passives, where the specification does not give noise, and the steering dip 36.4 to 45.4 mV at every crossing.
- The shortest window is 39.895 ns at fs, 85 C with low passives, against 39.9 ns. The other phases rows hold at every crossing, apart from the steering drivers' oxide stress at 1.98 V, -40 C (2.024 V at ff and 2.038 V at fs).
- The clamp, booster, trim and start-up benches meet every row at every crossing, and the clamp's and booster's oxide stress at 1.98 V, -40 C is met at ff and fs.

signoff/pending lists every crossing that misses.

![Three cycles at tt](doc/cycle_tt.png)

![INL at ss_low](doc/inl_ss_low.png)

`make plots` draws these and the datasheet's other curves from a sign-off run's records, here those of the CI run at commit acf8d8d.

## Layout

layout/camis_core.py draws camis_core with gdstk. `make layout` writes build/gds/camis_core.gds, extracts it, and adds the steering's well junctions to the extraction in build/extracted/camis_core_junctions.spice, the netlist that both sign-off configurations simulate for the core. The input pair and the return sources are ABBA rows of equal fingers with dummies, the steering pairs and clamp switches sit in matched groups, and each group has its own guard ring and taps. Each hold capacitor is sixteen 7.55 um MIM units, interleaved by column between the two sides inside a ring of dummy units. No GDS is committed.

### Steering wells

Each NMOS steering group sits in its own isolated p-well on its pair drain, inside a deep n-well on VDDA. The p-tap ring and the deep n-well are drawn around the group's fingers only, and the buses pass outside its n-well ring, so each p-well is 62.6 um2 with 33.1 um of edge.

C-only extraction carries no well junction, so we add it to the extraction. The layout script writes each well's area and perimeter to build/gds/camis_core_wells.json, and layout/junctions.py appends one capacitor for each well to the netlist that `signoff extract` writes, with a comment giving the area and perimeter. It takes the kit's pw2dn figures at tt and zero bias, 0.3824 fF/um2 and 0.3743 fF/um, which come to 36.3 fF from each of drain_inp and drain_inn to VDDA. At the half volt or more of reverse bias that the wells see, the junction is about 15% smaller at tt.

The `[[cell]] camis_core` blocks of signoff/camis_core.toml and signoff/camis.toml name this netlist as `extracted`, so the junctions are in every simulation of the core. signoff accepts it because it matches the schematic and holds all of Magic's capacitance. `make layout` extracts with `-D junctions=` first, since the configuration names the file that the next step writes. Sign-off reads the netlist as it stands, so we run `make layout` after every change to the layout script.

### Hold wiring

HOLDP and HOLDN are routed alike, so that their wiring to ground and to VREF agree.

- Each has a met3 trunk and, in each row that reaches it, a met2 track at the bottom of the bus. VSSA shields flank both over their whole length.
- The clamp group is ABAB with every B finger mirrored, and the two steering groups of a row are alike. Each row that carries the hold nets is therefore its own mirror image with the two sides exchanged.
- In those rows the rings leave the same room on both sides, every track runs on past the last ring, every other drop runs down to the same track, and VREF takes the track just above the hold nets.
- The lower hold track's drops are longer, so the rows are shared out between the two nets to give each the same number of drops on it.

The sign-off bench hold_wiring (`python3 -m camis.wiring`) reads the capacitors of the extracted netlist it is given. It prints the HOLDP and HOLDN totals to every other net and to VREF, and their relative differences in % of their mean, which the rows hold_ground_match and hold_vref_match hold to 2%. tests/test_wiring.py holds its known-answer cases.

### Sign-off

`signoff run signoff/camis_core.toml` signs off the core alone: DRC in the kit's KLayout deck and in Magic, LVS with netgen, C-only extraction, the hold_wiring bench, and the core_droop bench, which drives the core's phase and gate pins with real edges and measures a full-scale differential hold's droop over 45 ns at ff. Its planted fault `tests/faults/hold_column_swapped.patch` wires one column of hold units to the other side and must fail LVS.

The figures below come from the `signoff run signoff/camis_core.toml` of the clean-clone CI run at commit acf8d8d, which ended SIGNOFF PASS.

| Check | Figure | Limit |
|---|---|---|
| Area | 42,580 um2 | |
| DRC, KLayout deck and Magic | no violation | |
| LVS | 19 devices and 15 ports match | |
| Extraction, C only | 1392 fF of wiring | |
| Well junctions | 36.3 fF on each of drain_inp and drain_inn, from 62.6 um2 and 33.1 um | |
| Wiring that sign-off simulates | 1465 fF, the extraction and the junctions | |
| HOLDP and HOLDN to every other net | 136.12 and 136.05 fF, 0.051% apart | at most 2% |
| HOLDP and HOLDN to VREF | 2.734 and 2.736 fF, 0.054% apart | at most 2% |
| core_droop at ff | 134.1 uV | at most 500 uV |
| hold_column_swapped fault | caught by LVS | |


![camis_core layout](doc/camis_core_layout.png)

## Operation


One cycle is 20 periods of the 200 MHz CLK. A ten-stage Johnson counter decodes each phase with one two-input gate and retimes it, so both edges of the window leave the same flop.

| Phase | CLK periods | Time (ns) | What happens |
|---|---|---|---|
| INT | 0 to 7 | 0 to 40 | the pair, return and trim currents reach the hold nodes |
| hold | 8 to 16 | 40 to 85 | the currents go to VREF, and HOLD is high in periods 9 to 15 |
| CLAMP | 17 to 18 | 85 to 95 | the boosted switches reset both hold nodes to VREF |
| gap | 19 | 95 to 100 | non-overlap gap before the next window |

While RST_N is low the counter is held in period 16, so the first CLAMP comes before the first window. HOLD stays low until the first hold that follows a complete CLAMP and INT.

The window's edges come from three taps of one retimed flop, and the phase generator's predrivers feed the four steering lines' output inverters in camis_steer. The hold sides switch at the middle tap. Each steering pair makes before it breaks, so the side turning on leads the side turning off at both edges. The NMOS dump side's turn-on at the window's end comes two buffers after the early tap, because while both NMOS devices of a side conduct they join the hold node to VREF. The PMOS lines fall to VBP_STEER rather than to VSSA, so the conducting PMOS steering device runs as a cascode and holds its return source's drain still while the hold node swings. VBP_STEER comes from a resistor and a dense PMOS diode in camis_bias that leave the return source just in saturation, with a 4 pF capacitor and a sink that take the charge each falling line dumps into it. The branch runs as two equal halves of 60 uA, 120 uA in all, so the bump that each window edge puts on VBP_STEER decays in about 16 ns, before the next edge.

A positive INP - INN gives a positive OUTP - OUTN, because the INP device sinks from the hold node that drives OUTN. The trim sinks 2^k unit currents from the hold node of OUTN when bit k is set and from that of OUTP when it is clear, and one more unit always from that of OUTP. TRIM = 16 is therefore balanced, and a larger code moves OUTP - OUTN positive.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.62 to 1.98 V |
| VDDD, VSSD | supply | phase logic, same range, within 50 mV of VDDA |
| INP, INN | input | differential input, 800 mVpp full scale, common mode at VCMI |
| VCMI | output | input common mode for the driver, a half-size pair device on a level that follows VREF in part, valid once VREF is present |
| VREF | input | clamp reference and dump node, 1.08 V within 1%, loaded by 0.8 to 1.5 uA DC besides the dump currents |
| IREF | input | 10 uA reference current, sunk by the IP, from a source with compliance to VDDA |
| CLK | input | 200 MHz clock |
| RST_N | input | reset, active low |
| TRIM4 to TRIM0 | input | pedestal trim code, 16 gives no trim |
| OUTP, OUTN | output | buffered hold voltages, 1 pF load each |
| HOLD | output | high while OUTP and OUTN are valid, 45 to 80 ns of each cycle, once started as the datasheet's Conditions of use say |

## Model

camis/model.py is the IP's model of errors and noise. Its charge gain is Gm T (1 - L) / C times the follower's gain, its held output adds the cubic term, droop and pedestal, and its output noise is the clamp's kT/C, the window's current noise and the follower's noise into the sampling array, each shown on its own. The sign-off bench `model`, `python3 benches/model_bench.py`, takes every parameter from runs at the corner it runs at, on the cells that sign-off gives with the core extracted.

| Deck | Block run | Parameters |
|---|---|---|
| benches/model_window.sp | transconductor with the hold nodes pinned at VREF and at their end-of-window level, 11 inputs, and an AC run of the hold nodes with core, trim and follower attached | Gm, hold capacitance, trim step current |
| benches/model_levels.sp | whole IP through the sign-off fixture at the inl bench's 11 DC inputs, each a windowed run from reset with the hold nodes free | cubic term, and the transistors' INL to compare |
| benches/model_phases.sp | phase generator driving the core's steering and the trim | window T between the crossings of INT_N and INT_NB |
| benches/model_close.sp | core with its phases, clamp open, hold nodes free at 200 mV input | loss L across the window's closing edge |
| benches/model_follower.sp | follower into the sampling arrays | DC gain and differential noise |
| benches/noise.sp | the noise bench's own .noise run | window current noise density |
| benches/model_whole.sp | whole IP, a +200 mV and a -200 mV hold | pedestal and droop, and the transistors' gain to compare |

The cubic term is the whole IP's. The levels deck runs the inl bench's 11 inputs from -400 to +400 mV as that bench does, and we fit a3 to the hold differential 1 ns after the window closes, where the droop's share starts. Gm stays with the static transfer, so the gain that row model_gain judges is built from blocks and not fitted to the whole IP. The same records, read on the sampling array as HOLD falls, give the transistors' INL through the inl bench's own extractor, and the model's INL is that extractor's fit over the model's held outputs at the same levels. The deck leaves out the inl bench's core replica, which reaches into the core's nets for the headroom figure. The replica loads nothing, but its nodes take part in the time step control, so a few of the 11 levels differ from the inl bench's by tens of uV, and at fs_cold_low the transistors' INL is 0.327% here against 0.320% there. In the CI run above, the 11 levels took about 7 of the bench's 9 minutes at tt by the times of its files.

The bench prints the model's gain error against the transistors (row model_gain), the difference between the model's INL and the transistors' (row model_inl), the SNDR of a 4096-sample record of a -1 dBFS tone at 1.921 MHz with seeded noise (stretch row sndr), and the noise breakdown. It takes nothing from another bench's files. tests/test_model.py and tests/test_model_bench.py hold its known-answer cases.

The model's figures at every corner are in the Results section and in the datasheet's Model section. In the CI run above, its INL comes within 0.034 points of the transistors' at every corner (0.011 at ff to 0.033 at fs_cold_low), and its gain within 0.47% (tt).

## Calibration search

`camis_calibration` finds the pedestal trim code at start-up. It is a small synchronous block in `rtl/camis_calibration.sv` that runs from CLK and drives TRIM4 to TRIM0 of the IP.

| Port | Direction | Description |
|---|---|---|
| clock | input | CLK, 200 MHz |
| reset_n | input | RST_N, active low, asserted asynchronously and released through two flops |
| sample_valid | input | one-clock strobe for each new SAR result, once per 100 ns sample |
| sign_positive | input | sign bit of the SAR result, high when OUTP - OUTN is positive |
| trim[4:0] | output | trim code for TRIM4 to TRIM0 |
| done | output | high once the code is final |

We search by successive approximation, from bit 4 down to bit 0. Reset loads code 16, which is no trim with only bit 4 under test. For each bit the block discards the first two results after the code changes, since the SAR may still convert a hold taken with the previous code, and then counts the positive signs of 16 holds. A larger code moves OUTP - OUTN positive, so a majority of positive signs clears the bit under test and anything else keeps it. The next lower bit is then set for its own test. After bit 0 the code stays fixed and done rises. A search takes 5 decisions of 18 results each, 9 us from the release of reset.

The number of averaged holds is 2^AVERAGE_LOG2 (default 4) and the number of discarded results is SETTLE_SAMPLES (default 2). A tie of 8 positive signs keeps the bit.

The block assumes the following.

- The input is held at zero for the whole search, so the held output is the pedestal alone.
- sample_valid and sign_positive come from logic on CLK and need no synchroniser.
- Once done is high the code does not change until the next reset.

`python3 benches/reset_test.py` simulates the RTL in Icarus and prints how many output bits are unknown after reset. `make flow` takes the block through the stock OpenROAD flow for sky130hd in build/flow, with a 5 ns clock, the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5% derate on early and late paths. After routing it extracts the parasitics and times the design with one corner's Liberty at a time. Both run as sign-off benches, `reset` and `flow`.

The sign-off bench `logic`, `python3 benches/logic_bench.py`, draws 20 pedestals with a fixed seed for each corner of tests/cases/calibration_corners.csv, which `make calibration-cases` writes from the model bench at tt, ss and ff, over the whole trim reach and two trim steps beyond, and Icarus gives the RTL the sign of pedestal + step * (code - 16) plus normal hold noise, each hold taken on the code of the sample before. A case fails when the code found is more than one from the code of least residual or leaves more than one trim step plus three sigma of the noise averaged over 16 holds, when a pedestal beyond the reach by more than that does not give the end code, or when done never rises or an output is unknown.

The `trim_search` bench runs the same search on transistors at zero input, with one held output for each decision in place of 16 signs, and keeps the mismatch of its run for every code it tries. It prints the output at code 16 (untrimmed_mv), the code found (code), the output there (trimmed_mv), the step to the next code up (step_mv) and the trimmed output in steps (residual_steps), and the trimmed_pedestal row holds the last to one step in each of 5 mismatch samples at ss. A positive output clears the bit, so the search ends at the largest code whose output is not positive, and the trimmed pedestal lies less than one step below zero unless the pedestal is beyond the trim's reach. The pedestal rows quote the offset before trim, and we give the trimmed figure beside it. In the CI run above, the untrimmed pedestals of -7.99 to 1.11 mV in the 5 samples trimmed to -1.09 to -0.06 mV, which is 0.04 to 0.71 steps.

## Set-up and use

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, gdstk and pytest, GNU make, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD with its flow scripts under `$FLOW_HOME` as the machine image has them, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/camis.toml` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make main    # the whole IP at tt: prints its gain and both outputs
make test    # the project's tests
```

`make main` builds the core's layout first, since the whole-IP benches read its extraction. `make signoff` runs the whole sign-off of both configurations, and `.ci/run` is what CI runs. It installs what it uses, runs `make test`, builds the layout, runs `signoff run signoff/camis_core.toml` and `signoff run signoff/camis.toml`, and prints `signoff/pending`. The CI run on a clean clone that made the tables above took 34 minutes, with the last mismatch sample of the crossings run on the machine for its first five. A second clean-clone run at commit f149c1f, which changed only documents and the pending list's text, took 30 minutes with nothing else on the machine and gave the same figures. The tests took 1.3 minutes (286 passed), the spec rows of camis at five corners 32 minutes and its three planted faults 53 s. The layout and the core's sign-off took under a minute. The faults run side by side, so the longest sets that time. The swapped steering fault reruns the droop bench at ff, and the boot capacitor fault only the booster's bench for its row gate_boost. The windowed benches (inl, trim, trim_search, pedestal and the model's levels) end 3.8 ns after the hold they read, since nothing after it is measured.

While designing, `signoff sim signoff/camis.toml BENCH --corner tt` runs one bench at one corner. `make gmid` sweeps the gm/ID tables the devices were sized from, `make plots` redraws the figures in `doc/` from a sign-off run, `make calibration-cases` rewrites the logic bench's corner figures from the model bench, `make layout-plot` redraws the layout picture, and `make crossings` runs the crossings into doc/crossings.md.

## Open items

Every row, cell and fault of the specification that is not met or not built yet is listed in `signoff/pending`, with its figure and reason, and CI prints that list. Every part of the specification is built. The steering dip and the first window's start are open misses after their recorded attempts, and so are the crossings listed there. The INL and headroom at ss and fs, 1.62 V, 85 C with low passives miss as well, as does the steering drivers' oxide stress at 1.98 V. Each has its figure and recorded attempts on the list, apart from the shortest window at fs, 85 C with low passives, a crossing found in the last crossings run that has no attempt yet. The two stretch rows that miss, SNDR at the low-passive corners and the pedestal's sigma, gate nothing and are listed there too.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, the steering lines' output inverters among them, and camis.spice, which only wires them |
| rtl/ | the calibration search in SystemVerilog |
| layout/ | the gdstk script that draws camis_core, the script that adds its well junctions to the extraction, and the script for its picture |
| benches/ | ngspice decks, one a row's bench, the shared fixture and the core's operating-point replica, the model bench and its block decks, and the logic bench, reset test and flow of the calibration search |
| camis/ | the model, the INL, settling, noise and stress extractors, the hold wiring reader and the raw-file reader |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| tools/ | the gm/ID sweep, the plots, the crossings runner and the generator of the logic bench's corner figures |
| doc/ | the datasheet, design review findings, design failures, the crossings and plots |
