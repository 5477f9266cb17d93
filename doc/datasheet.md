# CAMIS datasheet

CAMIS is a windowed-integration sample-and-hold for the baseband of a low-IF receiver in SKY130, and it feeds a 10-bit SAR ADC at 10 MS/s. A gated NMOS transconductor with floating degeneration integrates the differential input for 40 ns onto two 2 pF MIM hold capacitors, and PMOS sources return its tail current through steering devices that run as cascodes during the window. NMOS source followers present the result to the SAR's sampling arrays for 45 ns, and a bootstrapped switch then clamps both capacitors to VREF. The input therefore sees a sinc filter with its first null at 25 MHz. A five-bit current trim on pins sets the pedestal, and a small synchronous block finds its code at start-up.

Every figure below names the run that made it and is marked by its source.

- **Extracted** means the whole IP with camis_core read from its drawn layout by C-only extraction with its steering wells' junctions added, and every other cell from its schematic with junction areas and estimated wire loads. The phase generator's sky130_fd_sc_hd cells are the kit's plain netlists, without junction or wiring capacitance.
- **Schematic** means a block bench of cells that have no layout.
- **Model** means camis/model.py with its parameters taken from block runs at the same corner, the core extracted.
- **RTL** and **Routed** mean the calibration block in Icarus and after the OpenROAD flow.

The CI run is `.ci/run` on a clean clone with an empty HOME at commit acf8d8d, which took 34 minutes on an eight-core machine, with the last sample of a crossings run sharing its first five minutes. Its `signoff run signoff/camis.toml` ended SIGNOFF OPEN with 73 of its 80 rows met and the seven missed rows on signoff/pending. Its corners are tt, ss, ff, ss_low (ss at 1.62 V, -40 C, res and cap low) and fs_cold_low (fs at the same conditions). Three rows also run the inl bench at 85 C on ss_low and fs_cold_low. sf_cold_low (sf at 1.62 V, -40 C, res and cap low) is no longer a configured corner, so the run gives no figure there.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.62 to 1.98 V |
| VDDD, VSSD | supply | phase logic, same range, within 50 mV of VDDA |
| INP, INN | input | differential input, 800 mVpp full scale, common mode at VCMI |
| VCMI | output | input common mode for the driver |
| VREF | input | clamp reference and dump node, 1.08 V within 1% |
| IREF | input | 10 uA reference current, sunk by the IP |
| CLK | input | 200 MHz clock |
| RST_N | input | reset, active low |
| TRIM4 to TRIM0 | input | pedestal trim code, 16 gives no trim |
| OUTP, OUTN | output | buffered hold voltages, 1 pF load each |
| HOLD | output | high while OUTP and OUTN are valid, once started as Conditions of use say |

## Timing

One cycle is 20 periods of CLK, 100 ns.

| Phase | CLK periods | Time (ns) | What happens |
|---|---|---|---|
| INT | 0 to 7 | 0 to 40 | the input is integrated onto the hold capacitors |
| hold | 8 to 16 | 40 to 85 | OUTP and OUTN hold the result, and HOLD is high in periods 9 to 15 |
| CLAMP | 17 to 18 | 85 to 95 | both hold capacitors are reset to VREF |
| gap | 19 | 95 to 100 | non-overlap gap before the next window |

The SAR samples while HOLD is high and opens its sampling switches as HOLD falls, as the benches' sampling array does. While RST_N is low the phase counter waits in period 16, so the first CLAMP comes before the first window, and HOLD stays low until the first hold after a complete CLAMP and INT. The phase bench holds HOLD's rise and fall within 0.5 ns of 45 ns and 80 ns into the cycle at tt, ss and ff, and finds them at 45.26 ns and 80.18 ns at ss (extracted, CI, bench phases, which runs the whole IP). The steering lines' windows are 39.94 to 40.03 ns long at tt, ss, ff and fs_cold_low, and the NMOS and PMOS windows' edges lie within 42.5 ps of each other (extracted, CI, bench phases).

## Conditions of use

