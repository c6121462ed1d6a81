# Real-number model

`sar_analog` models the analog blocks of the macro with real numbers: the sampling of both halves, both
DAC halves unit by unit, the top-plate reset, the hold leakage and the clocked comparator.
`sar_adc_model` joins it to the unchanged controller `rtl/sar_ctrl.sv`, and `tb_model` drives the
macro for the model benches. VINP and VINN are real ports. The tests and the logic bench run the model
in Icarus Verilog (`iverilog -g2012`, `vvp`). The model benches build it with Verilator, which runs a
record of 4096 conversions in 0.1 s where Icarus takes 5 to 8 s, and a test holds the two to the same
codes.

    iverilog -g2012 -o tb_model.vvp rtl/sar_ctrl.sv model/sar_analog.sv model/sar_adc_model.sv model/tb_model.sv
    vvp -n tb_model.vvp +params=tests/cases/model_nominal.params +stimulus=sine +conversions=4096 \
        +cycles=1999 +amplitude=0.98 +out=sine.txt

## Equations

Each half (P and N) holds 18 groups, A8 to A0 and B8 to B0, of 128, 64, 32, 16, 8, 4, 2, 1 and 1
units. A group's capacitance to its top plate is its weight from the parameter file times `unit_ff`
times the mean mismatch factor of its units. Every one of the 512 units of a half gets its own factor
1 + sigma N(0,1), with sigma = 1 % / sqrt(1.44), the kit's matching of a 1.2 um `cap_cmim` unit. The
units are drawn in a fixed order: the P half before the N half, bank A before bank B, the largest group
first.

At the falling edge of RST_TOP (the sampling instant) each half's bottom-plate level is

    vs = vin + static(vin) - lag(vin) * dvin/dt

with static and lag interpolated linearly in the track table and held at its ends. dvin/dt is the
backward difference over the input's last change when that change falls on the sampling instant, and
zero when the input has been still since an earlier change. The sampled noise is one normal draw of
`sampled_noise_mv` rms a conversion, taken as a differential input: half of it is added to the P level
and half subtracted from the N level. `reset_offset_mv` is split the same way. The charge on the top
plate is then

    Q = sum_i C_i (vcm - vs) + C_other vcm

If SAMPLE is already low when RST_TOP falls (a reset in mid-conversion), the driven bottom-plate
levels take the place of vs.

While the top plate floats its voltage is

    V = (Q + Q_leak + sum_i C_i Vb_i) / C_tot

where Vb_i is VREF for a driven 1 and 0 for a driven 0, and C_tot is the sum of the groups and
C_other. Q_leak is integrated at every clock edge from the leak table at the plate's voltage over the
preceding interval. While RST_TOP is high, and before the first sampling instant, V = VCM.

The comparator decides at every falling edge of CLK. CMP_P is 1 and CMP_N 0 when

    V_p - V_n - (offset + cmp_offset_slope * ((V_p + V_n) / 2 - cmp_offset_cm_v) / 1000) + noise > 0

and the outputs hold until the next falling edge. The noise is a normal draw of `cmp_noise_mv` rms at
every falling edge while the top plates float, from the sampling instant to the next park, which
holds every decision that the controller uses. The parameter file holds the comparator figures of
one mode, so CMP_FAST is not used.

## Seeds

| Plusarg | Default | Effect |
|---|---|---|
| `+params=FILE` | none | parameter file, required |
| `+seed=K` | 0 | K = 0 is the nominal converter, without capacitor mismatch and with `cmp_offset_mv` |
| `+mismatch=0` | 1 | no capacitor draws, `cmp_offset_mv` for every seed |
| `+noise=0` | 1 | no comparator and no sampled noise |

For K above 0 the comparator offset is `cmp_offset_seed_K`. The capacitor draws, the comparator noise
and the sampled noise come from three `$dist_normal` streams seeded from K (104729 K + 1, + 2 and + 3),
so switching the noise off leaves the capacitor draws unchanged. A noise figure of zero takes no
draws.

## Parameter file

One `name value` pair a line. Blank lines and lines starting with `#` are skipped. A missing name, a
line that is not exactly a name and a number, and a name given twice stop the simulation with
`$fatal`. Names that the model does not use are ignored.

