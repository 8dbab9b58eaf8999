# MERTIA build and verification

CORNER ?= tt
RUNS := build/signoff
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes each device's preprocessed code to a file of a fixed name
# in the temporary folder and deletes it once loaded, so two runs on one machine that share
# /tmp can delete each other's file. Every command here takes a temporary folder of its own.
export TMPDIR := $(CURDIR)/build/tmp
$(shell mkdir -p $(TMPDIR))

.PHONY: all setup test layout picture check cost demo sim logic-channel stress curves records clean

all: check

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	python3 -m pytest -q tests

# draw the core's three leaves into build/layout
layout:
	klayout -zz -r layout/mertia_core.py

# redraw the committed layout picture
picture:
	MERTIA_PICTURE=doc/core_layout.png klayout -zz -r layout/mertia_core.py

check: test layout
	@status=0; \
	for config in signoff/mertia.toml signoff/core.toml; do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# sum the CPU time of the last sign-off run of each configuration
COST_RUNS ?= $(RUNS)/mertia $(RUNS)/core
cost: setup
	python3 -m mertia.cost $(COST_RUNS)

demo: setup layout
	bash benches/demo.sh

sim: layout
	signoff sim signoff/mertia.toml $(BENCH) --corner $(CORNER)

# run the channel with the trim logic's own search at CORNER, in both ranges or in RANGE (0 or 1), outside CI
logic-channel: layout
	MERTIA_CHANNEL_SEARCH=logic signoff sim signoff/mertia.toml channel --corner $(CORNER) $(if $(RANGE),--at range=$(RANGE))

# rerun every deck that once stopped with "timestep too small"
stress: setup layout
	@status=0; \
	signoff sim tests/stress.toml wake_release search_trial --corner ss_cold || status=1; \
	signoff sim tests/stress.toml overload --corner ff_hot || status=1; \
	signoff sim tests/stress.toml clock_source --corner tt || status=1; \
	signoff sim signoff/mertia.toml channel wake --corner ss_cold || status=1; \
	signoff sim signoff/mertia.toml offset --corner tt --samples 30 || status=1; \
	exit $$status

# draw the datasheet's curves from signoff run folders
CURVE_RUNS ?= $(RUNS)/mertia/spec
curves: setup
	python3 doc/curves.py $(CURVE_RUNS) doc/curves

# run the model's long records at CORNER, outside CI
records: setup layout
	signoff sim -j 2 signoff/mertia.toml model --corner $(CORNER)
	python3 benches/records.py $(RUNS)/mertia.sim.model/spec/model/$(CORNER)

clean:
	rm -rf build
