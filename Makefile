CONFIGS := signoff/spelf.toml signoff/dcca.toml
CORNER ?= tt
VVP := build/tb/spelf_ctrl.vvp
GDS := build/gds/dcca.gds

.PHONY: all main vvp layout test pytest signoff crossed psrr-extracted clean

all: main

main: $(VVP)
	signoff sim signoff/spelf.toml main --corner $(CORNER)

vvp: $(VVP)

$(VVP): rtl/spelf_ctrl.sv tb/spelf_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s spelf_ctrl_cosim $^

# Always redrawn, so that a patched script never leaves a stale layout behind. The placement walks
# sets of net names, so the hash seed is fixed to draw the same layout on every run.
layout:
	mkdir -p $(dir $(GDS))
	PYTHONHASHSEED=0 KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout python3 layout/dcca.py circuits/dcca.sp $(GDS)

sim-%: $(VVP)
	signoff sim signoff/spelf.toml $* --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

# each configuration in turn, since each run takes every core
signoff: $(VVP) layout
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config | tee build/signoff-$$name.log; \
		tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: pytest signoff

# block benches at the crossed corners, outside CI; writes doc/crossed.rst
crossed:
	python3 crossed/run.py "Run of $$(date -u +%Y-%m-%d) on the circuits of commit $$(git rev-parse --short HEAD)."

# psrr with the drawn core extracted, at every corner with mismatch, outside CI
psrr-extracted: layout
	(cat signoff/spelf.toml; printf '\n[[cell]]\nname = "dcca"\nlayout = "$(GDS)"\nparasitics = "c"\n') > build/extracted.toml
	signoff sim build/extracted.toml psrr -j 2 --out build/psrr-extracted

clean:
	rm -rf build
