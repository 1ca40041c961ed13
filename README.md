# Rastim

Rastim is a 6-bit time-domain read-out IP on IHP SG13G2 for the column pairs of an analog compute-in-memory accelerator.
It converts the differential column voltage into a signed code once per clock period, at 100 MS/s over +-300 mV (RANGE = 0) or at 25 MS/s over +-400 mV (RANGE = 1).
Two current-starved VTC cores turn the input into two pulses whose widths move in opposite directions, a gated ring oscillator counts the difference of the widths, and two order flip-flops give the sign of each window.
No sample-and-hold is used.

## Block diagram

```
 VINP ─┬─► core P: F stage (starved by VINP) ─ A_P ┐ XNOR ─ PULSEP ─┬─ gate: EN = (GP xor GN), BOTH = GP and GN ─► ring (13 stages) ─ TAP[12:0] ─┐
       │   core P: R stage (starved by VINN) ─ B_P ┘                 │    GP, GN = pulses gated by CK                                            │
 VINN ─┤   core N: F stage (starved by VINN) ─ A_N ┐ XNOR ─ PULSEN ─┘ ─► order flip-flops: SL (which rose first), SR (which fell first) ─────────┤
       └─► core N: R stage (starved by VINP) ─ B_N ┘                                                      lap counters, captures, encoder ◄──┴─► CODE[5:0]
 CK_IN ─► clock buffer ─ CK ─► F stages;  CK ─► starved delay line (RANGE picks the tap) ─ CKD ─► R stages;  RST = NOR(CK, CKD)
 IREF  ─► bias generator (resistor-biased cascode mirrors) ─► VBN (fixed share of every starving current, delay line), VBP (pull-ups)
 VDDA  ─► bias, clock, VTC and ring;   VDDD ─► logic
```

Each input drives the F stage of its own core and the R stage of the other core, so both column lines see the same load.
Each starved stage steers a constant current (input device in parallel with a fixed source) into its MIM-loaded node from its clock edge until its own output fires, and into VDD for the rest of the period.
A latch then pulls the node to ground, so the common node of the starving devices never falls with it and neither the column lines nor VBN are kicked.
The P pulse is Δ + Tr_P − Tf_P wide, the N pulse Δ + Tr_N − Tf_N, and the differential width D = W_P − W_N is the sum of the leading window a and the trailing window b.

## Results

The table holds the figures of the clean-clone run of `.ci/run` at commit ee9422d (`signoff run signoff/rastim.toml`).
The VTC core is simulated from the capacitance-only extraction of its drawing, and every other block from its schematic (drawn xschem leaf cells with estimated wire loads and junction areas, SPICE above them), with the logic co-simulated unless stated.
The `tdc` and `ring` benches instance the gating, order and ring cells directly, so their figures are schematic ones.
The model's figures come from the real-number model with its parameters simulated at each corner, the logic rows from the RTL, and the flow rows from the routed logic.
The margin is the distance of the worst corner from the limit, as a share of the limit.
Rows that are not met are listed in `signoff/pending`, which CI prints.
The datasheet (`doc/datasheet.rst`) gives every row with its source.

