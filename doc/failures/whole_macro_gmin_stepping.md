# Gmin stepping at the whole macro's operating point

The first cut of the merged reset and clock-gate bench (commit 0aaa320) met its four rows at tt and sf_cold, but took 318 s of CPU at tt and 485 s at sf_cold, so the merge saved much less than the 17% of simulated time that it removed. The first cut of the power bench with its cells preset (commit 61ccc11) gave 0.4746 mW at tt, as before, but took 456 s against 382 s with the preload writes. The run logs at sf_cold and in the power bench show "Starting dynamic gmin stepping" at the operating point. A copy of the merged deck stopped after its operating point was itself stopped after 136 s of CPU at sf_cold, still in gmin stepping, while the same copy with the control held idle and asleep by .ic, as in the march, took 56 s in all, model loading included.

With the control held (commits b618473 and db24759) the merged bench solved directly at ss_cold, sf_cold and fs_hot but fell to gmin stepping at tt (432 s) and ff_hot (451 s), and the power bench still stepped gmin (342 s). Scratch copies of the power deck that only solved the operating point at tt stepped gmin as well with SWON_IN held high, with both nodes of every cell held, and with the iteration limit itl1 raised to 500 (stopped after 145 s of Newton iterations).

Cause: from the kit's starting guess, Newton's method on the whole macro converges or not depending on small changes of the held nodes, the cell data and the corner, and gmin stepping then costs about 100 s of CPU. Which node holds it back was not found. The power bench with the checkerboard had solved directly, which hid this.

Fix: both decks start their transient from the held control and the cells' states (uic) instead of an operating point. Reset puts the macro to sleep and wakes it before any access or check, so no figure depends on the starting state, and the power bench checks its cells just before the first access. On commit d9ce430 the merged bench gave the same figures at every corner in 1464 s over the five, against 2030 s on db24759, and on fd601b6 the power bench gave 0.4747 mW in 294 s.
