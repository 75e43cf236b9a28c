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
MERGED   := $(patsubst %,build/extracted/%_merged.spice,sorfuse_rdrow sorfuse_rddrv sorfuse_pgdrv)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl flow layout picture test tests signoff mc crossings stepcheck plots clean

# main job: function bench at tt
all: netlists rtl layout $(MERGED)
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

# Layouts of the drawn leaves, each drawn by its own script in Magic.
# Magic stays at its prompt after a script error and exits 0, so the GDS
# that each script writes last is checked. The read row's script clears
# build/layout, so it runs first.
layout:
	@mkdir -p build/layout
	rm -f build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/rdrow_layout.tcl </dev/null
	test -s build/layout/sorfuse_rdrow.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/tripref_layout.tcl </dev/null
	test -s build/layout/sorfuse_tripref.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/sorfuse_fsdet_layout.tcl </dev/null
	test -s build/layout/sorfuse_fsdet.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/sorfuse_rddrv_layout.tcl </dev/null
	test -s build/layout/sorfuse_rddrv.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/sorfuse_pgdrv_layout.tcl </dev/null
	test -s build/layout/sorfuse_pgdrv.gds

# pictures of the drawn leaves
picture: layout
	klayout -zz -r scripts/rdrow_png.py
	klayout -zz -r scripts/tripref_png.py
	klayout -zz -r scripts/sorfuse_fsdet_png.py
	klayout -zz -r scripts/sorfuse_rddrv_png.py
	klayout -zz -r scripts/sorfuse_pgdrv_png.py

# Read row schematic with the leaves inside it, for the layout checks. Its
# cparasitic wire loads are dropped, because LVS refuses ideal elements and
# the extraction gives the wiring capacitance itself.
$(RDROW): spice/sorfuse_rdrow.spice build/xschem/sorfuse_rdcol.spice \
		build/xschem/sorfuse_rdrep.spice build/xschem/sorfuse_rdend.spice
	@mkdir -p build/rdrow
	cat $^ | sed '/^[Xx][^ ]* .* cparasitic /d' > $@

# The macro's benches simulate the leaves' extractions with the parallel
# fingers of each device joined as the schematics draw them (ng), which
# halves the row's device count. layout always redraws, so the extractions
# are always renewed.
build/extracted/%_merged.spice: netlists layout scripts/merge_fingers.tcl
	signoff extract signoff/$*.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

build/extracted/sorfuse_rdrow_merged.spice: $(RDROW)

tests: netlists rtl layout
	tclsh tests/run.tcl
	tclsh scripts/layout_rules.tcl build/layout/sorfuse_rdrow.gds sorfuse_rdrow
	tclsh scripts/layout_rules.tcl build/layout/sorfuse_tripref.gds sorfuse_tripref
	tclsh scripts/layout_rules.tcl build/layout/sorfuse_fsdet.gds sorfuse_fsdet
	tclsh scripts/layout_rules.tcl build/layout/sorfuse_rddrv.gds sorfuse_rddrv
	tclsh scripts/layout_rules.tcl build/layout/sorfuse_pgdrv.gds sorfuse_pgdrv

# The configurations run side by side, each into its own log, which is
# printed when all have ended; any that fails fails the target.
signoff: netlists rtl layout $(RDROW) $(MERGED)
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/signoff-$$(basename $$config .toml).log; done; \
	exit $$status

test: tests signoff
	@echo "signoff/pending:"
	@cat signoff/pending

# Sweeps outside CI: 100 mismatch samples of every column's trip at the
# corners of the highest and lowest normal trip, and each block's shortest
# bench at the corner crossings.
SWEEPS := sweeps/sorfuse_sweeps.toml
JOBS   ?= 4

mc: netlists rtl layout $(RDROW) $(MERGED)
	signoff sim $(SWEEPS) trip_mc -j $(JOBS) --out build/mc
	tclsh scripts/mc_stats.tcl build/mc/spec/trip_mc

crossings: netlists rtl layout $(RDROW) $(MERGED)
	signoff sim $(SWEEPS) tripref read trip program --samples 0 \
		--corner ss_cold_hi,ff_hot_lo,ff_wcs,ss_bcs,ff_cold -j $(JOBS) --out build/crossings

# The read bench once more outside CI: at ss_cold_hi, and at tt and ff_hot
# with its largest time step cut to a third, from 5 ns to 1.67 ns, and its
# pacer's period halved, from 50 to 25 ps. The fine deck is generated here
# from bench/read.spice by this rule and never committed.
build/bench/read_fine.spice: bench/read.spice
	@mkdir -p build/bench
	sed -e 's/^\(    tran .*\) 0 5n$$/\1 0 1.67n/' -e 's/^\.param tpace=50p$$/.param tpace=25p/' -e 's|^\.include harness\.spice|.include ../../bench/harness.spice|' -e 's/^\* The largest time step is 5 ns/* The largest time step is 1.67 ns (generated by make stepcheck)/' $< > $@
	test $$(grep -c ' 0 1.67n$$' $@) -eq 2
	test $$(grep -c '^\.param tpace=25p$$' $@) -eq 1

# A missed row in the first run must not keep the second from running, so
# both are started and make fails after them if either did.
stepcheck: netlists rtl layout $(RDROW) $(MERGED) build/bench/read_fine.spice
	@status=0; \
	signoff sim $(SWEEPS) read --samples 0 --corner ss_cold_hi --out build/stepcheck/hi || status=1; \
	signoff sim $(SWEEPS) read_fine --samples 0 --corner tt,ff_hot --out build/stepcheck/fine || status=1; \
	exit $$status

# Datasheet plots. The trip plot reads the trip runs of the last `make test`
# and the histogram those of the last `make mc`; gnuplot must be installed.
plots: netlists rtl layout $(RDROW) $(MERGED)
	signoff sim $(SWEEPS) waves --corner tt --samples 0 --out build/plots
	cp build/plots/spec/waves/tt/read_waves.png doc/read_waves.png
	tclsh scripts/plot_trips.tcl build/signoff/sorfuse/spec/trip doc/trip_corners.png
	tclsh scripts/plot_mc.tcl build/mc/spec/trip_mc doc/mc_trips.png

clean:
	rm -rf build
