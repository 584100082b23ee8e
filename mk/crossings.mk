# SWEEPS OUTSIDE CI
# Each block's shortest bench at the crossings of the specification's ranges, the two-start
# sequence bench at ss and ff, and the start after reset at tt, ss, ff and every crossing.
# Logs go to SWEEPS, two runs at a time.
SWEEPS ?= build/sweeps
CROSSINGS = ss_cold ff_hot_low tt_slow_passives tt_fast_passives
CROSSING_BENCHES = qvco_start outbuf_drive divider_speed refpath_edges detector_gain filter_preset fll_deadzone bias_op vctrl_leak \
                   vctrl_window oxide outbuf_iq

.PHONY: crossings sequence_corners reset_start_corners

crossings: all
	@mkdir -p $(SWEEPS)
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
	    xargs -P 2 -n 2 sh -c '$(SIGNOFF) sim bench/crossings.toml $$0 --corner $$1 -j 1 --out $(SWEEPS)/$$0.$$1 \
	        > $(SWEEPS)/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"; grep -E "^$$0 $$1:" $(SWEEPS)/$$0.$$1.log'

sequence_corners: all
	@mkdir -p $(SWEEPS)
	@for corner in ss ff; do echo $$corner; done | \
	    xargs -P 2 -n 1 sh -c '$(SIGNOFF) sim $(CONFIG) qvco_seq --corner $$0 -j 1 --out $(SWEEPS)/qvco_seq.$$0 \
	        > $(SWEEPS)/qvco_seq.$$0.log 2>&1; echo "qvco_seq $$0: exit $$?"; grep -E "^qvco_seq $$0:" $(SWEEPS)/qvco_seq.$$0.log'

# The row holds reset_start at -40 C, so each sign-off corner is run at its own temperature.
# The crossings' configuration has no such row, and a dash leaves their temperature as it is.
reset_start_corners: all
	@mkdir -p $(SWEEPS)
	@{ echo $(CONFIG) tt 27; echo $(CONFIG) ss 125; echo $(CONFIG) ff -40; \
	   for corner in $(CROSSINGS); do echo bench/crossings.toml $$corner -; done; } | \
	    xargs -P 2 -n 3 sh -c 'at="--at temp=$$2"; [ "$$2" != - ] || at=; \
	        $(SIGNOFF) sim $$0 reset_start --corner $$1 $$at -j 1 --out $(SWEEPS)/reset_start.$$1 \
	        > $(SWEEPS)/reset_start.$$1.log 2>&1; echo "reset_start $$1: exit $$?"; grep -E "^reset_start $$1" $(SWEEPS)/reset_start.$$1.log'
