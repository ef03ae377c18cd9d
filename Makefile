CELLS := converter sample_core output_mirror trim_dac bias clock_driver
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
JOBS ?= 8

# a failing command before a pipe must fail its target
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all setup netlist layout plot-core sine test test-tcl signoff sweep-lengths sweep-curve gm-drift supply-sweep tail-drift vcasp-sweep dummy-sweep replica-sizes bias-lines core-bias mismatch mismatch-devices crossings symbol-check model-run model-linearity model-spectrum transfer-compare clean

all: setup netlist layout sine

setup:
	bash .ci/setup

# main job: the typical track-and-hold run, with its figure and plot
sine: netlist
	signoff sim signoff/khold.toml sine --corner typical | tee build/sine.txt
	tclsh doc/plots/plot_sine.tcl build/signoff/khold.sim.sine/spec/sine/typical/sine.dat build/sine.png
	@echo "plot: build/sine.png"

test: setup netlist test-tcl signoff

test-tcl:
	tclsh tests/all.tcl

# the macro's symbol placed in tests/cases/khold_place.sch and netlisted (also part of test-tcl)
symbol-check:
	@mkdir -p build
	tclsh tests/symbol.test | tee build/symbol_check.txt
	@grep -Eq 'Total\s+[1-9][0-9]*\s+Passed\s+[0-9]+\s+Skipped\s+0\s+Failed\s+0' build/symbol_check.txt || { echo "symbol check failed"; exit 1; }

# every configuration in signoff/, then the open list; only PASS and OPEN are taken
signoff: netlist layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  report=build/$$(basename $$config .toml).signoff.txt; \
	  signoff run $$config > $$report 2>&1 || true; \
	  cat $$report; \
	  tail -n 1 $$report | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "$$config did not pass"; exit 1; }; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

netlist: $(NETLISTS)

# xschem can exit non-zero after a good netlist, so the file is judged instead
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/home/.xschem
	@rm -f $@
	-HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/cells \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { cat build/cells/$*.log; echo "netlist of $* failed"; exit 1; }

# the drawn core, from its Magic script
layout: build/gds/sample_core.gds

build/gds/sample_core.gds: layout/sample_core.tcl
	@mkdir -p build/gds
	@rm -f $@
	LAYOUT_OUT=build/gds magic -dnull -noconsole -rcfile $(MAGICRC) layout/sample_core.tcl \
	  > build/gds/sample_core.log 2>&1 < /dev/null
	@test -s $@ || { tail -n 20 build/gds/sample_core.log; echo "layout of sample_core failed"; exit 1; }

# picture of the drawn core for the documents
plot-core: layout
	$(PYTHON_EXE) doc/plots/plot_core.py build/gds/sample_core.gds doc/plots/sample_core.png

# datasheet plots: the typical sine run, a slow_hot step run and a mismatch run
.PHONY: plot-transfer plot-step plot-trim
plot-transfer: sine
	tclsh doc/plots/plot_transfer.tcl build/signoff/khold.sim.sine/spec/sine/typical/sine.dat doc/plots/transfer.png

# signoff sim exits non-zero when a row misses, and the record is still worth a plot
plot-step: netlist layout
	rm -rf build/plot-step
	-signoff sim signoff/khold.toml step --corner slow_hot --out build/plot-step > build/plot-step.txt 2>&1
	cat build/plot-step.txt
	tclsh doc/plots/plot_step.tcl build/plot-step/spec/step/slow_hot/step.dat doc/plots/step.png

MISMATCH ?= build/mismatch
plot-trim:
	tclsh doc/plots/plot_trim.tcl $(MISMATCH) doc/plots/trim.png

clean:
	rm -rf build spec

# lengths of Mc and the pair in the whole macro, outside CI (about 35 CPU minutes)
sweep-lengths: netlist
	@mkdir -p build/sweeps
	cd build/sweeps && tclsh ../../benches/sweeps/lengths.tcl | tee lengths.txt

# seven-point track-mode temperature curve of each pair and Mc candidate and of
# each tail share variant, outside CI
sweep-curve: netlist
	@mkdir -p build/sweeps
	cd build/sweeps && tclsh ../../benches/sweeps/lengths.tcl curve | tee curve.txt
	cd build/sweeps && tclsh ../../benches/sweeps/lengths.tcl tail | tee tail.txt

# 100 fixed-seed mismatch samples of the trim bench at typical, outside CI
mismatch: netlist layout
	# signoff sim exits non-zero when a row misses, so the sample logs are judged instead
	-signoff sim signoff/khold.toml trim --corner typical --samples 100 -j $(JOBS) --out build/mismatch > build/mismatch.log 2>&1
	tclsh benches/mismatch.tcl build/mismatch | tee build/mismatch.txt
	@test $$(ls build/mismatch/spec/trim | wc -l) -eq 100 || { tail -n 20 build/mismatch.log; echo "mismatch: not 100 samples"; exit 1; }

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlist layout
	signoff sim benches/crossings/khold_crossings.toml step loop noise headroom power -j $(JOBS) --out build/crossings > build/crossings.log 2>&1 \
	  || { tail -n 20 build/crossings.log; exit 1; }
	grep -E '^(step|loop|noise|headroom|power) ' build/crossings.log | tee build/crossings.txt