| row | limit | tt | ss_cold | ff_hot | margin at the worst corner |
|---|---|---|---|---|---|
| linearity over +-300 mV, 100 MS/s | at most 3% | 0.10% | 0.66% | 0.26% | 78% |
| linearity over +-400 mV, 25 MS/s | at most 4% | 1.01% | 1.20% | 0.56% | 70% |
| sensitivity, 100 MS/s | at least 1.5 ps/mV | 3.05 | 2.78 | 3.09 | 85% |
| sensitivity, 25 MS/s | at least 1.5 ps/mV | 4.17 | 4.09 | 3.99 | 166% |
| offset sigma, narrow / wide (30 samples each) | at most 40 ps | 20.5 / 21.7 ps | | | 46% |
| CM shift sigma, 0.8 V to 0.9 V (30 samples) | at most 15 ps | 1.8 ps | | | 88% |
| power at 100 MS/s (logic as standard cells) | at most 0.8 mW | 1.201 mW (see below) | | | unmet |
| whole-chain code error over +-300 mV | at most 1 LSB | 4 LSB | | | unmet |
| non-rising steps of that staircase | 0 | 3 | 8 | 1 | unmet |
| ring period at -20 C / 100 C | at least 400 ps | 1110 / 1152 ps | 1786 / 1783 ps | 753 / 806 ps | 88% |
| SNDR of the model, 10 MHz sine at 90% of range | at least 25 dB | 17.8 dB | 14.3 dB | 22.9 dB | unmet |
| the same, stretch goal | at least 31 dB | 17.8 dB | 14.3 dB | 22.9 dB | missed (gates nothing) |
| model sensitivity against the transistors, both ranges | at most 5% | 3.3% | 2.4% | 3.6% | 28% |
| model's code against the transistor chain's, ±300 mV in 50 mV steps (project row) | at most 1 LSB | 4 | 2 | 3 | unmet |
| logic bench failures, RTL around the model | 0 | 0 | | | met |
| CODE bits unknown after reset | 0 | 0 | | | met |
| slack at the slow Liberty corner, 5% derate | at least 0 ns | -1.199 ns (see below) | | | unmet |
| slack at the fast Liberty corner, 5% derate | at least 0 ns | +0.010 ns (see below) | | | met |
| detailed-routing violations | 0 | 0 | | | met |
| narrowest pulse (project row) | at least 150 ps | 512 ps | 1064 ps | 286 ps | 91% |
| end margin before CK falls (project row) | at least 500 ps | 1489 ps | 633 ps | 1702 ps | 27% |
| zero-crossing code error, +-24 mV in 2 mV steps (project row) | at most 1 LSB | 1 | 1 | 2 | unmet |
| the same under mismatch, 5 samples at tt (project row) | at most 1 LSB | 1, 1, 1, 1, 2 | | | unmet |
| half code span over +-300 mV (project row) | 20 to 30 codes | 21.5 | 8.5 | 31.5 | unmet |
| whole-chain code error over +-400 mV, 25 MS/s, at the eleven levels of the 100 mV staircase with -150 and +150 mV (project row) | at most 1 LSB | 1 | 2 | 1 | unmet |
| levels that clip at 25 MS/s (project row) | 0 | 0 | 0 | 0 | met |
| half code span over +-400 mV (project row) | 18 to 30 codes | 19.5 | 12.5 | 26.5 | unmet |
| TDC code error over set pulse pairs (project row) | at most 1 LSB | 4 | 5 | 6 | unmet |
| TDC window error (project row) | at most 0.25 stage delays | 1.67 | 1.73 | 2.24 | unmet |
| skew between the two switch lines (project row) | at most 0.125 stage delays | 0.60 | 0.63 | 0.98 | unmet |
| mid-capture margin (project row) | at least 0 ps | +41 ps | -362 ps | -279 ps | unmet |
| time to the first settled code after a supply ramp (project row) | at most 150 ns | 80 ns | 40 ns | 100 ns | 33% |

The chain's D agrees with that of `lin100` within 2.0, 2.6 and 1.9 ps at every level at tt, ss_cold and ff_hot in the same run, so the whole-chain benches measure a settled converter.

The gating cell's drawn nets carry 11 to 25 fF each, and its gates are sized for them (see the design failures), so the 92 ps windows that the first drawing lost now move the ring.
Windows below about 110 ps at tt (190 ps at ss_cold) still don't, so the codes between about -120 and +120 mV read low, and long windows count up to two stages too many because the frozen ring settles late.
The same loss reaches the 25 MS/s codes: at ss_cold the levels at -150 and +150 mV read -3 and +2 against -5 and +4 from floor(D/2 tau), and the code does not rise from +100 to +150 mV; at the nine levels in 100 mV steps it lies within 1 LSB at every corner.
The TDC of the first landing had five recorded repairs, none of which met the TDC rows, so its gating and ring stay (see the design failures).
The code span needs a stage delay of 28 to 37.5 ps at every corner, which no ring stage of this kit gave at ss_cold in the study recorded there.

The transfer, TDC and ring benches also ran once, outside CI, at ten crossed corners of supply, temperature, process and passives (`make crossed`, `tests/crossed/rastim_crossed.toml`, on commit de45d91 with the core extracted).
The end margin misses its limit at the slow process with the low supply and hot (42 ps against 500 ps), which is on the pending list, and every other transfer and ring row held.
The TDC figures of the crossings are those of the three sign-off corners, and they are on the pending list too.

