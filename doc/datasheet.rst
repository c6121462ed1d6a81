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

Each figure names the bench that made it and its source: transistors (the comparator, both halves
of the array and both bootstrap switches extracted from their layouts, the drivers and the reset
block from their schematics, which carry no wire loads), one block extracted or from its schematic,
the real-number model, or the logic's stock flow. The comparator and the switches are simulated from
Magic's netlists with each transistor's fingers joined as copies of one finger (``make merged``). The model takes its
parameters from block simulations that its bench runs at the same corner on the same netlists.
Corners: tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V,
125 C, bcs passives), VREF 1.0 V, input common mode 0.6 V. The rows of the specification and the
figures that their benches print come from the CI run of commit b3d0891 (``signoff run`` on every
configuration in ``.ci/run`` on a clean clone). signoff's tables word every row of the converter's
configuration "met on the schematic", the drawn blocks included. A figure whose bench names a make
target comes from that bench run on its own (``signoff sim``), as the design notes record it.

Static and dynamic characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt with CORR2 low, SWAP_EN high and VREF 1.0 V. Errors are in LSB at the output (1 LSB = 1.953 mV
at the input) after a line fitted through the code transitions of a noise-free ramp, and the model's
twenty mismatch seeds carry unit capacitor mismatch and each seed's comparator offset.

.. csv-table::
   :header: "Parameter", "Fast mode (1 MS/s)", "Slow mode (100 kS/s)", "Bench, source"
   :widths: 34, 20, 20, 26

   "Resolution", "10 bits, and DHALF", "10 bits, and DHALF", ""
   "Conversion time (CORR2 high)", "16 cycles, 1.0 us (17, 1.0625 us)", "16 cycles, 10 us (17, 10.625 us)", "controller"
   "Latency, sampling instant to new DOUT (CORR2 high)", "13.5 cycles, 844 ns (14.5, 906 ns)", "13.5 cycles, 8.44 us (14.5, 9.06 us)", "controller"
   "Offset error, nominal", "-0.015 LSB", "-0.015 LSB", "make model_static, model"
   "Offset error, mean and sigma of 20 seeds", "-0.32, 0.84 LSB", "-0.33, 0.88 LSB", "make model_static, model"
   "Offset error, three transistor mismatch seeds", "0, 0, +1 LSB", "", "make mismatch, transistors"
   "Gain error, nominal", "+0.017 LSB", "+0.015 LSB", "make model_static, model"
   "Gain error, mean and sigma of 20 seeds", "+0.027, 0.042 LSB", "+0.025, 0.043 LSB", "make model_static, model"
   "Gain error, three transistor mismatch seeds", "0, 0, 0 LSB", "", "make mismatch, transistors"
   "Peak DNL of DOUT, median and worst of 20 seeds", "0.34, 0.88 LSB", "0.36, 0.88 LSB", "make model_static, model"
   "Missing codes of DOUT, 20 seeds", "none", "none", "make model_static, model"
   "Peak INL of the output, median of 20 seeds", "0.206 LSB", "", "model_inl, model"
   "SNDR near Nyquist, worst and median of 20 seeds", "61.83, 62.73 dB", "61.83, 62.80 dB", "model_fast, model_slow, model"
   "ENOB near Nyquist, worst and median of 20 seeds", "9.98, 10.13 bits", "9.98, 10.14 bits", "model_fast, model_slow, model"
   "SFDR near Nyquist, worst and median of 20 seeds", "75.0, 82.6 dB", "74.6, 83.6 dB", "model_fast, model_slow, model"
   "Power from VDD and VREF, logic excluded, VDDD equal to VDD", "24.45 uW", "11.30 uW", "eight_fast, eight_slow, transistors"
   "Area", "about 0.09 mm2", "", "estimate from the drawn blocks (Layout)"

The sine for SNDR, ENOB and SFDR is 0.98 V peak at 497.8 kHz (fast) and 49.8 kHz (slow), 4096
conversions, from 100 ohm a pin, the source of the model's tracking tables (Analog input), and ENOB
is (SNDR - 1.76 dB) / 6.02 dB with no correction for the 0.98 of full scale. Because DHALF carries
the half-LSB bit of the two roles, ENOB can exceed 10 bits. The transistor seeds convert the eight
code centres with the same three seeds of transistor and capacitor mismatch (eight_fast_mismatch,
``make mismatch`` on the tree of commit 11e3644 with Magic's netlists of the comparator and
switches), whose comparator offsets were -0.18, -0.18 and +2.32 mV, and their offset and gain come
from a line through the output errors at those eight inputs, so they resolve half an LSB. The
model's static run (``make model_static`` at tt on the tree of commit b3d0891, 230 s of CPU) gives
the nominal offset and gain of the design with no mismatch, and its sigma of the offset follows the
comparator's offset (1.56 mV sigma over the same seeds in fast mode). The DNL is found to 1/32 LSB.

