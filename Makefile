#------------------------------------------------------------------------------
# Makefile   pacslew benches, tests and sign-off
#------------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
RUNS    := $(filter-out $(LIMITS),$(CONFIGS))

# benches that include generated stress lines
STRESS  := function ls out
STRESS_CTL := $(patsubst %,build/stress_%.ctl,$(STRESS))

.PHONY: all function test meas-test stress signoff clean FORCE

# whole circuit at the typical corner
all: function

function: stress layout
	$(SIGNOFF) sim signoff/pacslew.toml function --corner tt

test: meas-test stress signoff

meas-test:
	tclsh tests/run_meas.tcl
	tclsh tests/run_stress_gen.tcl

# stress lines, one file a bench, from the block netlists
# Always rewritten, because a planted fault's patch may leave the netlist
# older than a copied build. A block that signoff/pacslew.toml simulates from
# its flat extraction (a [[cell]] with a layout) has its inner nets named as
# the extraction names them.
EXTRACTED := $(shell sed -n '/^\[\[cell\]\]/{n;s/^name *= *"\(.*\)"/\1/p}' signoff/pacslew.toml)
stress: $(STRESS_CTL)

build/stress_%.ctl: benches/%.sp benches/meas/stress_gen.tcl signoff/pacslew.toml FORCE
	@mkdir -p build
	tclsh benches/meas/stress_gen.tcl -extracted "$(EXTRACTED)" $< > $@.new
	mv $@.new $@

signoff: stress layout
	@mkdir -p build
	@status=0; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# drawn blocks, from the kit's generators into build/gds
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN  := pac_bgr pac_integ

.PHONY: layout layout-png crossings
layout:
	@for cell in $(DRAWN); do $(MAGIC) layout/$$cell.tcl > build/$$cell.magic.log 2>&1 </dev/null || { cat build/$$cell.magic.log; exit 1; }; \
	  test -s build/gds/$$cell.gds || { echo "layout: build/gds/$$cell.gds was not written"; exit 1; }; done

# layout pictures for the datasheet, with KLayout's Python module
layout-png: layout
	@for cell in $(DRAWN); do $${PYTHON_EXE:-python3} layout/plot.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# block benches at the crossings, outside sign-off, then their table
crossings: stress
	-$(SIGNOFF) run crossings/crossings.toml
	tclsh crossings/table.tcl

clean:
	rm -rf build

FORCE:
