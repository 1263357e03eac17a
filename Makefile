CARGO ?= cargo
PYTHON ?= python3
LATTICE := target/release/lattice
CELLS := cells/gallery.toml
BLOCKS := cells/opamp.toml cells/opamp_bias.toml

.PHONY: all cells blocks picture test test-rust test-picture test-faults test-ratio test-matching test-fit test-sizing test-bias test-opamp test-devices test-rings test-junctions check-devices check-matching signoff clean

all: cells blocks

$(LATTICE): Cargo.toml Cargo.lock $(wildcard src/*.rs)
	$(CARGO) build --locked --release

# Every cell of the gallery: build/gds, build/lef, build/spice
cells: $(LATTICE)
	$(LATTICE) build --cells $(CELLS) --out build

# Every block: its cells placed and routed, written like any cell
blocks: $(LATTICE)
	for block in $(BLOCKS); do $(LATTICE) build --cells $$block --out build || exit 1; done

# The block's picture in doc/opamp.md, drawn from its GDS
picture: blocks
	$(PYTHON) doc/picture.py build/gds/opamp.gds doc/opamp_layout.png

test: test-rust test-ratio test-matching test-picture test-faults test-fit test-sizing test-bias test-opamp test-devices test-rings test-junctions check-devices

test-rust:
	$(CARGO) test --locked --release

test-ratio:
	$(PYTHON) tests/ratio/test_ratio.py

test-matching:
	$(PYTHON) tests/matching/test_matching.py

# The op amp's fault patches as their script writes them from the sources
test-faults:
	$(PYTHON) tests/faults/test_write_patches.py

test-picture:
	$(PYTHON) tests/picture/test_picture.py

test-fit:
	$(PYTHON) fit/test_fit.py

# The spreadsheet's listed misses are printed; the gain is simulated once at tt
test-sizing: $(LATTICE)
	$(CARGO) test --locked --release --test sizing_sheet -- --nocapture
	$(PYTHON) tests/sizing/test_run.py

test-bias:
	$(PYTHON) tests/opamp_bias/test_hand_calc.py
	$(PYTHON) tests/opamp_bias/test_study.py

test-opamp: blocks
	$(PYTHON) tests/opamp/test_hand_calc.py
	$(PYTHON) tests/opamp/test_study.py
	$(PYTHON) tests/opamp/test_cd_benches.py
	$(PYTHON) tests/opamp/test_wiring.py
	$(PYTHON) tests/opamp/test_extracted.py
	$(PYTHON) tests/opamp/test_ac_bench.py
	$(PYTHON) tests/opamp/test_step.py
	$(PYTHON) tests/opamp/test_startup_supply.py

# lattice junctions against Magic's extraction of the gallery cells
test-junctions: cells
	$(PYTHON) tests/junctions/test_magic.py

test-rings:
	$(PYTHON) tests/ring_lengths/test_run.py

test-devices:
	$(PYTHON) tests/devices/test_devices.py

# Both op amps' and the generator's netlists and opamp_cd's benches as their scripts write them, and every
# transistor an lvt device with L of at least 0.35 um but opamp_cd's native follower
check-devices: $(LATTICE)
	mkdir -p build/benches/opamp_cd
	$(PYTHON) schematic/opamp.py build/opamp.spice
	cmp build/opamp.spice schematic/opamp.spice
	$(PYTHON) schematic/opamp_cd.py build/opamp_cd.spice
	cmp build/opamp_cd.spice schematic/opamp_cd.spice
	$(PYTHON) schematic/opamp_bias.py build/opamp_bias.spice
	cmp build/opamp_bias.spice schematic/opamp_bias.spice
	$(PYTHON) benches/opamp_cd/write.py build/benches/opamp_cd
	for bench in build/benches/opamp_cd/*.sp; do cmp $$bench benches/opamp_cd/$$(basename $$bench) || exit 1; done
	$(PYTHON) check/devices.py opamp schematic/opamp.spice schematic/opamp_bias.spice
	$(PYTHON) check/devices.py opamp_cd schematic/opamp_cd.spice schematic/opamp_bias.spice

# The matching check on every gallery cell that has a match file, and on both blocks
GALLERY_MATCHES := $(filter-out schematic/opamp.match schematic/opamp_cd.match schematic/opamp_bias.match,$(wildcard schematic/*.match))

check-matching: cells blocks
	@status=0; for match in $(GALLERY_MATCHES); do \
	  $(PYTHON) check/matching.py build/gds/$$(basename $$match .match).gds $$match || status=1; \
	done; \
	$(PYTHON) check/matching.py build/gds/opamp.gds schematic/opamp.match --schematic schematic/opamp_bias.spice || status=1; \
	$(PYTHON) check/matching.py build/gds/opamp_bias.gds schematic/opamp_bias.match || status=1; \
	exit $$status

signoff: cells
	signoff run signoff/primitives.toml

clean:
	rm -rf build
