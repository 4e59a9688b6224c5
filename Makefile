# ============================================================================
# Makefile -- build, tests and sign-off of the volgmlp macro
# ============================================================================

CELLS   := gm_cell cmfb cap_bank cap_bridge range_driver bias agnd_buffer \
           dac vgp_buffer vgn_buffer out_buffer
CONFIG  := signoff/volgmlp.toml
CORNERS := tt ss_cold ff_hot

# xschem's and KLayout's kit scripts pick their kit by PDK, which the
# machine may set to another kit.
export PDK := ihp-sg13g2

# The tests run in a virtual environment of their own unless PYTHON names
# another interpreter.
VENV        := build/venv
PYTHON      ?= $(VENV)/bin/python
BASE_PYTHON ?= python3
PACKAGES    := numpy==2.4.6 scipy==1.17.1 pytest==9.2.0 matplotlib==3.11.2

NETLISTS    := $(CELLS:%=build/xschem/%.spice)
MODEL_BENCH := build/model_bench/bench

.PHONY: all tools netlist ladder test signoff check main blocks crossings layout core-klayout-lvs \
        core-wells core-wiring kit-rules model trim-table plots passband overload steps startup-latch \
        supply_sweep clean supply-ripple

all: netlist build/ladder.param build/dac.sch $(MODEL_BENCH)

# Versions of the tools and the kit; stops on a missing one
tools:
	PYTHON_EXE=$(PYTHON_EXE) bash scripts/tools.sh

# ----------------------------------------------------------------------------
# Generated views
# ----------------------------------------------------------------------------
netlist: $(NETLISTS)

build/xschem/%.spice: cells/%.sch cells/%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl build/xschem $*

build/xschem/cmfb.spice: cells/gm_cell.sym

# The committed netlist/ladder.param must equal this one ([[rebuilt]]).
build/ladder.param: design/ladder.dat scripts/ladder.tcl
	mkdir -p build
	tclsh scripts/ladder.tcl design/ladder.dat $@

# The committed cells/dac.sch must equal this one ([[rebuilt]]).
build/dac.sch: cells/dac.tcl
	mkdir -p build
	tclsh cells/dac.tcl $@

# The model's Verilator bench, built once for every model run, which
# passes its own parameter file with +volgmlp_parameters. Only the binary
# is kept, since the compiler's headers take 140 MB. At -O2 the bench runs
# in half the time of Verilator's default -Os and prints the same lines.
$(MODEL_BENCH): model/volgmlp.sv model/volgmlp_bench.sv Makefile
	rm -rf build/model_bench
	mkdir -p build/model_bench
	verilator --binary --timing -Wall --no-sched-zero-delay --top-module volgmlp_bench \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
	  -Mdir build/model_bench/objects -o bench model/volgmlp.sv model/volgmlp_bench.sv \
	  > build/model_bench/verilator.log 2>&1 || { cat build/model_bench/verilator.log; exit 1; }
	mv build/model_bench/objects/bench $@
	rm -rf build/model_bench/objects

# ----------------------------------------------------------------------------
# Drawn core: layout and its LVS netlist
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_SOURCES := netlist/ladder.param netlist/volgmlp_core.spice scripts/spice.tcl \
                build/xschem/gm_cell.spice build/xschem/cmfb.spice \
                build/xschem/cap_bank.spice build/xschem/cap_bridge.spice

layout: build/gds/volgmlp_core.gds build/lvs/volgmlp_core.spice

build/gds/volgmlp_core.gds: layout/volgmlp_core.tcl $(CORE_SOURCES)
	rm -rf build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/volgmlp_core.tcl </dev/null
	test -s $@

build/lvs/volgmlp_core.spice: scripts/core_lvs.tcl $(CORE_SOURCES)
	tclsh scripts/core_lvs.tcl $@

# Stand-ins for what signoff cannot check: the kit's KLayout LVS against
# the schematic with its isolboxes, and the core bench at tt on Magic's
# extraction plus one isolbox per drawn well.
KLAYOUT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
PYTHON_EXE  ?= python3

build/lvs_wells/volgmlp_core.spice: scripts/core_lvs.tcl $(CORE_SOURCES)
	tclsh scripts/core_lvs.tcl $@ wells

core-klayout-lvs: layout build/lvs_wells/volgmlp_core.spice
	rm -rf build/klayout_lvs
	$(PYTHON_EXE) $(KLAYOUT_LVS) --layout=build/gds/volgmlp_core.gds \
	  --netlist=build/lvs_wells/volgmlp_core.spice --topcell=volgmlp_core \
	  --run_dir=build/klayout_lvs
	# The kit's script exits 0 on a mismatch, so its verdict line is read.
	grep -q "Congratulations! Netlists match." build/klayout_lvs/volgmlp_core.log

