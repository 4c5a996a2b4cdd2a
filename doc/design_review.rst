Design review
=============

Before any circuit was drawn, the plan was checked against the specification by working concrete
cases through it and recomputing its budgets. The first table holds the findings that changed the
architecture, the second the cases of a second reading of the plan, and the third the findings on
the second revision of the plan and on the first transistor converter, and the fourth the
findings on the second transistor revision. Severity says which row a fault would have broken.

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
       outputs at every strobe; ``dac_step_direction`` in ``events`` checks the direction of every
       step in transistors, and ``bank_wiring`` in ``bank`` checks which comparator node each bank
       switch joins. The planted fault that wires the bank to one side must fail ``bank_wiring``,
       the cheaper of the two rows that it moves.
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
     - Switches near VCM use L = 0.5 um; sharing spread over cycles 1 to 12; the upper plates
       reset in cycles 14 and 15, and the lower plates stay on VCM from cycle 14 until their
       last share ends.
     - ``switch_res`` at slow_cold; ``settle`` at every corner.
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
     - ``leakage`` block bench and row ``hold_leakage`` (0.56 LSB at fast_hot, pending); the
       model input comes with the model bench (pending).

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
     - Every mid-rail switch is a bootstrapped NMOS, and the lower plates are held on VCM
       through the share, so one narrow switch joins the upper plates (see 16 and 18).
     - ``plates`` prints the load of every plate type at each corner against its row; model DNL
       is pending with the model bench.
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
     - The ``cx`` bench measured a drop of 17 to 21 fF out of 58 to 61 fF single-ended at each
       corner. A mirrored tail and an NMOS neutraliser in the preamp bring it within 4.7 fF. The
       charge model takes the comparator node's charge as a table against both inputs
       (``model/blocks.py``). The code-width bench on the whole converter is not built yet.
     - ``comparator_cx_shift`` (own row, met); the code-width comparison comes with the
       agreement bench (pending).

Second revision and the first converter
---------------------------------------

The first converter missed the plate budget by a factor of 2 to 6, and the plan was revised. The
revision was read again, and so were the first converter's netlists and benches with its block
benches run at three corners. These findings came out of both readings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The MIM bottom plate alone carries 7.6 fF per 1 pF unit (Metal5 area and perimeter), 30 to
       33 fF on a 4 pF capacitor, more than the whole lower-plate budget.
     - blocks dnl
     - The budget counts the MIM's own metal apart and limits what is added to it: 0.15 % of C
       on the bottom-plate terminal and 0.2 % on the other plate. Each capacitor is four 2 pF
       units (8 pF), where the perimeter share is lower.
     - ``plates`` at every corner (``lower_plate_load``, ``upper_plate_load``); the sizing table
       (``doc/sizing.rst``).
   * - 17
     - C_X was mostly MOS gate, which moves against the MIM over the corners (-11 % at
       slow_cold, +7 % at fast_hot against +-10 % for the MIM). At a MOS share of 0.4 the model
       gives DNL of 0.5 LSB at fast_hot.
     - blocks dnl
     - Capacitors of 8 pF, so that the preamp pair is near a quarter of C_X and the rest is MIM
       trim.
     - The sizing table at the three corners and at the two crossings of MIM and MOS corners.
   * - 18
     - A reset switch boosted by a full VDD above VCM closes on a plate at 0.2 V with 1.72 V
       across its oxide at fast_hot.
     - lifetime
     - Switches with one side on VCM take their gate from a rail at VDD + VREFN, and the share
       and gain switches take a boost of VDD - 0.4 V that follows the channel, so no gate is
       more than VDD from either terminal.
     - ``events`` prints the largest gate-source and gate-drain voltage over a power-up, a
       conversion and a reset (row ``oxide`` at fast_hot).
   * - 19
     - Balance windows were quoted at plate loads far below the real ones.
     - blocks dnl
     - The sizing script takes plate loads, unit values and the comparator node's charge from
       block simulations at each corner.
     - ``make sizing`` and its table.
   * - 20
     - The power bench alone ran 43 minutes, and CI exceeded 40 minutes before the array, the
       model and the flow were added.
     - CI time
     - The power figure is the sum of two runs made side by side: the analog part with the
       co-simulated sequencer, and the kit-cell sequencer alone on the same decisions.
     - CPU time per bench in the README, as CI measured it.
   * - 21
     - The share, charge and gain switches of capacitor 1 split the plates of the VREFP and VREFN
       capacitors by about 90 mV at tt, while the settle rows read only upper minus lower plate.
     - blocks dc_levels, testmode_code, dnl
     - Bootstrapped switches keep their gate-source voltage whatever the plate voltage, so both
       polarities take the same charge. The lower plates stay on VCM through the share. The
       comparator-node transmission gates are sized for equal N and P channel charge at VCM.
     - ``events`` prints every plate against VCM and A minus B after each switch event, at every
       corner (row ``injection_ab``); the model takes the injected charge per event.
   * - 22
     - Reset left every plate 6 to 178 mV from VCM, and ``reset_settling`` could not see it.
     - blocks dc_levels, testmode_code
     - Bootstrapped reset and hold switches.
     - ``events`` row ``plate_reset``: every plate within 10 mV of VCM after its switch opens, at
       every corner.
   * - 23
     - C_X and the gain-setting capacitor were fitted by converter runs at tt, and the model moves
       the mid-scale code width by 0.7 to 0.9 LSB between the corner ends.
     - blocks dc_levels at the corners
     - Both are chosen from the table of ``scripts/size_dac.py`` over the three corners and the
       two crossings.
     - ``doc/sizing.rst``; ``dc_levels`` and ``mid_scale_step`` at every corner.
   * - 24
     - Comparator-node settling at slow_cold was only estimated (10 to 15 ns against a 31 ns
       window).
     - risk at slow_cold
     - None needed if the figure holds.
     - ``events`` row ``x_settle``: settling error at the last strobe at slow_cold, 0.1 LSB.
   * - 25
     - The share rows ran at slow_cold only, while injection makes the share error larger at
       fast_hot.
     - weak check
     - ``share_settling`` and ``reset_settling`` run at every corner.
     - ``settle`` at every corner.
   * - 26
     - The top-plate switch opening before the input switch at the sampling instant rested on a
       0.3 ns claim.
     - weak check
     - The gap is measured.
     - ``events`` row ``top_gap`` at every corner; the crossing target (``make crossings``) is
       written but not run yet.
   * - 27
     - ``midconversion_reset`` reads the same code as the test-mode conversion, so it cannot
       tell a reset fault from offset.
     - weak check
     - The deck prints the reset code minus the test-mode code of the same run.
     - ``midconversion_reset_shift`` at every corner.

Second transistor revision
--------------------------

