# I output stuck high at ss inside the loop

The loop bench at ss stopped in its QVCO fit: the I output never crossed vdd/2 after the start. A longer run of the same fit deck (20 ns, code 32, vctrl 0.85 V) shows the reason. The QVCO oscillates with 0.76 V peak to peak on each tap and the CML stage follows (0.46 V peak to peak a side), but out_p sits at 1.71 V with 96 mV of ripple.

At ss the tap swing is 0.38 V a side, below the 0.45 V that the output buffer's CMOS path was checked at. Its self-biased inverters with the cross-coupled pair on out_p and out_n hold their state at this drive.

Not fixed yet. Either the CMOS path must toggle from 0.35 V a side at ss, or the QVCO must give more swing there. The lock rows at ss stay in `signoff/pending` until then.

With the present output buffer (differential preamp ahead of the self-biased inverters), the fit of the loop bench at ss does give I edges. It stops on a different fault instead, the taps that never cross after the start kick (`loop-output-stuck-tt.md`). No ss settling or transistor run has completed yet.

## Present leaves, with the buffer's bias switch fixed

The loop bench at ss (schematic, `build/loop2/sim.loop.ss`) picked code 20 from the bands and stopped in its first fit point (vctrl 0.85 V, window 11 to 14.7 ns). The I output toggles and the CML outputs cross, but:
- the I taps swing 0.46 V peak to peak around 0.29 V and `ti_p` never crosses `ti_n`, although the taps start at their running mean;
- `div4` has no rising edge after 11 ns, so the reference path would get no pulse and the loop can't close at ss.

Neither is fixed. The tap offset is the QVCO's, and the missing `div4` edge is the divider's or the I output's swing at 1.71 V and 125 C. The fit could read its edges on the tank instead of the taps, but without `div4` the ss runs would still stop.
