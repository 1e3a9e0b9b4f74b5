SHELL := /bin/bash
IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG := signoff/gaylux.toml

BUILD := build
RTL_BUILD := $(BUILD)/rtl
RECORDS := $(BUILD)/records
SEARCH_SOURCES := rtl/gaylux_cal_search.sv

.PHONY: all rtl sizing typical test signoff layout trim-sweep clock-shift bench-times clean

all: rtl layout sizing

# the pinned Python packages that the benches and tests import
PACKAGES := $(BUILD)/packages.stamp
$(PACKAGES): requirements.txt
	@mkdir -p $(@D)
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

rtl: $(RTL_BUILD)/gaylux_cal.vvp

# the image holds the gated search alone, because the clock gate is the
# kit's transistors in the benches and d_cosim takes the image's only root
$(RTL_BUILD)/gaylux_cal.vvp: $(SEARCH_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s gaylux_cal_search -o $@ $(SEARCH_SOURCES)

sizing: $(PACKAGES)
	$(PYTHON) sizing/tables.py
	$(PYTHON) sizing/load.py

# the lane at typical: errors, eye and power
typical: rtl layout $(PACKAGES)
	signoff sim $(CONFIG) prbs --corner tt_025C_1v80 --at iph=50e-6 --at rate=250e6

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	for config in $(CONFIG) $(foreach block,$(BLOCKS),signoff/$(block).toml); do signoff run $$config || exit 1; done

# records too long for CI
trim-sweep: layout
	@mkdir -p $(RECORDS)
	signoff sim $(CONFIG) tripsweep --corner tt_025C_1v80,ss_n40C_1v62,ff_n40C_1v98 > $(RECORDS)/trim_sweep_summary.txt
	for corner in tt_025C_1v80 ss_n40C_1v62 ff_n40C_1v98; do \
		echo "$$corner"; grep -hE '^(trip_mv_code|lsb_)' $(BUILD)/signoff/gaylux.sim.tripsweep/spec/tripsweep/$$corner/run.log; \
	done | tee $(RECORDS)/trim_sweep.txt

clock-shift: rtl layout
	@mkdir -p $(RECORDS)
	signoff sim $(CONFIG) prbs --corner tt_025C_1v80,ff_n40C_1v98 --at iph=50e-6 --at rate=250e6 \
		--at shift=-0.5e-9,0,0.5e-9 | tee $(RECORDS)/clock_shift.txt

bench-times: rtl layout
	@mkdir -p $(RECORDS)
	{ /usr/bin/time -f "offset, two samples side by side: %e s" \
		signoff sim $(CONFIG) offset --corner ss_105C_1v62 --samples 2; \
	  /usr/bin/time -f "cal, two samples side by side: %e s" \
		signoff sim $(CONFIG) cal --corner ss_105C_1v62 --samples 2; } 2>&1 | tee $(RECORDS)/bench_times.txt

# trips against the clock cycles run at each new setting before the judged edges,
# with the largest move of any trip from the row above
.PHONY: warmup
warmup: layout
	@mkdir -p $(RECORDS)
	signoff sim $(CONFIG) offset --corner ss_105C_1v62,ss_n40C_1v62 --samples 0 -j 3 \
		--at warmup=1,2,4,8 --at bracket=0.1e-3 --out $(BUILD)/signoff/warmup > $(RECORDS)/warmup_runs.txt
	awk '/^offset / { \
		for (i = 5; i <= NF; i++) { split($$i, pair, "[=,]"); value[pair[1]] = pair[2] } \
		split($$4, setting, "[=:]"); \
		trips = value["vos_untrimmed_mv"] " " value["vos_trimmed_mv"] " " value["trip_mv_code16"] " " \
			value["trip_mv_code31"] " " value["trip_mv_code0"]; \
		rows[$$2, setting[2] + 0] = value["code"] " " trips; \
		if (!($$2 in seen)) { seen[$$2] = 1; order[++corners] = $$2 } } \
	END { \
		printf "%-14s %6s %4s %10s %9s %9s %9s %9s %9s\n", "corner", "warmup", "code", \
			"untrimmed", "trimmed", "code16", "code31", "code0", "move"; \
		for (c = 1; c <= corners; c++) { \
			previous = ""; \
			for (k = 1; k <= 8; k *= 2) { \
				if (!((order[c], k) in rows)) { print "missing run at " order[c] " warmup " k; failed = 1; continue } \
				n = split(rows[order[c], k], field, " "); move = "-"; \
				if (previous != "") { split(previous, last, " "); move = 0; \
					for (j = 2; j <= n; j++) { d = field[j] - last[j]; if (d < 0) d = -d; if (d > move) move = d } \
					move = sprintf("%.3f", move) } \
				printf "%-14s %6d %4d %10.3f %9.3f %9.3f %9.3f %9.3f %9s\n", order[c], k, field[1], \
					field[2], field[3], field[4], field[5], field[6], move; \
				previous = rows[order[c], k] } } \
		exit failed }' $(RECORDS)/warmup_runs.txt > $(RECORDS)/warmup.txt
	cat $(RECORDS)/warmup.txt

clean:
	rm -rf $(BUILD)

# drawn blocks, each by its own script; the scripts share layout/draw.tcl
MAGIC ?= magic
KLAYOUT ?= klayout
BLOCKS := gaylux_core gaylux_srlatch gaylux_outbuf
CORE_GDS := $(BUILD)/gds/gaylux_core.gds

.PHONY: layout layout-png

layout: $(foreach block,$(BLOCKS),$(BUILD)/gds/$(block).gds)

$(BUILD)/gds/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D) $(BUILD)/lef
	cd $(@D) && GDS=$(abspath $@) LEF=$(abspath $(BUILD)/lef/$*.lef) $(MAGIC) -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(abspath $<) </dev/null
	@test -s $@ || { echo "layout: $< wrote no GDS"; exit 1; }

