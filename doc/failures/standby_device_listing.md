# Device listing that counted the wrong way

The first device listings of the standby bench at ff_hot and fs_hot at 85 C (`signoff sim signoff/sram16x16.toml standby_devices --corner C --at temp=85`, commits c0919d5 and ce3396b, extracted array) failed or misled three times. The deck stopped at its sleeping operating point because no source line had a voltage. The sorter stopped at the kit flip-flops' sky130_fd_pr__special_nfet_01v8. Once both ran, the channel currents summed to -6923 nA awake at ff_hot against the bench's +6928 nA, and after a first fix the registers' group came to 297 nA asleep against the bench's 5.3 nA.

Cause: `.option savecurrents` turns ngspice's default of saving every node into saving the device currents alone. The sorter knew only the kit's ordinary device names. It took ngspice's MOSFET id as the current into the drain, but a one-device check (a pfet_01v8 at 1.8 V with its gate low, then with its drain and source swapped, and an nfet_01v8 both ways) read +183 uA and +476 uA in every orientation: id is the channel current in its own conducting sense. And the listing's last point fell on the start of the clock's next ramp, where the clock-driven devices carry tens of nA of switching current and their outputs sit a fraction of a millivolt above VDD.

Fix: the deck saves every node before its first solution. The sorter takes the kit's special devices and gives each device's supply current the sign of the drop from its supply terminal to its other terminal, to the microvolt, since the model computed id from those same levels. The listing ends 1 ns before each stopped window ends. With these, the channel currents add up to 6911 and 6975 nA at ff_hot against the bench's 6928 and 6995 nA. The groups of the kit's flip-flops still come out a few nA off, because the listing counts channel currents only; the bench gives their figures. The sorter's fixes have their tests in tests/test_standby.py.
