# Torab views and checks

CARGO ?= cargo
TORAB := target/release/torab
RECORD := designs/acbc.toml
TARGETS := designs/targets.toml
TABLES := $(wildcard designs/gmid/*.tsv)
WIRING := designs/wiring.toml
CONFIGS := signoff/acbc.toml
JUNCTION_CELLS := ptap_ring nwell_ring pair sinks load pmirror nmirror reference startup cascodes gain output

# Stop when a committed view that a target simulates differs from its fresh build
define fresh
	@for file in $(1); do \
		if ! cmp -s "build/$$file" "$$file"; then \
			echo "$@: $$file differs from its fresh build; run make commit-views" >&2; \
			exit 1; \
		fi; \
	done
endef

.PHONY: all record views commit-views tables test check check-layout check-junctions check-hierarchy op-table loop-report stretch-report datasheet wiring-study wiring-mc300 clean

all: views

$(TORAB): Cargo.toml Cargo.lock $(shell find src -name '*.rs')
	$(CARGO) build --release --locked

# Size the amplifier from its targets and the gm/Id tables
record: $(TORAB) $(TARGETS) $(TABLES) $(WIRING)
	$(TORAB) size --targets $(TARGETS) --tables designs/gmid --wiring $(WIRING) --out $(RECORD)

# Sweep the kit's models again for the gm/Id tables (about a minute, one ngspice job at a time)
tables:
	sh designs/gmid/sweep.sh

# Build every view under build/, and the placement of the amplifier's cells with its GDS budget;
# the committed SPICE and LEF views stay untouched
views: $(TORAB) record
	$(TORAB) build --record $(RECORD) --out build --limits signoff/acbc.limits.toml

# Copy freshly built SPICE and LEF views and the generated benches over the committed ones
commit-views: views
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/
	cp build/benches/*.sp benches/

test:
	$(CARGO) test --locked
	python3 doc/plots/test_plots.py

check: test views check-layout check-junctions check-hierarchy op-table loop-report stretch-report
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	$(MAKE) datasheet

# Datasheet and its plot from the figures of the last signoff run
datasheet: $(TORAB)
	$(TORAB) datasheet
	python3 doc/plots/bode.py build/signoff/acbc/spec/loop/tt/loop.dat doc/bode_tt.png "Loop gain at tt, 27 C, 1.2 V, schematic"
	python3 doc/plots/step.py build/signoff/acbc/spec/step/tt/step.dat doc/step_tt.png "Step response at tt, 27 C, 1.2 V, schematic"

# Check the rings, dummies and LEF pins of every cell in checks/layout.toml
check-layout: views
	@if [ -z "$(PYTHON_EXE)" ]; then \
		echo "check-layout: PYTHON_EXE is not set, point it at a Python with the klayout module" >&2; \
		exit 2; \
	fi
	@if ! command -v "$(PYTHON_EXE)" >/dev/null 2>&1; then \
		echo "check-layout: PYTHON_EXE=$(PYTHON_EXE) is not an executable" >&2; \
		exit 2; \
	fi
	"$(PYTHON_EXE)" checks/layout_check.py --expect checks/layout.toml --gds build/gds --lef build/lef

# Junctions of every primitive's schematic against Magic's extraction of its layout, net by net.
# An old extracted netlist is removed first, so that a failed extraction cannot pass.
check-junctions: views
	@for cell in $(JUNCTION_CELLS); do rm -f "build/extracted/$$cell.spice"; done
	signoff extract signoff/acbc.toml $(JUNCTION_CELLS)
	@status=0; \
	for cell in $(JUNCTION_CELLS); do \
		$(TORAB) junctions --schematic "build/cells/$$cell.spice" --extracted "build/extracted/$$cell.spice" || status=1; \
	done; \
	exit $$status

# The committed amplifier holds group cells and MIM cells only, every device of the record in
# exactly one group cell with its fingers, size and nets
check-hierarchy: views
	$(call fresh,cells/acbc.spice)
	$(TORAB) hierarchy --cells cells --record $(RECORD)

# Operating point of the amplifier's schematic at 18 points, written to doc/operating-point.md
op-table: views
	$(call fresh,cells/acbc.spice benches/op.sp benches/iq_sens.sp)
	signoff sim signoff/acbc.toml op --schematic --at temp=-40,27,125 --at vdd=1.08,1.2
	signoff sim signoff/acbc.toml iq_sens --schematic --corner tt
	$(TORAB) op-table

# Loop gain of the schematic at tt, ss and ff beside the node model, written to doc/loop.md
loop-report: views
	$(call fresh,cells/acbc.spice benches/op.sp)
	signoff sim signoff/acbc.toml loop --schematic --samples 0
	signoff sim signoff/acbc.toml loop_lc --schematic --corner tt
	signoff sim signoff/acbc.toml op --schematic
	$(TORAB) loop-report

# Step, supply rejection without Cx and noise at tt against hand figures, written to doc/stretch.md
stretch-report: views
	$(call fresh,cells/acbc.spice)
	signoff sim signoff/acbc.toml op --schematic --corner tt
	signoff sim signoff/acbc.toml step --schematic --corner tt
	signoff sim signoff/acbc.toml noise --schematic --corner tt
	rm -rf build/nocx
	mkdir -p build/nocx
	cp -r signoff cells benches lef build/nocx/
	cd build/nocx && patch -p1 --no-backup-if-mismatch < ../../tests/faults/no_cx.patch
	cd build/nocx && signoff sim signoff/acbc.toml psrr --schematic --corner tt
	$(TORAB) stretch-report

# Copy the project into build/wiring/NAME with the study schematic in place of the committed one;
# the copy's post scripts reach the project's torab through a link
define wiring_copy
	rm -rf build/wiring/$(1)
	mkdir -p build/wiring/$(1)/target/release
	cp -r signoff cells benches lef build/wiring/$(1)/
	ln -s $(CURDIR)/$(TORAB) build/wiring/$(1)/target/release/torab
endef

# Copy the project into build/wiring/NAME and put the budget times FACTOR on the copy's schematic
define wiring_budget_copy
	$(call wiring_copy,$(1))
	$(TORAB) wiring-study --wiring $(WIRING) --schematic cells/acbc.spice --scale $(2) --out build/wiring/$(1)/cells/acbc.spice
endef

# The commit of the schematic that a study copy is made from
SCHEMATIC_COMMIT = $(shell git log -1 --format=%h -- cells/acbc.spice)$(shell git diff --quiet HEAD -- cells/acbc.spice || echo ' with local changes')

# Factor on the whole budget in the study's sensitivity runs
WIRING_SCALE := 1.25

# Cores that one signoff sim of the study takes, each running one ngspice job
WIRING_JOBS := 3

# The cold points of the loop bench, where the gain margin is judged beside 27 C
WIRING_COLD := --at temp=-40 --at vdd=1.08,1.2

# Run signoff sim in a copy; a missed row (exit 1) is a result of the study, so only a run that
# could not start stops here, and the report fails on any figure that is missing
define wiring_sim
	cd build/wiring/$(1) || exit 1; status=0; signoff sim -j $(WIRING_JOBS) signoff/acbc.toml $(2) || status=$$?; \
	if [ $$status -gt 1 ]; then echo "$@: signoff sim $(2) in build/wiring/$(1) exited with $$status" >&2; exit 1; fi
endef

# Loop rows, gain margins, spread, power-up and step of the committed schematic with the wiring
# budget as ideal capacitors, written to studies/wiring/README.md; outside make check, because
# the copy is never a signed-off cell. Each bench keeps its own values.csv, so only a second run
# of one bench needs a copy of its own.
wiring-study: $(TORAB) $(WIRING)
	rm -rf build/wiring/mim
	$(call wiring_copy,plain)
	$(call wiring_copy,plain_cold)
	$(call wiring_budget_copy,corners,1)
	$(call wiring_budget_copy,cold,1)
	$(call wiring_budget_copy,low,1)
	$(call wiring_budget_copy,scaled,$(WIRING_SCALE))
	$(call wiring_budget_copy,scaled_cold,$(WIRING_SCALE))
	$(call wiring_sim,plain,loop --schematic --samples 0)
	$(call wiring_sim,plain_cold,loop --schematic $(WIRING_COLD) --samples 0)
	$(call wiring_sim,corners,loop --schematic --samples 0)
	$(call wiring_sim,corners,op --schematic)
	$(call wiring_sim,cold,loop --schematic $(WIRING_COLD) --samples 0)
	$(call wiring_sim,low,loop --schematic --corner ss --at vdd=1.08 --samples 40)
	$(call wiring_sim,low,op --schematic --corner ss --at vdd=1.08)
	$(call wiring_sim,corners,powerup --schematic)
	$(call wiring_sim,corners,step --schematic)
	$(call wiring_sim,scaled,loop --schematic --samples 0)
	$(call wiring_sim,scaled_cold,loop --schematic $(WIRING_COLD) --samples 0)
	$(TORAB) wiring-report --wiring $(WIRING) --samples 40 --scale $(WIRING_SCALE) --schematic-commit "$(SCHEMATIC_COMMIT)"

# Yield and spread of the unity-gain frequency over 300 samples at ss and 1.08 V with the
# wiring budget, written to studies/wiring/mc300.md
wiring-mc300: $(TORAB) $(WIRING)
	$(call wiring_budget_copy,mc300,1)
	$(call wiring_sim,mc300,loop --schematic --corner ss --at vdd=1.08 --samples 300)
	$(TORAB) wiring-mc300 --vdd 1.08 --samples 300 --schematic-commit "$(SCHEMATIC_COMMIT)"

clean:
	rm -rf build target
