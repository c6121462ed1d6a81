gom-swapbank-sar datasheet
==========================

gom-swapbank-sar is a 10-bit fully differential successive-approximation ADC hard macro for IHP
SG13G2, built from ``sg13_lv`` transistors and ``cap_cmim`` capacitors. It converts at 1 MS/s from
a 16 MHz clock, or at 100 kS/s from a 1.6 MHz clock in its low-noise mode. Each half of the
capacitor DAC holds two identical binary banks. After the binary search the banks exchange roles,
two more comparisons find the code of the swapped DAC, and the output is the sum of both codes in
half-LSB steps. The mismatch between the banks, which sets the error of the MSB transition, cancels
in that sum without trimming or calibration. With CORR2 high a seventeenth cycle finds the swapped
code within two codes of the search result and applies the correction in every conversion.

Block diagram
-------------

::

    VINP ─► bootstrap_switch (P) ─► bottom plates ┐
    VREF ─► cdac_driver (P) ──────► bottom plates ┴ cdac_half (P) ── TOPP ─┐
                                                                            ├─► comparator ─► sar_ctrl ─► DOUT[9:0] DHALF FLAG EOC
    VREF ─► vcm_reset ── VCM ── top-plate reset switches ──────────────────┤       ▲ CMP_FAST        ▲ CLK RST_N FAST SWAP_EN CORR2
    VINN ─► bootstrap_switch (N), cdac_driver (N), cdac_half (N) ── TOPN ───┘       └── controls ◄───┘

The input is tracked on the bottom plates of both DAC halves through bootstrapped NMOS switches while
the top plates are held at VCM (0.75 VREF). The sampling instant is the opening of the top-plate reset
switches. The bottom plates are then driven from VREF and VSS by tri-state inverters, one per group.
The comparator is an integrating dynamic preamplifier with NMOS inputs ahead of a StrongARM latch and
an SR latch; FAST selects its shorter integration. The controller ``sar_ctrl`` is synthesised logic
on VDDD.

Pins
----

========== ========= ===========================================================================
Pin        Direction Description
========== ========= ===========================================================================
VINP, VINN in        differential input, 2.0 V span (VINP - VINN from -VREF to +VREF) around 0.6 V
VREF       in        reference, 0.9 to 1.0 V (1.0 V nominal)
VDD        supply    analog supply, 1.08 to 1.32 V
VDDD       supply    logic supply, at most 0.24 V below VDD and never above it
VSS        supply    ground
CLK        in        16 MHz (FAST = 1) or 1.6 MHz (FAST = 0)
RST_N      in        asynchronous reset, active low
FAST       in        1 selects 1 MS/s, 0 the low-noise mode at 100 kS/s
SWAP_EN    in        1 enables the role-swap correction
CORR2      in        1 selects the two-LSB correction in 17 cycles, 0 the one-LSB correction in 16
DOUT[9:0]  out       result in offset binary, bits 10 to 1 of S
DHALF      out       bit 0 of S, the half-LSB bit from the two roles
FLAG       out       the result is uncorrected, S = 2C (see Conversion timing)
EOC        out       high for one cycle when DOUT, DHALF and FLAG are new
========== ========= ===========================================================================

One LSB is 2 VREF / 1024 (1.953 mV at VREF = 1.0 V). The ideal code of a differential input Vd is
floor(Vd 512 / VREF + 512), and the centre of code k lies at Vd = (k - 511.5) VREF / 512. The output
value is DOUT + DHALF / 2 in LSB.

Conversion timing
-----------------

A conversion takes sixteen cycles of CLK with CORR2 low (1 MS/s at 16 MHz, 100 kS/s at 1.6 MHz) and
seventeen with CORR2 high (941 kS/s and 94.1 kS/s). The controller changes the DAC at the rising edge,
the DAC settles while CLK is high, and the comparator decides while CLK is low.

===== ====== ==================================================================================
Cycle Phase  Action
===== ====== ==================================================================================
1     park   RST_TOP rises and every bottom plate is driven to VREF. The drivers release at the
             falling edge, and SAMPLE rises at the next rising edge (break-before-make).
2, 3  track  The bottom plates track the input. RST_TOP falls at the falling edge of cycle 3, which
             is the sampling instant, and SAMPLE falls at the rising edge of cycle 4.
