Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked cases by hand and reported only faults that they could show.
A second set of cases was found later by reading the plan and the specification.
The table keeps each finding, its severity, the fix that the design carries, and the bench or run that covers it.
Bench names are those of ``signoff/rastim.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One sign from the trailing edges for both windows. With +20 ps leading and -20 ps trailing offset and tau = 30 ps, +15 mV reads -2 instead of +1, and codes -1 and 0 never appear.
     - high
     - Two symmetric order flip-flops, one for each window (``rastim_order``), the ring state captured when both pulses are high, and T = s_L N_L + s_R (N_T - N_L) in the logic.
     - ``zerocross`` (+-24 mV in 2 mV steps, project row ``zero_cross_code_error``, code against floor(D/tau)). Mismatch samples of this bench are still to come, see the pending list.
   * - 2
     - F-stage polarity not stated. If A rises, the XNOR pulse is active low and the transfer is mirrored.
     - medium
     - A falls two inverters after the starved node, B rises one inverter after it, and the pulses are active high.
     - ``chain`` (a mirrored transfer fails ``chain_corners`` and ``chain_typical``).
   * - 3
     - The sensitivity budget used too short an edge delay, so 1.5 ps/mV fails at the fast corner.
     - high
     - The edge delay is set near 1.3 ns at typical by a 35 fF MIM load, for about 2.6 ps/mV.
     - ``lin100`` and ``lin25`` at every corner. ``lin100`` also prints the narrowest pulse and the end margin before CK falls (project rows ``min_pulse`` and ``end_margin``).
   * - 4
     - RST had no driver and the stages had no fixed bias.
     - medium
     - ``rastim_clock`` drives RST = NOR(CK, CKD), and VBN reaches every starved stage.
     - ``chain`` (an unreset ring gives code errors from the second conversion on).
   * - 5
     - Offset budget too tight in wide mode, and no share for the fixed sources.
     - high
     - Fixed sources are 24 um2 devices and input devices 16 um2, each a separate instance.
     - ``offset`` in both modes, 30 samples.
   * - 6
     - The fixed share's mismatch moves with the common mode.
     - high
     - Same sizing as finding 5.
     - ``cmshift``, 30 samples.
   * - 7
     - The code clipped at the slow corner.
     - medium
     - Not fixed as planned: the ring is unstarved (VBN and VBP unused) because the gated stage cannot go below about 69 ps at ss_cold. Stage delay is 43 ps tt, 69 ps ss_cold, 31 ps ff_hot, about +-18, +-12 and +-24.5 codes over +-300 mV.
     - ``chain`` at every corner (``chain_corners``).
   * - 8
     - The CI run exceeded its 30-minute aim.
     - medium
     - One conversion per level plus one warm-up, a 20 ps step limit, and faults aimed at short benches. The CPU time of each bench is listed in the README.
     - The CI log.
   * - 9
     - The lap counter's slack failed at the slow Liberty corner.
     - medium
     - The flow times each Liberty corner with its own ring period (400 ps at fast, 1,786 ps at slow), with a maximum delay from the ring to the CK captures of the 0.5 ns quiet gap and from a lap counter to the mid capture of eleven stage delays.
       The lap counters meet their own period and the mid capture at both corners, but the encoder between the end capture and the code register misses the slow corner by 1.20 ns.
     - ``flow`` (``flow_slack_fast`` met, ``flow_slack_slow`` pending with its figure).
   * - 10
     - BOTH rises again in the reset phase (A returns high while B is still high) and overwrites the leading count, which only matters when the two windows differ in sign.
     - high
     - BOTH is formed from the CK-gated pulses in ``rastim_gate``, exactly as EN is, so no pulse of the reset phase reaches the logic.
     - ``rastim_gate`` by construction, ``tests/logic`` (opposite-sign windows on the RTL), and the opposite-sign cases of ``zerocross``.
   * - 11
     - The code rule skips codes -1 and 0 when the windows differ in sign (a = +0.9 tau, b = -0.3 tau reads -2).
     - high
     - The logic outputs T when SL is set and T - 1 otherwise, for every T, then halves by arithmetic shift in wide mode.
     - ``tests/logic`` (the cases of the finding) and ``zerocross``.
   * - 12
     - Wide-mode codes can clip inside +-400 mV, and no row reads wide-mode codes.
     - medium
     - The wide-range load adds 1.37 times the narrow load in total, not on top of it.
     - A whole-chain bench at 25 MS/s over +-400 mV at every corner is still to come (pending).
   * - 13
     - The mid capture can sample the ring before its last leading-window step arrives.
     - medium
     - BOTH passes a delay of four inverters, two of them long, after its gate, so it reaches the logic after EN has reached the taps.
     - The margin at every corner is still to be measured (pending).

Review of the first landing
---------------------------

