CORNER ?= tt
SAMPLE ?= 1
PYTHON ?= python3
CONFIG = signoff/ragsum.toml

.PHONY: sim trim model chop_temperature mode_change pd_pulse slow_ramp chopped_gain layout picture datasheet decimator decimator_flow test signoff lock

TRIM_SAMPLES = $(shell if [ $(SAMPLE) -lt 2 ]; then echo 2; else echo $(SAMPLE); fi)

sim:
	mkdir -p build
	RAGSUM_INPUT=sine $(if $(CYCLES),RAGSUM_CYCLES=$(CYCLES)) RAGSUM_BITSTREAM=$(CURDIR)/build/bitstream_$(CORNER).txt \
		signoff sim benches/sim.toml modulator_sine --corner $(CORNER)
	@echo "bitstream in build/bitstream_$(CORNER).txt"
	@grep -E '^step_v[12]_(rms|peak)_uv =' build/signoff/ragsum_sim.sim.modulator_sine/spec/modulator_sine/$(CORNER)/command.log
	$(PYTHON) -m ragsum.simreport build/bitstream_$(CORNER).txt

# signoff draws sample k with seed k and runs samples 1 to N together,
# so sample SAMPLE comes with the ones below it
trim:
	signoff sim $(CONFIG) trim --corner tt --samples $(TRIM_SAMPLES)
	@grep -E '^(trim_code|offset_trimmed_mv|offset_untrimmed_mv) =' \
		build/signoff/ragsum.sim.trim/spec/trim/tt_sample_$(SAMPLE)/command.log

model:
	signoff sim $(CONFIG) model --corner $(CORNER)
	@grep -E '^(sndr_db|sndr_worst_db|sndr_chop_db|sndr_chop_worst_db|sndr_comparator_offset_db|mode_change_cycles|a1|b1|g|g_bench|g_fitted|a2|b2|gain1_db|gain2_db|tau1_ns|tau2_ns|slew1_v_per_us|slew2_v_per_us|swing1_v|swing2_v|step_noise1_uv|step_noise1_chop_uv|step_noise2_uv|chop_offset1_uv|chop_ripple1_uv|reversal1_ns|comparator_offset_mv) =' \
		build/signoff/ragsum.sim.model/spec/model/$(CORNER)/command.log

# the chopped offset row's 10 samples at -40 C and 125 C, outside CI
chop_temperature:
	signoff sim benches/temperatures.toml chop_offset --corner tt_cold --samples 10 --out build/signoff/chop_cold
	signoff sim benches/temperatures.toml chop_offset --corner tt_hot --samples 10 --out build/signoff/chop_hot

# CHOP toggled at a seeded cycle on transistors at tt, outside CI
mode_change:
	signoff sim benches/sim.toml modulator_mode_change --corner tt
	@grep -E '^(toggle_cycle|recovery_cycles|step_v1_rms_uv|step_v2_rms_uv) =' \
		build/signoff/ragsum_sim.sim.modulator_mode_change/spec/modulator_mode_change/tt/command.log

# a 5 us power-down during conversion at tt, outside CI
pd_pulse:
	signoff sim benches/sim.toml pd_pulse --corner tt
	@grep -E '^(wake_us|mean_error_pct) =' build/signoff/ragsum_sim.sim.pd_pulse/spec/pd_pulse/tt/post.log

# CHOP high at plus and minus a quarter of full scale at tt, outside CI
chopped_gain:
	signoff sim benches/sim.toml modulator_chop_plus modulator_chop_minus --corner tt -j 2 --out build/signoff/chopped_gain
	@grep -H '^signed_error_pct =' build/signoff/chopped_gain/spec/modulator_chop_*/tt/command.log

# VDD over 100 us with the references and inputs rising with it, at
# slow_cold, outside CI
slow_ramp:
	signoff sim benches/sim.toml slow_ramp --corner slow_cold
	@grep -E '^(settle_after_ramp_us|mean_error_pct) =' build/signoff/ragsum_sim.sim.slow_ramp/spec/slow_ramp/slow_cold/post.log

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

DRAWN = ota1 ota2 comparator int1_network int2_network dac_logic out_buffer level_down bias trim_dac clock_gen trim_ref
# blocks with rppd, whose resistor areas get the EXTBlock layer
RESISTORS = ota1 ota2 trim_ref

# magic carries on past a script error, so a stale layout is removed first.
# draws.py holds every merged netlist to one device for each schematic
# transistor, so that mismatch is drawn as in the schematic.
layout:
	mkdir -p build
	set -e; for cell in $(DRAWN); do \
		rm -f build/$$cell.gds; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/$${cell}_magic.log 2>&1; \
		test -s build/$$cell.gds || { tail -20 build/$${cell}_magic.log >&2; exit 1; }; \
		case " $(RESISTORS) " in *" $$cell "*) $(PYTHON) layout/extblock.py build/$$cell.gds;; esac; \
		$(PYTHON) layout/rules.py build/$$cell.gds $$cell; \
		signoff extract signoff/$$cell.toml $$cell; \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/$${cell}_merged.spice; \
		$(PYTHON) layout/draws.py circuits/$$cell.spice build/$${cell}_merged.spice $$cell; \
	done

picture: layout
	for cell in $(DRAWN); do $(PYTHON) layout/picture.py build/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# reads the last signoff reports in build/signoff and fails on any missing plot input
datasheet:
	$(PYTHON) doc/datasheet.py

decimator:
	bash benches/decimator.sh
	bash benches/decimator_reset.sh

decimator_flow:
	bash flow/decimator.sh

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .
