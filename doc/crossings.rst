Crossing runs
=============

The shortest bench of each block runs at the crossings of the specification's ranges, outside CI,
with ``make -j6 crossings``. The corners are in ``benches/crossings.toml``:

==============  =======  =====  ======  =========================
Corner          MOS      VDD    T       Passives
==============  =======  =====  ======  =========================
ss_hot          ss       1.08   125     wcs
ff_cold         ff       1.32   -40     bcs
ff_hot_low      ff       1.08   125     bcs
mim_wcs_mos_ff  ff       1.32   125     cap wcs, res and hbt bcs
mim_bcs_mos_ss  ss       1.08   -40     cap bcs, res and hbt wcs
==============  =======  =====  ======  =========================

The benches are ``phase`` (phase generator), ``cx`` (preamp), ``offset`` (sampler, comparator and
phase generator, one nominal sample), ``settle`` (ladder), ``plates`` (sampler and ladder) and
``events`` (sampler, ladder, boost pump and sequencer). Each writes its output to
``build/crossings/BENCH.txt``.

Results
-------

These results were made with ``make -j2 crossings`` on 25 December 2026, starting from commit
``e310baf`` with its netlists unchanged in the working tree. The target took 45 minutes of wall
time and 58 minutes of CPU time. The tool's output for each bench is in
``build/crossings/BENCH.txt``. Every corner run empties the previous corner's folder, so the run
logs in ``build/crossings/logs/`` cover all of ``events``, the last three corners of ``settle``
and ``plates`` and the last corner of the other benches. A star marks a figure outside its limit.
Where a sign-off row applies at one corner only, that corner is given beside the limit, and the
figures are compared with it anyway.

Cells
~~~~~

The DAC, preamp and phase generator netlists were edited in the working tree while the target ran.
A corner run reads the netlists when it starts, so the later corners of ``settle`` and ``events``
ran on edited cells. The table gives the short SHA-1 sum of each netlist file. The ``e310baf``
column holds for ``phase``, ``cx``, ``offset`` and ``plates`` at every crossing, for ``settle`` at
the first four crossings and for ``events`` at ss_hot. The preamp of ``events`` at ff_cold is one
of two edits that landed within 20 s of that run's start.

===========  ========  ======================  ==================  ======================
Cell         e310baf   settle, mim_bcs_mos_ss  events, ff_cold     events, last three
===========  ========  ======================  ==================  ======================
dac_ladder   d54f013   a9b3946                 44e54da             9039070
dac_sampler  53a2510   not used                159ce13             159ce13
preamp       e1bbb55   not used                6a09713 or 2168e4f  1b34f01
phase_gen    ceab941   ceab941                 ceab941             7506bf3
boost_pump   962f179   962f179                 962f179             962f179
strongarm    1a084c6   not used                not used            not used
sr_latch     b65b513   not used                not used            not used
===========  ========  ======================  ==================  ======================

Phase generator
~~~~~~~~~~~~~~~

================  ==========================  ======  =======  ==========  ==============  ==============
Figure            Limit                       ss_hot  ff_cold  ff_hot_low  mim_wcs_mos_ff  mim_bcs_mos_ss
================  ==========================  ======  =======  ==========  ==============  ==============
gap_rise_ns       min 0.4, min 1.0 slow_cold  4.4783  1.8032   3.6336      2.9606          2.9964
gap_fall_ns                                   4.4667  1.7997   3.6273      2.9562          2.9887
ph1_delay_ns                                  10.15   4.3045   8.1881      6.6481          6.9977
================  ==========================  ======  =======  ==========  ==============  ==============

Every gap meets both limits.

Preamp
~~~~~~

==================  ===========  =========  =========  ==========  ==============  ==============
Figure              Limit        ss_hot     ff_cold    ff_hot_low  mim_wcs_mos_ff  mim_bcs_mos_ss
==================  ===========  =========  =========  ==========  ==============  ==============
cx_vcm_ff                        49.081     77.623     55.906      55.911          65.177
cx_sat_ff                        40.007     40.249     41.767      42.053          38.004
cx_change_pct                    -18.487    -48.148    -25.29      -24.786         -41.691
cx_shift_ff         -6.4 to 6.4  -9.0736 *  -37.374 *  -14.139 *   -13.858 *       -27.173 *
cx_sat_pos_ff                    53.821     51.567     56.273      57.941          48.191
cx_sat_neg_ff                    40.007     40.249     41.767      42.053          38.004
cx_diff_vcm_ff                   54.319     92.296     67.819      63.205          74.94
cx_diff_sat_ff                   51.64      67.898     59.221      57.548          59.693
cx_diff_change_pct               -4.9324    -26.434    -12.677     -8.9511         -20.346
preamp_gain         min 5        4.6195 *   10.45      4.6813 *    5.5865          9.1574
preamp_ua                        6.5701     17.724     8.7538      10.954          10.271
==================  ===========  =========  =========  ==========  ==============  ==============

