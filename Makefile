CORNER ?= tt
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
SIGNOFF ?= signoff
CONFIG = signoff/boxqlock.toml

BENCHES = loop model bank spur logic qvco qvco_seq qvco_start bank_caps outbuf_drive outbuf_slope divider_speed \
          refpath_edges detector_gain filter_preset fll_deadzone bias_op vctrl_leak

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

# One bench at one corner, e.g. make loop CORNER=ss
$(BENCHES): all
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) -j 1 --out build/signoff/sim.$@.$(CORNER)

signoff: all
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# Build, unit tests, the open items, then the whole sign-off run, whose verdict ends the log.
check: all
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory test || exit 1; \
	echo "signoff/pending:"; cat signoff/pending; echo; \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "sign-off run time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf build
