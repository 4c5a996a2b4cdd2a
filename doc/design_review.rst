Design review
=============

Before any circuit was drawn, the plan was checked against the specification by working concrete
cases through it and recomputing its budgets. The first table holds the findings that changed the
architecture, the second the cases of a second reading of the plan. Severity says which row a
fault would have broken.

Architecture findings
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One comparator-node switch per upper plate lets a crossed step put the other side's stack
       under XP (DNL +11.9 LSB, 155 missing codes in the charge model).
     - blocks every row
     - Every upper plate has two comparator-node switches, one to XP and one to XN
       (``dac_sampler``), so each comparator node stays on its own stack.
     - ``dclevels`` and ``testmode_code``; the logic bench rebuilds both stacks from the switch
       outputs at every strobe.
   * - 2
     - Crossbars driven by the last decision read +0.1 mV as code 146.
     - blocks every row
     - Comparator-end switches of step k follow d_k; the lower crossbar into step k is straight
       when d_(k-1) = d_k, the first one follows d_1; crossbars hold until reset.
     - ``logic`` bench (all 256 codes and directed patterns) and its planted crossbar fault.
   * - 3
     - Balancing the stack fixes DNL but not gain; top transition 2 LSB early.
     - blocks dc_levels
     - Gain-setting capacitor in parallel with capacitor 1 while it charges and first shares.
     - ``dclevels`` out to 0.75 V. The model's gain figure and the full-scale agreement row come
       with the model and the extracted array (pending).
   * - 4
     - The offset-sized 12/1 um pair gives C_X of 120 to 155 fF, twice the 2 pF balance point.
     - blocks dnl
     - Capacitors of 4 pF (four units), neutralised pair, MIM trim.
     - ``cx`` bench at each corner, linear and with the preamp saturated by 200 mV.
   * - 5
     - Balance window only 5 to 7 % wide; corners move C_X/C by -13 to +16 %.
     - blocks dnl
     - Plate budget of 0.6 % (MIM bottom) and 0.2 % (other plate); 0.1 LSB DNL margin over a 15 %
       spread of C_X/C before layout.
     - Model DNL over corners and mismatch (pending, with the model).
   * - 6
     - Mid-rail switches below threshold at slow_cold; sharing and reset do not settle.
     - blocks slow_cold rows
     - Switches near VCM use L = 0.5 um; sharing spread over cycles 1 to 12; reset in 14, 15, 0.
     - ``switch_res`` and ``settle`` benches at slow_cold.
   * - 7
     - A 2/0.13 um StrongARM pair adds 2.2 mV of offset through a gain of 5.
     - blocks offset_3sigma
     - StrongARM pair WL of at least 2 um2, preamp gain at least 5 at every corner.
     - ``offset`` at every corner; ``cx`` prints the preamp gain.
   * - 8
     - The CPU table adds to hours of CI.
     - degrades CI
     - Test mode inside ``dclevels``; offset trials of two cycles in one session per sample;
       one settling conversion in ``power``; counts of samples and trials, not seconds.
     - CPU time per bench in the README, as CI measured it.
   * - 9
     - Reset and reference charge at once in cycle 0; an unregistered TEST edge closes both
       bottom-plate switches.
     - risk
     - Separate cycles for reset and charge; TEST registered at cycle 0.
     - ``logic`` bench plate-conflict assertion with TEST toggled at every cycle position;
       ``dclevels`` ends with a test-mode conversion after normal ones.
   * - 10
     - The mid-code agreement row is blind to gain; d_cosim hides races with the phase gaps.
     - weak check
     - Full-scale agreement row of the project; power bench with the kit-cell sequencer.
     - ``power`` and ``seqcells`` (kit cells with the real phase generator); the agreement bench
       comes with the extracted array (pending).
   * - 11
     - 1 nA on a small late comparator node droops 1.6 mV.
     - risk at fast_hot
     - Leakage budget per node, as differential droop of at most 0.1 LSB per conversion at 125 C.
     - Hold-leakage block bench and model input (pending, with the model).

Second reading of the plan
--------------------------

A second reading of the plan found four more cases. Each was then tried with the
shortest simulation that could show it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Switches wide enough for a 12 ns share at slow_cold put more junction on each plate than
       the plate budget allows, and the stack balance then leaves DNL above 0.5 LSB. The drawn
       switches confirm it: 65 fF on a lower plate (1.46 % of C) and 51 fF on an upper plate
       (1.14 %) against 0.6 % and 0.2 %. With these plates a sweep of C_X in the charge model
       (``model/chain.py``, model) keeps 1.0 LSB of DNL and 12 missing codes at its best.
     - blocks dnl
     - None yet. Gate boosting of the sharing and reset switches, or holding the lower plates
       on VCM through the share, would let narrower switches meet the settling rows. Open.
     - ``switch_res`` prints the plate loads at each corner; model DNL is pending with the model
       bench.
   * - 13
     - The sequencer and the phase generator both start from the rising CLK edge, so a switch
       control that changes late in its cycle can close before the control it replaces has
       opened, for example a crossbar joining a lower plate that is still on VCM.
     - blocks dc_levels at slow_cold
     - Every switch control is the AND of two registers. The break register is clocked by CLK
       and only clears controls, the make register is clocked by PH1, one gap later, and only
       sets them. A control can therefore only rise after every control that falls in the same
       cycle has fallen.
     - ``seqcells`` runs the kit-cell sequencer with the transistor phase generator at every
       corner and prints the least break-to-make time and the number of late makes; ``logic``
       checks the switch conflicts in RTL.
   * - 14
     - A reset that lands in mid-conversion leaves shares on capacitors 2 to 4, and the first
       conversion after it reads about 144 for a zero input, with EOC high.
     - blocks testmode_code after a reset
     - RST_N puts the sequencer in cycle 13, so cycles 14 and 15 clear every reference
       capacitor before the first conversion, and the EOC of that first cycle 14 is suppressed.
     - ``logic`` resets at every cycle position; ``dclevels`` resets in cycle 7 of a full-scale
       conversion and checks the test-mode code that follows (``midconversion_reset``).
   * - 15
     - The comparator's input capacitance drops when the preamp is steered hard. At each
       insertion the comparator node keeps the charge it held at that step's residue, up to
       0.4 V after step 1, so a model with one C_X may get the widths of codes 127 and 128
       wrong by about 0.3 LSB without any transistor row failing.
     - weak check
     - The ``cx`` bench now measures the drop: 17 to 21 fF out of 58 to 61 fF single-ended,
       at each corner. The model input and the code-width bench on the whole converter are not
       built yet.
     - ``comparator_cx_shift`` (own row, pending); the code-width comparison comes with the
       agreement bench (pending).
