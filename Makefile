# Jonspan: benches at one corner, the filter sizing, the loop and the tests
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CORNER ?= tt
PYTHON ?= python3
export JONSPAN_CORNER := $(CORNER)
# numpy's BLAS threads slow the benches and tests many times over on a loaded machine
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all install blocks ring pump pump-mismatch clamp-settling divider spur phases phases-split monitor model jitter logic activity logic-package netlist flow layout-plot pump-currents trim-law curves filter loop loop-halving loop-corners loop-calibrated crossings datasheet plots signoff-plots transfer-plot supply supply-table test unit signoff clean

all: install blocks filter loop plots

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

blocks: ring pump divider spur phases monitor model

ring:
	$(PYTHON) -m benches.ring | tee build/ring.$(CORNER).txt

pump:
	$(PYTHON) -m benches.pump | tee build/pump.$(CORNER).txt

divider:
	$(PYTHON) -m benches.divider | tee build/divider.$(CORNER).txt

spur:
	$(PYTHON) -m benches.spur | tee build/spur.$(CORNER).txt

phases:
	$(PYTHON) -m benches.phases | tee build/phases.$(CORNER).txt

monitor:
	$(PYTHON) -m benches.monitor | tee build/monitor.$(CORNER).txt

# The phases bench with buffer-alone seed runs as well, outside the sign-off
phases-split:
	$(PYTHON) -m benches.phases --split | tee build/phases_split.$(CORNER).txt

model:
	$(PYTHON) -m benches.model | tee build/model.$(CORNER).txt

pump-mismatch:
	$(PYTHON) -m benches.pump_mismatch | tee build/pump_mismatch.$(CORNER).txt

clamp-settling:
	$(PYTHON) -m benches.clamp_settling | tee build/clamp_settling.$(CORNER).txt

jitter:
	$(PYTHON) -m benches.jitter | tee build/jitter.$(CORNER).txt

logic:
	$(PYTHON) -m benches.logic | tee build/logic.txt

# The flops' switching activity over one calibration, as OpenSTA commands for the routed block's power
ACTIVITY_NETLIST ?= build/flow/results/asap7/pll_ctrl/base/6_final.v
activity:
	$(PYTHON) -m benches.activity build/flow_activity --netlist $(ACTIVITY_NETLIST) | tee build/activity.txt

# After a change of TRIM_RATIOS, the sized loop or a sequencer constant
logic-package:
	$(PYTHON) -m jonspan.curvature --package

netlist:
	$(PYTHON) -m benches.netlist | tee build/netlist.txt
# pll_ctrl through the kit's stock OpenROAD flow (flow/config.mk, flow/constraint.sdc) to a routed block,
# the registers' activity over one calibration, and flow/report.tcl's figures for the flow bench. The stock
# flow runs in a make of its own, so that no variable given here (CORNER among them) reaches it.
FLOW_WORK ?= build/flow
FLOW_CORES ?= 4
ORFS = env -u MAKEFLAGS -u MAKEOVERRIDES -u MAKELEVEL -u CORNER make --no-print-directory -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(abspath $(FLOW_WORK)) NUM_CORES=$(FLOW_CORES)
flow:
	test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile"
	$(ORFS)
	$(PYTHON) -m benches.activity $(abspath $(FLOW_WORK))/activity \
	  --netlist $(abspath $(FLOW_WORK))/results/asap7/pll_ctrl/base/6_final.v
	FLOW_REPORT=$(abspath $(FLOW_WORK))/flow_report.txt FLOW_ACTIVITY=$(abspath $(FLOW_WORK))/activity/activity.tcl \
	  $(ORFS) run RUN_SCRIPT=$(CURDIR)/flow/report.tcl RUN_LOG_NAME_STEM=flow_report

# doc/plots/layout.png from the routed GDS that `make flow` leaves: KLayout draws it with the klayout module of
# $PYTHON_EXE, which has no matplotlib, and python3 adds the axes, the legend and the title
LAYOUT_IMAGE ?= build/layout/render.png
layout-plot:
	$(PYTHON_EXE) flow/layout_plot.py render $(FLOW_WORK)/results/asap7/pll_ctrl/base/6_final.gds $(LAYOUT_IMAGE)
	$(PYTHON) flow/layout_plot.py compose $(LAYOUT_IMAGE) doc/plots/layout.png

