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
 IREF  ─► bias generator (resistor-biased cascode mirrors) ─► VBN (fixed share of every starving current, delay line, ring), VBP (pull-ups)
```

Each input drives the F stage of its own core and the R stage of the other core, so both column lines see the same load.
Each starved stage steers a constant current (input device in parallel with a fixed source) into its MIM-loaded node from its clock edge until its own output fires, and into VDD for the rest of the period.
A latch then pulls the node to ground, so the common node of the starving devices never falls with it and neither the column lines nor VBN are kicked.
The P pulse is Δ + Tr_P − Tf_P wide, the N pulse Δ + Tr_N − Tf_N, and the differential width D = W_P − W_N is the sum of the leading window a and the trailing window b.

## Results

Every figure below comes from a schematic simulation (xschem leaf cells with estimated wire loads and junction areas, SPICE above them).
The VTC core is drawn (see the section on the drawn core below), and the table still holds the schematic figures.
The run is `signoff run signoff/rastim.toml` at the commit that carries this README, unless stated otherwise.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| linearity over +-300 mV, 100 MS/s | at most 3% | 2.56% | 1.17% | 3.27% (unmet) | schematic, `lin100` |
| linearity over +-400 mV, 25 MS/s | at most 4% | 1.77% | 0.81% | 3.27% | schematic, `lin25` |
| sensitivity, 100 MS/s | at least 1.5 ps/mV | 2.63 | 2.84 | 2.53 | schematic, `lin100` |
| sensitivity, 25 MS/s | at least 1.5 ps/mV | 3.23 | 3.48 | 2.90 | schematic, `lin25` |
| narrowest pulse (project row) | at least 150 ps | 870 ps | 1464 ps | 580 ps | schematic, `lin100` |
| end margin before CK falls (project row) | at least 500 ps | 1658 ps | 703 ps | 1910 ps | schematic, `lin100` |
| ring period at -20 C / 100 C | at least 400 ps | 1110 / 1152 ps | 1786 / 1783 ps | 753 / 807 ps | schematic, `ring` |
| offset sigma, narrow / wide | at most 40 ps | 30.1 / 32.3 ps (30 samples each) | | | schematic, `offset` |
| whole-chain code error over +-300 mV | at most 1 LSB | 3 LSB (unmet) | | | schematic, logic co-simulated, `chain` |
| non-rising steps of that staircase | 0 | 2 (unmet) | 6 (unmet) | | schematic, `chain` |
| zero-crossing code error, +-24 mV in 2 mV steps (project row) | at most 1 LSB | 1 LSB | | | schematic, `zerocross` |
| power at 100 MS/s | at most 0.8 mW | 0.857 mW (unmet) | | | schematic, logic as standard cells, `power` |
| CM shift sigma, 0.8 V to 0.9 V | at most 15 ps | 10.2 ps (30 samples) | | | schematic, `cmshift` |

The linearity, sensitivity, pulse and margin figures come from the clean-clone run of `.ci/run` at commit 308ae0f.
The ring periods, offset and CM-shift sigmas come from `signoff sim signoff/rastim.toml BENCH` runs of the present ring and benches (`--corner` and `--at wide=` as listed).
The whole-chain, zero-crossing and power figures come from the clean-clone run of `.ci/run` at commit 6043881 (wall time 2003 s), which also gave linearity 3.27% at ff_hot. That run failed only on the planted fault, whose bench lost its operating point at ss_cold; the next commit gives `lin100` a bias nodeset, after which `lin100` reads 2.53% and 2.63 ps/mV at tt in `signoff sim`.

CPU time of one run, measured in single runs on this machine: `lin100` 2 min 22 s (without the ring, which adds to it), the whole-chain staircase with co-simulated logic 9 min 48 s (with a free-running replica ring, since limited to the warm-up), and the standard-cell logic alone 578 s for three conversions. The `power` run, with 5,140 standard-cell transistors over 40 ns, took about 14 min of wall time while other runs shared the cores. The times of the other benches are read from the CI log.

Figures not yet met, and parts of the specification that are not built yet, are listed in `signoff/pending`, which CI prints.

## Commands

You need the tools of the `chip` machine (ngspice, xschem, Yosys, Icarus Verilog) and the IHP SG13G2 kit under `$PDK_ROOT`.
The sign-off command `signoff` is a tool that the project needs.
Only a run whose last line reads SIGNOFF PASS is signed off.

Run the whole converter at the typical corner over a +-300 mV staircase, printing each input and its code:

    make staircase

Run the tests (measurement tests, logic test, then `signoff run` on each configuration in `signoff/`):

    make check

`make all` builds everything from source: the leaf schematics from their device tables, their netlists, the logic and its co-simulation image, and the bench stimuli.

## Layout of the repository

| folder | contents |
|---|---|
| `layout/` | the Magic script that draws the VTC core |
| `xschem/` | leaf cells as xschem schematics, written from the device tables in `xschem/src/` by `tools/draw_schematic.py` |
| `spice/` | the VTC (`rastim_vtc`) and the top level (`rastim`) |
| `rtl/` | lap counters, captures and encoder in SystemVerilog, with its synthesis script |
| `benches/` | ngspice benches of the sign-off configuration |
| `scripts/measure.py` | pulse-width, linearity and code measurements used by the benches |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review and design failures |

## Logic in the transistor benches

The logic synthesises to 538 standard cells of the kit.
At transistor level it cost about 20 s of CPU for every simulated nanosecond (a three-conversion run took 13 min 47 s), so a whole-chain staircase would take more than an hour at each corner.
The `chain` and `zerocross` benches therefore run the same RTL through ngspice's `d_cosim` with Icarus Verilog, behind threshold bridges at half the supply and with the input pin loads of the cell netlist.
The `power` bench keeps the standard-cell netlist at transistor level for its short run, so that the logic's power is counted.

## Drawn VTC core

The VTC core (`rastim_vtc`: both cores, their XNORs, the gating cell and the order flip-flops) is drawn by `layout/rastim_vtc.tcl`, a Magic script that places the kit's own device generators and wires them.
`make layout` writes `build/layout/rastim_vtc.gds` and the netlist that LVS compares it with, `build/lvs/rastim_vtc.spice`, which holds the leaf netlists without their estimated wire loads.
Every device size is in the table at the top of the script and the placement follows from it, so a new W, L or load size is a one-line edit for each leaf cell.
The connections are read from the leaf netlists, and the script warns when a size in its table differs from the schematic.

Core P lies left of a vertical axis and core N is its mirror image.
The F-stage loads lie above the core rows and the R-stage loads below them, with a dummy load at each end of both rows.
The input devices and fixed sources lie in two rows across the axis, one for the F stages and one for the R stages, with a dummy at each end.
A core's F and R devices share a column, so a linear gradient moves both edges of its pulse alike and drops out of the differential width.
The gating and order cells are mirrored about the same axis.
Each net has a track on Metal3 in the channel above a row (gates) or below it (sources, drains and taps), and a riser on Metal4 joins its tracks.
A core net and its mirror image take mirrored risers and the same track, and a net that both cores share has a riser on either side, so the starved nodes of the two cores carry the same wiring to within 0.01 fF.
The picture is `doc/rastim_vtc.png` (`make layout-png`).

| check | result | command |
|---|---|---|
| DRC, the kit's KLayout deck | no violation | `signoff run signoff/rastim_vtc.toml --only drc,lvs` |
| LVS | 172 devices and 16 ports match | the same |
| area | 56.8 µm × 85.8 µm, 4,874 µm² | the same |
| wiring capacitance | 658 fF in all, 10.2 to 10.5 fF on each starved node, 5.9 fF on each F-stage range node | `signoff extract signoff/rastim_vtc.toml rastim_vtc` |
| planted layout fault (the F-load island of core P drawn at core N's place) | caught by LVS | `signoff run signoff/rastim_vtc.toml --only faults` |
| sensitivity of the drawn core between -300 and +300 mV (`vtc`, the row of `signoff/rastim_vtc.toml`) | 4.30 ps/mV at tt, 3.54 at ss_cold, no value at ff_hot (the P pulse at -300 mV starts only after CK falls) | `signoff sim signoff/rastim_vtc.toml vtc --corner tt,ss_cold,ff_hot` |

`signoff/rastim.toml` lists `rastim_vtc` as a drawn cell, so every bench that instantiates it simulates the extraction in place of the schematic, and the decks need no change.
The extracted `lin100` and `lin25` read as follows (`signoff sim signoff/rastim.toml lin100 --corner CORNER`, and the same for `lin25`).

| bench | corner | linearity | sensitivity | narrowest pulse | end margin |
|---|---|---|---|---|---|
| lin100 | tt | 1.09% | 4.49 ps/mV | 408 ps | 1271 ps |
| lin100 | ss_cold | 3.56% (unmet) | 3.56 ps/mV | 1254 ps | 209 ps (unmet) |
| lin100 | ff_hot | no value: the N pulse vanishes at +300 mV | | | |
| lin25 | tt | 3.92% | 4.17 ps/mV | 751 ps | |
| lin25 | ss_cold | 2.07% | 3.54 ps/mV | 1917 ps | |
| lin25 | ff_hot | 2.70% | 4.29 ps/mV | 246 ps | |

Each starved node carries about 10.4 fF of drawn wiring where its estimate was 2.3 fF, and each range node, which floats in narrow mode, carries 5.0 to 5.9 fF where its estimate was 1.1 fF.
Every edge is therefore slower, and the sensitivity at tt rises from 2.63 to 4.49 ps/mV.
The loads must be sized for the extracted wiring.
At ss_cold the couplings between signal nets also bend the transfer.
With every such coupling of the extraction taken to ground instead, the same `lin100` deck reads 1.55% there.
