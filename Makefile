# ============================================================================
# Makefile  layout, tests and sign-off of the hullpath decoders
# ============================================================================

KIT      ?= sky130
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# ---------------------------------------------------------------- kits

PDK_sky130      = sky130A
GATES_sky130    = inv1 inv4 inv16 inv64 nand2
WORDLINE_sky130 = inv1_wl inv4_wl inv16_wl inv64_wl
DRIVERS_sky130  = wldrv_k0 wldrv_k1 wldrv_k1p5 wldrv_k2
PREDECS_sky130  = predec3to8_n0 predec3to8_n1 predec3to8_n1p5 predec3to8_n2
CELLS_sky130    = $(GATES_sky130) $(WORDLINE_sky130) bitcell welltap bitcell_tile \
                  $(addsuffix _stack,$(GATES_sky130)) split_tile nand2_chain \
                  $(DRIVERS_sky130) $(PREDECS_sky130) row32 driver_row rowdec6 rowdec6_array
TYPED_sky130    = inv64 $(WORDLINE_sky130) $(DRIVERS_sky130) $(PREDECS_sky130) row32 driver_row \
                  rowdec6 rowdec6_array
SUBCELLS_bitcell_tile = bitcell welltap
SUBCELLS_split_tile   = inv16 welltap bitcell
SUBCELLS_nand2_chain  = nand2 inv1 inv4 inv16
SUBCELLS_wldrv        = $(GATES_sky130) $(WORDLINE_sky130)
SUBCELLS_row32        = bitcell welltap
SUBCELLS_driver_row   = $(DRIVERS_sky130) row32
SUBCELLS_rowdec6      = $(DRIVERS_sky130) $(PREDECS_sky130)
SUBCELLS_rowdec6_array = rowdec6 row32

# ---------------------------------------------------------------- tools

# Debian packages the flow runs, and tools that come with the machine.
PACKAGES = tcl8.6 tcllib make rsync time gnuplot-nox python3
TOOLS    = magic netgen ngspice klayout signoff

# Parallel sign-off runs: one per core, at most ten, so that ten runs of
# the 2 GB budget per SKY130 bench stay under 20 GB.
CORES       := $(shell nproc 2>/dev/null || echo 1)
SIGNOFF_JOBS ?= $(shell n=$(CORES); [ $$n -gt 10 ] && n=10; echo $$n)

MAGIC = magic -dnull -noconsole \
        -rcfile $(PDK_ROOT)/$(PDK_$(KIT))/libs.tech/magic/$(PDK_$(KIT)).magicrc

