# Attempt cim4t2t/area_3

Written by `make attempt ATTEMPT=cim4t2t/area_3` on commit 2c608c3: doc/attempts/cim4t2t/area_3.toml built in a copy of the project and judged by `signoff run signoff/cim.toml --only drc,lvs,pex,spec`.

Sizes: 321 candidates screened, the best 3 run in full, from cim4t2t.toml within cim4t2t.bounds.toml

Verdict: SIGNOFF PARTIAL cim (not signed off): 3 passed; open: spec; not run: lock, lef, rebuilt, goals, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold: move of each storage node after 10 us with WL off and both bitlines at VDD, both stored states | at most 120 | 17.204 | mV | fs_1p32_85 | 0 | 17.204 | met |
| Read: rise of the low storage node during a read, both stored states | at most 0.3 | 0.21111 | V | sf_1p08_85 | 0.046786 | 0.21111 | met |
| Read: stored states that changed after a read, of both | at most 0 | 0 |  | tt_1p20_27 | 0 | 0 | met |
| Write delay: WL at 50 % to the Q and QB crossing, writing 0 and writing 1 | at most 0.5 | 0.088769 | ns | ss_1p08_27 | 0.052228 | 0.088769 | met |
| CIM delay: IN at 50 % to the restoring inverter's output at 50 %, with a 5 fF load | at most 250 | 206.28 | ps | ss_1p08_27 | 101.04 | 206.28 | met |
| CIM level: IN/W cases, of four, whose restored output is not within 10 % of the right rail | at most 0 | 0 |  | tt_1p20_27 | 0 | 0 | met |
| QB drift after 32 IN pulses, each a rise and a fall, with a stored 1 | at most 100 | 71.212 | mV | ff_1p32_85 | 1.44 | 71.212 | met |
| Cell area, bounding box of the bitcell | at most 6.5 | 43.202 | um2 | the bounding box of cim4t2t | 43.202 | 43.202 | missed |
| Hold, 40 mismatch samples at 1.08 V | at most 120 | 0.781 | mV | tt_1p08_27 sample 17 | 0 | 0.781 | met |
| Read disturb, 40 mismatch samples at 1.08 V | at most 0.3 | 0.1379 | V | tt_1p08_27 sample 27 | 0.10011 | 0.1379 | met |
| Read flips, 40 mismatch samples at 1.08 V | at most 0 | 0 |  | tt_1p08_27 sample 1 | 0 | 0 | met |
| Write delay, 40 mismatch samples at 1.08 V | at most 0.5 | 0.079015 | ns | tt_1p08_27 sample 28 | 0.074599 | 0.079015 | met |
| CIM delay, 40 mismatch samples at 1.08 V | at most 250 | 176.83 | ps | tt_1p08_27 sample 13 | 161.46 | 176.83 | met |
| CIM level errors, 40 mismatch samples at 1.08 V | at most 0 | 0 |  | tt_1p08_27 sample 1 | 0 | 0 | met |
| QB drift, 40 mismatch samples at 1.08 V | at most 100 | 57.862 | mV | tt_1p08_27 sample 20 | 2.046 | 57.862 | met |
| Hold in the array: move of each storage node of the probed cells after 10 us | at most 120 |  | mV |  |  |  | not measured |
| Read disturb in the array, worst probed cell | at most 0.3 |  | V |  |  |  | not measured |
| Read flips in the array | at most 0 |  |  |  |  |  | not measured |
| Write delay in the array, worst probed cell | at most 0.5 |  | ns |  |  |  | not measured |
| Write-then-read pattern (checkerboard, its inverse and walking ones on the corner words, 16 cycles), read at the pins: mismatched bits | at most 0 |  |  |  |  |  | not measured |
| CIM delay in the array, IN pin to the restored output, worst cell | at most 250 |  | ps |  |  |  | not measured |
| CIM level errors in the array | at most 0 |  |  |  |  |  | not measured |
| CIM pass, victim cases included: product bits that differ from numpy | at most 0 |  |  |  |  |  | not measured |
| QB drift in the array after 32 IN pulses with a stored 1 | at most 100 |  | mV |  |  |  | not measured |
| Data-retention voltage | at most 0.7 |  | V |  |  |  | not measured (stretch) |
| CIM energy per IN toggle, held against the 6T+2T peer in the comparison report | no limit | 27.798 | fJ | tt_1p20_27 | 1.4198 | 39.268 | measured (stretch) |
| Read energy | no limit | 21.045 | fJ | tt_1p20_27 | 12.381 | 31.111 | measured (stretch) |
| Write energy | no limit | 126.02 | fJ | tt_1p20_27 | 101.83 | 154.41 | measured (stretch) |
| Unity-gain-point hold margin, half the distance between the unity-gain points of the hold transfer curve | no limit |  | mV |  |  |  | not measured (stretch) |
| Hold, 40 mismatch samples at the corner of least hold margin | at most 120 | 67.838 | mV | fs_1p32_85 sample 21 | 0.01258 | 67.838 | met |
| Read signal: BL minus BLB, of the right sign, at the 5 ns sense time with the column load, both stored states | at least 50 | 87.115 | mV | ss_1p08_m40 | 87.115 | 213.36 | met |
| Read signal, 40 mismatch samples at 1.08 V | at least 50 | 144.27 | mV | tt_1p08_27 sample 11 | 144.27 | 150.21 | met |
| Unselected cell with its high node on a bitline held at 0 V for the longest bitline-low time, 1 us: move of the high node | at most 120 | 115.28 | mV | ff_1p32_85 | 8.075 | 115.28 | met |
