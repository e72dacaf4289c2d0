# mesaclk build and checks

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export MPLBACKEND := Agg

MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all build loop range plots test check clean

all: build loop range plots

# Compile the behavioural model
build: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Run the loop bench at the typical corner
loop: build
	signoff sim signoff/mesaclk.toml loop --corner tt

# Run the range bench at the typical corner, for the tuning plot
range:
	signoff sim signoff/mesaclk.toml range --corner tt

# Draw the datasheet plots from the latest runs
plots:
	$(PYTHON) doc/plots.py

test: build
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/mesaclk.toml

clean:
	rm -rf build