MAG_DIR    = build/$(KIT)/mag
NET_DIR    = build/$(KIT)/cells
LOG_DIR    = build/$(KIT)/log
CELL_MAGS  = $(foreach cell,$(CELLS_$(KIT)),$(MAG_DIR)/$(cell).mag)
CELL_NETS  = $(foreach cell,$(TYPED_$(KIT)),$(NET_DIR)/$(cell).spice)
DRAW_DEPS  = $(wildcard layout/$(KIT)/*.tcl) layout/build.tcl \
             kits/$(KIT).kit tcl/hullpath/kit.tcl

.PHONY: all deps layout parallel compare test signoff memory benches crossings logic clean

all: layout signoff

# ---------------------------------------------------------------- deps

# Installs only what is missing, so a second run changes nothing.
deps:
	@missing=""; \
	for package in $(PACKAGES); do \
	    dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    if [ "$$(id -u)" != 0 ]; then \
	        echo "deps: missing Debian packages:$$missing (run make deps as root)"; exit 1; \
	    fi; \
	    echo "deps: installing$$missing"; \
	    DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing >/dev/null || exit 1; \
	fi; \
	for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "deps: $$tool is not on PATH"; exit 1; }; \
	done; \
	[ -d "$(PDK_ROOT)/$(PDK_$(KIT))" ] || { echo "deps: no $(PDK_ROOT)/$(PDK_$(KIT))"; exit 1; }; \
	echo "deps: all present"

# ---------------------------------------------------------------- layout

layout: deps $(CELL_MAGS) $(CELL_NETS)

# Runs the first prerequisite as the script of cell $(1), with the
# environment settings $(2). The target is removed first, so a failed
# script leaves no stale cell.
define draw
@mkdir -p $(MAG_DIR) $(LOG_DIR)
@rm -f $@
@$(2) CELL_SCRIPT=$< $(MAGIC) layout/build.tcl </dev/null >$(LOG_DIR)/$(1).log 2>&1 \
    || { tail -5 $(LOG_DIR)/$(1).log; echo "layout: $(1) failed, see $(LOG_DIR)/$(1).log"; exit 1; }
@grep -h "^draw:" $(LOG_DIR)/$(1).log
@test -f $@ || { echo "layout: $(1) wrote no $@"; exit 1; }
endef

$(MAG_DIR)/%.mag: layout/$(KIT)/%.tcl $(DRAW_DEPS)
	$(call draw,$*)

# Every word-line driver comes from one script, which draws the chain
# value that WLDRV names and refuses any other name.
$(MAG_DIR)/wldrv_%.mag: layout/$(KIT)/wldrv.tcl $(DRAW_DEPS) cells/$(KIT)/stages.tcl \
                        tcl/hullpath/logic.tcl
	$(call draw,wldrv_$*,WLDRV=$*)

# Every predecoder comes from one script, which draws the n chain that
# PREDEC names.
$(MAG_DIR)/predec3to8_%.mag: layout/$(KIT)/predec.tcl $(DRAW_DEPS) cells/$(KIT)/stages.tcl \
                             tcl/hullpath/logic.tcl
	$(call draw,predec3to8_$*,PREDEC=$*)

# Schematics typed out by a script; sign-off compares each with its
# committed copy in cells/.
$(NET_DIR)/inv64.spice: cells/$(KIT)/inverter.tcl cells/$(KIT)/typed.tcl kits/$(KIT).kit tcl/hullpath/kit.tcl
	@mkdir -p $(NET_DIR)
	@tclsh cells/$(KIT)/inverter.tcl inv64 64 other $@

$(NET_DIR)/inv%_wl.spice: cells/$(KIT)/inverter.tcl cells/$(KIT)/typed.tcl kits/$(KIT).kit tcl/hullpath/kit.tcl
	@mkdir -p $(NET_DIR)
	@tclsh cells/$(KIT)/inverter.tcl inv$*_wl $* wordline $@

$(NET_DIR)/wldrv_%.spice: cells/$(KIT)/wldrv.tcl cells/$(KIT)/typed.tcl cells/$(KIT)/stages.tcl tcl/hullpath/logic.tcl
	@mkdir -p $(NET_DIR)
	@tclsh cells/$(KIT)/wldrv.tcl $* $@

$(NET_DIR)/predec3to8_%.spice: cells/$(KIT)/predec.tcl cells/$(KIT)/typed.tcl cells/$(KIT)/stages.tcl tcl/hullpath/logic.tcl
	@mkdir -p $(NET_DIR)
	@tclsh cells/$(KIT)/predec.tcl $* $@

$(NET_DIR)/row32.spice: cells/$(KIT)/row32.tcl cells/$(KIT)/typed.tcl kits/$(KIT).kit tcl/hullpath/kit.tcl
	@mkdir -p $(NET_DIR)
	@tclsh cells/$(KIT)/row32.tcl row32 $@

$(NET_DIR)/driver_row.spice: cells/$(KIT)/driver_row.tcl cells/$(KIT)/typed.tcl designs/rowdec6_$(KIT).tcl \
        kits/$(KIT).kit $(wildcard tcl/hullpath/*.tcl)
	@mkdir -p $(NET_DIR)
	@tclsh cells/$(KIT)/driver_row.tcl driver_row designs/rowdec6_$(KIT).tcl $@

$(NET_DIR)/rowdec6.spice $(NET_DIR)/rowdec6_array.spice: $(NET_DIR)/%.spice: cells/$(KIT)/rowdec6.tcl cells/$(KIT)/typed.tcl designs/rowdec6_$(KIT).tcl \
        kits/$(KIT).kit $(wildcard tcl/hullpath/*.tcl)
	@mkdir -p $(NET_DIR)
	@tclsh cells/$(KIT)/rowdec6.tcl $* designs/rowdec6_$(KIT).tcl $@

$(MAG_DIR)/bitcell_tile.mag: $(foreach cell,$(SUBCELLS_bitcell_tile),$(MAG_DIR)/$(cell).mag)
$(MAG_DIR)/split_tile.mag: $(foreach cell,$(SUBCELLS_split_tile),$(MAG_DIR)/$(cell).mag)
$(MAG_DIR)/nand2_chain.mag: $(foreach cell,$(SUBCELLS_nand2_chain),$(MAG_DIR)/$(cell).mag)
$(MAG_DIR)/row32.mag: $(foreach cell,$(SUBCELLS_row32),$(MAG_DIR)/$(cell).mag)
$(MAG_DIR)/driver_row.mag: $(foreach cell,$(SUBCELLS_driver_row),$(MAG_DIR)/$(cell).mag) \
        designs/rowdec6_$(KIT).tcl
$(MAG_DIR)/rowdec6.mag: $(foreach cell,$(SUBCELLS_rowdec6),$(MAG_DIR)/$(cell).mag) \
        designs/rowdec6_$(KIT).tcl tcl/hullpath/logic.tcl
$(MAG_DIR)/rowdec6_array.mag: $(foreach cell,$(SUBCELLS_rowdec6_array),$(MAG_DIR)/$(cell).mag)
$(foreach cell,$(DRIVERS_$(KIT)),$(MAG_DIR)/$(cell).mag): \
    $(foreach cell,$(SUBCELLS_wldrv),$(MAG_DIR)/$(cell).mag)
$(foreach cell,$(PREDECS_$(KIT)),$(MAG_DIR)/$(cell).mag): \
    $(foreach cell,$(GATES_$(KIT)),$(MAG_DIR)/$(cell).mag)
$(foreach gate,$(GATES_$(KIT)),$(eval $(MAG_DIR)/$(gate)_stack.mag: $(MAG_DIR)/$(gate).mag))

# ---------------------------------------------------------------- parallel

# Builds the layout again on a clean tree with eight jobs, however many
# cores there are, and compares it with the serial build. Eight Magic
# runs at once on two cores still meet on shared subcells.
SERIAL_DIR = build/$(KIT)/serial

parallel: deps layout
	@rm -rf $(SERIAL_DIR)
	@mkdir -p $(SERIAL_DIR)
	@mv $(MAG_DIR) $(NET_DIR) $(SERIAL_DIR)/
	@rm -rf $(LOG_DIR)
	@$(MAKE) --no-print-directory -j8 layout KIT=$(KIT)
	@$(MAKE) --no-print-directory compare KIT=$(KIT) FIRST=$(SERIAL_DIR) SECOND=build/$(KIT)

# Compares two builds of the kit's cells, FIRST and SECOND, each holding
# mag/ and cells/. Magic writes a new timestamp on every save, so lines
# of timestamps alone may differ.
compare:
	@for cell in $(CELLS_$(KIT)); do \
	    for folder in "$(FIRST)" "$(SECOND)"; do \
	        test -s "$$folder/mag/$$cell.mag" || { echo "compare: no $$folder/mag/$$cell.mag"; exit 1; }; \
	    done; \
	done
	@for cell in $(TYPED_$(KIT)); do \
	    for folder in "$(FIRST)" "$(SECOND)"; do \
	        test -s "$$folder/cells/$$cell.spice" || { echo "compare: no $$folder/cells/$$cell.spice"; exit 1; }; \
	    done; \
	done
	@diff -r -I '^timestamp ' "$(FIRST)/mag" "$(SECOND)/mag" \
	    || { echo "compare: the layouts in $(FIRST) and $(SECOND) differ"; exit 1; }
	@diff -r "$(FIRST)/cells" "$(SECOND)/cells" \
	    || { echo "compare: the schematics in $(FIRST) and $(SECOND) differ"; exit 1; }
	@echo "compare: $(words $(CELLS_$(KIT))) cells and $(words $(TYPED_$(KIT))) schematics agree"

# ---------------------------------------------------------------- extraction

# One extraction serves the tests, the memory run and both bench targets,
# so that a parallel make never starts two sign-off runs in the same
# folder or writes one netlist twice at once. A failed extraction leaves
# no netlist that make would take as built.
EXTRACT_DIR      = build/extracted
EXTRACTED_sky130 = inv16 $(DRIVERS_sky130) $(PREDECS_sky130) rowdec6
EXTRACTED_NETS   = $(foreach cell,$(EXTRACTED_$(KIT)),$(EXTRACT_DIR)/$(cell).spice)

$(EXTRACTED_NETS) &: $(CELL_MAGS) $(CELL_NETS) signoff/rowdec6_$(KIT).toml \
        $(wildcard cells/$(KIT)/*.spice)
	signoff extract signoff/rowdec6_$(KIT).toml $(EXTRACTED_$(KIT)) \
	    || { rm -f $(EXTRACTED_NETS); exit 1; }

# ---------------------------------------------------------------- tests

test: deps layout $(EXTRACTED_NETS)
	tclsh tests/all.tcl

# ---------------------------------------------------------------- sign-off

signoff: deps layout
	signoff run signoff/rowdec6_$(KIT).toml -j $(SIGNOFF_JOBS)

clean:
	rm -rf build

# ---------------------------------------------------------------- memory

# One ngspice run of the extracted inv16, for the peak memory in the CI
# time report. ngbehavior must be set before the deck is read, so it goes
# in the run folder's .spiceinit.
MEMORY_DIR = build/$(KIT)/memory

memory: deps layout $(EXTRACTED_NETS)
	@mkdir -p $(MEMORY_DIR)
	@echo "set ngbehavior=hsa" > $(MEMORY_DIR)/.spiceinit
	@printf '%s\n' "* inv16 step, models and extracted cell" \
	    ".lib $(PDK_ROOT)/$(PDK_$(KIT))/libs.tech/combined/sky130.lib.spice tt" \
	    ".include $(CURDIR)/build/extracted/inv16.spice" \
	    ".include $(CURDIR)/benches/$(KIT)/inv16_step.sp" > $(MEMORY_DIR)/run.sp
	@cd $(MEMORY_DIR) && /usr/bin/time -o time.txt -f "peak_kb = %M\nwall_s = %e" \
	    ngspice -b run.sp >run.log 2>&1 \
	    || { tail -5 $(MEMORY_DIR)/run.log; echo "memory: ngspice failed"; exit 1; }
	@for name in fall_ps rise_ps; do \
	    grep -Eq "^$$name = [0-9.e+-]+$$" $(MEMORY_DIR)/run.log \
	        || { echo "memory: no $$name in $(MEMORY_DIR)/run.log"; exit 1; }; \
	done
	@grep -hE "^(fall_ps|rise_ps) = " $(MEMORY_DIR)/run.log
	@cat $(MEMORY_DIR)/time.txt

# ---------------------------------------------------------------- benches

# The word-line drivers and the predecoders on the extracted cells at the
# kit's corners, and once outside CI at the corner crossings.
benches: deps layout $(EXTRACTED_NETS)
	tclsh benches/$(KIT)/wldrv.tcl $(DRIVERS_$(KIT))
	tclsh benches/$(KIT)/predec.tcl $(PREDECS_$(KIT))

crossings: deps layout $(EXTRACTED_NETS)
	tclsh benches/$(KIT)/wldrv.tcl --crossings $(DRIVERS_$(KIT))
	tclsh benches/$(KIT)/predec.tcl --crossings $(PREDECS_$(KIT))

# Every address code on each extracted predecoder, and every address of
# the extracted decoder with its word lines loaded, at the typical corner.
logic: deps layout $(EXTRACTED_NETS)
	tclsh benches/$(KIT)/predec_logic.tcl $(PREDECS_$(KIT))
	tclsh benches/$(KIT)/rowdec6_logic.tcl $(EXTRACT_DIR)/rowdec6.spice
