# iwafe build, main job and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := iwafe_bias iwafe_lna iwafe_mixer iwafe_ifbuf
GENERATED := iwafe_bias iwafe_mixer iwafe_ifbuf
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists schematics conv check test signoff clean

all: conv

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/%.spice: cells/%.sch
	@mkdir -p build $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build $*.sch
	@test -s $@

# The generated schematics are committed, so this runs only when a device list changes
schematics:
	for cell in $(GENERATED); do tclsh cells/schematic.tcl cells/$$cell.cell cells/$$cell.sch || exit 1; done

# Main job: the front end at typical, then its table of results
conv: netlists
	signoff sim signoff/iwafe.toml conv --corner tt
	@cat build/signoff/iwafe.sim.conv/spec/table.md

test:
	tclsh tests/all.tcl

signoff: netlists
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
