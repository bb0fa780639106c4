# ==============================================================================
# Makefile    build and check targets of lewtau
# ==============================================================================

PYTHON_BASE ?= python3.11
VENV        := .venv
PYTHON      := $(VENV)/bin/python
LEWTAU      := $(PYTHON) -m lewtau
KIT         := $(PDK_ROOT)/sky130A
MODELS      := $(KIT)/libs.tech/combined/sky130.lib.spice
MAGICRC     := $(KIT)/libs.tech/magic/sky130A.magicrc
SIGNOFF     := signoff
CONFIG      := signoff/ring.toml

LEAVES      := delay_cell bias out_buffer
CELLS       := delay_cell bias out_buffer
LEAF_GDS    := $(LEAVES:%=build/gds/%.gds) build/gds/out_buffer_dummy.gds
ROW_GDS     := build/gds/delay_cell.gds build/gds/out_buffer.gds build/gds/out_buffer_dummy.gds
LEAF_SPICE  := $(CELLS:%=cells/%.spice)
RING_GDS    := build/gds/ring4.gds
RING_SIM    := build/extracted/ring4_sim.spice
MIM_RECORD  := designs/ring4_mim.toml

RINGS       := 2 3 4 5 6
RING_SPICE  := $(RINGS:%=cells/ring_core_%.spice)
RING_BUILT  := $(RINGS:%=build/cells/ring_core_%.spice)
WHOLE_SPICE := $(RINGS:%=cells/ring%.spice)
WHOLE_BUILT := $(RINGS:%=build/cells/ring%.spice)

SCHEMATIC   := lewtau/files.py lewtau/schematic/__init__.py
SIZING      := lewtau/spice.py lewtau/kit.py lewtau/ring.py lewtau/analysis/__init__.py lewtau/sizing/resistors.py \
               lewtau/schematic/delay_cell.py lewtau/templates/delay_cell.spice.j2 $(SCHEMATIC)
RING_INPUTS := designs/delay_cell.toml lewtau/netlist/ring_core.py lewtau/schematic/ring_core.py \
               lewtau/schematic/delay_cell.py lewtau/templates/ring_core.spice.j2 $(SCHEMATIC)
WHOLE_INPUTS := designs/delay_cell.toml designs/out_buffer.toml lewtau/netlist/ring.py lewtau/schematic/ring.py \
               lewtau/schematic/ring_core.py lewtau/schematic/delay_cell.py lewtau/schematic/out_buffer.py \
               lewtau/templates/ring.spice.j2 $(SCHEMATIC)
NODESET_INPUTS := designs/bias.toml designs/delay_cell.toml cells/ring4.spice cells/bias.spice lewtau/netlist/nodeset.py lewtau/files.py \
                  lewtau/schematic/__init__.py
LAYOUT      := lewtau/layout/magic.py lewtau/layout/subckt.py lewtau/layout/router.py lewtau/layout/groups.py

# A cell name in a command is written with hyphens: delay_cell is delay-cell.
command_name = $(subst _,-,$(1))

# Each step of make check prints its core time, ngspice runs included
timed = /usr/bin/time -f "$(1) core time: user %U s, system %S s, wall %e s"

.PHONY: all kit venv size size-buffer size-bias mim netlists layouts floorplan guard rebuilt extract study power-up \
        power-up-slow resistor-tc predict check test signoff pending clean

all: venv netlists layouts
	@echo "make: built the virtual environment $(VENV), the netlists $(LEAF_SPICE) $(RING_SPICE) and the layouts $(LEAF_GDS) $(RING_GDS)"

# ------------------------------------------------------------------------------
# Kit and environment
# ------------------------------------------------------------------------------

kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set; it must name the folder that holds sky130A"; exit 1; }
	@test -f "$(MODELS)" || { echo "make: $(MODELS) does not exist; PDK_ROOT must hold sky130A with libs.tech/combined"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "make: $(MAGICRC) does not exist; PDK_ROOT must hold sky130A with its Magic set-up"; exit 1; }

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

size: venv | kit
	$(LEWTAU) size delay-cell designs/delay_cell.start.toml designs/delay_cell.toml --folder build/sizing \
		--extracted $(MIM_RECORD)

size-buffer: venv | kit
	$(LEWTAU) size out-buffer designs/out_buffer.start.toml designs/out_buffer.toml --folder build/buffer/sizing

size-bias: venv | kit
	$(LEWTAU) size bias --output designs/bias.toml --folder build/bias/sizing

build/designs/delay_cell.toml: designs/delay_cell.start.toml $(MIM_RECORD) lewtau/sizing/delay_cell.py $(SIZING) \
		| venv kit
	$(call timed,lewtau size delay-cell) $(LEWTAU) size delay-cell $< $@ --folder build/sizing --extracted $(MIM_RECORD)

