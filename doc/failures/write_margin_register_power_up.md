# Write-margin bench lost its designed pulse under mismatch

Run with 40 mismatch samples at sf_cold (`signoff sim signoff/sram16x16.toml write_margin --corner sf_cold --samples 40`, schematic), the bench gave no figure in 11 samples. In those the kit's access register powered up set, so the wordline of the designed pulse was already high at time zero and the measure of its width failed.

Cause: the bench's access register (sky130_fd_sc_hd__dfrtp_1) is cleared only by DONE_N, and its power-up state follows the sample's mismatch.

Fix: a bench switch clears the register for the first 0.5 ns, and the deck quits with an error when the bench pulse, the designed pulse or the written cell's state is not measured. The same command then passed in 40 of 40 samples. The macro's own access registers are cleared the same way. What the macro does when both power up set was simulated afterwards at the five corners ("Crossings and mismatch runs", section Access registers powered up set): a write is held until the first clock edge, which clears it.
