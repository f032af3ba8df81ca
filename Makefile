CELLS := lna_core vi_ref bias_dac bias_mirror cal_comparator bypass_switch
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETGEN_SETUP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/pipcal_lna.toml

.PHONY: all netlists rtl layout model picture main review crossings test clean

all: netlists rtl layout model benches/tone.spice

# NETLISTS
# The xschem schematics in cells/ are the sources; only their netlists are built.
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	test -s $@

# MODEL
# OpenVAF compiles the Verilog-A model for the model bench.
model: build/model/pipcal_lna.osdi

build/model/pipcal_lna.osdi: model/pipcal_lna.va
	mkdir -p build/model
	openvaf $< -o $@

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

layout: build/gds/lna_core.gds build/layout/spacing.txt build/wires/ports.txt

build/gds/lna_core.gds: layout/lna_core.tcl layout/pcell.py
	mkdir -p build/layout build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	grep "Magic DRC count" build/layout/magic.log
	test -s $@

# WIDE-LINE SPACING
# The kit's deck, as signoff runs it, lets the wide part of a metal shield the
# gaps that M1.e, M1.f, Mn.e and Mn.f measure, so layout/spacing.py checks
# them on the GDS. Its report is written only when it finds no marker.
build/layout/spacing.txt: build/gds/lna_core.gds layout/spacing.py
	$(PYTHON_EXE) layout/spacing.py $< > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@
	cat $@

# WIRE RESISTANCE
# KLayout's resistance extractor reduces the six RF nets of the pair to meshes
# between their ports, for the wired bench. The script empties build/wires
# first, so a failed run leaves no meshes of an older GDS behind.
build/wires/ports.txt: build/gds/lna_core.gds layout/wires.py
	$(PYTHON_EXE) layout/wires.py core $< build/wires

picture: doc/lna_core.png

doc/lna_core.png: build/gds/lna_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# JOBS
main: all
	signoff sim $(CONFIG) top --corner tt --samples 0

# op_ratio reads the replica devices by name, so it runs on the core's schematic.
review: all
	signoff sim $(CONFIG) op_ratio --corner tt --schematic
	signoff sim $(CONFIG) settle --corner tt

# CROSSINGS
# Run by hand before the corners count as closed, and recorded in doc/crossings.rst.
CROSSINGS := ss_cold_bcs,ff_hot_low,ff_hot_low_wcs,ff_cold_wcs
CROSSING_BENCHES := ac noise sparam wired cm_kick vi_loop settle top top_pd bypass bypass_sparam bypass_tone bypass_cycle

crossings: all
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		--out build/signoff/crossings 2>&1 | tee build/crossings.log
	signoff sim crossings/crossings.toml op_ratio --corner $(CROSSINGS),ss_hot,ff_cold,tt_low_cold,ff_hot_high_wcs \
		--schematic --out build/signoff/crossings_ratio 2>&1 | tee build/crossings_ratio.log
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

# LOGIC BENCH AND FLOW
# Icarus testbench of cal_sar, and the stock OpenROAD flow of it in build/flow.
FLOW_GDS := build/flow/results/ihp-sg13g2/cal_sar/base/6_final.gds

.PHONY: logic flow flow_picture
logic:
	tclsh benches/logic.tcl

flow:
	tclsh flow/flow.tcl

flow_picture: flow
	$(PYTHON_EXE) layout/picture.py $(FLOW_GDS) doc/cal_sar_routed.png

# REVIEW RUNS
# Outside CI, recorded in the design review findings (R3 and R8). vref drives the
# V-to-I converter and the comparator alike, so a vref step cannot move the
# code. The temperature step moves R(rppd) / R(rsil) by about 0.29 %/K and
# walks the code across its LSB.
VREF_STEPS := 0.394,0.395,0.396,0.397,0.398,0.399,0.400,0.401,0.402,0.403,0.404,0.405,0.406
TEMP_STEPS := 18,19,20,21,22,23,24,25,26,27,28,29,30,31,32,33,34,35,36

# INPUT CEILINGS
# Outside CI, recorded in the datasheet. In radar mode the stress tone of
# bypass_tone is stepped, and in LNA mode lna_stress drives the open switches.
# The levels run past the ceiling, where the stress row is missed and signoff
# sim exits non-zero, so make goes on to the second sweep; each run prints its
# figures or its error.
CEILING_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot_high_wcs

