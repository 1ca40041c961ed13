Rastim datasheet
================

Rastim is a 6-bit time-domain read-out for the column pairs of an analog compute-in-memory accelerator on IHP SG13G2.
It converts the differential column voltage into a signed code once per clock period, at 100 MS/s over +-300 mV or at 25 MS/s over +-400 mV.
You connect the two column lines straight to VINP and VINN, because no sample-and-hold is used.

Two current-starved voltage-to-time converter cores turn the input into two pulses whose widths move in opposite directions.
Core P discharges its F node through a device driven by VINP and its R node through a device driven by VINN, and core N the other way round, so both column lines carry the same load.
Each pulse is Delta + Tr - Tf wide, where Delta is the delay between the clock and its delayed copy.
A gated ring oscillator of 13 stages runs while exactly one pulse is high, and two order flip-flops record which pulse rose first and which fell first.
The logic turns the ring's count and the two signs into CODE.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Pin
     - Direction
     - Function
   * - VINP, VINN
     - input
     - Differential column input, common mode 0.8 to 0.9 V (0.85 V nominal)
   * - CK_IN
     - input
     - Conversion clock, 100 MHz with RANGE = 0 or 25 MHz with RANGE = 1, 50 % duty cycle
   * - IREF
     - input
     - Bias reference, 20 uA sunk from VDDA
   * - RANGE
     - input
     - 0 for +-300 mV at 100 MS/s, 1 for +-400 mV at 25 MS/s; change it within 1 ns after CK_IN rises
   * - RESET_B
     - input
     - Asynchronous reset of the logic, active low
   * - CODE[5:0]
     - output
     - Two's complement code, mid-riser, saturated to -32 and +31
   * - VDDA
     - supply
     - Bias, clock, VTC and ring, 1.2 V
   * - VDDD
     - supply
     - Logic, 1.2 V
   * - VSS
     - ground
     - Common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 15 15 15 10

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - VDDA, VDDD (equal)
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 100
     - C
   * - Input common mode
     - 0.8
     - 0.85
     - 0.9
     - V
   * - Differential input, RANGE = 0
     - -300
     -
     - 300
     - mV
   * - Differential input, RANGE = 1
     - -400
     -
     - 400
     - mV
   * - Column source resistance, each side
     -
     - 2
     -
     - kOhm
   * - Column capacitance, each side
     -
     - 500
     -
     - fF
   * - IREF
     -
     - 20
     -
     - uA

The figures below were simulated with a column modelled as 2 kOhm and 500 fF on each side, a clock through 50 Ohm with 50 ps edges, and IREF from a source with 1 MOhm in parallel.

Operation
---------

A conversion starts when CK_IN rises.
The clock buffer releases the reset of the ring, the lap counters and the order flip-flops, and both F stages start to discharge their starved nodes.
Delta later the delayed clock starts both R stages.
Each XNOR pulse rises when its F edge arrives and falls when its R edge arrives.
The ring runs between the two rising edges (leading window a) and again between the two falling edges (trailing window b), and holds its state while both pulses are high.
The logic captures the ring when both pulses are high (the leading count) and again when CK_IN falls (the total count), with both signs.
CODE takes the signed sum at the next rising edge of CK_IN, so it lags the conversion by one clock period.

.. code-block:: text

   CK_IN    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________/‾‾‾‾‾
   CKD      ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________/‾
   PULSEP   ______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________________
   PULSEN   __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________
   ring          |<a>|  frozen         |<b>|   held                reset
   capture             ^ leading count              ^ total count
   CODE     ==============================================X next code=

With RANGE = 1 the four starved nodes take a larger load and the delay line a longer tap, and the logic halves the count.
Change RANGE within 1 ns after CK_IN rises; the code of the conversion that starts at that edge can be wrong.
A change of RANGE made in that way, or a stopped clock, is recovered within one conversion, because the ring and the counters are reset in every clock period.
A change made while CK_IN is low costs a second code after RANGE falls.

Transfer
--------

The code follows floor(D/tau), where D = W_P - W_N is the differential width and tau is one ring stage delay.
A count of k >= 0 gives code k, a count of -k gives -k - 1, and a zero count takes the sign of the trailing window.
Over-range inputs saturate with the right sign.