Conversion
~~~~~~~~~~

.. csv-table::
   :header: "Parameter", "tt", "slow_cold", "fast_hot", "Limit", "Bench, source"
   :widths: 40, 10, 10, 10, 12, 18

   "Largest code error, eight code centres, fast mode (LSB)", "0", "0", "0", "2, and 1 at tt", "eight_fast, transistors"
   "Largest code error, eight code centres, slow mode (LSB)", "0", "0", "0", "1 at tt", "eight_slow, transistors; slow_cold and fast_hot by make eight_slow before the comparator and switches were drawn, design notes"
   "Largest code error, eight code centres, fast mode, CORR2 high (LSB)", "0, FLAG low", "", "", "1 at tt", "eight_fast_corr2, transistors"
   "SNDR at 497.8 kHz, 0.98 V peak, fast mode, worst of 20 seeds", "61.83 dB", "61.97 dB", "61.60 dB", "55 dB min", "model_fast, model"
   "SNDR at 49.8 kHz, 0.98 V peak, slow mode, worst of 20 seeds", "61.83 dB", "61.99 dB", "61.70 dB", "58 dB (stretch)", "model_slow, model"
   "Model against transistors, eight code centres (LSB)", "0", "0", "0", "1", "eight_fast, model and transistors"
   "Comparator input at the D0 decision, largest difference of model and transistors", "0.087 mV", "0.084 mV", "0.122 mV", "", "eight_fast, model and transistors"
   "MSB transition, normal against swapped bank roles (LSB)", "0.0018", "", "", "0.499 at tt", "swap_levels, extracted array"
   "Largest group deviation from its weight (unit)", "0.0123", "", "", "0.1 at tt", "dac_weights, extracted array with drivers"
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

   "SNDR, fast mode, worst and median of 20 seeds (dB)", "SWAP_EN low", "60.07, 61.07", "60.16, 61.21", "59.85, 60.81", "model_fast, model"
   "", "one-LSB", "61.83, 62.73", "61.97, 62.85", "61.60, 62.37", "model_fast, model"
   "", "CORR2", "62.25, 63.09", "62.30, 63.13", "62.12, 63.00", "model_fast, model"
   "SNDR, slow mode, worst and median of 20 seeds (dB)", "SWAP_EN low", "60.05, 61.19", "60.23, 61.29", "59.86, 61.00", "model_slow, model"
   "", "one-LSB", "61.83, 62.80", "61.99, 62.92", "61.70, 62.58", "model_slow, model"
   "", "CORR2", "62.17, 63.07", "62.26, 63.12", "62.15, 63.05", "model_slow, model"
   "FLAG rate on the sine, fast mode, mean of 20 seeds (%)", "SWAP_EN low, one-LSB", "3.79", "2.78", "5.47", "model_fast, model"
   "", "CORR2", "0.000", "0.000", "0.000", "model_fast, model (row flag_rate_corr2, 0.5 % max)"
   "FLAG rate on the sine, slow mode, mean of 20 seeds (%)", "SWAP_EN low, one-LSB", "2.72", "2.01", "4.00", "model_slow, model"
   "", "CORR2", "0.000", "0.000", "0.000", "model_slow, model"
   "Conversions of the sine with C' other than C, fast mode (%)", "one-LSB", "13.6", "13.1", "14.7", "model_fast, model"
   "", "CORR2", "15.5", "14.4", "17.6", "model_fast, model"
   "Peak INL, median of 20 seeds, search code and output (LSB)", "SWAP_EN low", "0.220, 0.220", "", "", "model_inl, model"
   "", "one-LSB", "0.220, 0.206", "", "", "model_inl, model"
   "", "CORR2", "0.220, 0.133", "", "", "model_inl, model"
   "rms INL, median of 20 seeds, search code and output (LSB)", "SWAP_EN low", "0.100, 0.100", "", "", "model_inl, model"
   "", "one-LSB", "0.100, 0.056", "", "", "model_inl, model"
   "", "CORR2", "0.100, 0.050", "", "", "model_inl, model"
   "Median peak-INL gain (LSB)", "one-LSB", "0.013", "", "", "model_inl, model (row inl_gain, 0.3 min, stretch, unmet)"
   "", "CORR2", "0.098", "", "", "model_inl, model (row inl_gain_corr2, 0.06 min)"

