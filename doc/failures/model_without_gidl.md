# Leakage model low without gate-induced drain leakage

The first version of the leakage model, with weak inversion, body effect, drain-induced barrier lowering and the junctions alone, predicted the array's awake current about 80% below the extracted array at tt and 25 C (`signoff sim signoff/sram16x16.toml model --corner tt`, on the model's working tree before commit 33ca77d).

Cause: the kit's pfet_01v8_hvt carries gate-induced drain leakage (its BSIM4 card sets agidl). In each off pull-up it flows from the drain into the body, so it feeds the low storage node, and at 25 C it is about 80% of the cell's awake current.

Fix: the model carries a GIDL term for each drawn geometry, I = A V^p exp(-B/V) of the drain-to-gate voltage, fitted to the body current of the single-device sweeps of the same run. The model bench then agreed with the transistors within 1.4% at the five corners ("Leakage model", section Results).
