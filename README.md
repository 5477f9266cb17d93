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

RESULTS_TABLE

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

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it installs what it uses, runs `make test`, runs `signoff run signoff/camis.toml` and prints `signoff/pending`. CI_TIME

While designing, `signoff sim signoff/camis.toml BENCH --corner tt` runs one bench at one corner. `make gmid` sweeps the gm/ID tables the devices were sized from, and `make plots` redraws the figures in `doc/` from a sign-off run.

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
