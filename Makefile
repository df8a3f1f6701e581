CONFIG  := signoff/flareg.toml
BENCHES := $(sort $(shell awk '/^\[\[/{b=($$0=="[[bench]]")} b && /^name = /{gsub(/"/,"",$$3); print $$3}' signoff/flareg.benches.toml))
LIMITS  := signoff/flareg.limits.toml
corner_names = $(shell sed -n '/^\[\[corner\]\]/,/^name/s/^name = "\(.*\)"$$/\1/p' $(1))
empty :=
space := $(empty) $(empty)
comma := ,
CORNERS := $(call corner_names,$(LIMITS))
CORNER_LIST := $(subst $(space),$(comma),$(CORNERS))
CROSSINGS := $(subst $(space),$(comma),$(call corner_names,review/crossings.toml))
CROSSINGS_1V62 := $(shell awk '/^name = /{n=$$3} /^vdd = 1.62/{gsub(/"/,"",n); print n}' review/crossings.toml | paste -sd,)
BENCH   ?= loadstep
CORNER  ?= tt

.PHONY: all sim test unit signoff blocks extract review routes mismatch crossings plots datasheet layout cosim model baseline tools clean check-names

# HEADLINE LOAD STEP
all: BENCH = loadstep
all: CORNER = tt
all: sim

# TOOLS
# tclsh comes from Debian and is installed here when missing; ngspice, signoff, Magic, Icarus,
# Yosys, OpenSTA, OpenROAD with its flow and the sky130A kit come with the machine and cannot be
# installed by the project.
tools:
	@command -v tclsh >/dev/null || { apt-get update -qq && apt-get install -y -qq tcl8.6 >/dev/null; }
	@for tool in ngspice signoff tclsh magic iverilog vvp yosys sta openroad; do command -v $$tool >/dev/null || \
	  { echo "make: $$tool is not installed" >&2; exit 2; }; done
	@test -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" || \
	  { echo "make: the OpenROAD flow is not under $${FLOW_HOME:-/opt/orfs/flow}" >&2; exit 2; }
	@test -f "$${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" || \
	  { echo "make: the sky130A models are not under $${PDK_ROOT:-/opt/pdk}" >&2; exit 2; }

check-names: tools
	@echo "$(BENCHES)" | tr ' ' '\n' | grep -qx '$(BENCH)' || \
	  { echo "make: unknown bench '$(BENCH)'; benches are: $(BENCHES)" >&2; exit 2; }
	@echo "$(CORNERS)" | tr ' ' '\n' | grep -qx '$(CORNER)' || \
	  { echo "make: unknown corner '$(CORNER)'; corners are: $(CORNERS)" >&2; exit 2; }

sim: check-names extract cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# WHAT CI RUNS
test: signoff unit

# The three drawn blocks and the whole IP each have a configuration of kind analog, and the
# regulator's rows run in signoff/flareg.toml with the three blocks extracted.
ANALOG := flareg_core flareg_pass flareg_divider flareg_ip

signoff: tools extract cosim
	for config in $(ANALOG) flareg; do \
	  start=$$(date +%s); signoff run signoff/$$config.toml || exit 1; \
	  echo "signoff/$$config.toml: $$(( $$(date +%s) - start )) s of wall time"; \
	done

unit: tools
	tclsh tests/run.tcl

# BLOCK BENCHES
blocks: tools extract
	signoff sim $(CONFIG) pass divider amp fvf slew bias inbuf --corner $(CORNER)

