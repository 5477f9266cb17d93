Design review findings
======================

The plan was reviewed before design work by reading and hand calculation. Each
finding below gives the case that failed on paper, how serious it was, what we
changed, and the run that now shows the change holds. A row name is a
``[[spec]]`` row of ``signoff/camis.toml`` and runs with
``signoff sim signoff/camis.toml BENCH --corner CORNER``. A test name is a
pytest case under ``tests/`` and runs with ``make test``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Reset held the counter in the window, so the hold nodes ran to a rail
       and the first hold read up to 0.8 V of pedestal.
     - serious
     - Reset holds period 16. The first CLAMP comes before the first window,
       and HOLD stays low until the first hold after a complete CLAMP and INT.
     - Rows ``pedestal_repeat`` (tt), ``pedestal_repeat_mismatch`` (ss, 60
       samples) and ``first_window_start`` (tt) of bench ``pedestal``; rows
       ``first_clamp``, ``clamp_before_window`` and ``hold_mask`` of bench
       ``phases``.
   * - R2
     - A plain NMOS steering device ran as a source follower at ss, -40 C,
       and took the pair out of saturation at +400 mV.
     - serious
     - The NMOS steering devices are nfet_01v8_lvt with bodies tied to their
       sources, 3 um by 0.15 um (W/L 20).
     - Row ``headroom`` (bench ``inl``, every corner, pair and return devices
       at the end of a full-scale window); rows ``inl`` and
       ``inl_low_passives``.
   * - R3
     - Each side's NMOS sinks from its own hold node, which inverted the gain.
     - serious
     - The INP device sinks from the hold node that drives OUTN.
     - Rows ``function_typical`` and ``function_corners`` (signed gain of
       bench ``cycle``); the swapped-output case in ``tests/test_inl.py``.
       The planted fault ``tests/faults/swapped_steering.patch`` is caught by
       row ``droop``, where its hold nodes integrate through the hold.
   * - R4
     - The booster lifted the clamp gate to VREF + VDDA, 2.19 V across a
       1.8 V oxide at 1.98 V.
     - serious
     - The booster lifts the gate to about VREF + 0.88 VDDA and the switch is
       sized for the lower drive.
     - Rows ``stress_fast`` (ff) and ``stress_cold`` (tt, -40 C, 1.98 V) of
       bench ``clamp``, rows ``booster_stress`` and ``booster_stress_cold`` of
       bench ``boost``; row ``clamp_settle`` (ss, -40 C and 85 C).
   * - R5
     - The gain equation left out the pair's body effect and the hold
       node's parasitics, so tt came out near 0.63.
     - serious
     - The degeneration is sized with eta and Cp in the equation.
     - Rows ``function_typical``, ``function_corners`` and ``pair_eta``
       (bench ``cycle`` prints gmb/gm of the pair).
   * - R6
     - HOLD fell one gap before the clamp, so a late SAR switch could sample
       the clamp.
     - minor
     - HOLD covers periods 9 to 15.
     - Row ``hold_release`` (bench ``droop`` at ff).
   * - R7
     - The noise bench had no operating point at the hold nodes.
     - minor
     - Each hold node is held at VREF through a 0 V sense source.
     - Bench ``noise`` prints the margins of the tail, cascode, pair and
       return devices at tt and ss.
   * - R8
     - Steering gates crossing at mid-supply left both devices off.
     - minor
     - Make-before-break drive, NMOS crossing high and PMOS crossing low.
     - Row ``steering_dip`` (bench ``steering`` at ss).
   * - R9
     - Negative supply current, signed droop and the clamp's turn-off kick
       could fail a figure for measurement reasons.
     - minor
     - One-sided figures are magnitudes, and settling is judged only while
       CLAMP is high.
     - ``tests/test_settle.py`` (kick after the clamp ignored) and the
       benches ``supply`` and ``droop``.
   * - R10
     - The SNDR budget left out the follower's own noise.
     - minor
     - The budget carries 140 uV for the buffer.
     - Not built yet: the model prints its noise breakdown.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No run checked linearity at ss, 1.62 V, -40 C with low passives, where
       the hold swing is largest and the headroom binds.
     - serious
     - The case held. A corner ``ss_low`` joins the configuration, so every
       row without its own corners (INL, trim, gain) runs there too, and the
       headroom figure covers the tail sources and cascodes as well as the
       pair and return devices. VCMI, the tail cascode bias and the buffer
       sinks were moved for headroom there.
     - Row ``inl_low_passives`` and row ``headroom`` at ``ss_low``.
   * - S2
     - A trim wired backwards would still pass, because the reach was a
       magnitude, and codes 0, 16 and 31 cannot show swapped bit weights.
     - serious
     - The case held for the plan's wording. Set bits sink from the hold
       node that drives OUTN, the reach is the smaller signed step, and each
       bit's weight is measured against the fitted step.
     - Rows ``trim_range`` (signed) and ``trim_bits`` (bench ``trim``, codes
       0, 1, 2, 4, 8, 16 and 31).

