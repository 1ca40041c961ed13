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
     - 0 for +-300 mV at 100 MS/s, 1 for +-400 mV at 25 MS/s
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
A change of RANGE or a stopped clock is recovered within one conversion, because the ring and the counters are reset in every clock period.

Transfer
--------

The code follows floor(D/tau), where D = W_P - W_N is the differential width and tau is one ring stage delay.
A count of k >= 0 gives code k, a count of -k gives -k - 1, and a zero count takes the sign of the trailing window.
Over-range inputs saturate with the right sign.

.. image:: plots/transfer.png

.. image:: plots/linearity.png

.. image:: plots/staircase.png
