# outbuf: sequence flop read 1 in both sequences

In a scratch copy of outbuf_drive at tt, seq_q of the buffer that leads the I buffer read 1.8 V, the same as the buffer that lags. Two faults were found.

- A keeper inverter on the TSPC output (w=0.42, l=1) was stronger than the output-stage pfet, so fqb could not be pulled high within the clock's high phase.
- In either sequence seq_d changes only 62 ps from the sampling edge. Two series 1 um pfets could not charge the first-stage node in that time.

The keeper was removed and fqb is now held high by a pfet only while en is low, so a disabled buffer reports the wrong sequence. The first-stage pfets are 3 um and the output-stage pfet 2 um.
