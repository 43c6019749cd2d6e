# Pegtrim build and checks

# a failing run must not hide behind tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/pegtrim.toml

RTL_OUT := build/rtl/trim_cal

.PHONY: all tables rtl model model-efficiency model-comparator layout flow test check channel signoff review pads range power-up crossings mismatch noise trains sweep plots clean

all: rtl model tables layout

# device tables at tt
tables:
	$(PYTHON) -m pegtrim.tables

# calibration logic for d_cosim
rtl: $(RTL_OUT)

$(RTL_OUT): rtl/trim_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# channel model for ngspice
MODEL_OUT := build/model/pegtrim_channel.osdi
model: $(MODEL_OUT)

$(MODEL_OUT): model/pegtrim_channel.va
	mkdir -p build/model
	openvaf $< -o $@

# efficiency of the channel model at tt with its default parameters, into build/model/
model-efficiency: rtl model
	$(SIGNOFF) sim model/review.toml model_efficiency --corner tt --samples 0 --out build/model/efficiency

# comparator delay against the ramp rate, transistors and model, into build/model/
model-comparator: layout model
	$(SIGNOFF) sim model/comparator.toml comparator_ramp comparator_lead --corner tt --samples 0 --at rate=1e8,3e7,1e7,3e6,1e6 -j 2 --out build/model/comparator
	$(SIGNOFF) sim model/review.toml comparator_ramp_model comparator_lead_model --corner tt --samples 0 --at rate=1e8,3e7,1e7,3e6,1e6 -j 2 --out build/model/comparator_model

# drawn blocks, into build/gds/
layout:
	$(PYTHON) layout/core.py

# calibration logic through the OpenROAD flow, into build/flow/
flow:
	bash flow/run.sh

# measurement tests
test:
	$(PYTHON) -m pytest -q tests

# the tests of the README
check: test signoff

# main job: the channel bench at tt
channel: rtl layout
	$(SIGNOFF) sim $(CONFIG) channel --corner tt --samples 0

# every configuration in signoff/
signoff: rtl model layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# review runs outside the sign-off, into build/review/; a missed row or a
# failed run is printed and the next run goes on
REVIEW := benches/review.toml
review: rtl layout
	mkdir -p build/review
	-$(SIGNOFF) sim $(REVIEW) loop_delay --corner tt,slow_cold,fast_hot --samples 0 --out build/review/dr6 | tee build/review/dr6.log
	-$(SIGNOFF) sim $(REVIEW) power_path --corner tt,slow_cold,fast_hot --samples 0 --out build/review/dr4 | tee build/review/dr4.log
	-$(SIGNOFF) sim $(REVIEW) comparator --corner slow_cold --samples 0 --at temp=-20,85 --at code=0,15,16,31 --out build/review/dr3 | tee build/review/dr3.log
	-$(SIGNOFF) sim $(REVIEW) calibration --corner tt,slow_cold,fast_hot --samples 0 --out build/review/dr1 | tee build/review/dr1.log
	-$(SIGNOFF) sim $(REVIEW) logic_cosim --corner tt --samples 0 --at pgood_phase=0,10n,0.25u,0.49u --out build/review/dr1_phase | tee build/review/dr1_phase.log
	-$(SIGNOFF) sim $(REVIEW) review_channel --corner tt --samples 0 --at vdd_off=1 --out build/review/vdd_off | tee build/review/vdd_off.log
	-$(SIGNOFF) sim $(REVIEW) review_channel --corner tt --samples 0 --at tgap=14.51u --at gap=10u --out build/review/dr7 | tee build/review/dr7.log
	-$(SIGNOFF) sim $(REVIEW) review_channel --corner tt --samples 0 --at tdip=14.51u --out build/review/dr8 | tee build/review/dr8.log
	-$(SIGNOFF) sim $(REVIEW) power_path --corner tt,slow_cold,fast_hot --samples 0 --at vout_hold=1.25 -j 3 --out build/review/dr13 | tee build/review/dr13.log

# pad on sense at 1, 2, 5 and 10 pF, highest one-cycle mean of each
pads: rtl layout
	mkdir -p build/review
	-$(SIGNOFF) sim $(CONFIG) channel --corner tt,fast_hot --samples 0 --at cpad_sense=1p,2p,5p,10p --at iload=95u --at rload=30k -j 6 --out build/review/pads_95u_30k | tee build/review/pads_95u_30k.log
	-$(SIGNOFF) sim $(CONFIG) channel --corner tt,fast_hot --samples 0 --at cpad_sense=1p,2p,5p,10p --at iload=50u --at rload=70k -j 6 --out build/review/pads_50u_70k | tee build/review/pads_50u_70k.log

