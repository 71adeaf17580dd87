# hortrack build, main job and tests

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := hortrack_bias hortrack_clock hortrack_input_buffer hortrack_sampler \
         hortrack_steering hortrack_output_buffer hortrack_trim
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists run test plots clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a settings folder in HOME, which CI leaves empty
build/%.spice: xschem/%.sch | build
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build \
	    --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build:
	mkdir -p build

clean:
	rm -rf build

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# main job: the channel at the typical corner
run: netlists layout
	signoff sim signoff/hortrack.toml channel --corner typical

# measurement tests, then every sign-off configuration, then what stays open
test: netlists layout
	@mkdir -p build/tests
	tclsh tests/all.tcl
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

# datasheet curves: three benches at the typical corner, then gnuplot
plots: netlists layout
	signoff sim --out build/plots signoff/hortrack.toml track thd settle --corner typical --samples 0
	gnuplot -e "runs='build/plots/spec'" doc/plots.gp

# drawn sampler core: Magic writes build/layout/hortrack_sampler.mag and .gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/hortrack_sampler.gds

.PHONY: layout layout_plot

layout:
	@rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hortrack_sampler.tcl </dev/null
	@test -s $(LAYOUT_GDS) || { echo "magic wrote no $(LAYOUT_GDS)"; exit 1; }

layout_plot: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_GDS) doc/sampler_layout.png

# THD with the follower islands' pw2dn junctions in place of Magic's linear
# term, against the plain extracted run, at every corner
.PHONY: junction
junction: netlists layout
	signoff sim --out build/junction/linear signoff/hortrack.toml thd --samples 0
	signoff sim --out build/junction/diode signoff/hortrack.toml thd --samples 0 --at junction=1