# DESIGN-REVIEW RUNS
# Each run's output is kept in doc/review, with its exit status, whether it passed or not.
REVIEW := doc/review
RECORD  = > $(REVIEW)/$(1).txt 2>&1; echo "exit status $$?" >> $(REVIEW)/$(1).txt
# The trace benches print more figures than signoff's summary line holds, so every printed
# figure of each run is added to the record.
FIGURES = for run in build/review/$(1)/spec/$(1)/*; do echo "$$(basename $$run):"; \
	  grep -E '^[a-z0-9_]+_(ns|pc|mv|ua|v) = ' $$run/run.log || exit 1; done >> $(REVIEW)/$(1).txt

review: tools extract
	mkdir -p $(REVIEW)
	signoff sim $(CONFIG) loop --corner tt,ff_hot --out build/review/loop $(call RECORD,loop)
	signoff sim $(CONFIG) loop --corner $(CORNER_LIST) --schematic --out build/review/loop_schematic \
	  $(call RECORD,loop_schematic)
	signoff sim $(CONFIG) loop auxloop --corner tt --at vref=0.3,0.4,0.45,0.5,0.55 --at iload=1e-3 \
	  --out build/review/ramp $(call RECORD,ramp_margins)
	signoff sim $(CONFIG) vout --corner tt --samples 0 --at temp=-40,27,125 --out build/review/dc $(call RECORD,dc_temperature)
	signoff sim $(CONFIG) vout --corner $(CORNER_LIST) --samples 0 --at vdd=1.62,1.98 --out build/review/dc_corners \
	  $(call RECORD,dc_corners)
	signoff sim $(CONFIG) slew --corner tt,ff_hot --out build/review/slew $(call RECORD,slew_block)
	signoff sim $(CONFIG) loadstep_trace --corner $(CORNER_LIST) --schematic --out build/review/trace $(call RECORD,loadstep_trace)
	signoff sim $(CONFIG) startup --corner tt --at iload=0,1e-3 --out build/review/startup $(call RECORD,startup_loads)
	signoff sim $(CONFIG) startup restart reenable --corner $(CORNER_LIST) --out build/review/restart $(call RECORD,startup_corners)
	signoff sim $(CONFIG) divider_ac --corner ss_cold --out build/review/divider $(call RECORD,divider_ac)
	signoff sim $(CONFIG) divider pass_leak --corner $(CORNER_LIST) --out build/review/pass_leak $(call RECORD,pass_leak)
	signoff sim $(CONFIG) pass pass_charge --corner $(CORNER_LIST) --out build/review/pass_charge $(call RECORD,pass_charge)
	signoff sim $(CONFIG) iq --corner $(CORNER_LIST) --samples 0 --out build/review/iq $(call RECORD,iq_corners)
	signoff sim $(CONFIG) powerdown disable --corner $(CORNER_LIST) --at disch=0,1 --out build/review/offstate \
	  $(call RECORD,offstate_corners)
	signoff sim $(CONFIG) auxloop --corner ff_hot --out build/review/auxloop $(call RECORD,auxloop_ff_hot)
	signoff sim $(CONFIG) inbuf --corner $(CORNER_LIST) --out build/review/inbuf $(call RECORD,logic_inputs)
	signoff sim $(CONFIG) disable_trace --corner ff_hot,fs_hot --out build/review/disable_trace \
	  $(call RECORD,disable_trace)
	$(call FIGURES,disable_trace)
	signoff sim $(CONFIG) disable_blocks --corner ff_hot,fs_hot --schematic --out build/review/disable_blocks \
	  $(call RECORD,disable_blocks)
	$(call FIGURES,disable_blocks)
	signoff sim $(CONFIG) release --corner $(CORNER_LIST) --schematic --out build/review/release $(call RECORD,release_corners)
	signoff sim review/crossings.toml release --corner $(CROSSINGS) --schematic \
	  --out build/review/release_crossings $(call RECORD,release_crossings)

# ROUTE CAPACITANCE
# Each net's capacitance in the whole IP's extraction less the three blocks' own, which is what
# the routes between the blocks add (doc/review/route_caps.txt).
routes: tools extract
	mkdir -p $(REVIEW)
	for block in core divider; do \
	  signoff extract signoff/flareg_$$block.toml flareg_$$block --out build/extract/$$block || exit 1; \
	done
	signoff extract signoff/flareg_ip.toml flareg --out build/extract/ip
	tclsh layout/route_caps.tcl build/extracted/flareg.spice build/extracted/flareg_core.spice \
	  build/extracted/magic/flareg_pass.spice build/extracted/flareg_divider.spice $(call RECORD,route_caps)

# MISMATCH
# 30 fixed-seed samples at tt of the main transient, loop and supply figures.
mismatch: tools extract
	mkdir -p $(REVIEW)
	signoff sim $(CONFIG) loadstep iq psr --corner tt --samples 30 --out build/review/mismatch $(call RECORD,mismatch)
	signoff sim $(CONFIG) loop --corner tt --at iload=1e-3 --samples 30 --out build/review/mismatch_loop \
	  $(call RECORD,mismatch_loop)

# CROSSINGS
# Each block's short bench and the short regulator benches, once at the crossings beyond the
# five sign-off corners (review/crossings.toml, which CI does not run). The blocks run on their
# schematics and the regulator on the extracted core. The divider's supply only feeds its switch
# inverters, so it runs at the crossings of one supply, which cover every passive corner and both
# temperatures.
crossings: tools extract
	mkdir -p $(REVIEW)
	signoff sim review/crossings.toml pass amp fvf slew bias inbuf vout loadstep psr startup \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings/main $(call RECORD,crossings)
	signoff sim review/crossings.toml loop --corner $(CROSSINGS) --at iload=1e-3 --samples 0 \
	  --out build/crossings/loop $(call RECORD,crossings_loop)
	signoff sim review/crossings.toml divider --corner $(CROSSINGS_1V62) \
	  --out build/crossings/divider $(call RECORD,crossings_divider)

# PLOTS
# doc/plots/*.png are made from the review runs by gnuplot (Debian package gnuplot-nox).
plots: extract cosim
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox >/dev/null; }
	gnuplot -e "trace='build/review/trace/spec/loadstep_trace/tt/loadstep_trace.dat'" doc/plots/plots.gp
	gnuplot -e "startup='build/review/restart/spec/startup/tt/startup.dat'" doc/plots/startup.gp
	$${PYTHON_EXE:-python3} doc/plots/layout.py build/layout/flareg_core.gds doc/plots/layout.png
	$${PYTHON_EXE:-python3} doc/plots/layout.py build/layout/flareg.gds doc/plots/layout_ip.png
	signoff sim $(CONFIG) wakeup --corner tt --out build/review/wakeup
	gnuplot -e "wakeup='build/review/wakeup/spec/wakeup/tt/wakeup.dat'" doc/plots/wakeup.gp
	signoff sim $(CONFIG) loop psr --corner tt --out build/review/plots
	for load in 0.0001 0.001 0.02; do \
	  tclsh doc/plots/loop_table.tcl build/review/plots/spec/loop/tt_iload_$$load/tian_v.dat \
	    build/review/plots/spec/loop/tt_iload_$$load/tian_i.dat build/review/plots/loop_$$load.table || exit 1; \
	done
	gnuplot -e "light='build/review/plots/loop_0.0001.table'; medium='build/review/plots/loop_0.001.table'; \
	  heavy='build/review/plots/loop_0.02.table'" doc/plots/loop.gp
	gnuplot -e "psr='build/review/plots/spec/psr/tt/psr.dat'" doc/plots/psr.gp

# CONTROLLER CO-SIMULATION
# The wake-up bench runs the controller in ngspice through d_cosim and Icarus.
COSIM := build/ctrl/flareg_ctrl_cosim.vvp

cosim: $(COSIM)

$(COSIM): benches/ctrl_cosim_top.sv rtl/flareg_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# REAL-NUMBER MODEL
# The model bench at every corner: block simulations on the extracted core, the fit, both load
# steps and the model's own cases. Each corner's fit is kept in model/params for chip-level
# simulation, and the run's output, with the undershoot error at each corner, in doc/review.
MODEL_PARAMS := model/params

model: tools extract
	mkdir -p $(REVIEW) $(MODEL_PARAMS)
	signoff sim $(CONFIG) model --corner $(CORNER_LIST) -j 3 --out build/model $(call RECORD,model_corners)
	tail -n 1 $(REVIEW)/model_corners.txt | grep -qx 'exit status 0'
	for corner in $(CORNERS); do \
	  cp build/model/spec/model/$$corner/params.svh $(MODEL_PARAMS)/$$corner.svh || exit 1; \
	done

# PLAIN FVF BASELINE
# flareg's pass array, FVF stage and bias with M1's gate as the reference pin, and no boost
# amplifier, slew block or divider (review/baseline.toml). Its benches run once at tt, and its DC
# output at every corner of that file with the same fixed reference. flareg's own side of the
# comparison runs the same figures on its schematic into the same record.
BASELINE := review/baseline.toml

baseline: tools
	mkdir -p $(REVIEW)
	signoff sim $(BASELINE) baseline_vout baseline_loadreg baseline_loadstep baseline_loop baseline_psr \
	  --corner tt --out build/baseline/main $(call RECORD,baseline)
	signoff sim $(BASELINE) baseline_vout --corner $(subst $(space),$(comma),$(call corner_names,$(BASELINE))) \
	  --out build/baseline/dc_corners $(call RECORD,baseline_dc_corners)
	signoff sim $(CONFIG) vout loadreg loadstep loop psr --corner tt --schematic --samples 0 \
	  --out build/baseline/flareg $(call RECORD,baseline_flareg)
	signoff sim $(CONFIG) vout --corner $(CORNER_LIST) --schematic --samples 0 \
	  --out build/baseline/flareg_dc $(call RECORD,baseline_flareg_dc)

# DATASHEET TABLE
# doc/datasheet_table.rst from the values of the last signoff run on every configuration.
datasheet: tools
	tclsh doc/datasheet_table.tcl doc/datasheet_table.rst

# LAYOUT
# Magic draws each block with the kit's device generators into build/layout, one session a
# GDS, then places them into the whole IP, build/layout/flareg.gds, with its LEF abstract.
# Magic exits with status 0 after a Tcl error, so each script deletes its old output first
# and the file is tested.
MAGIC = magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc

layout: tools
	$(MAGIC) layout/flareg_core.tcl </dev/null && test -f build/layout/flareg_core.gds
	$(MAGIC) layout/pass.tcl </dev/null && test -f build/layout/flareg_pass.gds
	$(MAGIC) layout/divider.tcl </dev/null && test -f build/layout/flareg_divider.gds
	$(MAGIC) layout/flareg.tcl </dev/null && test -f build/layout/flareg.gds && test -f build/layout/flareg.lef

# MERGED PASS ARRAY
# Magic extracts the pass array's 240 fingers as 240 devices, which doubles the time of every
# regulator bench. They share all four nets, so layout/merge_fingers.tcl writes them back as
# one device of 240 fingers with the extracted wiring capacitance, and signoff/flareg.toml
# simulates that netlist, which signoff matches against the schematic. The pass array's own
# configuration and the whole IP's simulate Magic's netlist as it stands.
extract: layout
	mkdir -p build/merged
	signoff extract signoff/flareg_pass.toml flareg_pass --to build/extracted/magic --out build/extract/pass
	tclsh layout/merge_fingers.tcl build/extracted/magic/flareg_pass.spice build/merged/flareg_pass.spice

clean:
	rm -rf build
