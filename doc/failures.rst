Design failures
===============

Each entry is a failure that a simulation showed while the design was built, with its cause and the fix that went in.
The runs named here are ngspice runs at the typical corner unless stated.

Clock switch above the starving devices
---------------------------------------

The first F stage had its clock switch between the starved node and the input device.
At the rising clock edge the starved node fell by 0.6 V within 40 ps, so the edge came out after about 50 ps instead of 1 ns.

Cause: while the clock is low the input device (16 um2) sits in deep triode with its drain at ground.
When the switch closes, the node shares its charge with the channel charge of both starving devices.

Fix: see the next entry.

Clock switch at the foot
------------------------

Moving the clock switch to the foot of the starving devices removed the charge sharing but kicked the starved node up by 0.5 V at the clock edge, and the node no longer recharged while the clock was low.

Cause: when the common source node falls, the input device turns on and part of its new channel charge is drawn from the drain, which is the starved node.
While the clock is low the same large source node floats and soaks up the precharge.

Fix: the starving current now flows at all times, and a steering pair sends it into the starved node while the clock is high and into VDD while it is low.
The common node stays near 0.5 V, so neither charge sharing nor a kick remains, and the starving devices stay in saturation.
The cost is a static 25 uA in each of the four stages.
The entry "Collapsing tail at the fast corner" below shows where this fix stopped short.

Delay line too slow
-------------------

With eight delay stages starved at about 10 uA, the delay between CK and CKD was 3.4 ns.
The pulses were 3 to 4 ns wide and the last trailing edge came 760 ps after CK fell.

Cause: each starved stage is driven by the slow edge of the previous one, so a stage took about 430 ps.

Fix: about 40 uA in each stage, the narrow tap after six stages and the wide tap after ten.
The delay was then 1.2 ns narrow and 1.6 ns wide.
The taps later moved to five and nine stages (see "End margin lost to the longer R path").

First conversion after the operating point
------------------------------------------

In the staircase run the first conversion came out 100 to 200 ps slow on every edge, and the linearity read 8 to 11% because of that single level.

Cause: the bench starts from an operating point, and the first conversion does not see the same node history as the later ones.

Fix: every bench now runs one warm-up conversion at the first level, and the measurement passes over it.

Expansive transfer
------------------

With equal input and fixed devices the differential width grew faster than the input at both ends, and the linearity was 3.3% over +-300 mV.

Cause: each edge time goes as the inverse of its starving current, which adds a cubic term that grows with the square of the modulation depth.
The input device is close to linear in its gate voltage at 0.85 V, so its own square-law term was too small to cancel it.

Fix: the fixed source was widened so that it carries more than half of the current, which lowers the modulation depth, and the load was raised to keep the edge delay near 1.1 ns.

Short ring windows lost
-----------------------

In a gating run of the ring alone, a window in the middle of a conversion advanced the ring by nothing up to about 60 ps at typical and 140 ps at ss_cold, and by less than its length up to about 120 ps at typical.
Windows of 140 ps and more were counted within 8 ps.

Cause: the EN pulse passes the driver in the gating cell and three or four inverters inside the ring before it reaches the rail switches, and each inverter of the kit shortens a pulse below about 100 ps until it vanishes.
With ideal complementary switch lines the ring counts windows down to 20 ps.

Fix: not made yet.
Near zero input both windows are a few tens of ps, so the zero-crossing and chain rows carry this loss.
The candidates are complementary switch lines from the gating cell, or a fixed delay of one pulse so that neither window is ever short, which leaves the differential width unchanged.

Slow bias start from a supply ramp
----------------------------------

The whole-chain benches at ss_cold lost their operating point, so they were changed to start from a supply ramp.
From the ramp, the cores gave no pulses until about 30 ns.

Cause: the 20 uA reference has to charge the gates of every fixed source on VBN, more than a picofarad, before the stages run.

Fix: the benches set the bias nodes near their typical values at the start and run three warm-up conversions before the first measured level.

Whole-chain code error
----------------------

The whole-chain staircase at typical read codes up to 3 LSB below floor(D/tau), at +60 mV (both windows near 72 ps, lost by the ring) and at +-150 and +180 mV, where both windows are near 190 ps and are counted correctly by the ring alone.

Cause: the first group is the short-window loss above.
The second group is suspected to be the mid capture, which BOTH clocks about 200 ps after the ring freezes while the taps can take up to 311 ps at typical to settle.

Fix: not made yet.
Both causes are open items of the pending list.

Operating point of the planted fault
------------------------------------

