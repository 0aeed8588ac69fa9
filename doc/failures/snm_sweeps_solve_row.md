# SNM sweeps solving the sleeping row at every point

The 200 runs of the hold SNM row took 4420 CPU seconds in the CI run of c7a820a, although the half cells that the butterfly sweeps measure are six transistors. In `signoff sim` runs of commit 0d5aa49 the 40 samples at tt took 1526 CPU seconds, and 14 of them fell to dynamic gmin stepping at every one of their 1444 sweep points. Sample 7, one of those, took 85 CPU seconds when run again alone with `rusage` after its first sweep, and by then it had made 177292 Newton iterations and spent 54 s of its 65 s of analysis loading the matrix.

Cause: signoff runs ngspice in its HSPICE compatibility mode, in which a DC sweep solves every point as a new operating point from the junctions' initial guesses, with the nodesets, instead of starting from the previous point. A sweep of a copy of the bench in which nothing changed from point to point took 8 to 12 iterations a point in that mode, against about 2 in ngspice's default mode (a diagnostic run only). Every point therefore solved the sleeping row again at gmin 1e-16 or 1e-17, where its nodes are held by currents near 1e-16 A, and in the slow samples each of those operating points needed gmin stepping.

First attempt: the row on its own supply, set to 0 V for the sweeps. Sample 7 went from 85 to 35 CPU seconds only, because the unpowered row's nodes are held by gmin alone and every point still took about 33 iterations.

Fix: the row's wordline and sleep drivers take their input from a source (rowwake) that is at 0 V for the two operating points and at VDD for the sweeps, so the row is awake with its wordline high and each point solves in about 12 iterations at tt. The row shares only the ideal VDD and ground with the half cells, and sample 7 at tt then took 6.9 CPU seconds, with its four butterfly files byte for byte equal to those before. Each operating point also checks that SWON and the wordline are low, so a row left awake cannot give the line. The runs before and after are in the review runs note, section Hold SNM bench with the row woken for the sweeps.
