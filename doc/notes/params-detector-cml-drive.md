# Detector run driven through the old CML load

The detector and filter decks drove the samplers from a sine behind 670 ohm at vdd - 0.4 V, the first cut of the CML stage. The stage now has a 300 ohm load at about 0.67 mA a side. In the model decks (qvco_buffers.sp with a probe of the CML outputs, tt, schematic) its outputs sat at 1.612 V and 1.611 V, a drop of 0.19 V, with 0.30 V differential peak, so the old drive set the sampler's RC and common mode wrongly.

The real stage is not placed in the detector run, because its gain loop needs some 40 ns to settle and the run would double. The decks now take the drive from tools/model_params.py (CML_AMP 0.15 V a side, CML_R 300 ohm, CML_DROP 0.2 V), and the sampler, the hold nodes of the filter deck and the held inputs of the leakage and pump noise decks all sit at that common mode. A corner's own swing error of the stage is not in the detector's figures. The stage regulates it against the replica, within 15 % by its design target.

With this drive the held slope at lock is 0.199 V/rad at tt (detector.sp, schematic), and the loop model reads 3.03 uA/rad of detector and pump gain.
