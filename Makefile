# fileadder library build
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/central.toml
NEIGHBOURS := signoff/neighbours.toml
CORE := signoff/core.toml
VIEWS := spice lef verilog lib
CELLS_OF = $(shell $(PYTHON) -c 'from fileadder.cells import CELLS; print(*(c.name for c in CELLS.values() if $(1)))')
LOGIC = $(call CELLS_OF,c.kind == "logic")
CENTRAL_CELLS = $(call CELLS_OF,not c.part)
MEASURED = $(call CELLS_OF,not c.part and c.kind in ("logic", "antenna"))
CORE_CELLS = $(call CELLS_OF,c.part == "core")
CORE_JOBS ?= 4

.PHONY: all central cells cell extract lib neighbours-lib block sim-block views-commit pictures montecarlo mismatch setup test \
	signoff check clean plotting neighbours neighbours-check dynamic dynamic-check sizing sizing-check core-cells core-lib \
	core-signoff

all: central core-lib

central: cells lib block neighbours-lib

# Install only what the project imports and the kit image lacks
setup:
	@$(PYTHON) -c "import klayout.db, pytest, docutils" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check klayout pytest docutils

cells: setup
	$(PYTHON) -m fileadder.build $(CENTRAL_CELLS)

cell: setup
	@test -n "$(CELL)" || { echo "usage: make cell CELL=NAME" >&2; exit 2; }
	$(PYTHON) -m fileadder.build $(CELL)

# Extract the logic cells of both parts, the antenna cell and the kit neighbours
extract: cells core-cells
	$(SIGNOFF) extract $(CONFIG) $(MEASURED)
	$(SIGNOFF) extract $(CORE) $(CORE_CELLS)
	$(SIGNOFF) extract $(NEIGHBOURS)

# Characterise the extracted cells at every corner, then add specify delays
lib: extract
	$(PYTHON) -m fileadder.characterise
	$(PYTHON) -m fileadder.specify

# The kit's nearest cells, characterised like ours
neighbours-lib: extract
	$(PYTHON) -m fileadder.characterise --config $(NEIGHBOURS)

# The core cells of release 2, in core folders of each view and a Liberty file of their own
core-cells: setup
	$(PYTHON) -m fileadder.build $(CORE_CELLS)

core-lib: core-cells
	$(SIGNOFF) extract $(CORE) $(CORE_CELLS)
	$(PYTHON) -m fileadder.characterise --config $(CORE) --jobs $(CORE_JOBS) $(CORE_CELLS)
	$(PYTHON) -m fileadder.specify --config $(CORE) $(CORE_CELLS)

# The first block: netlists, then place and route, then the GDS. It follows the Liberty files,
# because rebuilding the cells rewrites the Verilog models without their specify blocks
BLOCK := rf4x4_cla4
BLOCK_DIR := build/block
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
LAYER_MAP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
TAP_PITCH = $(shell $(PYTHON) -c 'from fileadder import rules; print(rules.tap_pitch(rules.load(), 0.48, 0.64, 2.52))')