.. figure:: plots/transfer.png

   Differential width D against the input in both ranges at the three corners (``lin100`` and ``lin25``, extracted core, clean-clone run at ee9422d).

.. figure:: plots/linearity.png

   Deviation of D from its best-fit line, as a share of the full span (the same runs).

.. figure:: plots/staircase.png

   CODE of the whole chain over the +-300 mV staircase, with floor(D/tau) from the same run's widths and stage delay (``chain``, extracted core, logic co-simulated, same run).

Electrical characteristics
--------------------------

Every row of the specification and every project row is listed with its figure at the three sign-off corners: tt (1.2 V, 27 C), ss_cold (slow process, 1.08 V, -20 C, worst-case passives) and ff_hot (fast process, 1.32 V, 100 C, best-case passives).
The margin is the distance of the worst figure from its limit, as a share of the limit.
Rows under mismatch give the sigma or each of their samples at tt.
The offset row gives RANGE = 0 and then RANGE = 1, and the ring period -20 C and then 100 C.
The source says whether a figure comes from the extracted VTC core (with every other block as its schematic), from the schematic alone, from the real-number model, from the RTL or from the routed logic.
All figures come from the clean-clone run of the project's CI at commit ee9422d.

.. include:: datasheet_rows.rst

Power
-----

The power bench converts -300 mV and then +300 mV at 100 MS/s after a warm-up, with each block on its own supply source, and averages two settled conversions.
The logic runs there as the kit's standard cells at transistor level, from the synthesised netlist without the routed clock trees and wires.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Block
     - Power at tt
   * - Bias generator and reference
     - 44 uW
   * - Clock buffer and delay line
     - 65 uW
   * - VTC (four starved stages, XNORs, gating, order cells), extracted
     - 465 uW
   * - Ring
     - 251 uW
   * - Logic
     - 375 uW
   * - Total
     - 1.201 mW

The total is over the specification's 0.8 mW.
Each self-timed stage of the VTC keeps its starving current for the whole period, so most of the VTC's share is static.
The routed logic reads 850 uW in OpenSTA with the activity of the logic testbench, which holds windows of up to 40 stages of either sign and the wide range, and with the clock trees and buffers that the transistor bench does not carry, so the two figures are not comparable.

Start-up
--------

The startup bench ramps both supplies from zero in 10 ns with no node preset, converts +150 mV, and reports when the first code arrives that stays within 1 LSB of the settled code.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Time from the start of the supply ramp to the first settled code
     - 80 ns
     - 40 ns
     - 100 ns

The bias generator charges more than 1 pF of gates from the 20 uA reference, and the codes then settle with a time constant of about 20 ns.
Hold RESET_B low until the supplies are up, and discard the codes of the first 150 ns.

Offset and mismatch
-------------------

Offsets are untrimmed.
The offset bench converts zero input under mismatch, with 30 fixed-seed samples at tt in each range, and the cmshift bench moves the common mode from 0.8 to 0.9 V at zero input in 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Sigma
     - Limit
   * - Offset of D, RANGE = 0
     - 20.5 ps
     - 40 ps
   * - Offset of D, RANGE = 1
     - 21.7 ps
     - 40 ps
   * - Shift of the zero-input D between 0.8 and 0.9 V common mode
     - 1.8 ps
     - 15 ps

With a sensitivity near 3 ps/mV, a 20.5 ps sigma is about 7 mV referred to the input, or half an LSB of the ring at tt.
The offset budget gives the input devices about 10 ps, the fixed sources 8 ps, the thresholds of the first inverters 10 ps, the loads 6 ps and the XNORs, gating and order cells 6 ps, added in quadrature.
These shares are estimates of the design budget: no run with the mismatch of one device group alone has been made.

Model
-----

