CONFIG := signoff/spelf.toml
CORNER ?= tt
VVP := build/tb/spelf_ctrl.vvp

.PHONY: all main vvp test pytest signoff crossed clean

all: main

main: $(VVP)
	signoff sim $(CONFIG) main --corner $(CORNER)

vvp: $(VVP)

$(VVP): rtl/spelf_ctrl.sv tb/spelf_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s spelf_ctrl_cosim $^

sim-%: $(VVP)
	signoff sim $(CONFIG) $* --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: $(VVP)
	signoff run $(CONFIG) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

test: pytest signoff

# block benches at the crossed corners, outside CI; writes doc/crossed.rst
crossed:
	python3 crossed/run.py "Run of $$(date -u +%Y-%m-%d) on the circuits of commit $$(git rev-parse --short HEAD)."

clean:
	rm -rf build

.PHONY: layout
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $${PYTHON_EXE:-python3} layout/dcca.py circuits/dcca.sp build/gds/dcca.gds
