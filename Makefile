PYTHON ?= python3
SEQUENCER_VVP = build/sequencer/sequencer.vvp
SEQUENCER_TB_VVP = build/sequencer/sequencer_tb.vvp

.PHONY: all rtl sequencer test signoff typical clean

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

test: rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/coepac.toml

clean:
	rm -rf build
