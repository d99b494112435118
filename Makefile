# antq build
CELLS := antq_qcell antq_capbank antq_bias antq_jinv
XSCHEM := xschem
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists test clean rolloff crossings

all: netlists

netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) $(XSCHEM_FLAGS) -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt" >&2; rm -f $@; exit 1; }

clean:
	rm -rf build

rolloff: build/xschem/antq_qcell.spice
	python3 benches/rolloff.py | tee build/rolloff.md

# The project's test command: unit tests, then the sign-off of every configuration.
test: netlists
	python3 -m pytest -q trim/tests benches/tests spice/tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# Block benches at the crossings of the ranges, once outside CI; each run keeps its own folder
CROSSING_CORNERS := ff_hot_low ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_hot
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,dac stability filter,build/crossings/$(bench)_$(corner).txt))

crossings: $(CROSSING_RUNS)
	@cat $^ | grep -v '^Not a sign-off' | tee build/crossings/summary.txt

build/crossings/%.txt: netlists
	@mkdir -p build/crossings
	bench=$$(echo $* | cut -d_ -f1); corner=$$(echo $* | cut -d_ -f2-); \
	samples=$$([ $$bench = dac ] || echo --samples 0); \
	signoff sim benches/crossings.toml $$bench --corner $$corner $$samples --out build/crossings/$* > $@.part 2>&1 \
	  && mv $@.part $@ || { cat $@.part; exit 1; }
