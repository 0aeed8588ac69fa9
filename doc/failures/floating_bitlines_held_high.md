# Floating bitlines stay at VDD

The one-row study ranks a floating pair as the best bitline level asleep, settling at 2 mV to 175 mV with the lowest sleeping current at every corner. The column was built for it: asleep, the precharge gate holds PCH_N high and nothing else drives the pair. The leakage bench of the extracted array then found the lowest bitline at 1.7996 V at tt, 1.6186 V at ss_cold, 1.9799 V at ff_hot, 1.6163 V at sf_cold and 1.6199 V at fs_hot, all at 85 C, within 4 mV of VDD (`signoff sim signoff/sram16x16_array.toml leakage --corner CORNER`), and the sleeping current did not move from that of the VDD level.

Cause: the row study's floating pair has nothing on it but the cells. In the column, the precharge and equalize devices (pfet_01v8, 1 um and 0.42 um) stay on VDD with their gates at VDD, and their off current exceeds by far the picoamperes that the 16 cells' junctions and access devices take from a bitline, so the line rises until the precharge devices have almost no drain voltage left. The sense amplifier, tied to the pair while SAE is low, pulls the same way. At -40 C that off current is small enough for the pairs to fall part of the way (BL0 at 1.08 V at sf_cold, in a hand run of the model bench's array deck with PCH_N from an ideal source), but there the whole array sleeps on a few picoamperes and the ratio row is judged at 85 C.

Fix: none in this block. The floating level needs every pull-up on the pair off asleep with less leakage than the cells take, which is what the switched periphery of "sram16x16 architecture", section "Standby current at the pins", gives: the precharge and the sense amplifier on the header's rail, dead asleep, with PCH_N held high from the always-on side. A held low level in the present column would have to sink the same off current and the sense amplifier's pull-ups. A precharge device whose drain voltage of 0.4 mV (tt) to 4 mV (sf) already balances what the cells take carries about 8 to 80 times that at full drain voltage. By that estimate a holder at tt would draw through the column several times the current of the whole sleeping array. The precharge gate and the restore at wake are kept, since the switched periphery needs both, and cost nothing at the VDD level.
