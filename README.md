# sram16x16

sram16x16 is a 16-word by 16-bit single-port 6T SRAM hard macro for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C), the scratchpad of a small processor, clocked at 100 MHz. Each row of cells ties its pull-down sources to a source line of its own. While awake, an NMOS switch holds that line at VSS. Asleep, the switches open and a diode-connected NMOS clamp lets the lines rise, so the cells keep their data at a lower leakage. A synchronous sequencer finishes any access in flight before it opens the switches, and closes them again on wake before it accepts an access.

```
            CLK RST_N SLEEP CE WE                 A[3:0]           D[15:0]
                  |                                 |                 |
          +-------v--------+   rd_req, wr_req  +----v----+       +----v----+
          | sleep_sequencer|------------------>| access  |       |  data   |
          |  (kit cells)   |---READY           |registers|       |registers|
          +-------+--------+                   +----+----+       +----+----+
             SWON |                                 |                 |
          +-------v--------+   +-------------+  +---v----------------v----+
          |  sleep_driver  |   | row_decoder |<-|       timing_ctrl       |
          +-------+--------+   +------+------+  | PCH_N WLEN WEN DONE_N   |
                  |                   | WL[15:0], RWL                    |
          +-------v-------------------v-----------------------------+  |
          | array: 16 x 16 bitcell, one sl_gate per row,             |  |
          |        replica column (4 active cells, own replica_gate) |  |
          +-------------------+------------------------------+------+  |
                    BL, BLB   |                          RBL |         |
          +-------------------v--------------+   +-----------v-------+ |
          | column x16: precharge, write_driver,|   | replica_sense:  |<+
          | sense_amp, dout_latch             |<--| detector, SAE   |
          +-------------------+--------------+ SAE +-----------------+
                              v
                           Q[15:0]
```

## Results

Every figure below is from the schematic, with estimated junction areas and wire loads, and comes from the whole `signoff run` made by .ci/run on a clean clone on 2026-12-25, at the five corners of the specification (tt, ss_cold, ff_hot, sf_cold, fs_hot). That run ended in SIGNOFF OPEN. Limits are the specification's. Worst and Best are the extremes over corners and, where a row has 40 mismatch samples, over samples.

| Figure | Limit | Worst | Where | Best | Bench |
|---|---|---|---|---|---|
| March, bits read back correctly | 512 | 512 | every corner | 512 | march |
| Read access, clock to data | 4.5 ns (stretch 3.5 ns) | 2.07 ns | ss_cold | 1.05 ns (ff_hot) | march |
| Bitline split at SAE | at least 100 mV | 1195 mV | fs_hot | 1704 mV (ff_hot) | march |
| Wordline to SAE, longest (the plan's budget, not a limit) | 0.6 ns | 0.523 ns | ss_cold | 0.275 ns (ff_hot) | march |
| Wake request to first valid read | 20 ns | 13.1 ns | ss_cold | 12.0 ns (ff_hot) | march |
| Read access penalty of the switch | 10% | 0.70% | ss_cold | | penalty |
| Sense amplifier offset, sigma of 40 | 15 mV | 7.95 mV | tt | | sa_offset |
| Hold SNM asleep, worst of 40 | at least 60 mV | 396 mV | sf_cold | 656 mV | snm |
| Sleep leakage ratio at 85 C | at least 5 (stretch 10) | 1.19, unmet | fs_hot | 4.45 (ff_hot) | leakage |
| Power, alternating read and write | 1 mW | 0.446 mW | tt | | power |

The sleep leakage ratio is not met at any corner, because junction leakage sets a floor under the sleeping current. The one-row study and the attempt record of that row, both in doc/, give the analysis. Every unmet row and every part not built yet is listed in signoff/pending.

## Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification at its corners from the project's own benches. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs ngspice, xschem, yosys, Icarus Verilog and the sky130A PDK under `PDK_ROOT`, all part of the machine image, and Python 3 with numpy and pytest.

## Use

Set up and run the march at the typical corner:

    make all && signoff sim signoff/sram16x16.toml march --corner tt

Run the tests and the whole sign-off (the command CI runs):

    make all && python3 -m pytest -q tests && signoff run signoff/sram16x16.toml

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics |
| spice | the levels above, hand-written (row_decoder, column, sram_core, sram16x16) or written by `scripts/gen_array.py` (array, tied twins, one row) |
| rtl | the sleep sequencer in SystemVerilog |
| benches | ngspice decks of every bench, and generated stimuli and cell states |
| scripts | measurement scripts, generators and the one-row study |
| signoff | the configuration, the locked limits and the pending list |
| doc | design review, row study, attempt records and failure notes |
