# ---------------------------------------------------------------------------
# Makefile    netlists, sequencer synthesis, benches and sign-off
# ---------------------------------------------------------------------------

PDK      ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := sorfuse_rdcol sorfuse_rdrep sorfuse_rdend sorfuse_tripref sorfuse_rddrv sorfuse_pgdrv
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SEQ      := build/rtl/sorfuse_seq.spice
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl test tests signoff clean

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

tests: netlists rtl
	tclsh tests/run.tcl

signoff: netlists rtl
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: tests signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