Review of the first cut
-----------------------

The first cut was reviewed by reading its netlists and benches, by a clean-clone
CI run and by short runs of its own benches. Figures below are from the
whole-IP benches with camis_core read from its drawn layout (C-only
extraction) and every other cell from its schematic, in the ``signoff run
signoff/camis.toml`` of the clean-clone ``.ci/run`` quoted in the README. Crossing figures are from the ``make
crossings`` run recorded in ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - INL 0.509% at ss_low against 0.5%, and about 0.6% at sf, 1.62 V,
       -40 C with low passives. The hold-node swing reached the pair drains
       and return sources through the steering devices.
     - serious
     - Bench ``transfer`` reproduced the split (0.18% with the hold nodes
       at VREF, 0.37% at their swing, ss_low, on the extracted core before its
       hold units were trimmed). Narrower steering
       devices and wider return sources, with the architecture unchanged.
       The hold units were trimmed to 7.55 um so that the drawn core's edges and wiring keep the gain at 0.730 at tt and 1.081 at ss_low. With VCMI's level taken partly from VREF the INL on the extracted core is 0.089% at tt, 0.273% at ss, 0.207% at ff and 0.480% at ss_low. This closes S1 and the ss_low case of R2.
     - Rows ``inl`` (every corner) and ``inl_low_passives`` (ss_low) of
       bench ``inl``; the inl bench at sixteen crossings and with ten
       mismatch samples at ss_low in ``doc/crossings.md``, where
       the INL misses at sf, -40 C with low passives (0.608%) and in some mismatch samples at ss_low (0.447% to 0.522%). Both are listed in ``signoff/pending`` with three recorded attempts.
   * - F2
     - The booster put 2.03 V across an oxide at 1.98 V, checked by a
       pytest runner of its own.
     - serious
     - The booster's logic and boot capacitor run from a local 0.95 VDDA
       rail and its CLAMP input is divided down to it. ``camis/stress.py``
       states which device voltages it takes. The boot capacitor has a
       divider of its own, so the plateau no longer follows the logic rail's
       recovery. The stress figure is 1.895 V at ff and 1.904 V at tt, -40 C, 1.98 V, against 1.98 V.
     - Rows ``stress_fast`` (ff) and ``stress_cold`` (tt at 1.98 V and
       -40 C) on ``clamp.stress_v``; the clamp bench at ff and fs, 1.98 V,
       -40 C in ``doc/crossings.md``. The booster unit test's plateau,
       recharge and current checks pass at tt, ss at -40 C and 85 C, ff,
       tt at -40 C and 1.98 V, and sf at -40 C and 1.62 V.
   * - F3
     - The SAR's sampling array was a static 1 pF.
     - serious
     - Each output drives the kit's 1 pF MIM through a transmission gate
       that closes while HOLD is high, with the array reset to VDDA/2
       between samples. Every whole-IP figure is read on the array.
       The differential moves at most 0.0054 mV over the last 5 ns of a hold, at ss.
     - Row ``array_settle`` (bench ``cycle``, every corner).
   * - F4
     - The INL, noise and settling extractors and the looping benches gave
       a number for an input that did not mean what the row says.
     - serious
     - The INL extractor needs 11 levels across -400 to +400 mV within
       3 mV, the noise extractor a sweep from below 1/(1000 T) to above
       100/T, and the settling extractor a start at least 75 mV from VREF.
       The inl, trim and steering benches count their measures and quit
       non-zero when one is missing.
     - ``tests/test_inl.py``, ``tests/test_noise.py``,
       ``tests/test_settle.py`` and ``tests/test_bench_counts.py``, each
       with cases that must fail.
   * - F5
     - No bench powered the IP from a dead supply.
     - serious
     - Bench ``startup`` ramps VDDA and VDDD from 0 V in 1 us with IREF
       present and releases RST_N after the ramp. The bench's reference
       now has compliance to VDDA. The first valid hold's gain is 1.050 at ss_low and 0.848 at ff, against 1.081 and 0.860 in steady state, and IREF peaks at 1.18 V.
     - Row ``startup_gain`` at ss_low and ff.
   * - F6
     - Unit benches run outside sign-off.
     - minor
     - The phase, booster and follower unit benches are sign-off benches
       with project rows at the corners that bear on them, and pytest keeps
       only the cases of project code that need no simulation.
     - Benches ``phases``, ``recovery``, ``boost`` and ``buffer`` with their
       rows; HOLD timing at ss is rows ``hold_rise`` and ``hold_fall``.
   * - F7
     - The definitions of INL and of the output full scale over corners were
       not stated.
     - minor
     - The README states both.
     - README, Results.
   * - F8
     - The README quoted 49 minutes for CI.
     - minor
     - The README quotes the time of the clean-clone CI run that made its
       table.
     - README, Set-up and use.

