PYTHON ?= python3
SEQUENCER_VVP = build/sequencer/sequencer.vvp
SEQUENCER_TB_VVP = build/sequencer/sequencer_tb.vvp

.PHONY: all rtl sequencer logic-netlist pytest test typical powerdown-range vref-range supply-events overload damping model-records pipette crossings gmid layout flow sequencer-picture datasheet clean

all: rtl

rtl: $(SEQUENCER_VVP) $(SEQUENCER_TB_VVP)

$(SEQUENCER_VVP): rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(SEQUENCER_TB_VVP): rtl/sequencer.sv benches/sequencer/channel_model.sv benches/sequencer/sequencer_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

sequencer: $(SEQUENCER_TB_VVP)
	vvp -n $(SEQUENCER_TB_VVP)

typical: rtl layout logic-netlist
	signoff sim signoff/coepac.toml transfer --corner typical

# recorded runs of the review findings R6 and R7; failures are recorded too
supply-events: rtl layout
	-signoff sim signoff/coepac.toml supply_events vdda_late --corner typical,slow_cold -j 2 --out build/signoff/supply_events
	-signoff sim signoff/coepac.toml supply_events_pipette --corner typical,slow_cold -j 2 --out build/signoff/supply_events_pipette

overload: rtl layout
	-signoff sim signoff/coepac.toml overload_recovery overload --corner fast_hot,typical,slow_cold -j 2 --out build/signoff/overload
	-signoff sim signoff/coepac.toml overload_pipette --corner fast_hot,typical,slow_cold -j 2 --out build/signoff/overload_pipette
	-signoff sim signoff/coepac.toml overload_code_511 overload_alpha_95 --corner typical,slow_cold,fast_hot -j 2 --out build/signoff/overload_open

# the power-down current at 70 C, sequencer included, at both ends of the vdda and vddd ranges at each corner
powerdown-range: rtl layout logic-netlist
	-signoff sim signoff/coepac.toml powerdown --corner typical,slow_cold,fast_hot --at temp=70 --at vdd=3.0,3.6 --at vddd=1.08,1.32 -j 4 --out build/signoff/powerdown_range

# the supply monitor's trips against vref, with mismatch, for vref's allowed range; vdda ramps from 3.6 V so that
# a rising trip above 3.0 V is still seen
vref-range:
	-signoff sim signoff/coepac.toml vdda_monitor --corner typical,slow_cold,fast_hot --samples 10 --at vdd=3.6 --at vref_level=1.36,1.38,1.40,1.41,1.42,1.43 -j 7 --out build/signoff/vref_range

# the damping limit at each corner: overshoot appears once alpha passes alpha_max
damping: layout
	-signoff sim signoff/coepac.toml damping_alpha_80 damping_alpha_85 damping_alpha_90 --corner typical,slow_cold,fast_hot -j 2 --out build/signoff/damping
	-signoff sim signoff/coepac.toml damping_alpha_95 --corner fast_hot --out build/signoff/damping_95

# the model's long records at each corner, fitted in the same run, and its agreement behind 10 pF with cp_code set
model-records: rtl layout
	-signoff sim signoff/coepac.toml model_records --corner typical,slow_cold,fast_hot -j 2 --out build/signoff/model_records
	-signoff sim signoff/coepac.toml model_pipette --corner typical,slow_cold,fast_hot -j 2 --out build/signoff/model_pipette

# pipette-capacitance compensation beyond CI: the trim alone, the fast filter at every corner, 15 pF, the noise with cp_code set,
# and a cp_code one step either side of the trimmed one
PIPETTE_JOBS ?= 2

pipette: rtl layout
	-signoff sim signoff/coepac.toml cp_trim pipette_fast pipette_15pf pipette_noise pipette_code_below pipette_code_above --corner typical,slow_cold,fast_hot -j $(PIPETTE_JOBS) --out build/signoff/pipette

# the specification's crossings, the shortest bench of each block at each; misses are recorded, so make goes on
CROSSINGS = slow_cold_high_supply,fast_hot_low_supply,slow_hot_low_passives,fast_cold_high_passives
CROSSING_BENCHES = startup bandwidth noise linearity powerdown wake stability
CROSSING_JOBS ?= 2

crossings: rtl layout logic-netlist
	-signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(CROSSING_JOBS) --out build/signoff/crossings

# sg13_hv gm/ID tables under build/gmid/ and the figure doc/gmid.png
gmid:
	$(PYTHON) -m coepac.gmid tables --out build/gmid --figure doc/gmid.png

# drawn tia core; the picture doc/tia_layout.png comes from the same script with --png
layout:
	$${PYTHON_EXE:-python3} layout/tia.py --out build/layout/tia.gds

# the sequencer through the stock OpenROAD flow; the figures come from its final reports
FLOW_GDS = build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

flow:
	$(PYTHON) -m coepac.flow

$(FLOW_GDS): rtl/sequencer.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl flow/corner_report.tcl flow/run.sh
	flow/run.sh

# the routed sequencer on the kit's cell netlists, for the benches that count its supply current
LOGIC_NETLIST = build/sequencer/sequencer_routed.spice

$(LOGIC_NETLIST): $(FLOW_GDS) coepac/logic_netlist.py
	$(PYTHON) -m coepac.logic_netlist

logic-netlist: $(LOGIC_NETLIST)

# doc/sequencer_routed.png from the routed sequencer
sequencer-picture: $(FLOW_GDS)
	$${PYTHON_EXE:-python3} flow/picture.py $(FLOW_GDS) doc/sequencer_routed.png

# the datasheet's plots, doc/datasheet_*.png, drawn from the last signoff run of signoff/coepac.toml
# (make test) and the runs of make damping, make model-records and make pipette
datasheet:
	$(PYTHON) -m coepac.datasheet --out doc

# six simulations at once on the 8-core CI machine, to keep its CPU time down; with eight at once the runs of
# commits fec88a8 and 3dea29b took 103.6 and 107.5 CPU minutes (Design notes, CPU time of the pipette benches)
SIGNOFF_JOBS ?= 6

# the builds and pytest side by side, then signoff on what they built
test:
	$(MAKE) -j 4 rtl layout logic-netlist pytest
	signoff run -j $(SIGNOFF_JOBS) signoff/tia.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/coepac.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/wake_crossing.toml

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