| crossed corner | linearity | sensitivity | narrowest pulse | end margin | ring period, -20 C / 100 C | TDC code error |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 100 C, wcs | 0.98% | 2.21 ps/mV | 1146 ps | 42 ps | 1786 / 1783 ps | 2 LSB |
| ss, 1.32 V, -20 C | 0.21% | 4.32 ps/mV | 340 ps | 1384 ps | 1091 / 1180 ps | 4 LSB |
| ff, 1.08 V, -20 C, bcs | 0.96% | 2.28 ps/mV | 641 ps | 1823 ps | 1120 / 1124 ps | 4 LSB |
| ff, 1.32 V, -20 C | 0.61% | 3.64 ps/mV | 193 ps | 2116 ps | 753 / 806 ps | 3 LSB |
| ff, 1.32 V, 100 C, wcs | 0.32% | 3.25 ps/mV | 284 ps | 1584 ps | 753 / 806 ps | 4 LSB |
| ss, 1.08 V, -20 C, bcs | 0.63% | 2.62 ps/mV | 1103 ps | 626 ps | 1786 / 1783 ps | 4 LSB |
| sf, 1.2 V, 27 C | 0.22% | 3.15 ps/mV | 524 ps | 1479 ps | 1082 / 1124 ps | 3 LSB |
| fs, 1.2 V, 27 C | 0.21% | 2.96 ps/mV | 541 ps | 1389 ps | 1135 / 1182 ps | 3 LSB |
| sf, 1.08 V, 100 C | 0.98% | 2.15 ps/mV | 875 ps | 830 ps | 1383 / 1377 ps | 3 LSB |
| fs, 1.32 V, -20 C | 0.53% | 3.77 ps/mV | 275 ps | 1805 ps | 931 / 1001 ps | 4 LSB |

The ring bench sweeps its own temperature, so its two figures come from -20 C and 100 C at each crossing's process and supply.
The TDC bench reads its mid-capture margin with the Liberty setup and hold of its corner, and the crossings have no Liberty file of their own, so the measurement takes the nearest one (slow 1.08 V, or 1.35 V at the high supply, fast 1.32 V, typical 1.2 V for sf and fs). The figures above were measured from the crossings' waveforms with those files given by hand, which the measurement now picks itself.

### Start-up and power

From a 10 ns supply ramp with no preset node, the first code that stays within 1 LSB of the settled code arrives after 80 ns at tt, 40 ns at ss_cold and 100 ns at ff_hot (`startup`, +150 mV input, in the clean-clone run).
The bias generator charges more than 1 pF of gates from the 20 uA reference, and the codes settle with a time constant of about 20 ns after that.

The power bench starts from the operating point with each block on its own supply and averages two settled conversions at -300 and +300 mV (`power` in the clean-clone run, logic as standard cells at transistor level):

| block | power at tt |
|---|---|
| bias generator and reference | 44 uW |
| clock buffer and delay line | 65 uW |
| VTC (four starved stages, XNORs, gating, order cells), extracted | 465 uW |
| ring | 251 uW |
| logic | 375 uW |
| total | 1.201 mW |

The self-timed stages keep their starving current for the whole period, and the drawn core's wiring and the wider gates that drive it raised the VTC's share from 315 uW on the schematic.
The logic's share fell from 468 uW when its second capture rank went (see Logic and its flow).
The transistor bench carries the synthesised cells without the routed clock trees and wires, and OpenSTA reads 850 uW for the routed logic with the switching of the logic testbench, which holds windows of up to 40 stages of either sign, so neither figure is the routed logic's share at the staircase's activity.

### CPU time of the benches

Wall time of each run in the clean-clone run at commit 3c5e2c5, and of `chain25` in the one at commit ee9422d, with eight runs sharing eight cores, so a little above each run's CPU time:

| bench | simulated | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `lin100` | 246 ns, 24 conversions | 367 s | 245 s | 373 s |
| `lin25` | 745 ns, 18 conversions | 611 s | 552 s | 609 s |
| `offset` | one sample, narrow / wide | 68 s on average over 60 samples, 95 s at most | | |
| `cmshift` | one sample | 48 s on average over 30 samples | | |
| `ring` | 16 ns, at each temperature | 19 s on average over its six runs | | |
| `chain` | 260 ns, logic co-simulated | 496 s | 395 s | 553 s |
| `chain25` | 536 ns, logic co-simulated | 669 s | 619 s | 677 s |
| `zerocross` | 300 ns, logic co-simulated | 607 s on average over its three corners and 5 samples, 700 s at most | | |
| `startup` | 200 ns from a supply ramp | 382 s | 299 s | 375 s |
| `tdc` | 36 conversions | 420 s | 355 s | 423 s |
| `power` | 40 ns, logic as standard cells | 1310 s | | |