# operating range: band, output efficiency and load current at four load points
RANGE_POINTS := 30u:30k 30u:70k 95u:30k 60u:70k
range: rtl layout
	mkdir -p build/review
	for point in $(RANGE_POINTS); do \
	  current=$${point%:*}; load=$${point#*:}; \
	  $(SIGNOFF) sim $(CONFIG) channel --corner tt,slow_cold,fast_hot --samples 0 --at iload=$$current --at rload=$$load -j 6 \
	    --out build/review/range_$${current}_$${load} | tee build/review/range_$${current}_$${load}.log || echo "range run $$point failed"; \
	done

# cold start at every corner: vmax, junction bias and device voltages
power-up: rtl layout
	mkdir -p build/review
	-$(SIGNOFF) sim $(REVIEW) power_up --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/review/power_up | tee build/review/power_up.log

# crossings of the corners, each block's shortest bench once (the input peak
# bears only on the power path)
CROSSING_BENCHES := power_path comparator calibration sink
crossings: rtl layout
	mkdir -p build/review
	-$(SIGNOFF) sim $(REVIEW) $(CROSSING_BENCHES) --corner slow_cold --at temp=85 --samples 0 -j 8 --out build/review/cross_slow_hot | tee build/review/cross_slow_hot.log
	-$(SIGNOFF) sim $(REVIEW) $(CROSSING_BENCHES) --corner fast_hot --at vdd=1.62 --samples 0 -j 8 --out build/review/cross_fast_low_vdd | tee build/review/cross_fast_low_vdd.log
	-$(SIGNOFF) sim $(REVIEW) power_path --corner slow_cold --at vin_peak=5.5 --samples 0 -j 8 --out build/review/cross_slow_high_peak | tee build/review/cross_slow_high_peak.log
	-$(SIGNOFF) sim $(REVIEW) power_path --corner fast_hot --at vin_peak=4.5 --samples 0 -j 8 --out build/review/cross_fast_low_peak | tee build/review/cross_fast_low_peak.log
	-$(SIGNOFF) sim $(REVIEW) $(CROSSING_BENCHES) --corner tt_rc_high,tt_rc_low --samples 0 -j 8 --out build/review/cross_tt_rc | tee build/review/cross_tt_rc.log

# mismatch beside the calibration rows: window path and sink full scale
mismatch: rtl layout
	mkdir -p build/review
	-$(SIGNOFF) sim $(REVIEW) power_path --corner slow_cold --samples 10 -j 8 --out build/review/mismatch_power_path | tee build/review/mismatch_power_path.log
	-$(SIGNOFF) sim $(CONFIG) sink --corner tt,slow_cold,fast_hot --samples 20 -j 8 --out build/review/mismatch_sink | tee build/review/mismatch_sink.log

# input-referred noise of the headroom comparator from .noise, an estimate
noise: layout
	mkdir -p build/review
	-$(SIGNOFF) sim $(REVIEW) comparator_noise --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/review/noise | tee build/review/noise.log

# long records on the model: pulse trains, and the efficiency sweep with its CSV and plot
trains: rtl model layout
	mkdir -p build/review
	$(SIGNOFF) sim $(REVIEW) trains --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/review/trains | tee build/review/trains.log

sweep: rtl model layout
	mkdir -p build/review
	$(SIGNOFF) sim $(REVIEW) sweep --corner tt,slow_cold,fast_hot --samples 0 -j 3 --out build/review/sweep | tee build/review/sweep.log
	$(PYTHON) -m pegtrim.sweep report build/review/sweep doc/efficiency_sweep.png | tee build/review/sweep_report.log

# datasheet plots of the channel, step and calibration benches at tt and of the
# drawn core (PLOT_RUN=FOLDER draws an earlier run of the three benches instead)
PLOT_BENCHES := channel step calibration
PLOT_DIR = $(or $(PLOT_RUN),build/plots)
plots: rtl layout
ifeq ($(PLOT_RUN),)
	rm -rf build/plots
	$(SIGNOFF) sim $(CONFIG) $(PLOT_BENCHES) --corner tt --samples 0 -j 2 --out build/plots | tee build/plots.log
endif
	$(PYTHON) -m pegtrim.plot startup $(PLOT_DIR)/spec/channel/tt doc/startup_tt.png
	$(PYTHON) -m pegtrim.plot step $(PLOT_DIR)/spec/step/tt doc/step_tt.png
	$(PYTHON) -m pegtrim.plot calibration $(PLOT_DIR)/spec/calibration/tt doc/calibration_tt.png
	$(PYTHON) layout/plot_core.py doc/core.png
