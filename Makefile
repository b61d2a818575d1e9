PYTHON ?= /usr/bin/python3
CONFIG := signoff/borvga.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# block benches that no row uses, so signoff run skips them; the others run at every corner there
BLOCK_BENCHES := vga_core vga_core_noise
SIMS := build/signoff/borvga.sim
BENCH ?= gain_sweep
CROSSING_BENCHES := block_vi_conv block_cur_squarer block_squarer block_generator block_vga_core
CORNER ?= tt
JOBS ?= 8
ROW_BENCHES := function gain_sweep ac noise hd3 step cm power block_vi_conv block_cur_squarer \
	block_squarer block_generator loops

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT ?= klayout

.PHONY: run check test signoff blocks pending sim results plots records-plot crossings records schematic-run clean layout layout-plot

# MAIN JOB
run:
	signoff sim $(CONFIG) gain_sweep --corner tt --samples 0
	$(PYTHON) -m borvga.report sweep $(SIMS).gain_sweep/spec/gain_sweep/tt/sweep.dat
	signoff sim $(CONFIG) function --corner tt

# CHECKS
check: test signoff blocks pending

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

blocks:
	@mkdir -p build
	@for bench in $(BLOCK_BENCHES); do \
		signoff sim $(CONFIG) block_$$bench --corner tt --samples 0 > build/block_$$bench.log 2>&1; \
		status=$$?; cat build/block_$$bench.log; [ $$status -eq 0 ] || exit 1; \
		grep -q "^block_$$bench tt: .*=" build/block_$$bench.log || { echo "block_$$bench printed no figures" >&2; exit 1; }; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# LAYOUT
layout: build/layout/vga_core.gds

build/layout/vga_core.gds: layout/vga_core.py
	@mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/vga_core.py

layout-plot: build/layout/vga_core.gds
	$(KLAYOUT) -zz -r layout/plot.py

# TABLES FOR THE README, FROM THE LAST RUNS
results:
	$(PYTHON) -m borvga.report results build/signoff/borvga/report.json build/signoff/borvga/spec/values.csv build/signoff/borvga/spec $(CONFIG)
	$(PYTHON) -m borvga.report sweep build/signoff/borvga/spec/gain_sweep/tt/sweep.dat

# PLOTS FOR THE DATASHEET, FROM THE LAST RUN
# The label names the commit that the tree is at, which is that of the run only if nothing changed since
PLOT_LABEL = signoff run $(CONFIG) at commit $(shell git rev-parse --short=7 HEAD)$(shell git diff --quiet HEAD -- || echo -dirty)

# every plot by default, the model's among them; PLOTS=ac step, say, for a run that lacks some
PLOTS ?=

plots:
	$(PYTHON) -m borvga.plots build/signoff/borvga doc/plots --label "$(PLOT_LABEL)" $(if $(strip $(PLOTS)),--only $(PLOTS))

# RUNS TOO LONG FOR CI
crossings: layout
	$(PYTHON) -m borvga.crossings $(CROSSING_BENCHES)

# the model at every corner and at 200 mismatch samples; failed runs are listed, not dropped
records: layout
	@mkdir -p build
	signoff sim $(CONFIG) model -j $(JOBS) --samples 200 --out build/records > build/records.log 2>&1; \
		echo "signoff sim exit status $$?" >> build/records.log
	$(PYTHON) -m borvga.records build/records doc/records

# The mismatch plot comes from the records in doc/records, so its label names the commit that last
# changed them rather than the tree's
RECORDS_COMMIT = $(shell git log -1 --format=%h -- doc/records/model_mismatch_error.csv)
RECORDS_LABEL = make records, the model at every corner and 200 mismatch samples, \
	$(if $(RECORDS_COMMIT),in doc/records at commit $(RECORDS_COMMIT)$(shell git diff --quiet HEAD -- doc/records || echo -dirty),in doc/records not yet committed)

records-plot:
	$(PYTHON) -m borvga.plots doc/records doc/plots --records --label "$(RECORDS_LABEL)"

# every bench that a row uses, with vga_core as its schematic, for the datasheet
schematic-run:
	signoff sim $(CONFIG) $(ROW_BENCHES) --schematic -j $(JOBS) --out build/signoff/borvga-schematic > build/schematic-run.log 2>&1; \
		status=$$?; tail -5 build/schematic-run.log; exit $$status

clean:
	rm -rf build
