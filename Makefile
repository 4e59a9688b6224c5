# ============================================================================
# Makefile -- build, tests and sign-off of the volgmlp macro
# ============================================================================

CELLS   := gm_cell cmfb cap_bank cap_bridge range_driver bias agnd_buffer \
           dac vgp_buffer vgn_buffer out_buffer
CONFIG  := signoff/volgmlp.toml
PYTHON  ?= python3
CORNERS := tt ss_cold ff_hot

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist ladder test signoff check main blocks crossings overload steps \
        supply_sweep clean

all: netlist build/ladder.param build/dac.sch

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

ladder: design/ladder.dat scripts/ladder.tcl
	tclsh scripts/ladder.tcl design/ladder.dat netlist/ladder.param

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests
	tclsh tests/all.tcl

# Every configuration in signoff/ is run whole; the last line of each run
# is its verdict.
signoff: all
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# ----------------------------------------------------------------------------
# Typical-corner runs of the main function
# ----------------------------------------------------------------------------
main: all
	signoff sim $(CONFIG) trim --corner tt
	signoff sim $(CONFIG) reject --corner tt

# ----------------------------------------------------------------------------
# Block benches at the three corners, outside sign-off
# ----------------------------------------------------------------------------
BLOCK_BENCHES := gm_cell banks cmfb_match bias_check agnd_check outbuf_check \
                 dac_step vg_check

blocks: all
	mkdir -p build/blocks
	for corner in $(CORNERS); do \
	  for bench in $(BLOCK_BENCHES); do \
	    signoff sim benches/blocks.toml $$bench --corner $$corner \
	      --out build/blocks/$$bench.$$corner | tee build/blocks/$$bench.$$corner.txt \
	      || exit 1; \
	  done; \
	done
	signoff sim benches/blocks.toml cmfb_match --corner tt --samples 30 \
	  --out build/blocks/cmfb_match.mismatch | tee build/blocks/cmfb_match.mismatch.txt
	signoff sim benches/blocks.toml outbuf_offset --corner tt --samples 30 \
	  --out build/blocks/outbuf_offset.mismatch | tee build/blocks/outbuf_offset.mismatch.txt

# ----------------------------------------------------------------------------
# Crossings at 125 C, outside sign-off
# ----------------------------------------------------------------------------
crossings: all
	signoff run benches/crossings.toml --out build/crossings | tee build/crossings.txt

# ----------------------------------------------------------------------------
# Input common mode 0.3 V off AGND, outside sign-off
# ----------------------------------------------------------------------------
overload: all
	signoff sim benches/overload.toml overload --corner tt -j 2 \
	  --out build/overload > build/overload.txt 2>&1; \
	  status=$$?; cat build/overload.txt; exit $$status

# ----------------------------------------------------------------------------
# Range, trim and input steps at tt, outside sign-off
# ----------------------------------------------------------------------------
steps: all
	signoff sim benches/steps.toml range_flip trim_one trim_large input_step \
	  --corner tt --at range=0,1 -j 2 \
	  --out build/steps > build/steps.txt 2>&1; \
	  status=$$?; cat build/steps.txt; exit $$status

# ----------------------------------------------------------------------------
# Lowest supply per process and temperature, outside sign-off
# ----------------------------------------------------------------------------
# One case alone: make supply_sweep SWEEP_CASES=tt:-40
supply_sweep: all
	tclsh scripts/supply_sweep.tcl build/supply_sweep $(SWEEP_CASES)

clean:
	rm -rf build
