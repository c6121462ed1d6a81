Design notes
============

Failures met while building the converter, each with its cause and fix. Figures of the first cut
come from the schematic with estimated wire loads; once ``cdac_half`` was drawn, each section says
whether a figure comes from the schematic with wire loads or with the extracted half. Where a figure
names a bench of the project, it comes from that bench at the corner given. The others (the
driver's make and release delays, the comparator's leakage, offset and hysteresis figures) come from
single-block decks that were used only while designing and were not kept in the project.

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
   reset gates to 0.83 V above VCM at slow_cold and 0.77 V at fast_hot, as in every later
   conversion (vcm_startup, with the booster charged from VREF, below). An earlier vcm_startup showed
   the top plates 55 mV above VCM at slow_cold when they opened. That offset came from the bench, which
   opened the plates a cycle late, after the drivers had made the start pattern under the closed reset
   switches. On the controller's order the plates sit 0.07 mV below VCM at the sampling instant at
   slow_cold, and 0.05 mV at fast_hot (vcm_startup, first conversion after reset). VCM itself is then
   15.2 mV (tt), 12.6 mV (slow_cold) and 10.9 mV (fast_hot) below its settled level, and 5 to 6 mV in
   the second conversion, because each park and track start draws charge from the decoupling. This
   moves the common mode of both plates alike. The budget of the plan gave the divider 3 uW, which
   the power rows (300 and 60 uW) leave ample room for.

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
   while tracking, and the cascode is 2 um wide. The largest gate voltage in the booster is now
   1.50 V at fast_hot, gate to drain of the assist device at track start (track_stress on the
   controller's order, schematic).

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
   1.9 to 2.3 ns over the corners, after the sampling switches are off. The sampling gate falls to a
   tenth of VDD 0.50 ns after SAMPLE at fast_hot, 0.56 ns at tt and 0.81 ns at slow_cold (track,
   schematic), so the make edge follows it by at least 1.1 ns.

Simulation time
---------------

The plan gave eight_fast 8 minutes a corner; the first cut took 1,296 s of analysis at tt
(clean-clone CI run of commit 23f736b), and the aim since has been 12 CPU-minutes a corner on the
extracted half. That aim is not reached. With the extracted half eight_fast takes 899 s of analysis
at tt with one other run beside it and 956 to 1,195 s in CI, where up to eight runs share the
machine. It stays on ``signoff/pending`` (``eight_point_cpu_time``).

Fingers of the drawn blocks
   Magic extracts every finger of a multi-finger transistor as a device of its own, and the drawn
   comparator keeps its 16 dummies, so the switch came out with 84 devices for the schematic's 32
   and the comparator with 78 instances for 49. The device evaluations set the time of a deck, and
   eight_fast at slow_cold took 1,291 s of analysis on those netlists (83,566 timepoints, five runs
   beside it). The converter's configurations now simulate both blocks from
   ``scripts/merge_fingers.py``'s copy of Magic's netlist (``make merged``), in which the fingers of
   one transistor (same model, width, length, gate, bulk and pair of diffusion nets) are one device
   with m fingers, and the dummies, whose four terminals lie on one rail, are dropped. Every
   capacitor is kept, and signoff matches the copy to the schematic as it does Magic's. The blocks'
   own configurations judge Magic's netlists as they are.

   The first copy joined the fingers as ng fingers with widths and areas summed. A fresh review
   found that the kit's card divides the fringe capacitance by ng, so the sixteen fingers of A8's
   switch lost 18.5% of their gate capacitance (38.6 against 31.5 fF), and the comparator integrated
   in 7.55 ns against 7.70 ns on Magic's netlist. With m, which repeats a finger exactly, the
   comparator gives the same 7.70 ns, 0.128 mV of noise and 8.90 ns of decision as Magic's netlist.
   track_stress at tt took 257 s on the first copy against 285 s beside it on Magic's. The joining
   refuses continuation lines, fingers of different widths and devices that already have several
   fingers, and its tests hold each case.

Where the eight-point deck's time goes
   A one-conversion cut of eight_fast at tt (schematic with wire loads, 4.4 us) took 367 s of
   analysis on one core: 85,825 iterations over 18,913 accepted and 6,035 rejected timepoints, on
   3,769 equations. Of that, 316 s went to loading the matrix (evaluating the devices), 28 s to
   factoring it and 7 s to solving, so the time follows the number of transistors and of timepoints,
   not the size of the matrix. A faster solver can win at most the tenth spent in factoring and
   solving.

   The timepoints gather at the clock edges. In reset the deck takes about 233 points a clock period
   though no plate moves, about 57 at each edge of the clock buffer and the rest in the comparator,
   which is clocked with equal inputs and resolves slowly; with its clock held the count falls to
   170. A converting period takes about 380. Between edges the step is TMAX (1 ns). XSPICE devices
   make ngspice lower TRTOL from 7 to 1 for the whole circuit. Set back to 7 (``set xtrtol=7``) the cut
   ran in 199 s, but its power figure moved from 16.41 to 17.48 uW, so TRTOL stays at 1, and TMAX
   and RELTOL are not touched either.

   The 1,224 ``cap_cmim`` units bring one inner node each, through the kit's 55 mohm series
   resistor, which is a third of the equations. Replaced by plain capacitors for the measurement only,
   in a run beside the same deck with the kit's units, they saved 2.5% (391 against 401 s), so they
   stay as they are. The 40 kit buffers that stand for the logic's output cells were a quarter of
   the transistors. They are now kit inverters (``sg13g2_inv_1``, the output stage of
   ``sg13g2_buf_1``) behind inverting bridges, which cut the one-conversion cut from 409 to 346 s in
   runs side by side, with the same power (16.785 against 16.788 uW) and the same code.

   KLU, tried on the whole eight_fast deck at tt with the extracted half, in a run beside the same
   deck with ngspice's default solver, was slower: 977 against 899 s of analysis, because it took
   338,660 iterations over 83,907 timepoints against 285,918 over 82,563. The codes were the same
   and the power agreed to 0.7 nW, so the decks keep the default solver.

   Analysis times on this machine depend on its load by up to half: the same eight-point deck at tt
   took 961 s with two other runs beside it and 1,549 s with eight. Counts (timepoints, iterations)
   do not, and are given with every time below.

CPU time per bench
   From the clean-clone run of ``.ci/run`` on commit 3b74317 (8 cores, one ngspice thread a run, up
   to eight runs side by side), with the extracted half. For the transient decks whose log gives it,
   the time is ngspice's analysis time; for the others it is the time from the run's deck to its
   last file, which on a core of its own is its CPU time.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - Timepoints
        - Iterations
        - Time
      * - eight_fast
        - tt, slow_cold, fast_hot
        - 82,563; 81,196; 82,552
        - 285,918; 282,221; 281,323
        - 1,002 s; 956 s; 983 s (analysis)
      * - eight_slow
        - tt
        - 83,404
        - 277,701
        - 965 s (analysis)
      * - swap_acts
        - tt
        - 32,927
        - 114,033
        - 395 s (analysis)
      * - dac_weights
        - tt
        - 11,797
        - 34,911
        - 136 s (analysis)
      * - track_stress
        - tt, slow_cold, fast_hot
        - 13,589; 13,776; 13,194
        - 50,411; 52,234; 47,322
        - 210 s; 521 s; 185 s
      * - swap_levels
        - tt
        -
        -
        - 82 s
      * - cmp_noise
        - tt, slow_cold, fast_hot
        -
        -
        - 154 s; 8 s; 115 s
      * - cmp_offset
        - tt, 30 samples
        -
        -
        - 333 s (10 to 12 s a sample)
      * - fault reversed_bank_a (dac_weights)
        - tt
        - 11,945
        - 35,560
        - 151 s (analysis)
      * - fault b8_centre_feed (swap_levels)
        - tt
        -
        -
        - 89 s

   The signoff runs add up to 6,057 s for the rows and 241 s for the faults, 105 core-minutes in
   all. The same runs on commit e7408b9, with the same counts, took 7,711 s, because the machine's
   speed follows its load. cmp_noise's transient at tt and fast_hot takes several times the
   timepoints of slow_cold (6,182 rows at fast_hot against 858) around the comparator's tail-node
   jumps (then on ``signoff/pending``; the tail was changed since, see the comparator's tail node below). track_stress at slow_cold takes 10 ms an
   iteration against 4 ms at the other corners.

CI wall time
   The whole of ``.ci/run`` on that clean clone took 1,326 s (22 minutes) on 8 cores: the build, 173
   tests in 141 s, ``signoff run signoff/cdac_half.toml`` in about 12 s, the rows of
   ``signoff/sar_adc.toml`` in 1,005 s (the longest eight-point deck) and its two faults in 154 s.
   The run of commit e7408b9 took 1,530 s. On 2 cores the signoff runs would take about 53 minutes
   (6,298 core-seconds, the four eight-point decks two at a time), and the build and the tests
   (141 s on 8 cores, at most four times that on two) about 12 more, so about 65 minutes in all.
   That is an estimate from the sums above; ``.ci/run`` was not run on 2 cores.

Block benches outside CI
   From ``signoff sim`` on one core while designing, on the schematic with wire loads unless said:
   hold about 200 s a code, mode and corner; vcm_startup about 210 s at tt, 270 s at fast_hot and
   1,060 s at slow_cold (1 ns steps); track about 30 s at tt and fast_hot and 70 s at slow_cold;
   reset_midconversion about 260 s at fast_hot; vref_first_startup about 20 s a corner;
   sampling_kick about 100 s a code; sampled_distortion about 1,360 s at fast_hot and about 1,490 s
   with 0.25 ns steps (distortion_check); track_distortion about 60 s; reset_leak about 1 s a
   corner. The three mismatch runs of the eight-point deck took 1,410 to 1,443 s each and eight_slow
   took 1,047 s at slow_cold and 972 s at fast_hot, on the extracted half with its trim tabs.

Block benches on the controller's order
---------------------------------------

The block benches that stand in for the controller (track, track_stress, vcm_startup and hold) take
their edges from ``benches/controller/controller_timing.inc``. Their bank patterns come from
``benches/controller/controller_drive.py``, which follows the controller's pattern of every cycle and is held to
it in Icarus for twelve codes (``tests/test_controller_drive.py``).

Reset switches at 1.90 V gate to plate at track start
   On the controller's order track_stress still gave 1.90 V from gate to drain of XRESETP1 at
   fast_hot, at every SAMPLE rise with an input at 0.1 V, and 1.92 V when the input stepped by 1 V
   while tracking. The review traced the 1.92 V of the first track_stress to its late opening of the
   top plates, but the cause is the track start itself. The bottom plates fall from the VREF park
   level to the input within 0.5 ns, faster than the reset switches can hold the top plate, which
   dipped to 0.03 V under a gate at VCM + 1.13 V. A slower turn-on of the sampling switches (XCONNECT
   0.15 by 0.5 um) still left 1.85 V at fast_hot, because the switches conduct fully once their gate
   passes threshold. The reset booster is now charged from VREF instead of VDD, so the gate stands
   0.77 V (fast_hot) to 0.83 V (slow_cold) above VCM at the park whatever the supply (vcm_startup),
   sagging to 0.71 V at fast_hot over the 1.56 us reset of slow mode (a deck of ``vcm_reset`` with
   ideal plates, made for review R5-2 and not kept), and the reset switches are
   1.6 um wide, which keeps a stack near 4 kohm at slow_cold. Their larger gates also pull the boosted
   gate down with a falling plate by about 0.1 V. track_stress now gives 1.46 V (tt), 1.49 V
   (slow_cold) and 1.50 V (fast_hot); the last is the assist device of the sampling booster at track
   start, and the reset switches see at most 1.49 V (slow_cold), at the input step while tracking. The
   track bench settles A8 to 0.5 mV in 28 ns at tt (36 ns before) and 39 ns at slow_cold. With this
   reset, eight_fast at tt still converts the eight codes exactly with FLAG low, at 16.5 uW (1,549 s);
   its other corners and eight_slow were not run again.

Wider reset switches leak more
   reset_leak at fast_hot gives -58.7 pA from the off reset switches into a plate at 0.15 V, against
   -20.5 pA with the 0.6 um switches, and 14.7 pA out of a plate at 1.15 V. The comparator's inputs,
   precharged, add -50.0 pA at 0.15 V. A plate held at 0.15 V for the whole 8.1 us hold would move by
   0.41 LSB, but a plate sits there only in the D9 cycle at the ends of the span, and both plates
   leak alike. The hold bench at fast_hot in slow mode gives at most 0.012 LSB of differential droop
   (code 972).

reset_leak's sign followed the time step
   The old bench let a released plate float for 8.3 us and read its droop, which changed sign with the
   time step and integration method. reset_leak is now a .dc sweep of the current into the off reset
   switches and into the precharged comparator inputs, plate from 0.15 to 1.15 V, and
   ``benches/switches/leak_droop.py`` turns the largest current into droop over the longest hold with the DAC
   capacitance that the deck measures by .ac. The droop in LSB is I t / (C VREF / 512), C being the
   capacitance from the bottom plates of a half to its top plate, so the top plate's parasitics need
   not be known. The comparator's current is taken in its precharge phase only; its integrating and
   decided phases have no DC state and are in the hold bench.

hold read the comparator's state, not droop
   The old bench read the start of the hold at a falling edge and the end at a rising edge, and its
   park was not on a clock edge in slow mode. It now parks on a rising edge, holds the start pattern
   (in which D9 is decided) until the D9 step, applies the final pattern of the code, and at the next
   park edge returns to the start pattern instead of parking. Both reads are 1 ns before a rising
   edge, 13 cycles apart, on the same pattern and after the same comparator decision, so the window
   holds one cycle at the extreme plate levels of the D9 cycle and 12 on the final pattern. The bench
   also prints the drift on the final pattern per microsecond, read between rising edges with no
   pattern step, and the droop over the longest hold: in slow mode the measured one, in fast mode the
   measured one extended on the final pattern to 8.125 us. The differential droop over the 13-cycle
   hold is below, in microvolts at the top plates, with the largest droop over the longest hold in
   input LSB; every figure is within the plan's budget of 0.15 LSB (hold, schematic).

   .. list-table::
      :header-rows: 1

      * - Corner and mode
        - 51
        - 511
        - 512
        - 972
        - Longest hold
      * - tt, fast
        - -74.2
        - 0.4
        - -0.3
        - 45.3
        - 0.045 LSB
      * - tt, slow
        - 38.6
        - -0.2
        - 0.2
        - -38.9
        - 0.021 LSB
      * - fast_hot, fast
        - 28.8
        - -0.4
        - 0.3
        - -29.0
        - 0.042 LSB
      * - fast_hot, slow (ff, 125 C, 1.32 V)
        - 19.0
        - -0.4
        - 0.5
        - -22.4
        - 0.012 LSB
      * - ff, 125 C, 1.08 V, slow
        - 16.9
        - -1.1
        - 1.0
        - -17.2
        - 0.0093 LSB

The pattern steps leave a few tens of microvolts
   With both reads on the same pattern, code 51 at tt in fast mode still gave -74 uV of differential
   droop, almost all of it across the two pattern steps and none of it from the 0.2 pA that reset_leak
   finds at tt. With reltol 1e-6 and 0.2 ns steps, and again with chgtol 1e-18 and abstol 1e-14, the
   same case gave -35 uV, so about 40 uV of the default run is numerical and about 35 uV (0.02 LSB)
   stays at the steps. These runs take four to six times longer, so the hold bench keeps the default
   tolerances, and its figures carry about 40 uV (0.02 LSB) of uncertainty.

Both plates rise by 0.35 to 0.45 mV in slow mode
   In slow mode at every code both top plates rise by about 350 uV (tt) and 430 uV (fast_hot) over the
   hold, equally, so the differential droop is not affected. The DC currents of reset_leak account for
   less than 30 uV of it, and fast mode shows no such rise. Its source, which is only in slow mode,
   is not found yet.

meas keeps seven digits
   A meas result is rounded to seven significant digits, 1 uV on a plate near 1 V, and the first hold
   figures moved in steps of 1 uV. The hold bench reads each plate against its coarse start level.

A comparison in .control was read as a redirection
   ``let same = a < b`` wrote a file named after b. The decks use ``lt``.

Timestep too small in hold and vcm_startup
   hold at tt, code 511, fast mode stopped at 4.10 us with 1 ns steps ("timestep too small", node
   vdd) and ran with 0.5 ns (``--at tmax=0.5n``); its figures are from that run. vcm_startup at
   slow_cold stopped at 21.2 us with 2 ns steps and ran with 1 ns (``--at tmax=1n``). Both decks take
   ``tmax`` as a parameter for this.

Checks of the new figures
   Each new figure was moved by its cause before it was counted.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Change
        - Expected
        - Seen
      * - hold, tt, slow mode, code 511
        - 10 Gohm from TOPP to VSS (``tests/cases/hold_known_leak.patch``, ``make hold_leak_check``)
        - TOPP -410 uV: 0.644 V for 8.125 us through 10 Gohm on 1276 fF (1204 fF of DAC over an
          attenuation of 0.944)
        - TOPP -417 uV, differential droop -411 uV against the run without the leak
      * - reset_leak, fast_hot
        - 10 Gohm from the swept TOPP to VSS
        - 15, 65 and 115 pA more at 0.15, 0.65 and 1.15 V; reset_droop_lsb 0.493 from 129.7 pA
        - 15.0, 65.0 and 115.0 pA; reset_droop_lsb from 0.223 to 0.493
      * - track_stress, tt
        - VDD from 1.2 to 1.3 V
        - the sampling booster (gate at VIN + VDD) and the reset booster's connect device (gate at
          VDD in the hold) up by about 0.1 V; the reset switches, whose gate is charged from VREF,
          unchanged
        - sampling booster 1.371 to 1.471 V, reset booster 1.309 to 1.403 V, reset switches 1.457 to
          1.460 V
      * - vref_first_startup, tt
        - 100 kohm from VREF to VSS (``tests/cases/vref_known_load.patch``, ``make vref_load_check``)
        - powered reference current up by 10 uA; with VDD at 0 V, the load's 9.5 uA at 0.951 V, less
          about 5.6 uA of well current, because the 4.89 mA junction current falls by 40 uV over its
          35 mV slope when VREF sags by 40 uV
        - 9.79 to 19.78 uA powered; 4.8979 to 4.9017 mA with VDD at 0 V, the well current 5.6 uA lower
      * - sampled_distortion, fast_hot, 0.25 ns steps
        - a second harmonic of -60 dBc on the inputs (``tests/cases/sampled_known_harmonic.patch``,
          ``make distortion_check``)
        - THD and largest spur -60 dBc, in bin 2
        - -60.00 and -60.00 dBc in bin 2, against -100.9 and -101.9 dBc without it

   With the leak the attenuation that hold takes from the 1 mV start differential of code 511 reads
   0.893 instead of 0.944, so the check compares microvolts. reset_midconversion and eight_split had
   their causes changed later (Two-LSB correction mode, Block figures with a changed cause). The measurement scripts have tests with known answers (``tests/test_switch_stress.py``, ``tests/test_leak_droop.py``,
   ``tests/test_controller_drive.py``).

Reset, power-up and sampling on the controller's order
------------------------------------------------------

Reset in mid-conversion
   reset_midconversion runs at fast_hot in fast mode. RST_N falls in cycle 8.25 of a conversion at
   code 51 and in cycle 14.25 (the swap cycles) of one at code 972, for three cycles each, and the
   controller's asynchronous reset state follows (start pattern, SAMPLE and RST_TOP low, drivers on,
   CMP_FAST low), with the next park at the third rising edge after the release. In reset the top
   plates float at their start levels, 0.21 and 1.07 V. The highest plate voltage, and so the highest
   comparator input, is 1.51 V, at the park after the full conversion of code 51; the park after the
   reset at code 972 lifts TOPN to 1.48 V. The lowest is 0.06 V, for about a nanosecond at track
   start while the reset switches hold the plate. The comparator's input pair sees at most 1.15 V from
   gate to source or drain, the reset switches 1.38 V, the sampling switches 1.27 V and the boosters
   1.48 V (reset_midconversion, fast_hot, schematic).

