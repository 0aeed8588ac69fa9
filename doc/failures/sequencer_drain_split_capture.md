# Split capture at the end of DRAIN

READY is the AND of the sequencer's ready and swon flops, so that a split capture of SLEEP never gives READY with the switches open (design review, findings 13 and 20). The landed sequencer ended DRAIN on SLEEP sampled at the rising edge by both flops: swon stayed set and ready was set when SLEEP was low, and both were cleared or left clear when it was high. A SLEEP edge inside the two flops' capture skew could therefore set ready while clearing swon. The mixed code 010 that results is safe while it lasts, but on the way there the AND can pulse high for the clock-to-output skew between the two flops, a runt on a pin that must not glitch. The findings looked only at the wake from ASLEEP, where both flops rise and the AND cannot pulse.

Cause: a transition on which one flop rises and the other falls, both driven by the same asynchronous input.

Fix: DRAIN ends on the wake request sampled at the falling edge inside it. With that sample set it returns to AWAKE, which changes only ready. Without it, SLEEP high opens the switches (only swon changes) and SLEEP low holds DRAIN for one more edge, so the switches stay closed and READY follows at the next falling edge. The end of WAKE uses the same sample. The only transition left on which both flops take SLEEP is the wake from ASLEEP, where both can only rise.
