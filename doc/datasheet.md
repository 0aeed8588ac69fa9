# sram16x16 datasheet

sram16x16 is a 16-word by 16-bit single-port static RAM for SKY130, made of 6T cells, for the scratchpad of a small processor. It runs from a 1.8 V supply (1.62 to 1.98 V) between -40 and 85 C, takes a 100 MHz clock, and reads in 3.06 ns at its slowest corner (march on the extracted array, CI run of 31d7897). With the clock stopped at 85 C it draws at most 18.6 nA from VDD awake and 10.8 nA asleep (standby bench on the extracted array, same run). Its array sleeps on gated-ground source lines. The pull-down sources of each row's cells share a source line. While the macro is awake, an NMOS switch at the row's end ties that line to VSS. In sleep, every switch opens and a diode-connected NMOS clamp lets the line rise, so each cell holds its data across a lower supply and with its pull-down and access devices body-biased. The technique is the VSS-gated cell with diode-connected clamps of "Comparative Study on Leakage Current of Power-Gated SRAMs for 65-nm, 45-nm, and 32-nm Technology Nodes", section II. A synchronous sequencer finishes any access in flight before it opens the switches, and closes them again on wake before it accepts an access.

The array with its switches, clamps and replica column is drawn (71.5 um by 39.3 um), and the benches simulate its extraction. The hold noise margin takes its source line from a drawn row and its butterfly curves from the half-cell schematic. The other blocks are transistor schematics, and the sequencer and the registers are the kit's standard cells simulated as transistors.

## Block diagram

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

## Blocks

### Bit-cell array with row source-line switches and clamp

The array holds 16 rows of 16 6T cells. Each cell has a long high-threshold pull-up (pfet_01v8_hvt, 0.42/0.65 um), whose channel carries under 0.5% of the cell's awake leakage at 85 C in the one-row study on the schematic (its gate-induced drain leakage, which the channel figure leaves out, is most of the awake current at 25 C and below, see Leakage against temperature and supply), a pull-down of 0.64/0.15 um and an access device of 0.42/0.15 um (nfet_01v8), a cell ratio of 1.5. The cell is drawn under the kit's ordinary logic rules, 2.72 um by 2.27 um, and tiled in mirrored pairs that share their bitline and source-line contacts. Each storage node is one diffusion shared by the pull-down and the access device, so that its junction, which leaks whether the macro sleeps or not, stays small.

At the end of each row, one sl_gate ties the row's source line (SL0 to SL15) to VSS. Its switch is five nfet_01v8 fingers of 1.6/0.18 um on SWON, 8 um in all, which carries the read current of 16 cells at ss and -40 C. The width bin and the length of 0.18 um give the lowest off current for its on-resistance. Its clamp is a diode-connected nfet_01v8 of 0.42/16 um from the line to VSS, which sinks least current at the 0.2 V that the line reaches at the fast corners. A 17th, replica column beside column 15 holds 16 replica cells on their own line (RSL) with their own replica_gate (two 1.0/0.18 um fingers and the same clamp), so that the replica sees the same line bounce as a read row. Four of its cells are read on the replica wordline RWL.

### Row decoder and wordline drivers

Two 2-to-4 predecoders decode A[3:0] into two one-hot groups of four. Sixteen wordline drivers, each a NAND2 of one line of each group followed by an inverter (pfet_01v8_hvt 4.0/0.18 um pull-up, 1.5/0.15 um pull-down), drive 32 access gates and the wordline wire, sized for a 60 ps edge. The wordline enable (WLEN) from timing_ctrl gates the predecoders, and a 17th driver raises RWL with every read. SAE ends WLEN, so the wordline of a read falls as soon as the amplifiers fire.

### Bitline precharge and equalize with the write drivers

Each column has two PMOS precharge devices of 1.0/0.15 um and a 0.42/0.15 um equalizer, sized to restore a fully discharged bitline within 1 ns, on PCH_N. Its write driver pulls one line of the pair low through a two-device NMOS stack of 1.5 um, gated by the write pulse WEN (0.18 um long) and the registered data bit (0.15 um), sized to pull it below 0.1 V within 0.2 ns.

### Latch-type sense amplifier timed by a replica bitline

Each column's amplifier is a cross-coupled latch (NMOS pair 2.0/0.4 um, PMOS loads 0.84/0.3 um, tail 2.0/0.18 um) with PMOS isolation devices that cut it from its bitlines when SAE rises. Its input offset has a sigma of 7.04 mV from 40 mismatch samples, untrimmed (schematic, CI run of 0975c1a). The replica bitline is discharged by four replica cells at once, so it falls four times faster than a read bitline. A detector with a high trip point (pfet_01v8_hvt 3.0/0.18 um pull-up against 0.42/0.15 um) sets SAE through a set-reset latch, which holds SAE until the precharge returns. A registered read flag gates SAE, so a write never moves the output latches. Each output latch (dout_latch) is set by the amplifier only while SAE is high, and holds Q until the next read.

### Control and sequencer

timing_ctrl makes the precharge enable, WLEN, WEN and DONE_N from the registers' gated clock and the two access flags. Its WLEN output is a NOR of the wordline enable and SAE (pull-ups two pfet_01v8_hvt 4.0/0.15 um in series, twice the inverter's 2.0 um that it replaced), so a read's wordline ends at SAE. The precharge gate (precharge_gate, on the always-on supply) turns the enable into PCH_N and holds PCH_N high while SWON is low. A read ends when SAE has fired, and a write has its own delay, sized at sf_cold to at least 1.5 times the shortest pulse that writes. DONE_N clears the access registers (sky130_fd_sc_hd__dfrtp_1) after each access. The address and data registers are sky130_fd_sc_hd__dfxtp_1. The registers and timing_ctrl take their clock from the kit's clock gate sky130_fd_sc_hd__sdlclkp_4, enabled by READY, so that asleep only the sequencer's own flip-flops and the gate itself are clocked. Its SCE input, driven from RST_N through an inverter, runs the clock during reset as well, when READY is low, because an access register that powered up set is cleared only by a clock edge or at the end of an access. The gate is the kit's strongest size, because its delay adds to the read access. The sleep driver is two inverters that drive SWON onto the 82 switch fingers of the array. The sleep sequencer is synthesisable SystemVerilog, mapped by yosys to sky130_fd_sc_hd cells, and the macro's benches simulate it as the kit's transistor netlists of those cells.

Every periphery device that is off with the clock stopped, awake or asleep, is a pfet_01v8_hvt, or an nfet_01v8 of 0.18 um or longer or stacked under another off device, as in the kit's own cells. At 85 C and ff a 1/0.15 um pfet_01v8 leaks 57 nA off and the same device as a pfet_01v8_hvt 93 pA ("Tool notes", section SKY130); the longer devices leak less again, and the standby bench and its device listing give what each block draws (Supply current in standby). Drivers on the read and wake paths were widened to make up for the weaker high-threshold device. Two groups keep the regular pfet_01v8: the precharge devices, which are on while awake and whose off current asleep only holds the floating pairs at VDD, and the delay chains of 0.3 um and longer, whose 0.84/0.3 um pull-ups leak 1.3 pA off at ff_hot and 85 C (review runs note, section Off currents behind the sizes).

## Pins

CE, WE, A and D are sampled at the rising edge of CLK. SLEEP and RST_N are sampled at both edges: the rising edge runs the sequencer's states, and a flop on the falling edge takes a wake request (RST_N high and SLEEP low while asleep), so that a request which just misses one edge waits half a period and not a whole one. Their setup and hold times at the sequencer's pins are the kit's Liberty figures, from static timing of the routed sequencer (`signoff sim signoff/sram16x16.toml sequencer_flow --corner tt`, review runs note, section Sequencer with the falling-edge wake) with the kit's slow Liberty (ss, 1.60 V, -40 C) and fast Liberty (ff, 1.95 V, 100 C):

| Input | Edge of CLK | Setup, slow (ns) | Hold, slow (ns) | Setup, fast (ns) | Hold, fast (ns) |
|---|---|---|---|---|---|
| SLEEP | rising | 0.783 | 0.115 | 0.278 | 0.101 |
| SLEEP | falling | 0.294 | 0.408 | 0.191 | 0.157 |
| RST_N | rising | 0.554 | 0.071 | 0.240 | 0.093 |
| RST_N | falling | 0.421 | 0.241 | 0.219 | 0.103 |