layout-png: layout
	for block in $(BLOCKS); do \
		$(KLAYOUT) -zz -r layout/block_png.py -rd gds=$(BUILD)/gds/$$block.gds -rd png=doc/$${block}_layout.png || exit 1; \
	done

# the three blocks placed as the lane's wire loads assume, and the length and capacitance of each route
.PHONY: floorplan
floorplan: layout
	@mkdir -p $(RECORDS)
	set -o pipefail; $(KLAYOUT) -zz -r layout/floorplan.py -rd gds=$(BUILD)/gds -rd out=$(BUILD)/gds/gaylux_lane_floorplan.gds \
		-rd png=doc/gaylux_lane_floorplan.png | tee $(RECORDS)/floorplan.txt

# decision time of the latch against its input, on the extracted core
.PHONY: decision-time crossings
decision-time: layout
	@mkdir -p $(RECORDS)
	signoff sim $(CONFIG) decision --corner ss_n40C_1v62,ss_105C_1v62 --out $(BUILD)/signoff/decision \
		| tee $(RECORDS)/decision_time.txt

# the crossings that the sign-off corners leave out, each block's shortest bench once
crossings: rtl layout
	@mkdir -p $(RECORDS)
	signoff run records/crossings.toml --out $(BUILD)/signoff/crossings | tee $(RECORDS)/crossings.txt
	cp $(BUILD)/signoff/crossings/spec/table.md $(RECORDS)/crossings_table.md

# the calibration logic through the stock OpenROAD flow, as the bench 'flow' runs it
.PHONY: flow
flow:
	@mkdir -p $(BUILD)/flow && SIGNOFF_DIR=$(abspath $(BUILD)/flow) $(PYTHON) benches/flow.py

# the model at the four sign-off corners with its noise on: sensitivity sweep, long PRBS runs,
# bathtubs and calibration over the offset samples of a sign-off run; too slow for CI.
# three corners at a time keep it to six processes, as each model bench runs two ngspice at once
.PHONY: model-runs plots
SIGNOFF_VALUES ?= $(BUILD)/signoff/gaylux/spec/values.csv
model-runs: rtl layout
	signoff sim $(CONFIG) model --corner tt_025C_1v80,ss_105C_1v62,ss_n40C_1v62,ff_n40C_1v98 -j 3 \
		--out $(BUILD)/signoff/modelruns
	rm -rf $(BUILD)/model_runs
	$(PYTHON) benches/model_runs.py --runs $(BUILD)/signoff/modelruns/spec/model \
		--values $(SIGNOFF_VALUES) --out $(BUILD)/model_runs --records $(RECORDS) --workers 6

# the datasheet's plots from the model runs, the trim sweep and a sign-off run's values
plots:
	$(PYTHON) doc/plots.py --values $(SIGNOFF_VALUES)

# the model's detector-node figures with the diode-connected signal load, against the design's;
# the model bench stops after them, since the offset search finds no trip with that load
FAULT_COPY := $(BUILD)/fault/diode_load
FAULT_CORNERS := tt_025C_1v80,ss_105C_1v62,ss_n40C_1v62,ff_n40C_1v98