The comparator's tail node jumped at every clock edge
   The same run, taken over every device of the comparator, showed the tail node TAILLOW at 3.2 to
   5.1 V for about 50 ps at each rising edge of the comparator's clock, in reset and in conversion
   alike, so 3.9 V from gate to drain across XTAILSLOW. TAILLOW then lay between the stop legs and the
   two long tail devices (4 and 3 um), and was fed only through the stop legs, whose gates sit one
   threshold above it. A deck of the comparator alone clocked at 16 MHz in fast mode (tt, schematic)
   showed the jump from 0.54 to 2.71 V. With a known capacitor added from TAILLOW to ground the jump
   fell as a fixed charge over the node's capacitance: 2.18, 0.91, 0.50, 0.28 and 0.14 V with 0, 2, 5,
   10 and 20 fF added, which a charge of 3.1 fC on 1.43 fF gives within 0.01 V at every point. That is
   about half the channel charge of the two tail devices at their gate swing, the share that the
   quasi-static charge model draws from the drain the instant the gate rises. The kit holds a
   non-quasi-static build of the same model (pspnqs103va, parameter swnqs). With the two tail devices
   on that build with three collocation points, and every other parameter of the typical card, the
   jump fell to 0.15 V (to 0.68 V), and with one point to 0.79 V. A lone 0.15 by 4 um device with 1 fF
   on an open drain at 0.5 V rose to 2.19 V on the quasi-static model and to 0.73 V on the
   non-quasi-static one. The jump was mostly an artefact of the quasi-static model, which hands the
   channel its charge in the gate's 0.1 ns edge, where a 4 um channel takes about 0.5 ns to fill.

   The comparator was changed all the same, because every deck that clocks it runs on the
   quasi-static model, and because the same node dipped to -0.64 V as the clock fell after a
   decision, which the non-quasi-static build confirmed (-0.59 V). The stop legs now sit below the
   tail devices, whose drains are on TAIL, a node loaded by the input pair. In the same deck TAILLOW
   then peaked at 0.47 V and TAIL at 0.89 V at tt. The dip stayed: -0.31 V at tt, and in
   reset_midconversion at fast_hot XTAILMODE saw 1.73 V from gate to drain on FASTTAIL at a falling
   clock edge. A clear device (XTAILCLEAR, 0.3 by 0.13 um, gate on CLKB) that holds TAILLOW at ground
   while the clock is low halved the dip after a decision (-0.16 V at tt), but not where both stop
   legs were still on at the falling edge, as in reset, where the 30 ps edge drew the tail's charge
   through the two 0.5 um legs in series (1.72 V on XTAILMODE). The legs are now 2 um wide, and with
   equal inputs at fast_hot the dip fell from -0.15 to -0.005 V. reset_midconversion at fast_hot now
   gives at most 1.58 V across a comparator device (XTAILMODE, gate to drain) and 1.35 V across the
   input pair (schematic). cmp_noise after the change: 0.165 and 0.105 mV at tt, 0.121 and 0.074 mV at
   slow_cold, 0.233 and 0.160 mV at fast_hot in fast and slow mode (schematic), against 0.161 and
   0.103 mV at tt before; cmp_offset over six samples at tt gave a sigma of 1.56 and 1.70 mV.

