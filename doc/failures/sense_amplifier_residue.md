# Sense amplifier state dumped on the next read

In the first whole-core run at tt (a scratch deck of the core with kit registers, not committed), a read after a read of the opposite data returned the old word on every bit. SAE was held until the next rising clock edge. When it fell there, the isolation devices reconnected the amplifier's internal nodes, one of them at 0 V, to a freshly precharged bitline, and the precharge turned off 0.2 ns later as the new access began. The bitline settled near 1.1 V, below its partner, and the amplifier resolved the old data.

Cause: SAE released the latched amplifier onto the bitlines with too little precharge left to restore them.

Fix: the SAE latch is cleared by PCH_N, that is when the precharge returns at the end of the access, and no longer by the clock edge. The amplifier's nodes are then restored together with the bitlines, long before the next access, while SAE still lasts from the detector until after the output latches are set (1.26 ns at tt in a `signoff sim` of the march on the schematic, recorded in the review runs note). The clock-edge pulse generator was removed from timing_ctrl.