The sine is 0.98 V peak at 497.8 kHz (fast) and 49.8 kHz (slow) with CORR2 low, and at 468.5 kHz and
46.85 kHz with CORR2 high, where a conversion takes 17 cycles. The INL comes from a noise-free ramp
of 32 points an LSB, after a least-squares line, in fast mode. The gain of the two-LSB mode is that
of the average of both roles at the kit's matching (sigma 0.83 % for a unit), where the median peak
INL of the search code is 0.22 LSB, so no correction of the MSB transition can reach the stretch
row's 0.3 LSB. On the sine at this matching C' reaches C + 2 or C - 2 in 0 to 1 of the 81,920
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

   "none", "0.07 %, 0.060", "0.1, 0, 0, 0.07 %, 0.060", "0.1, 0, 0, 0, 0.060"
   "+1.0 unit, P half", "0.41 %, 0.515", "49.8, 0.1, 0, 0.41 %, 0.508", "50.0, 0, 0, 0, 0.287"
   "-1.0 unit, P half", "0.22 %, 0.504", "50.1, 0.18, 0, 0.22 %, 0.291", "50.2, 0, 0, 0, 0.298"
   "+1.5 units, P half", "0.64 %, 0.766", "49.9, 24.6, 0, 0.64 %, 0.749", "50.2, 0, 0, 0.05 %, 0.402"
   "-1.5 units, P half", "0.39 %, 0.759", "50.1, 25.1, 0.018, 0.39 %, 0.297", "50.3, 0, 0.018, 0, 0.606"
   "+1.0 unit, both halves", "0.28 %, 1.002", "50.1, 49.5, 0, 0.28 %, 0.935", "50.4, 0.14, 0, 0, 0.554"
   "-1.0 unit, both halves", "0.08 %, 1.003", "50.3, 49.9, 0.003, 0.08 %, 0.911", "50.3, 0.18, 0.003, 0, 0.595"
   "+1.5 units, both halves", "0.37 %, 1.501", "50.1, 49.7, 0, 0.37 %, 1.393", "50.4, 49.2, 0, 0, 0.754"
   "-1.5 units, both halves", "0.09 %, 1.501", "50.3, 50.1, 0.098, 0.09 %, 1.448", "50.3, 49.8, 0.098, 0, 0.753"

Shares are in percent of the ramp and the peak INL of the output is in LSB (model_inl at tt, model).
With 1.5 units heavy on one half the swapped MSB transitions are no longer monotonic, so 16 inputs
within 0.47 LSB of mid-scale raise FLAG with S = 2C in the two-LSB mode. A light A8 makes the swapped
role non-monotonic at its D8 transitions, where a few conversions come out with C' = C while the
swapped search gives C + 2 (the missed column). Such errors lie about ten sigma of the kit's matching
of a 128-unit group away. The 0.07 % flagged without an added error are ramp points that lie on a
transition, where the noise-free check repeats the decision of the search, and the 0.12 % corrected
are those where the drawn array's 0.0009-unit bank difference moves a swapped transition.

Analog input
~~~~~~~~~~~~

.. csv-table::
   :header: "Parameter", "tt", "slow_cold", "fast_hot", "Bench, source"
   :widths: 40, 14, 14, 14, 18

   "Capacitance of each input while tracking", "1.63 pF", "", "", "make block_check_known_input_resistor, transistors with the extracted array and the switch's schematic"
   "Source resistance a pin for 0.5 LSB of settling, fast mode", "", "4 kohm (0.22 LSB)", "", "track with rsource, transistors with the extracted array and the switch's schematic"
   "Source resistance a pin for 0.5 LSB of settling, slow mode", "", "60 kohm (0.10 LSB)", "", "track with rsource, transistors with the extracted array and the switch's schematic"
   "Sampled noise (kT/C) as a differential input, rms, estimate from .noise", "0.079 mV", "0.067 mV", "0.097 mV", "block simulations of model_fast, transistors"
   "Lag term of the model's tracking table, largest over the levels, 100 ohm a pin", "4.46 ns", "5.97 ns", "3.70 ns", "block simulations of model_fast, transistors"
   "Tracking distortion at 497.8 kHz, 0.98 V peak, 100 ohm a pin, from the fitted tables", "-114 dBc", "-101 dBc", "-108 dBc", "block simulations of model_fast, transistors"
   "THD of the sampled input, 437.5 kHz, 0.98 V peak, fast mode, 100 ohm a pin", "", "", "-98.2 dBc", "sampled_distortion, transistors"
   "THD of the sampled input, as above, 1 kohm a pin", "", "", "-86.1 dBc", "sampled_distortion, transistors"
   "Top-plate leakage, largest over 0.1 to 1.2 V", "6.4 pA", "2.5 pA", "242.3 pA", "block simulations of model_fast, transistors"
   "Settling error at the sampling instant, worst of the 18 groups, park at VREF then full scale, fast mode (limit 0.25 LSB)", "0.0056 LSB", "0.0079 LSB", "0.0123 LSB", "track_settling, extracted switch"

