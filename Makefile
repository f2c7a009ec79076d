# binbal: benches, script tests and sign-off

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sparam ac noise tran startup powerdown iip3 op headroom ring listen
CORNER ?= tt
PYTHON ?= python3

PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes preprocessed modules into the temporary folder and
# deletes them after loading, so two KLayout runs that share one folder break each
# other (the fault builds run side by side). Each run gets a folder of its own.
KLAYOUT := TMPDIR=$$(mktemp -d -p $(CURDIR)/build) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t

.PHONY: all sim test pytest signoff layout layout-image plots datasheet crossings probes cosim clean $(addprefix sim-,$(BENCHES))
.PHONY: ctrl-sim ctrl-flow

all: test

# Benches at one corner
sim: $(addprefix sim-,$(BENCHES))
	@echo "| bench | corner | figures |"
	@echo "|---|---|---|"
	@for bench in $(BENCHES); do \
	  sed -n 's/^\([a-z0-9_]*\) $(CORNER): \(.*\)$$/| \1 | $(CORNER) | \2 |/p' build/sim/$$bench.$(CORNER).log; \
	done

$(addprefix sim-,$(BENCHES)): sim-%: layout cosim
	@mkdir -p build/sim
	signoff sim signoff/binbal.toml $* --corner $(CORNER) > build/sim/$*.$(CORNER).log 2>&1 \
	  || { cat build/sim/$*.$(CORNER).log; exit 1; }

# Core layout from the KLayout script (never committed)
layout:
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/binbal_core.py -rd gds=build/gds/binbal_core.gds

layout-image:
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/binbal_core.py -rd gds=build/gds/binbal_core.gds -rd png=doc/img/binbal_core_layout.png

# binbal_ctrl compiled for d_cosim in the listen bench
cosim: build/ctrl/listen_ctrl.vvp

build/ctrl/listen_ctrl.vvp: benches/listen_ctrl.sv rtl/binbal_ctrl.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -s listen_ctrl -o $@ $^

# Datasheet tables and plots from the runs of the last signoff run of binbal.toml
# (plots need matplotlib)
SIGNOFF_RUNS := build/signoff/binbal/spec
ALL_CORNERS := tt,ss_cold,ss_hot,ff_hot

datasheet: layout
	@mkdir -p build/sim
	signoff sim signoff/binbal.toml op --corner $(ALL_CORNERS) -j 2 --out build/signoff/binbal.sim.op \
	  > build/sim/op.log 2>&1 || { cat build/sim/op.log; exit 1; }
	$(PYTHON) scripts/datasheet.py --config signoff/binbal.toml --values $(SIGNOFF_RUNS)/values.csv \
	  --run "signoff run signoff/binbal.toml" --output doc/datasheet_corners.rst \
	  --op-log build/sim/op.log --op-run "signoff sim signoff/binbal.toml op --corner $(ALL_CORNERS)" \
	  --levels-output doc/datasheet_levels.rst

plots:
	$(PYTHON) scripts/plots.py --runs $(SIGNOFF_RUNS)

# Shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS_CONFIG := crossings/binbal_crossings.toml
CROSSINGS_BENCHES := sparam ac op headroom powerdown wiring
# corner names only, not the names of the benches in the same file
CROSSINGS_CASES := $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && /^name = / { gsub(/"/, "", $$3); print $$3 }' $(CROSSINGS_CONFIG))

# A missed row makes signoff sim exit 1, so its status is printed and the loop goes on.
crossings:
	rm -rf build/crossings
	@start=$$(date +%s); \
	for bench in $(CROSSINGS_BENCHES); do \
	  for case in $(CROSSINGS_CASES); do \
	    mkdir -p build/crossings/$$bench; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$case --out build/crossings/$$bench/$$case -j 2 \
	      > build/crossings/$$bench/$$case.log 2>&1; \
	    echo "$$bench $$case: signoff sim exit $$?"; \
	  done; \
	done; \
	echo "wall time of the crossings runs: $$(( $$(date +%s) - start )) s"
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS_CONFIG) --runs build/crossings \
	  --benches $(CROSSINGS_BENCHES) --cases $(CROSSINGS_CASES) --output doc/crossings_table.rst

# High-gain rows with the second gain setting's switch loads as probe capacitors
# (40 fF on LGB, 60 fF on LFB, 30 fF on LFA), at the locked corners and the crossings, outside CI.
# PROBE_VIEW=--schematic runs them on the schematic of the core.
PROBE_BENCHES := ac sparam noise
PROBE_FIGURES := gain_min_db imbalance_6g_db imbalance_band_db s11_max_db nf_max_db mu_min
LOCKED_CORNERS := tt ss_cold ss_hot ff_hot
PROBE_VIEW ?=

# A missed row makes signoff sim exit 1, so its status is printed and the loop goes on.
probes: layout
	rm -rf build/probes
	@mkdir -p build/probes
	@for case in $(LOCKED_CORNERS) $(CROSSINGS_CASES); do \
	  config=signoff/binbal.toml; \
	  case " $(CROSSINGS_CASES) " in *" $$case "*) config=$(CROSSINGS_CONFIG);; esac; \
	  signoff sim $$config $(PROBE_BENCHES) --corner $$case --at probes=1 --samples 0 $(PROBE_VIEW) -j 2 \
	    --out build/probes/$$case > build/probes/$$case.log 2>&1; \
	  echo "$$case: signoff sim exit $$?"; \
	done
	@echo "| case | $(shell echo $(PROBE_FIGURES) | sed 's/ / | /g') |"
	@echo "|---|$(shell for figure in $(PROBE_FIGURES); do printf -- '---|'; done)"
	@for case in $(LOCKED_CORNERS) $(CROSSINGS_CASES); do \
	  awk -v name=$$case -v figures="$(PROBE_FIGURES)" ' \
	    $$2 == name && index($$0, ": ") { \
	      count = split(substr($$0, index($$0, ": ") + 2), pairs, ", "); \
	      for (i = 1; i <= count; i++) { split(pairs[i], pair, "="); value[pair[1]] = pair[2] } \
	    } \
	    END { \
	      line = "| " name " |"; total = split(figures, names, " "); \
	      for (i = 1; i <= total; i++) line = line " " (names[i] in value ? value[names[i]] : "missing") " |"; \
	      print line \
	    }' build/probes/$$case.log; \
	done

# Controller: Icarus benches, and the kit's OpenROAD flow with timing at slow and fast
ctrl-sim:
	$(PYTHON) -m binbal.ctrl_sim

ctrl-flow:
	$(PYTHON) -m binbal.ctrl_flow

# Script tests, then every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout cosim
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "wall time of signoff run $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo "pending:"; sed 's/^/  /' signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Python model over temperature and supply at each process, outside CI
SWEEP_CORNERS := tt,ss_cold,ff_hot
SWEEP_PROCESSES := tt,ss,ff
SWEEP_TEMPS := -40,-10,27,55,85
SWEEP_VDDS := 1.08,1.2,1.32

# A missed row makes signoff sim exit 1, so its status is printed and the record is still written.
.PHONY: sweep
sweep: layout
	rm -rf build/model_sweep
	signoff sim signoff/binbal.toml model --corner $(SWEEP_CORNERS) --at temp=$(SWEEP_TEMPS) \
	  --at vdd=$(SWEEP_VDDS) -j 2 --out build/model_sweep > build/model_sweep.log 2>&1; \
	  echo "model sweep: signoff sim exit $$?"
	$(PYTHON) scripts/model_sweep.py --runs build/model_sweep/spec/model --corners $(SWEEP_CORNERS) \
	  --processes $(SWEEP_PROCESSES) --temps=$(SWEEP_TEMPS) --vdds $(SWEEP_VDDS) \
	  --table doc/model_sweep.rst --plot doc/img/model_sweep.png
