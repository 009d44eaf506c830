# iwafe build, main job and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := iwafe_bias iwafe_lna iwafe_mixer iwafe_ifbuf
# The quadrature pair's own leaves, not drawn yet
IQ_CELLS := iwafe_iqmix iwafe_div
NETLISTS := $(CELLS:%=build/%.spice) $(IQ_CELLS:%=build/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(CELLS:%=build/layout/%.gds) build/layout/iwafe_core.gds

# The layout scripts call KLayout's Python to add layers that Magic leaves out
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

.PHONY: all netlists layouts model conv check test signoff review-runs crossings clean

all: conv

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build $*.sch
	@test -s $@

layouts: $(LAYOUTS) build/iwafe_core.spice

# The core as LVS sees it: the hand-written level without its wire estimates
build/iwafe_core.spice: netlist/iwafe_core.spice
	@mkdir -p build
	grep -v '^xwire_' $< >$@

# Each layout script runs from the project root and writes build/layout/NAME.mag and NAME.gds
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@

# The core reads the leaves' .mag files
build/layout/iwafe_core.gds: $(CELLS:%=build/layout/%.gds)

# The Verilog-A model, compiled by OpenVAF
model: build/iwafe.osdi

build/iwafe.osdi: model/iwafe.va
	@mkdir -p build
	openvaf $< -o $@

# Main job: the front end at typical, then its table of results
conv: netlists layouts model
	signoff sim signoff/iwafe.toml conv --corner tt
	@cat build/signoff/iwafe.sim.conv/spec/table.md

# Review runs outside CI: the tail share at slow and the interstage step-up at every corner
# The tail share reads the current in Ct's series resistor, a device that extraction renames, so it runs on the schematic
review-runs: netlists layouts model
	signoff sim signoff/iwafe.toml tail --corner slow --schematic
	signoff sim signoff/iwafe.toml lna --corner tt,slow,cold,fast

# Each block's shortest benches at the crossings of the specification's ranges, outside CI, the pair's too
crossings: netlists layouts model
	signoff sim runs/crossings.toml stab s11 nf conv margins --samples 0 --corner ss_hot_low_wcs,ff_hot_low_bcs,ff_cold_high_bcs
	signoff sim runs/crossings.toml lo_iq margins_iq s11_iq nf_iq conv_iq --samples 0 --corner ss_hot_low_wcs,ff_hot_low_bcs,ff_cold_high_bcs

test:
	tclsh tests/all.tcl

signoff: netlists layouts model
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build

# Long sweeps on the front end with its extracted leaves, run by hand at tt and slow.
# Each writes its table to doc/data, failed points included, so a failed signoff sim does not stop the target.
SWEEP_CORNERS := tt,slow

.PHONY: lo-sweep compression two-tone band divider-range shares plots

lo-sweep: netlists layouts model
	-signoff sim runs/sweeps.toml lo_sweep --corner $(SWEEP_CORNERS) --samples 0
	tclsh benches/sweep_collect.tcl lo_sweep $(SWEEP_CORNERS)

compression: netlists layouts model
	-signoff sim runs/sweeps.toml compression --corner $(SWEEP_CORNERS) --samples 0
	tclsh benches/sweep_collect.tcl compression $(SWEEP_CORNERS)

two-tone: netlists layouts model
	-signoff sim runs/sweeps.toml two_tone --corner $(SWEEP_CORNERS) --samples 0
	tclsh benches/sweep_collect.tcl two_tone $(SWEEP_CORNERS)
	-signoff sim signoff/iwafe.toml model --corner $(SWEEP_CORNERS) --samples 0
	tclsh benches/sweep_collect.tcl model $(SWEEP_CORNERS)

band: netlists layouts model
	-signoff sim runs/sweeps.toml band --corner $(SWEEP_CORNERS) --samples 0
	tclsh benches/sweep_collect.tcl band $(SWEEP_CORNERS)

# Shares of the pair's IF phase error by device group, 12 samples at tt and cold, schematic leaves
shares: netlists layouts model
	-signoff sim runs/shares.toml shares --corner tt,cold --samples 12 --schematic
	tclsh benches/shares_collect.tcl tt,cold

divider-range: netlists layouts model
	-signoff sim runs/sweeps.toml divider --corner $(SWEEP_CORNERS) --samples 0
	tclsh benches/sweep_collect.tcl divider $(SWEEP_CORNERS)

plots:
	command -v gnuplot >/dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	tclsh tcl/plots.tcl
