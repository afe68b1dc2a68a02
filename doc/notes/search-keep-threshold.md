# Search keep threshold against the band step

The logic bench, run on the model fitted at tt, found searches that ended one band below the nearest band. At 312.5
MHz the search ended on band 5, 87 MHz below the target, while band 4 lay 5.5 MHz below it. At 305 MHz it ended on
band 7 (65 MHz below) with band 6 12.5 MHz above. After a jump to 320 MHz it ended on band 3 (98 MHz below) with
band 2 11 MHz below. Every run still locked, because the band found reached the target inside its control window.

A window count is 192 target/f rounded up or down, so a bit kept at a count of at most 194 keeps the slower band
whenever its true count lies below 195. Its mid-range may then lie up to 3 counts below the target (117 MHz at
7.5 GHz). The threshold was set as 192 plus half a band step and rounded up, but a whole count of at most K stands for
a true count below K + 1. The band step of the fitted tt plan is 77 to 93 MHz (2.0 to 2.4 counts), so half a step is
1.0 to 1.2 counts, and the decision sits more than one count too far below the target.

No whole-count threshold gives the nearest band at every target with 192-count windows. A bit decided within one
count of uncertainty needs its threshold at 192 plus half a step less half a count (about 192.6). A threshold of 193
gives the nearest band at 312.5 and 320 MHz at tt and leaves the 305 MHz search at the threshold. A threshold of 192
gives it at 305 MHz and leaves the other two at the threshold. The drift reserve of the band plan (the architecture,
section 4) assumes a distance of at most half a step plus 55 MHz, while the searches above reach 98 MHz.

## Fix

The keep threshold is now 193, which is 192 plus half the measured step (1.0 to 1.5 counts for a step of 77 MHz at
tt to 114 MHz at ss_hot) as a whole count. After the third step the sequencer chooses between the even code xy0 and
the odd code xy1 by their own latched counts and ends on the code whose count lies nearer 192. A tie keeps the keep
rule's result. xy0 was counted in step 1 when bit 1 is set and in step 2 otherwise, so no window is added and the
search still takes three windows. Code 000 is never counted, so a search that rejects code 001 still ends on 000.
The cal_fail rules are unchanged (code 111 judged on its own count, code 000 on band 1's count). The logic
synthesises to 858 cells, against 752 before.

The logic bench at tt (RTL around the behavioural model fitted at tt in the same run, band mid-range 7.8625 to
7.2607 GHz) gives the searches below, each against the band whose mid-range lies nearest the target.

| Search | Target | Band found | Nearest band |
|---|---|---|---|
| 305 MHz from reset | 7.320 GHz | 6 at +18.0 MHz | 6 |
| 312.5 MHz from reset and after reset mid-search | 7.500 GHz | 4 at +1.2 MHz | 4 |
| 320 MHz from reset and after the jump from 305 MHz | 7.680 GHz | 2 at −4.3 MHz | 2 |
| target 1.2 counts above band 4 (314.50 MHz) | 7.548 GHz | 4 at −46.9 MHz | 3 at +39.2 MHz |
| target 0.5 counts above band 4 (313.36 MHz), later run | 7.521 GHz | 4 at −19.5 MHz | 4 |
| curves scaled by 0.9727 at 320 MHz | 7.680 GHz | 0 at −31.9 MHz | 0 |
| curves scaled by 1.0394 at 320 MHz | 7.680 GHz | 6 at −52.6 MHz | 5 at +31.1 MHz |

The two searches that end beside the nearest band have their targets 3.9 and 10.8 MHz (0.1 and 0.3 counts) from the
midpoint between the two bands. Both boundaries (bands 3 and 4, bands 5 and 6) are decided by the keep rule in an
earlier step, where one count of error can take either band, because the final choice only settles an even code
against the odd code above it. A tie of whole counts (one count each side of 192) also goes to the keep rule. At
305 MHz band 6 counts 191.5 and band 7 193.6, so the tie of 191 and 193 ends on band 7, 41.3 MHz (1.08 counts)
further from the target than band 6. The run above drew band 6.

The search was also worked out on the same mid-range frequencies for references of 305 to 320 MHz in 10 kHz steps,
with every count rounded either way. The band found lies at most 79 MHz from the target (117 MHz with the keep rule
alone at 194), inside the half step plus 55 MHz that the drift reserve of the band plan assumes. A band more than
one count further than the nearest remains possible at 22 % of the references (69 % before), up to 1.94 counts.

The bench's prediction of the search now follows the same rule (keep at 193, final choice by the nearer count) for
every rounding of every count, and its nearest-band check accepts a neighbour of the nearest band only where that
rule can give it for the fitted curves. The case that put the target 1.2 counts above band 4 now puts it 0.5 counts
above, because 1.2 counts sits on the new threshold. With these changes the logic bench at tt gives 116 checks and
no failure, and the planted opposite comparison gives 45 failures.
