# sspump: idle outputs sharing charge with vctrl away from vmid

## Seen

Between pulses the pump's up source ran into its own nfet diode (xua) and the down sink into its own pfet diode (xda). Those diodes held ou near 0.95 V and od near 0.71 V at tt whatever vctrl was, and at every pulse both nodes met vctrl and shared their charge with it. The spur bench held vctrl at 0.85 V, where the two charges nearly cancel, so it never saw them. The design review (section "Review of the loop on the drawn blocks") read 1.0 uA at 125 MHz with vctrl held at 0.50 and 1.20 V against 0.10 uA at 0.85 V, -59.5 and -59.7 dBc against -79.5 dBc, and a lock phase of -8.8 and -24.4 deg against -15.3 deg at tt.

The share is the same at every pulse, so the loop cancels it with a phase offset that moves with the lock voltage. What is left at 125 MHz is the difference in shape between the short share at the start of the pulse and the pump's own current over the rest of it.

## Fix

Between pulses ou and od now both run into one node, vrep, which a follower holds at vctrl. The up source feeds the down sink through vrep, so the follower carries only the difference, Gm times the held sample.

- The switches from ou and od to vrep (xrun, xrup, xrdn, xrdp) are as large as the pass gates and driven by the same pon and ponb, so each turns off as its pass gate turns on. At the quiescent current the drops across them are equal and opposite on ou and od.
- The follower has two stages: a low-Vt pfet pair at 5 uA, whose common mode reaches both ends of the settling range, and an nfet common-source stage against a 65 uA pfet source, with 0.1 pF of Miller capacitance and 0.2 pF on vrep. The 65 uA covers all that od can draw with the up source off, so vrep holds over the whole range of the held sample.
- In standby vrep is tied to vctrl by a minimum switch (xtn, xtp), so ou and od sit at vctrl and the off pass gates see no drain voltage.
- The old diodes moved ou and od with the sample, which added charge in phase with it. Without them the charge per radian fell by about 4 % at tt, so the two output copies (xpm1 and xpo2 with their cascodes) are now 1.05 times the diode-side devices.

The follower costs power. The pump's supply current at vctrl 0.85 V rose from 221 to 266 uA at tt, 229 to 274 uA at ss and 226 to 274 uA at ff (81 uW at tt), from chain copies in /work/runs/wt_spur/scratch (pw_*, pw6_*, schematic).

## Attempts

| Change | Figures | Source and run | Kept |
|---|---|---|---|
| One-stage follower (pfet pair, 30 uA), switches half the pass gates | 125 MHz current 0.25, 0.11 and 0.22 uA at 0.49, 0.85 and 1.06 V, lock phase spread 1.5 deg, 67.4 fC/rad at 0.85 V against 61.5 before | chains without QVCO at tt, scratch | no |
| The same, switches as large as the pass gates | 0.13, 0.11 and 0.14 uA, spread 0.2 deg, 69.1 fC/rad | the same | no |
| vrep from an ideal source at vctrl, as a check | 59.1 fC/rad | the same | no |
| Two-stage follower, 30 uA output source | 0.094, 0.091 and 0.064 uA, spread 1.5 deg, 58.9 fC/rad | the same | no |
| The same, output copies 1.05 (795da1e) | spur at the worst lock voltage -80.4, -85.5 and -75.5 dBc at tt, ss and ff, detector_charge -0.3, -8.6 and +8.8 %, but the model bench read loop_bw 3.87 MHz and phase_margin 54.07 deg at ss (5.75 and 50.66 before) | spur_p4_*, dg_p4_*, model_ss on 60c1d0a, extracted QVCO | no |
| A follower each for ru (ou) and rd (od), whose output devices carry the sources' own currents | ru and rd dip by about 100 mV during each pulse, as their load current steps by 31.5 uA, and stand 17 and -12 mV off vctrl when the next pulse starts | chains without QVCO at tt, scratch | no |
| Single vrep, output source 65 uA (59daa5e) | see Results | | yes |

The ideal source shows that the rise in gain of the first two rows came from the follower's output resistance. A one-stage follower holds vrep through about 1/gm of its pair, so the net current moves ou and od together and adds charge in phase with the sample.

The 30 uA output source was enough near lock but not over the model's detector run, whose phase walks 40 deg a reference cycle over the whole circle. Where od drew more than ou gave by over 30 uA, vrep fell, the next pulse's share pulled charge out of vctrl, and the charge curve lost its shape (48.3 fC at 2.77 rad at ss, against 26.7 fC with the old pump and 27.4 fC with the 65 uA source). The model fits that curve and took 5.22 uA/rad from it at ss, against 6.05 with the 65 uA source. The small-signal detector_gain bench at ss also read the saturation, as 47.1 fC/rad against 45.7 fC/rad.

## Model benches