4     search The drivers make the start pattern (bank A at VSS, bank B at VREF) and D9 is decided.
5-13  search D8 to D0, one decision a cycle. The MSB step raises bank A of the lower half, and each
             later step lowers a group of bank B of the higher half.
14    check  The D0 unit steps the threshold to the far edge of the final bin. The comparator must
             flip, or FLAG is set and S = 2C.
15    swap   Banks exchanged, the DAC in the swapped image of the state in which D0 was decided.
16    swap   Banks exchanged, in the swapped image of the state in which the far edge of C was
             decided. C' is C - 1, C or C + 1, and S = C + C' is clamped to 0 to 2046.
17    swap   CORR2 high only. Banks exchanged, in the swapped image of the state that compares at
             the transition into C + 2 when cycles 15 and 16 put the input above the one into
             C + 1, or into C - 1 when they put it below the one into C. Otherwise nothing is
             compared and the DAC holds.
===== ====== ==================================================================================

With CORR2 low, DOUT, DHALF and FLAG change at the rising edge that ends cycle 16, where EOC rises
for one cycle, and FLAG means that the check of cycle 14 did not flip or that both swapped
comparisons disagreed. With CORR2 high they change at the edge that ends cycle 17. C' is then C - 2
to C + 2, held at C + 2 or C - 2 when the swapped code lies further, and no comparison is made beyond
either end of the range. The check only marks an input beyond either end: FLAG rises, with S = 2C,
when C is 0 or 1023 and the check did not flip, or when the swapped comparisons contradict each other
(below the swapped transition into C and above the one into C + 1). With SWAP_EN low, S = 2C in
either mode. FAST, SWAP_EN and CORR2 are sampled in the park cycle. The track window, from the rise of SAMPLE to the
sampling instant, is 1.5 clock periods (93.75 ns in fast mode, 937.5 ns in slow mode). The longest
hold of the sampled charge, from the sampling instant to the last comparison, is 13 cycles (0.81 us
and 8.1 us).

Operating conditions and power-up
---------------------------------

===================== ================================================
Condition             Range
===================== ================================================
VDD                   1.08 to 1.32 V
VDDD                  VDD - 0.24 V to VDD
VREF                  0.9 to 1.0 V, no later than VDD, at most VDD + 0.3 V
Junction temperature  -40 to 125 C
Input common mode     0.6 V
CLK                   16 MHz (FAST = 1) or 1.6 MHz (FAST = 0), 50% duty
===================== ================================================

RST_N must stay low for at least 3 us after VDD and VREF are valid, and for at least 2 clock cycles,
because the VCM divider needs that time to come within 20 mV of its level. During reset SAMPLE and
RST_TOP are low and the drivers hold the start pattern, so both boosters charge and the floating top
plates stay within the range of a conversion. The first conversion after reset is valid. An
assertion of RST_N of any length aborts the conversion and clears DOUT, DHALF and FLAG. FAST and the
clock frequency may change only while RST_N is low, and SWAP_EN and CORR2 at any time, taking effect
at the next park cycle. VDD must come up no later than VREF, because the
wells of the drivers' PMOS devices sit on VDD.

Electrical characteristics
--------------------------

Each figure names the bench that made it and its source: transistors (every block from its
schematic with estimated wire loads, except ``cdac_half``, which is simulated from its extracted
layout), the schematic of one block, the extracted array, the real-number model, or the logic's
stock flow. The model takes its parameters from block simulations that its bench runs at the same
corner on the same netlists. Corners: tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs
passives) and fast_hot (ff, 1.32 V, 125 C, bcs passives), VREF 1.0 V, input common mode 0.6 V.
The rows of the specification and the figures that their benches print come from the CI run of
commit 5a5da91 (``signoff run signoff/sar_adc.toml`` in ``.ci/run`` on a clean clone). A figure whose bench names a make target comes from that bench run on its
own (``signoff sim``), as the design notes record it. The block simulations of model_fast run on
transistors with the extracted array; the comparator rows are judged on its schematic alone.

Conversion
~~~~~~~~~~

