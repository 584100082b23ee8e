# LOOP MODEL
# The ctrl comes from rtl/ctrl.sv, or from build/model/stub/ctrl.sv (never
# committed) until the RTL exists.
MODEL_CTRL := $(firstword $(wildcard rtl/ctrl.sv) build/model/stub/ctrl.sv)
MODEL_VDIR := build/model/vctrl
VERILATOR ?= verilator
VERILATOR_ROOT ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Imodel -isystem $(MODEL_VDIR) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
MODEL_SOURCES := model/params.cpp model/loop.cpp model/analysis.cpp
MODEL_HEADERS := model/params.hpp model/loop.hpp model/analysis.hpp
MODEL_OBJECTS := $(patsubst model/%.cpp,build/model/%.o,$(MODEL_SOURCES))
MODEL_LIBS := $(MODEL_VDIR)/libVctrl.a $(MODEL_VDIR)/libverilated.a

.PHONY: model test-model

all: build/boxqlock_model
test: test-model
model: build/boxqlock_model

$(MODEL_VDIR)/libVctrl.a: $(MODEL_CTRL)
	@mkdir -p build/model
	rm -rf $(MODEL_VDIR)
	$(VERILATOR) --cc $(MODEL_CTRL) --top-module ctrl -Mdir $(MODEL_VDIR) --build -j 1 -CFLAGS -O2 -Wno-fatal
$(MODEL_VDIR)/libverilated.a: $(MODEL_VDIR)/libVctrl.a

build/model/%.o: model/%.cpp $(MODEL_HEADERS) $(MODEL_VDIR)/libVctrl.a
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

# Other benches link $(MODEL_LINK) -pthread and compile with -Imodel
MODEL_LINK := build/model/libboxqlock_model.a $(MODEL_LIBS)

build/model/libboxqlock_model.a: $(MODEL_OBJECTS)
	rm -f $@
	ar rcs $@ $^

build/boxqlock_model: build/model/main.o build/model/libboxqlock_model.a $(MODEL_LIBS)
	$(CXX) $^ -pthread -o $@

build/test_model: build/model/test_model.o build/model/libboxqlock_model.a $(MODEL_LIBS)
	$(CXX) $^ -pthread -o $@

build/model/test_model.o: tests/model/test_model.cpp $(MODEL_HEADERS) $(MODEL_VDIR)/libVctrl.a
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

# The program must refuse a garbled parameter file and a missing one, a
# straight tuning law without its lock voltage or without a step, and a supply
# table from a file without the noise group.
test-model: build/test_model build/boxqlock_model
	./build/test_model tests/cases/model
	! ./build/boxqlock_model --params tests/cases/model/bad_number.params
	! ./build/boxqlock_model --params tests/cases/model/no_such_file.params
	./build/boxqlock_model --nominal tt --step 20 --cycles 2 | grep -q '^step 2 '
	./build/boxqlock_model --nominal tt --step 20 --cycles 2 --kvco 60e6 --vlock 0.9 | grep -q '^step 2 '
	! ./build/boxqlock_model --nominal tt --step 20 --cycles 2 --kvco 60e6
	! ./build/boxqlock_model --nominal tt --kvco 60e6 --vlock 0.9
	./build/boxqlock_model --nominal tt --supply-table build/model/supply_tt.txt | grep -q '^supply_jitter_pp_ps = '
	test $$(grep -c '^[0-9]' build/model/supply_tt.txt) -eq 136
	grep -Ev '^(pushing_hz_per_v|isf_rms|qmax_c|tank_noise_a2_hz|flicker_corner_hz|pump_noise_a2_hz|sampler_noise_v2|det_slope_v_rad|bias_noise_f_hz|bias_noise_a2_hz|bias_line_a|bias_sens_hz_per_a|ref_pn_dbc_hz) ' \
	    tests/cases/model/measured_tt_27.params > build/model/no_noise.params
	./build/boxqlock_model --params build/model/no_noise.params 2>&1 | grep -q '^note: no jitter or supply jitter'
	! ./build/boxqlock_model --params build/model/no_noise.params --supply-table build/model/supply_none.txt
