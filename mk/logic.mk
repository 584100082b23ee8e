# LOGIC
# The bench links the loop model's library, which Verilates rtl/ctrl.sv.
LOGIC_MODEL_LIBS := build/model/libboxqlock_model.a build/model/vctrl/libVctrl.a build/model/vctrl/libverilated.a

.PHONY: logic-lint logic-synth test-logic-reset logic-bench

all: build/logic_bench
test: test-logic-reset

build/logic_bench: bench/logic/logic_bench.cpp model/loop.hpp model/params.hpp $(LOGIC_MODEL_LIBS)
	@mkdir -p build
	$(CXX) $(CXXFLAGS) -Imodel bench/logic/logic_bench.cpp $(LOGIC_MODEL_LIBS) -pthread -o $@

logic-lint:
	verilator --lint-only -Wall rtl/ctrl.sv

logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang rtl/ctrl.sv; synth -top ctrl; check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr"

test-logic-reset:
	tests/reset/run_reset.sh

# The logic command bench, as signoff runs it
logic-bench:
	bench/logic/run_logic.sh
