# Trim logic for ngspice d_cosim

RTL_BUILD := build/rtl
TRIM_SAR_SO := $(RTL_BUILD)/trim_sar.so
VLNGGEN_FLAGS := --default-language 1800-2017 --top-module trim_sar_cosim --x-initial-edge

.PHONY: rtl
rtl: $(TRIM_SAR_SO)

# Copy the source to a .v name, because vlnggen names its library after a .v file only.
# The x-initial-edge option lets reset, low from time zero, act as an edge.
$(TRIM_SAR_SO): rtl/trim_sar.sv mk/rtl.mk
	rm -rf $(RTL_BUILD)
	mkdir -p $(RTL_BUILD)
	cp rtl/trim_sar.sv $(RTL_BUILD)/trim_sar.v
	cd $(RTL_BUILD) && ngspice -n -- vlnggen $(VLNGGEN_FLAGS) trim_sar.v > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(RTL_BUILD)/vlnggen.log; exit 1; }