VREF ahead of VDD
   vref_first_startup holds VDD at 0 V through its 1 ohm source while VREF ramps to 1.0 V in 1 us,
   then ramps VDD over 3 us from 3 us, in reset. With VDD at 0 V, VREF drives 4.9 mA (tt) and
   12.8 mA (fast_hot) through the drivers' p+ to n-well junctions into the VDD supply, and sags to
   0.95 and 0.87 V behind its 10 ohm source. When VREF is 0.3 V above VDD, the limit of the README's
   power-up rule, no current flows into the wells (under 2 uA the other way), and VREF supplies 13 uA
   (tt) and 68 uA (fast_hot), most of it through drivers that are half on at that supply; powered, it
   supplies 9.8 and 11.1 uA (vref_first_startup, schematic).

VREF below its nominal value
   The reset switches' gate booster is charged from VREF, so their drive falls with it. vcm_startup at
   slow_cold, run with VREF at 1.0, 0.9 and 0.8 V (``signoff sim benches/block_benches.toml
   vcm_startup --corner slow_cold --at vref=1.0,0.9,0.8``), gives a boost of 0.827, 0.751 and 0.677 V
   above VCM at the first sampling instant, and leaves the two top plates 0.2 uV, 83 uV and 87 mV
   apart there (0.2 uV, 44 uV and 25 mV at the second). At 0.8 V the stack no longer resets the plates
   within the park cycle. The README therefore limits VREF to 0.9 to 1.0 V (schematic with the
   extracted half; each run took about 900 s with three side by side).

The sampling kick
   The comparator starts integrating at the sampling instant, so its gate charge lands on the top
   plates as they open. sampling_kick runs two converters on the same controls and input, one clocked
   as the controller does and one whose clock stays high through that low phase, and reads both in
   the precharge before the D9 decision. The kick moves the sampled difference by at most 0.82 uV
   (0.0004 LSB, tt, codes 51 and 972) and the common mode by at most 0.18 mV (0.09 LSB, tt, code 511);
   at fast_hot 0.07 uV and 0.12 mV. With both clocks alike the two converters agree to 0.2 nV, the
   floor of the method (sampling_kick, schematic).

Tracking distortion on the controller's sequence
   track_distortion tracks a 490 kHz full-scale sine continuously for 4 us with the reset switches
   on, which the converter never does: there the reset gate sags as its booster leaks at 125 C, and
   the top plate carries the whole array's signal current through it. It gave -63.4 dB THD at
   fast_hot with the VDD-charged booster and -54.9 dB with the VREF-charged one, whose lower gate
   drive sags further. sampled_distortion instead runs 18 fast conversions on the controller's
   sequence, with the codes of their samples, of a 0.98 V differential sine at 437.5 kHz, seven
   periods in sixteen conversions. Each sample is the top-plate difference in the start pattern
   before the D9 step, and ``benches/switches/sampled_thd.py`` takes the harmonics from the DFT of the last
   sixteen. At fast_hot the THD is -100.7 dBc and the largest spur -101.4 dBc (sampled_distortion,
   fast_hot, schematic). The check of this figure adds a second harmonic of -60 dBc to the inputs of
   a copy of the deck (``tests/cases/sampled_known_harmonic.patch``, ``make distortion_check``).
   With 0.5 ns steps that copy stopped with "timestep too small" at 15.9 us at fast_hot, and at
   0.9 ns at tt; with 0.4 ns at 13.5 us. With 0.25 ns steps at fast_hot it ran through and read a
   THD and a largest spur of -60.00 dBc, in bin 2, where the second harmonic of bin 7 folds (110,026
   timepoints). The same deck without the harmonic and with 0.25 ns steps gave -100.9 dBc THD and a
   largest spur of -101.9 dBc (109,976 timepoints). With the trapezoidal rule instead of Gear the
   check read -60.00 dBc and the deck without the harmonic -100.2 dBc at fast_hot (the check stopped
   at 11.5 us at tt). At tt, with Gear and 0.5 ns steps, the THD is -98.6 dBc and the largest spur
   -100.6 dBc. The sampled distortion is therefore about -100 dBc at fast_hot, and the -54.9 dBc of
   the continuous track belongs to that bench, which holds the reset switches on for 4 us. The runs
   of the check and those beside it are on the schematic with the extracted half. The deck keeps its
   0.5 ns steps, because the shorter ones double its time. Like the failures of hold and
   vcm_startup, each stop after the first microsecond came 0.07 to 0.22 cycles after a falling clock
   edge, while the comparator integrates, and every stop was at the node between the two inverters
   of the kit buffer that drives SAMPLE in the bench.

Sampled distortion against the source resistance
   With the comparator, switches and array extracted, sampled_distortion at fast_hot stopped at
   signoff's default limit of 30 minutes with 100 ohm and with 1 kohm a pin, two runs side by side
   with a CI run beside them; the bench may now run 90 minutes, and both then took about 45 minutes.
   The THD is -98.23 dBc (largest spur -99.73 dBc) from 100 ohm and -86.07 dBc (-87.46 dBc) from
   1 kohm (``signoff sim benches/block_benches.toml sampled_distortion --corner fast_hot --at
   rsource=100,1k`` on the tree of commit 12d574f), so the source resistance that the track bench
   allows for settling is not one at which the tracking tables of the model hold.

Corners, crossings and mismatch
-------------------------------

Each block's shortest bench ran once at the crossings that the specification's ranges allow, outside
CI, from ``benches/crossings.toml`` (``make crossings``): slow and cold (ss, 1.08 V, -40 C),
fast and hot at low supply (ff, 1.08 V, 125 C), and the passives against the transistors (ss,
1.08 V, -40 C with bcs resistors and capacitors; ff, 1.32 V, 125 C with wcs). Every block is the
schematic except ``cdac_half``, which is extracted, as drawn before the trim tabs of its three largest
groups were added; these runs were not repeated on the trimmed array. vcm_startup at
slow_cold stopped with "timestep too small" at its former default TMAX of 2 ns and ran with 1 ns.

.. list-table:: block benches at the crossings
   :header-rows: 1

   * - Figure (bench)
     - slow_cold
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - comparator noise, fast and slow mode (cmp_noise, .noise estimate)
     - 0.117, 0.072 mV
     - 0.228, 0.162 mV
     - 0.123, 0.077 mV
     - 0.225, 0.151 mV
   * - comparator offset sigma, fast and slow mode, 30 samples (cmp_offset)
     - 2.01, 1.96 mV
     - 2.26, 2.32 mV
     - 2.01, 1.97 mV
     - 2.27, 2.32 mV
   * - MSB transition, normal against swapped roles (swap_levels)
     - 2.7e-5 LSB
     - 2.7e-5 LSB
     - 2.7e-5 LSB
     - 2.7e-5 LSB
   * - A8 tracked to 0.5 mV after SAMPLE rises, window 93.7 ns (track)
     - 43.8 ns
     - 26.3 ns
     - 47.5 ns
     - 27.0 ns
   * - B0 error at the sampling instant (track)
     - 0.002 LSB
     - 0.024 LSB
     - 0.002 LSB
     - 0.007 LSB
   * - VCM within 20 mV after the supply ramp (vcm_startup)
     - 1.99 us
     - 1.69 us
     - 1.58 us
     - 2.10 us
   * - largest gate to source or drain of the sampling and reset devices (track_stress)
     - 1.495 V
     - 1.433 V
     - 1.446 V
     - 1.499 V
   * - differential droop over 8.1 us with each plate held at its worst level (reset_leak)
     - 0.001 LSB
     - 0.319 LSB
     - 0.002 LSB
     - 0.351 LSB

No block stopped working and no row was missed. The reset_leak figures hold a plate at 0.15 V for the
whole slow-mode hold, which never happens in a conversion; the hold bench, which follows a conversion,
gives at most 0.012 LSB at fast_hot in slow mode. VCM comes within 20 mV in 2.10 us at fast_hot_wcs,
the slowest crossing, inside the 3 us reset that the README requires.

The eight-point deck in slow mode, ``make eight_slow CORNER=slow_cold`` and ``CORNER=fast_hot``,
converted every one of the eight code centres exactly with FLAG low at both corners, on the
extracted array with its trim tabs and with the kit inverters in the harness. Power from VDD and
VREF was 9.82 uW at slow_cold and 15.99 uW at fast_hot. The runs took 1,047 s and 972 s of analysis
time, with 82,493 and 80,221 timepoints. On the array before its trim tabs, with the kit buffers in
the harness, the same runs had converted exactly too, at 9.81 and 16.73 uW.

Mismatch
   ``make mismatch`` runs the eight-point deck in fast mode at tt, on the extracted array with its
   trim tabs, with the kit's transistor and capacitor mismatch for three fixed seeds (``benches/mismatch.toml``). After
   the eighth conversion the same deck forces both top plates through 1 ohm to a slow differential
   ramp and reads the comparator's flip level, so the offset belongs to the very sample that
   converted (``benches/comparator/comparator_flip.py``). A positive offset makes the comparator call the input
   high, so every code moves up by the offset over 1.88 mV, one LSB at the top plates.

   .. list-table:: eight_fast_mismatch, tt, extracted array with mismatch
      :header-rows: 1

      * - Seed
        - Codes for 51, 204, 358, 511, 512, 665, 819, 972 (DOUT + DHALF/2)
        - FLAG
        - Comparator offset
        - Largest error
      * - 1
        - 53, 206, 360, 513, 514, 667, 821, 974
        - 0
        - 3.82 mV (2.0 LSB), within 0.37 mV
        - 2.0 LSB
      * - 2
        - 52, 205, 359.5, 512.5, 513.5, 666.5, 820.5, 974
        - 0
        - 2.57 mV (1.4 LSB), within 0.12 mV
        - 2.0 LSB
      * - 3
        - 51, 204, 358, 511, 512, 665, 819, 972
        - 0
        - -0.18 mV (-0.1 LSB), within 0.37 mV
        - 0

   No code is off by more than its seed's comparator offset and 1 LSB. Seed 1 moves every code by
   the 2.0 LSB of its offset. In seed 2 the codes lie 1.0 to 2.0 LSB high around an offset of
   1.4 LSB, the spread of half an LSB on either side coming from capacitor mismatch. Each run took
   1,410 to 1,443 s of analysis time, with about 112,400 timepoints, for 8 conversions and the
   66-cycle ramp. On the array before its trim tabs the codes were the same, except that seed 2
   gave 666 for the centre of code 665, where it now gives 666.5.

Open risks
----------

