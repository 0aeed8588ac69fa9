# sram16x16

sram16x16 is a 16-word by 16-bit single-port 6T SRAM hard macro for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C), the scratchpad of a small processor, clocked at 100 MHz. Each row of cells ties its pull-down sources to a source line of its own. While awake, an NMOS switch holds that line at VSS. Asleep, the switches open and a diode-connected NMOS clamp lets the lines rise, so the cells keep their data at a lower leakage. A synchronous sequencer finishes any access in flight before it opens the switches, and closes them again on wake before it accepts an access.

The array, with its source-line gates, clamps and replica column, is drawn by one Magic script under the kit's ordinary logic rules, and the benches simulate its extraction.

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

## Layout

The array is drawn flat by `layout/array.tcl` (71.5 um by 39.3 um). Bit cells of 2.72 um by 2.27 um are tiled in mirrored pairs, so that neighbours in a row share their source-line contacts and neighbours in a column share their bitline contacts. Each storage node is one diffusion shared by the pull-down and the access device. Straps at both ends and after column 7 tap the nwell and the substrate and carry VDD and VSS on metal2. Each row's source line runs on metal1 and crosses to its gate on metal3. The gate column at the right end holds one sl_gate for each row (five 1.6/0.18 um switch fingers and a 0.42/16 um clamp), and the replica column sits beside column 15 with its replica_gate below row 0. The script also draws a single row with its gate (array_row), which the SNM bench uses as its sleeping row.

![Drawn array](doc/array_layout.png)

The top cell labels every port, each row's source line (SL0 to SL15), the replica's line (RSL) and every storage node (xr0c0_q to xr15c15_qb), and signoff names the extracted nets after the schematic, so benches reach these nets by name.

## Results

The datasheet (doc/datasheet.md) is the macro's reference manual: its blocks, pins and operation, the table of every row of the specification with its limit, worst figure, corner, typical figure, source and run, the supply current in standby by group and corner, and the leakage, access-time and timing figures. The summary below comes from the same run, the whole of .ci/run on a clean clone of commit 31d7897 with an empty HOME, held to two cores (`taskset -c 0,1`), at the five corners of the specification. It took 125 minutes 42 seconds, over the 100 minutes aimed at for two cores and over CI's 120 minutes, and ended with exit status 0, and both configurations ended in SIGNOFF OPEN, because the sleep leakage ratio is not met. Its simulation took 251 CPU-minutes, over the budget of 170. That day's machine ran c7a820a's march 1.58 times slower than the day that measured 267 CPU-minutes for c7a820a's rows, and divided by that factor the figure would be about 159, an estimate rather than a measurement (review runs note, section CI on two cores). On the 8 cores of this machine CI takes about 40 minutes. The commits after that run change only README.md, doc/, a comment line of signoff/sram16x16.toml and a comment line each of benches/march.sp and benches/wake.sp.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| March, bits read back correctly | 512 | 512 | every corner | extracted array |
| Read access, clock to data | 4.5 ns (stretch 3.5 ns) | 3.06 ns | ss_cold | extracted array |
| Read access penalty of the switch | 10% | 0.09% | ss_cold | extracted array |
| Bitline split at SAE | at least 100 mV | 1013 mV | fs_hot | extracted array |
| Sense amplifier offset, sigma of 40 | 15 mV | 7.04 mV | tt | schematic |
| Hold SNM asleep, worst of 40 | at least 60 mV | 403 mV | sf_cold | drawn row and half-cell schematic |
| Sleep leakage ratio at 85 C | at least 5 (stretch 10) | 1.16, not met | fs_hot | extracted array |
| Wake request to first valid read, at the worst phase, CLK high for tCH | 20 ns | 19.37 ns | ss_cold | extracted array |
| Power, alternating read and write | 1 mW | 0.475 mW | tt | extracted array |
| Leakage model against transistors | 15% | 1.38% | fs_hot | model and extracted array |
| Sequencer bench mismatches, cycles compared | 0, at least 1000 | 0, 6309 | | RTL and gate netlist |
| Sequencer outputs unknown after reset | 0 | 0 | | RTL and gate netlist |
| Sequencer setup and hold slack, slow and fast, 5% derate | at least 0 | 0.113 ns, 0.313 ns | | routed layout |
| Sequencer route violations | 0 | 0 | | routed layout |
| Bitline restore from VSS after SWON rises (the project's own row) | 4 ns | 0.745 ns | ss_cold | extracted array |
| Macro supply current awake, clock stopped, 85 C (own row) | 100 nA | 18.6 nA | ff_hot | extracted array |
| Macro supply current asleep, clock stopped, 85 C (own row) | 20 nA | 10.8 nA | ff_hot | extracted array |
| Change of each stopped window over the last 50 us of 100 us, 85 C (own rows) | 2% either way | +1.39% | sf_cold, asleep | extracted array |
| Macro supply current asleep, clock running at 100 MHz (own row) | 5 uA at tt | 4.12 uA, failed with the kit cells' extracted layout | tt | extracted array, kit cells' netlists without junctions or wiring |
| Reset with a write at its edge, bits read back (own row) | 96 | 96 | every corner | extracted array |
| Accesses at the edge that takes SLEEP: bits read back, accesses ended, gated clock edges (own rows) | 48, 2, 0 | 48, 2, 0 | every corner | extracted array |

"Extracted array" means the drawn array's extraction, with the decoder, columns, timing control, sequencer and registers as transistor schematics around it. signoff's own table calls such rows "on the schematic", because some cells of each bench have no layout. The sleep leakage ratio is met at ff_hot (5.65) and sf_cold (5.75) and missed at tt (2.68), ss_cold (1.33) and fs_hot (1.16), because the junctions of the nodes held at VDD set a floor under the sleeping current. The attempt record of that row in doc/attempts gives the seven attempts and the analysis, and signoff/pending lists the row. The array's own configuration found zero DRC errors in KLayout's and Magic's decks and an LVS match for the array and the single row. The four planted faults (a precharge gate tied low, a source-line contact on the substrate tap, the sleep driver's pull-down gated from the wrong node, and a sequencer whose DRAIN state ignores SLEEP) each turned a passing check into a failing one in the same run.

