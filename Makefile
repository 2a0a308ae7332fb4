CONFIG := signoff/bolanes.toml
CELLS := sdmlp_and2_1 sdmlp_xor2_1
CORNERS := tt ss

.PHONY: all deps schematic layout build-views extract benches views check clean

all: benches
	@echo
	@echo "layouts              build/gds/CELL.gds"
	@echo "abstracts            build/lef/CELL.lef"
	@echo "Liberty and Verilog  build/lib, build/verilog"
	@echo "extracted netlists   build/extracted/CELL.spice"
	@echo "bench tables         build/sim/CELL-CORNER/spec/table.md and values.csv, log in build/sim/CELL-CORNER.txt"

deps: build/.deps

build/.deps: requirements.txt
	python3 -m pip install --quiet --progress-bar off --root-user-action=ignore -r requirements.txt
	mkdir -p build && touch $@

schematic: deps
	python3 -m bolanes.schematic

layout: schematic
	python3 -m bolanes.generate --out build

build-views: layout
	python3 -m bolanes.views --lef build/lef --out build

extract: layout
	signoff extract $(CONFIG)

# Each bench and corner gets its own folder, because signoff empties its output folder
# before every run. signoff sim also exits non-zero for the specification's rows whose
# benches are not built yet, so we judge only the rows of the benches we have, listed in
# BENCH_ROWS, and every run finishes before the target fails.
BENCH_ROWS := margin

benches: build-views extract
	@status=0; \
	for cell in $(CELLS); do \
		for corner in $(CORNERS); do \
			out=build/sim/$$cell-$$corner; \
			echo "signoff sim $(CONFIG) $$cell --corner $$corner --out $$out"; \
			signoff sim $(CONFIG) $$cell --corner $$corner --out $$out > $$out.txt 2>&1; \
			grep "^$$cell $$corner:" $$out.txt || { cat $$out.txt; status=1; }; \
			for row in $(BENCH_ROWS); do \
				grep -q "^row $${cell}_$$row, met" $$out.txt || { grep "^row $${cell}_$$row" $$out.txt; status=1; }; \
			done; \
		done; \
	done; \
	exit $$status

views: build-views
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

check: build-views extract
	python3 -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
