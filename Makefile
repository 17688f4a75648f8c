CORNERS ?= tt_027C_1v80,ss_n40C_1v60,ss_027C_1v60,ss_125C_1v60
CELLS ?= ala_a21oi_1,ala_ebufn_1,ala_inv_1,ala_inv_4,ala_mux2_1,ala_nand3_1
# the kit's corners that the sign-off judges; ss_100C_1v60 misses the kit median and is built only on request
KITREF_CORNERS ?= tt_025C_1v80,tt_100C_1v80,ss_n40C_1v60
KITREF_CELLS ?= sky130_fd_sc_hd__a21oi_1,sky130_fd_sc_hd__ebufn_1,sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__inv_4,sky130_fd_sc_hd__mux2_1,sky130_fd_sc_hd__nand3_1
JOBS ?=
JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS),)
comma = ,
PYTHON ?= python3
VENV = .venv

# the tools run from the project's own environment, which make builds when it is missing or stale
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: lib kitref map test signoff check bench bench-dask clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test,dask]'
	touch $@

lib: $(VENV)/installed
	atlimitarcs lib --cells $(CELLS) --corners $(CORNERS) $(JOBS_FLAG)

# the kit's cells from the netlists that the sign-off extracts and simulates, by the same flow as the own cells
kitref: $(VENV)/installed
	signoff extract signoff/kitref.toml $(subst $(comma), ,$(KITREF_CELLS))
	atlimitarcs lib --cells $(KITREF_CELLS) --corners $(KITREF_CORNERS) --cells-dir build/extracted \
	  --limits signoff/kitref.limits.toml \
	  --out build/kitref --library kitref --lib-folder '' --kit-index --unconditional-only --keep-going \
	  --pending signoff/pending $(JOBS_FLAG)
	@# signoff's arcs check loads a three-state output with its whole index, so the own check stands in
	@for corner in $(subst $(comma), ,$(KITREF_CORNERS)); do \
	  atlimitarcs verify --corner $$corner --built build/kitref --cells-dir build/extracted \
	    --cells sky130_fd_sc_hd__ebufn_1 --limits signoff/kitref.limits.toml --only three_state_tables \
	    --at-most 1 $(JOBS_FLAG) > build/kitref/$$corner/three_state_tables.txt \
	    || { cat build/kitref/$$corner/three_state_tables.txt; exit 1; }; \
	  echo "$$corner: $$(tail -1 build/kitref/$$corner/three_state_tables.txt)"; \
	done

# the adder mapped onto every library written, its wires as SPEF, and OpenSTA's SDF read back
map: $(VENV)/installed
	@set -e; for corner in $(subst $(comma), ,$(CORNERS)); do \
	  lib=build/lib/$$corner/atlimitarcs__$$corner.lib; \
	  [ -f $$lib ] || { echo "map: $$lib is missing"; exit 1; }; \
	  $(MAKE) --no-print-directory map-one LIB=$$lib OUT=build/map/$$corner CELLS_DIR=cells; \
	done; \
	for corner in $(subst $(comma), ,$(KITREF_CORNERS)); do \
	  lib=build/kitref/$$corner/kitref__$$corner.lib; \
	  [ -f $$lib ] || { echo "map: $$lib is missing"; exit 1; }; \
	  $(MAKE) --no-print-directory map-one LIB=$$lib OUT=build/map/$$(basename $$lib .lib) CELLS_DIR=build/extracted; \
	done

map-one:
	atlimitarcs techmap --cells-dir $(CELLS_DIR) --liberty $(LIB) --out $(OUT)/techmap.v --map $(OUT)/adder_bus.v
	atlimitarcs spef $(OUT)/adder_bus.v --liberty $(LIB) --wires designs/adder_bus.wires --out $(OUT)/adder_bus.spef
	atlimitarcs sta $(OUT)/adder_bus.v --liberty $(LIB) --spef $(OUT)/adder_bus.spef --sdf $(OUT)/adder_bus.sdf \
	  --log $(OUT)/sta.log

test: $(VENV)/installed
	python -m pytest -q

signoff: $(VENV)/installed
	status=0; signoff run signoff/atlimitarcs.toml || status=$$?; \
	signoff run signoff/kitref.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# each corner from an empty cache of its own, so its closing line counts all that it costs
bench: $(VENV)/installed
	@for corner in $(subst $(comma), ,$(CORNERS)); do \
	  rm -rf build/bench/$$corner; mkdir -p build/bench; \
	  ATLIMITARCS_CACHE=build/bench/$$corner/cache atlimitarcs lib --cells $(CELLS) --corners $$corner \
	    --out build/bench/$$corner $(JOBS_FLAG) > build/bench/$$corner.log 2>&1 || { cat build/bench/$$corner.log; exit 1; }; \
	  echo "bench $$corner: $$(grep -E '^lib .* cache hits$$' build/bench/$$corner.log)"; \
	done

# the same cells through the local pool and through local Dask clusters of 1, 2 and 4 workers, all on the
# same cores, each from an empty cache of its own
BENCH_CORNER ?= tt_027C_1v80
bench-dask: $(VENV)/installed
	python -m atlimitarcs.scaling --cells $(CELLS) --corner $(BENCH_CORNER) --out build/bench-dask

# the sign-off judges a build made from an empty cache
check: test
	rm -rf build/cache build/cells build/lib build/kitref build/extracted build/map
	$(MAKE) lib
	$(MAKE) kitref
	$(MAKE) map
	$(MAKE) signoff

clean:
	rm -rf build
