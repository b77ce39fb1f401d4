# ZARIN: the main job, the tests and the design runs.
#
#   make setup        Python packages that the benches and plots import
#   make loop         the main job: the whole transistor loop at the typical
#                     corner, and the lock-transient plot
#   make test         the tests: signoff over every row, then the pending list
#   make tuning       the tuning curves at the typical corner, and their plot
#   make benches      every block bench at the typical corner
#   make behavioural  the loop on the behavioural stand-ins (design run)

CONFIG   := signoff/zarin.toml
SIM      := build/signoff/zarin.sim
PYTHON   ?= python3
BENCHES  := tuning d2s pfd cp div obuf bias park cmp
# bash with pipefail: a failed signoff sim in front of tee fails the target,
# so that no plot is drawn from an older run's files.
SHELL    := bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: setup loop test tuning benches behavioural tools

tools:
	@for tool in ngspice iverilog vvp verilator yosys signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "zarin: the tool $$tool is not on PATH; it is needed (see README.md, Tools)"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "zarin: PDK_ROOT ($$PDK_ROOT) does not hold sky130A"; exit 1; }

setup: tools
	$(PYTHON) -m pip install --quiet numpy scipy numba "cocotb>=2.1,<2.2" matplotlib

loop: tools
	mkdir -p build
	signoff sim $(CONFIG) loop --corner tt | tee build/loop_tt.txt
	$(PYTHON) docs/plots/plot_lock.py $(SIM).loop/spec/loop/tt/lock.csv build/loop_tt.txt docs/plots/lock_tt.png

test: tools
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "---- signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

tuning: tools
	mkdir -p build
	signoff sim $(CONFIG) tuning --corner tt | tee build/tuning_tt.txt
	$(PYTHON) docs/plots/plot_tuning.py $(SIM).tuning/spec/tuning/tt/run.log docs/plots/tuning_tt.png

benches: tools
	mkdir -p build
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done | tee build/benches_tt.txt

behavioural: tools
	$(PYTHON) bench/zarin_bench.py loop --standalone --behavioural all --out build/behavioural
