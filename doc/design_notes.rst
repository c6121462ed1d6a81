Design notes
============

Failures met while building the first cut, each with its cause and fix. All figures come from the
schematic with estimated wire loads. Where a figure names a bench of the project, it comes from that
bench at the corner given. The others (the driver's make and release delays, the comparator's leakage,
offset and hysteresis figures) come from single-block decks that were used only while designing
and were not kept in the project.

Conversion logic in ngspice
---------------------------

ngspice took verilator options as its own
   ``ngspice vlnggen --top-module ...`` failed, because ngspice parses the options on its command
   line before the script sees them. The Makefile passes only the two source files; the wrapper is
   the one top module.

Controller outputs above bit 31 aliased lower bits
   With one 53-bit output vector, DOUT, DHALF, FLAG and EOC copied bits 17 to 20 of the DAC pattern.
   The Verilator shim of d_cosim reads each output bit through ``1 << i`` on an int. The wrapper now
   has three output vectors of at most 18 bits (status, dac_p, dac_n), and the Makefile refuses a
   build in which vlnggen orders them differently.

Icarus refused the test bench
   Unpacked array parameters are not supported by Icarus 13. The group sizes became a function.

Reset and start-up
------------------

First conversion sampled with an uncharged top-plate booster
   Reset held RST_TOP high, so the booster of the top-plate reset switches never saw RST_TOP low
   before the first sampling. Its gate drive was 0.24 V at slow_cold and the top plates sat 347 mV off
   VCM at tt (vcm_startup). Reset now holds RST_TOP low, with SAMPLE low and the drivers parking every
   plate at VREF, so both boosters charge during reset. The first park cycle then resets the plates.

VCM far from its level after a short reset
   A one-conversion run with 0.7 us of reset sampled with VCM at 0.36 V. The top plates went to
   -0.40 V during the search (tt, eight-point deck cut to one conversion), as the second reading of
   the plan predicted. The code was still right at tt, but the plate sits where the off reset switch
   leaks. RST_N must stay low for 3 us after VDD and VREF are valid (below).

VCM slow and low
   The first divider (four 100 kohm rppd, 2.6 uW) with 36 pF of NMOS decoupling had a time constant of
   2.7 us, so 8.5 us to come within 20 mV at slow_cold, and gate leakage of the decoupling through
   75 kohm held VCM 37 mV low at fast_hot. The divider is now four 25 kohm meanders, about 10 uW. Its
   time constant is 0.65 us at tt and 0.72 us at slow_cold, and VCM comes within 20 mV in 1.8 us (tt)
   and 2.0 us (slow_cold) from the end of the supply ramp (vcm_startup). The minimum reset time of
   3 us follows from the slow_cold figure. With RST_TOP low through reset, the first park drives the
   reset gates to 0.96 V above VCM at slow_cold and 1.12 V at fast_hot, as in every later conversion.
   At slow_cold the top plates still sit 55 mV above VCM when they open, in both the first and later
   conversions; the offset is common to both plates and is not understood yet (vcm_startup). The budget of the plan gave the divider 3 uW, which the
   power rows (300 and 60 uW) leave ample room for.

Comparator
----------

Latch resting at its metastable point for a whole slow phase
   In a deck with TMAX of 3 ns the latch drew 32 uA and never set its output, because ngspice's
   implicit integration damps the regeneration when the step is far longer than the latch time
   constant. Comparator decks keep TMAX at 0.1 ns around the decision (see open risks).

Offset from the SR latch
   A NOR SR latch driven straight from the StrongARM outputs loaded them with its state and gave
   -0.8 mV of systematic offset in slow mode. Inverters now sit between the latch and a NAND SR latch.

Offset hysteresis of 2.2 mV
   With a 32 uA fast tail the integration lasted 1.6 ns and the preamplifier gain at the moment the
   latch fired was only about 3.6, so kicks on the latch side counted. The tails are about four times
   smaller and the inverters are skewed high; the hysteresis is under 8 uV.

