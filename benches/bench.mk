# Bench-side logic, included by the top Makefile. Each whole-converter deck
# runs albrix_cosim and its own test equipment in one Icarus simulation.

BENCH_BUILD := build/bench
COSIM_SOURCES := rtl/albrix_cosim.sv $(RTL_SOURCES) $(RTL_CELL_MODELS)
PLAYER_SOURCES := benches/bench_cosim.sv benches/stimulus_player.sv
SEARCH_SOURCES := benches/residual_window.sv benches/residual_search.sv benches/bench_cosim.sv

.PHONY: bench-cosim bench-test

bench-cosim: $(BENCH_BUILD)/ramp_cosim.vvp $(BENCH_BUILD)/sine_cosim.vvp $(BENCH_BUILD)/residual_cosim.vvp \
  $(BENCH_BUILD)/agreement_cosim.vvp

$(BENCH_BUILD)/%_cosim.vvp: benches/%_table.sv $(PLAYER_SOURCES) rtl/albrix_cosim.sv $(RTL_SOURCES) | rtl-check-pdk
	@mkdir -p $(@D)
	$(IVERILOG) -s bench_cosim -o $@ $(PLAYER_SOURCES) $< $(COSIM_SOURCES) 2> $@.log \
	  || { cat $@.log; rm -f $@; exit 1; }
	@$(RTL_FILTER) $@.log || true

$(BENCH_BUILD)/residual_cosim.vvp: $(SEARCH_SOURCES) rtl/albrix_cosim.sv $(RTL_SOURCES) | rtl-check-pdk
	@mkdir -p $(@D)
	$(IVERILOG) -DRESIDUAL_SEARCH -s bench_cosim -o $@ $(SEARCH_SOURCES) $(COSIM_SOURCES) 2> $@.log \
	  || { cat $@.log; rm -f $@; exit 1; }
	@$(RTL_FILTER) $@.log || true

$(BENCH_BUILD)/residual_search_tb.vvp: tests/rtl/residual_search_tb.sv benches/residual_window.sv benches/residual_search.sv
	@mkdir -p $(@D)
	$(IVERILOG) -s residual_search_tb -o $@ benches/residual_window.sv benches/residual_search.sv $<

bench-test: $(BENCH_BUILD)/residual_search_tb.vvp $(BENCH_BUILD)/flow_activity.vvp
	vvp -n $(BENCH_BUILD)/residual_search_tb.vvp
	vvp -n $(BENCH_BUILD)/flow_activity.vvp +vcd=$(BENCH_BUILD)/flow_activity.vcd

# the flow bench's activity record, run here on the RTL
$(BENCH_BUILD)/flow_activity.vvp: benches/flow_activity.sv $(RTL_SOURCES) | rtl-check-pdk
	@mkdir -p $(@D)
	$(IVERILOG) -s flow_activity -o $@ $< $(RTL_SOURCES) $(RTL_CELL_MODELS) 2> $@.log \
	  || { cat $@.log; rm -f $@; exit 1; }
	@$(RTL_FILTER) $@.log || true