The `model` bench's simulations took 1004, 880 and 1026 s of CPU at tt, ss_cold and ff_hot in the clean-clone run at commit ee9422d (printed by the bench), most of it in its whole-chain staircase and its gating deck, and the `flow` bench ran the stock flow on one core (the core count that `nproc` gave inside the run) in about 10 minutes in the run at commit 1b3a405.
The clean-clone run at commit ee9422d took 4314 s of wall time on eight cores: the specification's rows 3663 s, the three planted faults of `signoff/rastim.toml` 526 s, and the drawn core's own configuration about 85 s.
Its CPU time was not summed, but the model bench's 2910 s of CPU there and the wall times of `offset` and `zerocross` in the table above (60 runs of about 68 s and 8 of about 607 s) already exceed the plan's budget of 10,000 s of CPU for the whole run (see `signoff/pending`).
The per-bench wall times above, but that of `chain25`, are from the older run.

## Commands

You need the tools of the `chip` machine (ngspice, xschem, Magic, netgen, Yosys, Icarus Verilog, OpenROAD and the stock OpenROAD flow under `$FLOW_HOME`) and the IHP SG13G2 kit under `$PDK_ROOT`.
The sign-off command `signoff` is a tool that the project needs.
Only a run whose last line reads SIGNOFF PASS is signed off.

Run the whole converter at the typical corner over a +-300 mV staircase, printing each input, its differential width, the code that the width quantised by the stage delay calls for, and the code:

    make staircase

The table is printed even when a row misses, and the command then returns the run's status.

Run the tests (measurement tests, logic test, then `signoff run` on each configuration in `signoff/`):

    make check

`make all` builds everything from source: the netlists of the drawn schematics, the logic and its co-simulation image, the bench stimuli and the drawn core with the netlist that LVS compares it with.
`make layout` draws the VTC core alone, and `make crossed` runs the transfer and TDC benches at the crossed corners.
`make flow` takes the logic through the stock OpenROAD flow and prints its slack, routing violations and power (see Logic and its flow).
`make model-bench` runs the model bench at tt, and `make logic-bench` the logic bench around the model.
`make datasheet` writes the datasheet's table and curves from the spec folder of a sign-off run (`RUN=build/signoff/rastim/spec` by default).

## Layout of the repository

| folder | contents |
|---|---|
| `layout/` | the Magic script that draws the VTC core |
| `xschem/` | the eight leaf cells drawn in xschem, and the ring and delay stages that the ring and the clock instance (see `doc/schematics.rst`) |
| `spice/` | the VTC (`rastim_vtc`) and the top level (`rastim`) |
| `rtl/` | lap counters, captures and encoder in SystemVerilog, with its synthesis script |
| `benches/` | ngspice benches of the sign-off configuration |
| `scripts/measure.py` | pulse-width, linearity, code, start-up and TDC measurements used by the benches |
| `tools/` | the stimulus writers of the staircases (`stair.py`) and of the TDC's pulse pairs (`windows.py`), the layout picture (`layout_png.py`) and the datasheet's table and curves (`datasheet.py`) |
| `tests/` | measurement tests, the logic test, the planted faults and the crossed-corner configuration |
| `model/` | the real-number model, its run bench for the sign-off script, and its parameters at tt for the logic bench |
| `flow/` | the script, configuration and constraints that take the logic through the stock OpenROAD flow |
| `scripts/model_bench.py` | the model bench: block simulations at the corner, the parameter fit, the sine and the sensitivity comparison |
| `signoff/` | the locked limits, the configuration of the specification, the drawn core's configuration and the pending list |
| `doc/` | datasheet, design review, design failures and the record of the drawn schematics |

## Logic in the transistor benches

