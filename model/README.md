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

`tb_model` drives CLK, FAST, SWAP_EN and both inputs, holds RST_N low for the first three cycles and
updates the input at every clock edge. The first conversion after reset is written as index 0.

| Plusarg | Default | Effect |
|---|---|---|
| `+mode=fast` or `slow` | fast | 62.5 or 625 ns clock, FAST high or low |
| `+swap=1` or `0` | 1 | SWAP_EN |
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

4096 fast conversions of a sine took 4.9 to 8.4 s of vvp on this machine, of which the controller alone
took 2.3 s with its comparator input held and 4.0 s with a random one.

## Logic bench

`benches/logic_bench.sh [RTL]` builds `model/logic_bench.sv` around the model and the given controller
(default `rtl/sar_ctrl.sv`) and runs it ten times, two at a time, with `benches/logic_bench.params`
changed per run. It prints one line for each failing conversion, then `conversions`, `failures` and
`checked`, and exits non-zero when a run cannot be built or does not finish.

Each run converts 1143 inputs in fast mode: code centres across the span, sweeps of +-2 LSB in
0.05 LSB steps across the seven major transitions and of +-1.5 LSB in 0.02 LSB steps across the MSB
transition, inputs inside and beyond both ends, 200 random inputs, 63 conversions with SWAP_EN low,
and seven resets in mid-conversion (cycles 1, 2, 5, 8, 12, 14 and 15 of the controller's count), each
followed by a conversion of the same input. SWAP_EN is changed after the sampling instant of the
conversion before the one it applies to.

| Run | Seed | Change to `benches/logic_bench.params` | Compared both ways |
|---|---|---|---|
| nominal | 0 | none | yes |
| seed1, seed2, seed3 | 1, 2, 3 | none | yes |
| skew_a | 1 | bank A 0.4 unit heavy in P, 0.4 unit light in N | yes |
| skew_a_reversed | 2 | bank A 0.4 unit light in P, 0.4 unit heavy in N | yes |
| skew_b | 3 | bank B 0.4 unit heavy in P, 0.4 unit light in N | yes |
| skew_p | 0 | bank A 0.4 unit light and bank B 0.4 unit heavy in P | yes |
| noisy1 | 1 | comparator noise 0.3 LSB | replica only |
| noisy2 | 2 | comparator noise 0.3 LSB, skew_a | replica only |

The base file has a comparator noise of 0.0572 mV (0.03 LSB at the top plates, where an LSB is
1.906 mV), offsets for seeds 1 to 3, an offset slope, sampled noise, a reset offset, a small tracking
error and a leak table. A bank skew scales every group of the bank alike.

Every conversion is compared with a replica of the conversion sequence written in the bench from the
bank roles, which evaluates each comparison with the model's own arithmetic and noise draw. Where
compared both ways, it is also compared with full noise-free conversions in the normal and the
swapped role: S = C + C', clamped to 0 to 2046, and FLAG with S = 2C when the check fails or both
swapped comparisons disagree. That comparison counts in `checked` only where the comparator input
lies more than six noise sigmas from zero in every comparison of both searches, of the check and of
the two swapped comparisons. A conversion also fails when an input more than 5 LSB beyond either end
leaves FLAG low, and a reset fails when the controller's outputs are not in the park state 1 ns after
RST_N falls.

`tests/cases/faults/far_edge_bit.patch` is a planted logic fault for the sign-off command. It makes
cycle 16 count the far bit among the decided bits.