Gate tunnelling of the input pair after the decision
   The pair rested in deep triode with its drains at 0 V and drew 2.7 nA (tt) and 18 nA (fast_hot)
   from a top plate at 1.15 V. Stop devices gated by the SR-latch inputs now cut the tail once the
   decision is made. Two legs in opposite series order keep the two SR inputs equally loaded, which
   removed a further -0.055 mV of offset.

Fast-mode offset sigma of 3.05 mV
   The slow-mode integration capacitors were switched at their ground side, and the floating plate
   swung below ground and turned its switch on; 1.78 mV of the sigma did not come from the input pair.
   Transmission gates on the integration-node side replaced them, parked at VDD in fast mode so that
   the operating point converges at slow_cold. The part not from the pair is now 0.48 mV.

Aborted offset samples
   One of 30 cmp_offset samples stopped with "timestep too small" at the clock buffer with an ideal
   VDD, and another started with the SR latch metastable. The deck feeds VDD through 1 ohm and presets
   the SR latch with .ic.

No noise data
   A save list in .control dropped the outputs of the noise analysis. The noise deck saves everything.

Sampling switch and reset switch
--------------------------------

Booster capacitor's lower plate fell to -0.55 V at track start
   Charge shared into the gate load while the input device was still off. An assist NMOS (gate
   SAMPLE) now holds the lower plate near VIN, and the ground device is 3 um wide. The same assist is
   in the reset booster.

Cascode saw 1.71 V at turn-off
   Its source node sat low while the gate was still at VIN + VDD. A PMOS presets that node to VDD
   while tracking, and the cascode is 2 um wide. The booster peak is 1.51 V at fast_hot
   (track_stress).

Narrow switches are not equal in RC
   A 0.3 um NMOS has only 11% less resistance than a 0.15 um one, so the 1, 2 and 4-unit groups are
   faster than equal RC. Every group settles with a time constant near 25 ps, and A8 and B0 settle
   within 0.05 ns of each other (track).

Distortion estimate read -70 dB falsely
   490 kHz is no whole number of 1 ns steps, so the one-period DFT leaked. The input is 490.196 kHz,
   exactly 2040 steps.

``max(a, b)`` failed in .control
   The set-up defines a two-argument user function of that name. The decks use vecmax and vecmin.

Capacitor DAC and drivers
-------------------------

swap_levels never reached its operating point
   abstol of 1e-15 and vntol of 1e-8 on top of reltol of 1e-5 stalled it for over 10 minutes. Only
   reltol = 1e-5 is kept; a run takes 21 s.

Negative bank sum
   The held-charge formula had the wrong sign for the falling step. Each bank's charge is now divided
   by its own swing.

Held-charge and floating-step sums disagreed by 0.12 fF
   Charge integration is less exact than the floating steps. The held charge now sets only the total,
   and the floating steps set the split between the banks.

Driver make delay of 2.7 to 3.3 ns
   The long-channel delay stages carried too much load. Halved (0.5 by 1 um per stage), the delay is
   1.9 to 2.3 ns over the corners, after the sampling switches are off (0.3 to 0.5 ns).

Simulation time
---------------

The plan gave eight_fast 8 minutes a corner. The whole converter has about 680 PSP transistors (the
40 kit buffers between the logic and the macro alone hold 160) and 1,224 capacitor units, and
ngspice spends 3 to 5 ms an iteration on it. KLU cut a one-conversion cut of eight_fast by 11% only,
so the decks keep the default solver. The eight-point figures below are from ``signoff run`` in
``.ci/run`` on a clean clone of commit 23f736b, each deck on one core, holding RST_N low for 3 us
after the supply ramp. The block figures are from ``signoff sim`` on one core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Timepoints
     - Iterations
     - Analysis time
   * - eight_fast
     - tt
     - 82,150
     - 284,817
     - 1,296 s
   * - eight_fast
     - slow_cold
     - 80,842
     - 280,810
     - 1,302 s
   * - eight_fast
     - fast_hot
     - 82,085
     - 280,342
     - 1,274 s
   * - eight_slow
     - tt
     - 83,275
     - 277,910
     - 1,273 s
   * - cmp_noise
     - each corner
     -
     -
     - about 5 s
   * - cmp_offset
     - tt, each of 30 samples
     -
     -
     - about 10 s
   * - swap_levels
     - tt, slow_cold, fast_hot
     -
     -
     - 21 s, 31 s, 20 s
   * - hold
     - tt, each code and mode
     -
     -
     - about 50 s fast, 90 s slow