Review of the input common mode from VREF
-----------------------------------------

The common-mode level under the VCMI replica now comes from a divider on VREF
(481 kOhm over 51 kOhm) in place of a single 60 kOhm resistor, and the tail
cascode bias diode is 1.15 um wide. We worked the changed bias cell at the
crossings with ``signoff sim`` (camis_core from its drawn layout, every other
cell from its schematic), on the inl and startup benches as they stand and on
copies of them whose VREF source is moved or ramped.

The inl bench held at every crossing we ran at 1.62 V, so the headroom row
and the INL are met there at the nominal VREF.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Least margin (mV)
     - Device
     - INL (%)
   * - sf, 85 C, low passives
     - 29.3
     - tail cascode
     - 0.206
   * - ff, -40 C, low passives
     - 36.0
     - tail source
     - 0.332
   * - fs, -40 C, low passives
     - 49.0
     - tail source
     - 0.211
   * - sf, -40 C, high passives
     - 35.6
     - tail source
     - 0.295
   * - ss, -40 C, high passives
     - 27.8
     - pair
     - 0.272

Start-up held too. With VREF ramped with the supplies, or held at 0 V until
the supplies are up and then ramped in 200 ns to end 2.3 ns before RST_N rises,
the first valid hold has a gain of 1.050 at ss_low and 0.849 at ff, within
0.001 of the bench with VREF present from the start. The divider draws 0.8 to
1.5 uA from VREF, which is 39 to 77 uV across the 50 Ohm source. VREF moves by
4 to 8 mV peak to peak during a window and VCMI by at most 1.5 mV, all of it
common mode.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The pair margin left with high passives at 85 C is used up by a VREF
       about 2% low. VCMI follows VREF by only 0.07 V/V with high passives,
       while the pair drains follow it by about 0.4 V/V, so the pair loses
       0.25 to 0.31 mV of margin for each mV of VREF. With the fixture's VREF at
       1.0476 V (3% low), 1.62 V, the pair leaves saturation by 4.3 mV at fs
       and by 2.8 mV at ss, against 3.8 mV and 7.2 mV of margin at 1.08 V.
       The INL at fs is still 0.359%. No VREF tolerance is stated for the
       pin, and the fixture holds VREF at 1.08 V.
     - minor
     - The port table asks for VREF within 1% of 1.08 V. By the slope
       measured here that leaves the pair about 0.5 mV at fs, 85 C, high
       passives, which is not run.
     - Not covered. The inl bench with the fixture's VREF source at
       1.0476 V, at fs and ss, 1.62 V, 85 C, high passives.
   * - V2
     - The cell's comment says that about half the common-mode level comes
       from VREF and that the old level moved VCMI by 84 mV across the
       passive corners. At tt the divider gives 0.104 V of the 0.568 V
       level, about one fifth. At ss, 1.62 V, 85 C, VCMI is 1.334 V with
       high passives and 1.209 V with low passives, a spread of 125 mV,
       against 1.359 V and 1.222 V (137 mV) for the previous cell. The change
       lowers VCMI by 25 mV with high passives, which is what gives the pair
       its margin, rather than halving the spread.
     - minor
     - The comment gives the real split and spread.
     - The bias cell alone at DC, previous and present cell side by side,
       at ss, 1.62 V, both temperatures and both passive corners.
   * - V3
     - The PMOS feed of the VCMI replica is out of saturation with high
       passives at 1.62 V. Its Vds - Vdsat is -16.6 mV at ss, 85 C, -8.5 mV
       at ss, -40 C and -19.2 mV at ff, 85 C, and it gives 9.3 to 9.5 uA
       in place of 10 uA. VCMI then follows VDDA by 0.107 V/V, against
       0.027 V/V with low passives, and follows VREF by 0.069 V/V in place
       of 0.109 V/V. No row fails, since at 1.98 V, ss and fs, 85 C, high
       passives, VCMI rises by 36 to 52 mV and every margin is still at
       least 51 mV. VCMI sat 25 mV higher before the change, so the feed was
       deeper in triode then.
     - minor
     - Open. A lower drop in the feed's resistor would restore its current
       and move VCMI, which the crossings run of the present cell does not
       cover. No headroom figure covers the bias cell's own devices.
     - Not covered. The bias cell alone at DC prints the feed's margin and
       current.
   * - V4
     - The port tables still describe VCMI as tracking the pair and its
       tails and VREF as the clamp reference and dump node. VCMI now also
       follows VREF and is valid only once VREF is present, and VREF carries
       the divider's 1 to 1.5 uA.
     - minor
     - The README's port table says so for both pins.
     - README, Ports.