The comparator's latch can rest at its metastable point when the time step is far longer than the
latch time constant (seen with TMAX 3 ns in a comparator deck). eight_slow runs with TMAX 5 ns and
converted every code exactly at tt, but a wrong code at another corner should first be checked
against a run with a shorter TMAX.

Block decks that clock the comparator for more than a few microseconds stop now and then with
"timestep too small" while the comparator integrates (hold, vcm_startup, sampled_distortion). A
shorter TMAX got hold and vcm_startup through, and the known-harmonic check of sampled_distortion
through at fast_hot with 0.25 ns steps. The jump of the comparator's tail node at each clock edge
and the common-mode rise of both plates in slow mode are not explained yet.

Capacitor array layout
----------------------

``scripts/draw_cdac_half.py`` draws ``cdac_half`` with KLayout (``make gds`` writes
``build/gds/cdac_half.gds``, ``make layout_png`` remakes ``doc/cdac_half_layout.png``). The cell is
153.1 by 89.1 um.

.. image:: cdac_half_layout.png

The 512 units sit in a core of 32 columns by 16 rows at a pitch of 3.5 um in both directions, inside
one ring of 100 dummy units whose plates are both on VSS. Each unit is a 1.2 um MIM square on its own
metal5 plate of 2.4 um. The bottom-plate via sits in a tab at a corner of the plate, 0.81 um from the
MIM (at a right corner for bank A, at a left one for bank B, below the row centre for bank A and
above it for bank B in the left half of a row, the other way round in the right half), and a metal4 stub takes it down to a metal3 track
of its group in the same row. Each unit of A8, A7 and A6 also has a metal5 trim tab that evens the
wiring to the top plate per unit (below). The top plate is one topmetal1 strip of 1.64 um along each
row, the strips joined at both ends, so no topmetal1 lies over the gaps between rows. The dummies share
one metal5 band and one topmetal1 ring, tied together by topvia1 and through via stacks to a substrate
tie ring (ptap) that runs around the array, its trunks and joins.

The lower half is drawn from a table of rows, and the upper half is the lower half turned by 180
degrees about the array centre with banks A and B exchanged, units and feeds alike. Every group of
four units or more sits in pairs about the vertical axis with as many A as B units in each row, so
its centroid is the array centre. The groups of one and two units hold columns 3, 4, 27 and 28 of
rows 5 and 10, placed so that the centroid of each whole bank is also the array centre. A and B
sums therefore match under linear gradients, and under quadratic ones because each B unit is the
turned image of an A unit.

The feeds of each row's right half (tab, stubs, vias and track) are then mirrored about the row's
centre line. Each bank so has as many feeds above its row centres as below them, and every gap
between rows and both outer gaps meet feeds of both banks, so a shift of topmetal1 in y moves both
bank sums alike. Each trunk reaches as far as its turned partner's, which the mirror can put on the
other side of a row centre.

.. list-table::
   :header-rows: 1

   * - Row (upper row is its image)
     - Groups
     - Tracks
   * - 0 (15), 1 (14), 4 (11), 6 (9)
     - A8, A7, A7, A6 with their B groups
     - 2
   * - 2 (13), 3 (12)
     - A8 with A4 or A3 near the row ends
     - 4
   * - 5 (10)
     - A8 with A2, A1 and A0 near the row ends
     - 6
   * - 7 (8)
     - A8 at the row ends, A5 between
     - 4

A row holds one big group with its two tracks 2.1 um apart, and the few other groups of a row sit
near its ends with short tracks, so long feeds of different groups never run side by side. Every
track lies under the plates. Units in the left half feed a trunk left of the array, those in the
right half one on the right, and the two trunks of a group are joined below the array (bank A) or
above it (bank B). The joins carry the port labels A8 to A0 and B8 to B0 on metal3, TOP is on
topmetal1 and VSS on the metal1 of the tie ring. The script refuses a pattern that breaks these rules
a B feed that is not the turned A feed, a bank with unequal feeds above and below its row centres,
and a pair of A and B groups with unequal feeds above. ``tests/test_layout.py`` checks that the
drawing, with the right halves mirrored back, is its own turned image and holds the schematic's 612
units. ``tests/test_mask_shift.py`` extracts the array with every topmetal1 shape moved by 50 nm up
and down and requires the two bank sums within 0.05 unit (below).

DRC and LVS
   ``signoff run signoff/cdac_half.toml`` finds no violation in the kit's KLayout decks (density
   rules are not run on this cell), and LVS matches 612 devices and 20 ports. Magic extracts the
   array in under a second.

Extracted bank sums
   From ``benches/array/bank_sums.sp`` at tt on the extracted array with the trim tabs (below). Each group
   is driven alone with the top plate held at ac ground, and the unit is the mean of all 512
   (2.637 fF, of which the MIM model gives 2.353 fF and the wiring the rest). The table is from the
   drawing before the right halves were mirrored. After the mirror the bank sums are 675.152 and
   675.155 fF, sum A - sum B is -0.00094 unit with pair 5 the largest at -0.00079 unit, swap_levels
   gives 0.0018 LSB and dac_weights 0.0122 unit (pb5 at 16.011), and the planted fault
   b8_centre_feed reads 0.318 unit in bank_sums and 0.635 LSB in swap_levels (all tt, extracted).

   .. list-table::
      :header-rows: 1

      * - Group
        - A to TOP (fF)
        - B to TOP (fF)
        - A - B (unit)
        - Weight error (unit)
      * - 8
        - 337.537
        - 337.537
        - 0
        - -0.013 (-0.01%)
      * - 7
        - 168.763
        - 168.763
        - -3e-14
        - -0.009 (-0.01%)
      * - 6
        - 84.388
        - 84.388
        - 0
        - -0.002 (-0.01%)
      * - 5
        - 42.221
        - 42.221
        - -5e-15
        - +0.009 (+0.06%)
      * - 4
        - 21.101
        - 21.101
        - 1e-15
        - +0.001 (+0.01%)
      * - 3
        - 10.564
        - 10.564
        - -3e-15
        - +0.005 (+0.14%)
      * - 2
        - 5.290
        - 5.290
        - -7e-16
        - +0.006 (+0.28%)
      * - 1
        - 2.636
        - 2.636
        - 5e-16
        - -0.000 (-0.04%)
      * - 0
        - 2.645
        - 2.645
        - -5e-16
        - +0.003 (+0.28%)

   Both bank sums are 675.144 fF, and sum A - sum B is 4e-14 unit in magnitude against the 0.2 unit of the
   review (row bank_sum_difference). Because the two banks are drawn as exact turned images, Magic
   gives them equal capacitances to rounding. ``signoff sim signoff/sar_adc.toml swap_levels --corner
   tt`` on the extracted array gives msb_delta_lsb = 8.8e-14 LSB, bank sums of 675.28 fF each from the
   held charge, and no pair difference above 6e-5 unit (102 s). Every group of 16 units or more is
   within 0.06% of its weight. A3, A2 and A0 are 0.14 to 0.28% heavy (0.003 to 0.006 unit), because
   their wiring to TOP is still 0.004 to 0.008 fF a unit above that of the large groups.

Equal group weights by trim tabs
   Before the trim tabs, ``signoff sim signoff/sar_adc.toml dac_weights --corner tt`` on the extracted
   array gave 0.1279 unit against the row's 0.1 unit, with the 128-unit groups at 127.872 units and
   the smaller groups heavy (table below). In Magic's netlist the wiring capacitance from each group
   to TOP was 0.2789 fF a unit for A8 and rose to 0.3036 fF for A0, with the MIM unit at 2.353 fF in
   all. The small groups' near tracks run in the column gaps under the top-plate strips, where no
   plate covers them, and each of their units carries a larger share of such exposed feed than a unit
   of A8 does, as the first extraction below shows.

   The one attempt gave each unit of A8, A7 and A6 a metal5 tab on its plate, 1.0 um high and centred
   on its row under the top-plate strip, reaching into the gap beside the plate (to the right in bank
   A, to the left in bank B, so that B is still A turned). A tab couples to the strip above it and
   also lies over the small groups' tracks in that gap. A first extraction with 300 nm tabs on A8 alone
   raised A8 by 0.0043 fF a unit and lowered A4, A3, A2, A1 and A0 by 0.0025 to 0.0073 fF a unit.
   The lengths were then set from extractions of the whole array, each about 2 s, reading the
   weights as each group's wiring to TOP plus 2.353 fF a unit, scaled to 256 units a bank.

   .. list-table:: Tab lengths against the estimated weights, tt, extracted
      :header-rows: 1

      * - A8, A7, A6 (nm)
        - Largest estimated deviation (unit)
      * - none
        - 0.135 (A8)
      * - 300, none, none
        - 0.059 (A7)
      * - 300, 300, 300
        - 0.100 (A8)
      * - 400, 300, 300
        - 0.030 (A8)
      * - 400, 400, 400
        - 0.082 (A8)
      * - 420, 300, 300
        - 0.016 (A8)
      * - 420, 310, 300
        - 0.020 (A8)
      * - 430, 310, 300
        - 0.013 (A8)
      * - 430, 320, 310
        - 0.019 (A8)
      * - 440, 300, 300
        - 0.016 (A7)
      * - 440, 320, 300
        - 0.010 (A8)

   The drawing keeps 430, 310 and 300 nm. Longer A8 tabs were not taken, because where an A8 tab and
   a B8 tab face each other in one gap they are 0.24 um apart at 430 nm, the kit's spacing for wide
   metal5. The kit's KLayout DRC finds no violation and LVS matches 612 devices and 20 ports
   (``signoff run signoff/cdac_half.toml``).

   .. list-table:: Wiring to TOP per unit and dac_weights, tt, extracted
      :header-rows: 1

      * - Group
        - Wiring before (fF a unit)
        - Wiring after (fF a unit)
        - pa weight before
        - pa weight after
        - Estimated change
        - Measured change
      * - 8
        - 0.2789
        - 0.2850
        - 127.872
        - 127.995
        - +0.1221
        - +0.1224
      * - 7
        - 0.2823
        - 0.2849
        - 64.012
        - 63.989
        - -0.0225
        - -0.0225
      * - 6
        - 0.2821
        - 0.2851
        - 32.003
        - 31.996
        - -0.0069
        - -0.0070
      * - 5
        - 0.2885
        - 0.2868
        - 16.040
        - 16.007
        - -0.0323
        - -0.0323
      * - 4
        - 0.2906
        - 0.2856
        - 8.026
        - 8.000
        - -0.0263
        - -0.0263
      * - 3
        - 0.2971
        - 0.2889
        - 4.023
        - 4.005
        - -0.0178
        - -0.0179
      * - 2
        - 0.2964
        - 0.2928
        - 2.011
        - 2.005
        - -0.0054
        - -0.0054
      * - 1
        - 0.2948
        - 0.2842
        - 1.005
        - 0.999
        - -0.0054
        - -0.0054
      * - 0
        - 0.3036
        - 0.2928
        - 1.008
        - 1.003
        - -0.0055
        - -0.0054

   With the tabs, dac_weights gives 0.0109 unit (group nb7 at 63.989 units; pa8 127.995), the largest
   pair difference 0.0010 unit (pa8 against pb8), and bank sum differences of -0.0016 unit (p half)
   and -0.00005 unit (n half) (dac_weights, tt, extracted, 178 s of CPU on one core; the run before the
   tabs took 149 s). The other groups of both halves agree with the pa groups within 0.001 unit.
   The change that the extraction predicts for each group, from the wiring capacitances alone, is
   the change that dac_weights measured, within 0.0004 unit. The 128-unit groups read about 0.008
   unit above the extraction's estimate in both runs, close to the 0.009 unit that the schematic
   gives them from the top plate's nonlinear parasitic. The groups of 8 units and more are within
   0.05% of their weight. A3, A2 and A0 are 0.12 to 0.27% heavy, which is under the bench's
   0.01-unit resolution.