With the pump's idle outputs following vctrl, the model's filter bench gave a hold capacitance of -0.08 fF at tt, and the model bench stopped. Its one ac sweep drives 1 A into vctrl and 1 nA into hold_p at once, and the pump carried some 10^-5 of vctrl's swing to the hold nodes, far more than the hold node's own response. The hold capacitance now comes from a sweep of its own with the current into vctrl off. On the old pump both ways give 41.2 fF at tt, and on the new pump the sweep of its own gives 41.3 fF (model_v6_tt). The follower's input and the standby switch add 5.3 fF on vctrl at tt (the filter deck's susceptance at 1 GHz, scratch runs filt_fix_old and filt_fix_new). The second sweep costs one more operating point, 7.0 s of CPU against 4.8 s for the deck at ff (scratch, lk, without signoff's .spiceinit). Driving the hold node with 1 A in the one sweep instead moved the vctrl figures by up to 0.3 %, so we kept two sweeps.

The model's leakage deck at ff took 43.6 s of CPU in model_v6_ff, and we first blamed the follower's tail (ft), which floated in standby. Under signoff's settings every point of that sweep goes through gmin and source stepping with the old pump as well, and hand runs of the same deck on a loaded machine took 24 to 37 s with the old pump, with the new one and with ft clamped, in no consistent order (scratch, lk). The clamp (xftc) stays, as for the follower's other standby nodes, and changes no figure: standby_leak reads 3.89, 3.83 and 3.54 nA with it (leak_v7_CORNER on 629c275), and the model bench at tt and ff gives the rows of the table below to the last digit (model_v7_tt, model_v7_ff).

## Bench

The spur bench now reads vmid from the bias block at the corner and runs at three lock voltages: the window's lower edge (0.51 V) and its upper edge (vmid + 0.18 (vdd - vmid)), each widened by the model's 20 mV, and vmid. At each it measures Kvco on two copies of code 32 at 50 mV either side, the lock phase and the 125 MHz current. `ref_spur_dbc` is the worst of the three and `lock_phase_spread_deg` the spread of the lock phase. A lock voltage that gives no figure fails the deck. The known-answer cases in `tests/test_detector_measure.sh` cover twice the ripple, a worse ripple at either end, a lock phase moved at one end, another vmid and supply, and a crossing or an oscillator missing at one end.

## Results

Spur bench at every corner, with the QVCO core and bank extracted and the sampler, pump, filter and bias schematic. Before is the pump of 4984f20 on the new bench (/work/runs/wt_spur/spur_before_CORNER), after is the pump of 59daa5e (spur_v6_CORNER).

| Corner | vctrl (V) | Spur before (dBc) | 125 MHz current before (uA) | Lock phase before (deg) | Spur after (dBc) | 125 MHz current after (uA) | Lock phase after (deg) |
|---|---|---|---|---|---|---|---|
| tt | 0.490 | -59.9 | 1.024 | -8.60 | -80.7 | 0.095 | -17.80 |
| tt | 0.846 | -78.5 | 0.113 | -15.26 | -80.2 | 0.093 | -17.03 |
| tt | 1.038 | -70.0 | 0.398 | -20.71 | -86.7 | 0.059 | -16.76 |
| ss | 0.490 | -62.4 | 0.877 | -12.27 | -88.0 | 0.048 | -24.77 |
| ss | 0.857 | -83.7 | 0.069 | -23.44 | -84.2 | 0.067 | -25.68 |
| ss | 1.030 | -73.0 | 0.325 | -29.95 | -91.0 | 0.042 | -24.48 |
| ff | 0.490 | -58.2 | 1.189 | -5.35 | -75.9 | 0.157 | -12.26 |
| ff | 0.853 | -72.7 | 0.208 | -10.02 | -86.6 | 0.043 | -11.35 |
| ff | 1.059 | -67.4 | 0.488 | -13.31 | -78.5 | 0.136 | -10.27 |

The worst spur went from -59.9, -62.4 and -58.2 dBc to -80.2, -84.2 and -75.9 dBc at tt, ss and ff, and the spread of the lock phase from 12.1, 17.7 and 8.0 deg to 1.0, 1.2 and 2.0 deg. At vmid the lock phase now sits 1.3 to 2.2 deg earlier than before. The worst point is the lower edge at ff, where the nfet halves of the switches carry most of the charge that they inject. The bench took 163, 169 and 195 s at tt, ss and ff, one deck alone on a loaded machine.

The rows that the pump feeds, on 59daa5e, against the CI run of 971611b:

| Row | tt | ss | ff | CI run (tt, ss, ff) | Source and run |
|---|---|---|---|---|---|
| detector_charge (%) | -1.8 | -11.3 | +10.7 | -0.9, -8.3, +10.7 | schematic, dg_v6_CORNER |
| standby_leak at 125 C (nA) | 3.89 | 3.83 | 3.54 | 3.94, 3.85, 4.51 | extracted QVCO, leak_v6_CORNER |
| loop_bw (MHz) | 6.47 | 5.74 | 7.22 | 6.28, 5.75, 7.00 | model, extracted QVCO, model_v6_CORNER |
| phase_margin (deg) | 52.34 | 50.57 | 50.91 | 53.25, 50.66, 51.80 | the same |
| jitter (ps) | 0.319 | 0.286 | 0.362 | 0.316, 0.285, 0.360 | the same, an estimate from device noise |

Against the CI run, loop_bw rose by 3 % at tt and ff and the phase margin fell by 0.9 deg there, with a higher detector gain in the model's fit of the charge curve (8.08 uA/rad at tt) and the 5.3 fF on vctrl. At ss, where the margin is tightest, it fell by 0.1 deg. The model bench's other rows hold: cold_start 16.85, 17.17 and 18.73 us, relock at 125 C 292, 292 and 342 ns, fll_margin 60.0, 65.9 and 54.0 deg, and supply_jitter 2.13, 1.29 and 5.31 ps (the stretch row stays missed at ff, 5.46 ps in the CI run).

The loop bench at tt, on the circuit of 59daa5e, before the tail clamp (loop_v6_tt, one deck at a time), read power_mw 34.31 mW (34.23 in the CI run), lock_start 79.4 ps, lock 0.62 ps, agreement 4.0 %, 32 edges in every cycle, transistor_correction_ok 1 and transistor_loop_share 0.95. It took 13.3 CPU minutes against 14.1 in the CI run's log: block measurements 1.6, fit 1.0, settling run 5.4 and transistor run 5.3.

All runs are in /work/runs/wt_spur. With the pump's tail fault applied to a copy of 59daa5e, the model bench at ff reads loop_bw 9.44 MHz and phase_margin 42.65 deg (fault_v6_ff), so loop_bw still catches it.
