CONFIGS := signoff/spelf.toml signoff/dcca.toml
CORNER ?= tt
VVP := build/tb/spelf_ctrl.vvp
GDS := build/gds/dcca.gds
MERGED := build/extracted/dcca_merged.spice

.PHONY: all main vvp layout extracted logic flow records seeds test pytest signoff crossed clean

all: main

main: $(VVP) extracted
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

# Magic's extraction of the drawn core, with the fingers of each transistor merged into one device
# that keeps their count (ng),
# which the filter benches of signoff/spelf.toml simulate
extracted: layout
	signoff extract signoff/dcca.toml dcca
	python3 layout/merge_fingers.py build/extracted/dcca.spice $(MERGED)

sim-%: $(VVP) extracted
	signoff sim signoff/spelf.toml $* --corner $(CORNER)

# a block bench on the schematic: the dcca bench groups its noise by the schematic's device names
block-%: $(VVP)
	signoff sim signoff/spelf.toml $* --corner $(CORNER) --schematic

# the control logic's self-checking bench alone
logic:
	python3 tb/logic.py

# spelf_ctrl through the stock OpenROAD flow, timed at its slow and fast corners
flow:
	flow/run.sh

pytest:
	python3 -m pytest -q tests

# each configuration in turn, since each run takes every core
signoff: $(VVP) extracted
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config | tee build/signoff-$$name.log; \
		tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: pytest signoff

# the model at every code of both ranges, its noise and its THD from block curves, outside CI;
# writes doc/model_records.rst and doc/thd_model.png
records: extracted
	signoff sim model/records.toml records --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/records
	python3 doc/records.py build/records/spec/records

# the dcca block bench over 8 mismatch seeds at the four corners, outside CI
seeds:
	signoff sim seeds/seeds.toml dcca -j 6 --out build/seeds | tee build/seeds.log

# block benches at the crossed corners, outside CI; writes doc/crossed.rst
crossed:
	python3 crossed/run.py "Run of $$(date -u +%Y-%m-%d) on the circuits of commit $$(git rev-parse --short HEAD)."

clean:
	rm -rf build