In the CI run, the planted fault (the R stage of core N starved by its own half-input) lost the operating point of ``lin100`` at ss_cold, so sign-off counted the fault as not caught although the sensitivity fell to 1.3 ps/mV at tt and ff_hot.

Cause: from the default start the solver did not find the bias point of the changed circuit at the slow corner.

Fix: ``lin100`` gives the bias nodes a ``.nodeset`` near their typical values.
With it the faulted circuit converges at ss_cold and reads 1.35 ps/mV, and the unchanged circuit reads 1.15% and 2.84 ps/mV there, as before.

Unsettled first levels of the transfer bench
--------------------------------------------

With one warm-up conversion, ``lin100`` read the -300 mV level 21 ps more negative than the whole-chain bench, and the difference fell to 12, 6, 3 and 2 ps over the next levels.
The linearity at typical read 2.53%, against 1.66% for the same circuit with three warm-up conversions.

Cause: the bench starts from the DC operating point, but in periodic operation the switching moves the average of the bias nodes, which settle with a time constant near 15 ns.
The first measured level came 20 ns after the start, so the end level of the fit carried the settling error.

Fix: ``lin100`` runs three warm-up conversions, so its first level is measured 40 ns after the start.
It then agrees with the settled whole-chain bench within 1.1 ps at every level at typical.

Power read before the bias had settled
--------------------------------------

The first power figure, 0.857 mW at typical, was averaged from 20 to 40 ns of a run that started from a supply ramp with preset bias nodes.
From the operating point, with each block on its own supply, the same circuit draws 1.00 mW: bias 44 uW, clock 64 uW, VTC 238 uW, ring 255 uW and logic 399 uW.

Cause: the bias branch had not reached its DC current in the ramped run.

Fix: the power bench starts from the operating point with the logic supply off, because that point does not converge with the standard cells powered, and raises the logic supply within 0.5 ns while RESET_B is held.

Collapsing tail at the fast corner
----------------------------------

At ff_hot the linearity over +-300 mV read 3.27%, and the trailing window carried an odd-order error of 3.4% against 1.5% for the leading one.
Each stage's TAIL followed its starved node down to 0.1 V once the edge had fired, so VBN swung between 0.653 and 0.740 V in every conversion and the column lines sagged by 20 to 40 mV.
With 10 pF added on VBN the linearity fell to 2.08%, which located the cause.

Cause: the steering pair kept sending the current into the starved node after its edge, so the input device and the fixed source left saturation and pulled charge from their gates.

Fix: self-timed steering.
A NOR of the clock and the first inverter's output steers the current into the node only until the stage's own edge fires, and into VDD after it, so TAIL never collapses.
A small latch pulls the node to ground once the edge has fired, which makes the edge regenerative, and is released while the clock is low.
The linearity is now 0.41%, 0.95% and 0.18% at tt, ss_cold and ff_hot.
The cost is static current, because the starving current now flows for the whole period (see the power figures in the README).

Expansive trailing window
-------------------------

The trailing window was about twice as expansive as the leading one.

Cause: the R stage drove the XNOR from its slow starved ramp through a single long-channel inverter, while the F stage had two inverters.

Fix: three inverters in the R path, with the same load on the first one as in the F stage.

End margin lost to the longer R path
------------------------------------

With the extra R-path inverters and the sensitivity at 3.1 ps/mV, the end margin before CK falls dropped to 470 ps at ss_cold.

Fix: the narrow delay-line tap moved from six to five stages and the wide one from ten to nine, and the load was trimmed.
The end margin is now 1200 ps at ss_cold.

Operating point of the new stages at the slow corner
----------------------------------------------------

With the latch in the stages, gmin and source stepping both failed at ss_cold.

Fix: every bench that starts from an operating point gives the four starved nodes a ``.nodeset`` at the supply.

Narrow offset dominated by one inverter
---------------------------------------

The first self-timed stages still gave a narrow offset sigma of 28.2 ps.
A scan that shifted one device's threshold at a time gave the shares at one sigma: second-inverter NMOS 7.2 ps, first-inverter PMOS 3.8 ps, first-inverter NMOS 3.2 ps, steering devices 2.4 and 2.2 ps, fixed source 1.6 ps and input device 1.2 ps.

Fix: the second-inverter NMOS grew to 1 um by 0.26 um, the first-inverter NMOS to 1 um by 1 um, and the steering pair to 4 um by 0.26 um.
The offset sigma is now 20.4 ps narrow and 22.5 ps wide over 30 samples.

TDC of the first landing, measured alone
----------------------------------------