An edge inside one of these windows may be taken at that edge or only at the next. The falling-edge setup of SLEEP does not hold for the kit cells as drawn. At ss_cold, with the sequencer's kit cells simulated from their extracted layout, a fall of SLEEP that led the falling edge by the table's setup was not taken at that edge but only at the next rising edge, half a period later, and an access presented at that rising edge was ignored (recorded in the issue "Datasheet: SLEEP's falling-edge setup, the clocked sleeping current and the source lines' settling time"). READY, not the table, tells when the first access after a wake is accepted. The sequencer bench forces the split captures of one SLEEP edge and every unused and mixed state code, on the RTL and on the gate netlist: the sequencer leaves each of them, READY stays low until SWON is high, and no access request leaves the sequencer while either is low.

| Pin | Direction | Function |
|---|---|---|
| CLK | in | clock, 100 MHz |
| RST_N | in | synchronous reset, active low, held for two edges or more |
| CE | in | access enable |
| WE | in | 1 writes, 0 reads |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read |
| SLEEP | in | 1 requests sleep, 0 requests wake |
| READY | out | 1 while an access presented at the next edge is accepted |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground, and the substrate of the array |

An access presented while READY is low is ignored, and Q keeps its value. The macro is asleep after reset, with SWON and READY low. The benches drive every input through 100 ohm with 125 ps edges, A, D, CE and WE 5 ns before the rising edge, RST_N 2.5 ns before it, midway between the falling edge and the rising edge, and load each Q with 10 fF. The march and the wake bench run CLK high for tCH = 4 ns, the other benches for half the period, and the march drops SLEEP at the worst phase of its corner (see Wake).

## Operation

### Read

A read is presented with CE high and WE low while READY is high. At the rising edge the access register sets the read flag, the precharge turns off and the decoded wordline rises. The selected row's 16 cells discharge one line of each pair, and their read current flows through the row's own switch to VSS. The replica bitline falls four times faster than a read bitline. Its detector sets SAE, the amplifiers resolve, and the output latches take the new word. SAE ends the wordline, the precharge returns and DONE_N clears the access register. Q changes once, 1.45 to 3.06 ns after the edge over the five corners (march on the extracted array, CI run of 31d7897), and holds until the next read.

### Write

A write is presented with CE and WE high while READY is high. At the rising edge the wordline rises and the write drivers pull one line of each pair low for the designed write pulse. The precharge returns only after the drivers release. Q does not change.

### Sleep

SLEEP sampled high while the macro is awake drops READY after that edge. An access accepted at that same edge completes, since the clock gate passes the high phase of that edge's clock to the registers and timing_ctrl, and it stops their clock from the next edge on while READY is low. At the next edge the sequencer opens the switches (SWON falls) and the macro is asleep. If SLEEP is low again at that edge, the sequencer returns to awake with SWON still high. Asleep, each source line charges slowly, by leakage alone, to the voltage where the clamp's current, the open switch's leakage and the junctions of the line balance the row's cell leakage. The wordlines stay low. The precharge is held off and the pairs float, held within 4 mV of VDD at 85 C by the precharge devices' off current (leakage bench). When SWON rises, PCH_N falls and the precharge restores both lines of every pair. From VSS, the lowest level a floating pair can reach, both lines of every pair are within 3% of VDD 0.34 to 0.75 ns after SWON rises, worst at ss_cold, with a supply peak of up to 4.9 mA (restore bench on the extracted array, CI run of 0975c1a).

### Wake