# The pump bench at every corner and both wire scales, one run at a time, then the logic bench's pump
# currents from their figures.log files
PUMP_SETTINGS ?= tt tt:wire_scale=2 ss ss:wire_scale=2 ff ff:wire_scale=2
pump-currents:
	for setting in $(PUMP_SETTINGS); do \
	  corner=$${setting%%:*}; at=$$( [ "$$setting" = "$$corner" ] || echo $${setting#*:} ); \
	  JONSPAN_CORNER=$$corner JONSPAN_AT=$$at $(PYTHON) -m benches.pump > build/pump.$$corner$${at:+.$$at}.txt || exit 1; \
	done
	$(PYTHON) -m jonspan.pump_table $$(for setting in $(PUMP_SETTINGS); do \
	  corner=$${setting%%:*}; [ "$$setting" = "$$corner" ] && echo build/pump/$$corner/figures.log \
	  || echo build/pump/$${corner}_wire_scale_$${setting##*=}.0/figures.log; done)

# The calibration twin over trim steps and reset codes, and the worst over the bracket counts' roundings
trim-law:
	$(PYTHON) -m jonspan.trim_law --trade | tee build/trim_law.txt

# The ring bench at every corner and both wire scales, then the curvature fit, the half ranges and the
# logic bench's ring data from its six curves.csv files
RING_RUNS ?= build/ring_runs
curves:
	for corner in tt ss ff; do \
	  signoff sim signoff/jonspan.toml ring --corner $$corner -j 2 --out $(RING_RUNS)/$$corner | tee build/curves.$$corner.txt; \
	done
	$(PYTHON) -m jonspan.curvature $$(ls $(RING_RUNS)/*/spec/ring/*/curves.csv | sort)
	$(PYTHON) -m jonspan.curvature --package

# Each block's shortest bench once at the crossings that the specification's ranges allow, outside CI:
# slow and cold, fast and hot at low supply, and the passives' extremes against the opposite transistors.
# The ring bench holds the ring and lane buffers, the pump bench the PFD, pump, bias and clamp, and the
# divider bench the dividers.
CROSSING_BENCHES ?= ring pump divider
CROSSINGS ?= ss:temp=-40 ff:temp=125,vdd=0.665 ss:res_scale=0.8,cap_scale=0.8 ff:res_scale=1.2,cap_scale=1.2
crossings:
	mkdir -p build/crossings
	for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; at=$${crossing#*:}; \
	  for bench in $(CROSSING_BENCHES); do \
	    JONSPAN_CORNER=$$corner JONSPAN_AT=$$at $(PYTHON) -m benches.$$bench \
	      > build/crossings/$$bench.$$corner.$$at.txt 2>&1; echo "$$bench $$corner $$at exit $$?"; \
	  done; \
	done

filter:
	$(PYTHON) -m jonspan.sizing

loop:
	$(PYTHON) -m benches.loop | tee build/loop.$(CORNER).txt

# The loop bench's two runs at their steps and at half of them, one corner a job, outside CI
# (make -j3 loop-halving)
LOOP_CORNERS ?= tt ss ff
loop-halving: $(addprefix loop-halving-,$(LOOP_CORNERS))

loop-halving-%:
	JONSPAN_CORNER=$* $(PYTHON) -m benches.loop --halve > build/loop_halving.$*.txt 2> build/loop_halving.$*.log; \
	  status=$$?; cat build/loop_halving.$*.txt; exit $$status

# The whole transistor loop at each corner, one run a corner side by side, outside CI (make -j3 loop-corners).
# WHOLE_AT=wire_scale=2 runs them with every wire load doubled.
WHOLE_AT ?=
loop-corners: $(addprefix whole-loop-,$(LOOP_CORNERS))

whole-loop-%:
	JONSPAN_CORNER=$* JONSPAN_AT=$(WHOLE_AT) $(PYTHON) -m benches.whole_loop \
	  > build/whole_loop.$*$(WHOLE_AT:%=.%).txt 2> build/whole_loop.$*$(WHOLE_AT:%=.%).log; \
	  status=$$?; cat build/whole_loop.$*$(WHOLE_AT:%=.%).txt; exit $$status

# The whole loop at the trim that calibration picks, outside CI
loop-calibrated:
	$(PYTHON) -m benches.whole_loop --calibrated-trim > build/whole_loop_calibrated.$(CORNER).txt \
	  2> build/whole_loop_calibrated.$(CORNER).log; status=$$?; cat build/whole_loop_calibrated.$(CORNER).txt; exit $$status

# Margins in README.md and the datasheet's tables, from a sign-off run's spec folder
SIGNOFF_RUN ?= build/signoff/jonspan/spec
datasheet:
	$(PYTHON) -m jonspan.datasheet $(SIGNOFF_RUN)

# Plots in doc/plots/ from the ring and loop benches' runs at CORNER. When this make runs those benches too
# (make all, blocks, ring or loop), plots waits for them. Called alone it needs only their files, and runs a
# bench only if its files are missing.
PLOT_GOALS := $(or $(MAKECMDGOALS),all)
PLOT_RING := $(if $(filter all blocks ring,$(PLOT_GOALS)),ring,build/ring/$(CORNER)/curves.csv)
PLOT_LOOP := $(if $(filter all loop,$(PLOT_GOALS)),loop,$(addprefix build/loop/$(CORNER)/,settling.txt settling_phase_errors.csv))
plots: $(PLOT_RING) $(PLOT_LOOP)
	$(PYTHON) -m jonspan.plots --corner $(CORNER)

# The phase noise from the model bench at ss, and the tuning curves and lock transient at CORNER, of the
# sign-off run in SIGNOFF_RUN (SIGNOFF_LABEL names it in the titles, the folder otherwise)
signoff-plots:
	$(PYTHON) -m jonspan.plots --signoff $(SIGNOFF_RUN) --corner $(CORNER) $(if $(SIGNOFF_LABEL),--label "$(SIGNOFF_LABEL)")

# The pump's transfer about lock from the pump bench at tt, ss and ff (make pump CORNER=...), and its table
# for the datasheet
TRANSFER_CORNERS ?= tt ss ff
transfer-plot: $(foreach corner,$(TRANSFER_CORNERS),build/pump/$(corner)/transfer.csv)
	$(PYTHON) -m jonspan.plots --transfer $(if $(TRANSFER_LABEL),--run-label "$(TRANSFER_LABEL)")
	$(PYTHON) -m jonspan.transfer_table $(foreach corner,$(TRANSFER_CORNERS),$(corner)=build/pump/$(corner)/transfer.csv) \
	  | tee build/transfer_table.rst

# A tone at 100 MHz and at the loop's worst tone on the IP's one vdd with en low, at the 4.0 GHz lock point,
# against the model's open-loop edge shift, outside the sign-off (python3 -m benches.supply --halve sizes its runs)
supply:
	$(PYTHON) -m benches.supply | tee build/supply.$(CORNER).txt

# The datasheet's supply ripple tables from the model bench's supply.csv at tt, ss and ff of the sign-off run in
# SIGNOFF_RUN and the supply bench's run in SUPPLY_CHECK (SIGNOFF_LABEL and SUPPLY_LABEL name them, the folders
# otherwise)
SUPPLY_CHECK ?= build/supply/tt
supply-table:
	$(PYTHON) -m jonspan.supply_table $(SIGNOFF_RUN) --check $(SUPPLY_CHECK) \
	  $(if $(SIGNOFF_LABEL),--label "$(SIGNOFF_LABEL)") $(if $(SUPPLY_LABEL),--check-label "$(SUPPLY_LABEL)")

build/ring/%/curves.csv:
	JONSPAN_CORNER=$* $(PYTHON) -m benches.ring | tee build/ring.$*.txt

build/loop/%/settling.txt build/loop/%/settling_phase_errors.csv:
	JONSPAN_CORNER=$* $(PYTHON) -m benches.loop | tee build/loop.$*.txt

# The unit tests run beside the sign-off, whose benches keep every core busy, so that they add their CPU to
# its run rather than their two minutes to CI; each prints its output when it ends
test: install
	$(MAKE) --no-print-directory --output-sync=target -j2 unit signoff

# The unit tests, then pll_ctrl's generic cell count, both beside the sign-off
unit:
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m benches.netlist

# The sign-off, then each bench's CPU as it printed it, main run and fault reruns. make's own flags stay
# out of the sign-off, so that no bench's make joins this one's jobs or holds back its output.
SIGNOFF_DIR ?= build/signoff/jonspan
signoff:
	env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL signoff run signoff/jonspan.toml; status=$$?; \
	echo "Bench CPU in seconds, as each bench printed it (spur_cpu_s for the spur bench):"; \
	grep -H '^cpu_s = \|^spur_cpu_s = ' $(SIGNOFF_DIR)/spec/*/*/command.log $(SIGNOFF_DIR)/faults/*/run/spec/*/*/command.log \
	  | sed 's|^$(SIGNOFF_DIR)/||; s|/command.log:| |' || echo "no bench printed its CPU"; \
	exit $$status

clean:
	rm -rf build

$(shell mkdir -p build)
