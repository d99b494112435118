# antq build
CELLS := antq_qcell antq_capbank antq_bias antq_jinv antq_pdet
PYTHON ?= python3
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := antq_qcell antq_capbank antq_bias antq_pdet antq_resonators antq_core
XSCHEM := xschem
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists layout model lef test clean rolloff crossings zin-wide plots datasheet-plots model-map \
    model-temperature touchstone compression fom results-tables stress-sweep flow wide-space FORCE

.DEFAULT_GOAL := all
all: netlists layout model lef

netlists: $(CELLS:%=build/xschem/%.spice) $(DRAWN:%=build/schematic/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) $(XSCHEM_FLAGS) -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt" >&2; rm -f $@; exit 1; }

# the drawn cells' schematics for LVS: a leaf's netlist, or a level's leaves and its own subcircuit in one file
build/schematic/%.spice: build/xschem/%.spice
	@mkdir -p build/schematic
	cp $< $@

build/schematic/antq_resonators.spice: build/xschem/antq_qcell.spice build/xschem/antq_capbank.spice \
    build/xschem/antq_bias.spice spice/antq_resonators.spice
	@mkdir -p build/schematic
	cat $^ > $@

build/schematic/antq_core.spice: build/schematic/antq_resonators.spice build/xschem/antq_jinv.spice \
    build/xschem/antq_pdet.spice spice/antq_core.spice
	@mkdir -p build/schematic
	cat $^ > $@

# the core drawn by one Magic script, then the resistor layers that Magic leaves out
layout: $(DRAWN:%=build/gds/%.gds)