# One transient of the extracted ring4 at tt, added to the MiM record. A run
# that misses 100 MHz +/-3% exits 3, and the cells are then sized again from
# the record (make size size-bias size-buffer netlists) and laid out before
# the next run.
mim: $(RING_SIM) | venv kit
	$(LEWTAU) size mim $(RING_SIM) --design designs/delay_cell.toml --record $(MIM_RECORD) --folder build/mim

build/designs/out_buffer.toml: designs/out_buffer.start.toml designs/delay_cell.toml lewtau/sizing/out_buffer.py \
		lewtau/schematic/out_buffer.py lewtau/templates/out_buffer.spice.j2 lewtau/measure/waveform.py \
		lewtau/sizing/delay_cell.py $(SIZING) | venv kit
	$(call timed,lewtau size out-buffer) $(LEWTAU) size out-buffer $< $@ --folder build/buffer/sizing

BIAS_BENCHES := benches/study/bias_op.sp benches/study/loop_stability.sp benches/study/replica_offset.sp

build/designs/bias.toml: designs/delay_cell.toml cells/delay_cell.spice lewtau/sizing/bias.py lewtau/measure/bias.py \
		lewtau/measure/common.py lewtau/measure/waveform.py lewtau/schematic/bias.py lewtau/templates/bias.spice.j2 \
		$(BIAS_BENCHES) $(SIZING) | venv kit
	$(call timed,lewtau size bias) $(LEWTAU) size bias --output $@ --folder build/bias/sizing

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: venv $(LEAF_SPICE) $(RING_SPICE) $(WHOLE_SPICE) benches/ring4_nodeset.spice

LEAF_INPUTS = designs/%.toml lewtau/netlist/%.py lewtau/schematic/%.py lewtau/templates/%.spice.j2 $(SCHEMATIC)

cells/%.spice: $(LEAF_INPUTS) | venv
	$(LEWTAU) netlist $(call command_name,$*) $< $@

build/cells/%.spice: $(LEAF_INPUTS) | venv
	$(LEWTAU) netlist $(call command_name,$*) $< $@

cells/ring_core_%.spice: $(RING_INPUTS) | venv
	$(LEWTAU) netlist ring-core designs/delay_cell.toml $* $@

build/cells/ring_core_%.spice: $(RING_INPUTS) | venv
	$(LEWTAU) netlist ring-core designs/delay_cell.toml $* $@

$(WHOLE_SPICE): cells/ring%.spice: $(WHOLE_INPUTS) | venv
	$(LEWTAU) netlist ring designs/delay_cell.toml designs/out_buffer.toml $* $@

$(WHOLE_BUILT): build/cells/ring%.spice: $(WHOLE_INPUTS) | venv
	$(LEWTAU) netlist ring designs/delay_cell.toml designs/out_buffer.toml $* $@

# The bench nodesets are built from the committed ring and bias netlists, which
# [[rebuilt]] compares on their own.
benches/ring4_nodeset.spice build/benches/ring4_nodeset.spice: $(NODESET_INPUTS) | venv
	$(LEWTAU) netlist nodeset $< $@

rebuilt: build/designs/delay_cell.toml build/cells/delay_cell.spice $(RING_BUILT) build/designs/bias.toml \
         build/cells/bias.spice build/designs/out_buffer.toml build/cells/out_buffer.spice $(WHOLE_BUILT) \
         build/benches/ring4_nodeset.spice

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

layouts: venv $(LEAF_GDS) $(RING_GDS)

# The old GDS is removed first, so that a Magic run that fails never leaves
# a stale layout behind a target that looks built. The arguments are the cell
# and any further options of its layout command.
define magic_layout
	rm -f $@
	mkdir -p build/mag build/gds
	$(LEWTAU) layout $(call command_name,$(1)) $< build/mag/$(1).tcl --gds $@ $(2)
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) $(1).tcl < /dev/null > $(1).magic.log 2>&1 \
		|| { tail -40 $(1).magic.log; echo "make: magic failed on build/mag/$(1).tcl"; exit 1; }
	test -s $@ || { tail -40 build/mag/$(1).magic.log; echo "make: magic wrote no $@ (see build/mag/$(1).magic.log)"; exit 1; }
endef

build/gds/%.gds: designs/%.toml cells/%.spice lewtau/layout/%.py $(LAYOUT) $(SCHEMATIC) | venv kit
	$(call magic_layout,$*)

# The buffer takes its frame from the delay cell, and the dummy pair is drawn
# from the buffer's design and subcircuit file
build/gds/out_buffer.gds: lewtau/layout/delay_cell.py

build/gds/out_buffer_dummy.gds: designs/out_buffer.toml cells/out_buffer.spice lewtau/layout/out_buffer.py \
		lewtau/layout/delay_cell.py $(LAYOUT) $(SCHEMATIC) | venv kit
	$(call magic_layout,out_buffer_dummy)

