PYTHON ?= python3
SEQUENCER_VVP = build/sequencer/sequencer.vvp
SEQUENCER_TB_VVP = build/sequencer/sequencer_tb.vvp

.PHONY: all rtl sequencer test typical supply-events overload damping clean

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

typical: rtl
	signoff sim signoff/coepac.toml transfer --corner typical

# recorded runs of the review findings R6 and R7; failures are recorded too
supply-events: rtl
	-signoff sim signoff/coepac.toml vdda_late --corner typical
	-signoff sim signoff/coepac.toml vdda_late --corner slow_cold

overload: rtl
	-signoff sim signoff/coepac.toml overload_code_511 --corner fast_hot
	-signoff sim signoff/coepac.toml overload_alpha_95 --corner fast_hot

# the damping limit at typical: overshoot appears once alpha passes alpha_max
damping: rtl
	-signoff sim signoff/coepac.toml damping_alpha_80 --corner typical
	-signoff sim signoff/coepac.toml damping_alpha_85 --corner typical
	-signoff sim signoff/coepac.toml damping_alpha_90 --corner typical

test: rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/coepac.toml

clean:
	rm -rf build