.. csv-table::
   :header: "Parameter", "tt", "slow_cold", "fast_hot", "Limit", "Bench, source"
   :widths: 40, 10, 10, 10, 12, 18

   "Largest code error, eight code centres, fast mode (LSB)", "0", "0", "0", "2, and 1 at tt", "eight_fast, transistors"
   "Largest code error, eight code centres, slow mode (LSB)", "0", "0", "0", "1 at tt", "eight_slow, transistors; slow_cold and fast_hot by make eight_slow, design notes"
   "Largest code error, eight code centres, fast mode, CORR2 high (LSB)", "0, FLAG low", "", "", "1 at tt", "eight_fast_corr2, transistors"
   "SNDR at 497.8 kHz, 0.98 V peak, fast mode, worst of 20 seeds", "61.86 dB", "61.88 dB", "61.32 dB", "55 dB min", "model_fast, model"
   "SNDR at 49.8 kHz, 0.98 V peak, slow mode, worst of 20 seeds", "61.93 dB", "62.03 dB", "61.82 dB", "58 dB (stretch)", "model_slow, model"
   "Model against transistors, eight code centres (LSB)", "0", "0", "0", "1", "eight_fast, model and transistors"
   "Comparator input at the D0 decision, largest difference of model and transistors", "0.091 mV", "0.092 mV", "0.129 mV", "", "eight_fast, model and transistors"
   "MSB transition, normal against swapped bank roles (LSB)", "8.8e-14", "", "", "0.499 at tt", "swap_levels, extracted array"
   "Largest group deviation from its weight (unit)", "0.0109", "", "", "0.1 at tt", "dac_weights, extracted array"
   "Conversions with one unit on A8 of the P half that differ from both roles, C' = C + 1 and C - 1", "0", "", "", "0 at tt", "swap_acts, transistors"
   "Conversions with two units on A8 of the P half that differ from both roles, CORR2 high, C' = C + 2 and C - 2", "0", "", "", "0 at tt", "swap_acts_corr2, transistors"

Inputs beyond either end of the span raise FLAG and convert to 0 or 1023 in both modes, because the
check of cycle 14 cannot flip there. The model's SNDR is simulated with comparator and sampled noise,
the comparator offset of each seed, unit capacitor mismatch from the kit's matching and the tracking
and leakage tables of the blocks. The next section gives these figures for each setting of SWAP_EN
and CORR2.

What the correction buys
~~~~~~~~~~~~~~~~~~~~~~~~

The three settings are SWAP_EN low (the search code C, S = 2C), the one-LSB mode (CORR2 low) and the
two-LSB mode (CORR2 high). In the one-LSB mode the check of cycle 14 withholds the correction in the
bins that a bank error has widened, which are the bins where the two roles differ, and it fails under
comparator noise near every far edge. In the two-LSB mode the correction is applied in every
conversion that is not over-range or contradictory, and it reaches further.

.. csv-table::
   :header: "Figure", "Setting", "tt", "slow_cold", "fast_hot", "Bench, source"
   :widths: 34, 14, 10, 10, 10, 18

   "SNDR, fast mode, worst and median of 20 seeds (dB)", "SWAP_EN low", "59.97, 61.00", "60.13, 61.17", "59.66, 60.60", "model_fast, model"
   "", "one-LSB", "61.86, 62.57", "61.88, 62.74", "61.32, 62.21", "model_fast, model"
   "", "CORR2", "62.20, 63.14", "62.33, 63.22", "62.05, 63.04", "model_fast, model"
   "SNDR, slow mode, worst and median of 20 seeds (dB)", "SWAP_EN low", "60.25, 61.19", "60.26, 61.27", "60.08, 60.94", "model_slow, model"
   "", "one-LSB", "61.93, 62.80", "62.03, 62.94", "61.82, 62.59", "model_slow, model"
   "", "CORR2", "62.28, 63.10", "62.31, 63.17", "62.19, 63.12", "model_slow, model"
   "FLAG rate on the sine, fast mode, mean of 20 seeds (%)", "SWAP_EN low, one-LSB", "4.77", "3.58", "6.91", "model_fast, model"
   "", "CORR2", "0.000", "0.000", "0.000", "model_fast, model (row flag_rate_corr2, 0.5 % max)"
   "FLAG rate on the sine, slow mode, mean of 20 seeds (%)", "SWAP_EN low, one-LSB", "3.13", "2.22", "4.81", "model_slow, model"
   "", "CORR2", "0.000", "0.000", "0.000", "model_slow, model"
   "Conversions of the sine with C' other than C, fast mode (%)", "one-LSB", "14.1", "13.1", "16.0", "model_fast, model"
   "", "CORR2", "16.6", "15.1", "19.5", "model_fast, model"
   "Peak INL, median of 20 seeds, search code and output (LSB)", "SWAP_EN low", "0.220, 0.220", "", "", "model_inl, model"
   "", "one-LSB", "0.220, 0.185", "", "", "model_inl, model"
   "", "CORR2", "0.220, 0.125", "", "", "model_inl, model"
   "rms INL, median of 20 seeds, search code and output (LSB)", "SWAP_EN low", "0.098, 0.098", "", "", "model_inl, model"
   "", "one-LSB", "0.098, 0.053", "", "", "model_inl, model"
   "", "CORR2", "0.098, 0.049", "", "", "model_inl, model"
   "Median peak-INL gain (LSB)", "one-LSB", "0.014", "", "", "model_inl, model (row inl_gain, 0.3 min, stretch, unmet)"
   "", "CORR2", "0.101", "", "", "model_inl, model (row inl_gain_corr2, 0.06 min)"

