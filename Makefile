CONFIG  := signoff/flareg.toml
BENCHES := $(sort $(shell awk '/^\[\[/{b=($$0=="[[bench]]")} b && /^name = /{gsub(/"/,"",$$3); print $$3}' signoff/benches.toml))
LIMITS  := signoff/flareg.limits.toml
CORNERS := $(shell sed -n '/^\[\[corner\]\]/,/^name/s/^name = "\(.*\)"$$/\1/p' $(LIMITS))
BENCH   ?= loadstep
CORNER  ?= tt

.PHONY: all sim test unit signoff blocks review plots tools clean check-names

# HEADLINE LOAD STEP
all: BENCH = loadstep
all: CORNER = tt
all: sim

# TOOLS
# tclsh comes from Debian and is installed here when missing; ngspice, signoff and the
# sky130A models come with the machine and cannot be installed by the project.
tools:
	@command -v tclsh >/dev/null || { apt-get update -qq && apt-get install -y -qq tcl8.6 >/dev/null; }
	@for tool in ngspice signoff tclsh; do command -v $$tool >/dev/null || \
	  { echo "make: $$tool is not installed" >&2; exit 2; }; done
	@test -f "$${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" || \
	  { echo "make: the sky130A models are not under $${PDK_ROOT:-/opt/pdk}" >&2; exit 2; }

check-names: tools
	@echo "$(BENCHES)" | tr ' ' '\n' | grep -qx '$(BENCH)' || \
	  { echo "make: unknown bench '$(BENCH)'; benches are: $(BENCHES)" >&2; exit 2; }
	@echo "$(CORNERS)" | tr ' ' '\n' | grep -qx '$(CORNER)' || \
	  { echo "make: unknown corner '$(CORNER)'; corners are: $(CORNERS)" >&2; exit 2; }

sim: check-names
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# WHAT CI RUNS
test: signoff unit

signoff: tools
	signoff run $(CONFIG)

unit: tools
	tclsh tests/run.tcl

# BLOCK BENCHES
blocks: tools
	signoff sim $(CONFIG) pass divider amp fvf slew bias --corner $(CORNER)

# DESIGN-REVIEW RUNS
# Each run's output is kept in doc/review, with its exit status, whether it passed or not.
REVIEW := doc/review
RECORD  = > $(REVIEW)/$(1).txt 2>&1; echo "exit status $$?" >> $(REVIEW)/$(1).txt

review: tools
	mkdir -p $(REVIEW)
	signoff sim $(CONFIG) loop --corner tt,ff_hot --out build/review/loop $(call RECORD,loop)
	signoff sim $(CONFIG) vout --corner tt --samples 0 --at temp=-40,27,125 --out build/review/dc $(call RECORD,dc_temperature)
	signoff sim $(CONFIG) slew --corner tt,ff_hot --out build/review/slew $(call RECORD,slew_block)
	signoff sim $(CONFIG) loadstep_trace --corner tt,ss_cold,ff_hot --schematic --out build/review/trace $(call RECORD,loadstep_trace)
	signoff sim $(CONFIG) startup --corner tt --at iload=0,1e-3 --out build/review/startup $(call RECORD,startup_loads)
	signoff sim $(CONFIG) startup restart --corner tt,ss_cold,ff_hot --out build/review/restart $(call RECORD,startup_corners)
	signoff sim $(CONFIG) divider_ac --corner ss_cold --out build/review/divider $(call RECORD,divider_ac)
	signoff sim $(CONFIG) auxloop --corner ff_hot --out build/review/auxloop $(call RECORD,auxloop_ff_hot)

# PLOTS
# doc/plots/*.png are made from the review runs by gnuplot (Debian package gnuplot-nox).
plots:
	gnuplot -e "trace='build/review/trace/spec/loadstep_trace/tt/loadstep_trace.dat'; \
	  startup='build/review/restart/spec/startup/tt/startup.dat'" doc/plots/plots.gp

clean:
	rm -rf build
