SIGNOFF ?= signoff
CONFIG  := signoff/spazc.toml
RECORDS := benches/records.toml
CORNER  ?= tt
VVP     := build/spazc_seq.vvp

.PHONY: all layout gds layout-png rtl test test-rtl test-measure test-stress signoff convert zcd-delay zcd-trip gain-nominal \
	sndr-trials linearity sim-time \
	overshoot switches sampling stress crossed ends clean

all: rtl

# SEQUENCER
rtl: $(VVP) build/model_run.vvp

$(VVP): rtl/spazc_seq_cosim.sv rtl/spazc_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/spazc_seq_cosim.sv rtl/spazc_seq.sv

build/seq_tb.vvp: tests/rtl/seq_tb.sv rtl/spazc_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ tests/rtl/seq_tb.sv rtl/spazc_seq.sv

# TESTS
test: test-rtl test-measure test-stress test-dft test-model signoff

test-rtl: build/seq_tb.vvp
	vvp -n build/seq_tb.vvp | tee build/seq_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' build/seq_tb.log

test-measure:
	cd tests/measure && tclsh measure.test | tee ../../build/measure_test.log
	grep -q 'Failed	0$$' build/measure_test.log

test-stress:
	mkdir -p build
	cd tests/stress && tclsh stress.test | tee ../../build/stress_test.log
	grep -q 'Failed	0$$' build/stress_test.log

# A failed case on the known-miss list in tests/dft/dft.test is reported and does not fail the target.
# The script's own exit status carries that, and a log that does not end in its summary line fails.
.PHONY: test-dft
test-dft:
	mkdir -p build/dft
	cd tests/dft && tclsh dft.test > ../../build/dft/dft_test.log 2>&1; status=$$?; \
	  cat ../../build/dft/dft_test.log; \
	  tail -n 1 ../../build/dft/dft_test.log | grep -q '^[0-9]* passed, [0-9]* failed$$' || status=1; \
	  exit $$status

# MODEL
.PHONY: model test-model

model: build/model_run.vvp

build/model_run.vvp: benches/model_run.sv rtl/spazc_model.sv rtl/spazc_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/model_run.sv rtl/spazc_model.sv rtl/spazc_seq.sv

test-model: build/model_run.vvp
	cd tests/model && tclsh model.test

# Both configurations run at once, so that the core's short runs fill the cores that the long
# converter runs leave idle; each one's output is printed when it ends.
signoff: rtl layout
	@mkdir -p build/logs; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; \
	wait; \
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; \
	  cat build/logs/$$name.log; \
	  rc=$$(cat build/logs/$$name.rc 2>/dev/null || echo missing); \
	  [ "$$rc" = 0 ] || { echo "$$config: exit $$rc"; status=1; }; \
	done; \
	exit $$status

# Simulation time of the last sign-off run, by bench
sim-time:
	tclsh scripts/sim_minutes.tcl build/signoff/spazc build/signoff/spazc_core

# TRANSISTOR CONVERSION
convert: rtl layout
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER)
	grep '^vin' build/signoff/spazc.sim.convert/spec/convert/$(CORNER)/command.log

# RECORDED RUNS
# Longer characterisation outside CI. Results are kept in doc/records.md with the command that made them.
zcd-delay:
	for corner in tt ss_cold ss_hot ff_hot; do $(SIGNOFF) sim $(RECORDS) zcd_delay --corner $$corner; done
	$(SIGNOFF) sim $(RECORDS) zcd_delay --corner tt --samples 10

zcd-trip:
	for corner in tt ss_cold ss_hot ff_hot sf fs; do \
	  $(SIGNOFF) sim $(RECORDS) zcd_trip --corner $$corner --at vdd=1.08,1.32; done
	$(SIGNOFF) sim $(RECORDS) zcd_trip --corner tt --samples 10

switches:
	for corner in tt ss_cold ss_hot ff_hot; do \
	  $(SIGNOFF) sim $(RECORDS) switches --corner $$corner || exit 1; \
	  $(SIGNOFF) sim $(RECORDS) input_switch --corner $$corner || exit 1; \
	done

sampling:
	for corner in tt ss_cold ss_hot ff_hot; do $(SIGNOFF) sim $(RECORDS) sampling --corner $$corner; done

