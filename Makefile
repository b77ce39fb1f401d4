# ZARIN: the main job, the tests and the design runs.
#
#   make setup        Python packages that the benches and plots import
#   make layout       the ring core's GDS (layout/zarin_ring.py, klayout.db), Magic's
#                     extraction of it and the folded netlist that the benches simulate
#   make loop         the main job: the loop bench at the typical corner (the
#                     specification's runs), and the lock-transient plot
#   make lock-deck    the whole transistor lock deck with the logic, a design
#                     run of about an hour (CORNER=tt, ss or ff; default ss)
#   make test         the tests: signoff over the ring core alone (signoff/zarin_ring.toml:
#                     its DRC, LVS, extraction, row and planted fault), then over every
#                     row (signoff/zarin.toml) with check-main beside it, then the
#                     pending list
#   make check-main   the main command's own check (review L12)
#   make tuning       the tuning curves at the typical corner, and their plot
#   make benches      every block bench at the typical corner
#   make behavioural  the loop bench on the behavioural stand-ins of every block
#                     but the divider (its stand-in does not hold on mmd_rst)
#   make flow         the logic's flow bench (bench/flow.py through signoff): the
#                     stock OpenROAD flow on sky130hd, slack at the slow and fast
#                     corners, DRC, the power at tt in lock; about 4 minutes
#   make crossings    every block bench once at each of the corners' four crossings
#                     (tests/cases/crossings/zarin_crossings.toml), two at a time, and
#                     their table doc/crossings.md; a design run, never CI

CONFIG   := signoff/zarin.toml
SIM      := build/signoff/zarin.sim
PYTHON   ?= python3
BENCHES  := tuning d2s pfd cp div obuf bias park cmp
# bash with pipefail: a failed signoff sim in front of tee fails the target,
# so that no plot is drawn from an older run's files.
SHELL    := bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: setup layout loop lock-deck check-main test tuning benches behavioural flow crossings tools

# The Python that has the klayout module (the machine's $PYTHON_EXE).
PYTHON_EXE ?= /opt/eda/bin/python3

tools:
	@for tool in ngspice iverilog vvp verilator yosys signoff magic netgen $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "zarin: the tool $$tool is not on PATH; it is needed (see README.md, Tools)"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "zarin: PDK_ROOT ($$PDK_ROOT) does not hold sky130A"; exit 1; }
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "zarin: $(PYTHON_EXE) has no klayout module (set PYTHON_EXE to a Python that has it)"; exit 1; }

# The ring core's layout: the script writes the GDS; signoff extract runs Magic on it
# (with the folded netlist's key emptied, since it is what this makes); layout/fold.py
# folds Magic's fingers into m and names each instance after its schematic device.
# Every bench of signoff/zarin.toml simulates RING_EXT (review L8).
RING_GDS := build/layout/zarin_ring.gds
RING_EXT := build/layout/zarin_ring_extracted.spice
$(RING_GDS): layout/zarin_ring.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/zarin_ring.py $@
$(RING_EXT): $(RING_GDS) layout/fold.py analog/zarin_ring.spice signoff/zarin_ring.toml
	rm -f build/extracted/zarin_ring.spice
	signoff extract signoff/zarin_ring.toml zarin_ring -D extracted=
	$(PYTHON) layout/fold.py build/extracted/zarin_ring.spice analog/zarin_ring.spice $@
layout: tools $(RING_EXT)

setup: tools
	$(PYTHON) -m pip install --quiet numpy scipy numba "cocotb>=2.1,<2.2" matplotlib

# The main job fails when the bench's simulation fails (its command exits
# non-zero, or no lock.csv or tran.csv comes out), not when a row of the bench is unmet:
# signoff sim exits 1 then, and the rows it names are printed (review L12).
LOOP_RUN  = $(SIM).loop/spec/loop/tt
LOOP_TXT  = build/$(notdir $(SIM)).loop_tt.txt
LOCK_PNG ?= doc/plots/lock_tt.png
loop: tools layout
	mkdir -p build
	rm -f $(LOOP_RUN)/lock.csv $(LOOP_RUN)/tran.csv $(LOOP_RUN)/command.log
	@echo "zarin: the loop bench at tt; each of its ngspice runs is printed as it starts and ends (log $(LOOP_RUN)/command.log)"
	@signoff sim $(CONFIG) loop --corner tt > $(LOOP_TXT) 2>&1 & sim=$$!; \
	  { tail -n +1 -F --pid=$$sim $(LOOP_RUN)/command.log 2>/dev/null | grep --line-buffered '^# run ' | sed -u 's/^# /zarin: loop: /'; } || true; \
	  wait $$sim || true
	cat $(LOOP_TXT)
	@if grep -q "the command of bench loop" $(LOOP_TXT) || [ ! -s $(LOOP_RUN)/lock.csv ] || [ ! -s $(LOOP_RUN)/tran.csv ]; then \
	  echo "zarin: the loop bench's simulation failed; see $(LOOP_RUN)/command.log"; exit 1; fi
	@grep -E "^row .*(missed|not measured)" $(LOOP_TXT) | sed 's/^/zarin: unmet: /' || true
	mkdir -p $(dir $(LOCK_PNG))
	$(PYTHON) doc/plots/plot_lock.py $(LOOP_RUN)/lock.csv $(LOOP_RUN)/command.log $(LOCK_PNG) $(LOOP_RUN)/tran.csv

