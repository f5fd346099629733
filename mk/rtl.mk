# sequencer for d_cosim and its testbench, compiled by icarus
IVERILOG ?= iverilog
STDCELL_VERILOG ?= $(firstword $(wildcard \
	$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog \
	$(PDK_ROOT)/libs.ref/sg13g2_stdcell/verilog \
	/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog))
STDCELL_SOURCES := $(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v

RTL_DIR := build/rtl
RTL_SOURCES := rtl/sequencer.sv

.PHONY: rtl

rtl: $(RTL_DIR)/sequencer.vvp $(RTL_DIR)/seq_tb.vvp

# the kit's cell models trigger one 'sorry' line per specify path, so the
# compiler output goes to a log that is shown only on failure
$(RTL_DIR)/sequencer.vvp: $(RTL_SOURCES) $(STDCELL_SOURCES) mk/rtl.mk
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -s sequencer -o $@ $(RTL_SOURCES) $(STDCELL_SOURCES) \
		> $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }

$(RTL_DIR)/seq_tb.vvp: tests/rtl/seq_tb.sv $(RTL_SOURCES) $(STDCELL_SOURCES) mk/rtl.mk
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -s seq_tb -o $@ tests/rtl/seq_tb.sv $(RTL_SOURCES) $(STDCELL_SOURCES) \
		> $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }
