# ==========================================================================
#  Makefile  Sagrin's build, benches and check
# ==========================================================================

CONFIG  := signoff/sagrin.toml
BENCHES := sp noise fullcap drawn nfpen func p1db zap zapin leak clamp_ramp model
PYTHON  ?= python3
TT_JOBS ?= 4
TT_OUT  := build/make-tt

.PHONY: all zapin-bound diff-checks extract sizing params gds rules straps strap-params gates gate-params forms model model-run model-params plots test pytest signoff clean

PDK_ROOT ?= /opt/pdk
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
DRAWN    := sagrin_esd sagrin_core sagrin_bias sagrin_clamp sagrin_bias2 sagrin_decap
GDS      := $(DRAWN:%=build/gds/%.gds)

# Every bench at typical in one run, with the drawn blocks extracted first:
# the table of every row, the misses named. A run that leaves a row
# unmeasured fails.
all: extract
	@rm -rf $(TT_OUT)
	@signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(TT_JOBS) --out $(TT_OUT) > build/make-tt.log 2>&1; \
	status=$$?; table=$(TT_OUT)/spec/table.md; \
	[ -f $$table ] || { cat build/make-tt.log; echo "make: the typical run gave no table (log: build/make-tt.log)"; exit 1; }; \
	cat $$table; \
	missed=$$(sed -n 's/^row \([^,]*\), missed.*/\1/p' build/make-tt.log | tr '\n' ' '); \
	[ -z "$$missed" ] || echo "make: missed at tt: $$missed(signoff/pending lists what is not met)"; \
	if grep -q 'not measured' $$table; then echo "make: rows not measured (log: build/make-tt.log)"; exit 1; fi; \
	if [ $$status -gt 1 ] || { [ $$status -eq 1 ] && [ -z "$$missed" ]; }; then \
	  echo "make: the typical run failed (log: build/make-tt.log)"; exit 1; fi

# The bound of m1_gate_zap's series path: zapin at ss_hot with the pins'
# rails joined by 1 mohm (the clamp, its straps and the route left out), PS
# mode (docs/attempts/m1_gate_zap-bound.md records it). Its rows are not
# judged here: with the clamp bypassed, clamp_hold reads 0.
zapin-bound: extract
	@signoff sim $(CONFIG) zapin --corner ss_hot --samples 0 --at rclamp=1e-3 --out build/zapin-bound \
	  > build/zapin-bound.log 2>&1; \
	line=$$(grep '^zapin ss_hot rclamp=0.001:' build/zapin-bound.log); \
	vgs=$$(echo "$$line" | sed -n 's/.* m1_vgs_ps_v=\([-0-9.e+]*\),.*/\1/p'); \
	vgb=$$(echo "$$line" | sed -n 's/.* m1_vgb_ps_v=\([-0-9.e+]*\),.*/\1/p'); \
	[ -n "$$vgs" ] && [ -n "$$vgb" ] || { cat build/zapin-bound.log; echo "make: the bound run gave no PS gate peak"; exit 1; }; \
	echo "$$line"; \
	echo "zapin-bound: M1's gate in PS at ss_hot, rails joined by 1 mohm: $$vgs V to source, $$vgb V to bulk (the row's limit 3.2 V)"

# The differential benches against the single-ended chip at tt, on the
# chips as committed, on copies with G2 held in both tops and with the N
# half's tank shorted (tests/cases/diff/): docs/records/diff-checks-tt.txt
diff-checks: extract
	$(PYTHON) docs/diff_checks.py -j $(TT_JOBS)

# The drawn blocks' netlists as the sign-off simulates them (Magic, through
# signoff): build/extracted/CELL.spice. The clamp's and the decap's are
# taken through their own configurations (the chips' name the merged files,
# which come after), then their parallel fingers are merged.
extract: $(GDS)
	signoff extract signoff/sagrin_clamp.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/sagrin_clamp.spice build/extracted/merged/sagrin_clamp.spice
	signoff extract signoff/sagrin_decap.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/sagrin_decap.spice build/extracted/merged/sagrin_decap.spice
	signoff extract $(CONFIG) sagrin_esd sagrin_core sagrin_bias

# Rebuild the input match (Ls, L_G) from AC runs at tt: both variants on the
# schematic, and the chip's match centred on the drawn devices (the extracted
# blocks with each device's fingers merged back), its S11 on every form.
params: extract
	$(PYTHON) sizing/match.py --extracted build/extracted

# Build from source: the match again, beside the committed one, for the
# rebuilt check of the sign-off.
sizing: extract
	@mkdir -p build/sizing
	$(PYTHON) sizing/match.py --extracted build/extracted --out build/sizing/match.params

