PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
SIGNOFF ?= signoff
CELLS = stage1_core xfmr1 drain1 stage1
SPIRAL_CELLS = xfmr1 drain1 stage1

export OMP_NUM_THREADS = 1
# ngspice busy-waits in OpenMP otherwise, which stalls parallel runs on a 2-core host
export OMP_WAIT_POLICY = PASSIVE

.PHONY: all tables size sizes-rebuilt schematics netlists gds extracted xcheck views rings signoff unit test clean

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

# Cells that hold a spiral get the project's own extraction, which signoff simulates.
extracted: gds
	for cell in $(SPIRAL_CELLS); do \
		$(PYTHON) -m lucidband.extract run build/gds/$$cell.gds --cell $$cell --out build/extracted/$$cell.spice || exit 1; \
	done

# The project's test of each extraction against its schematic
xcheck: extracted netlists
	for cell in $(SPIRAL_CELLS); do \
		$(PYTHON) -m lucidband.extract check build/extracted/$$cell.spice build/netlist/$$cell.spice || exit 1; \
	done

views: sizes-rebuilt netlists gds extracted

# CHECKS
rings: gds
	$(PYTHON) -m lucidband.guardring build/gds/stage1_core.gds --cell stage1_core
	$(PYTHON) -m lucidband.guardring build/gds/stage1.gds --cell stage1

signoff:
	$(SIGNOFF) run signoff/ifamp.toml

# The device tables are built first, so that the test workers only read them. Each module runs
# on one worker, because some module fixtures write fixed folders under build/.
unit: tables
	$(PYTHON) -m pytest -q -rxX -n auto --dist loadscope

# Each step prints its time, so CI shows where the minutes go.
test:
	@for target in unit views rings xcheck signoff; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$target || exit 1; \
		echo "=== make $$target took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
