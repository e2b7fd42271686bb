PYTHON ?= python3

# the packages that .ci/run installs, for make run by hand too
VENV := $(CURDIR)/build/venv/bin
ifneq ($(wildcard $(VENV)/python),)
export PATH := $(VENV):$(PATH)
endif
CORNER ?= tt

PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build layout plot-layout channel check-channel test lane lane-corners lane-split benches crossed offset-long sweep arrival-sweep arrival-coarse arrival-fine channel-margin logic flow plot-flow model signoff plot-lane clean

all: build test

build: check-channel layout

# the phase detector drawn from its script, never committed
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pd.tcl
	test -f build/layout/pd.gds

# picture of the drawn detector, committed as doc/pd_layout.png
plot-layout: layout
	$(PYTHON_EXE) flows/plot_layout.py --gds build/layout/pd.gds --out doc/pd_layout.png

# the channel subcircuit and its loss plot are generated and committed
channel:
	$(PYTHON) tools/channel/gen_channel.py --out spice/channel.sp --plot doc/channel_loss.png

check-channel:
	mkdir -p build/channel
	$(PYTHON) tools/channel/gen_channel.py --out build/channel/channel.sp
	diff -u spice/channel.sp build/channel/channel.sp

test:
	$(PYTHON) -m pytest -q tests

# the main job: the whole transistor lane at one corner
lane:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

lane-corners:
	for corner in tt ss ff; do signoff sim signoff/lane.toml lane --corner $$corner || exit 1; done

# transmitter die at 1.89 V, receiver die at 1.71 V
lane-split:
	LANE_VDD_TX=1.89 LANE_VDD_RX=1.71 signoff sim signoff/lane.toml lane --corner tt

benches:
	for bench in tx rxfront dline pdstep loop mdll mdll_repark sampler deser offset; do \
	  for corner in tt ss ff; do signoff sim signoff/lane.toml $$bench --corner $$corner || exit 1; done; done

# each block's shortest bench, and the model bench for the detectors' window, at the crossed corners, outside CI;
# every failure is recorded, so go on past one
CROSSED_BENCHES ?= tx rxfront dline pdstep loop mdll sampler deser model
CROSSED_CORNERS ?= ss_hot ff_hot_low ff_cold tt_rc_high ss_rc_low ff_rc_high
crossed:
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    signoff sim flows/crossed.toml $$bench --corner $$corner || echo "crossed: $$bench failed at $$corner"; done; done

# the offset search over a longer fixed-seed mismatch run than CI's 30 samples, outside CI;
# rows offset_trimmed and offset_carry print how many of the samples fall outside
OFFSET_SAMPLES ?= 200
offset-long:
	signoff sim signoff/lane.toml offset --corner tt --samples $(OFFSET_SAMPLES) -j $$(nproc) --out build/signoff/offset-long

# the logic's self-checking bench around the model at the tt run's parameters
logic:
	signoff sim signoff/lane.toml logic

