SIGNOFF_CONFIG := signoff/sar_adc.toml
BLOCK_CONFIG := benches/block_benches.toml
CORNER ?= tt
PYTHON ?= python3
KLAYOUT ?= klayout
# the kit's PCells, which the comparator and the switch are drawn with
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/cdac_half.gds build/gds/comparator.gds build/gds/bootstrap_switch.gds
COSIM := build/cosim/sar_ctrl_cosim.so
RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.v

DRIVE := benches/controller/controller_drive.py benches/controller/controller_timing.inc

# the tests' own packages, in a virtual environment under build/ since a distribution's python refuses pip
VENV := build/venv
TEST_PACKAGES := pytest==8.3.4 numpy

.PHONY: all cosim netlists drives gds merged layout_png venv test signoff eight_fast eight_slow cmp_noise cmp_offset \
        dac_weights swap_acts swap_levels bank_sums track track_distortion track_stress vcm_startup \
        reset_leak decision_time hold hold_leak_check eight_split reset_midconversion vref_first_startup sampling_kick \
        sampled_distortion distortion_check vref_load_check crossings mismatch model_blocks block_checks \
        booster_plate_check flow flow_route_check eight_fast_corr2 swap_acts_corr2 \
        swap_acts_corr2_one_unit_check swap_acts_corr2_no_unit_check model_fast model_slow model_inl model_static track_settled logic_bench clean

all: cosim netlists drives gds merged

cosim: $(COSIM)

# vlnggen takes no verilator options through ngspice's command line
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/sar_ctrl_cosim.v ../../rtl/sar_ctrl.sv \
		< /dev/null > vlnggen.log 2>&1
	test -f $(COSIM) || { cat build/cosim/vlnggen.log; exit 1; }
	grep -o 'VL_DATA([0-9]*,[a-z_]*' build/cosim/sar_ctrl_cosim_obj_dir/outputs.h | cut -d, -f2 | paste -sd' ' \
		| grep -qx 'status dac_p dac_n' || { echo 'vlnggen gave another output order'; rm -f $(COSIM); exit 1; }

netlists: circuits/cdac_half.spice

circuits/cdac_half.spice: scripts/gen_cdac_half.py
	python3 scripts/gen_cdac_half.py $@

gds: $(GDS)

build/gds/cdac_half.gds: scripts/draw_cdac_half.py scripts/gen_cdac_half.py scripts/kit_layers.py
	$(KLAYOUT) -zz -r scripts/draw_cdac_half.py -rd gds=$@

build/gds/comparator.gds build/gds/bootstrap_switch.gds: build/gds/%.gds: scripts/draw_%.py scripts/kit_layers.py
	$(KLAYOUT) -zz -r scripts/draw_$*.py -rd gds=$@

# Magic's netlists of the comparator and the switch with each transistor's fingers joined, which the
# converter's decks simulate; the blocks' own configurations judge Magic's netlists as they are
MERGED := build/extracted/merged/comparator.spice build/extracted/merged/bootstrap_switch.spice

merged: $(MERGED)

build/extracted/merged/%.spice: build/gds/%.gds circuits/%.spice scripts/merge_fingers.py
	signoff extract signoff/$*.toml $* > build/extract_$*.log 2>&1 || { cat build/extract_$*.log; exit 1; }
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

# the datasheet's pictures, committed; remade only on request
layout_png: scripts/draw_cdac_half.py scripts/gen_cdac_half.py scripts/draw_comparator.py scripts/draw_bootstrap_switch.py \
            scripts/kit_layers.py
	$(KLAYOUT) -zz -r scripts/draw_cdac_half.py -rd gds=build/gds/cdac_half.gds -rd png=doc/cdac_half_layout.png
	$(KLAYOUT) -zz -r scripts/draw_comparator.py -rd gds=build/gds/comparator.gds -rd png=doc/comparator_layout.png
	$(KLAYOUT) -zz -r scripts/draw_bootstrap_switch.py -rd gds=build/gds/bootstrap_switch.gds \
		-rd png=doc/bootstrap_switch_layout.png

# controller stand-ins of the block benches
drives: benches/switches/track_drive.inc benches/switches/track_stress_drive.inc benches/switches/vcm_startup_drive.inc \
        benches/converter/reset_midconversion_drive.inc benches/converter/vref_first_drive.inc benches/switches/sampling_kick_drive.inc \
        benches/switches/sampled_distortion_drive.inc

benches/switches/track_drive.inc: $(DRIVE)
	python3 benches/controller/controller_drive.py $@ --codes 0

benches/switches/track_stress_drive.inc: $(DRIVE)
	python3 benches/controller/controller_drive.py $@ --codes 0 1023 0 0

benches/switches/vcm_startup_drive.inc: $(DRIVE)
	python3 benches/controller/controller_drive.py $@ --codes 0 0