The real-number model takes its parameters at each corner from block simulations of that corner: the starving current of the F and R stages against their input, the column load of the input devices, the charge and fixed delay of each edge, Delta, the counting law of the gating cell and ring, the delay of BOTH and an edge jitter estimated from ``.noise`` (about 1.3 to 1.7 ps rms for one edge).
Each edge falls where the integral of its starving current over the moving column voltage removes the node charge, so the input's movement during a conversion is included.
The ring counts each window as the gating cell and ring count it: a window no longer than its dead zone does not move the ring, and a longer one runs it for its length less its loss, each kind and sign of window with its own dead zone and loss.
ngspice's devices make no noise in a transient, so the jitter is an estimate and not a simulated figure.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR, 10.06 MHz sine at 90 % of +-300 mV, 1,024 conversions
     - 17.8 dB
     - 14.3 dB
     - 22.9 dB
   * - Codes reached by the sine
     - -20 to 19
     - -7 to 6
     - -29 to 28
   * - Stage delay tau, free-running / gated
     - 43.8 / 41.1 ps
     - 69.0 / 69.3 ps
     - 31.5 / 28.9 ps
   * - Dead zone of a leading / trailing window, P first
     - 116 / 248 ps
     - 176 / 488 ps
     - 84 / 156 ps
   * - Largest code difference from the transistor chain, +-300 mV in 50 mV steps
     - 4 LSB
     - 2 LSB
     - 3 LSB
   * - Sensitivity error against the transistors, worse range
     - 3.3 %
     - 2.4 %
     - 3.6 %

The SNDR misses 25 dB at every corner, because the model's codes carry the TDC's dead zones (see Known limitations).

.. figure:: plots/spectrum.png

   Spectrum of the real-number model's codes at tt, 1,024 conversions of a 10.06 MHz sine (``model``, same run).

Logic
-----

CODE is registered at the rising edge of CK_IN and holds the conversion of the previous clock period.
The logic captures the ring's taps, both lap counters and the trailing sign when CK_IN falls, and the taps and counters of the leading window when both pulses are high.
It synthesises to the kit's standard cells with 52 flip-flops, 26 of them on CK.

The logic testbench around the real-number model compares CODE with the model's own code over 364 conversions in both ranges (staircases, near-zero and over-range inputs, sines) and finds no difference, and no CODE bit is unknown after reset.
In the stock OpenROAD flow the logic is routed with no violation.
At the slow Liberty corner with a 5 % derate, the encoder between the end capture and the code register misses its half period by 1.20 ns (see Known limitations), and the fast corner is met with 10 ps to spare.

Layout
------

The VTC core (both cores with their XNORs, the gating cell and the order flip-flops) is drawn by one Magic script and measures 70.9 um by 121.0 um (8,580 um2).
Core P lies left of a vertical axis and core N is its mirror image, and the input devices and fixed sources of both cores lie in two mirrored rows with a dummy at each end, so a linear gradient drops out of D.
Each starved node runs on Metal1 under its own devices, so no switching net passes over it.
The drawing has no DRC error in the kit's KLayout deck and matches its schematic in LVS, and its capacitance-only extraction (955 fF of wiring) is what every whole-chain bench simulates.
The extracted core alone gives 2.95, 2.74 and 2.95 ps/mV at tt, ss_cold and ff_hot.

.. figure:: rastim_vtc.png

   The drawn VTC core, from the layout script (``make layout-png``).

Known limitations
-----------------

The rows below are not met and stand on the project's pending list.

- Power is 1.201 mW at tt against 0.8 mW.
- The TDC does not count short windows: a window below about 110 ps at tt (190 ps at ss_cold) does not move the ring, and long windows count up to two stages too many. The whole-chain code therefore reads up to 4 LSB from floor(D/tau) at tt, and the staircase has non-rising steps at every corner.
  The same loss reaches the 25 MS/s codes: at ss_cold the levels at -150 and +150 mV read 2 LSB low (-3 and +2 against -5 and +4), and the code does not rise from +100 to +150 mV.
  The 25 MS/s code error of 1 LSB holds at the nine levels of the 100 mV staircase, at every corner.
- The real-number model counts as the gating cell and ring do, so its SNDR is 17.8, 14.3 and 22.9 dB at tt, ss_cold and ff_hot against 25 dB, and its codes lie up to 4 LSB from the transistor chain's where a window sits within 10 to 30 ps of a dead-zone edge.
- The ring's stage delay follows the corner (43.8, 69.0 and 31.5 ps), so +-300 mV spans only +-8.5 codes at ss_cold and +-31.5 at ff_hot.
- The mid capture misses its setup margin at ss_cold and its hold margin at ff_hot.
- The encoder misses the slow Liberty corner by 1.20 ns.
- At the crossing of the slow process, 1.08 V, 100 C and worst-case passives, the end margin before CK falls is 42 ps against 500 ps.