.PHONY: model-fault
model-fault: rtl layout
	@mkdir -p $(RECORDS)
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	git ls-files -z | xargs -0 cp --parents -t $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -s -p1 < tests/faults/diode_load.patch && $(MAKE) -s rtl layout
	-cd $(FAULT_COPY) && signoff sim $(CONFIG) model --corner $(FAULT_CORNERS) \
		--out build/signoff/model > /dev/null
	signoff sim $(CONFIG) model --corner $(FAULT_CORNERS) --out $(BUILD)/signoff/model > /dev/null
	for corner in $$(echo $(FAULT_CORNERS) | tr , ' '); do \
		for run in $(BUILD)/signoff/model $(FAULT_COPY)/build/signoff/model; do \
			printf '%-14s %-9s' $$corner $$(case $$run in $(FAULT_COPY)*) echo diode;; *) echo design;; esac); \
			grep -hE '^(rise_ns|model_rise_ns|rise_error_pct|fall_ns|model_fall_ns|voh_mv|model_voh_mv) ' \
				$$run/spec/model/$$corner/command.log | awk '{ printf " %s=%s", $$1, $$3 } END { print "" }'; \
		done; \
	done | tee $(RECORDS)/model_fault.txt
	@awk 'NF != 9 { print "model-fault: no detector-node figures for " $$1 " " $$2; missing = 1 } END { exit missing }' \
		$(RECORDS)/model_fault.txt

# the latch figures that a change of its topology or its power is judged by: decision time and
# where integration ends at both slow corners, beside a trim unit's switched capacitance there, the
# dead zone at Q at both slow corners, trim ranges and steps at ss_n40C_1v62 and ff_n40C_1v98, the
# kickback residue at every corner, the power by block and of the clock driver at typical, and the
# extracted wiring on the core's nets that swing fully; the runs go side by side
.PHONY: latch-figures
LATCH_RUNS := $(BUILD)/signoff/latch
latch-figures: rtl layout
	@mkdir -p $(RECORDS)
	rm -rf $(LATCH_RUNS)
	# a missed row ends a run with a non-zero status, so the figures themselves are checked below
	signoff sim $(CONFIG) decision --corner ss_n40C_1v62,ss_105C_1v62 -j 2 --out $(LATCH_RUNS)/decision \
		> $(RECORDS)/latch_decision.txt & \
	signoff sim $(CONFIG) tripsweep --corner ss_n40C_1v62,ff_n40C_1v98 -j 2 --out $(LATCH_RUNS)/tripsweep \
		> $(RECORDS)/latch_tripsweep.txt & \
	signoff sim $(CONFIG) offset --corner ss_n40C_1v62,ff_n40C_1v98 --samples 0 -j 2 --out $(LATCH_RUNS)/offset \
		> $(RECORDS)/latch_offset.txt & \
	signoff sim $(CONFIG) prbs --corner tt_025C_1v80 --at iph=50e-6 --at rate=250e6 --out $(LATCH_RUNS)/prbs \
		> $(RECORDS)/latch_prbs.txt & \
	wait
	signoff sim $(CONFIG) kickback --corner tt_025C_1v80,ss_105C_1v62,ss_n40C_1v62,ff_n40C_1v98 -j 4 \
		--out $(LATCH_RUNS)/kickback > $(RECORDS)/latch_kickback.txt & \
	signoff sim $(CONFIG) trimunit --corner ss_n40C_1v62,ss_105C_1v62 -j 2 \
		--out $(LATCH_RUNS)/trimunit > $(RECORDS)/latch_trimunit.txt & \
	signoff sim $(CONFIG) deadzone --corner ss_n40C_1v62,ss_105C_1v62 --at rate=250e6 -j 2 \
		--out $(LATCH_RUNS)/deadzone > $(RECORDS)/latch_deadzone.txt & \
	wait
	signoff extract signoff/gaylux_core.toml gaylux_core > /dev/null
	set -o pipefail; $(PYTHON) layout/core_nets.py | sed 's/^/net /' > $(RECORDS)/latch_nets.txt
	for corner in ss_n40C_1v62 ff_n40C_1v98; do \
		echo "tripsweep $$corner:" $$(grep -hE '^lsb_' $(LATCH_RUNS)/tripsweep/spec/tripsweep/$$corner/run.log); \
	done > $(RECORDS)/latch_steps.txt
	grep -hE '^(decision|offset|prbs|kickback|trimunit|deadzone) ' $(RECORDS)/latch_decision.txt $(RECORDS)/latch_offset.txt \
		$(RECORDS)/latch_prbs.txt $(RECORDS)/latch_kickback.txt $(RECORDS)/latch_trimunit.txt \
		$(RECORDS)/latch_deadzone.txt | cat - $(RECORDS)/latch_steps.txt $(RECORDS)/latch_nets.txt \
		| tee $(RECORDS)/latch_figures.txt
	@test $$(grep -cE '^(decision|offset|kickback|tripsweep|trimunit|deadzone) [A-Za-z0-9_]+( rate=[0-9.e+]+)?: ' $(RECORDS)/latch_figures.txt) -eq 14 \
		-a $$(grep -c '^net ' $(RECORDS)/latch_figures.txt) -eq 8 \
		-a $$(grep -c '^prbs tt_025C_1v80.*power_core_uw' $(RECORDS)/latch_figures.txt) -eq 1 \
		-a $$(grep -c '^trimunit .*half_channel_mv' $(RECORDS)/latch_figures.txt) -eq 2 || \
		{ echo "latch-figures: a run printed no figures; see $(RECORDS)/latch_*.txt"; exit 1; }