| Name | Unit | Meaning |
|---|---|---|
| `vref`, `vcm` | V | reference and top-plate reset level |
| `unit_ff` | fF | one kit unit |
| `weight_p_a8` ... `weight_n_b0` | unit | each group's capacitance to its top plate (36 names) |
| `top_other_p_ff`, `top_other_n_ff` | fF | top plate to everything else |
| `cmp_noise_mv` | mV | comparator noise, rms |
| `cmp_offset_mv` | mV | comparator offset of the nominal converter |
| `cmp_offset_seed_1` ... | mV | offset of mismatch sample k at `cmp_offset_cm_v` |
| `cmp_offset_cm_v` | V | input common mode of the offset figures |
| `cmp_offset_slope` | mV/V | offset change with the input common mode |
| `sampled_noise_mv` | mV | sampled noise as a differential input, rms |
| `reset_offset_mv` | mV | top-plate reset offset as a differential input |
| `track_level_count` | | K, 1 to 64 |
| `track_level_0` ... `track_level_K-1` | V | single-ended level of one half, rising |
| `track_static_mv_0` ... | mV | static tracking error at that level |
| `track_lag_ns_0` ... | ns | tracking lag at that level |
| `leak_level_count` | | M, 1 to 64 |
| `leak_level_0` ... `leak_level_M-1` | V | top-plate voltage, rising |
| `leak_pa_0` ... | pA | current into one top plate, positive raises it |

Table indices start at 1. `tests/cases/model_nominal.params` holds ideal weights without noise,
offset, tracking error or leakage (VCM 0.75 V, VREF 1.0 V, 2.35 fF units, 30 fF to the rest).

## Stimulus bench

`tb_model` drives CLK, FAST, SWAP_EN, CORR2 and both inputs, holds RST_N low for the first three cycles
and updates the input at every clock edge. The first conversion after reset is written as index 0. A
conversion takes 16 cycles, or 17 with CORR2 high, and the conversion rate below follows it.

| Plusarg | Default | Effect |
|---|---|---|
| `+mode=fast` or `slow` | fast | 62.5 or 625 ns clock, FAST high or low |
| `+swap=1` or `0` | 1 | SWAP_EN |
| `+corr2=0` or `1` | 0 | CORR2 |
| `+vicm=V` | 0.6 | input common mode |
| `+stimulus=sine` | | `+conversions=N`, `+cycles=M` (fin = M/N of the conversion rate), `+amplitude=V` differential peak |
| `+stimulus=ramp` | | `+conversions=N`, `+ramp_from=V`, `+ramp_to=V`, one differential value a conversion |
| `+stimulus=points` | | `+points=FILE`, one differential value a line, one conversion each |
| `+out=FILE` | none | results, required |

The DC values of the ramp and the points change as the conversion enters its first tracking cycle and
hold until the next one. Each line of the results holds one conversion:

| Column | Meaning |
|---|---|
| `index` | conversion, 0 the first after reset |
| `vin_diff_v` | VINP - VINN at the sampling instant, V |
| `code` | the search result C, read from the controller's `code` register at EOC |
| `dout`, `dhalf`, `flag` | the macro's outputs |
| `d0_input_mv` | V_p - V_n at the D0 decision, mV |
| `swapped_search` | the swapped role's own code |

The swapped role's own code comes from a noise-free search written in the bench. It compares the
charge sampled for the conversion in the swapped role's search states, each with the leak charge of
the same comparison of the conversion, in the model's own arithmetic. The model benches count a
conversion as saturated where C' lies at the reach of its mode (C +- 1, or C +- 2 with CORR2) and this
code lies further out on the same side.

4096 fast conversions of a sine took 4.9 to 8.4 s of vvp on this machine, of which the controller alone
took 2.3 s with its comparator input held and 4.0 s with a random one.

## Model benches

`benches/model/model_bench.py` runs the block simulations of its corner, builds the model and prints its
figures. model_fast, model_slow and model_inl run each record in three settings: SWAP_EN low, the
one-LSB mode, and CORR2 high. The one-LSB mode keeps the plain figure names of the locked rows; the
other two add `_swap_off` or `_corr2` before the unit, as in `sndr_corr2_db`.