- VREF is 1.08 V within 1%, from a source that takes the dump currents of the steering pairs and a DC load of 0.8 to 1.5 uA. The benches drive it through 50 Ohm.
- IREF is 10 uA from a source with compliance to VDDA.
- Ramp VDDA and VDDD from 0 V over 1 us or longer with VREF and IREF present, and release RST_N at least 202.3 ns after the ramp ends, as the start-up bench does. After a 10 ns supply ramp with RST_N released 100 ns later, the first holds that HOLD flags are wrong at ss and ff while the bias settles, because HOLD counts phases and cannot see the bias, and the calibration search reads some of them.
- The input driver holds its common mode at VCMI and drives each input through 100 Ohm, as every bench does.
- Each output drives one SAR sampling array of 1 pF through a transmission gate that closes while HOLD is high, reset to VDDA/2 between samples.
- The calibration search assumes that the input is held at zero while it runs, about 9 us after RST_N rises.
- VDDD and VDDA come from one 1.8 V rail and stand within 50 mV of each other. The steering lines' output inverters run on VDDA from predrivers on VDDD with no level shift, so a wider split parts the NMOS and PMOS lines' edges and lets the PMOS lines' pull-ups conduct into VBP_STEER. The phases rows judge the window skew, both overlaps and VBP_STEER with VDDD 50 mV below and above VDDA at ss, ff and fs_cold_low. VBP_STEER moves by 0.19 mV at most, and at ff with VDDD 50 mV below VDDA, where both bind, the window skew is 48.8 ps and the PMOS lead 4.5 ps (extracted, CI, bench phases).

## Operation

A positive INP - INN gives a positive OUTP - OUTN. The gain is set by the window, the degeneration resistor and the hold capacitance, so it follows the kit's RC product over corners rather than a trimmed value, and the SAR's reference must cover the widest output full scale below.

| Corner | Gain, transistors | Output full scale at 800 mVpp in | Source, run |
|---|---|---|---|
| tt | 0.7534 | 603 mVpp | extracted, CI, bench cycle |
| ss | 0.6577 | 526 mVpp | extracted, CI, bench cycle |
| ff | 0.9001 | 720 mVpp | extracted, CI, bench cycle |
| ss_low | 1.0859 | 869 mVpp | extracted, CI, bench cycle |
| fs_cold_low | 1.0711 | 857 mVpp | extracted, CI, bench cycle |

The trim sinks 2^k unit currents from the hold node of OUTN when bit k is set and from that of OUTP when it is clear, so TRIM = 16 is balanced and a larger code moves OUTP - OUTN positive.

## Pedestal and trim

Offsets are quoted before trim. The trim's step and reach come from the trim bench at each corner without mismatch, and the trimmed residual from the trim_search bench, which runs the same successive approximation as the calibration block on transistors, in 5 fixed-seed mismatch samples at ss.

| Figure | Value | Source, run |
|---|---|---|
| Untrimmed pedestal, 60 mismatch samples at ss | -11.98 to 4.41 mV, sigma 3.48 mV | extracted, CI, bench pedestal |
| Untrimmed pedestal without mismatch, as the model takes it from the mean of a +200 and a -200 mV hold | -3.91 (tt), -3.21 (ss), -3.49 (ff), -4.09 (ss_low), -4.56 (fs_cold_low) mV | extracted, CI, bench model (its whole-IP run) |
| First two holds after reset, 60 mismatch samples at ss | at most 74.5 uV apart (sample 45), against 100 uV | extracted, CI, bench pedestal |
| Trim step, fitted over codes 0 to 31 | 2.037 (tt), 1.485 (ss), 2.689 (ff), 1.905 (ss_low), 1.810 (fs_cold_low) mV | extracted, CI, bench trim |
| Trim reach on the shorter side of code 16 | 30.6 (tt), 22.3 (ss), 40.3 (ff), 28.7 (ss_low), 27.2 (fs_cold_low) mV | extracted, CI, bench trim |
| Largest bit weight error | 0.047 steps (ss_low) | extracted, CI, bench trim |
| Trimmed pedestal, 5 mismatch samples at ss | untrimmed -7.99 to 1.11 mV, trimmed -1.09 to -0.06 mV, 0.04 to 0.71 steps | extracted, CI, bench trim_search |

![Trim transfer](trim_transfer.png)

The calibration block `camis_calibration` searches from bit 4 down to bit 0. For each bit it discards two SAR results after the code changes and counts the positive signs of 16 holds, and a majority clears the bit. A search takes 9 us, after which the code stays fixed and done rises. A sign-only search ends at the largest code whose output is not positive, so the trimmed pedestal lies between one step below zero and zero.

| Calibration figure | Value | Source, run |
|---|---|---|
| Self-checking bench around the model, 60 cases at tt, ss and ff | 0 failures | RTL, CI, bench logic |
| Outputs unknown after reset | 0 | RTL, CI, bench reset |
| Worst setup or hold slack, slow and fast Liberty corners, 5% derate | 0.130 ns (slow), 0.097 ns (fast) | routed, CI, bench flow |
| Routing and antenna violations | 0 | routed, CI, bench flow |

## Results