The comparator's input capacitance falls by more than 6.4 fF when the preamp saturates at every
crossing. The shift is smallest at ss_hot (9.1 fF) and largest at the two cold crossings, 37.4 fF
at ff_cold and 27.2 fF at mim_bcs_mos_ss.

The preamp gain is below 5 at ss_hot (4.62) and ff_hot_low (4.68), the two hot corners at 1.08 V.

Offset
~~~~~~

The bench runs one nominal sample, while the sign-off row takes the mean and 3 sigma of 20
mismatch samples. The bisection ends in a 78 uV bracket, so -0.039062 mV means a threshold between
-78 uV and 0.

=========  ===========  =========  =========  ==========  ==============  ==============
Figure     Limit        ss_hot     ff_cold    ff_hot_low  mim_wcs_mos_ff  mim_bcs_mos_ss
=========  ===========  =========  =========  ==========  ==============  ==============
offset_mv  -9.4 to 9.4  -0.039062  -0.039062  -0.039062   -0.039062       -0.039062
=========  ===========  =========  =========  ==========  ==============  ==============

Ladder settling
~~~~~~~~~~~~~~~

=================  ========  ==========  =======  ==========  ==============  ==============
Figure             Limit     ss_hot      ff_cold  ff_hot_low  mim_wcs_mos_ff  mim_bcs_mos_ss
=================  ========  ==========  =======  ==========  ==============  ==============
share_error_lsb    max 0.25  0.70492 *   failed   0.8823 *    0.82711 *       0.48077 *
reset_residue_lsb  max 0.25  0.35783 *   failed   0.24101     0.27722 *       0.16506
charge_settle_pct            0.0012561   failed   0.0011178   0.0012239       0.00043676
charge_error_pct             0.099005    failed   0.12994     0.13977         0.1311
plate_residue_mv             1.24        failed   0.75229     0.87944         0.53185
vb_min                       1.2313      failed   1.2089      1.4408          1.2178
=================  ========  ==========  =======  ==========  ==============  ==============

The mim_bcs_mos_ss column was made on an edited ladder (see the cell table), so it is not
comparable with the other four.

The shared voltage misses its 0.25 LSB at every crossing that ran, from 0.48 LSB at
mim_bcs_mos_ss to 0.88 LSB at ff_hot_low. At ff_hot_low the error is below 0.1 LSB for pair 1 and
between 0.43 and 0.88 LSB for pairs 2 to 7.

The reset residue misses its 0.25 LSB at ss_hot (0.358 LSB) and mim_wcs_mos_ff (0.277 LSB).

Plate loads
~~~~~~~~~~~

==============  ========  ==========  ==========  ==========  ==============  ==============
Figure          Limit     ss_hot      ff_cold     ff_hot_low  mim_wcs_mos_ff  mim_bcs_mos_ss
==============  ========  ==========  ==========  ==========  ==============  ==============
mim_metal_ff              59.516      48.695      48.695      59.516          48.695
lower_load_pct  max 0.15  0.109706    0.130395    0.132572    0.106993        0.133395
upper_load_pct  max 0.2   0.244953 *  0.280029 *  0.290136 *  0.236451 *      0.291501 *
==============  ========  ==========  ==========  ==========  ==============  ==============

The tool's summary line of a bench stops after 30 values, and the two load figures come last.
The logs of ss_hot and ff_cold were emptied by the next corner before they were kept, so their two
load figures come from a second run of those two corners on the cells of ``e310baf``.
Its other figures are the same as those of the first run.

The upper-plate load misses its 0.2 % at every crossing, from 0.236 % at mim_wcs_mos_ff to
0.292 % at mim_bcs_mos_ss. The worst plate is the upper plate of capacitor 1 (A or B) while it
shares. Even open, that plate is at 0.22 to 0.24 % at ff_cold, ff_hot_low and mim_bcs_mos_ss.

Conversion events
~~~~~~~~~~~~~~~~~

================  ==================  ==========  =========  ==========  ==============  ==============
Figure            Limit               ss_hot      ff_cold    ff_hot_low  mim_wcs_mos_ff  mim_bcs_mos_ss
================  ==================  ==========  =========  ==========  ==============  ==============
step_sign_errors  max 0, tt           0           0          0           0               0
plate_reset_mv    max 10              71.9487 *   97.1529 *  93.8124 *   110.075 *       59.7059 *
injection_ab_lsb  max 0.1             0.346353 *  0.0998156  0.335322 *  0.333708 *      0.043355
oxide_max_v       max 1.32, fast_hot  1.21362     1.45116 *  1.17326     1.41155 *       1.30495
x_settle_lsb      max 0.1, slow_cold  0.0896      0.002064   0.05144     0.0224          0.091456
top_gap_ns        min 0.1             2.495       1.14       2.198       1.799           1.535
oxide_all_v                           1.44138     1.70377    1.44369     1.77738         1.4083
vb_start_v                            1.25041     1.47556    1.23589     1.4739          1.23248
vb_end_v                              1.25488     1.47922    1.23645     1.47493         1.25042
vth_top_mv                            313.212     329.632    207.323     207.323         433.507
top_reset_mv                          30.9984     57.0965    38.4967     41.548          39.0409
x_strobe_mv                           4.946       5.305      5.5527      5.2818          2.3915
x_settled_mv                          5.506       5.3179     5.8742      5.4218          2.9631
================  ==================  ==========  =========  ==========  ==============  ==============

