# Attempt cim4t2t/area_2

Written by `make attempt ATTEMPT=cim4t2t/area_2` on commit 2c608c3: doc/attempts/cim4t2t/area_2.toml built in a copy of the project and judged by `signoff run signoff/cim.toml --only drc,lvs,pex,spec`.

Sizes: 64 candidates screened, the best 3 run in full, from area_2.start.toml within area_2.bounds.toml

Verdict: SIGNOFF FAIL cim (not signed off): 3 passed; failed: spec; not run: lock, lef, rebuilt, goals, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold: move of each storage node after 10 us with WL off and both bitlines at VDD, both stored states | at most 120 | 63.991 | mV | fs_1p32_85 | 0 | 63.991 | met |
| Read: rise of the low storage node during a read, both stored states | at most 0.3 | 0.11566 | V | ff_1p08_85 | 0.020003 | 0.11566 | met |
| Read: stored states that changed after a read, of both | at most 0 | 0 |  | tt_1p20_27 | 0 | 0 | met |
| Write delay: WL at 50 % to the Q and QB crossing, writing 0 and writing 1 | at most 0.5 | 0.059073 | ns | ss_1p08_m40 | 0.03565 | 0.059073 | met |
| CIM delay: IN at 50 % to the restoring inverter's output at 50 %, with a 5 fF load | at most 250 | 184.66 | ps | ss_1p08_m40 | 90.45 | 184.66 | met |
| CIM level: IN/W cases, of four, whose restored output is not within 10 % of the right rail | at most 0 | 0 |  | tt_1p20_27 | 0 | 0 | met |
| QB drift after 32 IN pulses, each a rise and a fall, with a stored 1 | at most 100 | 78.437 | mV | ff_1p32_85 | 2.208 | 78.437 | met |
| Cell area, bounding box of the bitcell | at most 6.5 | 18.72 | um2 | the bounding box of cim4t2t | 18.72 | 18.72 | missed |
| Hold, 40 mismatch samples at 1.08 V | at most 120 | 16.907 | mV | tt_1p08_27 sample 11 | 0 | 16.907 | met |
| Read disturb, 40 mismatch samples at 1.08 V | at most 0.3 | 0.070999 | V | tt_1p08_27 sample 16 | 0.051585 | 0.070999 | met |
| Read flips, 40 mismatch samples at 1.08 V | at most 0 | 0 |  | tt_1p08_27 sample 1 | 0 | 0 | met |
| Write delay, 40 mismatch samples at 1.08 V | at most 0.5 | 0.052816 | ns | tt_1p08_27 sample 28 | 0.047583 | 0.052816 | met |
| CIM delay, 40 mismatch samples at 1.08 V | at most 250 | 155.97 | ps | tt_1p08_27 sample 13 | 140.28 | 155.97 | met |
| CIM level errors, 40 mismatch samples at 1.08 V | at most 0 | 0 |  | tt_1p08_27 sample 1 | 0 | 0 | met |
| QB drift, 40 mismatch samples at 1.08 V | at most 100 | 56.145 | mV | tt_1p08_27 sample 8 | 5.571 | 56.145 | met |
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
| CIM energy per IN toggle, held against the 6T+2T peer in the comparison report | no limit | 22.948 | fJ | tt_1p20_27 | 1.2297 | 32.193 | measured (stretch) |
| Read energy | no limit | 7.166 | fJ | tt_1p20_27 | 3.5025 | 11.377 | measured (stretch) |
| Write energy | no limit | 46.329 | fJ | tt_1p20_27 | 37.113 | 57.239 | measured (stretch) |
| Unity-gain-point hold margin, half the distance between the unity-gain points of the hold transfer curve | no limit |  | mV |  |  |  | not measured (stretch) |
| Hold, 40 mismatch samples at the corner of least hold margin | at most 120 | 527.14 | mV | fs_1p32_85 sample 18 | 0.033608 | 527.14 | missed |
| Read signal: BL minus BLB, of the right sign, at the 5 ns sense time with the column load, both stored states | at least 50 | 83.777 | mV | ss_1p08_m40 | 83.777 | 282.4 | met |
| Read signal, 40 mismatch samples at 1.08 V | at least 50 | 172.07 | mV | tt_1p08_27 sample 17 | 172.07 | 185.77 | met |
| Unselected cell with its high node on a bitline held at 0 V for the longest bitline-low time, 1 us: move of the high node | at most 120 | 206.31 | mV | ff_1p32_85 | 18.466 | 206.31 | missed |