The sine is 0.98 V peak at 497.8 kHz (fast) and 49.8 kHz (slow) with CORR2 low, and at 468.5 kHz and
46.85 kHz with CORR2 high, where a conversion takes 17 cycles. The INL comes from a noise-free ramp
of 32 points an LSB, after a least-squares line, in fast mode. The gain of the two-LSB mode is that
of the average of both roles at the kit's matching (sigma 0.83 % for a unit), where the median peak
INL of the search code is 0.22 LSB, so no correction of the MSB transition can reach the stretch
row's 0.3 LSB. On the sine at this matching C' reaches C + 2 or C - 2 in 0 to 4 of the 81,920
conversions of each corner.

The reach follows from the two roles' codes. A bank error e (sum A - sum B) in one half moves the
swapped transitions by about e LSB against the normal ones, and an error common to both halves by
2e. The one-LSB mode therefore corrects a common error below 0.5 unit a half and the two-LSB mode
below 1 unit a half (2 units in one half). Beyond that C' is held at the reach, FLAG stays low, and S
is off by the excess. The table gives the shares of a noise-free ramp (32,641 conversions) with whole
array units added to group A8 of one half or of both, with the nominal extracted array at tt. A
conversion is corrected when FLAG is low and C' differs from C, saturated when C' sits at the reach
while the swapped role's own code lies further, and missed when FLAG is low and C' is neither.

.. csv-table::
   :header: "Error on A8", "SWAP_EN low: flagged, peak INL", "one-LSB: corrected, saturated, missed, flagged, peak INL", "CORR2: corrected, saturated, missed, flagged, peak INL"
   :widths: 16, 20, 32, 32

   "none", "0.10 %, 0.048", "0, 0, 0, 0.10 %, 0.048", "0, 0, 0, 0, 0.048"
   "+1.0 unit, P half", "0.37 %, 0.522", "49.8, 0.10, 0, 0.37 %, 0.499", "50.0, 0, 0, 0, 0.285"
   "-1.0 unit, P half", "0.28 %, 0.507", "50.0, 0.17, 0, 0.28 %, 0.294", "50.1, 0, 0, 0, 0.309"
   "+1.5 units, P half", "0.58 %, 0.752", "49.8, 24.7, 0, 0.58 %, 0.742", "50.2, 0, 0, 0.05 %, 0.421"
   "-1.5 units, P half", "0.46 %, 0.752", "50.0, 25.0, 0.02, 0.46 %, 0.279", "50.3, 0, 0.02, 0, 0.602"
   "+1.0 unit, both halves", "0.28 %, 1.011", "50.0, 49.5, 0, 0.28 %, 0.649", "50.3, 0.13, 0, 0, 0.544"
   "-1.0 unit, both halves", "0.09 %, 0.983", "50.2, 49.9, 0.01, 0.09 %, 0.896", "50.3, 0.18, 0.01, 0, 0.582"
   "+1.5 units, both halves", "0.37 %, 1.483", "50.0, 49.7, 0, 0.37 %, 1.211", "50.3, 49.3, 0, 0, 0.751"
   "-1.5 units, both halves", "0.08 %, 1.481", "50.2, 50.1, 0.10, 0.08 %, 1.429", "50.2, 49.7, 0.10, 0, 0.749"

