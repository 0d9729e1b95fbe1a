# spazc build, tests and recorded runs

SIGNOFF ?= signoff
CONFIG  := signoff/spazc.toml
RECORDS := benches/records.toml
CORNER  ?= tt
VVP     := build/spazc_seq.vvp

.PHONY: all rtl test test-rtl test-measure test-stress signoff convert zcd-delay zcd-trip gain-nominal overshoot \
	switches sampling stress clean

all: rtl

# SEQUENCER
rtl: $(VVP)

$(VVP): rtl/spazc_seq_cosim.sv rtl/spazc_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/spazc_seq_cosim.sv rtl/spazc_seq.sv

build/seq_tb.vvp: tests/rtl/seq_tb.sv rtl/spazc_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ tests/rtl/seq_tb.sv rtl/spazc_seq.sv

# TESTS
test: test-rtl test-measure test-stress signoff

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

signoff: rtl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# TRANSISTOR CONVERSION
convert: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER)
	cat build/signoff/spazc.sim.convert/spec/convert/$(CORNER)/post.log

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
	for corner in tt ss_cold ss_hot ff_hot; do $(SIGNOFF) sim $(RECORDS) switches --corner $$corner; done

sampling:
	for corner in tt ss_cold ss_hot ff_hot; do $(SIGNOFF) sim $(RECORDS) sampling --corner $$corner; done

stress:
	$(SIGNOFF) sim $(RECORDS) stress --corner ff_hot
	$(SIGNOFF) sim $(RECORDS) stress_out --corner ff_hot

gain-nominal: rtl
	$(SIGNOFF) sim $(CONFIG) gain --corner $(CORNER) --samples 0

overshoot: rtl
	$(SIGNOFF) sim $(CONFIG) overshoot --corner $(CORNER)

clean:
	rm -rf build