# Both ends of the input range at every corner: convert_negative and its mirror, eight runs at once.
ENDS := $(foreach corner,tt ss_cold ss_hot ff_hot,convert_negative.$(corner) convert_positive.$(corner))
ends: rtl layout
	rm -rf build/ends && mkdir -p build/ends
	for run in $(ENDS); do \
	  $(SIGNOFF) sim benches/ends.toml $${run%.*} --corner $${run#*.} --out build/ends/$$run \
	    > build/ends/$$run.log 2>&1 & \
	done; wait
	for run in $(ENDS); do \
	  grep -q code_error_lsb build/ends/$$run.log || { cat build/ends/$$run.log; exit 1; }; \
	  echo $$run; grep -h '^vin\|^code_error' build/ends/$$run/spec/*/*/command.log; \
	done

stress:
	$(SIGNOFF) sim $(RECORDS) stress --corner ff_hot
	$(SIGNOFF) sim $(RECORDS) stress_out --corner ff_hot

gain-nominal: rtl layout
	$(SIGNOFF) sim $(CONFIG) gain --corner $(CORNER) --samples 0

overshoot: rtl layout
	$(SIGNOFF) sim $(CONFIG) overshoot --corner $(CORNER)

# MODEL RECORDS
# The sndr bench characterises the blocks at a corner and leaves the model's parameters in its run
# folder. The sine trials run at the slow, hot corner; INL and DNL from a ramp histogram at tt,
# ss_cold, ss_hot and ff_hot, kept in build/linearity/CORNER.dat.
sndr-trials: rtl layout
	$(SIGNOFF) sim $(CONFIG) sndr --corner ss_hot --out build/signoff/sndr_ss_hot
	tclsh scripts/model_records.tcl trials build/signoff/sndr_ss_hot/spec/sndr/ss_hot/model.params

linearity: rtl layout
	mkdir -p build/linearity
	for corner in tt ss_cold ss_hot ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) sndr --corner $$corner --out build/signoff/sndr_$$corner || exit 1; \
	  echo "== $$corner"; \
	  tclsh scripts/model_records.tcl linearity build/signoff/sndr_$$corner/spec/sndr/$$corner/model.params \
	    build/linearity/$$corner.dat || exit 1; \
	done

# CROSSED CORNERS
# Each block's shortest benches once at the supply, temperature and passive crossings that CI never
# runs. Run with make -k -j2 crossed, so that two ngspice processes share the machine and one failed
# run does not stop the rest. Each run's figures are kept in build/crossed/BENCH/CORNER.log.
CROSSED_CORNERS := ss_cold_hv ff_hot_lv ss_cold_bcs ff_hot_wcs sf_lv sf_hv fs_lv fs_hv \
	sf_lv_cold sf_lv_hot fs_lv_cold fs_lv_hot
CROSSED_BENCHES := zcd_trip zcd_delay ramp ramp_pd rampstab switches sampling subadc
CROSSED_LOGS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(bench)/$(corner).log))

# At 1.32 V with slow transistors or caps the ramp passes +0.6 V only after the bench's default 50 ns,
# so these corners run it for the 54 ns that the ramp has in a transfer.
CROSSED_LONG_RAMP := ss_cold_hv ff_hot_wcs
CROSSED_LOGS := $(filter-out $(CROSSED_LONG_RAMP:%=build/crossed/ramp/%.log),$(CROSSED_LOGS)) \
	$(CROSSED_LONG_RAMP:%=build/crossed/ramp_54ns/%.log)

crossed: $(CROSSED_LOGS)

build/crossed/ramp_54ns/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) sim $(RECORDS) ramp --corner $* --at trun=54n -j 1 \
	  --out build/signoff/ramp_54ns_$* > $@.part 2>&1 && mv $@.part $@

build/crossed/%.log:
	mkdir -p $(@D)
	$(SIGNOFF) sim $(RECORDS) $(word 1,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) -j 1 \
	  --out build/signoff/$(subst /,_,$*) > $@.part 2>&1 && mv $@.part $@

clean:
	rm -rf build

# CORE LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

CORE_CELLS := spazc_core spazc_bank spazc_zcd spazc_ramp spazc_bias spazc_boot spazc_refs

layout: gds build/extracted/spazc_core_merged.spice

# The drawn core and the cells that LVS compares it with, without the extraction (the planted layout
# fault builds this alone, so that LVS and not the extraction refuses it).
gds: build/gds/spazc_core.gds $(CORE_CELLS:%=build/lvs/%.spice)

# Magic's extraction of the core, as signoff makes it, with the fingers of each transistor merged
# into one device: ngspice then evaluates 189 transistors of the core instead of 361.
build/extracted/spazc_core_merged.spice: build/gds/spazc_core.gds $(CORE_CELLS:%=build/lvs/%.spice) \
		scripts/merge_fingers.tcl
	$(SIGNOFF) extract signoff/spazc_core.toml spazc_core
	tclsh scripts/merge_fingers.tcl build/extracted/spazc_core.spice $@

# The layout has no estimated wire loads, so LVS compares it with the cells without them.
build/lvs/%.spice: cells/%.spice
	mkdir -p build/lvs
	grep -v -i '[[:space:]]cparasitic[[:space:]]' $< > $@

layout-png: build/gds/spazc_core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/spazc_core_layout.png

build/gds/spazc_core.gds: layout/spazc_core.tcl scripts/extblock.py $(CORE_CELLS:%=cells/%.spice)
	rm -rf build/magic $@
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/spazc_core.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	test -s $@
	$(PYTHON_EXE) scripts/extblock.py $@
