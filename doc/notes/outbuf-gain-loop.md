# outbuf: gain loop stuck at full gain

The first gain loop compared (pk - pc) with (pt - pr) in a four-input OTA, with pk and pc on one pair and pt and pr on the other. A scratch copy of outbuf_drive at tt showed vg drifting the wrong way while the amplitude was low. Each pair saw about 0.1 V and was fully switched, so the two pairs cancelled and the loop had no gain.

We paired the inputs as pk against pt and pc against pr. The difference of differences is the same, but each pair now sees only a few tens of millivolts near regulation.

The same runs showed the peak detector reading about 50 mV low, because its followers conduct only near the crest. The tap follower pt now runs at 1.6 times the current of the others. Its extra gate-source drop has the same thermal-voltage form as the detector's error, so part of the error tracks over temperature, and the ratio trims the zero-crossing slope at tt.

The loop holds the peak, not the slope. The triode degeneration conducts more at large swing, so the crest grows faster than the zero-crossing slope, and at tt the slope over omega is 0.90 to 1.02 of the peak across tap swings of 0.45 to 0.9 V (outbuf_drive).
