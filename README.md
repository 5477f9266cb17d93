# CAMIS

CAMIS is a windowed-integration sample-and-hold in SKY130 for the baseband of a low-IF receiver, and it feeds a 10-bit SAR ADC at 10 MS/s. A gated NMOS transconductor with a floating res_high_po degeneration resistor integrates the differential input for 40 ns onto two 2 pF MIM hold capacitors. The result is held for 45 ns while NMOS source followers present it to the SAR's 1 pF sampling arrays, and a bootstrapped NMOS switch then clamps both capacitors back to VREF. Because the input is integrated over the window rather than sampled, it sees a sinc filter with its first null at 25 MHz, and clock jitter only moves the window's width.

Every circuit is a hand-written SPICE subcircuit on the SKY130 kit's devices, and the phase logic is built from sky130_fd_sc_hd cells. The figures below are from schematics with junction areas and estimated wire loads. Nothing is drawn yet.

## Block diagram

```
            IREF            VREF (clamp reference and dump node)
              |               |
        +-----v------+        |
        | camis_bias |---> VCMI (input common mode for the driver)
        +------------+        |
 INP --->+--------------------v---------------------+    +--------------+
 INN --->| camis_core                               |--->| camis_buffer |---> OUTP, OUTN
         |  input pair, floating degeneration       |    +--------------+     (1 pF SAR array each)
         |  NMOS and PMOS steering pairs            |
         |  return sources, clamp switches          |
         |  2 x 2 pF hold capacitors                |
         +-----^-------------^-------------^--------+
          camis_tail    camis_trim     camis_boost
                             ^ TRIM[4:0]   ^ CLAMP
 CLK, RST_N --> camis_phases (sky130_fd_sc_hd) --> INT_N, INT_NB, INT_P, INT_PB, CLAMP, HOLD
```

## Results

All figures are from schematics (junction areas and estimated wire loads, nothing extracted), made by the `signoff run signoff/camis.toml` of one `.ci/run` on a clean clone. No figure comes from the model yet. The corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff (1.98 V, 85 C, res and cap low) and ss_low (1.62 V, -40 C, res and cap low), which we added because the headroom binds there.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| function_typical, gain at tt | 0.7125 to 0.7875 | 0.7494 | tt | met |
| function_corners, gain | 0.5 to 1.1 | 0.664 to 1.069 | ss_low | met |
| inl, % of full scale | at most 0.5 | 0.218 (tt), 0.204 (ss), 0.245 (ff), 0.509 (ss_low) | ss_low | missed, pending |
| clamp_settle | at most 8 ns | 3.64 ns | ss, -40 C | met |
| droop | at most 500 uV | 96 uV | ff | met |
| pedestal, 60 mismatch samples | -20 to 20 mV | -6.73 to 5.68 mV | ss | met |
| pedestal_sigma (stretch) | at most 3 mV | 2.66 mV | ss | met |
| noise | at most 250 uV | 236.9 uV (tt), 204.1 uV (ss) | tt | met |
| supply_current | at most 0.7 mA | 0.249 mA | tt | met |
| trim_range, signed | at least 20 mV | 22.3 mV (step 1.48 mV) | ss | met |
| model_gain, sndr | | not built | | pending |
| logic and flow rows | | not built | | pending |

The project's own rows, from the design review and from the plan's verification, are in the same run.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| inl_low_passives | at most 0.5% | 0.509% | ss_low | missed, pending |
| headroom, least Vds - Vdsat at full scale | at least 0 | 36.7 mV | ss_low | met |
| pair_eta, gmb/gm of the pair | 0.05 to 0.3 | 0.164 to 0.172 | ss | met |
| trim_bits, bit weight error | at most 0.5 steps | 0.045 steps | ss_low | met |
| pedestal_repeat | at most 100 uV | 0.10 uV | tt | met |
| pedestal_repeat_mismatch | at most 100 uV | 24.5 uV | ss | met |
| first_window_start | at most 1 mV | 9.5 mV | tt | missed, pending |
| steering_dip | at most 20 mV | 47.0 mV | ss | missed, pending |
| hold_release | at most 300 uV | 0.2 uV | ff | met |

