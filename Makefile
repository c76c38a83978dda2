PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CHUNK ?= 3

GENERATED = build/cells/sigdac_array.spice build/cells/sigdac_logic.spice build/cells/refdac.spice

.PHONY: all deps netlists convert test pytest signoff corners sampling clean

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

# MAIN JOB
convert: deps netlists
	$(SIGNOFF) sim signoff/sar7.toml dc_codes64 --corner $(CORNER) --at chunk=$(CHUNK)

# TESTS
test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlists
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
