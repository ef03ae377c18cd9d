CELLS := converter sample_core output_mirror trim_dac bias clock_driver
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all setup netlist sine test test-tcl signoff sweep-lengths gm-drift tail-drift vcasp-sweep clean

all: setup netlist sine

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

# every configuration in signoff/, then the open list; only PASS and OPEN are taken
signoff: netlist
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

clean:
	rm -rf build spec

# two-device sweep for the lengths of Mc and the pair
sweep-lengths:
	@mkdir -p build/sweeps
	cd build/sweeps && printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > .spiceinit
	cd build/sweeps && tclsh ../../benches/sweeps/lengths.tcl | tee lengths.txt

# gm ratio of pair and converter device in the whole macro over temperature
gm-drift: netlist
	@mkdir -p build/sweeps
	cd build/sweeps && printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > .spiceinit
	cd build/sweeps && tclsh ../../benches/sweeps/gm_drift.tcl | tee gm_drift.txt

# tail sink error from a 2.5 mV threshold shift at 27 and 85 C
tail-drift:
	@mkdir -p build/sweeps
	cd build/sweeps && printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > .spiceinit
	cd build/sweeps && ngspice -b ../../benches/sweeps/tail_drift.sp 2>&1 | grep '^row' | tee tail_drift.txt
	@test $$(wc -l < build/sweeps/tail_drift.txt) -eq 2 || { echo 'tail_drift.sp gave no result'; exit 1; }

# output mirror margins over a forced vcasp at one locked corner, fast_hot unless CORNER is given
CORNER ?= fast_hot
vcasp-sweep: netlist
	@mkdir -p build/sweeps
	cd build/sweeps && printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > .spiceinit
	cd build/sweeps && tclsh ../../benches/sweeps/vcasp.tcl $(CORNER) > vcasp_$(CORNER).txt && cat vcasp_$(CORNER).txt
