PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CHUNK ?= 3

GENERATED = build/cells/sigdac_array.spice build/cells/sigdac_logic.spice build/cells/refdac.spice

.PHONY: all deps netlists layout layout-png convert test pytest signoff corners sampling crossings sine mismatch clean

all: netlists

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# GENERATED ARRAYS
# The committed copies in cells/ are what the benches simulate; signoff compares them with these.
netlists: $(GENERATED)

$(GENERATED): sar7/arrays.py
	$(PYTHON) -m sar7.arrays --out build/cells

cells/sigdac_array.spice cells/sigdac_logic.spice cells/refdac.spice: sar7/arrays.py
	$(PYTHON) -m sar7.arrays --out cells

# SIG-DAC LAYOUT
# Magic exits cleanly after a Tcl error, so the GDS is removed first and must reappear.
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/sigdac_array.gds build/layout/sigdac_array.pex.spice

build/layout/sigdac_array.gds: layout/sigdac_array.tcl sar7/arrays.py
	mkdir -p build/layout
	$(PYTHON) -m sar7.arrays --out build/cells --layout-params build/layout/sigdac_params.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sigdac_array.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# The converter benches simulate this extraction, with parallel fingers merged.
build/layout/sigdac_array.pex.spice: build/layout/sigdac_array.gds layout/sigdac_extract.tcl sar7/pex.py cells/sigdac_array.spice
	rm -f build/layout/sigdac_array.magic.spice $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sigdac_extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@test -s build/layout/sigdac_array.magic.spice || { tail -20 build/layout/extract.log; exit 1; }
	$(PYTHON) -m sar7.pex build/layout/sigdac_array.magic.spice cells/sigdac_array.spice --out $@

layout-png: build/layout/sigdac_array.gds
	$(PYTHON_EXE) layout/sigdac_png.py $< doc/sigdac_array.png

# MAIN JOB
convert: deps netlists layout
	$(SIGNOFF) sim signoff/sar7.toml dc_codes64 --corner $(CORNER) --at chunk=$(CHUNK) --out build/convert

# TESTS
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlists layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# LONGER SWEEPS, results recorded in doc/
# with the two held inputs of codes_held, whose row runs at ss_cold alone
corners: netlists layout
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim signoff/sar7.toml dc_codes32 --corner $$corner --samples 0 -j 4 --out build/corners/$$corner; done
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim signoff/sar7.toml dc_held --corner $$corner --samples 0 -j 2 --out build/corners/held_$$corner; done

# Near-Nyquist bin first, then the slow reference; about 6 minutes each
sampling: netlists layout
	for bin in 480 32; do $(SIGNOFF) sim signoff/sar7.toml sampler_dynamic --corner $(CORNER) --at bin=$$bin --out build/sampling/$(CORNER)_$$bin; done

# MISMATCH, outside CI: the ratio bench over 30 fixed seeds at tt; the rows
# and every sample's figures go to build/mismatch/.
mismatch: netlists layout
	$(SIGNOFF) sim signoff/sar7.toml dac_ratio --corner tt --samples 30 -j 8 --out build/mismatch/dac_ratio | tee build/mismatch_dac_ratio.log

# TRANSISTOR SINE, outside CI: 128 coherent samples near Nyquist in sixteen
# chunks at tt and ss_cold. Run with make -j8 sine; SNDR and the sine-fit
# residuals of each corner go to build/sine/CORNER.txt.
SINE_CORNERS = tt ss_cold
SINE_CHUNKS = 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

sine: $(foreach corner,$(SINE_CORNERS),build/sine/$(corner).txt)
	cat $^

build/sine/%.txt: $(foreach chunk,$(SINE_CHUNKS),build/sine/%/chunk$(chunk).log)
	$(PYTHON) -m sar7.sine $(foreach chunk,$(SINE_CHUNKS),build/sine/$*/chunk$(chunk)/spec/sine/$*_chunk_$(chunk).0) > $@

build/sine/%.log: | netlists layout
	@mkdir -p $(dir $@)
	corner=$(word 3,$(subst /, ,$@)); chunk=$$(basename $@ .log); chunk=$${chunk#chunk}; \
	$(SIGNOFF) sim signoff/sar7.toml sine --corner $$corner --at chunk=$$chunk --samples 0 --out build/sine/$$corner/chunk$$chunk > $@ 2>&1

# CROSSINGS, outside CI: each block's shortest bench and the top chunk of the
# 32-input set at the four crossings of crossings/sar7_crossings.toml.
# Run with make -j4 crossings; every run's figures go to build/crossings/values.csv.
CROSSINGS = ss_1v62_m40 ff_1v62_125 ss_1v62_125_rc_low ff_1v98_m40_rc_high
CROSSING_BENCHES = bootstrap_switch handover comparator_kick dac_ratio cm_check dc_codes32@3
CROSSING_LOGS = $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

crossings: $(CROSSING_LOGS)
	for log in $(CROSSING_LOGS); do \
	  table=$${log%.log}/spec/values.csv; \
	  if [ -s $$table ]; then tail -n +2 $$table; else echo "$$log,no figures,the run failed"; fi; \
	done > build/crossings/values.csv
	cat build/crossings/values.csv

build/crossings/%.log: | netlists layout
	@mkdir -p $(dir $@)
	corner=$(word 3,$(subst /, ,$@)); run=$(basename $(notdir $@)); bench=$${run%@*}; \
	at=$$(case $$run in *@*) echo "--at chunk=$${run#*@}";; esac); \
	$(SIGNOFF) sim crossings/sar7_crossings.toml $$bench --corner $$corner $$at --samples 0 --out build/crossings/$$corner/$$run > $@ 2>&1 || true

clean:
	rm -rf build
