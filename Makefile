# MERTIA build and verification

CORNER ?= tt
RUNS := build/signoff

.PHONY: all setup test demo sim signoff lock clean

all: test

setup:
	python3 -m pip install --quiet -r requirements.txt

test:
	python3 -m pytest -q tests

demo:
	signoff sim signoff/mertia.toml channel --corner tt
	python3 benches/plot_channel.py $(RUNS)/mertia.sim.channel/spec/channel/tt build/channel_steps.png

sim:
	signoff sim signoff/mertia.toml $(BENCH) --corner $(CORNER)

signoff:
	signoff run signoff/mertia.toml
	signoff run signoff/core.toml

lock:
	signoff lock

clean:
	rm -rf build
