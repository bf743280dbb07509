# rtl/Makefile: checks of plurell_ctrl (synthesisable SystemVerilog).
#   make -C rtl lint    Verilator --lint-only -Wall (waivers are commented in the sources)
#   make -C rtl synth   Yosys with read_slang: synth -top plurell_ctrl, no latch, check -assert
#   make -C rtl sim     every self-checking Icarus bench in tests/rtl (each must print RESULT PASS)
#   make -C rtl reset   the reset test alone: prints unknown_outputs = N
# Work files go to $(BUILD) (default build/rtl under the project root).
ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD   ?= $(ROOT)/build/rtl
RTL     := $(addprefix $(ROOT)/rtl/,plurell_ctrl.sv plurell_regs.sv plurell_filter.sv plurell_sd.sv \
             plurell_therm.sv plurell_lockdet.sv plurell_cyclecnt.sv)
TBDIR   := $(ROOT)/tests/rtl
BENCHES := tb_filter tb_decode tb_regs tb_lock tb_search

.PHONY: all lint synth sim reset
all: lint synth sim reset

$(BUILD):
	mkdir -p $@

lint:
	verilator --lint-only -Wall --top-module plurell_ctrl $(RTL)

synth: | $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p "read_slang $(RTL) --top plurell_ctrl; synth -top plurell_ctrl; \
	  check -assert; select -assert-none t:\$$dlatch* t:\$$_DLATCH*; tee -o $(BUILD)/synth_stat.txt stat"

$(BUILD)/%.vvp: $(TBDIR)/%.sv $(TBDIR)/tb_common.svh $(RTL) | $(BUILD)
	iverilog -g2012 -o $@ -I $(TBDIR) $< $(RTL)

sim: $(addprefix $(BUILD)/,$(addsuffix .vvp,$(BENCHES)))
	@for b in $(BENCHES); do \
	  vvp -n $(BUILD)/$$b.vvp > $(BUILD)/$$b.log; \
	  tail -n 3 $(BUILD)/$$b.log; \
	  grep -q '^RESULT PASS$$' $(BUILD)/$$b.log || exit 1; \
	done

reset: $(BUILD)/tb_reset.vvp
	@vvp -n $< > $(BUILD)/tb_reset.log
	@grep '^unknown_outputs = ' $(BUILD)/tb_reset.log