Review of the drawn and modelled IP
-----------------------------------

The drawn core, the model, the calibration search and the datasheet were
reviewed by reading them and by short runs of the project's transfer and phases
benches with the core extracted. These rows give the findings and what now
covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The INL at 1.62 V had too little margin, 0.608% at sf, -40 C with low
       passives and up to 0.577% under mismatch at ss_low, and the largest
       share that the hold swing added was in the PMOS return sources.
     - serious
     - The PMOS steering devices run as switched cascodes whose low gate
       level is VBP_STEER, so the return sources' drains stay put. The NMOS
       steering stays at 3 um and its dump side turns on two buffers after
       the early tap at the window's end. doc/failures.md, "Swing share of
       the INL in the return sources", gives the split before and after.
     - Rows ``inl``, ``inl_margin`` (at most 0.4%) and ``headroom`` of bench
       ``inl`` at all six corners; ``make crossings`` with 20 mismatch samples
       at ss_low and at sf_cold_low.
   * - G2
     - The model's cubic came from static operating points and gave half
       the transistors' INL at ss_low.
     - serious
     - The model bench fits the cubic to windowed whole-IP runs at the inl
       bench's 11 levels.
     - Row ``model_inl`` (at most 0.05 points) of bench ``model`` at all six
       corners.
   * - G3
     - The steering-edge rows were never judged at sf and fs, where the
       standard cells' rise and fall part, and the overlap rows bounded one
       side only.
     - serious
     - sf_cold_low and fs_cold_low are configured corners. The overlaps are
       times in ps at the steering lines, bounded on both sides.
     - Rows ``nmos_overlap``, ``pmos_overlap``, ``window_skew`` and
       ``window_width`` of bench ``phases`` at tt, ss, ff, sf_cold_low and
       fs_cold_low.
   * - G4
     - The NMOS steering's isolated wells were drawn around bus tracks too,
       and no well junction reached the simulated core.
     - serious
     - Each well is drawn around its own devices, and ``make layout``
       appends its junction to VDDA, from the drawn area and edge, to the
       extraction that sign-off simulates (36.3 fF on each pair drain, from
       62.6 um2 and 33.1 um of drawn well). The
       trim cell carries an 18 fF estimate on each sink node.
     - ``signoff run signoff/camis_core.toml`` (LVS and extraction); benches
       ``steering`` and ``inl``.
   * - G5
     - The two open project rows had a known remedy that was not tried.
     - minor
     - The steering dip was measured with the new drivers. Dummy switches on
       the clamp's complementary edge were not built, so
       ``first_window_start`` stays open.
     - Rows ``steering_dip`` (bench ``steering``, ss) and
       ``first_window_start`` (bench ``pedestal``, tt), both in
       ``signoff/pending``.
   * - G6
     - Rows R2 and R4 above were out of date, and the hold nodes were not
       routed alike (101.8 and 94.8 fF of wiring, 12.6 and 5.2 fF to VREF).
     - minor
     - R2 and R4 are corrected. The hold nets run between VSSA shields in
       mirror-image rows. The core's floorplan is not changed here.
     - Rows ``hold_ground_mismatch`` and ``hold_vref_mismatch`` (at most 2%)
       of ``signoff/camis_core.toml``.
   * - G7
     - The noise row holds the window and clamp terms only, while the
       follower and sampling array add 116 to 161 uV.
     - minor
     - The row stays as the specification gives it, and the datasheet and the
       model bench give the whole output noise.
     - Bench ``model`` (noise breakdown); the datasheet's noise table.

