gom-swapbank-sar datasheet
==========================

gom-swapbank-sar is a 10-bit fully differential successive-approximation ADC hard macro for IHP
SG13G2, built from ``sg13_lv`` transistors and ``cap_cmim`` capacitors. It converts at 1 MS/s from
a 16 MHz clock, or at 100 kS/s from a 1.6 MHz clock in its low-noise mode. Each half of the
capacitor DAC holds two identical binary banks. After the binary search the banks exchange roles,
two more comparisons find the code of the swapped DAC, and the output is the sum of both codes in
half-LSB steps. The mismatch between the banks, which sets the error of the MSB transition, cancels
in that sum without trimming or calibration.

Block diagram
-------------

::

    VINP ─► bootstrap_switch (P) ─► bottom plates ┐
    VREF ─► cdac_driver (P) ──────► bottom plates ┴ cdac_half (P) ── TOPP ─┐
                                                                            ├─► comparator ─► sar_ctrl ─► DOUT[9:0] DHALF FLAG EOC
    VREF ─► vcm_reset ── VCM ── top-plate reset switches ──────────────────┤       ▲ CMP_FAST        ▲ CLK RST_N FAST SWAP_EN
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
DOUT[9:0]  out       result in offset binary, bits 10 to 1 of S
DHALF      out       bit 0 of S, the half-LSB bit from the two roles
FLAG       out       the flip-over check failed or both swapped comparisons disagreed, so S = 2C
EOC        out       high for one cycle when DOUT, DHALF and FLAG are new
========== ========= ===========================================================================

One LSB is 2 VREF / 1024 (1.953 mV at VREF = 1.0 V). The ideal code of a differential input Vd is
floor(Vd 512 / VREF + 512), and the centre of code k lies at Vd = (k - 511.5) VREF / 512. The output
value is DOUT + DHALF / 2 in LSB.

Conversion timing
-----------------

A conversion takes sixteen cycles of CLK. The controller changes the DAC at the rising edge, the DAC
settles while CLK is high, and the comparator decides while CLK is low.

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
===== ====== ==================================================================================

DOUT, DHALF and FLAG change at the rising edge that ends cycle 16, where EOC rises for one cycle.
FAST and SWAP_EN are sampled in the park cycle. The track window, from the rise of SAMPLE to the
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
clock frequency may change only while RST_N is low. VDD must come up no later than VREF, because the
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
commit 61ab407 (``signoff run signoff/sar_adc.toml`` in ``.ci/run`` on a clean clone), which the
run of 50092df repeated. A figure whose bench names a make target comes from that bench run on its
own (``signoff sim``), as the design notes record it. The block simulations of model_fast run on
transistors with the extracted array; the comparator rows are judged on its schematic alone.

Conversion
~~~~~~~~~~

.. csv-table::
   :header: "Parameter", "tt", "slow_cold", "fast_hot", "Limit", "Bench, source"
   :widths: 40, 10, 10, 10, 12, 18

   "Largest code error, eight code centres, fast mode (LSB)", "0", "0", "0", "2, and 1 at tt", "eight_fast, transistors"
   "Largest code error, eight code centres, slow mode (LSB)", "0", "0", "0", "1 at tt", "eight_slow, transistors; slow_cold and fast_hot by make eight_slow, design notes"
   "SNDR at 497.8 kHz, 0.98 V peak, fast mode, worst of 20 seeds", "61.71 dB", "62.01 dB", "61.50 dB", "55 dB min", "model_fast, model"
   "SNDR, median of the 20 seeds, fast mode", "62.56 dB", "62.80 dB", "62.28 dB", "", "model_fast, model"
   "SNDR at 49.8 kHz, 0.98 V peak, slow mode, worst of 20 seeds", "61.93 dB", "62.02 dB", "61.82 dB", "58 dB (stretch)", "model_slow, model"
   "FLAG rate, sine near Nyquist, fast mode, mean of 20 seeds", "4.8 %", "3.4 %", "6.8 %", "", "model_fast, model"
   "FLAG rate, sine near Nyquist, slow mode, mean of 20 seeds", "3.1 %", "2.2 %", "4.8 %", "", "model_slow, model"
   "Model against transistors, eight code centres (LSB)", "0", "0", "0", "1", "agree, model and transistors"
   "Comparator input at the D0 decision, largest difference of model and transistors", "0.093 mV", "0.096 mV", "0.129 mV", "", "agree, model and transistors"
   "MSB transition, normal against swapped bank roles (LSB)", "8.8e-14", "", "", "0.499 at tt", "swap_levels, extracted array"
   "Largest group deviation from its weight (unit)", "0.0109", "", "", "0.1 at tt", "dac_weights, extracted array"
   "Peak INL, search code C, median of 20 seeds (LSB)", "0.202", "", "", "", "model_inl, model"
   "Peak INL, corrected output, median of 20 seeds (LSB)", "0.195", "", "", "", "model_inl, model"
   "Median peak-INL gain from the correction (LSB)", "0.0035", "", "", "0.3 (stretch)", "model_inl, model"
   "rms INL, search code C and corrected output, medians (LSB)", "0.107 and 0.057", "", "", "", "model_inl, model"