# trim bench figures with one device at +1 sigma of its mismatch, schematic cells
PROCESS ?= tt
mismatch-devices: netlist
	@mkdir -p build/sweeps
	cd build/sweeps && tclsh ../../benches/sweeps/devices.tcl $(PROCESS) $(JOBS) | tee devices_$(PROCESS).txt

# gm ratio of pair and converter device, and the macro's dc gain, at the trim bench's
# points and over seven temperatures at 1.8 V
gm-drift: netlist
	@mkdir -p build/sweeps
	cd build/sweeps && tclsh ../../benches/sweeps/gm_drift.tcl | tee gm_drift.txt

# gm of replicas of Mc and a pair device against the main devices at equal density, outside CI
replica-sizes:
	@mkdir -p build/sweeps
	cd build/sweeps && tclsh ../../benches/sweeps/replica_sizes.tcl | tee replica_sizes.txt

# hold-mode over track-mode gain at 1.8 V, 27 C and the four ends, ss, tt and ff, outside CI
dummy-sweep: netlist
	@mkdir -p build/sweeps
	cd build/sweeps && tclsh ../../benches/sweeps/dummy_sweep.tcl | tee dummy_sweep.txt

# the step bench at slow_hot with several times the decoupling on one cascode
# gate line at a time, outside CI
bias-lines: netlist layout
	@mkdir -p build/sweeps
	cd build/sweeps && tclsh ../../benches/sweeps/bias_lines.tcl | tee bias_lines.txt

# the core's port levels in the macro at typical, which benches/pedestal.sp copies
core-bias: netlist
	@mkdir -p build/sweeps
	cd build/sweeps && tclsh ../../benches/sweeps/core_bias.tcl | tee core_bias.txt

# track-mode dc gain over 1.7 to 1.9 V at 0, 27 and 85 C and ss, tt, ff, two decks at a time
supply-sweep: netlist
	@mkdir -p build/sweeps
	cd build/sweeps && tclsh ../../benches/sweeps/supply.tcl | tee supply.txt

# tail sink error from a 2.5 mV threshold shift at 27 and 85 C
tail-drift:
	@mkdir -p build/sweeps
	cd build/sweeps && printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > .spiceinit
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' benches/sweeps/tail_drift.sp > build/sweeps/tail_drift.sp
	cd build/sweeps && ngspice -b tail_drift.sp 2>&1 | grep '^row' | tee tail_drift.txt
	@test $$(wc -l < build/sweeps/tail_drift.txt) -eq 2 || { echo 'tail_drift.sp gave no result'; exit 1; }

# output mirror margins over a forced vcasp at one locked corner, fast_hot unless CORNER is given
CORNER ?= fast_hot
vcasp-sweep: netlist
	@mkdir -p build/sweeps
	cd build/sweeps && printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > .spiceinit
	cd build/sweeps && tclsh ../../benches/sweeps/vcasp.tcl $(CORNER) > vcasp_$(CORNER).txt && cat vcasp_$(CORNER).txt

# long records on the model, fitted by the model bench at one corner, outside CI
MODEL_CORNER ?= typical
MODEL_RUN := build/model/spec/model/$(MODEL_CORNER)

model-run: netlist layout
	# signoff sim exits non-zero when a row misses, so the models it built are judged instead
	-signoff sim signoff/khold.toml model --corner $(MODEL_CORNER) --out build/model > build/model.log 2>&1
	@cat build/model.log
	@test -x $(MODEL_RUN)/quiet/obj_dir/khold_model && test -x $(MODEL_RUN)/noisy/obj_dir/khold_model \
	  || { echo "model-run: the model bench built no model at $(MODEL_CORNER)"; exit 1; }

model-linearity: model-run
	tclsh model/records.tcl linearity $(MODEL_RUN) > build/model_linearity_$(MODEL_CORNER).txt
	@cat build/model_linearity_$(MODEL_CORNER).txt

# the transistors' held transfer on the model run's netlist, beside the model's
transfer-compare: model-run
	tclsh model/transfer.tcl $(MODEL_RUN) 4 > build/transfer_compare_$(MODEL_CORNER).txt
	@cat build/transfer_compare_$(MODEL_CORNER).txt

model-spectrum: model-run
	tclsh model/records.tcl spectrum $(MODEL_RUN) doc/plots/spectrum.png > build/model_spectrum_$(MODEL_CORNER).txt
	@cat build/model_spectrum_$(MODEL_CORNER).txt