$(DRAWN:%=build/gds/%.gds) &: $(wildcard layout/*.tcl) layout/fix_gds.py
	@mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/antq_core.tcl > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@grep -q "^antq_core drawn" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	for cell in $(DRAWN); do $(PYTHON) layout/fix_gds.py build/layout/$$cell.gds build/gds/$$cell.gds || exit 1; done

# wide-line space rules on every drawn cell, which the kit's deck misses where both lines are wide
wide-space: layout
	for cell in $(DRAWN); do $(PYTHON) layout/wide_space.py build/gds/$$cell.gds $$cell || exit 1; done

# the core's abstract for the SoC's place and route, from its GDS
lef: build/lef/antq_core.lef

build/lef/antq_core.lef: build/gds/antq_core.gds spice/antq_core.spice layout/lef.py
	@mkdir -p build/lef
	$(PYTHON) layout/lef.py build/gds/antq_core.gds spice/antq_core.spice $@

# the Verilog-A model, one module a block
MODULES := antq_resonator antq_bank antq_jinv

model: $(MODULES:%=build/model/%.osdi)

build/model/%.osdi: model/%.va
	@mkdir -p build/model
	openvaf $< -o $@

clean:
	rm -rf build

rolloff: build/xschem/antq_qcell.spice
	python3 benches/rolloff.py | tee build/rolloff.md

# The project's test command: the wide-line space check, unit tests, then the sign-off of every
# configuration. The configurations run in two lanes that share the cores: signoff/antq.toml on all
# but two, and the small ones one after the other on the last two (all of them in one lane below four
# cores). Each prints its log when done, with its wall time and CPU time (user + sys of every process
# under it), and a failure in either lane fails the target.
TEST_CORES ?= $(shell nproc)
SMALL_LANE_CORES := 2
MAIN_CONFIG := signoff/antq.toml
SMALL_CONFIGS := $(filter-out $(MAIN_CONFIG) %.limits.toml,$(sort $(wildcard signoff/*.toml)))

test: netlists layout model lef wide-space
	python3 -m pytest -q simulator/tests trim/tests benches/tests spice/tests layout/tests model/tests \
	  flow/tests
	@mkdir -p build/test; rm -f build/test/*.log build/test/*.time
	@signoff_lane() { \
	  cores=$$1; shift; \
	  for config in "$$@"; do \
	    name=$$(basename $$config .toml); \
	    echo "== $$config started on $$cores cores" | flock build/test/print cat; \
	    /usr/bin/time -o build/test/$$name.time -f '%e %U %S' signoff run -j $$cores $$config \
	      > build/test/$$name.log 2>&1; status=$$?; \
	    took=$$(tail -1 build/test/$$name.time | awk '{ printf "%.0f s wall, %.0f s CPU", $$1, $$2 + $$3 }'); \
	    { echo "== signoff run -j $$cores $$config"; cat build/test/$$name.log; \
	      echo "== $$config took $$took"; } | flock build/test/print cat; \
	    [ $$status -eq 0 ] || { echo "== $$config failed" | flock build/test/print cat; return 1; }; \
	  done; \
	}; \
	cores=$(TEST_CORES); \
	if [ $$cores -ge 4 ]; then \
	  signoff_lane $$((cores - $(SMALL_LANE_CORES))) $(MAIN_CONFIG) & main=$$!; \
	  signoff_lane $(SMALL_LANE_CORES) $(SMALL_CONFIGS); small=$$?; \
	  wait $$main; main=$$?; \
	  [ $$main -eq 0 ] && [ $$small -eq 0 ]; \
	else \
	  signoff_lane $$cores $(MAIN_CONFIG) $(SMALL_CONFIGS); \
	fi
	@echo "== signoff/pending"; cat signoff/pending

# the trim search through the stock OpenROAD flow in build/flow, with the bench's figures
flow:
	$(PYTHON) -m flow.bench

# Block benches at the crossings of the ranges, once outside CI; each run keeps its own folder
CROSSING_CORNERS := ff_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,dac stability filter,build/crossings/$(bench)_$(corner).txt))

crossings: $(CROSSING_RUNS)
	@cat $^ | grep -v '^Not a sign-off' | tee build/crossings/summary.txt

build/crossings/%.txt: netlists layout
	@mkdir -p build/crossings
	bench=$$(echo $* | cut -d_ -f1); corner=$$(echo $* | cut -d_ -f2-); \
	signoff sim benches/crossings.toml $$bench --corner $$corner -j 2 --out build/crossings/$* > $@.part 2>&1 \
	  && mv $@.part $@ || { cat $@.part; exit 1; }

# one bench of a configuration at each corner, once outside CI, each in its own run folder:
# $(call sim_corners,CONFIG,BENCH,FOLDER under build,CORNERS)
define sim_corners
	@mkdir -p build/$(3)
	for corner in $(4); do \
	  signoff sim $(1) $(2) --corner $$corner --out build/$(3)/$$corner \
	    > build/$(3)/$$corner.txt 2>&1 || { cat build/$(3)/$$corner.txt; exit 1; }; \
	done
	@cat $(4:%=build/$(3)/%.txt) | grep -v '^Not a sign-off'
endef

# Re(Zin) of each extracted resonator alone to 40 GHz at the two cold corners, once outside CI
ZIN_WIDE_CORNERS := ss_cold ff_cold

zin-wide: netlists layout
	$(call sim_corners,benches/zin_wide.toml,zin_wide,zin_wide,$(ZIN_WIDE_CORNERS))

# Records made with the model, once outside CI: every code pair at each corner, and the
# trimmed codes from -20 to 85 C at tt
MODEL_MAP_CORNERS := tt ss_hot ss_cold ff_cold

model-map: netlists layout model
	$(call sim_corners,benches/model_records.toml,code_map,model_map,$(MODEL_MAP_CORNERS))

model-temperature: netlists layout model
	$(call sim_corners,benches/model_records.toml,temperature,model_temperature,tt)

# RF views of the extracted core at the trimmed codes, once outside CI, two corners at a time
VIEW_CORNERS := tt ss_hot ss_cold ff_cold
TOUCHSTONE_FILES := $(VIEW_CORNERS:%=build/touchstone/antq_%.s2p)
COMPRESSION_SWEEPS := $(VIEW_CORNERS:%=build/compression/%.csv)

touchstone: netlists layout
	$(MAKE) -j2 $(TOUCHSTONE_FILES)
	@cat $(VIEW_CORNERS:%=build/touchstone/%.txt) | grep -v '^Not a sign-off'

build/touchstone/antq_%.s2p: FORCE
	@mkdir -p build/touchstone
	signoff sim benches/views.toml touchstone --corner $* -j 1 --out build/touchstone/$* \
	  > build/touchstone/$*.txt 2>&1 || { cat build/touchstone/$*.txt; exit 1; }
	cp build/touchstone/$*/spec/touchstone/$*/antq_$*.s2p $@

# tones from -30 dBm up to the RF input rating, no further
compression: netlists layout model
	$(MAKE) -j2 $(COMPRESSION_SWEEPS)
	@cat $(VIEW_CORNERS:%=build/compression/%.txt) | grep -v '^Not a sign-off'

build/compression/%.csv: FORCE
	@mkdir -p build/compression
	signoff sim benches/views.toml compression --corner $* -j 1 --out build/compression/$* \
	  > build/compression/$*.txt 2>&1 || { cat build/compression/$*.txt; exit 1; }
	cp build/compression/$*/spec/compression/$*/command.log build/compression/$*.log
	cp build/compression/$*/spec/compression/$*/compression.csv $@

# from a sign-off run's values.csv (with its RF input ratings) and the compression sweeps, which
# must exist
FOM_VALUES ?= build/signoff/antq/spec/values.csv

fom:
	$(PYTHON) -m benches.fom --values $(FOM_VALUES)

# the results tables of the README and the datasheet, from a sign-off run's values and trim codes
RESULTS_RUN ?= build/signoff/antq

results-tables:
	$(PYTHON) -m benches.results_tables $(RESULTS_RUN)

# Device stress at every level from -20 to +10 dBm at each tone and corner, once outside CI
STRESS_SWEEPS := $(VIEW_CORNERS:%=build/stress_sweep/%.csv)

stress-sweep: netlists layout model
	$(MAKE) -j2 $(STRESS_SWEEPS)
	@cat $(VIEW_CORNERS:%=build/stress_sweep/%.txt) | grep -v '^Not a sign-off'

build/stress_sweep/%.csv: FORCE
	@mkdir -p build/stress_sweep
	signoff sim signoff/antq.toml stress_sweep --corner $* -j 1 --out build/stress_sweep/$* \
	  > build/stress_sweep/$*.txt 2>&1 || { cat build/stress_sweep/$*.txt; exit 1; }
	cp build/stress_sweep/$*/spec/stress_sweep/$*/command.log build/stress_sweep/$*.log
	cp build/stress_sweep/$*/spec/stress_sweep/$*/stress_sweep.csv $@

# the layout plot in doc/img, committed with this generator
plots: layout
	@mkdir -p doc/img
	$(PYTHON) layout/plot.py build/gds/antq_core.gds antq_core doc/img/antq_core.png 700

# the datasheet's curves in doc/img, from a whole sign-off run, the compression sweeps and the
# model's records; needs matplotlib
datasheet-plots:
	$(PYTHON) -m benches.datasheet_plots build/signoff/antq --compression build/compression \
	  --model-map build/model_map --model-temperature build/model_temperature --out doc/img