# The whole transistor lock deck (bench lockdeck): every block in transistors
# with the logic, from park to LOCK and 2 us judged; about an hour a corner, so
# never a CI row. Its figures are recorded in the datasheet.
CORNER ?= ss
lock-deck: tools layout
	mkdir -p build
	signoff sim $(CONFIG) lockdeck --corner $(CORNER) --out build/signoff/lockdeck_$(CORNER) \
	  | tee build/lockdeck_$(CORNER).txt

# The check of the main command (review L12), on short design runs of the
# real loop bench with the behavioural stand-ins: `make loop` exits 0 with
# rows unmet, and non-zero when the bench's simulation fails.
check-main: tools layout
	$(MAKE) --no-print-directory loop CONFIG=tests/cases/main/zarin_main.toml SIM=build/signoff/zarin_main.sim \
	  LOCK_PNG=build/main_check/lock.png
	@if $(MAKE) --no-print-directory loop CONFIG=tests/cases/main/zarin_main_broken.toml \
	  SIM=build/signoff/zarin_main_broken.sim LOCK_PNG=build/main_check/broken.png; then \
	  echo "zarin: check-main FAILED: make loop exited 0 on a bench whose simulation failed"; exit 1; fi
	@echo "zarin: check-main passed: make loop exits 0 with rows unmet and non-zero when the simulation fails"

# The tests: the check of the main command beside signoff over every row;
# every run of signoff/zarin.toml starts at once (-j 24), their
# priorities set by nice in its [[bench]] commands.
test: tools layout
	@mkdir -p build; rm -f build/check_main.status; \
	status=0; signoff run signoff/zarin_ring.toml || status=$$?; \
	( code=0; $(MAKE) --no-print-directory check-main > build/check_main.log 2>&1 || code=$$?; echo $$code > build/check_main.status ) & \
	signoff run -j 24 $(CONFIG) || status=$$?; wait; \
	echo "---- signoff/pending: what is not met"; cat signoff/pending; \
	echo "---- check of the main command (make check-main, review L12)"; cat build/check_main.log; \
	main=$$(cat build/check_main.status 2>/dev/null || echo "no status written"); \
	[ "$$main" = 0 ] || { echo "zarin: check-main failed ($$main)"; status=1; }; exit $$status

tuning: tools layout
	mkdir -p build
	signoff sim $(CONFIG) tuning --corner tt | tee build/tuning_tt.txt
	$(PYTHON) doc/plots/plot_tuning.py $(SIM).tuning/spec/tuning/tt/run.log doc/plots/tuning_tt.png

benches: tools layout
	mkdir -p build
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done | tee build/benches_tt.txt

behavioural: tools layout
	$(PYTHON) bench/zarin_bench.py loop --standalone --behavioural bias,pfd,cp,lpf,vco,obuf,ladder,cmp_lo,cmp_hi --band 22 --model plan --out build/behavioural

# The logic's flow: signoff runs bench/flow.py in its run folder,
# $(SIM).flow/spec/flow/tt; the flow's results, logs and reports are under
# its orfs/. The bench has no corner of its own (it times the kit's slow and
# fast Liberty itself); --corner tt only names the run.
flow: tools
	mkdir -p build
	@command -v openroad >/dev/null || { echo "zarin: the tool openroad is not on PATH; the flow needs it"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "zarin: FLOW_HOME ($$FLOW_HOME) is not the OpenROAD flow scripts' flow folder"; exit 1; }
	signoff sim $(CONFIG) flow --corner tt | tee build/flow_tt.txt

# The corners' crossings (architecture, Benches and sign-off: Crossings): each block
# bench once at each crossing, CROSS_JOBS ngspice runs at a time; each run's output,
# exit code and wall time under build/crossings/, then the table of the blocks'
# budget figures. It exits 0 with budgets missed (they are listed), non-zero when a
# bench stops working at a crossing or a run leaves no output.
CROSS_CONFIG := tests/cases/crossings/zarin_crossings.toml
CROSSINGS    := ss_cold ff_hot_low ss_rc_low ff_rc_high
CROSS_JOBS   ?= 2
CROSS_OUT    := build/crossings
crossings: tools layout
	rm -rf $(CROSS_OUT); mkdir -p $(CROSS_OUT)
	{ echo "date $$(date -u '+%Y-%m-%d %H:%M UTC')"; echo "commit $$(git rev-parse --short HEAD)"; \
	  echo "command make crossings"; echo "jobs $(CROSS_JOBS)"; echo "load $$(cut -d' ' -f1-3 /proc/loadavg)"; \
	  git status --porcelain -- analog bench layout $(CROSS_CONFIG) | sed 's/^/changed /'; } > $(CROSS_OUT)/run.txt
	for bench in $(BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done \
	  | xargs -P $(CROSS_JOBS) -L 1 bash -c 'run=$(CROSS_OUT)/$$0_$$1; start=$$(date +%s.%N); code=0; \
	      signoff sim $(CROSS_CONFIG) $$0 --corner $$1 --out $$run > $$run.txt 2>&1 || code=$$?; \
	      echo "$$code $$start $$(date +%s.%N)" > $$run.status; echo "zarin: $$0 at $$1, exit $$code"'
	echo "load_end $$(cut -d' ' -f1-3 /proc/loadavg)" >> $(CROSS_OUT)/run.txt
	$(PYTHON) doc/crossings_table.py $(CROSS_OUT) doc/crossings.md
