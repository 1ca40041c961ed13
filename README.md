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

The table holds the figures of the clean-clone run of `.ci/run` at commit COMMIT_CI (`signoff run signoff/rastim.toml`, schematic: xschem leaf cells with estimated wire loads and junction areas, SPICE above them, logic co-simulated unless stated).
The margin is the distance of the worst corner from the limit, as a share of the limit.
Rows that are not met are listed in `signoff/pending`, which CI prints.

RESULTS_TABLE

The drawn core is not in these figures yet (see the section on the drawn core below).
The transfer benches also ran once at ten crossed corners of supply, temperature, process and passives (`make crossed`, `tests/crossed/rastim_crossed.toml`, the `signoff sim` runs of this session), and every row held:

| crossed corner | linearity | sensitivity | narrowest pulse | end margin | ring period, -20 C / 100 C |
|---|---|---|---|---|---|
| ss, 1.08 V, 100 C, wcs | 1.40% | 2.00 ps/mV | 1090 ps | 728 ps | 1786 / 1783 ps |
| ss, 1.32 V, -20 C | 0.24% | 4.02 ps/mV | 327 ps | 1824 ps | 1091 / 1180 ps |
| ff, 1.08 V, -20 C, bcs | 1.29% | 2.08 ps/mV | 611 ps | 2219 ps | 1120 / 1124 ps |
| ff, 1.32 V, -20 C | 0.56% | 3.43 ps/mV | 185 ps | 2411 ps | 753 / 806 ps |
| ff, 1.32 V, 100 C, wcs | 0.19% | 3.04 ps/mV | 269 ps | 1923 ps | 753 / 806 ps |
| ss, 1.08 V, -20 C, bcs | 1.03% | 2.35 ps/mV | 1038 ps | 1277 ps | 1786 / 1783 ps |
| sf, 1.2 V, 27 C | 0.23% | 2.91 ps/mV | 501 ps | 1900 ps | 1082 / 1124 ps |
| fs, 1.2 V, 27 C | 0.48% | 2.68 ps/mV | 518 ps | 1844 ps | 1135 / 1182 ps |
| sf, 1.08 V, 100 C | 1.24% | 1.95 ps/mV | 845 ps | 1348 ps | 1383 / 1377 ps |
| fs, 1.32 V, -20 C | 0.64% | 3.51 ps/mV | 260 ps | 2176 ps | 931 / 1001 ps |

The ring bench sweeps its own temperature, so its two figures come from -20 C and 100 C at each crossing's process and supply.
The narrowest pulse comes closest to its 150 ps limit at the fast process with the high supply and cold (185 ps), and the sensitivity at the low supply (1.95 ps/mV at sf and 100 C).

### Start-up and power

From a 10 ns supply ramp with no preset node, the first code that stays within 1 LSB of the settled code arrives STARTUP (`startup`, +150 mV input).
The bias generator charges more than 1 pF of gates from the 20 uA reference, and the codes settle with a time constant of about 20 ns after that.

The power bench starts from the operating point with each block on its own supply and averages two settled conversions at -300 and +300 mV (`signoff sim signoff/rastim.toml power --corner tt`, logic as standard cells at transistor level):

| block | power at tt |
|---|---|
| bias generator and reference | 44 uW |
| clock buffer and delay line | 63 uW |
| VTC (four starved stages, XNORs, gating, order cells) | 315 uW |
| ring | 253 uW |
| logic | 432 uW |
| total | 1.108 mW |

The self-timed stages keep their starving current for the whole period, which costs about 76 uW against the first landing's stages and keeps the bias nodes still.
The logic's structural saving (no second capture rank, the frozen ring read at the code register) is the next step.

### CPU time of the benches

CPU_TABLE

## Commands

You need the tools of the `chip` machine (ngspice, xschem, Yosys, Icarus Verilog) and the IHP SG13G2 kit under `$PDK_ROOT`.
The sign-off command `signoff` is a tool that the project needs.
Only a run whose last line reads SIGNOFF PASS is signed off.

Run the whole converter at the typical corner over a +-300 mV staircase, printing each input, its differential width, the code that the width quantised by the stage delay calls for, and the code:

    make staircase

The table is printed even when a row misses, and the command then returns the run's status.

Run the tests (measurement tests, logic test, then `signoff run` on each configuration in `signoff/`):

    make check

