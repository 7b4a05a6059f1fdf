# Logic simulation rules, included by the top Makefile

RTL_SOURCES := rtl/albrix_pkg.sv rtl/albrix_logic.sv rtl/cal_search.sv rtl/thermo_encoder.sv
RTL_CELL_MODELS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
                  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
RTL_BUILD := build/rtl

# Icarus stops on the timing paths of the kit's cell models, so their specify
# blocks are switched off. Its remaining "sorry" notes on those paths are
# filtered, every other message is shown.
IVERILOG := iverilog -g2012 -gno-specify
RTL_FILTER := grep -v 'sorry: ifnone with an edge-sensitive path'

RTL_SETTLE_VALUES := 16 26

.PHONY: rtl-test rtl-lint rtl-cosim rtl-check-pdk

rtl-check-pdk:
	@test -n "$(PDK_ROOT)" && test -f "$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v" \
	  || { echo "PDK_ROOT does not point at the IHP kit"; exit 1; }

rtl-cosim: $(RTL_BUILD)/albrix_cosim.vvp

$(RTL_BUILD)/albrix_cosim.vvp: rtl/albrix_cosim.sv $(RTL_SOURCES) | rtl-check-pdk
	@mkdir -p $(@D)
	$(IVERILOG) -s albrix_cosim -o $@ rtl/albrix_cosim.sv $(RTL_SOURCES) $(RTL_CELL_MODELS) 2> $@.log \
	  || { cat $@.log; rm -f $@; exit 1; }
	@$(RTL_FILTER) $@.log || true

$(RTL_BUILD)/albrix_logic_tb_%.vvp: tests/rtl/albrix_logic_tb.sv $(RTL_SOURCES) | rtl-check-pdk
	@mkdir -p $(@D)
	$(IVERILOG) -s albrix_logic_tb -Palbrix_logic_tb.N_SETTLE=$* -o $@ $(RTL_SOURCES) $< $(RTL_CELL_MODELS) 2> $@.log \
	  || { cat $@.log; rm -f $@; exit 1; }
	@$(RTL_FILTER) $@.log || true

# The kit's clock gate model is written for event simulators, so the lint
# reads a plain latch in its place.
rtl-lint:
	verilator --lint-only -Wall --top-module albrix_cosim rtl/albrix_cosim.sv $(RTL_SOURCES) \
	  tests/rtl/sg13g2_lgcp_1.sv

rtl-test: rtl-lint $(foreach settle,$(RTL_SETTLE_VALUES),$(RTL_BUILD)/albrix_logic_tb_$(settle).vvp)
	@for settle in $(RTL_SETTLE_VALUES); do \
	  echo "albrix_logic_tb, N_SETTLE $$settle"; \
	  vvp -n $(RTL_BUILD)/albrix_logic_tb_$$settle.vvp || exit 1; \
	done