The logic synthesises to 466 standard cells of the kit (538 before its second capture rank went).
At transistor level the larger netlist cost about 20 s of CPU for every simulated nanosecond (a three-conversion run took 13 min 47 s), so a whole-chain staircase would take more than an hour at each corner.
The `chain`, `chain25`, `zerocross`, `startup` and `tdc` benches therefore run the same RTL through ngspice's `d_cosim` with Icarus Verilog, behind threshold bridges at half the supply and with the input pin loads of the cell netlist.
The co-simulation wrapper (`benches/logic_cosim.sv`) gives RESET_B an edge in its first picoseconds, because d_cosim passes an input to Icarus only when it changes and every bench holds RESET_B low from time zero.
The co-simulation samples with no setup or hold, so the mid capture's margin is read from the analog waveforms of the `tdc` bench with the Liberty setup and hold of the corner.
The `power` bench keeps the standard-cell netlist at transistor level for its short run, so that the logic's power is counted.

Every whole-chain bench starts from the operating point and runs warm-up conversions before its first measured level, and takes the stage delay from the tap transitions of one of its own long windows.

## Logic and its flow

### Captures

The logic reads the ring twice in each conversion.
At BOTH rising, the mid capture takes the raw taps and both lap counters, and it holds them until the code register has read them, because the next BOTH comes only after the next CK rise.
At CK falling, the end capture takes the raw taps, the rising-edge lap count, the lowest bit of the falling-edge count and both order flip-flops.
The ring has then been still for the quiet gap, so the falling-edge count is the rising-edge count or one less, and its lowest bit tells which.
Both captures keep the raw taps and the XOR against the start state follows the registers, so a ring transition moves only the inputs of two capture flip-flops and, at stage 12, the lap counters.

RST clears the ring, the lap counters and the order flip-flops while CK is low, and it would clear a flag set at BOTH as well.
The mid capture therefore toggles a flip-flop of its own, and the code register keeps a copy of it.
The mid capture belongs to the conversion being coded when the two differ.

| clock | flip-flops |
|---|---|
| CK rising | code (6), copy of the toggle (1) |
| CK falling | taps (13), rising-edge count (3), lowest bit of the falling-edge count (1), SL and SR (2) |
| BOTH rising | taps (13), both lap counts (6), toggle (1) |
| TAP12, both edges | lap counters (6) |

### Code

Each count is a lap base plus or minus the number of flipped stages, so that a bubble costs one count at most.
The signed count T = s_L·N_L + s_R·(N_T − N_L) is s_L·N_T when the signs agree or BOTH did not rise, and s_R·(N_T − 2·N_L) when they differ.
The logic forms N_T and N_T − 2·N_L − 1 without the signs, and the captured signs then choose one of them or its inversion, which gives the mid-riser code.
The result is halved when RANGE = 1 and saturated to −32…+31 by checking the bits above the code for copies of the sign.

### Power and the whole chain

The `power` bench at tt (`signoff sim signoff/rastim.toml power --corner tt`) reads 375 uW for the logic as standard cells, against 468 uW with the second capture rank.
In the same run the bias draws 44 uW, the clock 65 uW, the VTC 465 uW and the ring 251 uW, 1.201 mW in all.
The `chain` bench at tt reads the same width and the same code at every level as the logic with the second capture rank (code error 4 LSB, 3 non-rising steps).

### Flow

`make flow` (or the `flow` bench of `signoff/rastim.toml`) takes `rtl/rastim_logic.sv` through the kit's stock OpenROAD flow from synthesis to detailed route, repairing at the slow and fast Liberty corners together, in `build/flow`.
It then times the routed logic in OpenSTA with one corner loaded at a time, simulates the routed netlist under `tests/logic/tb_rastim_logic.sv` with cell functions taken from the Liberty file, and reports its power at the typical corner with that activity.
A VCD of the logic bench at `build/logic/rastim_logic.vcd` is used in its place when it covers every pin of the routed netlist.
It took 10 minutes on one core and 6.5 minutes on two.