build/wells/volgmlp_core.spice: build/gds/volgmlp_core.gds build/lvs/volgmlp_core.spice \
                                scripts/core_wells.tcl
	signoff extract signoff/volgmlp_core.toml volgmlp_core
	tclsh scripts/core_wells.tcl build/extracted/volgmlp_core.spice \
	  build/layout/wells.txt $@

core-wells: build/wells/volgmlp_core.spice
	tclsh benches/core_wells.tcl build/wells/volgmlp_core.spice build/wells

# Kit rules LU.b, M1.e, Mn.e, Mn.f and TM2.bR on the flat core
kit-rules: build/gds/volgmlp_core.gds
	$(PYTHON_EXE) scripts/kit_rules.py build/gds/volgmlp_core.gds volgmlp_core

# Wiring capacitance of the extracted core by state: ground per node,
# couplings between states, P against N
core-wiring: layout
	signoff extract signoff/volgmlp_core.toml volgmlp_core
	tclsh scripts/wiring.tcl build/extracted/volgmlp_core.spice | tee build/wiring.txt

ladder: design/ladder.dat scripts/ladder.tcl
	tclsh scripts/ladder.tcl design/ladder.dat netlist/ladder.param

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# pip keeps its cache under build/, so the set-up works with an empty HOME.
# The environment is rebuilt whenever the Makefile, and so PACKAGES, changes.
$(VENV)/installed: Makefile
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	PIP_CACHE_DIR=$(CURDIR)/build/pip-cache $(VENV)/bin/python -m pip install -q \
	  --disable-pip-version-check $(PACKAGES)
	touch $@

test: all $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) -m pytest -q tests
	tclsh tests/all.tcl

# Every configuration in signoff/ is run whole; the last line of each run
# is its verdict, and the line after it the run's CPU time.
signoff: tools all layout build/wells/volgmlp_core.spice
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  bash scripts/cpu_time.sh "signoff run $$config" signoff run $$config || exit 1; \
	done

check: tools test kit-rules signoff

# ----------------------------------------------------------------------------
# Typical-corner runs of the main function
# ----------------------------------------------------------------------------
# Four runs, each printed as it ends, then the rows
main: tools all layout
	@echo "main: trim and rejection at tt in ranges 0 and 1, four runs of about a minute to three"
	signoff sim benches/main.toml trim reject -j 4 --out build/main

# ----------------------------------------------------------------------------
# Model from block runs at the three corners, with its transistor comparison
# ----------------------------------------------------------------------------
model: all layout
	mkdir -p build/model
	git rev-parse --short HEAD > build/model/commit.txt
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --at range=0,1 -j 2 \
	    --out build/model/$$corner | tee build/model/$$corner.txt || exit 1; \
	done

# Model trim codes from -40 to 125 C at ss, tt and ff, each with the
# transistor cutoff at the model's code
TABLE_CORNERS := tt_m40 tt_0 tt_27 tt_85 tt_125 ss_m40 ss_0 ss_27 ss_85 ss_125 \
                 ff_m40 ff_0 ff_27 ff_85 ff_125

trim-table: all layout
	mkdir -p build/trim_table
	git rev-parse --short HEAD > build/trim_table/commit.txt
	for corner in $(TABLE_CORNERS); do \
	  signoff sim benches/trim_table.toml model --corner $$corner --at range=0,1 -j 2 \
	    --out build/trim_table/$$corner | tee build/trim_table/$$corner.txt || exit 1; \
	done

# Datasheet plots from the model runs above (make model)
plots: $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)
	$(PYTHON) scripts/plot_datasheet.py build/model doc

# Passband detail from the trim runs of a finished signoff run
PASSBAND_RUN ?= build/signoff/volgmlp

passband: $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)
	$(PYTHON) scripts/plot_passband.py $(PASSBAND_RUN) doc/passband.png

# ----------------------------------------------------------------------------
# Block benches at the three corners, outside sign-off
# ----------------------------------------------------------------------------
BLOCK_BENCHES := gm_cell banks cmfb_match bias_check agnd_check outbuf_check \
                 dac_step vg_check

blocks: all
	mkdir -p build/blocks
	for corner in $(CORNERS); do \
	  for bench in $(BLOCK_BENCHES); do \
	    signoff sim benches/blocks.toml $$bench --corner $$corner -j 2 \
	      --out build/blocks/$$bench.$$corner | tee build/blocks/$$bench.$$corner.txt \
	      || exit 1; \
	  done; \
	done
	signoff sim benches/blocks.toml cmfb_match --corner tt --samples 30 \
	  --out build/blocks/cmfb_match.mismatch | tee build/blocks/cmfb_match.mismatch.txt
	signoff sim benches/blocks.toml outbuf_offset --corner tt --samples 30 \
	  --out build/blocks/outbuf_offset.mismatch | tee build/blocks/outbuf_offset.mismatch.txt

