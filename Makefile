# spillway-guard build and checks

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/trim_fsm.sv
COSIM := build/trim_fsm_cosim.so

PYTHON_EXE ?= python3

.PHONY: all requirements sim test pytest signoff clean layout extracted layout-picture fuse-sweep

all: $(COSIM)

# Compile the trim logic for d_cosim.
# vlnggen names its library after the first .v file it is given, so the wrapper is copied under that name.
$(COSIM): rtl/trim_fsm_cosim.sv $(RTL)
	@echo "build: trim logic for d_cosim"
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/trim_fsm_cosim.sv build/cosim/trim_fsm_cosim.v
	cd build/cosim && ngspice vlnggen trim_fsm_cosim.v ../../$(RTL) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim/trim_fsm_cosim.so
	cp build/cosim/trim_fsm_cosim.so $@

# Install the Python packages that the benches and tests import.
requirements:
	@echo "requirements: Python packages"
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Draw the brown-out core with the kit's PCells (every time: it takes seconds,
# and a planted layout fault must never meet an older GDS).
layout:
	$(PYTHON_EXE) layout/bor_core.py

# Extract the drawn core with Magic and trim its netlist for the benches.
extracted: layout
	signoff extract signoff/bor_core.toml bor_core -D netlist=""
	$(PYTHON_EXE) layout/lump.py

# Draw the committed picture of the core.
layout-picture: layout
	$(PYTHON_EXE) layout/picture.py

sim: requirements all extracted
	signoff sim signoff/spillway.toml top --corner tt

pytest: requirements
	python3 -m pytest -v tests

signoff: requirements all extracted
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff

# Falling threshold at all 64 fuse codes at tt and ss_cold, outside CI (about an hour on two cores)
fuse-sweep: requirements all extracted
	python3 scripts/fuse_sweep.py --corner tt --corner ss_cold --jobs 2 --out doc/fuse_sweep.txt

clean:
	rm -rf build
