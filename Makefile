PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
SIGNOFF ?= signoff
CELLS = stage1_core

export OMP_NUM_THREADS = 1
# ngspice busy-waits in OpenMP otherwise, which stalls parallel runs on a 2-core host
export OMP_WAIT_POLICY = PASSIVE

.PHONY: all tables size sizes-rebuilt schematics netlists gds views rings signoff unit test clean

all: size views signoff

# SIZING
tables:
	$(PYTHON) -m lucidband.devices

size:
	$(PYTHON) -m lucidband.size

# The sizing output is rebuilt beside the committed one, which signoff compares.
sizes-rebuilt:
	$(PYTHON) -m lucidband.size --out build/design/ifamp.sizes.toml --params build/design/ifamp.params.sp

# VIEWS
schematics:
	$(PYTHON) -m lucidband.schematic --out build/schematics

netlists: schematics
	$(PYTHON) -m lucidband.schematic --out build/schematics --netlist build/netlist

gds:
	$(PYTHON) -m lucidband.layout --out build/gds $(CELLS)

views: sizes-rebuilt netlists gds

# CHECKS
rings: gds
	$(PYTHON) -m lucidband.guardring build/gds/stage1_core.gds --cell stage1_core

signoff:
	$(SIGNOFF) run signoff/ifamp.toml

unit:
	$(PYTHON) -m pytest -q

# Each step prints its time, so CI shows where the minutes go.
test:
	@for target in unit views rings signoff; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$target || exit 1; \
		echo "=== make $$target took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
