# vctrl_leak at ff_hot_low: standby leakage over 5 nA

## Seen

`make crossings` at commit 3c59b80, with the QVCO core and bank extracted, read leak_worst_na = 5.11 nA at ff_hot_low (ff, 125 C, 1.71 V, res and cap low), against at most 5 nA for standby_leak. The same bench at the ff sign-off corner at 125 C (1.89 V) reads 4.51 nA, and the schematic run of d127a27 read 3.21 nA at ff_hot_low. The other three crossings are cold or at 27 C and read 0.04 nA.

## Where the current goes

A scratch copy of the bench with a 0 V source in each block's vctrl pin (`/work/runs/wt_cross/scratch/leak_ffhl`, same commit and crossing) splits it as follows. A positive figure leaves vctrl into the block.

| Block | at 1.30 V | at 0.40 V |
|---|---|---|
| QVCO (extracted core and bank) | 3.66 nA | 3.63 nA |
| sampling pump | 1.29 nA | 0.63 nA |
| helper pump (fll) | 0.18 nA | 0.04 nA |
| loop filter preset switch | -0.01 nA | -0.02 nA |
| window comparator | 0 | 0 |

The same copy at the ff sign-off corner at 125 C (1.89 V, `leak_ff125`) reads 3.66 nA in the QVCO, 0.83 nA in the sampling pump and 0.04 nA in the helper at 1.30 V, 4.51 nA in all. The 0.6 nA that the crossing adds is the two pumps' at the lower supply, while the QVCO's share does not move with the supply. The runs at bb27aca, after the change to vmid, read the same to 0.01 nA (`leak_ffhl_bb27aca`).

## Cause

Most of the current is the QVCO's, from the junctions that the drawn core and bank put on vctrl, and it is nearly flat over vctrl. The sampling pump adds 1.3 nA at the top of the range, 0.46 nA more than at 1.89 V. Neither is a block of the crossings' own scope, so the causes inside them were not traced here.

## Fix

None yet. The QVCO's share alone (3.66 nA) is above the 3.21 nA that the whole node read on the schematic at d127a27. The helper and the preset switch carry 0.17 nA together, and trimming them would leave no margin and hide where the current comes from. Why the helper's share rises from 0.04 to 0.18 nA at the lower supply was not traced. The QVCO's junctions on vctrl or the pump's standby path must come down, so the crossing stays open.

## After the sampling pump's follower

The sampling pump's idle outputs now run into a node that a follower holds at vctrl, with a standby tie of that node to vctrl (doc/notes/sspump-idle-levels.md), so its standby path no longer pulls vctrl toward the old idle levels. The same crossing then read 3.57 nA worst over 0.40 to 1.30 V (`signoff sim bench/crossings.toml vctrl_leak --corner ff_hot_low`, commit 87f8c85, QVCO core and bank extracted, /work/runs/main_cross_leak), within the 5 nA of standby_leak. The QVCO's own share was not split out again.
