# Leakage curves low when the fits ran outside signoff

The first version of `make curves` ran the model's device and diode decks with ngspice directly, in its default mode. Its fits gave devices that leaked about 6% less than the same fits made by the model bench under `signoff sim`, so the model lines of the curves would have sat below the transistor points of the leakage bench for a reason that was not the model's (runs of `make curves` on the model's working tree before commit 1715e74).

Cause: signoff runs ngspice in its HSPICE compatibility mode (`ngbehavior=hsa` in the .spiceinit it writes for each run), which changes how the kit's model cards are read. A deck run by hand without it is a different simulation.

Fix: `model/curves.py` copies the .spiceinit of the leakage bench's own signoff run, made in the same `make curves`, into each of its run folders, and stops when that file is missing. The curves of commit 1715e74 then put the model within 1% to 4% of the transistors asleep and 2% to 5% awake at 85 C ("Leakage model", section Results).
