# Logic: helper pull-in read as a rail

## Seen

With a rail defined as a flag in each of four consecutive 32-cycle windows, no cold start at tt locked in the logic bench (nominal tt parameters of the model). The search left code 27 about 12 MHz below 4.000 GHz, the helper's first pulses from a random divider phase swung vctrl to 0 V, and the pull-in back to about 1.07 V kept up_seen set for five consecutive windows. ACQUIRE stepped the code, stepped it back, and ended in FAIL with cause rail.

Raising the count to eight windows let the cold starts at tt and ss lock, but two cases of the logic bench still failed. The pull-in from +15 MHz stepped code 26 to 27. The ff cold start stepped code 38 to 37 and locked there, two codes from the nearest (39).

## Cause

A helper of 0.25 mA into 13 kohm drives vctrl to a rail for the whole of a long PFD pulse. When the helper is enabled, div32 is up to a reference period away from ref_fll, and the helper must pull that phase in with vctrl held at a rail. In the +15 MHz case dn_seen stayed set for 2 us with vctrl at 0 V and the QVCO 10.6 MHz slow. That is a pull-in of a phase lead, not a rail, yet a count of flagged windows cannot tell the two apart.

## Fix

The helper step now runs back-to-back count windows beside the flag windows and sums their error into a slip of div_clk against the reference over each run of one-way flags. At a rail div_clk slips the way the flags point (dn_seen with div_clk gaining), while on a pull-in it moves against them. A rail is a run of four or more windows with at least two counts (one div32 period) of slip in the flags' direction, or a run of 64 windows. One flag-free window does not end a run, because at a rail the phase error wraps through the dead zone once a period.

The logic bench now gives failures = 0, and 100 start phases at each corner with the bands moved by +15, -15 and 0 MHz at ACQUIRE stepped no code (model, nominal sets). A band far out of reach still steps, and a marginal one (3.4 MHz short at the rail, band read one count low at tt) takes about 9 us to step because its slip is slow.
