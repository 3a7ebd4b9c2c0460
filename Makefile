# Sagrin: make runs the main benches at typical and prints the table;
# make test is the project's check (CI).

CONFIG  := signoff/sagrin.toml
BENCHES := sp noise nfpen func p1db zap zapin leak clamp_ramp
PYTHON  ?= python3

.PHONY: all sizing params cells gds rules test pytest signoff clean

PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN    := sagrin_esd sagrin_core sagrin_bias sagrin_clamp
GDS      := $(DRAWN:%=build/gds/%.gds)

all:
	@mkdir -p build
	@failed=""; for b in $(BENCHES); do rm -f build/signoff/sagrin.sim.$$b/spec/table.md; \
	  signoff sim $(CONFIG) $$b --corner tt --samples 0 > build/make.$$b.log 2>&1 || failed="$$failed $$b"; \
	  [ -f build/signoff/sagrin.sim.$$b/spec/table.md ] || { cat build/make.$$b.log; echo "make: bench $$b gave no table"; exit 1; }; \
	done; \
	{ echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; echo "|---|---|---|---|---|---|---|---|"; \
	  for b in $(BENCHES); do tail -n +3 build/signoff/sagrin.sim.$$b/spec/table.md; done | sort -u; }; \
	if [ -n "$$failed" ]; then echo "make: a row missed or a run failed in:$$failed (logs: build/make.BENCH.log)"; exit 1; fi

# Rebuild the input match (Ls, L_G) from AC runs of the cells at tt.
params:
	$(PYTHON) sizing/match.py

# Build from source: the match again, beside the committed one, for the
# rebuilt check of the sign-off.
sizing:
	@mkdir -p build/sizing
	$(PYTHON) sizing/match.py --out build/sizing/match.params

# The finger-by-finger cells again, beside the committed ones (rebuilt check).
cells:
	@mkdir -p build/cells
	$(PYTHON) cells/fingers.py --out-dir build/cells

# The drawn blocks: one klayout.db script a block; no GDS is committed.
gds: $(GDS)

build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/$*.py -rd out=$@

# The project's own layout rules (LU.b, wide-metal spacing) on every drawn block.
rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	signoff run $(CONFIG) > build/signoff.log 2>&1; status=$$?; cat build/signoff.log; \
	  echo "--- signoff/pending"; cat signoff/pending; \
	  tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' && [ $$status -eq 0 ]

test: sizing cells pytest signoff

clean:
	rm -rf build spec