Shares are in percent of the ramp and the peak INL of the output is in LSB (model_inl at tt, model).
With 1.5 units heavy on one half the swapped MSB transitions are no longer monotonic, so 16 inputs
within 0.47 LSB of mid-scale raise FLAG with S = 2C in the two-LSB mode. A light A8 makes the swapped
role non-monotonic at its D8 transitions, where a few conversions come out with C' = C while the
swapped search gives C + 2 (the missed column). Such errors lie about ten sigma of the kit's matching
of a 128-unit group away. The 0.10 % flagged without an added error are ramp points that lie on a
transition, where the noise-free check repeats the decision of the search.

Analog input
~~~~~~~~~~~~

.. csv-table::
   :header: "Parameter", "tt", "slow_cold", "fast_hot", "Bench, source"
   :widths: 40, 14, 14, 14, 18

   "Capacitance of each input while tracking", "1.63 pF", "", "", "make block_check_known_input_resistor, transistors with the extracted array"
   "Source resistance a pin for 0.5 LSB of settling, fast mode", "", "4 kohm (0.22 LSB)", "", "track with rsource, transistors with the extracted array"
   "Source resistance a pin for 0.5 LSB of settling, slow mode", "", "60 kohm (0.10 LSB)", "", "track with rsource, transistors with the extracted array"
   "Sampled noise (kT/C) as a differential input, rms, estimate from .noise", "0.079 mV", "0.067 mV", "0.097 mV", "block simulations of model_fast, transistors"
   "Tracking lag at the sampling instant", "4.45 ns", "5.94 ns", "3.67 ns", "block simulations of model_fast, transistors"
   "Tracking distortion at 497.8 kHz from the fitted lag", "-121 dBc", "-112 dBc", "-114 dBc", "block simulations of model_fast, transistors"
   "Top-plate leakage, largest over 0.1 to 1.2 V", "4.8 pA", "2.2 pA", "261 pA", "block simulations of model_fast, transistors"

The input capacitance is the array's 1.35 pF with its bottom-plate wiring and switches; it was found
from the change of the tracking lag with 1 kohm added to each input, at tt. The source resistance is that
of each input pin with the worst step that a conversion sees: the park drives every bottom plate to
VREF, so a full-scale differential input is a 1.0 V differential step at the start of tracking. The
track bench was run at slow_cold with 2, 4, 5 and 6 kohm in fast mode (0.013, 0.22, 0.57 and 1.21
LSB) and with 40, 60 and 80 kohm in slow mode (0.002, 0.10 and 0.79 LSB), with the extracted
array (``signoff sim benches/block_benches.toml track --corner slow_cold --at rsource=...`` on the tree
of 9154b62 with the parameter rsource, which fdaa05d committed).

Comparator
~~~~~~~~~~

.. csv-table::
   :header: "Parameter", "tt", "slow_cold", "fast_hot", "Limit", "Bench, source"
   :widths: 40, 10, 10, 10, 12, 18

   "Input-referred noise, fast mode, estimate from .noise", "0.161 mV", "0.117 mV", "0.231 mV", "1.0 mV", "cmp_noise, schematic"
   "Input-referred noise, slow mode, estimate from .noise", "0.103 mV", "0.072 mV", "0.161 mV", "0.6 mV", "cmp_noise, schematic"
   "Offset sigma, 30 fixed seeds, fast mode", "2.08 mV", "", "", "5 mV", "cmp_offset, schematic"
   "Offset sigma, 30 fixed seeds, slow mode", "2.03 mV", "", "", "5 mV", "cmp_offset, schematic"
   "Offset sigma, the 20 seeds of the model, fast mode", "1.89 mV", "1.84 mV", "2.00 mV", "", "block simulations of model_fast, schematic"

Power, stress and logic
~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: "Parameter", "tt", "slow_cold", "fast_hot", "Limit", "Bench, source"
   :widths: 40, 10, 10, 10, 12, 18

   "Power from VDD and VREF, fast mode", "18.53 uW", "17.15 uW", "21.85 uW", "300 uW at tt", "eight_fast, transistors"
   "Power from VDD and VREF, fast mode, CORR2 high", "18.28 uW", "", "", "", "eight_fast_corr2, transistors, VCM started at its level"
   "Power from VDD and VREF, slow mode", "10.87 uW", "9.82 uW", "15.99 uW", "60 uW at tt", "eight_slow, transistors; slow_cold and fast_hot by make eight_slow, design notes"
   "Largest gate-to-terminal voltage of the sampling and reset switches and boosters", "1.469 V", "1.495 V", "1.496 V", "1.65 V", "track_stress, transistors"
   "Logic power at 16 MHz, typical Liberty", "168.2 uW", "", "", "(stretch)", "flow, stock flow"
   "Worst setup or hold slack with a 5% derate, slow and fast Liberty", "", "0.374 ns", "0.131 ns", "0 ns min", "flow, stock flow"
   "Routing and antenna violations", "0", "", "", "0", "flow, stock flow"
   "Max slew, capacitance and fanout violations, slow and fast Liberty", "", "0", "0", "0", "flow, stock flow"
   "Logic cells and area", "869, 12107 um2", "", "", "", "flow, stock flow"

