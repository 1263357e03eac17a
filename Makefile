CARGO ?= cargo
PYTHON ?= python3
LATTICE := target/release/lattice
CELLS := cells/gallery.toml

.PHONY: all cells test test-rust test-ratio signoff clean

all: cells

$(LATTICE): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	$(CARGO) build --locked --release

# Every cell of the gallery: build/gds, build/lef, build/spice
cells: $(LATTICE)
	$(LATTICE) build --cells $(CELLS) --out build

test: test-rust test-ratio

test-rust:
	$(CARGO) test --locked --release

test-ratio:
	$(PYTHON) tests/ratio/test_ratio.py

signoff: cells
	signoff run signoff/primitives.toml

clean:
	rm -rf build
