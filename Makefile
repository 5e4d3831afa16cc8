# spillway-guard build and checks

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/trim_fsm.sv
COSIM := build/trim_fsm_cosim.so

.PHONY: all sim test pytest signoff fuse-sweep clean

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

sim: all
	signoff sim signoff/spillway.toml top --corner tt

pytest:
	python3 -m pytest -v tests

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff

# Falling threshold at all 64 fuse codes at tt and ss_cold, outside CI (about an hour on two cores)
fuse-sweep:
	python3 scripts/fuse_sweep.py --corner tt --corner ss_cold --jobs 2 --out doc/fuse_sweep.txt

clean:
	rm -rf build
