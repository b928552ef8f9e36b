# Attempt cim4t2t/area_1

Written by `make attempt ATTEMPT=cim4t2t/area_1` on commit 2c608c3: doc/attempts/cim4t2t/area_1.toml built in a copy of the project and judged by `signoff run signoff/cim.toml --only drc,lvs,pex,spec`.

Sizes: every device at the kit's least width and length (tests/cases/sweep/minimum_devices.toml), the smallest cell that this floor plan draws; the first attempt at the area row

Verdict: SIGNOFF FAIL cim (not signed off): 3 passed; failed: spec; not run: lock, lef, rebuilt, goals, faults

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold: move of each storage node after 10 us with WL off and both bitlines at VDD, both stored states | at most 120 | 1099.4 | mV | fs_1p32_85 | 0.00083832 | 1099.4 | missed |
| Read: rise of the low storage node during a read, both stored states | at most 0.3 | 0.026614 | V | ff_1p08_85 | 0.003111 | 0.026614 | met |
| Read: stored states that changed after a read, of both | at most 0 | 0 |  | tt_1p20_27 | 0 | 0 | met |
| Write delay: WL at 50 % to the Q and QB crossing, writing 0 and writing 1 | at most 0.5 | 0.28102 | ns | fs_1p08_27 | 0.073747 | 0.28102 | met |
| CIM delay: IN at 50 % to the restoring inverter's output at 50 %, with a 5 fF load | at most 250 | 618.16 | ps | ss_1p08_m40 | 205.11 | 618.16 | missed |
| CIM level: IN/W cases, of four, whose restored output is not within 10 % of the right rail | at most 0 | 0 |  | tt_1p20_27 | 0 | 0 | met |
| QB drift after 32 IN pulses, each a rise and a fall, with a stored 1 | at most 100 | 24.173 | mV | ff_1p32_85 | 1.005 | 24.173 | met |
| Cell area, bounding box of the bitcell | at most 6.5 | 10.63 | um2 | the bounding box of cim4t2t | 10.63 | 10.63 | missed |
| Hold, 40 mismatch samples at 1.08 V | at most 120 | 264.39 | mV | tt_1p08_27 sample 14 | 0.01237 | 264.39 | missed |
| Read disturb, 40 mismatch samples at 1.08 V | at most 0.3 | 0.019792 | V | tt_1p08_27 sample 39 | 0.0085055 | 0.019792 | met |
| Read flips, 40 mismatch samples at 1.08 V | at most 0 | 0 |  | tt_1p08_27 sample 1 | 0 | 0 | met |
| Write delay, 40 mismatch samples at 1.08 V | at most 0.5 | 0.2003 | ns | tt_1p08_27 sample 14 | 0.089952 | 0.2003 | met |
| CIM delay, 40 mismatch samples at 1.08 V | at most 250 | 481.75 | ps | tt_1p08_27 sample 8 | 340.99 | 481.75 | missed |
| CIM level errors, 40 mismatch samples at 1.08 V | at most 0 | 0 |  | tt_1p08_27 sample 1 | 0 | 0 | met |
| QB drift, 40 mismatch samples at 1.08 V | at most 100 | 6.5926 | mV | tt_1p08_27 sample 31 | 1.2 | 6.5926 | met |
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
| CIM energy per IN toggle, held against the 6T+2T peer in the comparison report | no limit | 20.377 | fJ | tt_1p20_27 | 0.69527 | 30.71 | measured (stretch) |
| Read energy | no limit | 2.939 | fJ | tt_1p20_27 | 1.1884 | 5.079 | measured (stretch) |
| Write energy | no limit | 21.978 | fJ | tt_1p20_27 | 17.044 | 27.835 | measured (stretch) |
| Unity-gain-point hold margin, half the distance between the unity-gain points of the hold transfer curve | no limit |  | mV |  |  |  | not measured (stretch) |
| Hold, 40 mismatch samples at the corner of least hold margin | at most 120 | 1320 | mV | fs_1p32_85 sample 14 | 0.00046607 | 1320 | missed |
| Read signal: BL minus BLB, of the right sign, at the 5 ns sense time with the column load, both stored states | at least 50 | 64.282 | mV | ss_1p08_m40 | 64.282 | 301.22 | met |
| Read signal, 40 mismatch samples at 1.08 V | at least 50 | 145.95 | mV | tt_1p08_27 sample 26 | 145.95 | 221.2 | met |
| Unselected cell with its high node on a bitline held at 0 V for the longest bitline-low time, 1 us: move of the high node | at most 120 | 1315 | mV | fs_1p32_85 | 35.186 | 1315 | missed |
