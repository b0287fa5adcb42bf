COSIM_DIR := build/cosim
LOGIC_SOURCES := $(shell cat rtl/logic.f)
LOGIC_COSIM_SOURCES := $(LOGIC_SOURCES) rtl/paltick_logic_cosim.sv
COSIM_FLAGS ?=
NGSPICE ?= ngspice

.PHONY: cosim logic-reset size FORCE

cosim: $(COSIM_DIR)/paltick_logic.so

# extra verilator flags (for example -GKP=1500) are kept in a file so that a change rebuilds
$(COSIM_DIR)/flags: FORCE
	@mkdir -p $(@D)
	@echo '$(COSIM_FLAGS)' | cmp -s - $@ || echo '$(COSIM_FLAGS)' > $@

# vlnggen names its output after the first .v argument and so writes .so for .sv
# sources, which is why the library is found and renamed here
$(COSIM_DIR)/paltick_logic.so: $(LOGIC_COSIM_SOURCES) rtl/logic.f rtl/build.mk $(COSIM_DIR)/flags
	rm -rf $(COSIM_DIR)/work_logic $@
	mkdir -p $(COSIM_DIR)/work_logic
	cd $(COSIM_DIR)/work_logic && $(NGSPICE) vlnggen -- -j 1 --top-module paltick_logic_cosim $(COSIM_FLAGS) \
		$(abspath $(LOGIC_COSIM_SOURCES)) > ../build_logic.log 2>&1
	@library=$$(find $(COSIM_DIR)/work_logic -maxdepth 1 -name '*.so' | head -n 1); \
	if [ -z "$$library" ]; then tail -n 40 $(COSIM_DIR)/build_logic.log; echo "vlnggen made no library"; exit 1; fi; \
	mv "$$library" $@

# Icarus reset test of the whole logic, prints unknown_outputs = N
logic-reset: $(LOGIC_SOURCES) tb/reset_tb.sv rtl/logic.f
	@mkdir -p build/logic
	@iverilog -g2012 -o build/logic/reset_tb tb/reset_tb.sv $(LOGIC_SOURCES)
	@vvp -n build/logic/reset_tb

# cells and flops of every module, generic yosys mapping with the hierarchy kept
size:
	@python3 bench/logic/size.py
