# ---------------------------------------------------------------------------
# Makefile    netlists, sequencer synthesis and flow, benches and sign-off
# ---------------------------------------------------------------------------

PDK      ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := sorfuse_rdcol sorfuse_rdrep sorfuse_rdend sorfuse_tripref sorfuse_rddrv sorfuse_pgdrv sorfuse_fsdet
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SEQ      := build/rtl/sorfuse_seq.spice
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RDROW    := build/rdrow/sorfuse_rdrow.spice
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl flow layout picture test tests signoff mc crossings plots clean

# main job: function bench at tt
all: netlists rtl
	signoff sim signoff/sorfuse.toml function --corner tt

netlists: $(NETLISTS)

rtl: $(SEQ)

# xschem leaves, with the top cell's .subckt restored
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	tclsh scripts/netlist_top.tcl $@

# sequencer, mapped to the kit's standard cells
$(SEQ) build/rtl/sorfuse_seq.v &: rtl/sorfuse_seq.sv scripts/synth_seq.tcl
	@mkdir -p build/rtl
	SEQ_OUT=build/rtl TMPDIR=/tmp yosys -q -l build/rtl/synth.log -c scripts/synth_seq.tcl

# sequencer through the kit's stock OpenROAD flow, routed and timed at the
# slow and fast corners
flow:
	tclsh scripts/seq_flow.tcl build/flow

# Read row and trip reference layouts, drawn by their scripts in Magic.
# Magic stays at its prompt after a script error and exits 0, so the GDS
# that each script writes last is checked. The read row's script clears
# build/layout, so it runs first.
layout:
	@mkdir -p build/layout
	rm -f build/layout/sorfuse_rdrow.gds build/layout/sorfuse_tripref.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/rdrow_layout.tcl </dev/null
	test -s build/layout/sorfuse_rdrow.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/tripref_layout.tcl </dev/null
	test -s build/layout/sorfuse_tripref.gds

# pictures of the read row and the trip reference
picture: layout
	klayout -zz -r scripts/rdrow_png.py
	klayout -zz -r scripts/tripref_png.py

# Read row schematic with the leaves inside it, for the layout checks. Its
# cparasitic wire loads are dropped, because LVS refuses ideal elements and
# the extraction gives the wiring capacitance itself.
$(RDROW): spice/sorfuse_rdrow.spice build/xschem/sorfuse_rdcol.spice \
		build/xschem/sorfuse_rdrep.spice build/xschem/sorfuse_rdend.spice
	@mkdir -p build/rdrow
	cat $^ | sed '/^[Xx][^ ]* .* cparasitic /d' > $@

tests: netlists rtl layout
	tclsh tests/run.tcl
	tclsh scripts/layout_rules.tcl build/layout/sorfuse_rdrow.gds sorfuse_rdrow
	tclsh scripts/layout_rules.tcl build/layout/sorfuse_tripref.gds sorfuse_tripref

signoff: netlists rtl layout $(RDROW)
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: tests signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# Sweeps outside CI: 100 mismatch samples of every column's trip at the
# corners of the highest and lowest normal trip, and each block's shortest
# bench at the corner crossings.
SWEEPS := sweeps/sorfuse_sweeps.toml
JOBS   ?= 4

mc: netlists rtl layout $(RDROW)
	signoff sim $(SWEEPS) trip_mc -j $(JOBS) --out build/mc
	tclsh scripts/mc_stats.tcl build/mc/spec/trip_mc

crossings: netlists rtl layout $(RDROW)
	signoff sim $(SWEEPS) tripref read trip program --samples 0 \
		--corner ss_cold_hi,ff_hot_lo,ff_wcs,ss_bcs -j $(JOBS) --out build/crossings

# Datasheet plots. The trip plot reads the trip runs of the last `make test`
# and the histogram those of the last `make mc`; gnuplot must be installed.
plots: netlists rtl layout $(RDROW)
	signoff sim $(SWEEPS) waves --corner tt --samples 0 --out build/plots
	cp build/plots/spec/waves/tt/read_waves.png doc/read_waves.png
	tclsh scripts/plot_trips.tcl build/signoff/sorfuse/spec/trip doc/trip_corners.png
	tclsh scripts/plot_mc.tcl build/mc/spec/trip_mc doc/mc_trips.png

clean:
	rm -rf build