| constraint | value | reason |
|---|---|---|
| CK | 10 ns, falling at 5 ns | 100 MS/s |
| BOTH | rising 3.5 ns after CK | the later leading edge (2.4 ns at ss_cold at the latest) and the delay of BOTH |
| TAP12 | 1.786 ns at the slow corner, 0.400 ns at the fast corner | the `ring` bench at ss_cold, and the specification's floor on the ring period |
| ring to the CK captures | at most 0.5 ns, no hold check | the quiet gap before CK falls |
| ring to the BOTH captures | at most eleven stage delays, no hold check | the counter that the mid capture reads was clocked eleven stages before the ring stopped |
| SL, SR | valid 0.5 ns before CK falls, held 1 ns after | the order flip-flops decide before the quiet gap and clear after CK falls |
| RANGE | 1 ns after CK rises | a change is made within 1 ns after CK_IN rises (see the datasheet's Operation) |
| RST, RESET_B | untimed | RST is released as CK rises, before the ring can move |
| derate | 5% early and late | |

The flow builds clock trees for CK and BOTH only, and the lap counters take TAP12 straight.
With both corners loaded, the flow repairs at the fast ring period, where the counters and the mid capture are tightest.

| figure | limit | routed |
|---|---|---|
| worst slack at the slow corner | at least 0 | −1.199 ns |
| worst slack at the fast corner | at least 0 | +0.010 ns |
| detailed-routing violations | 0 | 0 |
| power at tt with the testbench's activity | | 850 uW |

The slow corner misses on the path from the end capture at CK falling to the code register at CK rising, which has half a period for the count of ones, one carry chain and the saturation (about 6 ns at 1.08 V and 125 °C with the derate).
Closing it needs either the code register one conversion later, which every whole-chain bench would read, or an encoder that finds the edge of the thermometer code instead of counting ones and so gives up its tolerance of bubbles.
The repair at the fast ring period first left the fast corner 9 ps short on the paths from the lap counters to the mid capture, which must settle within eleven stage delays of the 400 ps floor on the ring period (169 ps), because it put a buffer after a counter's output. The flow now repairs setup by sizing, swapping and removing buffers only (`SETUP_MOVE_SEQUENCE`), which leaves +0.010 ns there and moves the slow corner from −1.142 to −1.199 ns.
The routed power is higher than the transistor-level share because the testbench runs windows of up to 40 stages and the wide mode, and because the routed netlist carries input buffers, fanout buffers and the two clock trees, which the `power` bench does not simulate.

## Drawn VTC core

The VTC core (`rastim_vtc`: both cores, their XNORs, the gating cell and the order flip-flops) is drawn by `layout/rastim_vtc.tcl`, a Magic script that places the kit's own device generators and wires them.
`make all` runs it and writes `build/layout/rastim_vtc.gds` and the netlist that LVS compares it with, `build/lvs/rastim_vtc.spice`, which holds the leaf netlists without their estimated wire loads.
Every device size is in the table at the top of the script and the placement follows from it, and the connections are read from the leaf netlists.

Core P lies left of a vertical axis and core N is its mirror image.
Each starved node lives in an island with the devices on it (precharge switch, steering pair with its NOR and dump gate, latch, first inverter, range switch) and its two MIM loads, and runs on Metal1 under the devices, so that no switching net passes over it.
The input devices and fixed sources lie in two mirrored rows across the axis, one for the F stages and one for the R stages, with a dummy at each end, and each core's F and R devices share a column, so a linear gradient drops out of the differential width.
They reach their islands by the TAIL net, which the dump device holds.
The gating cell has a PMOS row and an NMOS row of its own, drawn by one part of the script, and the order cell is mirrored about the same axis as the cores.
The picture is `doc/rastim_vtc.png` (`make layout-png`).

`signoff/rastim_vtc.toml` (kind analog) checks the drawing: DRC in the kit's KLayout deck, LVS, the extraction, one row on the core alone and the planted layout fault.
The `[[cell]]` entry of `signoff/rastim.toml` makes every bench that instances `rastim_vtc` simulate its capacitance-only extraction: `lin100`, `lin25`, `offset`, `cmshift`, `power`, `chain`, `chain25`, `zerocross` and `startup`.
The `tdc` and `ring` benches instance the gating, order and ring cells directly, so they simulate the schematic.

| check | result | command |
|---|---|---|
| DRC, the kit's KLayout deck | no violation | `signoff run signoff/rastim_vtc.toml` |
| LVS | match | the same |
| area | 70.9 µm × 121.0 µm, 8,580 µm² | the same |
| sensitivity of the core alone between -300 and +300 mV, extracted | 2.95, 2.74 and 2.95 ps/mV at tt, ss_cold and ff_hot | the same |
| planted layout fault (one island's X stack drawn at the mirror position) | caught by LVS | the same |

These figures come from the clean-clone run at commit 4bfe460.
The gating cell's nets carry 11 to 25 fF of drawn wiring each, and its schematic carries the same loads, read from the extraction.

## Real-number model

`model/rastim_model.sv` models the analog part of one channel in real numbers: both columns with their source impedance, the four starved nodes, the delay line, the XNOR pulses, the order flip-flops and the gated ring.
It drives the logic's pins (TAP, SL, SR, BOTH, CK and RST) as the analog blocks do, and forms its own code from its own ring counts by the rule of the logic.

Each column is a 2 kΩ source into 500 fF and the gates of the two stages that it starves, so the input keeps moving during a conversion.
At the CK rising edge both F stages start to discharge, and Δ later, at the CKD rising edge, both R stages do.
Each starved node integrates its starving current I(v(t)) over the column voltage of its input (its own half-input for an F stage, the opposite one for an R stage), and its edge falls a fixed delay after the integral reaches the node charge Q.
Each pulse is high from its F edge to its R edge, so W = Δ + Tr − Tf and D = W_P − W_N = a + b.
The ring counts each window as the gating cell and ring count it at the corner: a window no longer than its dead zone does not move the ring, and a longer one runs it, at the gated stage delay, for its length less its loss; a loss below the dead zone runs the ring on past the window's end.
Each kind of window (leading or trailing) and each sign has its own dead zone and loss, and the ring keeps its partial stage while it is frozen.
BOTH follows the later leading edge by its measured delay, and the leading count is taken there.
The code is T = s_L·N_L + s_R·(N_T − N_L), less one when the leading window is negative, halved in the wide range and saturated to −32…+31.
Each edge gets a seeded Gaussian time error whose sigma is an estimate from `.noise`, because ngspice's devices are silent in a transient.

### Parameters

The `model` bench takes every parameter from ngspice runs of the blocks at its own corner, through the header and netlist that signoff gives it, so the VTC core is its extraction.

| parameter | simulation | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| I(v) of the F and R stages, cubic about 0.85 V | DC sweep of each leaf stage held in precharge, where the dump device carries the whole starving current from the stage's own supply | 33.9 µA, 53.2 µA/V | 34.6 µA, 60.4 µA/V | 31.6 µA, 40.9 µA/V |
| column load of the two stages | AC at 1 MHz on the same leaves | 285 fF | 287 fF | 290 fF |
| Q and fixed delay of each edge, in each range | common-mode levels of the staircase below, t = t_fixed + Q / I(v) | 33.5 fC, 1.29 ns (F edge of core P, narrow) | 28.7 fC, 1.80 ns | 37.4 fC, 1.11 ns |
| τ of the free-running ring | a 26th of the TAP12 period on its own bias, printed as `tau_ps` | 43.8 ps | 69.0 ps | 31.5 ps |
| gated stage delay | 34 window pairs of one sign, 10 to 490 ps, through the gating cell, order cell and ring, at the VTC's own pulse width and edge times at the corner; the fit takes the least count miss | 41.1 ps | 69.3 ps | 28.9 ps |
| dead zone / loss, leading window, P and N | the same | 116 / −54 and 116 / −32 ps | 176 / −86 and 204 / −50 ps | 84 / −44 and 84 / −26 ps |
| dead zone / loss, trailing window, P and N | the same | 248 / 78 and 216 / 62 ps | 488 / 250 and 488 / 232 ps | 156 / 58 and 156 / 38 ps |
| counts that the law misses over the 34 pairs | the same | 7 | 12 | 0 |
| BOTH after the later leading edge | the same | 986 ps | 1319 ps | 877 ps |
| edge jitter | `.noise` of the stage current, through the window of its ramp | 1.36 ps rms | 1.25 ps | 1.66 ps |

The extraction of the core is capacitance only, so the leaf stages carry the same currents as the drawn ones.
Δ is read from CK and CKD in the staircase runs (954 ps narrow and 1409 ps wide at tt).

### Model bench

`scripts/model_bench.py` runs the decks `benches/model_stages.sp`, `benches/model_ring.sp`, `benches/model_vtc.sp` and `benches/model_tdc.sp`, fits the parameters, builds the model with Icarus Verilog and runs it on three inputs:
- a coherent sine of 103 cycles in 1,024 conversions at 100 MS/s (10.06 MHz), 270 mV differential peak (90% of the narrow range), for `sndr_db`;
- the transistor staircase's own source voltages in each range, for `sensitivity_error_pct`, the worse range's distance of the model's sensitivity from the transistors';
- a staircase over ±300 mV in 50 mV steps at 100 MS/s after two warm-up conversions, which `benches/model_chain.sp` also converts on transistors (the whole chain with the logic co-simulated), for `chain_match_lsb`, the largest difference between the two codes at one level.

The staircase of each range starts from the operating point, runs one warm-up conversion, and then four levels: the two ends of the differential range and two common-mode levels at the ends of the half-input range.
The charges and fixed delays come from the common-mode levels alone, so the differential levels stay a prediction.
The wide staircase is clocked at 20 ns rather than 40 ns, because its last edge comes at most 5.7 ns after CK rises (ss_cold) and each simulated nanosecond costs about 0.5 s of CPU.
The staircase deck loads EN with the ring's measured switch-line load (22.8 fF at tt) in place of the running ring, which costs twenty times the rest of the deck, and runs at reltol 1e-3, which moved no differential width by more than 0.5 ps at tt.

Run it at one corner with `make model-bench`, or at the three corners with

    signoff sim signoff/rastim.toml model --corner tt,ss_cold,ff_hot --out build/signoff/model

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR, model | at least 25 dB (stretch 31 dB) | 17.75 dB | 14.26 dB | 22.88 dB |
| code span of the sine | | −20 to 19 | −7 to 6 | −29 to 28 |
| largest code difference from the transistor chain, ±300 mV in 50 mV steps | at most 1 LSB | 4 (+150 mV) | 2 (−250 mV) | 3 (±50 mV) |
| sensitivity, narrow, transistors / model | | 2.955 / 3.053 ps/mV | 2.747 / 2.812 | 2.955 / 3.061 |
| sensitivity, wide, transistors / model | | 4.234 / 4.243 ps/mV | 4.175 / 4.191 | 4.016 / 4.020 |
| sensitivity error, worse range | at most 5% | 3.30% | 2.39% | 3.60% |
| CPU of the simulations | | 1004 s | 880 s | 1026 s |

These figures come from the clean-clone run of `.ci/run` at commit ee9422d.
The SNDR misses 25 dB at every corner, because the model's codes carry the TDC's dead zones: at ss_cold the trailing window adds nothing below 488 ps, so the sine reaches only −7 to 6.
The model's codes lie within 1 LSB of the chain's except where a window lies within 10 to 30 ps of a dead-zone edge, which the block deck, with the gating cell's schematic, places apart from the drawn cell's in the chain.
In the wide range, where the columns have settled before each conversion, the model's full-scale widths lie within 0.6% of the transistors'.
In the narrow range they do not settle within the 5 ns before CK rises, and the model's full-scale widths come out 1 to 2% wider than the transistors' after a 300 mV step of each half-input and 3 to 7% wider after a 600 mV step.
The transistor columns dip by up to 15 mV during a conversion at tt, from the kickback of the starved stages through their input devices, and the model leaves that kickback out.

### Logic bench

`tests/logic/tb_model_logic.sv` runs `rtl/rastim_logic.sv` from the model, with the model's tt parameters in `model/rastim_model_tt.params` (written by the model bench), and compares CODE with the model's own code after every conversion.
It holds RESET_B low over two conversions and counts the CODE bits that are unknown then and after the release, and then converts a ±300 mV staircase, near-zero inputs, over-range inputs up to ±480 mV and a 10 MHz sine in the narrow range, and the same kinds of input in the wide range at 25 MS/s.
The conversions next to a change of range are not compared, because the code register halves with the range at its own clock edge.

    make logic-bench      # prints failures and unknown_after_reset, the figures of the logic bench
    make logic-vcd        # the same, with the RTL's activity over the +-300 mV staircase in build/logic/rastim_logic.vcd

It compares 364 conversions, with 0 failures and 0 unknown bits after reset.

### Planted faults of this part

| patch | slip | caught by |
|---|---|---|
| `tests/faults/bias_unit_missing.patch` | the second unit of the NMOS bias reference is left out, so every fixed source carries about twice its current | `sensitivity_100`: 1.38 ps/mV at tt on a patched copy (`signoff sim signoff/rastim.toml lin100 --corner tt`) |
| `tests/faults/logic_halving_shift.patch` | the wide range halves the signed sum with `>>` in place of `>>>` | `logic_bench`: 30 failures on a patched copy |