Rows of the specification, from the CI run named above.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| inl, % of full scale | at most 0.5 | 0.083 (tt), 0.228 (ss), 0.191 (ff), 0.361 (ss_low), 0.329 (fs_cold_low) | ss_low | extracted |
| inl_hot, % of full scale at 1.62 V, 85 C with low passives | at most 0.5 | 0.547 (ss), 0.544 (fs) | ss, 85 C | extracted, missed and pending |
| clamp_settle | at most 8 ns | 5.15 ns (-40 C), 4.47 ns (85 C) | ss, -40 C | extracted |
| droop | at most 500 uV | 134.3 uV | ff | extracted |
| pedestal, untrimmed, 60 mismatch samples | -20 to 20 mV | -12.00 to 4.42 mV | ss | extracted |
| noise, estimate from .noise | at most 250 uV | 235.7 uV (tt), 203.6 uV (ss) | tt | extracted |
| supply_current, VDDA and VDDD over one cycle without IREF's 10 uA, with the standard cells' plain netlists, so VDDD on silicon draws more | at most 0.7 mA | 0.360 mA | tt | extracted |
| model_gain, model against transistors | at most 2% | 0.47% (tt), 0.12% (ss), 0.37% (ff), 0.30% (ss_low), 0.20% (fs_cold_low) | tt | model and extracted |
| trim_range | at least 20 mV | 22.3 mV | ss | extracted |
| function_typical, gain | 0.7125 to 0.7875 | 0.7534 | tt | extracted |
| function_corners, gain | 0.5 to 1.1 | 0.658 to 1.086 | ss_low | extracted |
| logic_bench | 0 failures | 0 | | RTL |
| logic_reset | 0 unknown outputs | 0 | | RTL |
| flow_slack_slow, flow_slack_fast | at least 0 ns | 0.130 ns, 0.097 ns | fast corner, hold | routed |
| flow_violations | 0 | 0 | | routed |
| sndr (stretch) | at least 50 dB | 56.0 (tt), 50.4 (ss), 51.2 (ff), 46.8 (ss_low), 47.9 (fs_cold_low) dB | ss_low | model, missed |
| pedestal_sigma (stretch) | at most 3 mV | 3.48 mV | ss | extracted, missed |

The project holds the INL to 0.4% at every configured corner (row inl_margin, 0.361% at ss_low), so that mismatch and the crossings stay inside the specification's 0.5%. At 1.62 V, 85 C with low passives neither the project's 0.4% nor the specification's 0.5% is met (rows inl_hot above and inl_margin_hot below). The project's own rows below judge the INL and headroom there, the steering drivers' oxide stress and the steering edges with VDDD apart from VDDA.

| Row | Limit | Figure | Worst at | Source | Status |
|---|---|---|---|---|---|
| inl_margin_hot, INL at 1.62 V, 85 C with low passives | at most 0.4% | 0.547% (ss), 0.544% (fs) | ss, 85 C | extracted | missed, pending |
| headroom_hot, least Vds - Vdsat at full scale, same conditions | at least 0 | -50.2 mV (ss), -52.1 mV (fs) | fs, 85 C | extracted | missed, pending |
| steering_driver_stress, oxide voltage of the steering lines' output inverters | at most 1.98 V | 2.018 V | ff | extracted | missed, pending |
| steering_driver_stress_cold, the same | at most 1.98 V | 2.031 V | tt, -40 C, 1.98 V | extracted | missed, pending |
| window_skew_supply_split, VDDD 50 mV below and above VDDA | at most 50 ps | 1.0 to 48.8 ps | ff, VDDD 50 mV low | extracted | met |
| nmos_overlap_supply_split, the same | 20 to 800 ps | 59.7 to 741.4 ps | ff, VDDD 50 mV high | extracted | met |
| pmos_overlap_supply_split, the same | 0 to 800 ps | 4.5 to 291.5 ps | ff, VDDD 50 mV low | extracted | met |
| steering_bias_supply_split, shift of VBP_STEER | -1 to 1 mV | -0.10 to 0.19 mV | ff, VDDD 50 mV low | extracted | met |

Four planted faults are caught in the same run. Swapped steering phases fail the droop row, a boot capacitor at a tenth of its area fails the booster's row gate_boost, a search that clears the wrong bit fails logic_bench, and in the core's own sign-off a column of hold units wired to the other side fails LVS.

## Model

The model's charge gain is Gm T (1 - L) / C times the follower's gain A. Gm and the trim step come from the transconductor's static transfer with the hold nodes pinned at VREF and at their end-of-window level, T from the crossings of the steering lines that the phase generator drives, L from the step of the hold differential across the closing edge with the hold nodes free, C from an AC run of the hold nodes with every block attached, and A from the follower's DC transfer into the sampling array. The cubic term a3 is fitted to the hold differential of 11 windowed whole-IP runs at the inl bench's levels, 1 ns after the window closes. The held output is gain (u + a3 u^3) (1 - droop) + pedestal, with the pedestal and droop of a short whole-IP run. The output noise is the clamp's kT/C on both hold nodes, the window's current noise through the sinc of the window, and the follower's noise sampled onto the array, each shown in the breakdown below. A 4096-sample record of a -1 dBFS tone at 1.921 MHz (bin 787) with seeded noise gives the SNDR.