# the untrimmed offset over 80 mismatch samples at the two corners where it spreads most
# (the plan's bound on the input pair), with the trimmed offset and the dark trips at code 16
# and at the held code
.PHONY: offset-spread
offset-spread: rtl layout
	@mkdir -p $(RECORDS)
	rm -rf $(BUILD)/signoff/spread
	-signoff sim $(CONFIG) offset --corner tt_025C_1v80,ss_105C_1v62 --samples 80 --at darktrip=2 -j 8 \
		--out $(BUILD)/signoff/spread > $(RECORDS)/offset_spread_runs.txt
	set -o pipefail; $(PYTHON) benches/offset_spread.py $(BUILD)/signoff/spread/spec/offset \
		--corners tt_025C_1v80 ss_105C_1v62 --samples 80 --dark | tee $(RECORDS)/offset_spread.txt

# the dark trip at 250 and at 400 Mb/s, which tells an offset that moves with the rate from a search
# that reads stale bits
.PHONY: rate-trips
rate-trips: rtl layout
	@mkdir -p $(RECORDS)
	set -o pipefail; signoff sim $(CONFIG) offset --corner tt_025C_1v80,ss_105C_1v62 --samples 0 \
		--at rate=250e6,400e6 --at darktrip=1 --out $(BUILD)/signoff/rate_trips | tee $(RECORDS)/rate_trips.txt

# the lane as landed before the cross-coupled wells went to VDD (commit LANDED), as extracted and
# with the kit's sidewall junction of those wells attached to the integrating nodes
# (records/wells_junction.patch), each in a copy of the tree with the landed latch and core script
# The rest of the tree is taken at commit BENCHES, the last before the latch gained FAST, since the
# benches since then drive a port that the landed latch lacks
LANDED := 1b76aac
BENCHES := 82c44fc
WELLS := $(BUILD)/wells
.PHONY: wells-baseline
wells-baseline:
	@mkdir -p $(RECORDS)
	rm -rf $(WELLS) && mkdir -p $(WELLS)/extracted
	git archive $(BENCHES) | tar -x -C $(WELLS)/extracted
	for file in cells/gaylux_latch.spice layout/gaylux_core.tcl; do \
		git show $(LANDED):$$file > $(WELLS)/extracted/$$file || exit 1; \
	done
	cp -r $(WELLS)/extracted $(WELLS)/junction
	cd $(WELLS)/junction && patch -s -p1 < records/wells_junction.patch
	for copy in extracted junction; do $(MAKE) -s -C $(WELLS)/$$copy rtl layout || exit 1; done
	# a missed row ends a run with a non-zero status, so the rows themselves are checked below
	for copy in extracted junction; do \
		(cd $(WELLS)/$$copy && signoff sim $(CONFIG) offset --corner ss_n40C_1v62 --samples 20 -j 3 \
			--out build/signoff/offset > offset.txt) & \
		(cd $(WELLS)/$$copy && signoff sim $(CONFIG) prbs --corner tt_025C_1v80 --at iph=50e-6 --at rate=250e6 \
			--out build/signoff/prbs > prbs.txt) & \
	done; wait
	for copy in extracted junction; do \
		echo "$$copy"; grep -hE '^(prbs|row (power_typ|trim_range_up|trim_range_down|offset_trimmed))' \
			$(WELLS)/$$copy/prbs.txt $(WELLS)/$$copy/offset.txt; \
	done | tee $(RECORDS)/wells_baseline.txt
	@test $$(grep -c '^row ' $(RECORDS)/wells_baseline.txt) -eq 8 || \
		{ echo "wells-baseline: a run printed no rows; see $(WELLS)/*/offset.txt and prbs.txt"; exit 1; }

# wiring on OUTP and OUTN at the lane level: the core's outputs and the SR latch's inputs as extracted,
# and the lane's wire loads
.PHONY: output-load
output-load: layout
	@mkdir -p $(RECORDS)
	signoff extract signoff/gaylux_core.toml gaylux_core
	signoff extract signoff/gaylux_srlatch.toml gaylux_srlatch
	set -o pipefail; $(PYTHON) layout/output_load.py | tee $(RECORDS)/output_load.txt