The first landing was reviewed as a design review, from its netlists, benches, waveforms and the clean-clone CI run.
Findings R1 to R10 come from that review, C1 to C5 from the check of the revised plan, and M1 from a comparison of the model with the whole chain on transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ring loses short windows: below about 78 ps at tt nothing is counted, so the transfer has a dead band near zero input.
     - high
     - Open. Five repairs were built and measured (per-stage switches driven straight from one gate each, then windows stretched by two replica stage delays that the logic takes back, then a stretch of three replica stage delays with complement phases forced together by a cross-coupled pair, then the XOR in each stage's rail switches, then local XOR gates at each stage's switches), and none met the rows, so the first landing's gating stays (see the TDC entries of the design failures).
       With the core drawn and extracted, the whole chain loses windows of up to a few hundred ps at tt.
     - ``tdc`` (project rows ``tdc_code_error`` and ``tdc_window_error``), ``chain_typical``, ``chain_corners`` and ``zero_cross_code_error``.
   * - R2
     - The mid capture samples the taps before they settle, and the co-simulated logic cannot see a setup miss.
     - high
     - Open. Stages frozen halfway resolve up to 530 ps late, so no delay of BOTH that keeps the hold margin clears the setup margin.
       The third TDC repair came to -24 ps at tt.
     - ``tdc`` prints ``mid_capture_margin_ps`` from the analog waveforms with the Liberty setup and hold of the corner (project row ``mid_capture_margin``).
   * - R3
     - The code span moves with the corner, from about +-25 codes at ff_hot to +-12 at ss_cold.
     - medium
     - Open. The span needs a stage delay of 28 to 37.5 ps at every corner, because the VTC's sensitivity is nearly flat over the corners.
       An unstarved rail-switched stage cannot be faster than about 42 ps at tt and 68 ps at ss_cold, starving only slows it, and even a ring of plain inverters reaches only 40 ps at ss_cold.
       The fix needs the VTC's current to follow the ring over the corners, or a count scaled by a measured stage delay.
     - Project rows ``code_span_100`` (``chain``) and ``code_span_25`` (``chain25``), both on the pending list.
   * - R4
     - The linearity margin is thin (3.27% at ff_hot against 3%).
     - medium
     - Self-timed steering keeps the starving devices' common node from collapsing, and the R path has the same inverter load as the F path.
       The first landing's figures also carried unsettled first levels, see R8.
     - ``lin100`` and ``lin25`` at every corner.
   * - R5
     - Power is over its limit.
     - medium
     - The top level has separate VDDA and VDDD pins, and the power bench gives each block its own supply and prints its share.
       The logic keeps one end-capture rank, captures the raw taps, and holds the mid capture until the code register reads it, which cut its share from 468 to 375 uW at tt.
     - ``power`` (``power_100``, pending, with the shares).
   * - R6
     - The leaf schematics are written by a script, not drawn.
     - medium
     - Every leaf cell is drawn in xschem with its stacks upright and a reason beside each size.
       The ring and the delay line instance one stage cell each, drawn once.
       Each netlist equals the one it replaced (``doc/schematics.rst``).
     - netgen comparison of the old and new netlists, recorded in ``doc/schematics.rst``.
   * - R7
     - Start-up is preset in every bench.
     - medium
     - A start-up bench ramps the supplies from zero with no preset node and prints the time to the first settled code.
     - ``startup`` (project row ``startup_time``).
   * - R8
     - The whole-chain benches measured before the converter had settled.
     - high
     - Every whole-chain bench starts from the operating point with the logic co-simulated, and ``lin100`` runs three warm-up conversions.
       The chain's D then agrees with ``lin100``'s within 1.2 ps at every level at tt and 1.5 ps at ff_hot, with the core extracted.
     - ``chain`` against ``lin100``, in the runs named in the README.
   * - R9
     - The TDC has no bench of its own.
     - high
     - ``tdc`` drives the gating cell, the order cell, the ring and the co-simulated logic with pulse pairs of set windows, made by sources through real inverters.
     - Project rows ``tdc_code_error``, ``tdc_window_error``, ``tdc_en_skew`` and ``mid_capture_margin``.
   * - R10
     - CI is over its time aim.
     - low
     - The whole-chain benches take the stage delay from their own taps, which drops the replica ring, and the CPU time of each bench is listed in the README.
     - The CI log.
   * - C1
     - EN and ENB inherit the skew between a pulse and its complement.
     - high
     - Open. Phases split at one light node by an inverter and a transmission gate still left EN and ENB of one window up to 90 ps apart.
       A cross-coupled pair between the two paths brought each complement pair within 7 ps, but EN and ENB still differed by 16 to 20 ps where one pulse switches alone.
     - ``tdc`` (``tdc_en_skew``).
   * - C2
     - Shared rail switches let the ring run on after EN falls.
     - high
     - Each stage keeps its own switches.
     - ``tdc``.
   * - C3
     - Standard cells in every whole-chain deck would break the CI time.
     - medium
     - Only the power bench carries the standard cells, and the others co-simulate the logic.
     - The CI log.
   * - C4
     - The power split does not close at 0.6 mW.
     - medium
     - In part. The logic dropped its second rank (73 to 52 flip-flops, 26 of them on CK) and now takes 375 uW at tt, against the 270 uW that the budget gives it.
     - ``power_100`` (pending).
   * - C5
     - BOTH is not always 300 ps wide.
     - low
     - The narrowest pulse is at least 280 ps at every corner (``lin100``), and the margin row reads the capture over the windows where the leading count matters.
     - ``min_pulse`` and ``mid_capture_margin``.
   * - M1
     - The model's ring counts every window exactly, so the model's SNDR passes while the circuit loses short windows.
     - high
     - The model counts by a dead zone and loss fitted to the gating cell and ring at each corner.
     - ``model_chain_match`` (pending).