`make all` builds everything from source: the leaf schematics from their device tables, their netlists, the logic and its co-simulation image, and the bench stimuli.
`make crossed` runs the transfer bench at the crossed corners, and `make layout` draws the VTC core.

## Layout of the repository

| folder | contents |
|---|---|
| `layout/` | the Magic script that draws the VTC core, and its analog configuration |
| `xschem/` | leaf cells as xschem schematics, written from the device tables in `xschem/src/` by `tools/draw_schematic.py` |
| `spice/` | the VTC (`rastim_vtc`) and the top level (`rastim`) |
| `rtl/` | lap counters, captures and encoder in SystemVerilog, with its synthesis script |
| `benches/` | ngspice benches of the sign-off configuration |
| `scripts/measure.py` | pulse-width, linearity, code, start-up and TDC measurements used by the benches |
| `tools/` | the schematic writer, and the stimulus writers of the staircases (`stair.py`) and of the TDC's pulse pairs (`windows.py`) |
| `tests/` | measurement tests, the logic test, the planted faults and the crossed-corner configuration |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review and design failures |

## Logic in the transistor benches

The logic synthesises to 538 standard cells of the kit.
At transistor level it cost about 20 s of CPU for every simulated nanosecond (a three-conversion run took 13 min 47 s), so a whole-chain staircase would take more than an hour at each corner.
The `chain`, `chain25`, `zerocross`, `startup` and `tdc` benches therefore run the same RTL through ngspice's `d_cosim` with Icarus Verilog, behind threshold bridges at half the supply and with the input pin loads of the cell netlist.
The co-simulation samples with no setup or hold, so the mid capture's margin is read from the analog waveforms of the `tdc` bench with the Liberty setup and hold of the corner.
The `power` bench keeps the standard-cell netlist at transistor level for its short run, so that the logic's power is counted.

Every whole-chain bench starts from the operating point and runs warm-up conversions before its first measured level, and takes the stage delay from the tap transitions of one of its own long windows.

## Drawn VTC core

The VTC core (`rastim_vtc`: both cores, their XNORs, the gating cell and the order flip-flops) is drawn by `layout/rastim_vtc.tcl`, a Magic script that places the kit's own device generators and wires them.
`make layout` writes `build/layout/rastim_vtc.gds` and the netlist that LVS compares it with, `build/lvs/rastim_vtc.spice`, which holds the leaf netlists without their estimated wire loads.
Every device size is in the table at the top of the script and the placement follows from it, and the connections are read from the leaf netlists.

Core P lies left of a vertical axis and core N is its mirror image.
Each starved node lives in an island with the devices on it (precharge switch, steering pair with its NOR and dump gate, latch, first inverter, range switch) and its two MIM loads, and runs on Metal1 under the devices, so that no switching net passes over it.
The input devices and fixed sources lie in two mirrored rows across the axis, one for the F stages and one for the R stages, with a dummy at each end, and each core's F and R devices share a column, so a linear gradient drops out of the differential width.
They reach their islands by the TAIL net, which the dump device holds.
The gating and order cells are mirrored about the same axis.
The picture is `doc/rastim_vtc.png` (`make layout-png`).

| check | result | command |
|---|---|---|
| DRC, the kit's KLayout deck | no violation | `signoff run layout/rastim_vtc.toml --only drc,lvs` |
| LVS | 212 devices and 16 ports match | the same |
| area | 70.9 µm × 98.6 µm, 6,987 µm² | the same |
| wiring capacitance | 926 fF in all, 8.0 fF on each starved node (3.5 fF of it to signal nets), 3.4 fF on each range node | `signoff extract layout/rastim_vtc.toml rastim_vtc` |
| planted layout fault (one island's X stack drawn at the mirror position) | caught by LVS | `signoff run layout/rastim_vtc.toml --only faults` |
| extracted `lin100` at tt | 0.30%, 3.05 ps/mV, narrowest pulse 543 ps, end margin 1288 ps | `signoff sim` on a configuration that adds the layout key for `rastim_vtc` to `signoff/rastim.toml` |

These come from the runs of this session on the drawing of commit COMMIT_CI.
The analog configuration lives in `layout/` and the layout key is not in `signoff/rastim.toml` yet, so CI neither checks the drawing nor simulates its extraction.
The extracted rows at ss_cold and ff_hot have not run, and the planted circuit fault, a slip in `spice/rastim_vtc.spice`, would no longer reach the benches once they simulate the extraction.
Both are on the pending list.
