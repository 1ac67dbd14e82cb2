CELLS := aroref_core aroref_amp aroref_ctat aroref_bias aroref_startup aroref_mirror
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/aroref.toml
CORNER ?= tt

.PHONY: all netlists layout layout-png powerup logic flow test meas-test signoff crossings wake-restored wake-pulses trimmed-mismatch model model-corners noise plots tables pending clean

all: powerup

netlists: $(NETLISTS)

# xschem runs one at a time: parallel starts can exit 1 with no netlist
.NOTPARALLEL:

build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build -N $*.spice $(CURDIR)/$<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the script writes the GDS last, so a Tcl error leaves none
layout:
	@mkdir -p build
	rm -f build/aroref_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/aroref_core.tcl </dev/null >build/aroref_core.magic.log 2>&1
	@test -s build/aroref_core.gds || { echo "no build/aroref_core.gds, see build/aroref_core.magic.log"; exit 1; }
	@grep 'aroref_core:' build/aroref_core.magic.log

layout-png: layout
	$(PYTHON_EXE) layout/plot_core.py build/aroref_core.gds doc/aroref_core.png

# the powerup bench simulates the drawn core, so the layout comes first
powerup: netlists layout
	signoff sim $(CONFIG) powerup --corner $(CORNER) | tee build/powerup.$(CORNER).txt
	@grep -q 'vref_v=' build/powerup.$(CORNER).txt

# chop logic: the Icarus bench, then the OpenROAD flow with its divider run in ngspice
logic:
	@mkdir -p build
	signoff sim $(CONFIG) logic | tee build/logic.txt
	@grep -q '^row logic_reset, met' build/logic.txt

# the flow leaves build/aroref_chop.spice, the routed netlist on the kit's cells
flow:
	@mkdir -p build
	signoff sim $(CONFIG) flow | tee build/flow.txt
	@grep -q '^row logic_route, met' build/flow.txt

meas-test:
	tclsh tests/all.tcl

signoff: netlists layout
	signoff run signoff/aroref_core.toml
	signoff run $(CONFIG)

# crossings of the specification's ranges, recorded in doc/crossings.md
# headroom runs at the fast case at 1.62 V alone, since the slow corner is its row
CROSSINGS := ss_low_rc ff_high_rc ff_low_supply sf_cold fs_cold
CROSSING_BENCHES := powerup wake_pd startup loop_ptat loop_ctat trim
JOBS ?= 4

crossings: netlists layout
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    signoff sim records/crossings.toml $$bench --corner $$corner -j $(JOBS) --samples 0 \
	      > build/crossings/$$bench.$$corner.txt 2>&1 || exit 1; \
	  done; \
	done
	signoff sim records/crossings.toml headroom --corner ff_low_supply -j $(JOBS) --samples 0 \
	  > build/crossings/headroom.ff_low_supply.txt 2>&1 || exit 1
	grep -h '^row' build/crossings/*.txt

# wake-up at the slow corner on the restored resistor models
# both benches run even if the first misses, and then the target fails
wake-restored: netlists layout
	@mkdir -p build/wake_restored
	status=0; for bench in wake_pd powerup; do \
	  signoff sim records/restored.toml $$bench --corner slow -j 2 --samples 0 \
	    > build/wake_restored/$$bench.txt 2>&1 || status=1; \
	done; \
	grep -h '^row' build/wake_restored/*.txt; exit $$status

# PD pulses of 100 ns to 3 us at the signoff corners and at ff with high resistance
# every corner runs even if one misses, and then the target fails
WAKE_PULSE_CORNERS := tt slow fast ff_high_rc

wake-pulses: netlists layout
	@mkdir -p build/wake_pulses
	status=0; for corner in $(WAKE_PULSE_CORNERS); do \
	  signoff sim records/wake_pulses.toml wake_pulses --corner $$corner -j 2 --samples 0 \
	    > build/wake_pulses/$$corner.txt 2>&1 || status=1; \
	done; \
	grep -h '^row' build/wake_pulses/*.txt; exit $$status

# outside CI: a failed sample is recorded in the results, so a failing signoff sim
# does not stop the target
MISMATCH_SIM := signoff sim $(CONFIG) tempco_rtc --corner tt --at vdd=1.8 --samples 20 -j 3

trimmed-mismatch: netlists layout
	-$(MISMATCH_SIM) > build/trimmed_mismatch.log 2>&1
	tclsh benches/trimmed_mismatch.tcl build/signoff/aroref.sim.tempco_rtc/spec 20 \
	  doc/trimmed_mismatch.md "$(MISMATCH_SIM)"

build/aroref.osdi: model/aroref.va
	@mkdir -p build
	openvaf model/aroref.va -o build/aroref.osdi

# the model alone with its default parameters; the model bench compiles its own copy
model: build/aroref.osdi
	tclsh benches/model_alone.tcl > build/model_alone.txt || { cat build/model_alone.txt; exit 1; }
	cat build/model_alone.txt

# the model bench at the slow and fast corners, outside CI
model-corners: netlists layout
	@mkdir -p build/model_corners
	for corner in slow fast; do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/model_corners/$$corner \
	    > build/model_corners/$$corner.txt 2>&1 || exit 1; \
	done
	grep -h '^row' build/model_corners/*.txt

# output noise at tt, outside CI
noise: netlists layout
	@mkdir -p build/noise
	signoff sim records/noise.toml noise --corner tt -j 2 > build/noise/noise.log 2>&1 || { cat build/noise/noise.log; exit 1; }
	cp build/signoff/noise.sim.noise/spec/noise/tt/noise.txt build/noise/noise.txt
	cat build/noise/noise.log

# datasheet curves from the run folders of the last signoff run and make noise
plots:
	tclsh doc/plots.tcl -spec build/signoff/aroref/spec -noise build/noise/noise.txt -out doc

# doc/results.rst from the run folders of the last make test; COMMIT names the commit it ran on
tables:
	@test -n "$(COMMIT)" || { echo "usage: make tables COMMIT=<commit of the CI run>"; exit 1; }
	tclsh doc/tables.tcl -model build/signoff/aroref/spec/model/tt/model_figures.txt -commit $(COMMIT)

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: netlists meas-test signoff pending

clean:
	rm -rf build
