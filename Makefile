# bunzcd build and checks

CELLS := bias cgstage trimdac blanking gain2 frontend
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists function test pytest signoff crossings converter datasheet clean layout plot

all: netlists layout model function

netlists: $(NETLISTS) build/xschem/bunzcd.spice

# xschem wants its own folder under HOME, even when HOME is empty
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | build/xschem
	@mkdir -p "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@if grep -q '^\*\*\.subckt\|net[0-9]' $@; then echo "$@: open pin or missing subckt" >&2; exit 1; fi

build/xschem/frontend.spice: xschem/cgstage.sch xschem/trimdac.sch

# The macro's schematic for its LVS: the hand-written top above the leaves' netlists
build/xschem/bunzcd.spice: spice/bunzcd.spice build/xschem/frontend.spice build/xschem/bias.spice build/xschem/blanking.spice build/xschem/gain2.spice
	cat build/xschem/frontend.spice build/xschem/bias.spice build/xschem/blanking.spice build/xschem/gain2.spice spice/bunzcd.spice >$@

# Verilog-A model; the model bench compiles its own copy into its run folder
.PHONY: model
model: build/model/bunzcd.osdi

build/model/bunzcd.osdi: model/bunzcd.va
	@mkdir -p build/model
	openvaf $< -o $@

LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/shapes.tcl,$(wildcard layout/*.tcl)))
LEAVES := frontend bias blanking gain2

layout: $(LAYOUTS)

build/layout/bunzcd.gds: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/shapes.tcl
	@mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< >build/layout/$*.log 2>&1
	@test -s $@ || { echo "$@: not written, see build/layout/$*.log" >&2; exit 1; }

plot: doc/frontend.png doc/bunzcd.png

doc/%.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

function: netlists layout
	signoff sim signoff/bunzcd.toml function --corner tt

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# The locked configuration takes most of the time, so the others run beside it
signoff: netlists layout | build
	@for config in $(filter-out signoff/bunzcd.toml,$(CONFIGS)); do \
		signoff run $$config >build/signoff-$$(basename $$config .toml).log 2>&1 & \
	done; \
	signoff run signoff/bunzcd.toml | tee build/signoff-bunzcd.log; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		log=build/signoff-$$(basename $$config .toml).log; \
		[ $$config = signoff/bunzcd.toml ] || cat $$log; \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# Crossings that the locked corners leave out, run outside CI; rewrites doc/crossings.md
CROSSINGS_OUT ?= build/crossings
crossings: netlists layout | build
	python3 benches/crossings.py --out $(CROSSINGS_OUT)

# Converter record on the model at tt, ss and ff, -40, 27 and 85 C; rewrites doc/converter.md and doc/converter.png.
# The plot needs matplotlib (python3 -m pip install matplotlib).
CONVERTER_OUT ?= build/converter
CONVERTER_JOBS ?= 6
converter: netlists layout | build
	python3 model/converter.py --out $(CONVERTER_OUT) -j $(CONVERTER_JOBS)
	python3 model/converter_plot.py $(CONVERTER_OUT)/record.csv doc/converter.png

# Sweeps for the datasheet's plots, outside CI; rewrites doc/threshold.png and doc/delay.png
DATASHEET_OUT ?= build/datasheet
datasheet: netlists layout | build
	signoff sim signoff/bunzcd.toml threshold --corner tt --at temp=-40,-10,27,55,85 --samples 6 --out $(DATASHEET_OUT)/threshold
	signoff sim benches/datasheet.toml slopes --corner tt,ss_cold,ff_hot --out $(DATASHEET_OUT)/slopes
	python3 benches/plots.py $(DATASHEET_OUT)/threshold $(DATASHEET_OUT)/slopes --doc doc

build build/xschem:
	mkdir -p $@

clean:
	rm -rf build