Bottom-plate coupling
   The extraction also gives each group's coupling to the other bottom plates, which loads its
   driver: 161 fF for A8 (1.26 fF a unit), 80 fF for A7 and 45 to 50 fF for A6, A5 and A4, and 9 to
   42 fF for the smaller groups. Before the trim tabs A8 had 150 fF and A7 77 fF. In ``make
   swap_levels CORNER=slow_cold`` on the extracted array before the tabs, every single-group step
   settled on the top plate to within 0.0004 unit 15 ns after its edge (0.0002 unit with the
   schematic), read from the saved top-plate waveform of a copy of the deck. That check was not
   repeated with the tabs.

The converter on the extracted array
   With the layout key of ``cdac_half`` in ``signoff/sar_adc.toml`` every bench of that
   configuration takes the extracted array, the other blocks staying schematics. ``make eight_fast``
   converted all eight code centres to their own codes with FLAG low at tt and at slow_cold. Power
   from VDD and VREF is 18.4 uW at tt (16.5 uW with the estimated wire loads) and 17.0 uW at
   slow_cold. These runs were made on the array before the trim tabs and were not repeated with
   them. eight_fast at fast_hot and eight_slow were not run on the extracted array.

Checks that move the figures
   ``tests/test_bank_sums.py`` adds 0.47 fF from TOP to A8, then to B8, on the extracted netlist and
   on the schematic. The sum difference moves by +0.178 and -0.178 unit on the extracted array
   (0.47 fF over its 2.637 fF unit) and by +0.2 and -0.2 unit on the schematic, and unequal extra
   capacitors on A8 and B3 in both orders give the larger pair as the worst. ``tests/test_swap_levels.py``
   does the same for swap_levels on the schematic, pair by pair. The planted layout fault
   ``tests/cases/faults/b8_centre_feed.patch`` gives B8 a second feed on metal5 down the centre gap
   under the top-plate strips, with no A8 feed to match. With the trim tabs, B8 gains 0.73 fF and A8
   loses 0.11 fF to the top plate, and the fault is caught by bank_sum_difference (0.317 unit at tt,
   ``signoff run signoff/cdac_half.toml``) and by swap_levels (0.634 LSB at tt, ``signoff run ...
   --only spec,faults`` on a scratch configuration holding only that row, its bench and the fault).
   Before the tabs the two figures were 0.355 unit and 0.710 LSB. The fault's feed passes 20 nm from
   the trim tabs that reach into the centre gap, closer than the kit's metal5 spacing, and its run
   judges only the row.

Simulation time
   bank_sums takes about 1 s at a corner, swap_levels 76 s at tt (it was 21 s before it stepped each
   group alone), the KLayout DRC decks 6 s and the extraction with LVS 1 s. On the extracted array
   eight_fast took 961 s of analysis at tt and 1,012 s at slow_cold, one core each. The whole of
   ``signoff run signoff/cdac_half.toml`` takes about 12 s.

Design failures met while drawing the array:

Bottom plates coupled more than they loaded the top plate
   The first drawing interleaved all groups in every row with eight tracks at minimum pitch and the
   metal5 plates 0.26 um apart. Magic gave 529 fF between A8 and B8 and 7 to 33 fF a unit between
   bottom plates, against 0.3 fF a unit to VSS in the schematic's estimate, and 9 ns after the two
   banks exchanged levels in swap_levels the top plate was still 1.7 mV off (tt). The plates are now the
   minimum 2.4 um at a 3.5 um pitch, each big group fills whole rows with two tracks far apart, and
   the smaller groups sit at the row ends, which cut the coupling by 2.6 (A4) to 12 (A6) times.

Exposed tracks made A5 heavy
   With eight tracks in a 3.5 um row the outer two ran in the gaps between rows, and A5, which had
   them, came out 0.13 unit heavy. No row now holds more than six tracks, all under the plates.

Short metal4 stubs and metal3 joins
   A stub from the bottom-plate via to a track beside it is under the kit's least metal4 area
   (M4.d), and so is the metal3 join of a group with one trunk (M3.d). Both are lengthened.

Drawing grid
   A via centre 1.268 um from the unit centre put vias and metals off the 5 nm grid. The corner is
   at 1.27 um, 0.813 um from the MIM.

Via-stack enclosure on the right side
   The metal5 strap of the right tie stack stopped at the via centre (M5.c1). It now reaches past it
   as on the left.

Pair differences from the top-plate voltage
   Stepping bank A's groups with the top between 0.50 and 0.75 V and bank B's between 0.25 and
   0.50 V gave pair differences of up to 0.004 unit on the schematic, from the top plate's
   voltage-dependent junction capacitance. Both banks now step their groups over the same span of
   the top.

Bank B stepped before the exchange had settled
   With 10 ns between the exchange of the banks and the first B step, pair 8 read 0.44 unit on the
   extracted array. The exchange now comes 25 ns before.

Bank A's feeds all on one side of the rows
   A fresh review found that every feed of bank A (via tab, stub and track) lay below its row's
   centre line and every feed of bank B above it, because the upper half is the lower half turned
   with the banks exchanged. The turn cancels gradients but not a shift of one mask against the
   others: with topmetal1 drawn 50 nm higher sum A less sum B was -0.093 unit, and -0.182 unit at
   100 nm (Magic extraction, bank_sums, tt), so the 0.2-unit budget was spent at about 0.11 um.
   Mirroring the rows of the upper half about their own centre lines cancelled the shift (-0.120 and
   -0.117 unit at +50 and -50 nm) but left -0.119 unit on the nominal drawing, because both outer
   dummy gaps then met only bank A's feeds and bank B's feeds faced each other across the gap between
   rows 7 and 8. The right half of every row is mirrored instead (above). sum A - sum B is now
   -0.0009 unit as drawn, -0.0029 and +0.0010 unit with topmetal1 50 nm up and down, -0.0048 unit at
   100 nm up, and -0.0002 and -0.0016 unit for 50 nm in x. ``tests/test_mask_shift.py`` holds the
   first two within 0.05 unit, and on the drawing before the change it fails at +50 and -50 nm.

``>`` in a ``let`` of ngspice
   ``let start = ... * (count > 8)`` was taken as output redirection. The deck uses ``gt``.

Summary line cut short
   ``signoff sim`` prints only the first thirty figures on its summary line, so the tests read the
   figures from the run's log.

Comparator layout
-----------------

.. image:: comparator_layout.png

``scripts/draw_comparator.py`` draws the comparator, 27.2 by 90.87 um (2,471.5 um2), with the kit's
PCells in rows joined by straight metal segments. The right half of every row is the left half
mirrored with the P and N nets exchanged. The input pair, the latch input pair and both cross-coupled
pairs are each split in two and drawn as cross quads with a dummy at both ends, the dummies' gate,
source and drain on their rail, so that LVS drops them. The clock and mode inverters and the latch
tail are split in halves too, so only the tail row has devices on the axis, and that row is last,
away from the integration nodes. The four capacitors share one metal5 bottom plate at VSS above the
devices. Every row has substrate or well ties at both ends, and the eight ports are labelled on
metal3. Magic extracts 295.7 fF of wiring in all.

``signoff run signoff/comparator.toml`` finds no DRC violation, matches the schematic, and gives a
systematic offset of -0.0078 mV in both modes at tt with no mismatch, one half-step of the search,
against 0.3 mV. A 0.5 mV source in series with INP moved both modes to -0.5078 mV. The planted fault
``intn_track_to_edge`` runs INTN's metal3 track under the first row of the input quad about 10 um
further, with nothing on INTP, and reads -1.023 mV in fast mode and -0.305 mV in slow mode. A
capacitor drawn 0.1 um smaller was caught by LVS instead (16 against 15.6 um2), and 0.75% smaller
moved the offset by only 0.195 mV.

Failures met while drawing it:

Offset of 0.87 mV in the first cut
   The first cut coupled INTP by 6.2 fF to SLOW and 4.9 fF to FAST, the centre devices sat beside the
   integration nodes, and crossing P and N tracks had unequal neighbours (0.87 mV fast, 0.41 mV slow).
   The integration-node rows now lie beside the capacitors, the tail row is last, the inverters are
   split, and crossing pairs of INTP/INTN, XP/XN and LATP/LATN get rail tracks on both sides, their
   stubs running to the farther track. The last 0.27 to 0.29 mV came from rail tracks that spanned
   only their own pair, which left XP with 0.66 fF more to VDD than XN. Each rail track now spans all
   crossing pairs of its band.

Shorts of INP to INN and OUTP to OUTN
   When P took its own track, N could still claim a shared track on P's side. The script now checks
   both nets' sides and whether the partner is placed, and refuses a drawing where two nets touch on
   one layer.

DRC
   pSD spacing between PMOS devices (one pSD box now covers each row), the pSD area of the ptap ties
   (taller ties), the minimum areas of metal1 to metal3 (longer pads, a minimum track length) and
   metal1 spacing at the 0.15 um devices (gate contact raised).

Integration time 60% longer, not corrected
   The wiring adds 13.8 fF to each integration node beside its 24 fF capacitor and 11.7 and 18.3 fF
   to the latch nodes XP and LATP. The fast-mode integration time at tt is 7.70 ns against 4.74 ns on
   the schematic (34.1 against 24.8 ns slow), and the noise falls with it (cmp_noise extracted: 0.128
   and 0.089 mV at tt, 0.094 and 0.064 mV at slow_cold, 0.184 and 0.137 mV at fast_hot). Taking the
   INTP and INTN wiring out of an extraction gave 6.91 ns, and the latch-node wiring 6.38 ns. Merging
   rows and moving the spines each raised the latch-node wiring (31 and 33 fF on LATP). The
   comparator's decision at 0.1 LSB of input (``make decision_time``, extracted) takes 8.90, 11.84
   and 7.84 ns in fast mode at tt, slow_cold and fast_hot, and 36.2, 48.5 and 28.4 ns in slow mode,
   within the plan's 20 ns in fast mode and the half clock period of both modes. With 20 and 40 fF
   added to each integration node the fast decision at tt grew by 1.83 and 3.61 ns and the slow one
   by 4.63 and 9.17 ns, twice as much for twice the capacitor.

Bootstrap switch layout
-----------------------

.. image:: bootstrap_switch_layout.png

``scripts/draw_bootstrap_switch.py`` draws one half's switch, 55.68 by 35.82 um (1,994.5 um2), with
the kit's PCells: the 22 um booster capacitor on the left, the booster's NMOS and PMOS rows on a
channel of metal3 tracks, one track a net, and the eighteen sampling switches in a column on the
right. The array's feeds leave bank A below the array and bank B above it, the MSB groups nearest the
array, so the outputs leave the right edge on metal2 from B0 at the top through B8 and A8 to A0 at the
bottom. Bank A is drawn as bank B mirrored about the cell's centre line, and the script refuses an A
output that is not its B output mirrored. Magic gives each pair the same wiring, 3.78 fF on A8 and
B8 and 0.41 fF on A0 and B0, and 97.6 fF in all. VIN is labelled on metal2 at the bottom of the input
feed, SAMPLE and VDD on their metal3 tracks inside the cell, so the level above reaches them through a
via from above, and VSS on the metal1 of the substrate tie.

