# sspump: input pair loading the sampler

The first input pair was two 12/2 um nfets, a scaled copy of the bias block's reference device. With sspd in front of it, a scratch copy of detector_gain at tt gave 10.9 fC/rad for sampler and pump together against 79 fC/rad for the pump alone with 0.3 V/rad.

Each 12/2 gate adds well over 100 fF to a 50 fF hold capacitor. The sampler then tracks far below 4 GHz and the held sample shrinks.

The pair is now 3/0.5 um at the same current density (6 squares at 30 uA), which is about 8 fF a gate. The chain gain rose to 28.9 fC/rad in the same deck, and detector_gain at tt now gives 30.8 fC/rad. The rest of the shortfall is the tracking bandwidth of the sampler itself.