The input capacitance is the array's 1.35 pF with its bottom-plate wiring and switches; it was found
from the change of the tracking lag with 1 kohm added to each input, at tt. The source resistance is that
of each input pin with the worst step that a conversion sees: the park drives every bottom plate to
VREF, so a full-scale differential input is a 1.0 V differential step at the start of tracking. The
track bench was run at slow_cold with 2, 4, 5 and 6 kohm in fast mode (0.013, 0.22, 0.57 and 1.21
LSB) and with 40, 60 and 80 kohm in slow mode (0.002, 0.10 and 0.79 LSB), with the extracted
array (``signoff sim benches/block_benches.toml track --corner slow_cold --at rsource=...`` on the tree
of 9154b62 with the parameter rsource, which fdaa05d committed).

The model's block simulations feed each input through 100 ohm. The lag term is the part of the fitted tracking error that follows the input's slope (error =
static term - lag term x slope), read against the controller's RST_TOP edge. It is not the delay of
the held sample behind the sampling instant, which was not measured here, and a lag that is equal at
every level moves neither the SNDR nor a DC code. Tracking distortion rises with the source
resistance, because the front end's input current is nonlinear and the source turns it into voltage,
so the resistances above hold for settling alone. The two THD rows come from the samples of sixteen
conversions after two more, on the controller's sequence (``signoff sim benches/block_benches.toml
sampled_distortion --corner fast_hot --at rsource=100,1k`` on the tree of commit 12d574f). Before
the comparator and switches were drawn the same bench gave -100.7 dBc from 100 ohm at fast_hot, on
the schematic with the extracted array (design notes).

Comparator
~~~~~~~~~~

.. csv-table::
   :header: "Parameter", "tt", "slow_cold", "fast_hot", "Limit", "Bench, source"
   :widths: 40, 10, 10, 10, 12, 18

   "Input-referred noise, fast mode, estimate from .noise", "0.128 mV", "0.094 mV", "0.184 mV", "1.0 mV", "cmp_noise, extracted"
   "", "0.161 mV", "0.117 mV", "0.231 mV", "", "cmp_noise, schematic, CI run of 5a5da91"
   "Input-referred noise, slow mode, estimate from .noise", "0.089 mV", "0.064 mV", "0.137 mV", "0.6 mV", "cmp_noise, extracted"
   "", "0.103 mV", "0.072 mV", "0.161 mV", "", "cmp_noise, schematic, CI run of 5a5da91"
   "Offset sigma, 30 fixed seeds, fast mode", "1.81 mV", "", "", "5 mV", "cmp_offset, extracted"
   "", "2.08 mV", "", "", "", "cmp_offset, schematic, CI run of 5a5da91"
   "Offset sigma, 30 fixed seeds, slow mode", "1.81 mV", "", "", "5 mV", "cmp_offset, extracted"
   "", "2.03 mV", "", "", "", "cmp_offset, schematic, CI run of 5a5da91"
   "Offset sigma, the 20 seeds of the model, fast mode", "1.56 mV", "1.60 mV", "1.54 mV", "", "block simulations of model_fast, extracted"
   "Systematic offset, no mismatch, larger of both modes", "0.0078 mV", "", "", "0.3 mV", "systematic_offset, extracted (signoff/comparator.toml)"
   "Decision at 0.1 LSB of input, fast mode", "8.90 ns", "11.84 ns", "7.84 ns", "", "make decision_time, extracted"
   "Integration time, fast and slow mode", "7.70, 34.1 ns", "", "", "", "cmp_noise, extracted (4.74, 24.8 ns on the schematic)"