FLAG rises when the check of cycle 14 does not flip or both swapped comparisons disagree. In a
conversion near a threshold the check repeats a decision with fresh comparator noise, so the rate
follows the comparator noise and is highest at fast_hot. Inputs beyond either end of the span also
raise FLAG, because the check cannot flip there, and they convert to 0 or 1023. A flagged conversion
gives S = 2C, the uncorrected code.

The correction removes the bank mismatch at the MSB transition and halves the rms INL, but the peak
INL lies at other transitions, which both roles share, so the median peak gains 0.0035 LSB against
the stretch row's 0.3 LSB. With the kit's matching (sigma 0.83% for a unit) the median peak INL of
the search code is only 0.20 LSB, so no correction of the MSB transition alone can gain 0.3 LSB.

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

   "Power from VDD and VREF, fast mode", "18.53 uW", "", "", "300 uW", "eight_fast, transistors"
   "Power from VDD and VREF, slow mode", "10.87 uW", "9.82 uW", "15.99 uW", "60 uW at tt", "eight_slow, transistors; slow_cold and fast_hot by make eight_slow, design notes"
   "Largest gate-to-terminal voltage of the sampling and reset switches and boosters", "1.469 V", "1.495 V", "1.496 V", "1.65 V", "track_stress, transistors"
   "Logic power at 16 MHz, typical Liberty", "125.2 uW", "", "", "(stretch)", "flow, stock flow"
   "Worst setup or hold slack with a 5% derate, slow and fast Liberty", "", "0.343 ns", "0.107 ns", "0 ns min", "flow, stock flow"
   "Routing and antenna violations", "0", "", "", "0", "flow, stock flow"
   "Logic cells and area", "562, 8330 um2", "", "", "", "flow, stock flow"

The logic's power is taken from the activity of 300 conversions of the routed netlist, with the clock
tree about 30% of it. The analog power excludes the logic. The slack columns hold the slow Liberty
corner (1.08 V, 125 C) and the fast one (1.32 V, -40 C).

Curves
------

.. figure:: model_spectrum_fast.png

   Spectrum of the worst of twenty mismatch seeds in fast mode, 4096 conversions (model_fast at tt,
   model, commit fdaa05d).

.. figure:: model_spectrum_slow.png

   The same in slow mode (model_slow at tt, model, commit fdaa05d).

.. figure:: model_transfer_inl.png

   Transfer error and INL of the search code and of the corrected output, mismatch seed 1,
   noise-free (model_inl at tt, model, commit fdaa05d).

.. figure:: model_inl_gain.png

   Peak INL without and with the correction over the twenty mismatch seeds (model_inl at tt, model,
   commit fdaa05d).

.. figure:: cdac_half_layout.png

   One half of the capacitor DAC, 153.1 by 89.1 um.

The plots are made by ``scripts/datasheet_plots.py`` from the run folders of model_fast, model_slow
and model_inl, and the layout picture by ``make layout_png``.
