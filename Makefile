CORNER ?= tt
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF ?= signoff
CONFIG = signoff/boxqlock.toml

BENCHES = loop model bank spur logic qvco qvco_seq qvco_start bank_caps outbuf_drive outbuf_slope output_edges reset_start divider_speed \
          refpath_edges detector_gain filter_preset fll_deadzone bias_op vctrl_leak oxide outbuf_iq vctrl_window

.PHONY: all test check signoff pending clean $(BENCHES)

.DEFAULT_GOAL := all

# Each part's own rules
include $(sort $(wildcard mk/*.mk))

all: build/loopmeas build/test_wave

build/loopmeas: tools/src/loopmeas.cpp tools/src/wave.cpp tools/src/wave.hpp
	@mkdir -p build
	$(CXX) $(CXXFLAGS) -Itools/src tools/src/loopmeas.cpp tools/src/wave.cpp -o $@

build/test_wave: tests/test_wave.cpp tools/src/wave.cpp tools/src/wave.hpp
	@mkdir -p build
	$(CXX) $(CXXFLAGS) -Itools/src tests/test_wave.cpp tools/src/wave.cpp -o $@

test: all
	./build/test_wave
	./tests/test_loopmeas.sh
	./tests/test_bank_dnl.sh
	./tests/test_reset_start_measure.sh

# One bench at one corner, e.g. make loop CORNER=ss
$(BENCHES): all
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) -j 1 --out build/signoff/sim.$@.$(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# Build, unit tests, the open items, then the sign-off runs. The drawn blocks' configurations are
# short and run first, one after the other, on every core. The top level then runs SIGNOFF_JOBS
# benches at once (three quarters of the cores, two at least), and the loop and model benches run
# BENCH_JOBS decks each, so that the simulations running at once stay near the number of cores. Every verdict is printed again at
# the end with the run's wall time.
CORES := $(shell nproc)
SIGNOFF_JOBS ?= $(shell echo $$(( $(CORES) * 3 / 4 > 2 ? $(CORES) * 3 / 4 : 2 )))
BENCH_JOBS ?= 2
export BENCH_JOBS
DRAWN_CONFIGS = $(wildcard signoff/qvco_core.toml signoff/bank.toml)

check: all
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory test || exit 1; \
	echo "signoff/pending:"; cat signoff/pending; echo; \
	mkdir -p build/check; status=0; verdicts=""; \
	for config in $(DRAWN_CONFIGS) $(CONFIG); do \
	    name=$$(basename $$config .toml); jobs=$(CORES); \
	    [ $$config != $(CONFIG) ] || jobs=$(SIGNOFF_JOBS); \
	    echo "signoff run $$config -j $$jobs (BENCH_JOBS=$(BENCH_JOBS)):"; \
	    begun=$$(date +%s); \
	    { $(SIGNOFF) run $$config -j $$jobs; echo $$? > build/check/$$name.status; } | tee build/check/$$name.log; \
	    done_status=$$(cat build/check/$$name.status); [ $$done_status -le $$status ] || status=$$done_status; \
	    verdicts="$$verdicts\n$$name: $$(tail -n 1 build/check/$$name.log) ($$(( $$(date +%s) - begun )) s, exit $$done_status)"; \
	    echo; \
	done; \
	echo "sign-off run time: $$(( $$(date +%s) - start )) s"; \
	printf '%b\n' "$$verdicts"; \
	exit $$status

clean:
	rm -rf build