The planted fault `tests/faults/swapped_steering.patch` fails function_typical, as it must. The oxide stress check `tests/test_stress.py` is a listed miss: the same CI run measured 2.033 V at tt, -40 C, 1.98 V against 1.98 V, and `signoff sim signoff/camis.toml clamp --corner ff` gave 2.031 V at ff while we designed.

![Three cycles at tt](doc/cycle_tt.png)

![INL at tt](doc/inl_tt.png)

The plots are drawn by `make plots` from the same run's tt records.

## Operation

One cycle is 20 periods of the 200 MHz CLK. A ten-stage Johnson counter decodes each phase with one two-input gate and retimes it, so both edges of the window leave the same flop.

| Phase | CLK periods | Time (ns) | What happens |
|---|---|---|---|
| INT | 0 to 7 | 0 to 40 | the pair, return and trim currents reach the hold nodes |
| hold | 8 to 16 | 40 to 85 | the currents go to VREF, and HOLD is high in periods 9 to 15 |
| CLAMP | 17 to 18 | 85 to 95 | the boosted switches reset both hold nodes to VREF |
| gap | 19 | 95 to 100 | non-overlap gap before the next window |

While RST_N is low the counter is held in period 16, so the first CLAMP comes before the first window. HOLD stays low until the first hold that follows a complete CLAMP and INT.

A positive INP - INN gives a positive OUTP - OUTN, because the INP device sinks from the hold node that drives OUTN. The trim sinks 2^k unit currents from the hold node of OUTN when bit k is set and from that of OUTP when it is clear, and one more unit always from that of OUTP. TRIM = 16 is therefore balanced, and a larger code moves OUTP - OUTN positive.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | analog, 1.62 to 1.98 V |
| VDDD, VSSD | supply | phase logic, same range |
| INP, INN | input | differential input, 800 mVpp full scale, common mode at VCMI |
| VCMI | output | input common mode for the driver, tracks the pair and its tails |
| VREF | input | clamp reference and dump node, 1.08 V |
| IREF | input | 10 uA reference current, sunk by the IP |
| CLK | input | 200 MHz clock |
| RST_N | input | reset, active low |
| TRIM4 to TRIM0 | input | pedestal trim code, 16 gives no trim |
| OUTP, OUTN | output | buffered hold voltages, 1 pF load each |
| HOLD | output | high while OUTP and OUTN are valid, 45 to 80 ns of each cycle |

## Set-up and use

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command installed on the machine. `signoff run signoff/camis.toml` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make main    # the whole IP at tt: prints its gain and both outputs
make test    # the project's tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it installs what it uses, runs `make test`, runs `signoff run signoff/camis.toml` and prints `signoff/pending`. On this eight-core machine CI took 49 minutes, of which the tests took 6.5 minutes and the sign-off 42.

While designing, `signoff sim signoff/camis.toml BENCH --corner tt` runs one bench at one corner. `make gmid` sweeps the gm/ID tables the devices were sized from, and `make plots` redraws the figures in `doc/` from a sign-off run.

## Open items

Every row, cell and fault of the specification that is not met or not built yet is listed in `signoff/pending`, with its figure and reason, and CI prints that list. The Python model, the calibration search and its flow, the drawn and extracted core, the crossings and the datasheet are still to come, and the INL with low passives, the steering dip, the first window's start and the booster's oxide stress are open misses.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file, and camis.spice, which only wires them |
| benches/ | ngspice decks, one a row's bench, and the shared fixture |
| camis/ | the INL, settling, noise and stress extractors and the raw-file reader |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, their inputs in tests/cases/, and the planted fault in tests/faults/ |
| tools/ | the gm/ID sweep and the plots |
| doc/ | design review findings, design failures and plots |
