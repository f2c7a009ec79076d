# binbal: benches, script tests and sign-off

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sparam ac noise tran startup powerdown iip3 op headroom ring listen feeds \
  ac_low sparam_low noise_low iip3_low gain_switch
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON ?= python3

PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes preprocessed modules into the temporary folder and
# deletes them after loading, so two KLayout runs that share one folder break each
# other (the fault builds run side by side). Each run gets a folder of its own.
KLAYOUT := TMPDIR=$$(mktemp -d -p $(CURDIR)/build) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t

.PHONY: all sim test pytest signoff layout layout-image plots datasheet crossings probes cosim clean $(addprefix sim-,$(BENCHES))
.PHONY: headroom-mismatch compression
.PHONY: ctrl-sim ctrl-flow

all: test

# Benches at one corner, side by side in one signoff sim. A missed row makes it exit 1, so the
# table is printed first, then the rest of the log, and the status is kept.
sim: layout cosim
	@mkdir -p build/sim
	@signoff sim signoff/binbal.toml $(BENCHES) --corner $(CORNER) -j $(JOBS) --out build/sim/$(CORNER) \
	  > build/sim/$(CORNER).log 2>&1; status=$$?; \
	echo "| bench | corner | figures |"; \
	echo "|---|---|---|"; \
	for bench in $(BENCHES); do \
	  sed -n "s/^$$bench $(CORNER): \(.*\)$$/| $$bench | $(CORNER) | \1 |/p" build/sim/$(CORNER).log; \
	done; \
	if [ $$status -ne 0 ]; then grep -v ' $(CORNER): [a-z0-9_]*=' build/sim/$(CORNER).log; fi; \
	exit $$status

# One bench at one corner
$(addprefix sim-,$(BENCHES)): sim-%: layout cosim
	@mkdir -p build/sim
	signoff sim signoff/binbal.toml $* --corner $(CORNER) --out build/sim/$*.$(CORNER) \
	  > build/sim/$*.$(CORNER).log 2>&1 \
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
CROSSINGS_BENCHES := sparam ac noise op headroom powerdown wiring feeds
# corner names only, not the names of the benches in the same file
CROSSINGS_CASES := $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && /^name = / { gsub(/"/, "", $$3); print $$3 }' $(CROSSINGS_CONFIG))

# A missed row makes signoff sim exit 1, so its status is printed and the loop goes on.
# The cases of one bench run side by side, JOBS at a time, each on one core.
crossings: layout
	rm -rf build/crossings
	@start=$$(date +%s); \
	for bench in $(CROSSINGS_BENCHES); do \
	  mkdir -p build/crossings/$$bench; \
	  printf '%s\n' $(CROSSINGS_CASES) | xargs -P $(JOBS) -I CASE sh -c \
	    "signoff sim $(CROSSINGS_CONFIG) $$bench --corner CASE --out build/crossings/$$bench/CASE -j 1 \
	      > build/crossings/$$bench/CASE.log 2>&1; echo \"$$bench CASE: signoff sim exit \$$?\""; \
	done; \
	echo "wall time of the crossings runs: $$(( $$(date +%s) - start )) s"
	$(PYTHON) scripts/crossings.py --config $(CROSSINGS_CONFIG) --runs build/crossings \
	  --benches $(CROSSINGS_BENCHES) --cases $(CROSSINGS_CASES) --output doc/crossings_table.rst

# High-gain rows with the second gain setting's switch loads as probe capacitors
# (40 fF on LGB, 60 fF on LFB, 30 fF on LFA), at the locked corners and the crossings, outside CI.
# PROBE_VIEW=--schematic runs them on the schematic of the core.
PROBE_BENCHES := ac sparam noise
PROBE_FIGURES := gain_min_db imbalance_6g_db imbalance_band_db s11_max_db nf_max_db mu_min mu_cm_min mu_cm_worst_ghz
LOCKED_CORNERS := tt ss_cold ss_hot ff_hot
PROBE_VIEW ?=

PROBE_CASES ?= $(LOCKED_CORNERS) $(CROSSINGS_CASES)
PROBE_TABLE ?= doc/probes_table.rst

# signoff sim exits 1 for a missed row and for a failed run alike, so each status is kept
# beside its log and scripts/probes.py tells them apart. A missed row is recorded, and
# anything else (a crash, a missing figure, a configuration error) fails the target.
probes: layout
	rm -rf build/probes
	@mkdir -p build/probes
	@for case in $(PROBE_CASES); do \
	  config=signoff/binbal.toml; \
	  case " $(CROSSINGS_CASES) " in *" $$case "*) config=$(CROSSINGS_CONFIG);; esac; \
	  signoff sim $$config $(PROBE_BENCHES) --corner $$case --at probes=1 --samples 0 $(PROBE_VIEW) -j 2 \
	    --out build/probes/$$case > build/probes/$$case.log 2>&1; \
	  status=$$?; echo $$status > build/probes/$$case.status; \
	  echo "$$case: signoff sim exit $$status"; \
	done
	$(PYTHON) scripts/probes.py --runs build/probes --cases $(PROBE_CASES) --benches $(PROBE_BENCHES) \
	  --figures $(PROBE_FIGURES) --output $(PROBE_TABLE)

# Headroom under 30 mismatch samples and compression at the crossing ss_bcs_hot, outside CI.
# Each fails when signoff sim fails for another reason than a missed row, or a figure is missing.
RECORD_CASE := ss_bcs_hot

headroom-mismatch: layout
	rm -rf build/headroom_mismatch
	@mkdir -p build/headroom_mismatch
	@signoff sim $(CROSSINGS_CONFIG) headroom --corner $(RECORD_CASE) --samples 30 -j $(JOBS) \
	  --out build/headroom_mismatch/$(RECORD_CASE) > build/headroom_mismatch/$(RECORD_CASE).log 2>&1; \
	  echo $$? > build/headroom_mismatch/$(RECORD_CASE).status
	@grep '^headroom $(RECORD_CASE)' build/headroom_mismatch/$(RECORD_CASE).log || true
	$(PYTHON) scripts/probes.py --runs build/headroom_mismatch --cases $(RECORD_CASE) --benches headroom \
	  --figures headroom_min_mv --samples 30

compression: layout
	rm -rf build/compression
	@mkdir -p build/compression
	@signoff sim $(CROSSINGS_CONFIG) compression --corner $(RECORD_CASE) -j $(JOBS) \
	  --out build/compression/$(RECORD_CASE) > build/compression/$(RECORD_CASE).log 2>&1; \
	  echo $$? > build/compression/$(RECORD_CASE).status
	@grep '^compression $(RECORD_CASE)' build/compression/$(RECORD_CASE).log || true
	$(PYTHON) scripts/probes.py --runs build/compression --cases $(RECORD_CASE) --benches compression \
	  --figures p1db_in_dbm gain_small_db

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