SLEEP sampled low while asleep, at a rising or a falling edge of CLK, raises SWON after that edge. The switches pull every line back to VSS, and with the wake count of 1 that the macro is built with, READY rises together with SWON, so the next rising edge accepts an access. The worst phase is a fall of SLEEP that just misses a falling edge: it waits for the next rising edge, and the read is accepted one period later. That wait is longest when the low phase is longest, with CLK high for the shortest tCH of 4 ns, so the march and the wake bench take the wake there. At ss_cold the wake bench gave 19.455 ns with CLK high for 4 ns against 18.455 ns at the even duty (commit c7a820a, recorded in the issue "CI on two cores"), and at sf_cold 19.016 ns, with the falling edge's capture moved by 1.000 ns with the edge (wake bench on the extracted array, commit 0c32685, review runs note, section Wake at the longest low time). The march at that phase gives 17.59 to 19.37 ns, worst at ss_cold (CI run of 31d7897), 0.63 ns inside the 20 ns limit. The phases of the other corners are those of the wake bench's record at the even duty (commit 07394f8), moved with the falling edge. The registers' clock gate passes the first rising edge after READY rises, since the gate's latch takes READY while CLK is low before that edge.

### Clock

CLK must stay high for at least tCH = 4 ns and low for at least tCL = 4 ns. The read and write registers are cleared only while CLK is high, when the access has ended, and at ss_cold an access needed CLK high for 2.75 ns before the periphery's devices were chosen for standby (clock bench, review runs note, section Clock high and low time) and works with 3.0 ns after it (section Clock high time after the device change, extracted array, commit 0975c1a), and a march at ss_cold with CLK high for exactly 4 ns read back 512 of 512 bits, on commit 07394f8 and again after the device change on commit 0975c1a with read access 3.07 ns (`make tch-march`). The low phase must bring the source lines back to VSS after a wake request taken at a falling edge before the next rising edge accepts a read, which took at most 1.39 ns at ss_cold (wake bench, `make wake` on commit 07394f8), and lets the access registers recover from their clear. With CLK low for exactly 4 ns at ss_cold, a march read back 512 of 512 bits, and a wake taken at the falling edge gave valid data at the read 4 ns later, with every source line restored 1.39 ns after that edge (review runs note, section Clock high and low time, runs on commit aa5d4ca).

### Power-up and reset

After power-up the clock must run with RST_N low for two edges or more. The falling-edge flop of the sequencer has no reset of its own, so SWON and READY can be high from power-up until the first falling edge that samples RST_N low. READY is therefore valid only after reset, and no access request leaves the sequencer while RST_N is low. The read and write registers are cleared only when an access ends or by a clock edge, so either can power up set. The registers' clock gate passes CLK while RST_N is low, so the first edge of the reset clears both registers, and every word written after the reset reads back (power-up bench on the extracted array, both registers set at time zero, at the five corners on commit 0d5aa49; review runs note, section Access registers powered up set, after the clock gate). Until that edge, both registers set hold a write of the power-up address and data, which reaches a cell only if the SAE latch powers up clear, since SAE ends the wordline. In those runs the latch powered up set at every corner and WLEN stayed low. The mean supply current over the first 4 ns was 0.55 uA (ss_cold) to 220 uA (fs_hot), almost all of it the nodes settling from their power-up state; at tt 1.7 uA remained at 4.5 ns. Reset is synchronous, so an access accepted before the reset edge completes, and an access presented at an edge that samples RST_N low is ignored.

### Timing diagram

![Timing diagram](timing_diagram.png)

The diagram is drawn from the march at tt on the extracted array (`make figures`, at commit e87ca78, which runs a copy of the march deck that saves these nodes as well). The left window holds a write of word 15, a read of word 15 and the sleep entry, the right window the wake and the first read after it. The march bench presets each source line to its settled sleeping value for 2 ns after SWON falls, because the line charges slowly, by leakage alone, so the step of SL0 and SL15 after SWON falls is the bench's preset. Q1 falls at the read of word 15 and rises at the first read after the wake, of word 0.

## Characteristics

Every figure in this table comes from the whole CI run (.ci/run, which runs `signoff run` on both configurations) on a clean clone of commit 31d7897 with an empty HOME, held to two cores (`taskset -c 0,1`). The corners are tt (1.80 V, 25 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 85 C), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 85 C), and the leakage and standby rows move every corner to 85 C. Limits are the specification's, except the rows marked as the project's own. Worst is the extreme over the corners and, where a row has 40 mismatch samples, over the samples. Typical is tt. Source says what was simulated: "extracted array" is the drawn array's extraction with every other block as its transistor schematic, "schematic" is schematics alone, and "model" is the leakage model against the extracted array.

