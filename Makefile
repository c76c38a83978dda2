PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CHUNK ?= 3

GENERATED = build/cells/sigdac_array.spice build/cells/sigdac_logic.spice build/cells/refdac.spice

.PHONY: all deps netlists layout layout-png convert test pytest signoff corners sampling clean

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

layout: build/layout/sigdac_array.gds

build/layout/sigdac_array.gds: layout/sigdac_array.tcl sar7/arrays.py
	mkdir -p build/layout
	$(PYTHON) -m sar7.arrays --out build/cells --layout-params build/layout/sigdac_params.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sigdac_array.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

layout-png: build/layout/sigdac_array.gds
	$(PYTHON_EXE) layout/sigdac_png.py $< doc/sigdac_array.png

# MAIN JOB
convert: deps netlists
	$(SIGNOFF) sim signoff/sar7.toml dc_codes64 --corner $(CORNER) --at chunk=$(CHUNK)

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
corners: netlists
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim signoff/sar7.toml dc_codes32 --corner $$corner; done

# Near-Nyquist bin first, then the slow reference; about 6 minutes each
sampling: netlists
	for bin in 480 32; do $(SIGNOFF) sim signoff/sar7.toml sampler_dynamic --corner $(CORNER) --at bin=$$bin; done

clean:
	rm -rf build