Switched-cascode steering
-------------------------

The PMOS steering devices conduct as cascodes during the window. Their gate
line falls to VBP_STEER, which a resistor and a dense PMOS diode in camis_bias
place one return-source Vdsat below the return resistor's drop, so the return
source sits just in saturation and the hold node's swing lands on the cascode.
Each steering line has its own output inverter in camis_steer on VDDA, fed by
the phase generator's predrivers, and the PMOS lines' pull-downs return to
VBP_STEER. A 120 uA sink in two equal halves and 4 pF hold that line against
the charge that each falling PMOS line dumps into it. The NMOS steering stays a 3 um triode switch,
because wider devices join the hold node to VREF through a large,
voltage-dependent path while both devices of a side overlap at the window's
end.

Both stacks at a full-scale hold give this budget, in mV. The figures are the
transfer bench's budget_* figures with the hold nodes pinned at their
end-of-window swing (``signoff sim signoff/camis.toml transfer``, commit
fc2f072, core extracted). The pinned swing is the one the MIM alone would
reach, a few percent above the real one, so the cascode figures are a little
pessimistic. fs_hot_high is fs at 1.62 V, 85 C with res and cap high.

.. list-table::
   :header-rows: 1

   * - Element
     - ss_low
     - sf_cold_low
     - fs_hot_high
   * - VDDA
     - 1620
     - 1620
     - 1620
   * - return resistor
     - 141
     - 139
     - 209
   * - return source, Vds (Vdsat)
     - 109 (69)
     - 87 (67)
     - 147 (110)
   * - PMOS steering cascode, Vds (Vdsat)
     - 56 (66)
     - 93 (60)
     - 45 (100)
   * - hold node, high side
     - 1315
     - 1301
     - 1219
   * - hold node, low side
     - 799
     - 787
     - 932
   * - NMOS steering, triode drop
     - 45
     - 21
     - 95
   * - pair, Vds (Vdsat)
     - 134 (61)
     - 140 (60)
     - 86 (93)
   * - tail cascode, Vds (Vdsat)
     - 391 (58)
     - 411 (57)
     - 447 (87)
   * - tail source, Vds (Vdsat)
     - 130 (77)
     - 116 (77)
     - 163 (114)
   * - tail resistor
     - 99
     - 99
     - 141

The millivolts the cascode needs came from these places, each with its cost.

- The switched cascode replaces a triode drop of about 30 mV, so it costs only
  its Vdsat less that drop, about 35 mV at -40 C.
- VREF stays at 1.08 V. At 1.05 V the PMOS stack gained 30 mV in the static
  bench, but the pair lost the same and its share rose from 0.25% to 0.28%.
- The return resistor's drop stays at 0.18 V at tt. A drop of 0.12 V would
  free 30 mV at ss_low and 60 mV at tt, but the return sources' noise would
  rise by half and the noise row at tt, 237 uV against 250 uV before the
  change, would not hold.
- The cascodes are 40 um wide, with a Vdsat of 60 to 66 mV at -40 C. At 80 um
  they would save about 10 mV for twice the charge on VBP_STEER.
- The tail cascode keeps 330 to 360 mV above its Vdsat, set by VCMI. That slack
  could go to the pair through a lower VCMI, but once the pair has about 70 mV
  its INL stops falling, since at low passives its own modulation gives 0.18%.

At fs_hot_high the PMOS cascode and the pair are both short of saturation in
this static view, and the whole-IP figures at that crossing are in
doc/crossings.md.