``signoff run signoff/bootstrap_switch.toml`` finds no DRC violation (density and antenna rules are
not run), matches every device and 22 ports, and holds its row: the largest error of a sampled group
at the sampling instant after the park at VREF and a full-scale input, fast mode, into the array's
own netlist with the drivers off and the reset switch on, is 0.0056 LSB at tt, 0.0079 at slow_cold and
0.0123 at fast_hot (A0, A0 and B2), against 0.0027, 0.0030 and 0.0093 LSB on the schematic. With a
known 30 and 60 kohm at each input the figure rose to 56.93 and 161.95 LSB at tt. One pole with the
4.48 ns of track.sp's errors at 20 and 40 ns and the 30 kohm run's capacitance of 1.273 pF predicts
160.7 LSB at 60 kohm. In the converter at tt the extracted switch gives switch_stress 1.467 V
(1.469 V on the schematic) and the track bench 0.00020 and 0.0020 LSB on A8 and B0 (0.00013 and 0.0016
LSB), with 0.968 V of gate drive against 1.005 V.

Failures met while drawing it:

Gate drive fell by 67 mV
   The first drawing put 59 fF of wiring on GATE, 33 fF of it to VIN from gate lines beside the source
   bars of the next switch row, and the drive at tt fell to 0.938 V. Every other switch row is now
   drawn upside down, so gates face gates and source bars face source bars; GATE carries 32 fF and the
   drive is 0.968 V.

The smallest groups had the longest outputs
   A0 carried 1.07 fF of wiring on a 2.35 fF unit. The switch rows now end flush with the right edge,
   and A0 carries 0.41 fF.

VDD port on the wrong net
   The label went to the leftmost stub of any net, off the VDD track, and LVS found the well net
   without its port. Labels sit on their own net's track.

Minimum areas and spacings of the metals
   Gate pads of 0.29 um and single via pads broke M1.d, M2.d and M4.d, a substrate tie 0.145 um from a
   gate pad broke M1.b, and via pads narrower than their track left notches on metal3 (M3.b). Pads are
   0.31 um square, drain pads 0.33 um wide, stack pads 0.4 um, the tie 0.25 um below the lowest pad and
   via pads as tall as their track.

Capacitor weights and the role swap
-----------------------------------

``dac_weights`` measures every group of both banks in both halves on the ``sar_adc`` top level, its
controls from sources through kit buffers. The supplies ramp from zero, the top plates are parked,
tracked and released on the edges of ``benches/controller/controller_timing.inc``, and then each group rises by
one step in its own clock period and falls in the next, one half after the other. Bank A is stepped
from the start pattern and bank B from the exchanged start pattern (bank A at VREF, bank B at VSS), so
the two groups of a pair move the top plate over the same range. Each step is read before the rise,
after the rise and after the fall, which cancels a linear droop. ``benches/array/dac_weights.py`` scales each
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