The TDC bench drives the gating cell, the order cell, the ring and the co-simulated logic with pulse pairs of set windows.
On the circuit of the first landing at typical it read a code error of 3 LSB, a window error of 89.5 ps (2.06 stage delays), an EN-to-ENB skew of 47 ps inside the ring, and a mid-capture margin of -311 ps.
No window below 78 ps moved the ring at all, pairs of +-100 ps windows read 0 and -1 instead of 2 and -3, and +-400 ps pairs read 7 and -7 instead of 9 and -10.

Cause: the EN pulse passed the gating cell's driver and three or four inverters inside the ring before it reached 91 um of switch gates, and BOTH reached the mid capture before the taps had settled.

Fix: see the next entry.

Per-stage switches driven by one gate each
------------------------------------------

A first repair gave each ring stage its own rail switches (NMOS 3 um on EN, PMOS 3.6 um on ENB), formed EN and ENB each in one gate from true and complement phases of equal delay, and stretched every window by taking the window-ending phases from delayed copies, so that no window arrived as a runt.
It read a code error of 4, 2 and 3 LSB and a window error of 1.28, 0.97 and 1.51 stage delays at tt, ss_cold and ff_hot.
Each switch line carries about 73 fF, not 40 fF, because at 40 fF the stage delay rose to 68 ps at typical.

The steps on the way were these.
An AOI22 XOR with a shared pull-up node gave no EN pulse below about 100 ps, so each branch got its own inner node.
A transmission-gate splitter driving the enable gates directly gave 80 to 100 ps edges, so the phases are split at a light node and buffered alike.
A pass-gate XOR shorted the two N phases during its select transition, and was dropped.
With the switching input at the top of a series pair, windows that started with P lost about 60 ps more than windows that started with N, so each pair is drawn in both orders.
Delayed phases from weak drivers let EN couple back and made the stretch grow with the window, so the delayed copy starts from the common node through a slow first stage and a full-size driver.

Cause of the remaining error: the inverter-made stretch adds 61 to 77 ps to every window and does not scale with the stage delay, and nothing in the logic takes it back, so a pair of same-sign windows reads about two stretches too much.

Stretch of two stage delays, taken back by the logic
----------------------------------------------------