block: lib
	$(PYTHON) -m fileadder.block $(BLOCK)
	$(PYTHON) -m fileadder.reference --signoff $(BLOCK_DIR)/$(BLOCK).toml
	@start=$$(date +%s); \
	FLOW_TOP=$(BLOCK) FLOW_TECH_LEF=$(TECH_LEF) FLOW_VERILOG=$(BLOCK_DIR)/$(BLOCK).v \
	FLOW_LEFS="build/lef/fa12t_site.lef $$(ls build/lef/fa_*.lef | tr '\n' ' ')" \
	FLOW_TAP_PITCH=$(TAP_PITCH) FLOW_OUT=$(BLOCK_DIR) \
		openroad -no_init -no_splash -exit flow/flow.tcl > $(BLOCK_DIR)/flow.log 2>&1 || \
		{ tail -20 $(BLOCK_DIR)/flow.log; exit 1; }; \
	grep "^flow:" $(BLOCK_DIR)/flow.log; \
	$(PYTHON) flow/antennas.py $(BLOCK_DIR)/antenna.rpt && \
	$(PYTHON) flow/stream.py $(BLOCK_DIR)/$(BLOCK).def $(BLOCK_DIR)/$(BLOCK).gds --map $(LAYER_MAP) \
		--lef $(TECH_LEF) build/lef/*.lef --cells build/gds/fa_*.gds && \
	echo "block: $(BLOCK) placed, routed and streamed in $$(( $$(date +%s) - start )) s"

# The block's schematic in ngspice on the first reads, both modes; CI never runs this
sim-block: block
	$(PYTHON) -m fileadder.blocksim --reads 6

# Refresh the committed views from build/, leaving out the kit neighbours; CI never runs this
views-commit: all
	for view in $(VIEWS); do \
		mkdir -p $$view; \
		rm -f $$view/*.*; \
		cp $$(ls -p build/$$view/ | grep -v -e '^neighbours_' -e '/$$' | sed "s|^|build/$$view/|") $$view/; \
	done
	for view in spice lef verilog; do \
		mkdir -p $$view/core; \
		rm -f $$view/core/*; \
		cp build/$$view/core/* $$view/core/; \
	done
	cp $(BLOCK_DIR)/$(BLOCK).toml signoff/$(BLOCK).toml

# Layout pictures of the logic cells for doc/cells; CI never runs this
pictures: cells
	$(PYTHON) -m fileadder.picture $(LOGIC)

# Some tests read the extracted netlists
test: extract
	$(PYTHON) -m pytest -v tests

# Mismatch report from the last sign-off run; CI never runs this
montecarlo: plotting
	$(PYTHON) -m fileadder.montecarlo

plotting: setup
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

# Comparison with the kit's nearest cells from the last central, core and neighbours runs
neighbours: plotting
	$(PYTHON) -m fileadder.neighbours

# Dynamic-mode table of the DML cells and output wiring of the logic cells, from the extracted netlists and both libraries
dynamic: setup
	$(PYTHON) -m fileadder.dynamic

# Rewrite the table under build/ and fail where it differs from the committed one
dynamic-check: setup
	$(PYTHON) -m fileadder.dynamic --doc build/doc/dynamic.md
	diff -u doc/dynamic.md build/doc/dynamic.md

# Rewrite the comparison under build/ and fail where it differs from the committed one
neighbours-check: plotting
	$(PYTHON) -m fileadder.neighbours --out build/doc/neighbours.md
	diff -u doc/neighbours.md build/doc/neighbours.md

# Sizing study: DC sweeps of the DML gates' CMOS counterparts and the _2 precharge search, with its plots
sizing: plotting
	$(PYTHON) -m fileadder.sizing $(if $(JOBS),--jobs $(JOBS))

# Rewrite the study under build/ and fail where it differs from the committed one
sizing-check: plotting
	$(PYTHON) -m fileadder.sizing --out build/doc/sizing.md $(if $(JOBS),--jobs $(JOBS))
	diff -u doc/sizing.md build/doc/sizing.md

# The kit's mismatch sections, before any sample runs
mismatch: setup
	$(PYTHON) -m fileadder.mismatch --config $(CONFIG)
	$(PYTHON) -m fileadder.mismatch --config $(CORE)

signoff: central mismatch
	$(SIGNOFF) run $(CONFIG)

core-signoff: core-lib mismatch
	$(SIGNOFF) run $(CORE)

# The CI sequence: unit tests, the central library, the dynamic table, the sizing study, the central and
# neighbours runs with the core library built beside them, the core run once the central run has passed,
# the comparison with the kit, then the open items. The comparison reads the core run's report, so it fails
# without running when the core run could not start.
check: setup
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory central
	$(MAKE) --no-print-directory mismatch
	$(MAKE) --no-print-directory dynamic-check
	$(MAKE) --no-print-directory sizing-check
	mkdir -p build
	status=0; central=0; \
		( $(MAKE) --no-print-directory core-lib > build/core-lib.log 2>&1; echo $$? > build/core-lib.status ) & \
		$(SIGNOFF) run $(CONFIG) || central=$$?; \
		$(SIGNOFF) run $(NEIGHBOURS) || status=$$?; \
		wait; echo "== make core-lib"; cat build/core-lib.log; \
		if [ $$central -ne 0 ]; then \
			status=$$central; echo "check: signoff/core.toml not run, because the central run did not pass"; \
			echo "check: make neighbours-check failed, because it needs the core run's report"; \
		elif [ "$$(cat build/core-lib.status)" != 0 ]; then \
			status=1; echo "check: signoff/core.toml not run, because make core-lib failed"; \
			echo "check: make neighbours-check failed, because it needs the core run's report"; \
		else \
			$(SIGNOFF) run $(CORE) || status=$$?; \
			$(MAKE) --no-print-directory neighbours-check || status=$$?; \
		fi; \
		echo "== signoff/pending"; cat signoff/pending; \
		exit $$status

clean:
	rm -rf build