| Bench | Records | Figures in each setting |
|---|---|---|
| model_fast, model_slow | a sine of 4096 conversions at 0.98 V peak, 2039 cycles over the record, for each of 20 mismatch seeds, with noise | SNDR as the worst and median of the seeds, FLAG rate as mean and largest, share of conversions with C' != C, count with C' at C +- 2 and, where SWAP_EN is high, count saturated; the input frequency (497.8 kHz fast, 49.8 kHz slow, 468.5 and 46.9 kHz with CORR2) |
| model_inl | a noise-free ramp of 32 points an LSB for each of the 20 seeds, and the bank-error table | medians of peak and rms INL of C and of the output, the median of the seeds' peak-INL gains, FLAG share, C' != C share, counts at C +- 2, saturated and missed |
| eight_fast | the eight code centres on transistors, then in the model in Icarus, noise-free with the corner's offset | max_diff_lsb, and the comparator input at D0 of both with their differences |

The bank-error table takes the nominal array with 1.0 and 1.5 units of the array (a 512th of a half)
added to or taken from group A8 of half P, and of both halves, and prints for each the shares of the
ramp's conversions that are corrected, saturated, missed and flagged, and the peak INL of the output.
A missed conversion has FLAG low and a C' that differs from the swapped role's own code held to the
reach of its mode.

## Logic bench

`benches/logic/logic_bench.sh [RTL]` builds `model/logic_bench.sv` around the model and the given controller
(default `rtl/sar_ctrl.sv`) and runs it 23 times, one run at a time, with `benches/logic/logic_bench.params`
changed per run. It prints one line for each failing conversion and one line for each run, then the
totals below. It exits non-zero when a run cannot be built, does not finish or prints no count. With
no failures it also exits non-zero when reach_two, saturated or held_at_end is zero, because cycle 17
was then not exercised. The 23 runs take about 50 s of CPU.

| Figure | Meaning |
|---|---|
| `conversions` | conversions of all runs |
| `failures` | conversions that disagree with a reference or leave FLAG low beyond the span, and resets that do not park |
| `checked` | conversions also compared with the noise-free conversions in both roles |
| `checked_corr2` | checked conversions with CORR2 high |
| `reach_two` | CORR2 conversions that passed with FLAG low and S = 2C + 2 or 2C - 2, that is C' = C + 2 or C - 2 |
| `saturated` | checked conversions among them whose swapped role's own code lies beyond C + 2 or C - 2 |
| `held_at_end` | CORR2 conversions that passed at C = 1 with both swapped comparisons below, or at C = 1022 with both above, where cycle 17 compares nothing |

The runs with CORR2 low convert 1143 inputs each in fast mode: code centres across the span, sweeps
of +-2 LSB in 0.05 LSB steps across the seven major transitions and of +-1.5 LSB in 0.02 LSB steps
across the MSB transition, inputs inside and beyond both ends, 200 random inputs, 63 conversions with
SWAP_EN low, and seven resets in mid-conversion (cycles 1, 2, 5, 8, 12, 14 and 15 of the controller's
count), each followed by a conversion of the same input.

The runs with CORR2 high convert 666 inputs each: code centres every 16 codes, sweeps of +-3 LSB
across the MSB transition in 0.05 LSB steps and across codes 256 and 768 in 0.1 LSB steps (where bit 8,
which drives A8 in the swapped role, changes), five inputs in each of the bins 0, 1, 2, 1021, 1022 and
1023, eight inputs beyond the ends, resets in cycles 1, 2, 5, 8, 12, 14, 15 and 16 of the controller's
count (16 is cycle 17), 200 random inputs, and 96 conversions through every order of the four settings
of SWAP_EN and CORR2. Both pins are changed after the sampling instant of the conversion before the
one they apply to.