eight_slow at fast_hot was not run. The eight-point decks carry ``minutes`` of 60 and 90 in the
configuration, above the 30-minute default. The whole of ``.ci/run`` on the 8-core machine took
1,448 s (24 minutes): 2 minutes of tests, then ``signoff run`` with the four eight-point decks side by
side.

Open risks
----------

The comparator's latch can rest at its metastable point when the time step is far longer than the
latch time constant (seen with TMAX 3 ns in a comparator deck). eight_slow runs with TMAX 5 ns and
converted every code exactly at tt, but a wrong code at another corner should first be checked
against a run with a shorter TMAX.

Capacitor weights and the role swap
-----------------------------------

``dac_weights`` measures every group of both banks in both halves on the ``sar_adc`` top level, its
controls from sources through kit buffers. The supplies ramp from zero, the top plates are parked,
tracked and released on the edges of ``benches/controller_timing.inc``, and then each group rises by
one step in its own clock period and falls in the next, one half after the other. Bank A is stepped
from the start pattern and bank B from the exchanged start pattern (bank A at VREF, bank B at VSS), so
the two groups of a pair move the top plate over the same range. Each step is read before the rise,
after the rise and after the fall, which cancels a linear droop. ``benches/dac_weights.py`` scales each
half's steps to 512 units. The clock is held high, so the comparator stays precharged and never kicks
the floating top plates. The deck runs with reltol = 1e-5, because a hundredth of a unit is 19 uV on the
top plate.

.. list-table:: dac_weights, tt, schematic
   :header-rows: 1

   * - Figure
     - Result
   * - largest deviation of a group from its weight (row dac_weights, at most 0.1 unit)
     - 0.0091 unit (group nb8)
   * - largest difference within a pair
     - 0.0007 unit (pa8 against pb8)
   * - bank sum A less bank sum B, p half and n half
     - -0.0013 and 0.0000 unit
   * - CPU time, one core
     - 104 to 121 s

The 128-unit groups read about 0.009 unit heavy and the smaller groups up to 0.003 unit light. The
top plate's parasitic (comparator input pair, reset switch junctions) is not linear, and the large
steps see a little less of it. A pair moves over the same range, so its two groups agree within
0.001 unit.

Known capacitors added by bench elements (one ``cap_cmim`` unit from ``xadc.topp`` to
``xadc.plate_pa5``, and an ideal 0.47 fF from ``xadc.topn`` to ``xadc.plate_nb0``) moved the weights as
expected. The prediction takes the clean run, adds the capacitor (0.47 fF is 0.1998 of a 2.3527 fF unit,
from the bank sums of swap_levels at tt) and scales each half back to 512 units.

.. list-table:: dac_weights with known capacitors added, tt, schematic
   :header-rows: 1

   * - Group
     - Change
     - Predicted
   * - pa5
     - +0.9667
     - +0.9669
   * - pa8, pb8
     - -0.2498, -0.2493
     - -0.2495
   * - pa4
     - -0.0156
     - -0.0156
   * - nb0
     - +0.1994
     - +0.1993
   * - na8, nb8
     - -0.0499, -0.0501
     - -0.0499

The planted fault ``tests/cases/faults/reversed_bank_a.patch`` wires bank A of the p half to the DAC in
reversed order. From a scratch configuration holding only the dac_weights row and the fault,
``signoff run --only faults`` reported it caught at 127.0086 unit (244 s). ``--only faults`` on
``signoff/sar_adc.toml`` first reruns every row on the clean copy, the eight-point decks included.