The converter with bootstrapped switches and 8 pF capacitors was read again as netlists, benches,
the sizing table and the pending list, with the settle bench run at fast_hot from a copy that
prints each side's signed error and with an independent charge model at the landed plate loads.
Every transistor row of the specification was met at the three corners. These findings lie in the
DAC balance, the switch charge at insertion, the oxide margin, three benches and the CPU time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The shipped C_X trim (10.7 um) was outside the DNL limit in the model before any mismatch,
       the pending list quoted the figures of the 11.3 um trim, and the model and the transistors
       differ on the mid-scale step by up to 0.35 LSB. The upper plates carry 0.24 to 0.29 % of
       C, and each 0.1 % there costs about 0.05 LSB of DNL.
     - blocks dnl, model_agreement
     - The sizing table runs again on the present cells and sets the model's mid-scale step
       beside the transistors'. The trim stays until the model agrees with the transistors step
       by step. The upper plates are not reduced yet.
     - ``doc/sizing.rst``; ``dnl`` on the pending list with the model's figures at the shipped
       trim; ``upper_plate_load`` (open).
   * - 29
     - Every capacitor floats on both plates for one non-overlap gap at its insertion, and the
       hold switch's channel charge moves both plates (``plate_reset`` 70 to 140 mV,
       ``injection_ab`` 0.33 LSB at fast_hot). The design document said that no capacitor ever
       floats on both plates.
     - dnl margin, dc_levels at fast_hot
     - The design document describes the gap. Three cancellations were tried, and none fits the
       lower-plate budget yet (``doc/design_notes.rst``).
     - ``plate_reset`` and ``injection_ab`` at every corner (open).
   * - 30
     - The boost domain puts exactly VDD across the oxide in steady state, which at fast_hot is
       the limit itself, so any edge coupling breaks it.
     - lifetime at fast_hot
     - The oxide check names every device over VDD + 50 mV with its peak and time. The 0.1 V of
       margin by design is not built yet.
     - ``oxide`` at fast_hot (open) and its device table in ``doc/design_notes.rst``.
   * - 31
     - The oxide row judged only the 319 boost-domain devices. The first delay inverters of the
       share and gain-capacitor controls had their input kicked 0.46 V below ground (1.777 V
       across the oxide), and the cascode of the share bootstrap carries its turn-off current with
       1.3 to 1.4 V from drain to source.
     - lifetime
     - The oxide check reads every device of every block, gate to bulk included. The delay
       stages of the switch controls sit on MIM loads with short channels.
     - ``oxide``, ``control_delay_overshoot`` (every corner) and ``boost_drain_source``
       (fast_hot, open).
   * - 32
     - ``share_settling`` read each side against a 3.125 mV LSB and reported a common-mode loss
       of about 15 fC per share as settling.
     - wrong figure
     - The share is read as A minus B against half of its giver's, in the converter's 6.25 mV
       LSB, and the common mode of the stack at the comparator nodes has a row of its own.
     - ``settle`` rows ``share_settling`` and ``stack_common_mode`` at every corner.
   * - 33
     - The offset deck only echoed its own errors, so a comparator that never decides read
       about 20 mV.
     - a check that could not fail
     - Every such check in the offset, cx and phase decks ends the run with an error.
     - ``tests/test_bench_checks.py`` runs the decks' checks on stand-in comparators that never
       decide, stay in reset or trip outside the range, and expects each run to fail.
   * - 34
     - The offset's 3 sigma doubled (3.4 to 3.8 mV, then 6.4 to 7.1 mV) with a change of the
       top-plate switch's driver.
     - margin of the main figure
     - A breakdown by block found the preamp pair's drawn threshold difference behind the
       offset, not the top-plate switch. The sampler netlist gained devices ahead of the preamp,
       so the same seeds drew other values for the pair. A larger pair would cut it and is not
       built, because its gate is the largest MOS part of C_X.
     - ``offset_3sigma``; the breakdown in ``doc/design_notes.rst``.
   * - 35
     - CI took 355 CPU minutes, about 180 minutes on a 2-core machine against CI's limit of 120.
     - CI would stop landing
     - A converter run was profiled with ngspice's own accounting: 93 % of the accepted time
       points fall in the 8 ns after each clock edge, and loading the 910 MOS devices takes 89 %
       of the time. The ``dclevels`` runs now use reltol 1e-3 with the step held to 0.2 ns, which
       removed the "timestep too small" stops and saves a factor of 1.5 to 1.8. The offset bench
       carries the whole DAC since the split, which costs about as much again.
     - The profile and the check of the cut at every corner in ``doc/design_notes.rst``;
       README's CPU table from the CI run; ``ci-time`` on the pending list.
   * - 36
     - Code 109, first after power-up, read 112 at slow_cold: comparator nodes unsettled at the
       strobe through 1/2 um gates.
     - blocks ``dc_levels``
     - Bank, CE0 and crossbar NMOS gates at VB; crossbars 1.3/2.6 um.
     - ``dclevels`` levels 109 and 146; ``strobe_settling``.