| Run | Seed | Change to `benches/logic/logic_bench.params` | CORR2 | Compared both ways |
|---|---|---|---|---|
| nominal | 0 | none | low | yes |
| seed1, seed2, seed3 | 1, 2, 3 | none | low | yes |
| skew_a | 1 | bank A 0.4 unit heavy in P, 0.4 unit light in N | low | yes |
| skew_a_reversed | 2 | bank A 0.4 unit light in P, 0.4 unit heavy in N | low | yes |
| skew_b | 3 | bank B 0.4 unit heavy in P, 0.4 unit light in N | low | yes |
| skew_p | 0 | bank A 0.4 unit light and bank B 0.4 unit heavy in P | low | yes |
| noisy1 | 1 | comparator noise 0.3 LSB | low | replica only |
| noisy2 | 2 | comparator noise 0.3 LSB, skew_a | low | replica only |
| corr2_nominal, corr2_seed2 | 0, 2 | none | high | yes |
| p_a8_plus_1, p_a8_minus_1 | 1, 2 | A8 of P 1.0 unit heavy, light | high | yes |
| p_a8_plus_1_5, p_a8_minus_1_5 | 3, 0 | A8 of P 1.5 units heavy, light | high | yes |
| a8_plus_1, a8_minus_1 | 2, 3 | A8 of P and of N 1.0 unit heavy, light | high | yes |
| a8_plus_1_5, a8_minus_1_5 | 0, 1 | A8 of P and of N 1.5 units heavy, light | high | yes |
| a0_plus_1_5 | 0 | A0 of P and of N 1.5 units heavy | high | yes |
| b0_plus_1_5 | 1 | B0 of P and of N 1.5 units heavy | high | yes |
| corr2_noisy | 3 | comparator noise 0.3 LSB, a8_plus_1_5 | high | replica only |

The base file has a comparator noise of 0.0572 mV (0.03 LSB at the top plates, where an LSB is
1.906 mV), offsets for seeds 1 to 3, an offset slope, sampled noise, a reset offset, a small tracking
error and a leak table. A bank skew scales every group of the bank alike. An error on A8 moves the
swapped transitions against the normal ones by about its size in one half and by twice its size when
both halves carry it, so the runs reach C' = C +- 2, and with 1.5 units on both halves beyond it. A8
leaves T'(1), T'(2), T'(1022) and T'(1023) in place. The D0 units of one bank 1.5 units heavy in both
halves move every swapped transition by 1.5 codes, up in the lower half of the range and down in the
upper half for A0 and the other way for B0, which brings both ends into play.

Every conversion is compared with a replica of the conversion sequence written in the bench from the
bank roles, which evaluates each comparison with the model's own arithmetic and noise draw. With
CORR2 the replica adds cycle 17, which compares at T'(C+2) when cycles 15 and 16 put the input above
T'(C+1), and at T'(C-1) when both put it below T'(C), but never beyond T'(1) or T'(1023). C' then lies
in C - 2 to C + 2 and S = C + C'. FLAG with S = 2C marks contradicting swapped comparisons (below T'(C)
and above T'(C+1)) and over-range (C = 0 or 1023 with a failed check). SWAP_EN low gives S = 2C with
the same FLAG. In CORR2 conversions the plates of cycles 15 to 17 must also be the swapped edge states
of the transitions compared, and in a cycle 17 without a comparison they must hold.

Where compared both ways, each conversion is also compared with full noise-free conversions in the
normal and the swapped role. With CORR2 low, S = C + C', clamped to 0 to 2046, and FLAG with S = 2C
when the check fails or both swapped comparisons disagree. With CORR2 high, C' is the swapped search's
code limited to C +- 2, S = C + C', and FLAG with S = 2C only at over-range. That comparison counts in
`checked` only where the comparator input lies more than six noise sigmas from zero in every
comparison of both searches, of the check and of the swapped comparisons. With CORR2 high it also
needs the swapped transitions from T'(C-1), or the swapped code if lower, up to T'(C+2), or the one
above the swapped code if higher, to rise in order, because only then do comparisons near C find the
code of the swapped search. With CORR2 low the swapped code must lie within C +- 1, which the
one-LSB sequence can reach and the runs with whole-unit errors exceed. The other conversions are
judged by the replica alone. For example, 1.5 units on A8 of one half make the swapped transitions
near mid-scale non-monotonic, and there the swapped comparisons can contradict, so FLAG rises with
S = 2C. A conversion also fails when an input more than 5 LSB beyond either end leaves FLAG low, and
a reset fails when the controller's outputs are not in the park state 1 ns after RST_N falls.

Two planted logic faults serve the sign-off command. `tests/cases/faults/far_edge_bit.patch` makes
cycle 16 count the far bit among the decided bits. `tests/cases/faults/extra_edge_off_by_one.patch`
makes cycle 17 compare at T'(C+3) in place of T'(C+2), which leaves the runs with CORR2 low without
failures.
