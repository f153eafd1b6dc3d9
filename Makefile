# gorse-lockin
#   make          the channel at typical (8 input phases), its figures printed
#   make test     the project's tests, the kit's antenna rules, then signoff run on each configuration,
#                 then the datasheet's curves
#   make tables   rebuild the gm/ID tables from ngspice sweeps
#   make trim     production trim of every process on the extracted pair: offset and gain codes
#                 searched, verified, recorded in trim/codes.toml and trim/codes.inc (TRIM_JOBS at once)
#   make codes    trim/codes.inc from trim/codes.toml
#   make blocks   each block's sizing check at typical (outside the sign-off)
#   make layout   build/gds/lockin_psd_pair.gds and its picture from layout/psd_pair.py
#   make antenna  the kit's antenna rules on every cell that signoff/*.toml draws, errors per cell
#   make extract  the pair's extraction, its fingers merged (build/merged/lockin_psd_pair.spice),
#                 and the table of its corresponding I and Q nets
#   make crossings  each block's shortest bench at the crossings outside CI (doc/crossings.md)
#   make datasheet  doc/datasheet.md's tables and curves from the last signoff run (build/signoff)
#   make lo-steps   the lo bench at tt and ss_cold at its step and at half of it, how far each LO
#                 crossing moves (doc/lo_steps.md)
#   make size-lo    lockin_lo's sizing sweeps (receiver P/N against clock skew, latch and NAND
#                 widths against clock duty)
#   make lo-static  lockin_top_lo with its clock stopped and with SYNCB held low, at tt; the hold's
#                 forced latch nodes against their NAND thresholds at every corner and on 8 samples
#   make phase1g-steps  phase1g at every corner and on two samples at its step and at half of it,
#                 with the numerical error of each (outside CI, STEP_JOBS runs at once); with
#                 STEP_RUNS=build/signoff/lockin, the phase1g runs of that sign-off at half their step
#   make phase1g-lo-steps  the same for phase1g_lo at tt and ss_cold, the corners of its row
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
TRIM_JOBS ?= 5
STEP_JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_LABEL ?= signoff run on commit $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown), $(shell date -u +%Y-%m-%d)

.PHONY: channel test unit antenna signoff tables trim codes blocks pending layout extract crossings datasheet phase1g-steps \
	phase1g-lo-steps lo-steps size-lo lo-static

channel: extract
	signoff sim signoff/lockin.toml channel --corner tt

test: unit antenna pending signoff datasheet

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending: rows, parts and faults not met or not built yet"
	@cat signoff/pending

# the configurations run side by side, because psd_pair's DRC, LVS and extraction
# keep one core each while lockin's benches fill the rest; each log is printed after
signoff: extract
	@mkdir -p build/logs; rm -f build/logs/*.rc build/logs/*.log; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/logs/$$n.log 2>&1; echo $$? > build/logs/$$n.rc ) & done; wait; \
	  status=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/logs/$$n.log; rc=$$(cat build/logs/$$n.rc 2>/dev/null || echo 1); \
	  [ "$$rc" = 0 ] || { echo "== signoff run $$c exited $$rc"; status=1; }; \
	  echo "== minutes of each bench, $$c"; $(PYTHON) lockin/run_times.py build/signoff/$$n || status=1; done; \
	  exit $$status

tables:
	$(PYTHON) sizing/gmid_tables.py

trim: extract
	$(PYTHON) -m lockin.production_trim --jobs $(TRIM_JOBS)

codes:
	$(PYTHON) -m lockin.trim_codes

blocks:
	@set -e; for s in sizing/check_*.py; do echo "== $$s"; $(PYTHON) $$s; done

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/psd_pair.py

# signoff's drc leaves antennas out on drawn analog cells, so the kit's own deck runs here
antenna: layout
	$(PYTHON) layout/antenna.py

extract: layout
	signoff extract -D pair_view= signoff/psd_pair.toml lockin_psd_pair
	$(PYTHON) layout/merge_fingers.py build/extracted/lockin_psd_pair.spice build/merged/lockin_psd_pair.spice
	$(PYTHON) layout/net_table.py build/merged/lockin_psd_pair.spice

crossings: extract
	$(PYTHON) sizing/run_crossings.py

phase1g-steps: extract
	$(PYTHON) -m lockin.step_error --jobs $(STEP_JOBS) $(if $(STEP_RUNS),--runs $(STEP_RUNS))

phase1g-lo-steps: extract
	$(PYTHON) -m lockin.step_error --bench phase1g_lo --corners tt,ss_cold --samples 0 --jobs $(STEP_JOBS) \
	  $(if $(STEP_RUNS),--runs $(STEP_RUNS))

datasheet:
	$(PYTHON) doc/plot_datasheet.py build/signoff/lockin "$(RUN_LABEL)"

lo-steps: extract
	$(PYTHON) -m lockin.lo_steps --markdown doc/lo_steps.md \
	  --label "make lo-steps on commit $(shell git rev-parse --short HEAD), $(shell date -u +%Y-%m-%d)"

size-lo: extract
	$(PYTHON) sizing/size_lo.py

lo-static: extract
	$(PYTHON) sizing/run_lo_static.py