# the five-corner sweep outside CI, every miss recorded in build/sweep, so go on past one
SWEEP_CORNERS ?= tt ss ff sf_hot fs_hot
SWEEP_BENCHES ?= tx rxfront dline pdstep mdll loop wake offset sampler deser lane
SWEEP_JOBS ?= 4
sweep: layout
	mkdir -p build/sweep
	for corner in $(SWEEP_CORNERS); do for bench in $(SWEEP_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P $(SWEEP_JOBS) -n 2 sh -c 'signoff sim flows/sweep.toml $$0 --corner $$1 --out build/sweep/$$0.$$1 \
	    > build/sweep/$$0.$$1.log 2>&1 || echo "sweep: $$0 stopped at $$1"'
	grep -h -E "^[a-z]+ [a-z_]+: " build/sweep/*.log > build/sweep/figures.txt

# the lane at each arrival phase and corner, outside CI. A run that signoff sim ends non-zero (a missed row or
# a stopped bench) is recorded in build/arrival/failed.txt and the sweep goes on, and the collection then fails
# on each log without its figures, naming it
ARRIVALS ?= 0.05 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95
ARRIVAL_JOBS ?= 4
# signoff/lane.toml holds tt, ss and ff alone, so the sweep's own five corners are not the default here
arrival-sweep: arrival-coarse arrival-fine

# lane runs into folder $(1), one for each corner and each value of setting $(2) in $(3)
define lane_runs
	mkdir -p $(1)
	rm -f $(1)/figures.txt $(1)/failed.txt
	for corner in $(SWEEP_CORNERS); do for value in $(3); do echo $$corner $$value; done; done | \
	  xargs -P $(ARRIVAL_JOBS) -n 2 sh -c '$(2)=$$1 signoff sim signoff/lane.toml lane --corner $$0 \
	    --out $(1)/$$0.$$1 > $(1)/$$0.$$1.log 2>&1 || echo "$$0 $$1" >> $(1)/failed.txt'
	$(PYTHON) flows/arrival_figures.py --out $(1)/figures.txt \
	  $(foreach corner,$(SWEEP_CORNERS),$(foreach value,$(3),$(1)/$(corner).$(value)))
endef

arrival-coarse: layout
	$(call lane_runs,build/arrival,LANE_ARRIVAL,$(ARRIVALS))

# the same 0.02 UI apart from 0.1 UI below to 0.2 UI above each corner's own wrap, which the lane bench finds on
# transistors: above it the lane locks at the window's top, below it at the window's low end
PAST_WRAP ?= -0.10 -0.08 -0.06 -0.04 -0.02 0.00 0.02 0.04 0.06 0.08 0.10 0.12 0.14 0.16 0.18 0.20
ifeq ($(origin SWEEP_CORNERS),file)
arrival-coarse arrival-fine: SWEEP_CORNERS = tt ss ff
endif
arrival-fine: layout
	$(call lane_runs,build/arrival_fine,LANE_PAST_WRAP,$(PAST_WRAP))

# the lane at tt at its worst arrival on the specified channel and on two lossier ones, outside CI;
# the channels are written to build/channel, never to spice/
CHANNEL_LOSSES ?= 6.0 6.6 7.2
channel-margin: layout
	mkdir -p build/channel build/channel_margin
	rm -f build/channel_margin/failed.txt
	for loss in $(CHANNEL_LOSSES); do \
	  $(PYTHON) tools/channel/gen_channel.py --loss-db $$loss --out build/channel/channel_$$loss.sp > /dev/null || exit 1; done
	for loss in $(CHANNEL_LOSSES); do echo $$loss; done | \
	  xargs -P $(ARRIVAL_JOBS) -n 1 sh -c 'LANE_CHANNEL=$(CURDIR)/build/channel/channel_$$0.sp signoff sim signoff/lane.toml \
	    lane --corner tt --out build/channel_margin/tt.$$0 > build/channel_margin/tt.$$0.log 2>&1 || \
	    echo "tt $$0" >> build/channel_margin/failed.txt'
	$(PYTHON) flows/arrival_figures.py --out build/channel_margin/figures.txt \
	  $(foreach loss,$(CHANNEL_LOSSES),build/channel_margin/tt.$(loss))

# the logic through the stock OpenROAD flow into build/flow, with its slack and route figures
flow:
	$(PYTHON) flows/logic_flow.py

# picture of the routed logic, committed as doc/logic_layout.png
plot-flow:
	$(PYTHON_EXE) flows/plot_layout.py --gds build/flow/results/sky130hd/lane_logic/base/6_final.gds \
	  --out doc/logic_layout.png --pixels 600

# block measurements, the model and the logic's training at one corner
model:
	signoff sim signoff/lane.toml model --corner $(CORNER)

signoff:
	signoff run signoff/lane.toml

clean:
	rm -rf build

# loop trace and sampler-input eyes of the last tt lane run, committed as doc/lane_tt_trace.png and doc/eye_sampler.png
plot-lane:
	$(PYTHON) flows/plot_lane.py --waves build/signoff/lane.sim.lane/spec/lane/tt/waves.txt --vdd 1.8 \
	  --title "lane at tt: vctl and data edges at the sampler" --out doc/lane_tt_trace.png
	$(PYTHON) flows/plot_eyes.py --run build/signoff/lane.sim.lane/spec/lane/tt --vdd 1.8 --label "lane at tt" \
	  --out doc/eye_sampler.png
