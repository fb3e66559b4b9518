# ============================================================================
# Makefile : omvote views, benches and sign-off
# ============================================================================

SHELL  := /bin/bash

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

# Every step runs the venv under build/, which make writes before anything
# else through the included stamp, so a fresh clone needs no set-up of its own.
# Tools that call python3 themselves (signoff's post commands) find the venv
# first on PATH.
SYSTEM_PYTHON := $(shell command -v python3)
VENV          := $(CURDIR)/build/venv
PYTHON        := $(VENV)/bin/python
export PATH   := $(VENV)/bin:$(PATH)

ifeq ($(filter clean,$(MAKECMDGOALS)),)
include build/venv/omvote.mk
endif

build/venv/omvote.mk: pyproject.toml
	$(SYSTEM_PYTHON) -m venv --system-site-packages build/venv
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e .
	@echo "# $@ : stamp of the venv, written by make" > $@

# This machine sets PDK to another kit, and the kit's .spiceinit and
# xschemrc resolve their paths through it, so every step gets its own.
export PDK                := ihp-sg13g2
export KLAYOUT_PATH       := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PYTHONPATH := $(CURDIR)
export PYTHONPATH         := $(CURDIR)

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

# CML_OUTPUTS holds the blocks with Y and Y_N outputs, and PROBE_CELLS the
# blocks that the routed probe places (omvote/platform.py's BLOCKS).
ROW_CELLS   := om_tap om_fill_1 om_tiehi om_tielo om_inv_1 om_buf_2 om_maj3_1 om_dfrbp_1
CML_CELLS   := om_cmos2cml om_cmlmaj3_eds om_cmlmaj3_bdd om_cmlbias
CML_OUTPUTS := om_cmos2cml om_cmlmaj3_eds om_cmlmaj3_bdd
PROBE_CELLS := om_cmos2cml om_cmlmaj3_eds
SCH_CELLS   := om_cmlmaj3_bdd_shared
CHAR_CELLS  := om_tiehi om_tielo om_inv_1 om_buf_2 om_maj3_1 om_dfrbp_1
CORNERS     := typ_3p30V_25C slow_3p00V_125C
VIEW_SRC    := omvote/template.py omvote/draw.py omvote/sizing.py
CHAR_SRC    := $(filter-out omvote/char/sta.py,$(wildcard omvote/char/*.py)) omvote/corners.py omvote/ngspice.py omvote/lef.py \
               omvote/cml/__init__.py
CML_SRC     := $(wildcard omvote/cml/*.py) omvote/corners.py omvote/ngspice.py

GDS       := $(ROW_CELLS:%=build/gds/%.gds)
NETLIST   := $(ROW_CELLS:%=build/netlist/%.spice)
CML_GDS   := $(CML_CELLS:%=build/gds/%.gds)
CML_NET   := $(CML_CELLS:%=build/netlist/%.spice)
CML_EXT   := $(CML_CELLS:%=build/extracted/%.spice)
SCH_NET   := $(SCH_CELLS:%=build/netlist/%.spice)
CML_BENCH := bench/dc_eds.sp bench/tran_eds.sp bench/op_eds.sp bench/load_eds.sp
BDD_BENCH := bench/dc_bdd.sp bench/tran_bdd.sp bench/op_bdd.sp bench/load_eds.sp
BIAS_BENCH := bench/dc_bias.sp bench/tran_bias.sp
ROW_LEF   := $(ROW_CELLS:%=build/lef/%.lef)
LEF       := $(ROW_LEF) build/lef/omvote_site.lef $(CML_CELLS:%=build/lef/%.lef)
EXTRACTED := $(CHAR_CELLS:%=build/extracted/%.spice)
LIB       := $(CORNERS:%=build/lib/omvote_%.lib)
VERILOG   := $(ROW_CELLS:%=build/verilog/%.v)

.PHONY: all gds netlist lef extract extract-cml cml-wiring cml-abut cml-picture cml-path lib lib-arcs verilog views platform block block-picture vm maj3-delay buf-size tap-pitch \
        review-pair cml-report test pytest signoff pending lvs-klayout release clean

all: lef lib verilog block build/reports/inv_vm.md build/reports/maj3_delay.md build/reports/buf_size.md build/reports/tap_pitch.txt review-pair \
     build/reports/cml_eds.md build/reports/cml_bdd.md build/reports/cml_bias.md build/reports/cml_wiring.md \
     build/reports/cml_abut.txt build/reports/cml_path.md

gds: $(GDS) $(CML_GDS)
netlist: $(NETLIST) $(CML_NET) $(SCH_NET)
lef: $(LEF)

# ----------------------------------------------------------------------------
# Layout, netlist, abstract
# ----------------------------------------------------------------------------

# The kit's PCell library writes and deletes a fixed file name in the
# temporary folder as it loads, so every klayout process gets its own.
build/gds/%.gds: layout/%.py $(VIEW_SRC)
	@mkdir -p $(@D)
	rm -rf build/run/gds/$* && mkdir -p build/run/gds/$*/tmp && \
	TMPDIR=$(CURDIR)/build/run/gds/$*/tmp klayout -zz -r $< -rd out=$@ > build/gds/$*.out 2>&1 \
	    || { cat build/gds/$*.out; exit 1; }
	@test -s $@ || { echo "no layout written for $*"; exit 1; }

$(CML_GDS): omvote/cmldraw.py

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc omvote/netlist.py
	$(PYTHON) -m omvote.netlist $*

build/lef/%.lef: build/gds/%.gds build/netlist/%.spice omvote/lef.py
	$(PYTHON) -m omvote.lef --out build/lef $*

# antenna areas of the signal pins come from the extracted layout
$(CHAR_CELLS:%=build/lef/%.lef) $(CML_CELLS:%=build/lef/%.lef): build/lef/%.lef: build/extracted/%.spice

build/lef/omvote_site.lef: omvote/template.py omvote/lef.py
	$(PYTHON) -m omvote.lef --out build/lef --site

# ----------------------------------------------------------------------------
# Extraction, characterisation and models
# ----------------------------------------------------------------------------

extract: $(EXTRACTED)
extract-cml: $(CML_EXT)
lib: $(LIB)
verilog: $(VERILOG)

# signoff's extraction, the netlist that its arcs check simulates again
$(EXTRACTED) &: $(CHAR_CELLS:%=build/gds/%.gds) $(CHAR_CELLS:%=build/netlist/%.spice)
	signoff extract signoff/omvote.toml $(CHAR_CELLS)

$(CML_EXT) &: $(CML_GDS) $(CML_NET)
	signoff extract signoff/omvote.toml $(CML_CELLS)

# the current-mode blocks enter with their area, pin directions and the
# capacitance of their CMOS inputs, simulated on their extracted netlists
$(LIB) &: $(EXTRACTED) $(ROW_LEF) $(CML_CELLS:%=build/lef/%.lef) $(CML_NET) build/extracted/om_cmos2cml.spice \
        build/extracted/om_cmlbias.spice $(CHAR_SRC) signoff/omvote.limits.toml
	$(PYTHON) -m omvote.char --out build/lib --record build/reports/char.md

# every arc that the Liberty writes must be one that OpenSTA builds
lib-arcs: $(LIB)
	$(PYTHON) -m omvote.char.sta $(LIB)

$(VERILOG) &: build/lib/omvote_typ_3p30V_25C.lib omvote/char/verilog.py omvote/char/cells.py
	$(PYTHON) -m omvote.char.verilog $< --out build/verilog

# committed views, renewed only on request
views: lef lib verilog
	cp $(LEF) lef/
	mkdir -p lib verilog
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

# om_tmr_top holds the TMR counter om_tmr_cnt4 and the EDS voting path
# om_cml_path as instances cnt and path, flattened by Yosys alone with "_"
# between the names, so that the flow and signoff read plain identifiers.
BLOCK_RTL     := rtl/om_tmr_top.v rtl/om_tmr_cnt4.v rtl/om_cml_path.v
BLOCK_RESULTS := build/block/results/omvote/om_tmr_top/base
BLOCK_SRC     := build/rtl/om_tmr_top.v block/om_tmr_top.mk block/omvote_flow.mk block/om_tmr_top.sdc \
                 block/om_tmr_top.pins.tcl block/om_tmr_top.macros.tcl block/om_cml_path.macros.tcl block/final_reports.tcl
FLOW          := $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/om_tmr_top.mk \
                 WORK_HOME=$(CURDIR)/build/block OMVOTE_ROOT=$(CURDIR) NUM_CORES=$(shell nproc)

platform: build/platform/omvote/config.mk
build/platform/omvote/config.mk: $(ROW_LEF) build/lef/omvote_site.lef $(PROBE_CELLS:%=build/lef/%.lef) $(GDS) \
        $(PROBE_CELLS:%=build/gds/%.gds) $(LIB) omvote/platform.py omvote/lef.py omvote/template.py
	$(PYTHON) -m omvote.platform --out build/platform/omvote

build/rtl/om_tmr_top.v: $(BLOCK_RTL) $(wildcard verilog/om_*.v)
	@mkdir -p $(@D)
	yosys -q -l build/rtl/om_tmr_top.yosys.log -p "read_verilog -lib $(wildcard verilog/om_*.v); \
	    read_verilog $(BLOCK_RTL); hierarchy -check -top om_tmr_top; flatten -separator _; opt_clean -purge; \
	    write_verilog -noattr -noexpr $@.tmp"
	mv $@.tmp $@

# The flow's klayout loads the kit's PCell library, so it gets a TMPDIR too.
# The flow's own make runs one step at a time (-j1): under make -j it asks for
# 2_1_floorplan.sdc, which only the floorplan step writes, before that step has run.
block: build/reports/block.md build/reports/block_path.md
$(BLOCK_RESULTS)/6_final.gds: build/platform/omvote/config.mk $(BLOCK_SRC)
	rm -rf build/block && mkdir -p build/block/tmp
	start=$$(date +%s); TMPDIR=$(CURDIR)/build/block/tmp $(FLOW) finish > build/block/flow.log 2>&1 \
	    || { tail -40 build/block/flow.log; exit 1; }; \
	    echo "$$(( $$(date +%s) - start )) s" > build/block/flow_seconds.txt

# the counter's clock tree, buffers and reset path
build/reports/block.md: $(BLOCK_RESULTS)/6_final.gds omvote/block.py
	@mkdir -p $(@D)
	$(PYTHON) -m omvote.block > $@.tmp && mv $@.tmp $@ && cat $@

# the voting path's grid, rail vias and current-mode nets
build/reports/block_path.md: $(BLOCK_RESULTS)/6_final.gds omvote/cmlpath.py omvote/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m omvote.cmlpath > $@.tmp && mv $@.tmp $@ && cat $@

# committed picture, renewed only on request
block-picture: build/reports/block.md
	$(PYTHON) -m omvote.block --picture doc/block.png > /dev/null

# ----------------------------------------------------------------------------
# Routed probe of the EDS voting path
# ----------------------------------------------------------------------------

PATH_RESULTS := build/cml_path/results/omvote/om_cml_path/base
PATH_SRC     := rtl/om_cml_path.v block/om_cml_path.mk block/omvote_flow.mk block/om_cml_path.sdc \
                block/om_cml_path.macros.tcl block/om_cml_path.pins.tcl
PATH_FLOW    := $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/om_cml_path.mk \
                WORK_HOME=$(CURDIR)/build/cml_path OMVOTE_ROOT=$(CURDIR) NUM_CORES=$(shell nproc)

# three copies, three om_cmos2cml and om_cmlmaj3_eds placed and routed on their own
cml-path: build/reports/cml_path.md
$(PATH_RESULTS)/6_final.gds: build/platform/omvote/config.mk $(PATH_SRC)
	rm -rf build/cml_path && mkdir -p build/cml_path/tmp
	start=$$(date +%s); TMPDIR=$(CURDIR)/build/cml_path/tmp $(PATH_FLOW) finish > build/cml_path/flow.log 2>&1 \
	    || { tail -40 build/cml_path/flow.log; exit 1; }; \
	    echo "$$(( $$(date +%s) - start )) s" > build/cml_path/flow_seconds.txt

# signoff's routed check alone on the probe in place of the block; like every
# signoff run it empties build/signoff/omvote first
build/reports/cml_path_signoff.txt: $(PATH_RESULTS)/6_final.gds $(GDS) $(NETLIST) $(CML_GDS) $(CML_NET) $(LEF) $(LIB) $(VERILOG) \
        signoff/omvote.toml
	@mkdir -p $(@D)
	signoff run signoff/omvote.toml --only routed -v -D routed=$(PATH_RESULTS) > $@.tmp 2>&1 || { cat $@.tmp; exit 1; }
	mv $@.tmp $@

build/reports/cml_path.md: build/reports/cml_path_signoff.txt omvote/cmlpath.py omvote/lef.py
	$(PYTHON) -m omvote.cmlpath --design om_cml_path > $@.tmp && mv $@.tmp $@ && cat $@

# ----------------------------------------------------------------------------
# Benches and derivations
# ----------------------------------------------------------------------------

vm: build/reports/inv_vm.md
build/reports/inv_vm.md: bench/inv_vm.sp omvote/vm.py omvote/ngspice.py omvote/sizing.py
	@mkdir -p $(@D)
	$(PYTHON) -m omvote.vm > $@.tmp && mv $@.tmp $@ && cat $@

tap-pitch: build/reports/tap_pitch.txt
build/reports/tap_pitch.txt: omvote/tap.py omvote/template.py
	@mkdir -p $(@D)
	$(PYTHON) -m omvote.tap > $@.tmp && mv $@.tmp $@ && cat $@

maj3-delay: build/reports/maj3_delay.md
build/reports/maj3_delay.md: bench/maj3_delay.sp signoff/omvote.limits.toml \
        build/netlist/om_inv_1.spice build/netlist/om_maj3_1.spice \
        omvote/delay.py omvote/corners.py omvote/ngspice.py signoff/pending
	@mkdir -p $(@D)
	$(PYTHON) -m omvote.delay > $@.tmp && mv $@.tmp $@ && cat $@

buf-size: build/reports/buf_size.md
build/reports/buf_size.md: bench/buf_size.sp build/netlist/om_inv_1.spice omvote/bufsize.py omvote/delay.py \
        omvote/sizing.py omvote/corners.py omvote/ngspice.py
	@mkdir -p $(@D)
	$(PYTHON) -m omvote.bufsize > $@.tmp && mv $@.tmp $@ && cat $@

# one MCML pair under CMOS and MCML input levels and a both-low upset
review-pair:
	$(PYTHON) -m omvote.ngspice bench/review_cml_pair.sp build/run/review/pair/typ_3p30V_25C

# om_cmlmaj3_eds levels, stage low output, DC figures over the nominal range, wrong
# replicas, transient swing, extracted against schematic and swing against I_on x R_D
cml-report: build/reports/cml_eds.md build/reports/cml_bdd.md build/reports/cml_bias.md
build/reports/cml_eds.md: $(CML_NET) $(CML_EXT) $(CML_BENCH) $(CML_SRC) \
        signoff/omvote.limits.toml signoff/omvote.toml
	@mkdir -p $(@D)
	$(PYTHON) -m omvote.cml report eds > $@.tmp && mv $@.tmp $@ && cat $@

# om_cmlmaj3_bdd levels, DC figures with the shared-node case beside them, transient
# swing and delays over both backgrounds, extracted against xschem netlists, and
# swing against I_on x R_D
build/reports/cml_bdd.md: $(CML_NET) $(CML_EXT) $(SCH_NET) $(BDD_BENCH) $(CML_SRC) \
        signoff/omvote.limits.toml signoff/omvote.toml
	@mkdir -p $(@D)
	$(PYTHON) -m omvote.cml report bdd > $@.tmp && mv $@.tmp $@ && cat $@

# om_cmlbias tail current over IREF and the VBN step of sixteen paths
build/reports/cml_bias.md: $(CML_NET) $(BIAS_BENCH) $(CML_SRC) signoff/omvote.limits.toml
	@mkdir -p $(@D)
	$(PYTHON) -m omvote.cml report bias > $@.tmp && mv $@.tmp $@ && cat $@

# Y and Y_N wiring capacitance of the blocks with outputs
cml-wiring: build/reports/cml_wiring.md
build/reports/cml_wiring.md: $(CML_OUTPUTS:%=build/extracted/%.spice) omvote/wiring.py omvote/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m omvote.wiring > $@.tmp && mv $@.tmp $@ && cat $@

# blocks on the row grid among row cells and staggered beside each other, the kit's DRC
cml-abut: build/reports/cml_abut.txt
build/reports/cml_abut.txt: $(CML_GDS) $(foreach cell,om_tap om_inv_1 om_dfrbp_1 om_fill_1,build/gds/$(cell).gds) omvote/abut.py
	@mkdir -p $(@D)
	rm -rf build/run/abut
	$(PYTHON) -m omvote.abut --run build/run/abut > $@.tmp && mv $@.tmp $@ && cat $@

# committed picture of a stage beside a voter, renewed only on request
cml-picture: $(CML_GDS) omvote/abut.py omvote/block.py
	$(PYTHON) -m omvote.abut --run build/run/picture --picture doc/cml_blocks.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest signoff pending

# One pytest worker a core. Tests that read one shared run carry one
# xdist_group, and loadgroup gives each group to a single worker. Each of the
# two steps writes its wall time to build/reports/stages/, where .ci/run
# reads it for its stage table.
PYTEST_WORKERS ?= $(shell nproc)

pytest: lef lib verilog block $(CML_NET) $(SCH_NET)
	@mkdir -p build/reports/stages
	start=$$(date +%s); $(PYTHON) -m pytest -q -n $(PYTEST_WORKERS) --dist loadgroup tests; status=$$?; \
	    echo "$$(( $$(date +%s) - start ))" > build/reports/stages/pytest.txt; exit $$status

signoff: gds netlist lef lib verilog block
	@mkdir -p build/reports/stages
	start=$$(date +%s); signoff run signoff/omvote.toml -v; status=$$?; \
	    echo "$$(( $$(date +%s) - start ))" > build/reports/stages/signoff.txt; exit $$status

pending:
	@echo "signoff/pending (what is not met):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "  (empty)"

release:
	@if grep -v '^\s*#' signoff/pending | grep -q '[^[:space:]]'; then \
	    echo "release refused: signoff/pending holds rows"; exit 1; fi
	signoff run signoff/omvote.toml --release

# The kit's own LVS runner, for designers; its verdict is printed as it is.
lvs-klayout: gds netlist
	@status=0; for cell in $(ROW_CELLS); do \
	    rm -rf build/run/lvs-klayout/$$cell && mkdir -p build/run/lvs-klayout/$$cell/tmp; \
	    TMPDIR=$(CURDIR)/build/run/lvs-klayout/$$cell/tmp $(PYTHON) $(KLAYOUT_PATH)/tech/lvs/run_lvs.py --layout=build/gds/$$cell.gds \
	        --netlist=build/netlist/$$cell.spice --run_dir=build/run/lvs-klayout/$$cell \
	        --topcell=$$cell --run_mode=deep || status=1; \
	done; exit $$status

clean:
	rm -rf build
