PDK_ROOT ?= $(error PDK_ROOT must name the folder that holds sky130A)
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PENGM = bin/pengm $(wildcard pengm/*.tcl)
DESIGN = design/comparator.tcl
COMPARATOR = build/comparator
SIZES = $(COMPARATOR)/sizes.tcl
CHAR = build/char
OSCILLATOR = build/ring_oscillator

.PHONY: all char size netlist layout check-guard-ring signoff study predict test clean

all: char signoff

char: $(CHAR)/complete

CHARACTERISER = bin/pengm pengm/char.tcl pengm/table.tcl pengm/models.tcl pengm/run.tcl

$(CHAR)/complete: char/sweep.spice char/plot.gnuplot $(CHARACTERISER)
	tclsh bin/pengm char -out $(CHAR)
	touch $@

size: $(SIZES) $(OSCILLATOR)/sizes.tcl

$(SIZES) $(COMPARATOR)/bench.tcl $(COMPARATOR)/predictions.tcl &: $(DESIGN) $(PENGM) $(CHAR)/complete signoff/comparator.limits.toml
	tclsh bin/pengm size comparator -design $(DESIGN) -out $(COMPARATOR)

netlist: $(COMPARATOR)/preamp.spice $(COMPARATOR)/comparator.spice $(OSCILLATOR)/ring_oscillator.spice

SIGNOFF_DECKS = $(COMPARATOR)/preamp_settle.spice $(COMPARATOR)/preamp_kickback.spice
STUDY_BENCHES = benches/study/settle.spice benches/study/kickback.spice benches/study/network.spice

$(COMPARATOR)/preamp.spice $(COMPARATOR)/preamp_probe.spice $(COMPARATOR)/bench.param $(SIGNOFF_DECKS) &: $(SIZES) $(PENGM) $(STUDY_BENCHES)
	tclsh bin/pengm netlist preamp -design $(SIZES) -out $(COMPARATOR)

$(COMPARATOR)/comparator.spice $(COMPARATOR)/sequencer.spice $(COMPARATOR)/sequencer_end.spice $(COMPARATOR)/search.spice $(COMPARATOR)/search_end.spice &: $(SIZES) $(COMPARATOR)/bench.tcl $(PENGM) signoff/comparator.limits.toml
	tclsh bin/pengm netlist comparator -design $(SIZES) -out $(COMPARATOR)

# the oscillator reads the clock band from the comparator's bench values
$(OSCILLATOR)/sizes.tcl $(OSCILLATOR)/predictions.tcl $(OSCILLATOR)/band.toml &: design/ring_oscillator.tcl $(PENGM) $(CHAR)/complete $(COMPARATOR)/bench.tcl signoff/ring_oscillator.limits.toml
	tclsh bin/pengm size ring_oscillator

$(OSCILLATOR)/ring_oscillator.spice: $(OSCILLATOR)/sizes.tcl $(PENGM)
	tclsh bin/pengm netlist ring_oscillator

layout: $(COMPARATOR)/preamp.gds $(COMPARATOR)/comparator.gds

$(COMPARATOR)/preamp.gds: layout/draw.tcl layout/preamp.tcl $(SIZES) $(PENGM)
	@echo "layout: preamp"
	PENGM_DESIGN=$(SIZES) magic -dnull -noconsole -rcfile $(MAGICRC) layout/preamp.tcl </dev/null

# after the preamplifier, because both scripts write its cell into build/comparator/mag
$(COMPARATOR)/comparator.gds: layout/draw.tcl layout/preamp.tcl layout/comparator.tcl $(SIZES) $(PENGM) $(COMPARATOR)/preamp.gds
	@echo "layout: comparator"
	PENGM_DESIGN=$(SIZES) magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl </dev/null

# extraction cannot see the guard ring, so this is its only check
check-guard-ring: layout
	PENGM_LAYOUT_OUT=$(COMPARATOR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/check_guard_ring.tcl </dev/null

signoff: netlist layout
	signoff run signoff/comparator.toml
	@cat build/signoff/comparator/spec/table.md build/signoff/comparator/spec/values.csv
	signoff run signoff/ring_oscillator.toml
	@cat build/signoff/ring_oscillator/spec/table.md build/signoff/ring_oscillator/spec/values.csv

study: char
	tclsh bin/pengm study -out build/study

predict: netlist char
	tclsh bin/pengm predict
	tclsh bin/pengm predict-oscillator

test: netlist layout char
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory check-guard-ring
	tclsh bin/pengm predict
	tclsh bin/pengm predict-oscillator

clean:
	rm -rf build