# The drawn blocks: one klayout.db script a block; no GDS is committed.
gds: $(GDS)

build/gds/%.gds: layout/%.py layout/kit.py layout/mirror_unit.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/$*.py -rd out=$@

# The project's own layout rules (LU.b, wide-metal spacing, every via wholly
# inside both its metals) on every drawn block.
rules: $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

# The clamp's drawn strap resistance, each side, from its GDS: the zap
# benches read cells/clamp_straps.params (the sign-off's rebuilt check
# compares it with the one built here); strap-params commits it.
straps: build/gds/sagrin_clamp.gds
	@mkdir -p build/straps
	$(PYTHON) layout/strap_resistance.py build/gds/sagrin_clamp.gds --out build/straps/clamp_straps.params

strap-params: straps
	cp build/straps/clamp_straps.params cells/clamp_straps.params

# The RF devices' drawn gate resistance, port to gate, from the core's GDS
# (M3's from its planned geometry until the buffer is drawn): the top cell
# reads cells/gate_resistance.params (the sign-off's rebuilt check compares
# it with the one built here); gate-params commits it.
gates: build/gds/sagrin_core.gds
	@mkdir -p build/gates
	$(PYTHON) layout/gate_resistance.py build/gds/sagrin_core.gds --out build/gates/gate_resistance.params

gate-params: gates
	cp build/gates/gate_resistance.params cells/gate_resistance.params

# M1's Cgg and Re{Z} and C_ESD in each device form at tt (benches/forms.sp
# on the schematic's operating point), kept as docs/records/forms-tt.txt.
forms:
	@mkdir -p build/forms docs/records; rm -f build/forms/forms.txt
	@cd build/forms && ngspice -b ../../benches/forms.sp > forms.log 2>&1; \
	if [ $$? -ne 0 ] || grep -Eiq '^(error|warning)' forms.log || [ ! -s forms.txt ]; then \
	  cat forms.log; echo "make: forms.sp failed (log: build/forms/forms.log)"; exit 1; fi
	@{ echo "make forms (ngspice -b benches/forms.sp at tt), $$(date -u +%Y-%m-%d)"; \
	  cat build/forms/forms.txt; } > docs/records/forms-tt.txt
	@cat docs/records/forms-tt.txt

# The real-number model in Icarus and Verilator, self-checking on its test
# cases (model/Makefile); model-run does the same on the parameter tables
# that the chip's sign-off just made, one a corner (its model bench).
RUN_TABLES = $(wildcard build/signoff/sagrin/spec/model/*/*.params build/signoff/sagrin_diff/spec/model/*/*.params)

model:
	$(MAKE) -C model

model-run:
	@[ -n "$(RUN_TABLES)" ] || { echo "make: no model tables from a sign-off run (build/signoff/sagrin/spec/model/); run make signoff first"; exit 1; }
	$(MAKE) -C model TABLES="$(abspath $(RUN_TABLES))"

# The model's parameter tables for users, from the last sign-off runs:
# model/params/CORNER.params and model/params/diff/CORNER.params (not
# committed).
SE_TABLES   = $(wildcard build/signoff/sagrin/spec/model/*/*.params)
DIFF_TABLES = $(wildcard build/signoff/sagrin_diff/spec/model/*/*.params)

model-params:
	@[ -n "$(SE_TABLES)" ] && [ -n "$(DIFF_TABLES)" ] || { echo "make: no model tables from both chips' sign-off runs (build/signoff/sagrin*/spec/model/); run make signoff first"; exit 1; }
	@mkdir -p model/params/diff
	cp $(SE_TABLES) model/params/
	cp $(DIFF_TABLES) model/params/diff/

# The datasheet's plots, the layout among them, from a sign-off run
# (committed: doc/plots/*.png).
plots: $(GDS)
	$(PYTHON) docs/plots.py build/signoff/sagrin

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ (the chip, kind models, and each drawn
# block, kind analog), one after the other; each must end PASS or OPEN.
CONFIGS := signoff/sagrin.toml $(filter-out signoff/sagrin.toml %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@mkdir -p build
	@failed=""; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  signoff run $$c > build/signoff.$$n.log 2>&1; status=$$?; cat build/signoff.$$n.log; \
	  tail -n 1 build/signoff.$$n.log | grep -Eq '^SIGNOFF (PASS|OPEN)' && [ $$status -eq 0 ] || failed="$$failed $$n"; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	if [ -n "$$failed" ]; then echo "make: sign-off did not end PASS or OPEN for:$$failed"; exit 1; fi

test: sizing gds rules straps gates pytest model signoff model-run

clean:
	rm -rf build spec