All figures in these two tables are model figures from the CI run's bench model, on block runs of the extracted core at each corner, except the transistor gain and INL, which come from its whole-IP runs.

| Corner | Model gain | Transistor gain | Error | Model INL | Transistor INL | a3 (1/V^2) | Window T | Closing loss L | C per node | SNDR |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.7571 | 0.7536 | 0.47% | 0.067% | 0.083% | -0.029 | 39.76 ns | 0.38% | 2214 fF | 56.0 dB |
| ss | 0.6570 | 0.6579 | 0.12% | 0.205% | 0.228% | -0.088 | 39.48 ns | -0.34% | 2376 fF | 50.4 dB |
| ff | 0.9035 | 0.9002 | 0.37% | 0.181% | 0.191% | -0.078 | 39.83 ns | 0.13% | 2020 fF | 51.2 dB |
| ss_low | 1.0828 | 1.0861 | 0.30% | 0.332% | 0.361% | -0.142 | 39.49 ns | -0.16% | 1854 fF | 46.8 dB |
| fs_cold_low | 1.0690 | 1.0712 | 0.20% | 0.290% | 0.323% | -0.124 | 39.65 ns | -0.09% | 1861 fF | 47.9 dB |

Output noise, differential rms:

| Corner | Clamp kT/C | Window | Follower and sampling | Total |
|---|---|---|---|---|
| tt | 59.1 uV | 197.2 uV | 138.3 uV | 248.0 uV |
| ss | 50.2 uV | 157.8 uV | 116.8 uV | 202.7 uV |
| ff | 67.4 uV | 243.0 uV | 160.6 uV | 299.0 uV |
| ss_low | 56.9 uV | 222.0 uV | 127.7 uV | 262.3 uV |
| fs_cold_low | 56.6 uV | 220.6 uV | 128.1 uV | 261.3 uV |

The noise row of the specification is the clamp and window terms from .noise, an estimate because ngspice has no periodic noise analysis, and it is met with 235.7 uV at tt and 203.6 uV at ss against 250 uV (extracted, CI, bench noise). The model's clamp and window terms use its own hold capacitance with parasitics and so differ a little from the row's, which takes 2 pF. The model's INL comes within 0.034 points of the transistors' at every corner (row model_inl), so its SNDR carries the transistors' cubic. The SNDR misses 50 dB at the two low-passive corners, where the cubic is largest.

![Model spectrum at ss_low](spectrum_ss_low.png)

## Curves

![INL at ss_low](inl_ss_low.png)

![Clamp settling at ss](clamp_ss.png)

![Three cycles at tt](cycle_tt.png)

![camis_core layout](camis_core_layout.png)

`make plots` draws every curve of this sheet but the layout from the CI run's records, and `make layout-plot` draws the layout.

## Not met

These stay open in signoff/pending with their analysis and recorded attempts, which Design failures describes. The stretch rows gate nothing.

- The steering dip, a project row from the design review, is 40.5 mV at ss against 20 mV (extracted, CI).
- The hold nodes stand 7.96 mV from VREF as the first window opens, against 1 mV (extracted, CI), which moves both nodes together and leaves their difference under 0.05 mV.
- At ss and fs, 1.62 V, 85 C with low passives the INL is 0.547% and 0.544% against 0.5% (extracted, CI). The PMOS steering cascode on the high hold node leaves saturation at the end of a full-scale window, with headroom of -50.2 mV at ss and -52.1 mV at fs. The inl bench's stack budget at +400 mV puts 48.8 mV across it at ss against a Vdsat of 95.4 mV, and 48.7 mV against 97.3 mV at fs.
- The steering lines' output inverters see 2.031 V at tt, 1.98 V, -40 C and 2.018 V at ff, against 1.98 V (extracted, CI), as the predrivers' edges lift their gates past VDDD.
- Outside the configured corners, the crossings run on commit acf8d8d (Crossings, extracted) finds the INL at 0.547% and 0.544% at ss and fs, 1.62 V, 85 C with low passives against 0.5%, with the PMOS steering cascode out of saturation at all eight hot crossings and the return source at ff, -40 C. The shortest window there is 39.895 ns at fs, 85 C with low passives against 39.9 ns. Over 20 mismatch samples the INL is 0.355 to 0.410% at ss_low and 0.280 to 0.329% at sf_cold_low.
- The stretch rows SNDR (46.8 dB at ss_low, model) and pedestal sigma (3.48 mV at ss, extracted) miss and gate nothing. The sigma was 3.06 mV in the CI run at commit ba6ec1a, and the devices added by splitting VBP_STEER's bias branch into two halves change the mismatch draws of the devices that follow them in the netlist.
