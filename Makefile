CELLS := lna_core vi_ref bias_dac bias_mirror cal_comparator
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pipcal_lna.toml

.PHONY: all schematics netlists rtl layout picture main review crossings test clean

all: schematics netlists rtl layout benches/tone.spice

# SCHEMATICS
schematics: $(CELLS:%=cells/%.sch)

cells/%.sch: cells/%.cell tools/xschem_place.tcl
	tclsh tools/xschem_place.tcl $< $@

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	test -s $@

# TOP BENCH TONE
benches/tone.spice: benches/tone.tcl
	tclsh $<

# LOGIC
rtl: build/rtl/cal_sar.vvp

build/rtl/cal_sar.vvp: rtl/cal_sar.sv benches/cal_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# LAYOUT
# Magic runs the placement script, which draws each kit device once through
# KLayout's PCells into build/layout and writes the GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.tcl layout/pcell.py
	mkdir -p build/layout build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	grep "Magic DRC count" build/layout/magic.log
	test -s $@

picture: doc/lna_core.png

doc/lna_core.png: build/gds/lna_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# JOBS
main: all
	signoff sim $(CONFIG) top --corner tt --samples 0

review: all
	signoff sim $(CONFIG) op_ratio --corner tt
	signoff sim $(CONFIG) settle --corner tt

# CROSSINGS
# Run by hand before the corners count as closed, and recorded in doc/crossings.rst.
CROSSINGS := ss_cold_bcs,ff_hot_low,ff_hot_low_wcs,ff_cold_wcs
CROSSING_BENCHES := ac noise sparam cm_kick vi_loop op_ratio settle top top_pd

crossings: all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/signoff/crossings 2>&1 | tee build/crossings.log
	signoff sim crossings/crossings.toml op_ratio --corner ss_hot,ff_cold,tt_low_cold,ff_hot_high_wcs \
		--out build/signoff/crossings_ratio 2>&1 | tee build/crossings_ratio.log
	signoff sim crossings/crossings.toml top --corner ss_cold_bcs --samples 10 \
		--at temp=-40 --at vdd=1.35 --at vdd_logic=1.08 \
		--out build/signoff/crossings_mismatch 2>&1 | tee build/crossings_mismatch.log

# Every configuration runs whole, and the target fails after the last one if any
# ended in FAIL or ERROR.
CONFIGS := signoff/lna_core.toml signoff/pipcal_lna.toml

test: all
	tclsh tests/all.tcl
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
