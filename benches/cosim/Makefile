# benches/cosim/Makefile: the d_cosim build of plurell_ctrl and its smoke deck.
#   make -C benches/cosim vvp    BUILD/warm.svh from the WARM_* values below, then
#                                iverilog -g2012 -I BUILD -o BUILD/plurell_cosim.vvp \
#                                  benches/cosim/plurell_cosim.sv rtl/*.sv
#   make -C benches/cosim smoke  the vvp, then ngspice -b smoke.sp run in BUILD
# A bench script that needs other warm-start values writes its own warm.svh in its run folder
# and compiles there the same way (the .model line finds plurell_cosim.vvp in ngspice's folder).
ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
BUILD ?= $(ROOT)/build/cosim
RTL   := $(addprefix $(ROOT)/rtl/,plurell_ctrl.sv plurell_regs.sv plurell_filter.sv plurell_sd.sv \
           plurell_therm.sv plurell_lockdet.sv plurell_cyclecnt.sv)

# warm start of the smoke deck: band 16, fine code 512 (Q10.6), the IP's reset gains, N = 16
WARM_BAND   ?= 16
WARM_FINE   ?= 32768
WARM_P0     ?= 14000
WARM_KP_ACQ ?= 760
WARM_KI_ACQ ?= 24
WARM_KP_TRK ?= 131
WARM_KI_TRK ?= 8
WARM_NSEL   ?= 1

.PHONY: vvp smoke
vvp: $(BUILD)/plurell_cosim.vvp

$(BUILD)/warm.svh: Makefile | $(BUILD)
	printf '`define WARM_BAND %s\n`define WARM_FINE %s\n`define WARM_P0 %s\n`define WARM_KP_ACQ %s\n`define WARM_KI_ACQ %s\n`define WARM_KP_TRK %s\n`define WARM_KI_TRK %s\n`define WARM_NSEL %s\n' \
	  $(WARM_BAND) $(WARM_FINE) $(WARM_P0) $(WARM_KP_ACQ) $(WARM_KI_ACQ) $(WARM_KP_TRK) $(WARM_KI_TRK) $(WARM_NSEL) > $@

$(BUILD)/plurell_cosim.vvp: plurell_cosim.sv $(RTL) $(BUILD)/warm.svh
	iverilog -g2012 -I $(BUILD) -o $@ $(abspath plurell_cosim.sv) $(RTL)

smoke: $(BUILD)/plurell_cosim.vvp
	cd $(BUILD) && ngspice -b $(abspath smoke.sp)

$(BUILD):
	mkdir -p $@
