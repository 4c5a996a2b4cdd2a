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

The target has not been run on the present cells yet, so there are no results here. The crossing
of MIM and MOS corners is covered for the DAC balance by the sizing table (``doc/sizing.rst``),
which is a model run, not a transistor bench.