The change was then reviewed by working concrete cases through it on the drawn
core's extraction, at the configured corners and at fs and ss at 1.62 V, 85 C
with high passives, on a snapshot with the steering bias diode at 7 um. The
review edited no file and ran its own copies of the benches. It found the
return sources in range at ss_low, the hold nodes inside the followers' range
(0.824 to 1.269 V at ss_low, 0.944 to 1.190 V at fs, 85 C, high passives), no
edge that leaves a return source's drain or a pair drain without a path,
start-up with a first valid hold of gain 1.046 at ss_low and 0.869 at ff,
supply current 0.301 mA at tt and noise 235.3 uV at tt and 203.3 uV at ss.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V5
     - Headroom -6.6 mV at sf_cold_low and -10.2 mV at fs_cold_low: the
       return source on the high hold node left saturation at +-400 mV while
       the PMOS cascode had 83 to 120 mV to spare. VBP_STEER sat too high
       at the cold skew corners, and the 0.15 um cascode lets the return
       source's drain move by about a twelfth of the hold swing.
     - serious
     - The bias diode is 5 um, which lowers VBP_STEER and gives the return
       source 16.4 mV at fs_cold_low and 21.2 mV at sf_cold_low in the CI
       run. A bias from a replica of the return source and longer cascodes
       were not tried.
     - Row ``headroom`` of bench ``inl`` at all six corners.
   * - V6
     - The inl bench read each device's Vdsat at the end of the run, because
       ngspice's ``reset`` drops the save list, so the PMOS cascode's margin
       came out 23 to 34 mV high.
     - serious
     - The bench gives its save list again after each ``reset``.
     - Row ``headroom``; ``tests/test_bench_counts.py`` still cuts the bench
       short and sees it fail.
   * - V7
     - At 85 C with high passives the pair and the cascode run out of room:
       at fs the headroom is -1.9 mV (pair) with 3.9 mV on the cascode, at ss
       0.7 mV, and the INL is 0.378% and 0.355% against 0.319% and 0.285%
       before the change.
     - minor
     - Not mended. The cold skew corners want VBP_STEER lower and these
       crossings want it higher, so a fixed-ratio diode cannot serve both.
     - ``make crossings`` (inl bench at fs_hot_high and ss_hot_high,
       doc/crossings.md).
   * - V8
     - Each window edge lifts VBP_STEER by 36 to 51 mV, which decays in 18 to
       31 ns, not within a few ns as the bias cell said. With 1 nF in its
       place the INL at sf_cold_low moved from 0.427% to 0.430%, so the bump
       costs about 3 mV of headroom and 0.6% of gain and no INL.
     - minor
     - The cell's comments give the bump, its decay and its cost. The bump
       later parted the first two holds of a mismatch sample at ss by
       100.54 uV, because the first window starts from the settled level.
       The bias branch now runs as two equal 60 uA halves, so the bump
       decays in about 16 ns (doc/failures.md, "First two holds apart in
       one mismatch sample").
     - Row ``pedestal_repeat_mismatch`` of bench ``pedestal``.
   * - V9
     - The overlap rows still named the crossing levels, which the phases
       bench no longer printed, so they were measured at no corner.
     - serious
     - The rows judge the overlaps in ps at five corners, each bounded on both
       sides. The PMOS overlap is timed at the middle of its swing, and the
       review found the PMOS lines crossing within 1 to 3 mV of VBP_STEER at
       the cold corners, where both cascodes still conduct.
     - Rows ``nmos_overlap`` and ``pmos_overlap`` of bench ``phases``.
   * - V10
     - The window rows ran at tt, ss and ff only. At fs_cold_low the window
       skew was 70.6 ps and the width 39.896 ns.
     - minor
     - The window and overlap rows run at sf_cold_low and fs_cold_low too.
       The phases bench now runs the whole IP, so each steering line carries
       its real gates, and the hold lines' predrivers work at low fanout with
       the stage counts of the NMOS and PMOS paths evened by a buffer. The
       worst skew is 42.1 ps at ss and the windows are 39.939 to 40.072 ns
       long (doc/failures.md, "Window skew and width at the skew corners").
     - Rows ``window_skew`` and ``window_width`` of bench ``phases`` at tt,
       ss, ff, sf_cold_low and fs_cold_low.
   * - V11
     - The steering lines' output inverters see 2.020 V gate to drain at tt,
       -40 C, 1.98 V and 2.008 V at ff, as each line overshoots VDDA by about
       0.1 V.
     - minor
     - Not mended. The figure is set by the output inverters' gates, which
       the predrivers' own input edges lift up to 52 mV past VDDD, and by
       INT_NB, which INT_N lifts 23 mV past VDDA through the core. Series
       gate resistance brought it to 2.003 V at ff at best (Design failures,
       "Steering driver oxide stress").
     - Rows ``steering_driver_stress`` and ``steering_driver_stress_cold`` of
       bench ``phases``, open.
   * - V12
     - The startup bench does not follow VBP_STEER, which each window bumps.
     - minor
     - Not mended. The first valid hold's gain, which needs VBP_STEER, is
       held at ss_low and ff.
     - Row ``startup_gain``.
   * - V13
     - ``signoff/pending`` listed the INL at sf_cold_low as missed and an old
       steering-dip figure.
     - minor
     - The list gives this design's figures.
     - ``signoff/pending``.

Room for the PMOS stack at 85 C
-------------------------------

Both stacks at a full-scale hold give this budget, in mV, read from the inl
bench's own end-of-window levels rather than from a pinned swing. The figures
are the budget_* figures that the inl bench prints at +400 mV, 0.5 ns before
the window closes, from a copy of it that runs only the two full-scale levels
(core extracted, the design of commit 4f69d6b). HOLDP is the high node and the
INP side carries the NMOS column. The tail cascode binds at -400 mV, where its
own input is lowest, so the last two rows give the least margins over both
levels.

.. list-table::
   :header-rows: 1

   * - Element
     - ss_low
     - fs_cold_low
     - ss, 85 C, low
     - fs, 85 C, low
   * - VDDA
     - 1620
     - 1620
     - 1620
     - 1620
   * - return resistor
     - 141
     - 143
     - 154
     - 156
   * - return source, Vds (Vdsat)
     - 115 (69)
     - 101 (82)
     - 162 (97)
     - 155 (110)
   * - PMOS steering cascode, Vds (Vdsat)
     - 92 (63)
     - 104 (63)
     - 49 (95)
     - 49 (97)
   * - high hold node
     - 1271
     - 1271
     - 1255
     - 1259
   * - low hold node
     - 837
     - 842
     - 866
     - 873
   * - NMOS steering
     - 59
     - 72
     - 63
     - 69
   * - pair, Vds (Vdsat)
     - 157 (61)
     - 141 (60)
     - 157 (92)
     - 148 (91)
   * - tail cascode, Vds (Vdsat)
     - 392 (58)
     - 401 (57)
     - 377 (88)
     - 387 (87)
   * - tail source, Vds (Vdsat)
     - 130 (77)
     - 130 (76)
     - 164 (114)
     - 164 (113)
   * - tail resistor
     - 99
     - 99
     - 105
     - 105
   * - tail cascode at -400 mV, margin
     - 42.8
     - 51.6
     - 7.4
     - 17.7
   * - least margin at either level
     - 24.4
     - 18.9
     - -50.0
     - -51.9

At 85 C with low passives the PMOS stack as a whole lacks only 3 mV at fs, but
VBP_STEER leaves the return source 45 to 65 mV and the cascode none. We made
six recorded attempts at VREF, VCMI, VBN_CASC and VBP_STEER (Design failures,
"Room for the PMOS stack at 85 C"). The best met the INL at both hot points,
but each broke rows at the configured corners, so none is built and this
budget still stands. The second attempt was reviewed by working concrete cases
through it on the drawn core's extraction, with the review's own copies of the
benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - INL 0.450% at ss_low and 0.449% at fs_cold_low against the project's
       0.4%, from 0.361% and 0.320%. VCMI stood 11 mV higher at ss_low rather
       than lower, so the pair's least margin fell from 94 to 47 mV. With
       the input common mode moved 46 mV lower the INL was 0.425%.
     - serious
     - Not built. A later attempt with the full resistor tracking gave
       0.402%.
     - Row ``inl_margin`` of bench ``inl``.
   * - W2
     - follower_gain 0.873 against 0.9 at ss at the new 0.74 V end of the
       follower's range, where the lowest hold level seen was 0.778 V.
     - serious
     - Not built. The follower's range stays 0.8 to 1.38 V with VREF at
       1.08 V.
     - Row ``follower_gain`` of bench ``buffer``.
   * - W3
     - VREF's DC load rose from 0.83 to 1.55 uA to 4.9 to 8.3 uA with the
       lower-resistance VCMI divider, and the documents still gave the old
       load.
     - serious
     - Not built.
     - The datasheet's port table.
   * - W4
     - At ss the VBP_STEER sink's cascode was 48.8 mV into triode and the
       sink 6.0 mV above its Vdsat, with VBP_STEER at 0.241 V.
     - minor
     - Not built. No row judges the sink.
     - None.
   * - W5
     - At +-440 mV the pair leaves saturation at fs and ss, 1.62 V, 85 C with
       high passives (-4.4 and -1.7 mV).
     - minor
     - Not built.
     - None, since the inl bench stops at +-400 mV.
   * - W6
     - The return source at ff, 1.62 V, -40 C with low passives stays 3.2 mV
       short.
     - minor
     - Not built.
     - ``crossing_headroom`` in ``signoff/pending``.

The review found sound the headroom at every configured corner and hot point
it ran (least 10.6 mV, at fs, 85 C with high passives), the hot INL (0.344%
and 0.375%), start-up with a first valid hold of gain 1.048 at ss_low and
0.880 at ff, noise 235.2 uV at tt, the clamp's settling and stress, and all
thirteen booster rows at ss. It did not run the trim, the phases bench or the
INL at tt and ff.

Review of the switched-cascode steering
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At fs, 1.62 V, 85 C with low passives the PMOS stack has no room for
       any VBP_STEER.
     - serious
     - Not mended. The budget above is taken at the inl bench's own levels,
       and six attempts are recorded (Design failures, "Room for the PMOS
       stack at 85 C").
     - Rows ``inl_hot``, ``inl_margin_hot`` and ``headroom_hot`` of bench
       ``inl``, open.
   * - H2
     - CI judged no hot point at 1.62 V, with six configured corners.
     - serious
     - Five corners, with sf_cold_low among the crossings of ``make
       crossings``. The inl bench runs at 85 C on ss_low and fs_cold_low for
       the hot rows. The crossings ran in full on commit acf8d8d, each row
       judged at the crossing alone, and every miss is in signoff/pending.
     - Rows ``inl_hot``, ``inl_margin_hot`` and ``headroom_hot``.
   * - H3
     - The boot capacitor fault took 19 of CI's 42 minutes on model_gain.
     - minor
     - The fault is aimed at the booster's own row gate_boost, and the
       swapped steering fault at the droop row, so the faults take 53 s. The
       windowed benches end 3.8 ns after the hold they read, which leaves
       every figure as it was. The clean-clone CI run at commit acf8d8d took
       34 minutes, and at commit f149c1f 30 minutes with nothing else
       running.
     - The faults' entries in ``signoff/camis.toml`` and their time in the
       CI log.
   * - H4
     - The pair's own share sets the INL and grows where the resistor is low.
     - minor
     - Not mended.
     - Row ``inl`` at ss_low.
   * - H5
     - The phases bench loaded the NMOS lines with 90 fF.
     - minor
     - The bench runs the whole IP, so each line carries its real gates
       (row V10).
     - Rows ``window_skew`` and ``window_width`` of bench ``phases``.
   * - H6
     - Nothing covered VDDD below VDDA.
     - minor
     - VDDD may stand 50 mV from VDDA either way. The PMOS lines'
       pull-downs were resized so that INT_P_PRE carries less load, and the
       phases bench gives a split skew of 48.8 ps and a split PMOS overlap of
       4.5 ps (Design failures, "VDDD apart from VDDA").
     - Rows ``window_skew_supply_split``, ``nmos_overlap_supply_split``,
       ``pmos_overlap_supply_split`` and ``steering_bias_supply_split``.
   * - H7
     - The steering drivers' oxide stress had no row.
     - minor
     - The rows exist and miss at 2.018 and 2.031 V after three attempts
       (row V11).
     - Rows ``steering_driver_stress`` and ``steering_driver_stress_cold``.
   * - H8
     - The budget's pinned swing, the headroom row's description, row G4's
       junction figure and the README's CI time.
     - minor
     - The budget above is at the real levels, and the headroom rows name
       the PMOS cascodes. Row G4 gives the 36.3 fF that ``make layout``
       writes, and the README quotes the time of the CI run it names.
     - Rows ``headroom`` and ``headroom_hot``.
   * - H9
     - The droop rose fourfold with the switched cascodes.
     - minor
     - Not mended. The charge is the return drains' settling after the
       window, coupled through 12.5 fF of extracted wiring to each hold node,
       and not leakage (Design failures, "Droop fourfold with the
       switched-cascode steering"). The mend is in the drawn core's routing.
     - Row ``core_droop`` of signoff/camis_core.toml.
   * - H10
     - After a 10 ns supply ramp the first holds that HOLD flags are wrong,
       and supply_current leaves out IREF and the standard cells' capacitance.
     - minor
     - The datasheet states the start-up condition and what supply_current
       counts.
     - Datasheet and README.