ceiling: all
	-signoff sim $(CONFIG) bypass_tone --corner $(CEILING_CORNERS) --samples 0 -j 4 \
		--at stress_dbm=2,4,6,8,10,12 --out build/signoff/ceiling_radar
	signoff sim $(CONFIG) lna_stress --corner $(CEILING_CORNERS) --samples 0 -j 4 \
		--at stress_dbm=-14,-12,-10,-8,-6,-4 --out build/signoff/ceiling_lna

.PHONY: vref_step tone_gain plots ceiling

vref_step: all
	signoff sim $(CONFIG) top --corner tt --samples 0 -j 3 --at vref_level=$(VREF_STEPS) \
		--out build/signoff/vref_step
	signoff sim $(CONFIG) top --corner tt --samples 0 -j 3 --at temp=$(TEMP_STEPS) \
		--out build/signoff/temp_step

tone_gain: all
	signoff sim $(CONFIG) top --corner tt --samples 0 --out build/signoff/tone_gain/top
	signoff sim plots/plots.toml rf_sweep --corner tt --samples 0 --out build/signoff/tone_gain/ac

# DATASHEET PLOTS
# gnuplot comes from Debian's gnuplot-nox, installed here when it is missing.
# The RF curves come from plot-only decks, so the rows keep their own sweeps.
PLOTS := build/signoff/plots
PLOT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot_high_wcs
PLOT_PNGS := doc/gain.png doc/nf.png doc/s11.png doc/stability.png doc/calibration.png doc/radar.png

plots: all
	command -v gnuplot >/dev/null || { apt-get update -qq && \
		apt-get install -y -qq --no-install-recommends gnuplot-nox >/dev/null; }
	signoff sim plots/plots.toml rf_sweep sparam radar_sweep bypass_sparam wired --corner $$(echo $(PLOT_CORNERS) | tr ' ' ,) \
		--samples 0 -j 3 --out $(PLOTS)/rf
	signoff sim plots/plots.toml top --corner tt --samples 0 --out $(PLOTS)/top
	@for corner in $(PLOT_CORNERS); do \
		for data in rf_sweep/$$corner/gain.dat rf_sweep/$$corner/nf.dat radar_sweep/$$corner/gain.dat \
			sparam/$$corner/sparam.dat bypass_sparam/$$corner/sparam.dat wired/$$corner/noise.dat; do \
			test -s $(PLOTS)/rf/spec/$$data || { echo "plots: no $(PLOTS)/rf/spec/$$data" >&2; exit 1; }; \
		done; \
		for bench in sparam bypass_sparam; do \
			tclsh scripts/sparam_curves.tcl $(PLOTS)/rf/spec/$$bench/$$corner/sparam.dat \
				$(PLOTS)/rf/spec/$$bench/$$corner/stability.dat || exit 1; \
		done; \
	done
	test -s $(PLOTS)/top/spec/top/tt/calibration.dat
	rm -f $(PLOT_PNGS)
	gnuplot -e "rf='$(PLOTS)/rf/spec'; top='$(PLOTS)/top/spec/top/tt'" plots/datasheet.gp
	@for png in $(PLOT_PNGS); do \
		size=$$(stat -c %s $$png) || exit 1; \
		echo "plots: $$png $$size bytes"; \
		test $$size -lt 100000 || { echo "plots: $$png is over 100 kB" >&2; exit 1; }; \
	done

# MODEL RECORDS
# Outside CI. The model bench runs at every corner, and its parameters then
# give the gain and NF over 20-35 GHz against the transistors, and IIP3 and
# P1dB over the band. Results go to build/model_records.txt. A missed row
# still leaves the parameters, and a run that left none fails the records.
MODEL_CORNERS := tt ss_cold ss_hot ff_cold ff_hot_high_wcs

.PHONY: model_records
model_records: all
	signoff sim $(CONFIG) model --corner $$(echo $(MODEL_CORNERS) | tr ' ' ,) --samples 0 -j 5 \
		--out build/signoff/model_records || echo "model_records: the model bench misses a row"
	mkdir -p build/model_records
	for corner in $(MODEL_CORNERS); do \
		{ tclsh benches/model_records.tcl build/signoff/model_records $$corner \
			> build/model_records/$$corner.txt 2>&1 || echo "model_records: $$corner failed" \
			>> build/model_records/$$corner.txt; } & \
	done; wait
	cat $(MODEL_CORNERS:%=build/model_records/%.txt) > build/model_records.txt
	cat build/model_records.txt
	! grep -q "model_records: .* failed" build/model_records.txt