| Parameter | Limit | Worst | Where | Typical | Source | Bench |
|---|---|---|---|---|---|---|
| March, bits read back of 512 | 512 | 512 | every corner | 512 | extracted array | march |
| Read access, clock to data | at most 4.5 ns (stretch 3.5 ns) | 3.06 ns | ss_cold | 1.92 ns | extracted array | march |
| Read access penalty of the switch | at most 10% at ss_cold | 0.09% | ss_cold | | extracted array, both runs | penalty |
| Bitline split at SAE | at least 100 mV | 1013 mV | fs_hot | 1392 mV | extracted array | march |
| Sense amplifier offset, sigma of 40 samples | at most 15 mV | 7.04 mV | tt | 7.04 mV | schematic | sa_offset |
| Sleep leakage ratio at 85 C | at least 5 (stretch 10) | 1.16, not met | fs_hot | 2.68 | extracted array | leakage |
| Hold SNM asleep, worst of 40 samples | at least 60 mV | 403 mV | sf_cold | 548 mV | line from the drawn row, butterfly from the half-cell schematic | snm |
| Wake request to first valid read, SLEEP at the worst phase, CLK high for tCH | at most 20 ns | 19.37 ns | ss_cold | 18.12 ns | extracted array | march |
| Power, alternating read and write at 100 MHz | at most 1 mW at tt | 0.475 mW | tt | 0.475 mW | extracted array | power |
| Model against transistors, sleeping array current | at most 15% | 1.38% | fs_hot | 0.05% | model and extracted array | model |
| Sequencer bench, mismatches | 0 | 0 | | | RTL and gate netlist | sequencer |
| Sequencer bench, cycles compared | at least 1000 | 6309 | | | RTL and gate netlist | sequencer |
| Sequencer outputs unknown after reset | 0 | 0 | | | RTL and gate netlist | sequencer |
| Sequencer setup slack, slow and fast, 5% derate | at least 0 | 0.113 ns | slow | | routed layout | sequencer_flow |
| Sequencer hold slack, slow and fast, 5% derate | at least 0 | 0.313 ns | fast | | routed layout | sequencer_flow |
| Sequencer detailed-route violations | 0 | 0 | | | routed layout | sequencer_flow |
| Bitline restore from VSS, both lines within 3% of VDD after SWON rises (the project's own row) | at most 4 ns | 0.745 ns | ss_cold | 0.464 ns | extracted array | bitline_restore |
| Macro supply current awake, clock stopped, 85 C (the project's own row) | at most 100 nA | 18.6 nA | ff_hot | 3.19 nA | extracted array | standby |
| Macro supply current asleep, clock stopped, 85 C (the project's own row) | at most 20 nA | 10.8 nA | ff_hot | 2.00 nA | extracted array | standby |
| Change of each stopped window over the last 50 us of its 100 us stop, 85 C (the project's own rows) | within 2% either way | +1.39% | sf_cold, asleep | +0.06% | extracted array | standby |
| Macro supply current asleep, clock running at 100 MHz (the project's own row) | at most 5 uA at tt | 4.12 uA, failed with the kit cells' extracted layout | tt | 4.12 uA | extracted array, kit cells' netlists without junctions or wiring | standby_clocked |
| Reset mid-run with a write presented at its edge, bits read back of 96 (the project's own row) | 96 | 96 | every corner | 96 | extracted array | reset_gate |
| Accesses at the edge that takes SLEEP, bits read back of 48 (the project's own row) | 48 | 48 | every corner | 48 | extracted array | reset_gate |
| Both of those accesses ended, registers cleared asleep (the project's own row) | 2 | 2 | every corner | 2 | extracted array | reset_gate |
| Registers' clock edges while READY is low, outside reset (the project's own row) | 0 | 0 | every corner | 0 | extracted array | reset_gate |

Figures by corner:

| Parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Read access (ns) | 1.92 | 3.06 | 1.45 | 2.67 | 2.38 |
| Bitline split at SAE (mV) | 1392 | 1363 | 1396 | 1384 | 1013 |
| Wordline fall after SAE (ns) | 0.53 | 0.79 | 0.41 | 0.69 | 0.65 |
| Wake request to first valid read, SLEEP at the worst phase, CLK high for tCH (ns) | 18.12 | 19.37 | 17.59 | 18.96 | 18.63 |
| Bitline restore from VSS (ns) | 0.46 | 0.75 | 0.34 | 0.70 | 0.51 |
| Hold SNM asleep, worst of 40 (mV) | 548 | 469 | 572 | 403 | 600 |
| Array current awake at 85 C (pA) | 1883 | 655 | 9699 | 10274 | 461 |
| Array current asleep at 85 C (pA) | 704 | 493 | 1716 | 1787 | 396 |
| Sleep leakage ratio at 85 C | 2.68 | 1.33 | 5.65 | 5.75 | 1.16 |
| Model error, sleeping current at the corner's own temperature (%) | 0.05 | 0.70 | 0.90 | 0.52 | 1.38 |
| Macro supply current awake at 85 C (nA) | 3.19 | 1.21 | 18.6 | 13.2 | 4.97 |
| Macro supply current asleep at 85 C (nA) | 2.00 | 1.04 | 10.8 | 4.76 | 4.90 |

The array currents are the current out of the array's VSS pin plus any current that leaves it through a bitline, with the cells holding a checkerboard, the precharge on awake and off asleep, every wordline low and, asleep, every source line settled. The sequencer's flow runs the kit's slow Liberty (ss, 1.60 V, -40 C) and fast Liberty (ff, 1.95 V, 100 C), the nearest that the kit has to the macro's ss_cold and ff_hot. The march runs CLK high for 4 ns and drops SLEEP at the worst phase of its corner, from the wake bench's record of commit 07394f8 moved with the falling edge, which the wake bench confirmed at ss_cold and sf_cold after the periphery's devices changed (see Wake). The hold SNM takes its source line from a drawn row whose pairs are held at VDD, which gives the highest line, and its butterfly curves from the half-cell schematic with the access devices' drains at VDD and at VSS, the two ends of the floating pairs' range, and reports the worse.

Against the CI run of 0975c1a, this run's march holds CLK high for 4 ns and starts from the held state, so the wake is 0.94 to 1.03 ns longer at every corner, the worst read 5 to 8 ps shorter, and the split at fs_hot 34 mV smaller (review runs note, section March with CLK high for tCH, from the held state). The standby figures are settled currents now, 1.4 to 11.8 times below the old windows' (see Supply current in standby). The periphery's devices were chosen for standby in commit 0975c1a: against the CI run of 36132af before it, read access grew from 2.12 to 3.07 ns at ss_cold and wake to data from 17.4 to 18.4 ns, power at tt rose from 0.458 to 0.475 mW, and the sense amplifier's offset sigma moved from 7.95 to 7.04 mV with its tail at 0.18 um. The wordline ended by SAE did not shorten the bitlines' swing, because the high-threshold devices slowed the SAE path (wordline to SAE 0.71 ns at ss_cold against 0.52 ns before), and the clock gate's own switching more than made up the power that the shorter wordline saves.

## Supply current in standby

The macro's current at its VDD pin, from the standby bench (benches/standby.sp) in the CI run of 31d7897, on the extracted array with every other block as its transistor schematic. The kit cells of the sequencer and the registers are simulated as their netlists, which carry neither the cells' junction areas nor their wiring, and every figure below comes from those netlists. Each supply group of the macro (the sequencer, the registers with their clock gate, the row decoder, the columns, the control and the array) has its own source. After a write, a read and idle edges the clock stops for 100 us awake, and after the sleep entry for 100 us asleep, with every register and latch in the state that the last access left and, asleep, each source line and each bitline pair preset to its settled level. The bench reads each group's current averaged over the last 30 ns of each stop, and compares the macro's total with the same window 50 us earlier. These are rows of the project's own: awake at most 100 nA and asleep at most 20 nA at 85 C at every corner, each window's change over the second half of its stop within 2% either way, and asleep with the clock running at 100 MHz at most 5 uA at tt (benches/standby_clocked.sp).

Clock stopped, 85 C (nA):

| Corner | State | Sequencer | Registers | Decoder | Column | Control | Array | Macro | Change over the last 50 us |
|---|---|---|---|---|---|---|---|---|---|
| tt | awake | 0.125 | 0.514 | 0.119 | 0.888 | 0.110 | 1.432 | 3.187 | +0.06% |
| tt | asleep | 0.127 | 0.507 | 0.119 | 0.505 | 0.110 | 0.635 | 2.003 | +0.01% |
| ss_cold | awake | 0.026 | 0.109 | 0.075 | 0.355 | 0.063 | 0.579 | 1.207 | -0.34% |
| ss_cold | asleep | 0.024 | 0.106 | 0.075 | 0.343 | 0.065 | 0.426 | 1.039 | +0.19% |
| ff_hot | awake | 1.546 | 5.714 | 0.308 | 4.688 | 0.272 | 6.055 | 18.582 | +0.15% |
| ff_hot | asleep | 1.670 | 5.722 | 0.315 | 1.208 | 0.254 | 1.647 | 10.816 | +0.22% |
| sf_cold | awake | 0.389 | 1.475 | 0.129 | 5.109 | 0.251 | 5.858 | 13.210 | +0.39% |
| sf_cold | asleep | 0.370 | 1.474 | 0.137 | 0.796 | 0.260 | 1.718 | 4.755 | +1.39% |
| fs_hot | awake | 0.698 | 2.917 | 0.162 | 0.689 | 0.135 | 0.371 | 4.972 | -0.20% |
| fs_hot | asleep | 0.747 | 2.890 | 0.162 | 0.670 | 0.106 | 0.322 | 4.896 | -0.04% |

Asleep with the clock running at 100 MHz, at tt and 25 C: 4.12 uA, of which the sequencer draws 3.36 uA and the registers with their clock gate 0.75 uA (benches/standby_clocked.sp, same run). The netlists leave out much of the clocked nodes' charge. The sequencer and the registers alone, asleep and clocked at tt with the kit cells' extracted layout, failed the project's own bound of 5 uA (recorded in the issue "Datasheet: SLEEP's falling-edge setup, the clocked sleeping current and the source lines' settling time"), so the macro as drawn draws more than this figure.

Before the periphery's devices were chosen for standby, the bench of that time gave 728 nA awake and 713 nA asleep at tt and 85 C, 6.93 and 6.99 uA at ff_hot, and 25.45 uA asleep with the clock running at tt (extracted array, commit c0919d5, review runs note, section Standby current at the pins, before any change). Those figures, and 13.1 to 30.4 nA awake and 5.2 to 15.0 nA asleep after the change (CI run of 0975c1a), were read 255 ns after the clock stopped, before the bitlines, the column's inner nodes and the flip-flops' stack nodes had reached their final levels through leakage, and are 1.4 to 11.8 times the settled currents above (review runs note, section Standby bench, settled by long steps). Awake, the array draws most at ff_hot and sf_cold, followed by the registers at ff_hot and the columns at sf_cold. Asleep, the registers' flip-flops draw most at ff_hot and fs_hot, and the array at tt, ss_cold and sf_cold.

## Leakage against temperature and supply

![Leakage curves](leakage_curves.png)

The lines are the leakage model at tt, fitted at six temperatures from -40 to 125 C, for 1.62, 1.8 and 1.98 V. Filled markers are the leakage bench on the extracted array at the five corners moved to 85 C, and open markers the model fitted at each marker's own process and supply. The figure comes from `make -j3 curves` at commit 1715e74. Below about 25 C the awake current flattens, because the gate-induced drain leakage of the off pull-ups, which the kit's device model makes independent of temperature, takes over from the weak-inversion and junction currents. Above 85 C the junctions dominate awake and asleep alike, so the two currents approach each other.

The model (model/leakage.py, described in "Leakage model") takes every transistor of the drawn array with its extracted diffusions. Each drawn geometry follows the weak-inversion current of equation (1) of "Analysis and Simulation of Subthreshold Leakage Current Reduction in IP3 SRAM Bit-Cell at 45 nm CMOS Technology for Multimedia Applications", section III, with body effect and drain-induced barrier lowering, plus gate-induced drain leakage and the junction current over area and perimeter. Each source line is solved for the voltage at which the currents into it balance those that leave it. The model bench fits these parameters at each corner from simulations of the single devices and test diodes made in the same run, and compares the predicted sleeping current with the extracted array on transistors.

| Corner | Model asleep (pA) | Transistors asleep (pA) | Model line (V) | Transistors line (V) | Error (%) |
|---|---|---|---|---|---|
| tt (25 C) | 44.67 | 44.69 | 0.208 | 0.208 | 0.05 |
| ss_cold (-40 C) | 4.084 | 4.115 | 0.261 | 0.261 | 0.74 |
| ff_hot (85 C) | 1700 | 1715 | 0.240 | 0.239 | 0.90 |
| sf_cold (-40 C) | 6.601 | 6.639 | 0.219 | 0.218 | 0.56 |
| fs_hot (85 C) | 401.5 | 396.1 | 0.039 | 0.037 | 1.38 |

These figures are at each corner's own temperature, so they are far below the 85 C figures of the leakage bench at the cold corners.

## Access time against supply

![Access time](access_time.png)

The access-time model (model/access.py) is the sum of three stages: CLK to the wordline at half swing (the access register, predecoder and wordline driver), the wordline to SAE (the bitline and the replica path), and SAE to the last Q bit at half swing (the sense amplifier and the output latch). Each stage follows t = k V / (V - Vt)^alpha. The fits come from a short read stimulus on the whole macro with the extracted array, at five supplies at tt and at both ends of the supply range at the other corners (`make figures`, at commit 65967ee, which writes the fitted laws and every point to doc/access_time.txt). At tt the model is within 0.9% of every point, and at the other corners within 4.1% of the points it was fitted to and within 2.3% of the 1.8 V points it was not fitted to. At 1.8 V and tt the three stages take 0.70, 0.35 and 0.32 ns. The read stimulus reads words 0 and 1 only, so its wordline-to-SAE delay at tt is 0.329 ns against the longest of the march, 0.346 ns.

## Layout

![Drawn array](array_layout.png)

The array, its source-line gates and the replica column are drawn flat by `layout/array.tcl`, which `make layout` runs in Magic. Straps at both ends and after column 7 tap the nwell and the substrate and carry VDD and VSS on metal2. Each row's source line runs on metal1 and crosses to its gate on metal3, and the gate column at the right end holds one sl_gate for each row. The top cell labels every port, each source line (SL0 to SL15), the replica's line (RSL) and every storage node. In the CI run of 0975c1a the array's own configuration (signoff/sram16x16_array.toml) found no DRC error in the kit's KLayout and Magic decks and an LVS match for the array (1731 devices) and for the single row that the SNM bench uses, and its planted layout fault (a source-line contact strapped to the substrate tap beside it) failed LVS.

## What is not met

The sleep leakage ratio at 85 C is met at ff_hot (5.66) and sf_cold (5.75) and missed at tt (2.68), ss_cold (1.33) and fs_hot (1.16). The stretch ratio of 10 is met at no corner. The ratio is bound by junction leakage. The n+ junctions of the storage nodes held at VDD and of the bitline drains leak the same current awake and asleep, so the ratio can never exceed the awake current over that current, 13.2 at tt, 4.6 at ss and 3.2 at fs for the drawn cell. The junctions on the lifted source line and on the low storage nodes also sink the cells' current before the clamp does, so at ss and fs the line settles at only 0.04 to 0.07 V. Even a switch and clamp that sank nothing would leave the row at about 4.7 at tt, 1.7 at ss and 1.4 at fs.

Seven attempts are recorded in the attempt record of the row: the chosen devices, a smaller switch with a longer clamp, the weakest gate as a bound, the drawn cell's own junctions, less sink on the line from a map of the kit's leakage bins, less junction on the line from a turned pull-down source, and the precharge off asleep with the pairs floating. The row stays on the pending list with these figures. The one-row study found a floating pair the best bitline level asleep, but it gains at most a seventh at tt, ss and fs, and in the present column the precharge devices' off current holds the floating pairs at VDD.