The logic's power is taken from the activity of 300 conversions of the routed netlist, every other
one with CORR2 high, on an ideal comparator that sees group A8 of the P half 2 units heavy, so that
cycle 17 compares. The clock tree takes 72 uW of it. The earlier controller without CORR2 took
125.2 uW on 562 cells. The analog power excludes the logic. The slack columns hold the slow Liberty
corner (1.08 V, 125 C) and the fast one (1.32 V, -40 C).

Curves
------

.. figure:: model_spectrum_fast.png

   Spectrum of the worst of twenty mismatch seeds in fast mode, 4096 conversions (model_fast at tt,
   model, signoff sim on the tree of commit 3a3c529).

.. figure:: model_spectrum_slow.png

   The same in slow mode (model_slow at tt, model, same tree).

.. figure:: model_transfer_inl.png

   Transfer error and INL of the search code and of the corrected output in the one-LSB mode,
   mismatch seed 1, noise-free (model_inl at tt, model, same tree).

.. figure:: model_inl_corr2.png

   INL of the search code and of the corrected output with CORR2 high, mismatch seed 5, whose gain of
   0.102 LSB lies at the median, noise-free (model_inl at tt, model, same tree).

.. figure:: model_inl_gain.png

   Peak INL without and with the correction over the twenty mismatch seeds (model_inl at tt, model,
   same tree).

The plots are made by ``scripts/datasheet_plots.py`` from the run folders of model_fast, model_slow
and model_inl.

Layout
------

Three of the five analog blocks are drawn, each by a KLayout script with the kit's PCells, and each
passes the kit's DRC deck (density and antenna rules are not run on the blocks), LVS and Magic's
capacitance extraction in its own sign-off (``signoff/cdac_half.toml``, ``signoff/comparator.toml``,
``signoff/bootstrap_switch.toml``). The converter is simulated with all three extracted.

.. csv-table::
   :header: "Block", "Drawn size", "Area", "Placed", "Row of its own configuration"
   :widths: 18, 18, 12, 10, 42

   "cdac_half", "153.06 by 89.06 um", "13,632 um2", "2", "bank_sum_difference, extracted: 0.00094 unit (0.2 max)"
   "comparator", "27.2 by 90.87 um", "2,471.5 um2", "1", "systematic_offset, extracted, no mismatch: 0.0078 mV (0.3 mV max)"
   "bootstrap_switch", "55.68 by 35.82 um", "1,994.5 um2", "2", "track_settling, extracted: AREA_SETTLING"

The figures of the rows come from the CI run named under Electrical characteristics. The macro's
area is estimated at about 0.09 mm2 from the drawn blocks (33,700 um2 as placed) and estimates for
the rest: the logic's 12,107 um2 of cells at the flow's 40% utilisation (30,300 um2), the two
driver banks (about 800 um2 each for 202 small devices, 4 um2 a device),
``vcm_reset`` (about 4,000 um2, 3,000 um2 of it the gates of its five decoupling devices) and a
quarter more for the wiring between blocks and the supply rings.

.. figure:: cdac_half_layout.png

   One half of the capacitor DAC, 153.1 by 89.1 um. Each row's right half has its feeds mirrored
   about the row's centre line, so a shift of topmetal1 moves both banks alike.

.. figure:: comparator_layout.png

   The comparator, 27.2 by 90.9 um: capacitors at the top, the input and latch pairs as cross quads
   with dummies, the tail row at the bottom.

.. figure:: bootstrap_switch_layout.png

   The bootstrap switch of one half, 55.7 by 35.8 um: booster capacitor, booster, and the eighteen
   sampling switches with outputs B0 to B8 and A8 to A0 from top to bottom.

The layout pictures are made by ``make layout_png``.