The macro's standby current at its VDD pin, before the periphery's devices were chosen for it, was 728 nA awake and 713 nA asleep at tt and 85 C, up to 6.99 uA at ff_hot, and 25.45 uA asleep with the clock running (standby bench on commit c0919d5). Every periphery device that is off in standby is now a high-threshold PMOS or a longer or stacked NMOS, the registers' clock is gated while READY is low, and the wordline ends at SAE. The price is read access, 3.07 ns at ss_cold against 2.12 ns before (CI run of 0975c1a), over the plan's budget of 3.0 ns and within the stretch limit. Those standby figures were read 255 ns after the clock stopped, before the macro had settled; the standby bench now stops the clock for 100 us and reads settled currents, 1.4 to 11.8 times lower.

## Tools

The project needs `signoff`, the sign-off command of this machine, which judges every row of the specification at its corners from the project's own benches. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. It also needs ngspice, xschem, Magic, Netgen, KLayout, yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` and the sky130A PDK under `PDK_ROOT`, all part of the machine image, and Python 3 with numpy and pytest. `make curves` and `make figures` also need matplotlib (`python3 -m pip install matplotlib`).

## Use

Set up and run the march at the typical corner:

    make all && signoff sim signoff/sram16x16.toml march --corner tt

Run the tests and the whole sign-off of both configurations, the drawn array alone and the macro (the commands CI runs):

    make all && python3 -m pytest -q tests && signoff run signoff/sram16x16_array.toml && signoff run signoff/sram16x16.toml

Redraw the layout picture after a change to the layout (`make plots`). Redraw the leakage curves of the model with `make -j3 curves`, which also runs the leakage bench at the five corners (described in the document "Leakage model"). Redraw the access-time figure and the timing diagram with `make -j2 figures`, which runs a read stimulus at 17 points and the march at tt (about 70 CPU-minutes). Find the worst phase of SLEEP against CLK with `make -j3 wake`, which runs the wake bench at the five corners (about 200 CPU-minutes), and take its record for the march's phase table with `make wake-record`. `make tch-search` and `make tch-march` run the clock high-time bench and the march at ss_cold with CLK high for the stated minimum. `make standby-devices` runs the device listing of the standby bench at ff_hot and fs_hot and writes every transistor's current, sorted, to build/standby.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics |
| spice | the levels above, hand-written (row_decoder, column, sram_core, registers, sram16x16) or written by `scripts/gen_array.py` (array, one row) |
| layout | the Magic script that draws the array and the single row |
| rtl | the sleep sequencer in SystemVerilog |
| flow | the sequencer's OpenROAD-flow-scripts configuration, constraints and timing script |
| benches | ngspice decks of every bench and the sequencer's Icarus testbenches; `make all` writes their stimuli, cell states, phase table and the standby listing deck under build/benches |
| scripts | measurement scripts, generators and the one-row study |
| model | the leakage and access-time models, the model bench and the generator of the leakage curves |
| signoff | the two configurations, the locked limits and the pending list |
| doc | the datasheet, the leakage model, design review, review runs, crossing runs, row study, attempt records, failure notes and the figures |