benches/converter/reset_midconversion_drive.inc: $(DRIVE)
	python3 benches/controller/controller_drive.py $@ --codes 51 51 972 972 --reset 0:8.25:3 --reset 2:14.25:3 --fast 1

benches/converter/vref_first_drive.inc: $(DRIVE)
	python3 benches/controller/controller_drive.py $@ --codes 0

benches/switches/sampling_kick_drive.inc: $(DRIVE)
	python3 benches/controller/controller_drive.py $@ --codes 0

# the codes of the sine's samples in sampled_distortion.sp
benches/switches/sampled_distortion_drive.inc: $(DRIVE)
	python3 benches/controller/controller_drive.py $@ --codes 962 179 675 542 291 887 37 1012 61 844 348 481 732 136 986 11 962 179

venv: $(VENV)/installed

$(VENV)/installed:
	$(PYTHON) -c 'import ensurepip, venv' 2> /dev/null \
		|| { echo "$(PYTHON) has no venv module; on Debian install python3-venv"; exit 1; }
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check $(TEST_PACKAGES)
	echo $(TEST_PACKAGES) > $@

# the benches that the tests start call python3 by name, so the venv comes first on PATH
test: cosim gds venv
	PATH="$(abspath $(VENV))/bin:$$PATH" $(VENV)/bin/python -m pytest -q tests

signoff: all
	signoff run $(SIGNOFF_CONFIG)

eight_fast eight_slow eight_fast_corr2 cmp_noise cmp_offset swap_levels dac_weights swap_acts swap_acts_corr2 \
        model_fast model_slow model_inl: all
	signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER)

logic_bench: cosim
	signoff sim $(SIGNOFF_CONFIG) $@

bank_sums: all
	signoff sim signoff/cdac_half.toml $@ --corner $(CORNER)

track track_distortion track_stress vcm_startup reset_leak vref_first_startup decision_time: all
	signoff sim $(BLOCK_CONFIG) $@ --corner $(CORNER)

# eight_split holds VDDD at 1.08 V, 0.24 V below VDD only at fast_hot
reset_midconversion sampled_distortion eight_split: CORNER = fast_hot
reset_midconversion sampled_distortion eight_split: all
	signoff sim $(BLOCK_CONFIG) $@ --corner $(CORNER)

sampling_kick: all
	signoff sim $(BLOCK_CONFIG) $@ --corner $(CORNER) --at code=51,511,972

hold: all
	signoff sim $(BLOCK_CONFIG) $@ --corner $(CORNER) --at code=51,511,512,972 --at fast_mode=0,1 -j 2

# a copy of the project under build/$(1) with the check patch tests/cases/$(2) applied
define patched_copy
	rm -rf build/$(1) && mkdir -p build/$(1)/build
	cp -r benches circuits scripts signoff tests build/$(1)/
	cp -r build/gds build/cosim build/$(1)/build/
	cd build/$(1) && patch -p1 < tests/cases/$(2)
endef

# a copy's model configuration with a drawn block taken back to its schematic
define schematic_of
	sed -i -e '/^layout = "build\/gds\/$(2)\.gds"$$/d' -e '/^extracted = "build\/extracted\/merged\/$(2)\.spice"$$/d' \
		build/$(1)/benches/model/model_blocks.toml
endef

# the hold bench on a copy with a known 10 Gohm leak on TOPP, slow mode at code 511
hold_leak_check: all
	$(call patched_copy,leak_check,hold_known_leak.patch)
	cd build/leak_check && signoff sim $(BLOCK_CONFIG) hold --corner $(CORNER) --at code=511 --at fast_mode=0 \
		--out ../leak_check_run

# sampled_distortion on a copy with a known -60 dBc second harmonic on the inputs; with 0.5 ns steps
# this copy stops with timestep too small
distortion_check: CORNER = fast_hot
distortion_check: all
	$(call patched_copy,distortion_check,sampled_known_harmonic.patch)
	cd build/distortion_check && signoff sim $(BLOCK_CONFIG) sampled_distortion --corner $(CORNER) \
		--at tmax=0.25n --out ../distortion_check_run

# vref_first_startup on a copy with a known 100 kohm load on VREF
vref_load_check: all
	$(call patched_copy,vref_load_check,vref_known_load.patch)
	cd build/vref_load_check && signoff sim $(BLOCK_CONFIG) vref_first_startup --corner $(CORNER) \
		--out ../vref_load_check_run

.PHONY: reset_late_check split_half_check

