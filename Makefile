CELLS := aroref_core aroref_amp aroref_ctat aroref_bias aroref_startup aroref_mirror
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/aroref.toml
CORNER ?= tt

.PHONY: all netlists powerup test meas-test signoff pending trimmed-mismatch clean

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

powerup: netlists
	signoff sim $(CONFIG) powerup --corner $(CORNER) | tee build/powerup.$(CORNER).txt
	@grep -q 'vref_v=' build/powerup.$(CORNER).txt

meas-test:
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

# outside CI: a failed sample is recorded in the results, so a failing signoff sim
# does not stop the target
MISMATCH_SIM := signoff sim $(CONFIG) tempco_rtc --corner tt --at vdd=1.8 --samples 20 -j 3

trimmed-mismatch: netlists
	-$(MISMATCH_SIM) > build/trimmed_mismatch.log 2>&1
	tclsh benches/trimmed_mismatch.tcl build/signoff/aroref.sim.tempco_rtc/spec 20 \
	  doc/trimmed_mismatch.md "$(MISMATCH_SIM)"

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: netlists meas-test signoff pending

clean:
	rm -rf build
