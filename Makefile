#------------------------------------------------------------------------------
# Makefile   pacslew benches, tests and sign-off
#------------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS  := $(wildcard signoff/*.limits.toml)
RUNS    := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all function test meas-test stress-check stress-ctl signoff clean

# whole circuit at the typical corner
all: function

function:
	$(SIGNOFF) sim signoff/pacslew.toml function --corner tt

test: meas-test stress-check signoff

meas-test:
	tclsh tests/run_meas.tcl

# generated stress lines, one file a bench, must match the netlists
STRESS := function ls out

stress-check:
	@mkdir -p build
	@for bench in $(STRESS); do \
	  tclsh benches/meas/stress_gen.tcl benches/$$bench.sp > build/stress_$$bench.ctl.new || exit 1; \
	  cmp build/stress_$$bench.ctl.new benches/meas/stress_$$bench.ctl || exit 1; \
	done

# rewrites the generated stress lines after a netlist change
stress-ctl:
	@for bench in $(STRESS); do \
	  tclsh benches/meas/stress_gen.tcl benches/$$bench.sp > benches/meas/stress_$$bench.ctl || exit 1; \
	done

signoff:
	@mkdir -p build
	@status=0; for config in $(RUNS); do \
	  $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# pac_integ drawn with the kit's generators into build/gds
.PHONY: layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pac_integ.tcl

clean:
	rm -rf build