# ----------------------------------------------------------------------------
# Block benches where process, supply and passives cross, outside sign-off
# ----------------------------------------------------------------------------
CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs dac_top dac_bottom

crossings: all
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $(BLOCK_BENCHES) --corner $$corner -j 2 \
	    --out build/crossings/$$corner | tee build/crossings/$$corner.txt || exit 1; \
	  signoff sim benches/crossings.toml trim --corner $$corner --at range=0 -j 2 \
	    --out build/crossings/trim.$$corner | tee build/crossings/trim.$$corner.txt || exit 1; \
	done

# ----------------------------------------------------------------------------
# Input common mode 0.3 V off AGND, outside sign-off
# ----------------------------------------------------------------------------
overload: all layout
	signoff sim benches/overload.toml overload --corner tt -j 2 \
	  --out build/overload > build/overload.txt 2>&1; \
	  status=$$?; cat build/overload.txt; exit $$status

# ----------------------------------------------------------------------------
# Range, trim and input steps at tt, outside sign-off
# ----------------------------------------------------------------------------
steps: all layout
	signoff sim benches/steps.toml range_flip trim_one trim_large input_step \
	  --corner tt --at range=0,1 -j 2 \
	  --out build/steps > build/steps.txt 2>&1; \
	  status=$$?; cat build/steps.txt; exit $$status

# ----------------------------------------------------------------------------
# Start-up bench against a latched core, outside sign-off
# ----------------------------------------------------------------------------
# The planted bug is applied to a copy of the tracked files. The schematic
# core is simulated, since the layout script has tracks for each CMFB's own
# sense pair only and stops on this netlist. The bench must read the
# start-up as not settled because a state pair's common mode has left AGND.
LATCH_DIR := build/startup_latch

startup-latch:
	rm -rf $(LATCH_DIR)
	mkdir -p $(LATCH_DIR)/copy
	git ls-files | tar -cf - -T - | tar -xf - -C $(LATCH_DIR)/copy
	cd $(LATCH_DIR)/copy && patch -p1 < tests/faults/cmfb_wrong_pair.patch && \
	  $(MAKE) all build/lvs/volgmlp_core.spice
	cd $(LATCH_DIR)/copy && signoff sim signoff/volgmlp.toml startup --corner tt --at range=0 \
	  --schematic -j 1 --out build/run > ../startup_latch.txt 2>&1; \
	  cat ../startup_latch.txt
	grep -q "row startup, missed" $(LATCH_DIR)/startup_latch.txt
	grep "wrong final state" $(LATCH_DIR)/copy/build/run/spec/startup/*/run.log
	grep -q -E "(V1|I2|V3|I4|V5) common mode" $(LATCH_DIR)/copy/build/run/spec/startup/*/run.log

# ----------------------------------------------------------------------------
# Lowest supply per process and temperature, outside sign-off
# ----------------------------------------------------------------------------
# One case alone: make supply_sweep SWEEP_CASES=tt:-40 SWEEP_DIR=build/sweep_tt
SWEEP_DIR ?= build/supply_sweep

supply_sweep: all layout
	tclsh scripts/supply_sweep.tcl $(SWEEP_DIR) $(SWEEP_CASES)

# ----------------------------------------------------------------------------
# Supply ripple at 2 fc, nominal and with mismatch, outside sign-off
# ----------------------------------------------------------------------------
# Each case is corner:range:code, at the code that the trim bench finds
# there, since the trim search would cost more than the AC runs.
supply-ripple: all layout
	rm -rf build/supply_ripple
	mkdir -p build/supply_ripple
	git rev-parse --short HEAD > build/supply_ripple/commit.txt
	status=0; \
	for case in tt:0:28 tt:1:28 ss_cold:0:63 ss_cold:1:63 ff_hot:0:45 ff_hot:1:44; do \
	  set -- $$(echo $$case | tr : ' '); \
	  for samples in 0 10; do \
	    signoff sim benches/supply_ripple.toml supply_ripple --corner $$1 \
	      --at range=$$2 --at code=$$3 --samples $$samples -j 2 \
	      --out build/supply_ripple/$$1.$$2.$$samples \
	      >> build/supply_ripple/results.txt 2>&1 || status=$$?; \
	    [ $$status -eq 0 ] || break 2; \
	  done; \
	done; \
	cat build/supply_ripple/results.txt; exit $$status

clean:
	rm -rf build
