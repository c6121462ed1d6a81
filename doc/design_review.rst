Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases
through it by calculation. A second reading of the plan and the specification added the cases R2-1 to
R2-3. The changes made while building the first cut (the reset state, the VCM divider, the reset
switches, the make delay of the drivers and the comparator clock) went to a fresh reviewer, who added
R3-1 to R3-7, working them by calculation and two block benches at fast_hot. The first cut itself was
then reviewed, by reading it, driving the controller against an independent behavioural reference, and
converting inputs that its benches never used, which added R4-1 to R4-5. The changes made while
repairing those findings and drawing the array (the reset booster charged from VREF with wider reset
switches, the drawn ``cdac_half`` with its trim tabs, and the kit inverters of the bench harness) went
to a fresh reviewer, who worked them by calculation, Magic extractions of the drawn array with one
layer moved, and three block decks of ``vcm_reset``, and added R5-1 and R5-2. Every finding below
held. R5-1 rests on the reviewer's extractions, which were not repeated; R5-2 was repeated with the
vcm_startup bench. The built converter was then read and run again, at eight further code centres and
with a behavioural charge model of both roles kept apart from the project, and the two-LSB mode that
answers it went to a fresh reviewer with a copy of the controller's pattern logic, which gave R6-1 to
R6-6. R6-7 was found by the model's bank-error table while building that mode. The drawn comparator
and switch, the changed comparator tail, the joined fingers of their netlists, the mirrored array
feeds and the new static measurements went to a fresh reviewer, who read them and ran small decks of
the kit's device with fingers apart and joined, which gave R7-1 to R7-5. The fix column says what was changed, or that nothing is changed yet. The last
column says what covers it today; "later" means the part that covers it is not built yet and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With VCM at 0.5 V and a lowering MSB step a top plate sits near -0.07 V, and an NMOS reset
       switch with its gate at 0 V conducts in subthreshold: 10 to 17 LSB of droop in slow mode at
       fast_hot.
     - blocks eight_fast_all
     - The MSB step raises bank A of the lower half, VCM = 0.75 VREF, NMOS comparator inputs, and a
       bootstrapped NMOS reset switch, so every plate stays within 0.15 to 1.15 V.
     - ``make hold`` at tt and fast_hot in both modes (codes 51, 511, 512, 972); ``make reset_leak`` at
       fast_hot. eight_slow at fast_hot: later.
   * - DR-2
     - The bench's LSB was 1.95 mV against the converter's VREF/512, so a perfect converter erred by
       1 LSB at 0.9 of full scale.
     - blocks eight_fast_typ
     - ideal = floor(Vd 512/VREF + 512), inputs at code centres, static budget 0.95 LSB.
     - ``tests/test_eight_point_error.py`` (ideal quantiser gives 0, a gain of 1.0016 gives 1 LSB at
       both ends, worst found in both orders, missing or garbled input fails); eight_fast and
       eight_slow at tt.
   * - DR-3
     - Cycles 15 and 16 moved the D0 unit, which compares against a threshold off by exactly the
       bank error being measured: a new 0.5 LSB error near mid-scale and no INL gain.
     - costs the technique
     - Cycle 15 compares in the swapped image of the D0 decision state, cycle 16 in the swapped image
       of the state in which the far edge of C was decided.
     - ``tests/test_rtl_swap.py``: the RTL against independent conversions in both roles on a charge
       model, skews of 0.4 unit a half, inputs within 2 LSB of 0, 128, 256 and 384 of both signs.
       The 56 listed misses all come from a 0.8-unit skew beyond the one-LSB correction.
       ``logic_bench`` (row of ``signoff/sar_adc.toml``) converts 11,430 inputs around the model with
       a seeded noisy comparator, mismatch seeds and skews of 0.4 unit a half, and compares 4,255 of
       them with noise-free conversions in both roles: 0 failures; the planted fault far_edge_bit
       fails it.
   * - DR-4
     - A per-group ratio budget lets msb_delta reach 1.02 LSB, and the kit's rules force bottom-plate
       wires past the top net.
     - blocks swap_levels
     - Budget the bank sums (0.2 unit) and each group pair (0.1 unit); route A and B feeds as mirror
       images.
     - ``benches/array/swap_levels.sp`` prints the bank sums and each pair's difference beside
       msb_delta_lsb, with tests that add 0.2 unit to either bank, and is judged on the extracted
       array. ``benches/array/bank_sums.sp`` (row bank_sum_difference of ``signoff/cdac_half.toml``)
       gives each group's capacitance to the top plate. The planted layout fault b8_centre_feed
       fails both rows.
   * - DR-5
     - If reset holds the sequencer in track the bootstrap capacitor never charges and the first
       conversion gives mid-scale whatever the input.
     - silent
     - Reset is the park state with SAMPLE low and the drivers on. RST_TOP is low in reset, so the top-plate booster charges (design notes).
     - eight_fast and eight_slow start from zero node voltages with ramped supplies and count the
       first conversion. logic_reset (Icarus) requires every output known, SAMPLE and RST_TOP low,
       the drivers on and every plate at VREF in reset, also when reset is asserted mid-conversion.
   * - DR-7
     - Drivers releasing as SAMPLE rises put up to 2.29 V across a sampling switch, and an overlap
       shorts VIN to a driver.
     - reliability
     - Cycle 1 parks every plate at VREF, the drivers release at its falling edge and SAMPLE rises a
       half cycle later. At cycle 4 the drivers' own make delay (about 2 ns) follows SAMPLE falling.
     - ``tests/test_rtl_swap.py`` counts any overlap of SAMPLE and DRV_EN; the make and break delays of
       cdac_driver and the peak device voltage of bootstrap_switch are in the design notes.
   * - DR-8
     - The CI budget did not close with the agree row and a ramped offset search.
     - margin
     - Binary-search offset bench, agree budgeted at its own transistor run.
     - CPU times of every deck and the CI wall time in the design notes.
   * - DR-9
     - TSTEP-limited steps push eight_slow past its run limit.
     - margin
     - TMAX of 1 ns fast and 5 ns slow, saved nodes limited to those measured.
     - CPU time and timepoints of both decks in the design notes.
   * - DR-6, DR-10
     - FLAG on a fifth of conversions from comparator noise; the inl_gain stretch row out of reach
       with the kit's matching.
     - minor
     - None to the sequence, as specified.
     - model_fast and model_slow print the FLAG rate per corner (3.4 to 6.8% fast, 2.2 to 4.8% slow,
       with the comparator's 0.07 to 0.23 mV of noise, not the 0.7 mV of the plan). model_inl gives
       a median peak-INL gain of 0.0035 LSB, and the datasheet gives the reason.
   * - R2-1
     - A PMOS top-plate switch with its gate at 1.08 V is forward-biased in subthreshold when a plate
       sits at 1.13 V in slow mode at ff and 125 C, where no row looks: 2 to 6 LSB in one cycle.
     - blocks eight_slow at corners
     - The reset switch is a bootstrapped NMOS, whose off state does not depend on VDD.
     - ``make reset_leak`` at fast_hot; ``make hold`` in slow mode at ff, 125 C, 1.08 and 1.32 V.
   * - R2-2
     - With bank A wired in reversed order the swapped comparisons use wrong weights, yet the eight
       points, agree and the logic bench can all pass, because C' is only C-1, C or C+1.
     - costs the technique, silent
     - Transistor conversions with a known capacitor added to bank A, then to bank B, at inputs where
       C' must differ from C, requiring FLAG low and the calculated S.
     - Bank A: the row swap_acts (one unit on group a8, C' one above and one below C) and the row
       dac_weights with the planted fault ``reversed_bank_a``. Bank B's wiring: dac_weights, which
       weighs every group of both banks of both halves through its own control line.
   * - R2-3
     - A two-cycle reset leaves VCM near 0.2 V after power-up, because the divider and its decoupling
       have a time constant of microseconds, and plates then go below VSS.
     - silent
     - A minimum reset time after VDD and VREF are valid, derived from the VCM time constant, in
       addition to the two cycles.
     - eight_fast and eight_slow hold RST_N low for exactly that minimum after the supply ramp.
   * - R3-1
     - A reset with every plate driven to VREF leaves each floating top plate at VCM + 0.96 (VREF -
       VIN), 1.61 V for VINP = 0.1 V, as a DC level across the off reset switch and the comparator
       input pair, 36 mV under the 1.65 V limit.
     - margin
     - The reset pattern is the start pattern (bank A at VSS, bank B at VREF), so the plates float
       within 0.17 to 1.13 V. The first park still drives every plate to VREF before tracking.
     - logic_reset checks the start pattern in reset. reset_midconversion at fast_hot: the plates
       reach 1.51 V, the comparator's input pair 1.15 V from gate to source or drain.
   * - R3-2
     - vcm_startup held RST_TOP high through reset, the state that the first cut had dropped, so its
       first-conversion figures showed a failure that the design no longer has.
     - silent
     - The bench now holds RST_TOP low until the first park.
     - vcm_startup at slow_cold and fast_hot (design notes).
   * - R3-3
     - The bottom plates fall 0.9 V within tens of ps at track start while the reset switch holds the
       top plate through about 3 ns, so a plate dips to -0.06 V under a gate at VCM + VDD: 1.92 V gate
       to plate at fast_hot (track_stress).
     - reliability
     - The reset booster is charged from VREF, so the gate stands about 0.8 V above VCM, and the
       switches are 1.6 um wide. On the controller's order the fall at track start gave 1.90 V before
       the fix and gives at most 1.49 V now (design notes).
     - track_stress as the row switch_stress, at every corner.
   * - R3-4
     - The sampling switches, their booster and the reset switches see 2.18, 2.18 and 1.91 V from gate
       to bulk at fast_hot, above the plan's 1.65 V across any two terminals.
     - minor
     - None to the circuit: with a channel formed, the oxide sees about VDD. The limit is read as gate
       to channel, gate to source and drain, and junction voltages, and the gate-to-bulk figures are
       recorded here.
     - The first track_stress printed them; the row switch_stress holds gate to source and drain.
   * - R3-5
     - VREF applied before VDD forward-biases the p+ to n-well junctions of the 36 driver PMOS, about
       30 mA from a 10 ohm reference.
     - minor
     - Power-up rule in the README (VDD first, VREF at most VDD + 0.3 V).
     - vref_first_startup: 4.9 mA (tt) and 12.8 mA (fast_hot) into the wells with VDD at 0 V, none
       with VREF 0.3 V above VDD.
   * - R3-6
     - A glitch on RST_N aborts the conversion and clears DOUT, which then reads as code 0.
     - minor
     - The README requires a glitch-free RST_N and reads results only with EOC.
     - logic_reset asserts reset mid-conversion and checks the park state.
   * - R3-7
     - FAST raised with the clock mid-conversion leaves the slow-mode comparator running at 16 MHz for
       the rest of that conversion, undecided at slow_cold.
     - minor
     - The README allows FAST and clock changes only while RST_N is low.
     - none beyond the rule
   * - R4-1
     - vcm_startup and track_stress opened the top plates a cycle late, after the drivers had made the
       start pattern, and vcm_startup held bank A at VREF in reset.
     - silent
     - The block benches take their edges from ``benches/controller/controller_timing.inc`` and their bank
       patterns from ``benches/controller/controller_drive.py``, both held to the controller in Icarus.
     - ``tests/test_controller_timing.py``, ``tests/test_controller_drive.py``; vcm_startup prints both
       plates at the sampling instant.
   * - R4-2
     - The hold bench read the comparator's state, not droop, and never held the D9 levels.
     - silent
     - Both reads just before a rising edge on the start pattern, 13 cycles apart, with the D9 cycle
       in the window; droop per microsecond and over the longest hold.
     - ``make hold`` at tt and fast_hot in both modes, slow mode at ff, 125 C, 1.08 and 1.32 V; a
       known leak checks it (design notes).
   * - R4-3
     - Every transistor bench converted code centres with ideal capacitors, where C' = C, so bank A
       wired in reversed order at the top level passed them all.
     - costs the technique, silent
     - The row dac_weights weighs every group of each bank of each half on the top level; the row
       swap_acts converts with one kit unit added to group a8 of the p half, at inputs where C' is
       C - 1 and C + 1.
     - dac_weights and swap_acts at tt; the planted fault ``reversed_bank_a`` fails dac_weights.
   * - R4-4
     - The logic drives gates inside the macro from VDDD while they run from VDD, with no level
       shifting.
     - minor
     - README rule: VDDD at most 0.24 V below VDD and never above it. With VDDD at 1.08 V and VDD at
       1.32 V all eight codes convert exactly at fast_hot, but VDD draws about 14 uA more in reset.
     - ``make eight_split CORNER=fast_hot`` (design notes).
   * - R4-5
     - ``.ci/run`` called pip on the interpreter first on PATH, which a distribution refuses.
     - minor, set-up
     - ``.ci/run`` installs python3-venv where it is missing and puts pytest and numpy into a virtual
       environment under ``build/``.
     - The clean-clone run of ``.ci/run`` with an empty HOME.
   * - R5-1
     - In every row of ``cdac_half`` the feeds of bank A lie below the row's centre line and those of
       bank B above it, and the turn of the upper half maps one onto the other, so the turn cancels
       gradients but not a shift of one mask. With TopMetal1 drawn 50 nm higher, Magic gives
       sum A - sum B = -0.093 unit (-0.182 unit at 100 nm, +0.093 unit at 50 nm lower, 0.0007 unit
       for 50 nm in x). The 0.2-unit bank-sum budget is spent at about 0.11 um of misalignment, and the
       rows read only the nominal drawing.
     - minor (the swap averages it away; FLAG-marked codes and SWAP_EN low carry it)
     - The right half of every row is mirrored about the row's centre line after the turn, so each bank
       has as many feeds above its row centres as below them; the script's pattern check refuses a bank
       or a pair of groups out of that balance. Mirroring the upper rows instead left -0.119 unit on
       the nominal drawing.
     - ``tests/test_mask_shift.py``: topmetal1 moved 50 nm up and down gives -0.0029 and +0.0010 unit
       (within 0.01 unit; the test holds 0.05 unit).
   * - R5-2
     - The reset switches' gate drive now follows VREF. At slow_cold the stack is 3.6 kohm at the
       0.83 V boost of VREF 1.0 V, but 12 kohm at 0.69 V and 33 kohm at 0.63 V, and a deck of
       ``vcm_reset`` with ideal bottom plates left the two top plates 834 uV (0.55 LSB) apart at
       VREF 0.8 V, against 2.2 uV at 0.9 V. The README gave no VREF range.
     - set-up
     - README rule: VREF from 0.9 to 1.0 V. vcm_startup at slow_cold leaves the top plates 0.2 uV,
       83 uV and 87 mV apart at the first sampling instant with VREF at 1.0, 0.9 and 0.8 V.
     - ``vcm_startup`` at slow_cold with VREF 1.0, 0.9 and 0.8 V (design notes).
   * - R6-1
     - A bank error widens the bin of one code beyond one D0 unit and moves the swapped transition
       into it. Inputs in the far part of that bin fail the check of cycle 14, so FLAG rises and
       S = 2C in the very conversions where C' differs from C. The median peak-INL gain was 0.0035 LSB
       where the average of both roles gives about 0.1 LSB, and the stated cause (peak INL at
       transitions that both roles share) was not the cause. The same check under comparator noise
       gives the 3 to 7% FLAG rate.
     - costs the technique
     - The two-LSB mode (pin CORR2), in which the check only marks an input beyond either end. The
       sixteen-cycle mode stays as specified. model_inl at tt, 32 ramp points an LSB: median peak-INL
       gain 0.014 LSB with CORR2 low and 0.101 LSB with CORR2 high; FLAG rate on the sine near Nyquist
       4.8% against 0 in fast mode.
     - model_fast, model_slow and model_inl in three settings (SWAP_EN low, CORR2 low, CORR2 high);
       rows ``flag_rate_corr2`` and ``inl_gain_corr2``; the reason of ``stretch_inl_gain`` on
       ``signoff/pending``.
   * - R6-2
     - Bank A 1.5 units heavy in both halves moves the roles about three codes apart. An input at
       +2.2 LSB gives C = 512 and, read as far as three comparisons reach, C' = 514, so S = 1026 where
       the swapped DAC's own code gives 1027, with FLAG low, in 16% of the span.
     - silent wrong code beyond the reach
     - C' is held at C + 2 or C - 2 without FLAG, and the reach is stated: an error common to both
       halves moves the roles apart by twice its size, so the mode corrects up to 1 unit a half, the
       one-LSB mode up to 0.5 unit. Saturated conversions are counted.
     - ``tests/test_rtl_swap.py`` (the RTL against both roles on a charge model, skews to 1.5 units a
       half); logic_bench (219 saturated conversions, all with 1.5 units on both halves); model_inl's
       bank-error table (49% saturated at 1.5 units on both halves, none at 1 unit on one half).
   * - R6-3
     - At the kit's matching |C' - C| = 2 occurs about once in 300,000 conversions, so a cycle 17 that
       compared one transition too far out would pass model_inl, the FLAG rate and a logic bench with
       0.4-unit skews.
     - costs the evidence
     - Bank errors of 1.0 and 1.5 units of both signs on group A8 of one half and of both halves in
       the logic bench and the model, the C +- 2 and saturated conversions counted, and a transistor
       run with two kit units on A8 of the P half.
     - logic_bench (2,340 conversions at C +- 2; the planted fault ``extra_edge_off_by_one`` gives
       2,287 failures); ``swap_acts_corr2`` at tt (C' = C + 2 and C - 2, 0 mismatches; one and no
       added unit give 2 mismatches, ``make swap_acts_corr2_one_unit_check``).
   * - R6-4
     - Rows 4 and 5 of the specification say schematic, but once the comparator is drawn and has its
       layout key, cmp_noise and cmp_offset simulate its extracted netlist.
     - blocks a row's wording
     - The locked rows now read "the comparator as the converter simulates it", schematic until drawn
       and extracted after, with the same limits. The datasheet is to keep the last schematic figures
       beside the extracted ones.
     - ``signoff lock``; cmp_noise and cmp_offset on the extracted comparator in CI, its last schematic
       figures beside them in the datasheet.
   * - R6-5
     - A systematic comparator offset of 0.5 mV is 0.26 LSB against the 0.2 LSB of offset in the
       static budget, which then sums to 1.01 LSB against the 1 LSB row.
     - margin
     - The drawn comparator's systematic offset is held to 0.3 mV (0.15 LSB) in both modes.
     - systematic_offset in ``signoff/comparator.toml``: 0.0078 mV in both modes at tt, and the planted
       fault intn_track_to_edge caught at 1.02 mV.
   * - R6-6
     - With C = 1022 and the input above the swapped transitions into 1022 and 1023, cycle 17 asks for
       the one into 1024. C + 2 has no set bit, the edge state becomes the D9 state, and the converter
       gives S = 2046 in place of 2045; the mirror case at C = 1 gives 0 in place of 1.
     - minor
     - At C = 1022 above the transition into 1023, C' = 1023, and at C = 1 below the one into 1, C' = 0,
       with no comparison. The DAC then holds.
     - logic_bench at both ends of the range (codes 0, 1, 2, 1021, 1022 and 1023, inputs beyond both
       ends, D0 units of both banks 1.5 units heavy): 13 conversions held at an end, 0 failures.
   * - R6-7
     - A light MSB group makes the swapped role non-monotonic at its D8 transitions, where A8 acts as
       the 128-unit group. With A8 1.0 unit light in both halves, at the edge of the reach, two of
       32,641 ramp conversions (inputs 255.0 and 768.0 LSB) give C' = C where the swapped search gives
       C + 2, with FLAG low; at 1.5 units light in both halves 34 do, and at 1.5 units light in one half
       5 near 254.8 LSB. The output is then 1 LSB off.
     - minor (10 sigma of the kit's matching of a 128-unit group)
     - None. The reach is stated as below 1 unit a half, and the datasheet's error table lists these
       conversions as missed.
     - model_inl's bank-error table at tt.
   * - R7-1
     - The converter's netlists joined Magic's fingers as one device of ng fingers with summed widths.
       The kit's card divides the fringe capacitance by ng, so sixteen 1.2 um fingers lost 18.5% of
       their gate capacitance (38.6 against 31.5 fF), and the comparator integrated in 7.55 ns
       against 7.70 ns on Magic's netlist, which its own configuration judges.
     - margin
     - Fingers are joined as m copies of one finger with the mean areas, which the kit repeats
       exactly; only fingers of equal width are joined.
     - cmp_noise and decision_time at tt give Magic's 7.70 ns, 0.128 mV and 8.90 ns;
       ``tests/test_merge_fingers.py``.
   * - R7-2
     - A continuation line after a dropped dummy (``+ m=4``) was left under the joined device, and a
       0.15 um finger on the same nets joined 1.2 um ones with a mean width.
     - minor (Magic's netlists hold neither today)
     - The joining refuses continuation lines and devices that already have several fingers, and
       keeps the width in its key.
     - ``tests/test_merge_fingers.py`` with both cases.
   * - R7-3
     - switch_stress.py groups devices by their schematic names, and extracted netlists name them X0,
       X1 and so on, so the per-group lines vanish on the drawn blocks and every sampling switch
       counts as a booster.
     - minor (the row reads the worst of all devices)
     - None yet.
     - later (``switch_stress_groups`` on ``signoff/pending``).
   * - R7-4
     - The drawings import ``scripts/kit_layers.py``, on which the Makefile's rules did not depend, so
       a changed layer left an old GDS and joined netlist that still match the schematic.
     - minor
     - The three GDS rules and the pictures depend on it.
     - ``make -n merged`` after touching it.
   * - R7-5
     - sampling_kick's figures (0.82 uV differential, 0.18 mV common mode) come from before the tail
       change, which moves the tail's channel charge onto the input pair's common source.
     - minor
     - None yet; the datasheet names the run that made them.
     - later: sampling_kick on the extracted comparator at tt and fast_hot.