# reset_midconversion with each reset one cycle later (cycles 9.25 and 15.25), on a copy whose
# controller stand-in is generated for those cycles
reset_late_check: CORNER = fast_hot
reset_late_check: all
	rm -rf build/reset_late_check && mkdir -p build/reset_late_check/build
	cp -r benches circuits signoff tests build/reset_late_check/
	cp -r build/gds build/cosim build/reset_late_check/build/
	cd build/reset_late_check && python3 benches/controller/controller_drive.py benches/converter/reset_midconversion_drive.inc \
		--codes 51 51 972 972 --reset 0:9.25:3 --reset 2:15.25:3 --fast 1
	cd build/reset_late_check && signoff sim $(BLOCK_CONFIG) reset_midconversion --corner $(CORNER) \
		--at reset_first=9.25 --at reset_second=15.25 --out ../reset_late_check_run

# swap_acts_corr2 on copies with one and with none of its two added units, the post still taking two
swap_acts_corr2_one_unit_check swap_acts_corr2_no_unit_check: swap_acts_corr2_%_check: all
	$(call patched_copy,swap_acts_corr2_$*,swap_acts_corr2_$*.patch)
	cd build/swap_acts_corr2_$* && signoff sim $(SIGNOFF_CONFIG) swap_acts_corr2 --corner tt \
		--out ../swap_acts_corr2_$*_run

# eight_split with VDDD 0.12 V below VDD in place of 0.24 V, and with both supplies equal
split_half_check: CORNER = fast_hot
split_half_check: all
	signoff sim $(BLOCK_CONFIG) eight_split --corner $(CORNER) --at vddd=1.2,1.32 -j 2 \
		--out build/split_half_check_run

# each block's shortest bench at the crossings of the ranges, and three mismatch seeds, outside CI
crossings: all
	signoff sim benches/crossings.toml cmp_noise cmp_offset swap_levels track vcm_startup track_stress reset_leak \
		--corner slow_cold,fast_hot_low,slow_cold_bcs,fast_hot_wcs -j 2

mismatch: all
	signoff sim benches/mismatch.toml eight_fast_mismatch --corner tt --samples 3 -j 3

# block simulations behind the real-number model, both modes
model_blocks: all
	signoff sim benches/model/model_blocks.toml blocks_fast blocks_slow --corner $(CORNER) -j 2

# offset error, gain error, DNL and missing codes of the datasheet, from the model over its mismatch seeds
model_static: all
	signoff sim benches/model/model_blocks.toml model_static --corner $(CORNER) --out build/model_static_run

# cause checks of the block figures, each on a patched copy, beside a clean run; outside CI
BLOCK_CHECKS := known_group_capacitor known_leak known_input_resistor known_comparator_source known_top_capacitance

# the checks and their clean run take the comparator's schematic, into which one check puts a source
block_check_clean: all
	rm -rf build/block_check_clean && mkdir -p build/block_check_clean/build
	cp -r benches circuits scripts signoff tests build/block_check_clean/
	cp -r build/gds build/cosim build/block_check_clean/build/
	$(call schematic_of,block_check_clean,comparator)
	cd build/block_check_clean && signoff sim benches/model/model_blocks.toml blocks_check --corner $(CORNER) \
		--out ../block_check_clean_run

block_check_%: all
	$(call patched_copy,block_check_$*,model_blocks/$*.patch)
	$(call schematic_of,block_check_$*,comparator)
	cd build/block_check_$* && signoff sim benches/model/model_blocks.toml blocks_check --corner $(CORNER) \
		--out ../block_check_$*_run

block_checks: block_check_clean $(addprefix block_check_,$(BLOCK_CHECKS))

# the tracking and leak tables of the model against those of the sixth conversion, once VCM has settled
track_settled: all
	signoff sim benches/model/model_blocks.toml blocks_settled --corner $(CORNER) --out build/track_settled_run

# the planted booster fault on a copy; the track figures must move
booster_plate_check: all
	$(call patched_copy,booster_plate_check,faults/booster_plate.patch)
	cd build/booster_plate_check && $(KLAYOUT) -zz -r scripts/draw_bootstrap_switch.py -rd gds=build/gds/bootstrap_switch.gds
	cd build/booster_plate_check && signoff extract signoff/bootstrap_switch.toml bootstrap_switch > /dev/null \
		&& python3 scripts/merge_fingers.py build/extracted/bootstrap_switch.spice build/extracted/merged/bootstrap_switch.spice
	cd build/booster_plate_check && signoff sim benches/model/model_blocks.toml blocks_check --corner $(CORNER) \
		--out ../booster_plate_check_run

# the controller through the stock OpenROAD flow, with timing and power, into build/flow
flow:
	bash benches/logic/flow.sh

# the flow on a copy whose detailed router stops after its second pass, so violations are left
flow_route_check:
	rm -rf build/flow_route_check && mkdir -p build/flow_route_check
	cp -r benches flow rtl tests build/flow_route_check/
	cd build/flow_route_check && patch -p1 < tests/cases/flow_two_route_passes.patch
	cd build/flow_route_check && SIGNOFF_DIR=../flow_route_check_run bash benches/logic/flow.sh

clean:
	rm -rf build