# The bias takes its width from the ring4 floor plan of the row leaves
build/gds/bias.gds: designs/bias.toml cells/bias.spice lewtau/layout/bias.py lewtau/layout/groups.py \
		lewtau/layout/floorplan.py $(LAYOUT) $(SCHEMATIC) $(ROW_GDS) | venv kit
	$(call magic_layout,bias,--rows $(ROW_GDS))

# The ring is tiled from the leaf GDS with klayout.db, with no Magic run
$(RING_GDS): $(LEAF_GDS) lewtau/layout/tiler.py lewtau/layout/floorplan.py | venv
	rm -f $@
	$(LEWTAU) layout ring --stages 4 $(LEAF_GDS) --gds $@

floorplan: venv $(LEAF_GDS)
	$(call timed,lewtau floorplan) $(LEWTAU) floorplan ring --stages 4 $(LEAF_GDS)

# The guard-ring rule on every leaf, each leaf's protected groups taken from
# its design file. Every leaf is checked before the target fails.
GUARD_LEAVES := delay_cell:delay_cell bias:bias out_buffer:out_buffer out_buffer_dummy:out_buffer

guard: venv $(LEAF_GDS)
	@status=0; \
	for leaf in $(GUARD_LEAVES); do \
		$(PYTHON) rules/guard_ring.py build/gds/$${leaf%%:*}.gds --design designs/$${leaf##*:}.toml || status=1; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------

extract: netlists layouts
	$(SIGNOFF) extract $(CONFIG) delay_cell


study: extract netlists | kit
	$(call timed,lewtau study ring4-ideal-tail) $(LEWTAU) study ring4-ideal-tail --folder build/study/ring4_ideal_tail
	$(call timed,lewtau study bias) $(LEWTAU) study bias --folder build/study/bias
	$(call timed,lewtau study buffer) $(LEWTAU) study buffer --folder build/study/buffer
	$(call timed,lewtau study enable) $(LEWTAU) study enable --folder build/study/enable
	$(call timed,lewtau study budget) $(LEWTAU) study budget --folder build/study/budget

power-up: netlists | kit
	$(LEWTAU) study bias --only power-up --seeds 30 --folder build/study/power_up_30

# The drift of the extracted ring4 at tt with the res_xhigh_po body as ngspice
# simulates it and with the kit's stated coefficients on a linear resistor.
# Eight runs of two transients each on the extracted ring, so outside CI.
resistor-tc: $(RING_SIM) | kit
	$(call timed,lewtau study resistor-tc) $(LEWTAU) study resistor-tc --extracted $(RING_SIM) \
		--folder build/study/resistor_tc --jobs 2

# ring4 from a 100 us ramp at 125 C, 1.62 V with EN high, nominal and with
# mismatch seed 33 of the bias review. The step is held under 0.2 ns: at 1 ns
# single periods scattered by up to 9% at a constant supply, which the
# settling test took for the ring. Each run takes about 13 core minutes, so
# these run outside CI.
power-up-slow: netlists | kit
	$(LEWTAU) study enable --only power-up --temp 125 --vdd 1.62 --ramp-us 100 --largest-ns 0.2 \
		--folder build/study/ring_power_up_slow
	$(LEWTAU) study enable --only power-up --temp 125 --vdd 1.62 --ramp-us 100 --largest-ns 0.2 --seed 33 \
		--folder build/study/ring_power_up_slow_33

predict: venv netlists | kit
	$(call timed,lewtau predict) $(LEWTAU) predict --folder build/predict/cs_stage

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: venv | kit
	$(call timed,pytest) $(PYTHON) -m pytest -q

# The benches simulate ring4 as signoff extracts it with "rc", its supply
# pieces joined into VDD and VSS (lewtau/layout/supplies.py)
build/extracted/ring4.spice: $(LEAF_GDS) $(RING_GDS) $(LEAF_SPICE) cells/ring4.spice cells/out_buffer.spice | kit
	$(SIGNOFF) extract $(CONFIG) ring4 -D ring4_sim="" --to build/extracted --out build/signoff/extract

$(RING_SIM): build/extracted/ring4.spice lewtau/layout/supplies.py | venv
	$(LEWTAU) layout ideal-supplies $< $@

signoff: netlists layouts rebuilt $(RING_SIM)
	@mkdir -p build
	@/usr/bin/time -f "signoff run core time: user %U s, system %S s, wall %e s" -o build/signoff.time \
		$(SIGNOFF) run $(CONFIG) > build/signoff.out 2>&1; \
	cat build/signoff.out build/signoff.time; \
	$(LEWTAU) times build/signoff/ring/report.json || exit 1; \
	verdict=$$(tail -n 1 build/signoff.out); \
	case "$$verdict" in \
		"SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0 ;; \
		*) echo "make: signoff verdict is '$$verdict'"; exit 1 ;; \
	esac

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: netlists layouts guard floorplan rebuilt test study predict signoff pending

clean:
	rm -rf build