The events figures are from the run logs, because the summary line stops before the last ones.
Only the ss_hot column is on the cells of ``e310baf``. Note that the edited cells of the other four
columns have 819 devices in the oxide check against 803.

A plate is left 60 to 110 mV from VCM after its reset switch opens at every crossing, against a
limit of 10 mV. The worst is mim_wcs_mos_ff (110 mV).

The A and B lower plates differ by more than 0.1 LSB after their hold switch opens at ss_hot
(0.346 LSB), ff_hot_low (0.335 LSB) and mim_wcs_mos_ff (0.334 LSB). At ff_cold the figure is
0.0998 LSB, just inside the limit.

The boosted devices see more than 1.32 V at the two 1.32 V crossings, 1.451 V at ff_cold and
1.412 V at mim_wcs_mos_ff, both on ``xladder.xmsh1_b_s``. The row applies at fast_hot only.

No sign-off row reads ``oxide_all_v``, which takes every device the bench lists. It is above the
crossing's supply everywhere: 1.44 V at ss_hot and 1.41 V at mim_bcs_mos_ss on
``xsampler.xmtrk_s2n``, 1.44 V at ff_hot_low on ``xladder.xmsh5_e2n``, and 1.70 V at ff_cold and
1.78 V at mim_wcs_mos_ff on ``xladder.xmsh1_e2n``.

Failures
~~~~~~~~

``settle`` failed at ff_cold, and the tool exited with status 1. The transient stopped at 127 ns
with::

    doAnalyses: TRAN:  Timestep too small; time = 1.27012e-07, timestep = 6.25e-22: trouble with node "xphase.clkb"

A second run of the same corner on the cells of ``e310baf`` stopped with the same line. Its log
shows that the operating point was found by source stepping after both gmin stepping methods had
failed. The same happened at mim_bcs_mos_ss, which went on to finish. Every other bench finished
at every crossing.

Phase generator, preamp and ladder settling on the present cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the runs above, the phase generator's delay stages were rebuilt on MIM loads, the preamp's
tail, neutraliser and clamps were changed and the ladder's bootstrap start devices were made to
leak less. ``phase`` and ``cx`` were run again at every crossing, one run at a time, with
``signoff sim benches/crossings.toml BENCH --corner CORNER`` on the same day (netlists
``phase_gen`` 7506bf3, ``preamp`` 1b34f01, ``strongarm`` 1a084c6). ``settle`` was run again at
ff_cold alone (``dac_ladder`` 9039070, ``boost_pump`` 962f179). The other benches were not run
again on the present cells.

=================  ===========  ========  =========  ==========  ==============  ==============
Figure             Limit        ss_hot    ff_cold    ff_hot_low  mim_wcs_mos_ff  mim_bcs_mos_ss
=================  ===========  ========  =========  ==========  ==============  ==============
gap_rise_ns        min 0.4      4.8649    1.6125     2.9899      2.6863          3.2759
delay_overshoot_v  max 0.1      0.026136  0.044271   0.035391    0.038215        0.029354
cx_vcm_ff                       59.445    65.012     62.66       66.614          56.045
cx_shift_ff        -6.4 to 6.4  -2.0082   -10.865 *  -4.4838     -4.5111         4.6478
preamp_gain        min 5        3.7398 *  10.21      4.3663 *    5.6877          7.1274
preamp_ua                       4.9439    16.653     8.1484      12.131          6.3274
=================  ===========  ========  =========  ==========  ==============  ==============

The input capacitance shift is now inside 6.4 fF at four crossings and 10.9 fF at ff_cold (37.4 fF
before). The preamp gain fell further at the two hot 1.08 V crossings, 3.74 at ss_hot and 4.37 at
ff_hot_low (4.62 and 4.68 before), because the new tail mirror takes its current from a long PMOS
whose current falls with the supply. The gain meets 5 at every sign-off corner (6.8, 7.1 and 5.7
at tt, slow_cold and fast_hot).

``settle`` at ff_cold now runs through: share_error_lsb 0.615 and reset_residue_lsb 0.300, both
above their 0.25 LSB. Its operating point was again found by source stepping after both gmin
stepping methods had failed.