A second repair stretched each of the four gated phases to the fall of a copy delayed through two replica ring stages (the ring's own stage with its switches held on), formed EN as an OAI22 and ENB as an AOI22 of the stretched phases, and let the logic take two counts back from each window.
At typical the stretch came within 4.8 ps (0.09 stage delays) of two stage delays, but the TDC still read a code error of 2 LSB at tt, ss_cold and ff_hot, a window error of 0.38, 1.34 and 0.56 stage delays, a paired EN-to-ENB skew of 0.7 to 1.0 stage delays, and a negative setup margin at the mid capture at every corner.
The gating cell grew from about 110 to 228 devices, which made ``lin100`` four times slower and the TDC bench 17 minutes a corner.

Cause: the complement phase through the transmission gate was 43 ps late at the pulse's rise and 28 ps early at its fall, so EN and ENB of one window differed by up to 90 ps.
At ss_cold stage 0 finished its first transition after reset about 1 ns late, a lag that does not scale with the stage delay.
Stages frozen halfway resolved up to 530 ps after ENB opened, so no BOTH delay that keeps the hold margin clears the setup margin.

Fix: not taken.
The converter keeps the first landing's gating and ring, and the TDC rows stand on the pending list with their figures.
A gating whose two lines come from one differential gate, and a ring whose frozen stages hold a rail, are the next candidates.

Floating replica ring at the operating point
--------------------------------------------

The whole-chain bench lost its operating point at ss_cold once it started from an operating point instead of a supply ramp.

Cause: the free-running replica ring that gave the stage delay had its reset tied low and its EN low, so every stage floated at the operating point.

Fix: the replica got a reset pulse before its EN, and later went away, because the benches now take the stage delay from the tap transitions of one of their own long windows.

Drawn starved nodes
-------------------

The first drawing of the core routed every net on Metal3 tracks joined by Metal4 risers.
Each starved node carried 10.2 to 10.5 fF of wiring against an estimate of 2.3 fF, and each range node 5.0 to 5.9 fF against 1.1 fF.
The extracted ``lin100`` read 4.49 ps/mV at tt and 3.56% at ss_cold, lost a pulse at ff_hot, and left 209 ps of end margin at ss_cold.
With every coupling between signal nets moved to ground, the same ss_cold deck read 1.55%, so the couplings onto the starved and range nodes were the cause.

Fix: each starved node lives in an island with the devices on it and its loads, on Metal1 under the devices, and the devices gated by it take their outputs up, away from it.
TAIL, which a dump device holds, is the only net that reaches the island from the matched rows.
A first island cut put the islands at the very top and bottom, and TAIL then ran long risers beside BOTH and B, which kicked the R edge of core N by 356 ps; the islands moved next to the matched rows.
The first drawing of the self-timed stages left the latch in the core rows, where the starved node is never wired, and LVS found its drain floating; the latch, the NOR and the dump gate moved into the island.
Switching risers that crossed the starved node were cleared by ordering the PMOS devices on it last, which left a 6.5 um corridor at the axis without widening the block.
The extracted ``lin100`` of the self-timed stages now reads 0.30% and 3.05 ps/mV at tt.

End margin of the extracted core at the slow corner
---------------------------------------------------

The first extraction of the self-timed stages read an end margin of 278 ps at ss_cold in ``lin100``, against 1509 ps on the schematic and a 500 ps limit.
At -300 mV every minimum gate of the F and R paths switched about 100 ps later than on the schematic, and the trailing edge of the pulse came 1.14 ns late.

Cause: the drawn wires are much heavier than their estimates (CKB 19 fF, PULSE 18 fF, GSW 14 fF, Z 13 fF), and minimum inverters drove them.

Fix: the stages' local clock inverters, the clock-side PMOS of the steering NOR, the dump inverter, the R-stage output inverter and every XNOR device were made twice as wide, in the device tables, the schematics and the layout's size table alike.
The first and second inverters, which set the offset, kept their sizes.
The extracted end margin is now 547 ps at ss_cold, 1434 ps at tt and 1664 ps at ff_hot.

Stale GDS after a script error
------------------------------

Magic returns 0 when the Tcl script stops on an error, so an old GDS survived a failed drawing and LVS passed on it.

Fix: ``make layout`` removes the GDS before it draws.

Circuit fault hidden by the extraction
--------------------------------------

Once the benches simulated the extracted core, the planted R-stage slip in ``spice/rastim_vtc.spice`` no longer reached them, and the faulted copy read the same 3.05, 2.79 and 3.09 ps/mV as the clean core.

Cause: the benches simulate the GDS, which the patch does not change.

Fix: the planted circuit fault moved to the delay line, which stays schematic (the narrow tap taken after seven stages instead of five).
It is caught by the end margin at ss_cold (182 ps against 500 ps in a patched copy).

Whole chain with the drawn gating cell
--------------------------------------

With the extracted core, the whole-chain staircase at tt read 0 or -1 for every level from -120 to +120 mV, a code error of 8 LSB and 7 non-rising steps, against 3 LSB and 1 step on the schematic.
At ss_cold the chain found too few tap spacings for its stage delay and gave no figure.

Cause: a short chain deck at +60 mV showed it.
With windows of 92 and 93 ps, EN never rose on the extracted core, and BOTH rose 770 ps late, after both pulses had ended.
On the schematic the same level gave a 125 ps EN pulse for the leading window (the trailing one, 74 ps, was lost as before) and BOTH 150 ps after the second rise.
The drawn gating nets carry 20 to 26 fF each (GP 23.8, GN 25.7, GPB 20.3, GNB 23.9, the XOR output 23.9, the EN driver's input 20.2, the BOTH delay nodes 22.4 and 20.7 fF), and the cell's 1 um NAND gates and 2/1 um inverters were sized for the estimated 1 fF.

The layout script also kept each Metal4 riser slot free over the whole height of the block, so the gating cell's inner nets, placed last, got slots beyond the ends of its rows, and their Metal3 tracks crossed the whole cell.

Fix: the gating nets' riser slots are limited to the rows they join, and the cell's gates are widened for the drawn wires (NAND2 4 um, GP and GN inverters 8/6 um, AOI22 and EN taper 4/2 um, BOTH NOR2 4/1 um).
The repair passed DRC and LVS and brought back the EN pulse of the 92 ps leading window.
The cell's schematic now carries the extracted wire loads of its nets (11 to 25 fF) in place of the 1 fF estimates, so the ``tdc`` bench, which instances the schematic cell, sees the drawn wiring too.
With those loads the ``tdc`` bench at tt read 7 LSB, with the mid capture 433 ps early, so BOTH could flip the sign of the leading count.
The BOTH delay's first two inverters got long channels (0.8 and 0.5 um), which moved the tt mid-capture margin to +38 ps and the TDC code error to 4 LSB.
The whole chain then read 4 LSB and 3 non-rising steps at tt (``chain``, extracted core), and the 25 MS/s chain 1 LSB at tt.
The trailing window still loses the GNB-to-GN delay (about 50 ps), which the first landing's gating topology carries, and windows below about 110 ps at tt still don't move the ring.

Stretch of three stage delays with split phases
-----------------------------------------------

A third repair formed OR and AND of the CK-gated pulses and their complements from one shared gate node each, through a one-inverter and a two-inverter path joined by a cross-coupled pair, so that each complement pair agreed within 7 ps.
Each phase was delayed by three replica ring stages, EN came from an OAI22 and ENB from an AOI22 of the phases and their delayed copies, each through two inverters onto the ring's own per-stage switches (2 and 2.5 um, about 45 fF a line), and the logic took three counts back from each window.
The stretch came within 0.8 ps of three stage delays at tt and 1.7 ps at ff_hot.
The TDC read a code error of 2 LSB at tt and 1 at ff_hot, a window error of 0.13 and 0.35 stage delays, an EN skew of 0.28 and 0.41 stage delays, and a mid-capture margin of -24 and -358 ps (``tdc`` on study commit 8aded7e, not merged).
At ss_cold the stage delay was 98 ps, so the 0 to 200 ps sweep held a single count step and the bench gave no figure.

The steps on the way were these.
A single complex gate on a 40 to 70 fF switch line gave 100 to 200 ps edges, and EN peaked at 0.4 V for an 80 ps window, so the version without a stretch read 3 LSB at tt.
With a stretch of two replica stages the EN pulses were still triangles that peaked near 1.0 V.
An odd replica chain kept the stage's rise and fall difference, so the replica got a stronger PMOS side.
Switches next to the stage output doubled the stage delay, because the inner nodes swing on every edge, so the switches stayed at the rails.

Cause of the remaining error: a stage frozen near its threshold resolves up to 500 ps after EN falls, so the mid capture still misses its setup, and the split phases leave 16 to 20 ps of skew where one pulse switches alone.
The per-stage switches and the stretch made the stage delay 60, 98 and 43 ps at tt, ss_cold and ff_hot, which shrinks the code span, and the gate grew to 164 devices, which made ``lin100`` 1.7 times slower.

Fix: not taken.
This is the third recorded repair of the TDC, and the TDC rows stand on the pending list with the landed figures and the best figures of the repairs.

Ring stage delay against the code span
--------------------------------------

The code span over +-300 mV is 300 mV times the VTC's sensitivity divided by the stage delay.
The sensitivity is nearly flat over the corners (2.80, 2.50 and 2.89 ps/mV), so the stage delay must lie between about 28 and 37.5 ps at every corner.
A study ring with its own rail switches driven straight by EN and ENB (2.4 and 2.8 um switches, about 70 fF a line), keepers switched on while EN is low, and balanced tap buffers gave 61, 99 and 43 ps at tt, ss_cold and ff_hot (``ring`` bench, study commit 3bf0149, not merged).
It froze cleanly (a tap moved by less than 1 uV from 1 ns after EN fell to 9 ns) but it was slower than the landed ring.

Cause: the series switch and the line limit set the speed, and even a ring of plain 16/9.6 um inverters with the same tap buffers, reset devices and junctions reaches only 40 ps at ss_cold against 26 ps at tt.
Starving from VBN and VBP only slowed every corner (to 69-76, 122 and 47-54 ps), and a feed-forward ring that reached 35 ps at ss_cold switched its first stages out of order after reset.

Fix: none in the ring.
The span needs the VTC's starving current to follow the ring's drive over the corners, or the count to be scaled by a measured stage delay, and both change the architecture.
The study also found that the landed ring's first tap buffer (0.15/0.3 um) makes tap steps alternate 108 and 24 ps at ss_cold while the ring nodes step evenly, which adds to the TDC's window error.

End margin at the slow, hot, low-supply crossing
------------------------------------------------

With the core extracted, ``lin100`` at the crossing of the slow process, 1.08 V, 100 C and wcs passives left 42 ps between the later trailing edge and the fall of CK, against the 500 ps limit (``make crossed``).
On the schematic of the previous landing the same crossing left 728 ps, and the sign-off corner ss_cold now leaves 547 ps.

Cause: as at ss_cold, the drawn wires on the minimum gates of the F and R paths move the trailing edge later, and the hot, low-supply crossing is the slowest case for those gates.
The waveforms of this crossing have not been read yet.

Fix: not made.
The case is on the pending list.

Wire-load labels in the drawn schematics
----------------------------------------

The first drawn leaf schematics placed the estimated wire loads in a labelled row under each cell, and their netlists differed from the ones they replaced.

Cause: an xschem label joins only the wire it touches, so each label on the wire-load row made a new net instead of loading the drawn one.

Fix: every internal net that carries a wire load is also labelled on its drawn wire, and netgen matches each new netlist with the one it replaced (see the schematics record).

Stage symbols not found
-----------------------

The ring and clock netlists held "IS MISSING" in place of the stage instances, and the build went on.

Cause: the kit's xschemrc does not search the schematic's own folder for symbols.

Fix: the Makefile sets XSCHEM_USER_LIBRARY_PATH to the project's xschem folder, fails on a netlist with a missing symbol, and deletes a half-written netlist.

Device order and the drawn core
-------------------------------

With the devices of the drawn leaf schematics in a new order, the drawn core grew from 8,580 to 8,612 um2.

Cause: the layout script places the devices in the order of the leaf netlists.

Fix: the device entries of each schematic follow the order of the netlist it replaced, so the flat leaf netlists are byte for byte the same.
The mid-capture margin of ``tdc`` at tt still moved from 38.2 to 45.9 ps with the order of the ring's elements alone, so that figure carries about 7 ps of numerical noise.

Model bench decks
-----------------

The model bench's first decks stopped in several ways, each met in ``signoff sim signoff/rastim.toml model --corner tt``:

- ``ngspice -b`` returned 1 on decks with a control block only, so each control block now ends in ``quit``.
- ``.noise`` stopped because the input source had no AC value, so the source now carries ``ac 1``.
- The VTC deck with the running ring cost about 1.9 s of CPU for each simulated ns, so the ring is replaced there by its measured EN load, and the tap loads go with it.

Column settling in the model
----------------------------

The first model left 12 mV of a 300 mV step unsettled at 100 MS/s where the transistor bench settled further, and its full-scale widths differed.

Cause: the column's time constant is 2 kOhm times 785 fF, not 500 fF, because the gates of the two input devices on each line add about 285 fF.

Fix: the model bench measures that gate load by an AC run at its corner and the model adds it to the column.

Model fit near mid-scale
------------------------

A cubic fit of the starving current taken between 0.85 and 0.99 V read 12 % low at +-300 mV.

Fix: the calibration levels lie at the ends of the half-input range.

Stage launch inside an integration step
---------------------------------------

R edges came up to 20 ps early in the model.

Cause: a stage launched inside the model's 20 ps integration step counted the whole step.

Fix: it counts only the part of the step after its launch.

Encoder slack at the slow corner
--------------------------------

The routed logic missed its setup time at the slow Liberty corner (1.08 V, 125 C, 5 % derate) by 1.14 ns, on the path from the end capture at CK falling through the encoder to the code register at CK rising (``flow`` bench).

Cause: that path has half a clock period for the ones count of the ring state, one carry chain and the saturation, about 6 ns at the slow corner.
An earlier encoder, which took the signs before the sum, missed by 2.28 ns.

Fix: in part.
The sum is now formed without the signs, which select it or its inversion last, and the saturation checks the bits above the code instead of comparing with the limits.
Rewrites of the same path landed between -0.96 and -1.46 ns before routing.
The remaining fix is a pipeline that makes CODE one conversion later, which changes what every whole-chain bench reads, or an encoder that finds the ring's edge instead of counting ones, which gives up its tolerance of a bubble.
The row stays on the pending list.

Lap counter to mid capture at the fast corner
---------------------------------------------

A lap counter misses the mid capture by 9 ps at the fast corner, against a maximum delay of eleven stage delays at the 400 ps floor of the ring period (169 ps).

Cause: the counter's clock-to-Q is 138 ps, and the repair at the slow period put buffers on the counters' outputs.

Fix: the flow repairs at the fast ring period, which took the miss from 150 ps to 9 ps, builds no clock tree on TAP12, which would delay the counters, and repairs setup by sizing, swapping and removing buffers only, so no buffer lands after a counter.
The fast corner then has +0.010 ns and the slow corner moves from -1.142 to -1.199 ns (``signoff sim signoff/rastim.toml flow``).

Routed logic power from the RTL's activity
------------------------------------------

OpenSTA read 7.2 mW for the routed logic with a VCD of the RTL, and 1.50 mW with the ring clock at its SDC period.

Cause: the RTL's VCD annotated only 26 pins, and OpenSTA sets the clock-tree activity from the SDC period of each clock.

Fix: the flow simulates the routed netlist under the logic testbench and dumps every cell pin, and re-creates the clocks at the periods found in that VCD before it reports power.

Encoder rework and power
------------------------

Dropping two flip-flops on CK and forming the sum with a second adder raised the logic's share from 370.1 to 375.2 uW at tt (``power`` bench), because the adder switches more than the two flip-flops did.
The rework stayed for its slack.

Opposite-sign windows read -1 in the co-simulated logic
-------------------------------------------------------

In the clean-clone run after the logic's rework, every pair of windows of opposite sign in ``tdc`` read CODE = -1 at every corner, while the RTL test and the logic bench passed.

Cause: the co-simulation passes an input to Icarus only when it changes, and every bench holds RESET_B low from time zero, so the flip-flops' asynchronous resets never saw an edge.
The old logic cleared its mid-capture flag with RST in every conversion, but the rework marks each mid capture with a toggle that only RESET_B clears, so the toggle stayed unknown.
An unknown CODE bit leaves the output bridge at half the supply, which the measurement reads as 1.

Fix: the co-simulation wrapper gives the reset an edge in its first picoseconds.
``tdc`` at tt then reads the same code as the old logic at each of its 36 pairs (``signoff sim signoff/rastim.toml tdc --corner tt``).
In the circuit RESET_B is a level, so the standard-cell logic never had this fault.

Model that counted every window
-------------------------------

The model's ring advanced one stage every stage delay while exactly one pulse was high, so ``model_sndr`` read 32.6, 28.0 and 35.5 dB at tt, ss_cold and ff_hot while the circuit loses short windows, and no bench compared the model's codes with the transistor chain's.
The 25 MS/s staircase in 100 mV steps also stepped over the inputs where the same loss shows.

Cause: the benches compared the model with the transistors only on the VTC's sensitivity, and the model's ring had none of the TDC's losses.
A single conversion of the gating cell and ring at tt (``benches/model_tdc.sp`` with the tt models, outside sign-off) showed where they come from.
EN rises 278 ps after PULSEP rises and falls 337 ps after PULSEN rises, so a leading window of 160 ps reaches the ring as 219 ps.
For the trailing window EN rises 358 ps after PULSEN falls and falls 276 ps after PULSEP falls, so it reaches the ring about 80 ps short.
In the XOR the second input's change passes one more inverter (GN behind GNB) than the first input's, and that inverter lengthens the leading window and shortens the trailing one.
A 100 ps leading window gives a 107 ps EN pulse, 73 ps at ENI, and no edge on ENB, which passes three tapered inverters with a weak pull-down, so the ring does not move.
Once a window gets through, the ring's first tap transition comes about 600 ps after the window started, and a stage frozen halfway can resolve about 550 ps after ENI falls, which counts when it comes before CK falls.
Widening the ENB driver's NMOS from 8 to 20 um moved no dead zone (a sweep of nine pairs at tt, outside sign-off).
With an ideal EN of 30 ps edges at the ring's own pin, no window below about 90 ps at tt moved the ring either: ENI narrows a 100 ps pulse to 88 ps and an 80 ps one to 39 ps, and ENB does not follow the 80 ps one (a study deck of the ring alone, outside sign-off).
Twice the width in the last stages of both lines moved that dead zone to about 80 ps, because ENI still narrows short pulses by 30 to 50 ps where its inner nodes do not reach the rails.
So both the gating cell's XOR and the ring's EN distribution set the dead zone.

Fix: the model bench now runs the gating cell, the order cell and the ring with pairs of windows of one sign, 10 to 490 ps, at the VTC's own pulse width at the corner, and fits each kind (leading or trailing) and sign of window a dead zone and a loss, with a gated stage delay.
A window no longer than its dead zone does not move the model's ring, a longer one runs it for its length less the loss, and BOTH follows the later leading edge by its measured delay.
A new project row, ``model_chain_match``, compares the model's code with the whole chain's code on transistors at each level of a +-300 mV staircase in 50 mV steps at the same corner, and ``chain25`` gained levels at -150 and +150 mV.
At ss_cold ``chain25`` then reads 2 LSB at -150 and +150 mV (-3 and +2 against -5 and +4) and one non-rising step (``signoff sim signoff/rastim.toml chain25 --corner ss_cold``).
The model now reads 17.75, 14.26 and 22.88 dB at tt, ss_cold and ff_hot, and ``model_chain_match`` reads 4, 2 and 3 LSB (clean-clone run at ee9422d).
The planted bias fault was judged on ``model_sndr``, which now misses without it, so it is judged on ``sensitivity_100`` (1.38 ps/mV at tt on a patched copy, ``signoff sim signoff/rastim.toml lin100 --corner tt``).
The circuit fix, a gating whose four edges reach EN with equal delay and an ENB line that passes short pulses, changes the drawn core and is not made in this landing.

Gating XOR at the ring's rail switches
--------------------------------------

To count every window without passing a short pulse through an inverter, the gating XOR was moved into the ring.
Each stage got an NMOS footer of two series pairs (GP with GNB, GN with GPB) and a PMOS header of the complementary pairs, switched by four CK-gated level lines that change only at the pulse edges.
The gating cell kept its CK-gating NAND gates, the GP and GN inverters and BOTH, lost its XOR and EN driver, and gave GPB and GNB to the ring.
That drawn core passed DRC and LVS with 200 devices in 8,351 um2.

A study deck of the ring alone, outside sign-off, drove the four lines from ideal sources (20 or 30 ps edges through 20 Ohm), reset the ring before each conversion, and stepped leading and trailing windows of each sign from 0 to 200 or 300 ps at each corner.
Each count was the number of tap transitions from the window's start to 6.4 ns later, and it was compared with the window divided by the stage delay of the same run.
Three versions of the stage were measured:

- The NMOS pairs with GP and GN next to the stage's inner node, 7 um switches: the stage delay was 50.8, 81.6 and 36.1 ps at tt, ss_cold and ff_hot.
  At tt leading windows of 50 ps and more counted 2.0 to 4.0 stages too many, and trailing windows 0.4 to 1.4.
- Every pair ordered so that the device at the inner node is off while both pulses are high, 10 um switches: 46.1, 73.6 and 32.8 ps.
  Leading windows from 20 ps came within 0.1 to 0.8 stages at tt, but after a trailing window the ring ran on by itself, so trailing windows counted 5.6 to 24.8 stages too many at tt and up to 28 at ff_hot.
  With the pairs of each network ordered one each way and 7 um switches, the stage delay was 50.9 ps at tt and trailing windows up to 3.2 stages too many.
- The first version with 4 to 6 um switches and inverters up to 4/2.5 um: every window from 20 ps was counted within -0.4 to +1.4 stages of its length at every corner.
  The stage delay was then 57.3 to 62.7 ps at tt, 92.1 to 102.2 ps at ss_cold and 41.0 to 44.6 ps at ff_hot.

Cause: a frozen stage's inner node stays joined, through the switch that is on, to the middle node of a series pair, which holds the charge of its rail.
When the stage's input changes during the freeze, its output shares charge with those nodes and moves on by itself, so the frozen ring coasts.
Of the two frozen states (both pulses high, both low), one always leaves that path open whatever the order of a pair.
Narrower switches shrink the shared charge, but a stage slower than about 46 ps at tt takes the 100 MS/s code span below 20 codes at tt, where it is met today.

Fix: not taken.
The converter keeps its gating cell and ring, and the TDC, chain and model rows stay on the pending list with their figures.

Local XOR gates at the ring's rail switches
-------------------------------------------

A follow-up kept the landed stage with its single 7 um rail switches and gave each stage two local AOI22 gates (2/4 um), an XOR for the NMOS switch and an XNOR for the PMOS one, fed by the same four level lines.
With ideal lines the stage delay stayed at 43.6, 68.6 and 30.9 ps at tt, ss_cold and ff_hot, the frozen ring did not coast, and windows counted within -1.5 to +0.5 stages of their length.
No window up to 40 ps moved the ring at tt (60 ps for some kinds of window), and none up to 60 ps at ss_cold (100 ps for some kinds).
With gates twice as wide the counts lay within -1.4 to +1.5 stages, with the same dead zone.
With the drawn gating cell without its XOR and line drivers in the ring (two inverters for the complement lines from GPB and GNB, three for the true lines), ``tdc`` at tt read a code error of 3 LSB, a window error of 1.86 stage delays and a mid-capture margin of -108 ps, and at ff_hot 2 LSB and 1.70 stage delays (``signoff sim signoff/rastim.toml tdc``, study branch, not merged).
No window up to about 120 ps at tt moved the ring.
With the true lines taken from GP and GN through two inverters each, tt read 4 LSB and ff_hot 3 LSB.
The first version gave no operating point at ss_cold, and the second was not run there.

Cause, from the gates' logic and not yet read in the waveforms: the local XNOR's window runs from the true line's edge to the complement line's edge, so a skew between the two lines of a pair shortens it, and the PMOS switches of a short window may not turn on.
In both versions the true line passed one inverter more than its complement.

Fix: not taken.
