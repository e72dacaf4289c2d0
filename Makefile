# mesaclk build and checks

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export MPLBACKEND := Agg

MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

.PHONY: all build loop loop-ends range plots test check clean

all: build loop range plots

# Compile the behavioural model
build: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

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

check: test
	signoff run signoff/mesaclk.toml

clean:
	rm -rf build