``swap_acts`` runs two fast conversions of the whole converter with the logic (``benches/converter/converter.inc``,
the harness that ``benches/converter/eight_point.inc`` now includes; after the split, eight_fast at tt converted the
same eight codes with FLAG low and 16.485 uW in 1,135 s) and one ``cap_cmim`` unit added from
``xadc.topp`` to ``xadc.plate_pa8``. ``benches/converter/swap_acts.py`` is a charge model of both halves with the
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
   logic-side sources, bridges and kit buffers. ``benches/converter/eight_split.sp`` runs the eight points in
   fast mode at fast_hot with VDD at 1.32 V from the corner and VDDD at 1.08 V (``make eight_split
   CORNER=fast_hot``, 970 s). Every code converted exactly (51 to 972) with FLAG low. Over the last
   microsecond of reset the VDD current was 18.27 uA, against 3.97 uA with both supplies at 1.32 V
   (the same deck cut to one conversion with ``vddd`` at ``vdd``, 343 s, not kept), so the 0.24 V
   difference costs about 14.3 uA from VDD at fast_hot. The VDDD current fell from 1.83 to 1.35 uA.
   The analog gates driven from VDDD (driver slices, enable gates, the comparator's clock inverter)
   see a high level 0.24 V under their supply, and the path of the extra current was not isolated.
   Power from VDD and VREF over the eight conversions was 40.0 uW. The run at VDDD above VDD was not
   made.
   With the comparator, switches and array extracted (``signoff sim benches/block_benches.toml
   eight_split --corner fast_hot --at vddd=1.08,1.32`` on the tree of commit 032d505, about 29
   minutes each) the power is 49.09 uW against 28.55 uW with equal supplies, the VDD current over
   the conversions 24.87 against 9.30 uA and over the last microsecond of reset 21.24 against
   6.96 uA, so the extra current flows while converting as well as in reset; every code was exact
   with FLAG low in both runs.

Weights of the drawn array
--------------------------

dac_weights missed on the extracted array
   The 128-unit groups read 127.872 units, 0.128 unit from their weight against the row's 0.1 unit
   (dac_weights, tt, extracted), because the feeds gave the small groups more wiring capacitance to
   TOP per unit than A8. Metal5 trim tabs on the units of A8, A7 and A6 even it out, and the row now
   reads 0.0109 unit (Capacitor array layout, Equal group weights by trim tabs).

Real-number model
-----------------

``model/sar_analog.sv`` models the sampling network, both DAC halves unit by unit, the top-plate reset
with its hold leakage, and the comparator, and ``model/sar_adc_model.sv`` joins it to the unchanged
``rtl/sar_ctrl.sv``. ``model/README.md`` gives its equations. Each model bench first runs
``benches/model/model_blocks.py`` at its own corner, which simulates the blocks through the sign-off header
and netlist (the array extracted) and writes the parameter file that the model reads. The figures
below come from those runs at tt in fast mode (``make model_blocks``), unless said.

.. csv-table::
   :header: "Parameter", "tt, fast mode", "How it is simulated"

   "unit, array per half, top plate to the rest", "2.352 fF, 1350.3 fF, 56.2 fF", ".ac current into each bottom plate"
   "largest group error", "0.0106 unit (pa7)", "the same; dac_weights agrees within 0.0005 unit"
   "comparator noise", "0.161 mV (fast), 0.103 mV (slow)", ".noise at the mid-integration point"
   "comparator offset, 20 seeds", "1.89 mV sigma, -0.89 mV mean", "binary search with the kit's mismatch sections"
   "sampled noise", "0.079 mV (kT/C of the array 0.080 mV)", ".noise with the booster gates held"
   "tracking lag", "4.45 ns, 0.04 ns over the span", "ramps on the controller's sequence"
   "tracking static error", "-2.8 mV, 0.06 mV over the span", "the same; common to both halves"
   "top-plate leakage", "at most 4.8 pA", "DC sweep with the reset switches off"

Each figure was moved by a known cause on a patched copy (``make block_checks``): one kit unit added
to group pa5 raised its weight by 0.99993 unit and moved no other group by more than 2e-5; 10 Gohm
from TOPP to VSS lowered the leak current by V/R at every level; 1 kohm more in each input lead
raised the lag by 1.63 ns (1 kohm times the 1.63 pF that the input drives); a 2 mV source at the
gate of one input device moved the offset by 2.000 mV; 500 fF added to each top plate raised the
top plate's other capacitance by 499.9 fF and the sampled noise as an input by the factor 1.168
(1.164 from kT/C and the attenuation).

The model runs in Verilator. The same model in Icarus gave the same codes (two records of 4096
differed only in the ninth digit of the input) but took 5 to 8 s a record against 0.1 s, because the
controller's combinational block re-evaluates on every comparator change.

Results of the model at the three corners (``signoff sim signoff/sar_adc.toml BENCH --corner
CORNER``, commits fdaa05d to 07e9f05):

.. csv-table::
   :header: "Figure", "tt", "slow_cold", "fast_hot"

   "model_fast: SNDR, worst and median of 20 seeds", "61.71, 62.56 dB", "62.01, 62.80 dB", "61.50, 62.28 dB"
   "model_fast: FLAG rate, mean and largest of 20 seeds", "4.8, 6.0 %", "3.4, 4.2 %", "6.8, 7.5 %"
   "model_slow: SNDR, worst of 20 seeds", "61.93 dB", "62.02 dB", "61.82 dB"
   "model_slow: FLAG rate, mean of 20 seeds", "3.1 %", "2.2 %", "4.8 %"
   "agree: largest code difference", "0 LSB", "0 LSB", "0 LSB"
   "agree: comparator input at D0, largest difference", "0.091 mV", "0.092 mV", "0.129 mV"
   "the same with VCM started at its level (CI run of 61ab407)", "0.093 mV", "0.096 mV", "0.129 mV"
   "CPU of model_fast, model_slow, agree", "166, 231, 1,320 s", "172, 254, 1,211 s", "155, 207, 1,189 s"

model_inl at tt gives a median peak INL of 0.202 LSB for the search code and 0.195 LSB for the
corrected output over the twenty seeds (gain 0.0035 LSB), and medians of the rms INL of 0.107 and
0.057 LSB. With the planted booster fault the tracking fit's static error spreads by 240 mV over the
span and model_fast falls to 19.06 dB at tt (``tests/cases/faults/booster_plate.patch`` on a copy,
before the noise fixes below), and to 18.8 to 32.7 dB over the corners in the CI run of 61ab407.
The fitted equation alone predicted 19.1 dB at tt.
The agree bench's comparator inputs at D0 agree within 0.13 mV, about 0.07 LSB, so the model follows
the transistors well inside the one-LSB row.

Causes changed on the model benches
   Each bench was rerun by hand on the Verilator build and parameter file of its CI run (61ab407, tt)
   with one known change. agree: a comparator offset of 3 LSB (5.86 mV) in the model moved every one
   of the eight codes by 3 and max_diff_lsb from 0 to 3. model_fast: 2 mV of comparator noise took
   the worst seed from 61.71 to 52.26 dB, where the added noise power alone predicts 50.46 dB; the
   difference is the part of the noise that the repeated decisions of the check and the swap average
   out. model_inl: 0.8 unit more on group pa8 (0.4 LSB at the MSB transition) raised the median raw
   peak INL from 0.202 to 0.544 LSB, and 0.8 unit less to 0.448 LSB. The corrected peak rose with it
   (to 0.53 and 0.42 LSB), because a heavy bank A flags the conversions at the MSB transition, which
   then go out uncorrected, and a light bank A8 moves half its error to the transitions that A8
   decides in the swapped role (D8). The INL measurement itself is held to known answers in
   ``tests/test_model_measure.py``.

Model benches that failed on their first runs
   model_inl stopped because the model asks for the offset of its seed even with the noise off; the
   bench now writes zero offsets for every seed, since an offset moves no transition against
   another. The points reader of the model's bench read no line under Verilator, for the same
   ``$sscanf`` return as the parameter reader, and counts the fields that were filled too.

FLAG on 3 to 7% of conversions
   The plan expected FLAG on 15 to 20% of conversions at 0.7 mV of comparator noise. The comparator
   reaches 0.07 to 0.23 mV, and the FLAG rate on a sine near Nyquist is 2.2 to 6.8% over the modes
   and corners, highest at fast_hot, where the noise is highest.

Noise of the model frozen under Verilator
   The first Verilator build drew the sampled noise from a seed that never changed, so every
   conversion took the same draw, and it drew one comparator decision at time 0 that Icarus does not
   see, which shifted every later draw. Each draw now goes through a local seed that is written back,
   the comparator draws only while the top plates float, a fall of RST_TOP counts only after a rise,
   and the bench sets the input before it moves the clock. A test holds Verilator and Icarus to the
   same codes over 256 noisy conversions with mismatch.

Corrected INL read from half steps
   The first INL of the corrected output took a transition at every half LSB. Where C' equals C the
   output has no half step, so half the transitions were missing and the corrected peak read 0.25
   LSB worse than the raw one. The corrected output is the mean of two codes, so its transition to
   code k is taken as the mean of the levels at which it reaches k - 1/2 and k.

Leak sweep at slow_cold
   With the comparator decided, the operating point at slow_cold failed in gmin and source stepping,
   since the discharged integration nodes and the tail are held by leakage alone. Node sets and
   convergence options did not help. The latch is held by sources, so the transient operating point
   that ngspice falls back on cannot be metastable, and every point of the sweep after it is solved
   as DC. That deck alone accepts the fallback.

Offset search stopped by the time step
   In slow mode at fast_hot one comparison of the nominal offset search stopped with "timestep too
   small" at node vdd (the comparator's tail jump, changed since). A search that stops so runs
   once more with half the step, which passed, and the retries are printed.

CI time over 30 minutes
   ``.ci/run`` on a clean clone took 2,517 s (commit 61ab407), 2,417 s (50092df) and 2,184 s (6074219), with every row
   met and the four faults caught. The sar_adc rows take about 1,950 s and the faults 330 to 420 s.
   The seven eight-point transistor runs take 1,200 to 1,300 s each when eight runs share the
   machine, against 899 s alone. signoff starts the benches in the order of the rows, so
   track_stress (662 s at slow_cold) and swap_acts (507 s), whose rows are the project's own and
   come after the locked ones, start after about 1,300 s and end the phase; their order in the
   configuration does not change that. The tests now run beside the sign-off runs, which saved about
   100 s. The time stays on ``signoff/pending`` (``ci_wall_time``).

Compact models missing in the block decks
   The sign-off command loads the kit's compact models through its own ``.spiceinit``, which a deck
   that a command bench writes does not read by itself. The block decks load them with ``pre_osdi``
   from the folder beside the models that the header names.

Comparator noise deck took 176 s at tt
   ``benches/cmp_noise.sp`` simulates its noise copy, clocked and with its integration nodes held by
   inductors, in both transients, which needs 9,310 timepoints and 267,327 iterations. The block
   script runs the noise copy in a deck of its own and gets the same 0.1611 mV in 2 s.

Operating point of the tracking deck
   The node between the two off reset switches is set only by leakage, and the operating point took
   3,500 iterations. ``.option rshunt=1e13`` brought it to about 200 and moves a top plate by less
   than 30 uV at the read (1e14 did not converge, 1e12 moved a plate by 116 uV).

Latch at its metastable point in the leak sweep
   A DC sweep with the clock high left the latch at its metastable point in slow mode, where the input
   pair drew 3.4 nA and the leak table read 1705 pA. The latch nodes are now held decided by sources,
   and the table takes the mean of the precharged and the decided comparator.

Model parameter reader under Verilator
   Verilator's ``$sscanf`` returns -1 when the line ends before the last conversion, where Icarus
   returns the number of fields read, so under Verilator every line was skipped. The reader counts the
   fields that were filled.

Logic bench
-----------

``model/logic_bench.sv`` converts 11,430 inputs around the model in ten runs (``benches/logic/logic_bench.sh``):
three mismatch seeds and the nominal array, bank skews of 0.4 unit a half in both directions, and two
runs with 0.3 LSB of comparator noise. Every conversion is compared with a replica of the sequence
written in the bench, which takes the model's own comparator decisions in order, and, where the input
lies more than six noise sigmas from every threshold, with two independent noise-free conversions in
the normal and the swapped role (S = C + C', FLAG when the check fails or both swapped comparisons
disagree). The inputs include the carries at codes 127/128 to 895/896, inputs beyond each end of the
span, a reset in mid-conversion and SWAP_EN low. The controller gives 0 failures with 4,237 conversions
compared against both roles (``make logic_bench``). The planted fault ``far_edge_bit`` (cycle 16 takes
the far bit itself among the decided bits) gives 8,342 failures by the replica and 3,687 by the
two-role reference.

Few swapped codes compared at first
   With 0.03 LSB of noise the correction window of the skewed runs lay almost wholly inside the six
   sigma margin, so the two-role reference compared few conversions where C' differs from C. Finer
   sweeps across the MSB transition and a run with bank A light and bank B heavy in one half brought
   that to 290.

FLAG band beside the MSB transition
   Any skew that makes bank A heavy in one half opens a band at the MSB transition, as wide as the
   skew's shift, in which the check at cycle 14 does not flip and FLAG rises. Opposite skews in the
   two halves therefore always leave such a band on one side. This follows from the check as
   specified and is counted in the FLAG rate.

Comparator noise bench
----------------------

``cmp_noise`` now runs the comparator part of the block simulations in each mode. Its transient and
its noise copy are separate decks, which gives the same 0.1611 and 0.1033 mV at tt in 8 s, where the
deck with both copies took 161 s.

Stock flow
----------

``benches/logic/flow.sh`` runs ``sar_ctrl`` through the stock OpenROAD flow for IHP SG13G2 at 62.5 ns
(``flow/config.mk``, ``flow/constraint.sdc``), then times the routed design with the flow's
extracted parasitics one Liberty corner a session with a 5% derate, and takes power at typical from
the activity of 300 conversions of the routed netlist in Icarus, which must give the same results as
the RTL. The comparator outputs are constrained from the falling edge of CLK, and the outputs to the
analog blocks must settle within 3 ns of their edge.

Clock tree fanout of 16
   With a buffer distance of 100 um the root buffer drove all 16 leaf buffers, against the Liberty
   limit of 8, and slack did not show it. At 50 um the tree gains a level and the electrical report
   is empty.

Netlist results one conversion late
   In the zero-delay netlist EOC and DOUT race, so results sampled at the rise of EOC came one
   conversion late. The activity bench reads them at the falling edge.

Comparator constraint from the wrong edge
   The first constraint let CMP_P and CMP_N change after the rising edge, but the comparator's SR
   latch holds them through the high phase. They are now constrained from the falling edge.

Two-LSB correction mode
-----------------------

The sixteen-cycle sequence withholds its correction wherever the two roles differ, because a bank
error that widens a bin also makes the check of cycle 14 fail in the far part of that bin. With
CORR2 high a seventeenth cycle compares at the swapped transition one code further out, the check
only marks an input beyond either end, and C' is measured from C - 2 to C + 2 (README, Conversion).
With CORR2 low the controller repeats the sixteen-cycle sequence: ``tests/rtl/tb_corr2_low.sv`` runs
it beside the earlier controller, kept in ``tests/cases/sar_ctrl_sixteen_cycle.sv``, on random
comparator decisions, mode pins and resets, and every output agrees after every clock edge of 20,000
cycles (1,210 conversions). With CORR2 high the same bench finds 37,710 differences, so it sees the
pin.

Controller
   All three swapped comparisons use one function, the swapped image of the state in which the
   search compares at a transition m, which holds the bits of m above its lowest set bit. Cycles 15
   and 16 give it the near and far edges of the bin, cycle 17 the transition into C + 2 or C - 1.
   When cycle 17 compares nothing (C' = C, a contradiction, or an end of the range) the DAC holds its
   pattern, which switches no plate. Over-range is C at 0 or 1023 with a failed check, the one case
   in which the check still tells something. ``circuits/sar_adc.spice`` gains no pin, because the
   controller sits outside it in d_cosim, like FAST, SWAP_EN and RST_N; CORR2 enters the benches
   through ``benches/converter/converter.inc`` and the wrapper's input vector. The flow gives 869 cells
   (562 before) on 12,107 um2, about twice the 150 cells that the plan expected, with slack of
   0.374 ns (slow) and 0.131 ns (fast) and 168.2 uW at 16 MHz (flow, stock flow).

RTL against both roles
   ``tests/rtl/tb_swap.sv`` with ``+corr2=1`` converts 3,402 inputs with bank skews up to 1.5 units
   a half on a charge model of both halves and compares S with C + C', C' being the independent
   swapped conversion held to C +- 2. Every conversion agrees with FLAG low; 1,025 reach C +- 2 and 124
   are saturated. The 56 misses of the one-LSB run with a 0.8-unit skew a half are corrected in this
   mode.

Model with the time rounded to nanoseconds
   With 17-cycle conversions the model's fast-mode SNDR with CORR2 read 60.56 dB and showed a tone of
   0.72 mV at bin 9. Verilator 5.046 rounds ``$realtime`` to whole nanoseconds inside a function, and
   every other sampling instant of a 17-cycle conversion falls on a half nanosecond, so those
   conversions lost their tracking-lag term. The caller now passes the time in, and the test that
   holds Verilator to Icarus runs with a tracking lag and with CORR2 high; the earlier sources fail
   it in both modes. The same rounding had made the input slope slightly wrong in the sixteen-cycle
   mode, so sndr_fast at tt moved from 61.71 to 61.86 dB and CORR2 reads 62.20 dB.

INL ramp too coarse
   At 8 ramp points an LSB a transition is found within 1/16 LSB, which moved the median peak-INL gain
   by up to 0.04 LSB (0.066 against 0.101 LSB with CORR2). model_inl now takes 32 points an LSB; 64
   points agree within 0.002 LSB. The one-LSB gain reads 0.014 LSB at that resolution, where 0.0035 LSB
   was recorded before.

Bank errors in kit units
   The parameter file holds group weights in kit units, and the array holds 1.121 kit units an LSB
   (2.637 fF an array unit against the kit's 2.352 fF), so the first bank-error table was 11% short.
   Its errors are now given in array units.

Settled deck without a value
   ``meas avg`` prints its window on the same line as its value, so the reader of the settled
   tracking deck found none. The deck prints the average again on a line of its own.

What the model's tracking tables leave out
   The block decks start from an operating point with VCM at its DC level and a 125 ns reset, not
   after a 3 us reset. ``make track_settled`` runs six conversions and compares the sixth with the
   first, at tt (358 s): VCM lies 3.9 mV above its level at the first sampling instant and 2.7 mV
   below at the sixth, the static error moves by up to 7.07 mV common to both halves (0.0036 LSB
   differential), and the lag is 0.04 to 0.51 ns shorter, which acts as a delay. The leak table at
   the settled VCM differs by 0.0002 pA, and any weighting of the precharged and decided comparator
   moves it by at most 0.092 pA (3e-4 LSB over the longest hold). The model with the settled tables
   gives 61.72 and 62.24 dB (one-LSB and CORR2, worst of 20 seeds, against 61.86 and 62.20 dB), gains
   of 0.0137 and 0.0997 LSB (against 0.0142 and 0.1013), the same eight codes and D0 inputs within
   0.0066 mV, so the row ``model_track_first_conversion`` is closed.

Bank errors against the reach
   model_inl converts a noise-free ramp of 32,641 points with the nominal extracted array and whole
   array units added to group A8 of one half or of both, in each setting. With 1.0 unit on both
   halves the one-LSB mode saturates half the conversions; CORR2 saturates 0.13 to 0.18%, which lie
   on its reach, and none with 1.0 or 1.5 units on one half. With 1.5 units heavy on one half 16
   conversions within 0.47 LSB of mid-scale raise FLAG with S = 2C. A light A8 makes the swapped role
   non-monotonic at its D8 transitions, where a few conversions give C' = C where the swapped search
   gives C + 2 (R6-7). The peak INL with SWAP_EN low follows 0.5, 0.75, 1 and 1.5 times the error,
   and with CORR2 and one half in error it is 0.281 times the error, as a step model of both roles
   predicts within 0.004 LSB.

Inputs of swap_acts_corr2
   With two units on A8 of the P half, inputs in the middle of the window of each role give the same
   DOUT and DHALF as the converter without them, because the sum of both roles cancels the error, so a
   cause change could not move the figure there. The inputs (+252.87 and -252.89 LSB) sit where the
   normal role's transitions move by half an LSB and keep 0.37 LSB from every threshold of both roles
   with one and with two units, and at least 0.34 LSB for a top-plate parasitic of 0 to 40 units and a
   common mode of 0.5 to 0.7 V. At tt they convert to 765.0 (C 764, C' 766) and 258.0 (C 259, C' 257),
   0 mismatches. With one of the two units taken out they give 764.5 and 258.5 as the charge model of
   one unit predicts, and with none 764.0 and 259.0, two mismatches each
   (``make swap_acts_corr2_one_unit_check``, ``make swap_acts_corr2_no_unit_check``). The post told of
   one unit on the deck of two refuses the inputs, since they no longer move C' by two both ways.

Shorter start of the project's converter decks
   eight_fast_corr2, swap_acts and swap_acts_corr2 start with VCM at its level and a 1.5 us reset, as
   the former agree deck did, since their rows need no power-up; eight_fast and eight_slow keep the
   3 us start from zero. eight_fast_corr2 gave the same codes and FLAG both ways at tt, 78,540 against
   85,453 timepoints (801 against 949 s), swap_acts 25,661 against 32,968 (250 against 313 s) with the
   same outputs, and swap_acts_corr2 26,428 against 33,804 (302 against 362 s).

Block figures with a changed cause
   reset_midconversion at fast_hot with each reset one cycle later (cycles 9.25 and 15.25, ``make
   reset_late_check``) reset at 0.828 and 3.141 us against 0.766 and 3.016 us, from other bank
   patterns, and every plate was within 0.120 mV of the start pattern 15 ns after each reset in both
   runs; the largest device voltages stayed the same (1.478 V sampling booster, 1.386 V reset switch,
   1.421 V sampling switch) and the comparator input's 1.174 V became 1.180 V. eight_split at fast_hot
   (``make split_half_check``) draws 18.26 uA from VDD in reset with VDDD at 1.08 V, 5.52 uA at 1.20 V
   and 3.96 uA with both at 1.32 V, so the extra current is 14.30 uA at a 0.24 V shortfall and 1.56 uA
   at 0.12 V, about a ninth, as subthreshold current through gates held short of their supply
   should; every code was exact in all three. The 1.08 V run gives 1.07 uA into VDDD and 42.0 uW,
   where the earlier notes give 1.35 uA and 40.0 uW, and the current with equal supplies now comes
   from the whole deck rather than from one cut to a conversion.

Logic bench in the two-LSB mode
   ``model/logic_bench.sv`` converts 20,088 inputs in 23 runs, one at a time, in about 50 s of CPU.
   The ten earlier runs keep CORR2 low and give the same counts as before. Thirteen set it high: no
   error, 1.0 and 1.5 units of both signs on A8 of one half and of both halves, 1.5 units on the D0
   units of either bank (which move the swapped transitions next to both ends), and a noisy run.
   They include codes 0, 1, 2, 1021, 1022 and 1023, inputs beyond both ends, a reset in cycle 17 and
   CORR2 and SWAP_EN changed between conversions in every order. Every conversion is judged against a
   replica of the sequence on the model's own noise draws, the DAC patterns of cycles 15 to 17, and,
   where margins exceed six noise sigmas and the swapped transitions rise in order, the noise-free
   swapped search held to C +- 2. The result is 0 failures, 7,923 conversions checked against both
   roles (3,455 with CORR2), 2,340 at C +- 2, 219 saturated (only with 1.5 units on both halves) and
   13 held at an end. The planted fault ``extra_edge_off_by_one`` (cycle 17 compares at the transition
   into C + 3) gives 2,287 failures, all with CORR2, and ``far_edge_bit`` 16,270.

One-LSB reference beyond its reach
   With whole units on A8 the two-role reference of the CORR2-low conversions failed in a few
   conversions (2, 7 and 8 in three runs) while the controller matched the replica, because the
   reference took S = C + C' with C' two codes from C, which the one-LSB sequence cannot reach. Such
   conversions are compared against both roles only where the swapped code lies within C +- 1.

Electrical reports of the flow
   A clean ``report_check_types -violators`` report is an empty file, which cannot be told from a
   report never written, so ``flow/sta.tcl`` also prints the timing session's own slew, capacitance
   and fanout counts and the reader requires the report's rows to match them. A fanout limit of 4 in
   a copy of the constraints gave 318 violations, the 159 drivers with more than four loads at each of
   the two corners. CORR2 was missing from the constraints' mode inputs, so it had no input delay; it
   was found by reading the file and added before the first flow run. The logic's power rose from
   125.2 to 168.2 uW, 167.4 uW on the earlier stimulus, so the rise comes from the larger logic,
   mostly its clock tree (72 against 38 uW).

CI time with the two-LSB mode
   ``.ci/run`` on a clean clone of commit 5a5da91 (8 cores, empty HOME, PATH without pyenv) took
   1,859 s and 151.4 CPU-minutes (user and system of every process it ran, which ``.ci/run`` now
   prints): ``signoff/cdac_half.toml`` in about 15 s, the 28 rows of ``signoff/sar_adc.toml`` in
   1,482 s and its five faults in 350 s, with 367 tests in 506 s beside them. The run before the
   two-LSB mode took 228 CPU-minutes. The agree bench's three transistor runs are gone, eight_fast
   runs the model on its own inputs for about 38 s a corner, and the two new transistor decks and
   the larger logic bench add about 1,250 s. eight_fast_corr2, whose row comes after the locked ones,
   started when the first eight-point decks ended and set the end of the spec phase. The times below
   are each run's analysis time where ngspice prints it, else the CPU time that the bench prints,
   else the time from its deck to its last file, with up to eight runs side by side.

   .. csv-table::
      :header: "Bench", "Corner", "Time"

      "eight_fast (transistors, then the model)", "tt, slow_cold, fast_hot", "1,006 s + 38 s; 1,001 s + 40 s; 985 s + 34 s"
      "eight_slow", "tt", "984 s"
      "eight_fast_corr2", "tt", "834 s"
      "track_stress", "tt, slow_cold, fast_hot", "236 s; 454 s; 188 s"
      "swap_acts, swap_acts_corr2", "tt", "289 s; 294 s"
      "cmp_offset, 30 samples", "tt", "314 s in all"
      "model_fast", "tt, slow_cold, fast_hot", "132 s; 134 s; 128 s"
      "model_slow", "tt, slow_cold, fast_hot", "147 s; 161 s; 159 s"
      "model_inl", "tt", "109 s"
      "flow (2 threads)", "", "225 s wall, 227 s CPU"
      "dac_weights, swap_levels, logic_bench", "tt", "131 s; 81 s; 72 s"
      "cmp_noise", "tt, slow_cold, fast_hot", "5 s; 8 s; 6 s"

   The rows add up to about 8,150 s and the faults to 350 s of wall time on their workers.

   The same ``.ci/run`` on a clean clone of commit 67987dd, pinned to two cores with ``taskset``,
   passed in 4,690 s (78 minutes, within CI's 120) and 144.7 CPU-minutes: the 28 rows in 4,146 s, the
   five faults in 511 s and the 367 tests in 952 s beside them. The eight-point decks took 866 to
   1,264 s of analysis there, the longer ones while the tests shared the two cores.

CI time with the drawn comparator and switches
   ``.ci/run`` on a clean clone of commit b3d0891 (8 cores, empty HOME, PATH without pyenv) passed in
   2,008 s and 154.2 CPU-minutes: ``signoff/bootstrap_switch.toml``, ``signoff/cdac_half.toml`` and
   ``signoff/comparator.toml`` in about 80 s together, each SIGNOFF PASS, the 28 rows of
   ``signoff/sar_adc.toml`` in 1,561 s and its five faults in 373 s (SIGNOFF PASS), with 409 tests in
   506 s beside them. Earlier runs of this work: 8a99e78 (1,767 s, 155.4 CPU-minutes) failed because
   the planted booster fault had lost its first lines; 86dd98e passed (2,007 s, 157.2 CPU-minutes)
   with the fingers joined as ng; 3ca1438 (2,146 s, 172.6 CPU-minutes, with other runs of the
   designers beside it) failed because track_stress at fast_hot stopped with "timestep too small" at
   the SAMPLE buffer on the netlists joined as m, which a maximum step of 0.5 ns (from 1 ns) mends.
   Against the run of 5a5da91 the drawn blocks add about 3 CPU-minutes, over the aim of 150. The
   times below are taken as in the table above.

   .. csv-table::
      :header: "Bench", "Corner", "Time"

      "eight_fast (transistors, then the model)", "tt, slow_cold, fast_hot", "1,015 s; 971 s; 998 s of analysis"
      "eight_slow", "tt", "1,011 s"
      "eight_fast_corr2", "tt", "869 s"
      "track_stress", "tt, slow_cold, fast_hot", "232 s; 506 s; 232 s"
      "swap_acts, swap_acts_corr2", "tt", "298 s; 304 s"
      "cmp_offset, 30 samples", "tt", "372 s in all"
      "model_fast", "tt, slow_cold, fast_hot", "129 s; 134 s; 126 s"
      "model_slow", "tt, slow_cold, fast_hot", "151 s; 151 s; 150 s"
      "model_inl", "tt", "100 s"
      "flow (2 threads)", "", "209 s"
      "dac_weights, swap_levels, logic_bench", "tt", "133 s; 85 s; 58 s"
      "cmp_noise", "tt, slow_cold, fast_hot", "6 s; 6 s; 6 s"

   The rows add up to about 8,250 s of wall time on their workers. The two-core run was not repeated
   on this work; at 154 CPU-minutes it should take about 85 minutes, within CI's 120.

   ``.ci/run`` on a clean clone of commit 12d574f, which changed documents and benches outside CI,
   passed with every configuration SIGNOFF PASS and 409 tests, in 4,042 s and 309.4 CPU-minutes,
   with two sampled_distortion runs beside it for its first 45 minutes. eight_slow took 2,505 s of
   analysis against 1,011 s in the run of b3d0891, more than the two added runs on eight cores
   account for; the cause was not isolated, and ``ci_wall_time`` keeps the figures of the run of
   b3d0891.