The schematic figures are the last ones before the layout key, and the schematic then had the tail
as it was before the change recorded in the design notes. The extracted comparator integrates about
60% longer than its schematic, because its wiring adds 13.8 fF to each 24 fF integration node,
which also lowers its noise. Its decision at 0.1 LSB takes 36.2, 48.5 and 28.4 ns in slow mode at tt,
slow_cold and fast_hot.

Power, stress and logic
~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: "Parameter", "tt", "slow_cold", "fast_hot", "Limit", "Bench, source"
   :widths: 40, 10, 10, 10, 12, 18

   "Power from VDD and VREF, fast mode, VDDD equal to VDD", "24.45 uW", "22.13 uW", "28.55 uW", "300 uW at tt", "eight_fast, transistors"
   "Power from VDD and VREF, fast mode, VDDD 0.24 V below VDD", "", "", "49.09 uW", "", "eight_split, transistors"
   "Power from VDD and VREF, fast mode, CORR2 high", "23.98 uW", "", "", "", "eight_fast_corr2, transistors, VCM started at its level"
   "Power from VDD and VREF, slow mode", "11.30 uW", "9.82 uW", "15.99 uW", "60 uW at tt", "eight_slow, transistors; slow_cold and fast_hot by make eight_slow before the comparator and switches were drawn, design notes"
   "Largest gate-to-terminal voltage of the sampling and reset switches and boosters", "1.466 V", "1.493 V", "1.476 V", "1.65 V", "track_stress, transistors"
   "Logic power at 16 MHz, typical Liberty", "168.2 uW", "", "", "(stretch)", "flow, stock flow"
   "Worst setup or hold slack with a 5% derate, slow and fast Liberty", "", "0.374 ns", "0.131 ns", "0 ns min", "flow, stock flow"
   "Routing and antenna violations", "0", "", "", "0", "flow, stock flow"
   "Max slew, capacitance and fanout violations, slow and fast Liberty", "", "0", "0", "0", "flow, stock flow"
   "Logic cells and area", "869, 12107 um2", "", "", "", "flow, stock flow"

The logic's power is taken from the activity of 300 conversions of the routed netlist, every other
one with CORR2 high, on an ideal comparator that sees group A8 of the P half 2 units heavy, so that
cycle 17 compares. The clock tree takes 72 uW of it. The earlier controller without CORR2 took 125.2
uW on 562 cells. The analog power excludes the logic, and every power figure but the one row that
says otherwise holds with VDDD equal to VDD. With VDDD at the low end of its range, 0.24 V below VDD
(1.08 against 1.32 V at fast_hot), gates on VDD that the controller drives see their high level 0.24
V short of their supply, and VDD draws 24.9 against 9.3 uA over the conversions and 21.2 against 7.0
uA in the last microsecond of reset; every code is still exact with FLAG low (``signoff sim
benches/block_benches.toml eight_split --corner fast_hot --at vddd=1.08,1.32`` on the tree of commit
032d505, whose run with equal supplies repeats the 28.55 uW of eight_fast). VDDD below VDD was run
only at fast_hot. With the comparator and the switches extracted, the fast-mode power at tt rose
from 18.53 uW (schematic, CI run of 5a5da91) to 24.45 uW, because their wiring adds switched
capacitance and the comparator's integration takes longer. The slack columns hold the slow Liberty
corner (1.08 V, 125 C) and the fast one (1.32 V, -40 C).

Curves
------

.. figure:: model_spectrum_fast.png

   Spectrum of the worst of twenty mismatch seeds (seed 6) in fast mode, 4096 conversions
   (model_fast at tt, model, CI run of commit b3d0891).

.. figure:: model_spectrum_slow.png

   The same in slow mode (model_slow at tt, model, same run).

.. figure:: model_transfer_inl.png

   Transfer error and INL of the search code and of the corrected output in the one-LSB mode,
   mismatch seed 1, noise-free (model_inl at tt, model, same run).

.. figure:: model_inl_corr2.png

   INL of the search code and of the corrected output with CORR2 high, mismatch seed 10, whose gain
   of 0.090 LSB lies next to the median of 0.098 LSB, noise-free (model_inl at tt, model, same run).

.. figure:: model_inl_gain.png

   Peak INL without and with the correction over the twenty mismatch seeds (model_inl at tt, model,
   same run).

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
   "bootstrap_switch", "55.68 by 35.82 um", "1,994.5 um2", "2", "track_settling, extracted: 0.0123 LSB at fast_hot (0.25 LSB max)"

The figures of the rows come from the CI run of commit b3d0891. The macro's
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
