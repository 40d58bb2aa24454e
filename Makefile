# Hatrex: divide-by-16 prescaler on IHP SG13G2

NETLISTS := $(wildcard ip/*.spice)
PORTS := vcc 0 in_p in_n out_p out_n trim0 trim1 trim2 trim3
CORNERS := typical,slow_cold,slow_hot,fast_cold
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)
LAYOUTS := build/gds/div2_fast.gds build/gds/regen.gds
EXTRACTED := build/extracted/div2_fast_merged.spice build/extracted/regen_merged.spice

.PHONY: all generated divide test unit signoff pending trim middle-rule regen-sweep regen-families crossed pictures plots clean

all: benches/include/vce.inc $(LAYOUTS) $(EXTRACTED)

# drawn core, from the klayout.db scripts
build/gds/%.gds: layout/%.py layout/output.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE (a Python with the klayout module) is not set" >&2; exit 1; }
	mkdir -p build/gds
	$(KLAYOUT) $< $@

# extracted core: Magic's netlist from signoff extract, its parallel MOS fingers then merged into one instance each
build/extracted/%_merged.spice: build/gds/%.gds tools/merge_parallel.py
	signoff extract -D merged= signoff/$*.toml $*
	python3 tools/merge_parallel.py build/extracted/$*.spice $@

# layout pictures for doc/
pictures:
	mkdir -p build/gds
	$(KLAYOUT) layout/div2_fast.py build/gds/div2_fast.gds doc/div2_fast_layout.png
	$(KLAYOUT) layout/regen.py build/gds/regen.gds doc/regen_layout.png

# datasheet plots from the last signoff run of signoff/hatrex.toml (make test or signoff run)
plots:
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet --no-cache-dir matplotlib
	python3 tools/datasheet_plots.py build/signoff/hatrex doc

# generated: every HBT's Vce in the divide bench
benches/include/vce.inc: tools/vce_measures.py $(NETLISTS)
	python3 tools/vce_measures.py --ports "$(PORTS)" --out $@ $(NETLISTS)

# the committed generated files must match their generators
generated: all
	git diff --exit-code --stat -- benches/include/vce.inc

# main job: the macro at 79 GHz, typical
divide: all
	signoff sim signoff/hatrex.toml divide --corner typical

unit:
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install --quiet --no-cache-dir pytest==9.2.0
	python3 -m pytest -q tests

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: unit generated signoff pending

# trim codes: the trim bench's search at every corner, and once on slow silicon at the production trim temperature.
# signoff sim exits non-zero while a trim row is missed (signoff/pending); the codes are still searched, so make goes
# on, and trim_codes.py fails unless each run printed one code.
trim: all
	-signoff sim signoff/hatrex.toml trim --corner $(CORNERS) --samples 0 --out build/trim/corners
	-signoff sim signoff/hatrex.toml trim --corner slow_cold --at temp=27 --samples 0 --out build/trim/shared
	python3 tools/trim_codes.py build/trim/corners build/trim/shared trim/codes.spice

# middle rule of the search: each candidate rule over tank shifts of up to a bank step, on make trim's parameter
# files, with the bank's frequency per code from the typical one
TRIM_RUNS ?= build/trim/corners
middle-rule:
	python3 tools/bank_table.py $(TRIM_RUNS)/spec/trim/typical/model.par trim/bank_ghz.txt
	python3 tools/middle_rule.py $(TRIM_RUNS) trim/bank_ghz.txt doc/middle_rule.md

# regen's tank and band at every corner, the band's drift over temperature, the bank's steps over mismatch
regen-sweep: all
	signoff sim sweeps/regen.toml loop --corner $(CORNERS) --samples 0 --out build/sweep/loop
	signoff sim sweeps/regen.toml loop --corner typical --samples 10 --out build/sweep/samples
	signoff sim sweeps/regen.toml edges --corner $(CORNERS) --samples 0 --out build/sweep/edges
	signoff sim sweeps/regen.toml edges --corner typical --at temp=-40,125 --samples 0 --out build/sweep/edges_temperature
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet --no-cache-dir matplotlib
	python3 tools/sweep_report.py build/sweep/edges,build/sweep/edges_temperature build/sweep/loop build/sweep/samples doc/regen_sweep.md doc/regen_sweep.png

# regen's loop gain with one device family moved at a time, 27 C and 3.3 V, every corner of sweeps/families.toml
regen-families: all
	signoff sim -j 2 sweeps/families.toml loop --samples 0 --out build/families
	python3 tools/families_report.py sweeps/families.toml build/families doc/regen_families.md "commit $(shell git describe --always --dirty)"

# crossed corners, once outside CI: each block's shortest bench, and the largest Vce on typical, slow and fast silicon
# at every crossing of supply and temperature
crossed: all
	signoff sim sweeps/crossed.toml divide --out build/crossed/divide --corner slow_cold_high_supply,fast_hot_low_supply,slow_passives_fast_hbt,fast_passives_slow_hbt
	signoff sim sweeps/crossed.toml toggle --out build/crossed/toggle --corner slow_cold_high_supply,fast_hot_low_supply,slow_passives_fast_hbt,fast_passives_slow_hbt
	signoff sim sweeps/crossed.toml startup --out build/crossed/startup --corner slow_cold_high_supply,fast_hot_low_supply,slow_passives_fast_hbt,fast_passives_slow_hbt
	signoff sim sweeps/crossed.toml stability --out build/crossed/stability --corner slow_cold_high_supply,fast_hot_low_supply,slow_passives_fast_hbt,fast_passives_slow_hbt
	signoff sim sweeps/crossed.toml breakdown --out build/crossed/breakdown --corner typical,slow,fast --at temp=-40,27,125 --at vdd=3.135,3.3,3.465

clean:
	rm -rf build
