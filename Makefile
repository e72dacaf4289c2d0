# mesaclk build and checks

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export MPLBACKEND := Agg

MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all build cosim loop loop-ends range plots test check clean

all: build loop range plots

# Compile the behavioural model
build: $(MODELS) cosim

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Build the logic, divider and TDC for d_cosim
# vlnggen takes its C++ shim from the working folder when one is there, so a
# mended copy of the installed shim is built in its place. The installed shim
# tests output bits with (1 << i), which loses bits 32 to 47 of out_vec, and it
# frees its VerilatedContext on return from setup, after which $realtime reads
# 0 in this model.
COSIM_SOURCES := model/mesaclk_model.v model/divider.sv tb/logic_tdc.sv $(sort $(wildcard rtl/*.sv))
COSIM_DIR := build/model/cosim
NGSPICE_SRC := $(abspath $(dir $(realpath $(shell command -v ngspice)))../share/ngspice/scripts/src)

cosim: build/model/mesaclk_model.so

build/model/mesaclk_model.so: $(COSIM_SOURCES) Makefile
	@rm -rf $(COSIM_DIR) $@
	@mkdir -p $(COSIM_DIR)
	@test -f $(NGSPICE_SRC)/verilator_shim.cpp || { echo "cosim: no verilator_shim.cpp in $(NGSPICE_SRC)"; exit 1; }
	cp -r $(NGSPICE_SRC)/verilator_shim.cpp $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/ngspice $(COSIM_DIR)/
	sed -i -e 's/(1 << /(1ULL << /g' \
		-e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp{new VerilatedContext};/' \
		-e 's/contextp\.get()/contextp/' $(COSIM_DIR)/verilator_shim.cpp
	@! grep -n '(1 << \|unique_ptr<VerilatedContext>\|contextp\.get' $(COSIM_DIR)/verilator_shim.cpp
	cd $(COSIM_DIR) && /usr/bin/time -f "cosim: %U s user, %S s system" ngspice -- vlnggen --timing -sv \
		-Wno-fatal -Wno-lint -Wno-style -j 2 --top-module mesaclk_model $(abspath $(COSIM_SOURCES)) \
		> vlnggen.log 2>&1; grep "^cosim:" vlnggen.log
	@if grep -q '%Error' $(COSIM_DIR)/vlnggen.log || test ! -f $(COSIM_DIR)/mesaclk_model.so; then \
		grep -B2 -A8 '%Error\|rror' $(COSIM_DIR)/vlnggen.log | head -n 60; \
		echo "cosim: build failed, see $(COSIM_DIR)/vlnggen.log"; exit 1; fi
	@# Link again with every Verilator runtime object. vlnggen leaves out
	@# verilated_probdist.o, which holds the TDC's $$dist_normal, and its library
	@# then fails to load in ngspice.
	cd $(COSIM_DIR)/mesaclk_model_obj_dir && g++ -shared -Wl,--no-undefined verilator_shim.o verilated*.o \
		Vlng__ALL.a -pthread -latomic -o ../../mesaclk_model.so

# Run the loop bench at the typical corner
loop: build
	signoff sim signoff/mesaclk.toml loop --corner tt

# Run the loop bench at tt at both ends of N
# The two ends run one after the other, because each bench takes two cores at its peak.
# Both run even when the first fails, and the target fails if either did.
LOOP_ENDS := 12 18

loop-ends: build
	@status=0; for n in $(LOOP_ENDS); do \
		echo "loop-ends: N = $$n at tt"; \
		signoff sim signoff/mesaclk.toml loop --corner tt --at loop_n=$$n --out build/loop-ends/n$$n || status=1; \
	done; exit $$status

# Run the range bench at the typical corner, for the tuning plot
range:
	signoff sim signoff/mesaclk.toml range --corner tt

# Draw the datasheet plots from the latest runs
plots:
	$(PYTHON) doc/plots.py

test: build
	$(PYTHON) -m pytest -q tests

# Give signoff half the cores, because the loop, offset and tdc benches run two processes
# each. At a load of 12 on 8 cores every bench took 25 to 55% more CPU than alone.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); j=$$((n / 2)); [ $$j -lt 2 ] && j=2; echo $$j)

check: test
	signoff run -j $(SIGNOFF_JOBS) signoff/mesaclk.toml

clean:
	rm -rf build
