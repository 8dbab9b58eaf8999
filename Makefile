# MERTIA build and verification

CORNER ?= tt
RUNS := build/signoff

.PHONY: all setup test check demo sim clean

all: check

setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: setup
	python3 -m pytest -q tests

check: test
	@status=0; \
	for config in signoff/mertia.toml signoff/core.toml; do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

demo: setup
	signoff sim signoff/mertia.toml channel --corner tt
	python3 benches/plot_channel.py $(RUNS)/mertia.sim.channel/spec/channel/tt build/channel_steps.png

sim:
	signoff sim signoff/mertia.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
