# Soatia build and test

PYTHON ?= python3
IVERILOG ?= iverilog
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := tia_core postamp offset_loop bias test_dac strongarm
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
PRBS := $(PYTHON) benches/prbs.py --order 7 --rate 622.08e6 --edge 100e-12 --low 0 --lead 5e-9
STIMULI := build/stim/prbs7_10u.spice build/stim/prbs7_1m.spice build/stim/whole_light.spice \
	build/stim/lightstep_up.spice build/stim/lightstep_down.spice
SETTLED := build/stim/prbs7_light.spice
RUNS := build/stim/run72_300u.spice build/stim/run72_1m.spice build/stim/prbs15_300u.spice build/stim/prbs15_1m.spice

.PHONY: build netlists layout cosim stimuli sim levels runs logic flow test signoff clean

build: netlists layout cosim stimuli

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the file itself is checked
build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "no netlist for $*"; exit 1; }

layout: build/layout/tia_core.gds

# Magic goes on after a Tcl error and exits 0, so the GDS itself is checked
build/layout/tia_core.gds: layout/tia_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia_core.tcl </dev/null >build/layout/tia_core.log 2>&1
	@test -s $@ || { tail -20 build/layout/tia_core.log; echo "no layout for tia_core"; exit 1; }

cosim: build/cosim/soatia_seq.vvp

build/cosim/soatia_seq.vvp: rtl/soatia_seq.sv rtl/soatia_seq_cosim.sv
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -s soatia_seq_cosim -o $@ rtl/soatia_seq_cosim.sv rtl/soatia_seq.sv

stimuli: $(STIMULI) $(SETTLED) $(RUNS)

build/stim/prbs7_10u.spice: benches/prbs.py
	$(PRBS) --patterns 3 --high 10e-6 --name prbs7_10u --out $@

build/stim/prbs7_1m.spice: benches/prbs.py
	$(PRBS) --patterns 3 --high 1e-3 --name prbs7_1m --out $@

build/stim/whole_light.spice: benches/prbs.py
	$(PRBS) --patterns 2 --high 10e-6 --mean-after 20e-9 --name whole_light --out $@

# 10 uA pp about the mean light, two patterns ending 10 us after each step of the
# light-step bench (steps at 1 and 12 us); the bench's DC source carries the mean
LIGHTSTEP := $(PYTHON) benches/prbs.py --order 7 --rate 622.08e6 --edge 100e-12 --low=-5e-6 --high 5e-6 --patterns 2 --mean-after 0

build/stim/lightstep_up.spice: benches/prbs.py
	$(LIGHTSTEP) --lead 10.591692e-6 --name lightstep_up --out $@

build/stim/lightstep_down.spice: benches/prbs.py
	$(LIGHTSTEP) --lead 21.591692e-6 --name lightstep_down --out $@

# 1 mA PRBS times the deck's parameter light, so a deck can step it down after a reset
build/stim/prbs7_light.spice: benches/prbs.py
	$(PRBS) --patterns 3 --high 1e-3 --scale light --name prbs7_light --out $@

# one PRBS7 pattern, 72 ones, then another pattern
build/stim/run72_%.spice: benches/prbs.py
	$(PRBS) --patterns 1 --segment 0 254 --run 127 72 1 --high $(LIGHT_$*) --name run72_$* --out $@

# 2^15-1 PRBS from 127 bits before its 15 ones to 127 bits after its 14 zeros
build/stim/prbs15_%.spice: benches/prbs.py
	$(PRBS) --order 15 --patterns 1 --segment -142 283 --high $(LIGHT_$*) --name prbs15_$* --out $@

LIGHT_300u := 300e-6
LIGHT_1m := 1e-3

# whole circuit at typical
sim: build
	signoff sim signoff/soatia.toml whole --corner tt

# the sequencer bench's output levels at the four test codes, from the model at tt;
# the row model_levels_table fails when the committed copy drifts from it, so the run
# that writes a new table reports that row unmeasured or failed; the copy follows it
levels: build
	rm -rf build/levels
	-signoff sim signoff/soatia.toml model --corner tt --out build/levels
	@test -s build/levels/spec/model/tt/levels.csv || { echo "the model wrote no levels"; exit 1; }
	cp build/levels/spec/model/tt/levels.csv tests/cases/model_levels_tt.csv

# the eye after long runs of identical bits, at typical and at the slow, hot corner;
# too long for CI, so the design notes keep the figures
runs: build
	rm -rf build/runs
	status=0; for bench in eye_run72 eye_prbs15; do for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  signoff sim signoff/soatia.toml $$bench --corner $$corner --samples 0 --out build/runs/$$bench-$$corner || status=1; \
	done; done; exit $$status

# sequencer bench and flow by hand
logic:
	bash benches/logic.sh

flow:
	bash flow/run.sh

# every configuration, the drawn core first since it is the shortest
CONFIGS := signoff/tia_core.toml signoff/soatia.toml

signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
