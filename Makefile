# Pegtrim build and checks

# a failing run must not hide behind tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pegtrim.toml

RTL_OUT := build/rtl/trim_cal

.PHONY: all tables rtl layout test check channel signoff review plots clean

all: rtl tables

# device tables at tt
tables:
	$(PYTHON) -m pegtrim.tables

# calibration logic for d_cosim
rtl: $(RTL_OUT)

$(RTL_OUT): rtl/trim_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# drawn blocks, into build/gds/
layout:
	$(PYTHON) layout/core.py

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# the tests of the README
check: test signoff

# main job: the channel bench at tt
channel: rtl
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0

# every configuration in signoff/
signoff: rtl layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# review runs outside the sign-off, into build/review/
REVIEW := benches/review.toml
review: rtl
	mkdir -p build/review
	$(SIGNOFF) sim $(REVIEW) loop_delay --corner tt,slow_cold,fast_hot --samples 0 --out build/review/dr6 | tee build/review/dr6.log
	$(SIGNOFF) sim $(REVIEW) power_path --corner tt,slow_cold,fast_hot --samples 0 --out build/review/dr4 | tee build/review/dr4.log
	$(SIGNOFF) sim $(REVIEW) comparator --corner slow_cold --samples 0 --at temp=-20,85 --at code=0,15,16,31 --out build/review/dr3 | tee build/review/dr3.log
	$(SIGNOFF) sim $(REVIEW) calibration --corner tt,slow_cold,fast_hot --samples 0 --out build/review/dr1 | tee build/review/dr1.log
	$(SIGNOFF) sim $(REVIEW) logic_cosim --corner tt --samples 0 --at pgood_phase=0,10n,0.25u,0.49u --out build/review/dr1_phase | tee build/review/dr1_phase.log
	$(SIGNOFF) sim $(REVIEW) review_channel --corner tt --samples 0 --at vdd_off=1 --out build/review/vdd_off | tee build/review/vdd_off.log
	$(SIGNOFF) sim $(REVIEW) review_channel --corner tt --samples 0 --at tgap=14.51u --at gap=10u --out build/review/dr7 | tee build/review/dr7.log
	$(SIGNOFF) sim $(REVIEW) review_channel --corner tt --samples 0 --at tdip=14.51u --out build/review/dr8 | tee build/review/dr8.log

# plot of the last channel run at tt
plots:
	$(PYTHON) -m pegtrim.plot build/signoff/pegtrim.sim.channel/spec/channel/tt doc/channel_tt.png
