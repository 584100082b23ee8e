CORNER ?= tt
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF ?= signoff
CONFIG = signoff/boxqlock.toml

BENCHES = loop model bank spur logic qvco qvco_seq qvco_start bank_caps outbuf_drive outbuf_slope divider_speed \
          refpath_edges detector_gain filter_preset fll_deadzone bias_op vctrl_leak oxide outbuf_iq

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

# One bench at one corner, e.g. make loop CORNER=ss
$(BENCHES): all
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) -j 1 --out build/signoff/sim.$@.$(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# Build, unit tests, the open items, then the sign-off runs. The drawn blocks' configurations run
# beside the top level's, which is the longest; every verdict is printed again at the end.
DRAWN_CONFIGS = $(wildcard signoff/qvco_core.toml signoff/bank.toml)

check: all
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory test || exit 1; \
	echo "signoff/pending:"; cat signoff/pending; echo; \
	mkdir -p build/check; pids=""; \
	for config in $(DRAWN_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	{ $(SIGNOFF) run $(CONFIG); echo $$? > build/check/boxqlock.status; } | tee build/check/boxqlock.log; \
	status=$$(cat build/check/boxqlock.status); \
	verdicts="boxqlock: $$(tail -n 1 build/check/boxqlock.log)"; \
	for entry in $$pids; do \
	    pid=$${entry%%:*}; name=$${entry#*:}; \
	    wait $$pid; drawn=$$?; [ $$drawn -le $$status ] || status=$$drawn; \
	    echo; echo "signoff run signoff/$$name.toml (exit $$drawn):"; cat build/check/$$name.log; \
	    verdicts="$$verdicts\n$$name: $$(tail -n 1 build/check/$$name.log)"; \
	done; \
	echo "sign-off run time: $$(( $$(date +%s) - start )) s"; \
	printf '%b\n' "$$verdicts"; \
	exit $$status

clean:
	rm -rf build