``swap_acts`` runs two fast conversions of the whole converter with the logic (``benches/converter.inc``,
the harness that ``benches/eight_point.inc`` now includes; after the split, eight_fast at tt converted the
same eight codes with FLAG low and 16.485 uW in 1,135 s) and one ``cap_cmim`` unit added from
``xadc.topp`` to ``xadc.plate_pa8``. ``benches/swap_acts.py`` is a charge model of both halves with the
added unit, a top-plate parasitic of 18.5 units (the 128-unit step of dac_weights is 0.965 of ideal),
and the input common mode. It converts each input independently in each role, finds the D0-unit check,
and expects DOUT and DHALF from C + C' with FLAG low. It refuses an input within 0.25 LSB of any
threshold compared in either role, of the check, or of the swapped edges of the code, and a bench whose
inputs do not move C' both up and down. The inputs (-106.9 and +56.94 LSB) lie 0.50 LSB from every
such threshold, and the margin changes by under 0.005 LSB for a parasitic from 0 to 40 units or a
common mode from 0.5 to 0.7 V.

.. list-table:: swap_acts, tt, schematic
   :header-rows: 1

   * - Run
     - Conversion 1 (C, C', got)
     - Conversion 2 (C, C', got)
     - mismatches
     - CPU time
   * - one unit on pa8 (the row)
     - 405, 404, DOUT 404 DHALF 1 FLAG 0
     - 568, 569, DOUT 568 DHALF 1 FLAG 0
     - 0
     - 373 to 398 s
   * - same inputs without the unit
     - DOUT 405 DHALF 0 FLAG 0
     - DOUT 568 DHALF 0 FLAG 0
     - 2
     - 380 s

Without the added unit both conversions give C' = C, so the row depends on the swapped comparisons.
The first conversion after reset counts. One kit unit is used because it is exactly one unit at every
corner, and because a bank error of one unit gives the widest input window in which both roles are
0.5 LSB from their thresholds. The model also shows that with one unit on bank A's MSB group an input
within half an LSB of mid-scale raises FLAG, because the D0-unit check lands on the far side of the
shifted MSB transition, as the check is specified.

Operating point of the weight bench failed
   With the supplies at their levels from the start, the operating point failed in gmin and source
   stepping, and the transient operating point stopped with "timestep too small". The floating top
   plates and booster nodes have no DC path. The deck now ramps the supplies from zero with ``uic``
   and parks after the 3 us reset that the VCM divider needs, as the converter decks do.

First step of each half read 0.07 unit heavy
   With the clock held high the comparator's tail floats. The first rise of a top plate turned the
   input pair on and charged the tail, which did not discharge when the plate fell, so the plate
   came back 135 uV higher and pa8 read 128.03. Both A banks now rise together for one period before
   the first step, which charges the tail above every later level. pa8 then reads 128.008 and its
   excess over a flat droop fell from 131 uV to 6 uV.

Code centres left 0.12 LSB with the added unit
   With one unit added to group a8 the p half samples 513 units, and every threshold of both roles
   moves by up to 0.4 LSB. At the centres of codes 319 and 640 the model gave only 0.12 LSB of margin.
   The inputs are now placed by the model at the middle of the window of each role.

Logic supply below the analog supply
   The harness takes the logic supply from the parameter ``vddd`` (default ``vdd``), which feeds the
   logic-side sources, bridges and kit buffers. ``benches/eight_split.sp`` runs the eight points in
   fast mode at fast_hot with VDD at 1.32 V from the corner and VDDD at 1.08 V (``make eight_split
   CORNER=fast_hot``, 970 s). Every code converted exactly (51 to 972) with FLAG low. Over the last
   microsecond of reset the VDD current was 18.27 uA, against 3.97 uA with both supplies at 1.32 V
   (the same deck cut to one conversion with ``vddd`` at ``vdd``, 343 s, not kept), so the 0.24 V
   difference costs about 14.3 uA from VDD at fast_hot. The VDDD current fell from 1.83 to 1.35 uA.
   The analog gates driven from VDDD (driver slices, enable gates, the comparator's clock inverter)
   see a high level 0.24 V under their supply, and the path of the extra current was not isolated.
   Power from VDD and VREF over the eight conversions was 40.0 uW. The run at VDDD above VDD was not
   made.
