CARGO ?= cargo
PYTHON ?= python3
LATTICE := target/release/lattice
CELLS := cells/gallery.toml

.PHONY: all cells test test-rust test-ratio test-matching test-fit test-sizing test-bias check-matching signoff clean

all: cells

$(LATTICE): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	$(CARGO) build --locked --release

# Every cell of the gallery: build/gds, build/lef, build/spice
cells: $(LATTICE)
	$(LATTICE) build --cells $(CELLS) --out build

test: test-rust test-ratio test-matching test-fit test-sizing test-bias

test-rust:
	$(CARGO) test --locked --release

test-ratio:
	$(PYTHON) tests/ratio/test_ratio.py

test-matching:
	$(PYTHON) tests/matching/test_matching.py

test-fit:
	$(PYTHON) fit/test_fit.py

# The spreadsheet's listed misses are printed; the gain is simulated once at tt
test-sizing: $(LATTICE)
	$(CARGO) test --locked --release --test sizing_sheet -- --nocapture
	$(PYTHON) tests/sizing/test_run.py

test-bias:
	$(PYTHON) tests/opamp_bias/test_hand_calc.py
	$(PYTHON) tests/opamp_bias/test_study.py

# The matching check on every cell that has a match file
check-matching: cells
	@status=0; for match in schematic/*.match; do \
	  $(PYTHON) check/matching.py build/gds/$$(basename $$match .match).gds $$match || status=1; \
	done; exit $$status

signoff: cells
	signoff run signoff/primitives.toml

clean:
	rm -rf build
