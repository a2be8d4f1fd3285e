# ----------------------------------------------------------------------------
# Makefile  loop logic build for co-simulation
# ----------------------------------------------------------------------------

ROOT    := $(abspath ..)
BUILD   := $(ROOT)/build/logic
SOURCES := hk_mash.sv pword.sv loop_logic.sv
LOGIC   := sync_bits.sv reset_sync.sv edge_counter.sv divider.sv lock_detect.sv \
           stiquad_seq.sv stiquad_regs.sv hk_mash.sv pword.sv stiquad_logic.sv
TESTS   := $(ROOT)/tests

.PHONY: all lint synth reset clean

all: $(BUILD)/loop_logic.vvp $(BUILD)/settle_logic.vvp

# Loaded by d_cosim through ivlng in benches/lib/logic_cosim.sp
$(BUILD)/loop_logic.vvp: $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s loop_logic -o $@ $(SOURCES)

lint:
	verilator --lint-only -Wall --top-module loop_logic $(SOURCES)
	verilator --lint-only -Wall --top-module stiquad_logic $(LOGIC)

# fails on any latch
synth:
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p "read_slang $(LOGIC) --top stiquad_logic; \
	    synth -top stiquad_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH_*"

# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

reset: $(BUILD)/stiquad_reset.vvp
	vvp -n $<

$(BUILD)/stiquad_reset.vvp: $(LOGIC) $(TESTS)/stiquad_reset_tb.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s stiquad_reset_tb -o $@ $^

clean:
	rm -f $(BUILD)/loop_logic.vvp $(BUILD)/stiquad_reset.vvp

# Loop logic with the behavioural divider, for the settling run
$(BUILD)/settle_logic.vvp: $(SOURCES) sync_bits.sv $(ROOT)/benches/lib/mmd_behav.sv \
                           $(ROOT)/benches/lib/settle_logic.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s settle_logic -o $@ $^
