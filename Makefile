PYTHON ?= python3
CORNER ?= tt

PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build layout plot-layout channel check-channel test lane lane-corners lane-split benches crossed logic model signoff plot-lane clean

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
	for bench in tx rxfront dline pdstep loop mdll sampler deser offset; do \
	  for corner in tt ss ff; do signoff sim signoff/lane.toml $$bench --corner $$corner || exit 1; done; done

# each block's shortest bench at the crossed corners, outside CI; every failure is recorded, so go on past one
crossed:
	for bench in tx rxfront dline pdstep loop mdll sampler deser; do \
	  for corner in ss_hot ff_hot_low ff_cold tt_rc_high ss_rc_low ff_rc_high; do \
	    signoff sim flows/crossed.toml $$bench --corner $$corner || echo "crossed: $$bench failed at $$corner"; done; done

# the logic's self-checking bench around the model at its nominal parameters
logic:
	signoff sim signoff/lane.toml logic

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
