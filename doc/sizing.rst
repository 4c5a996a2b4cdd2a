DAC sizing
==========

Two capacitors of the DAC are fixed by design rather than trimmed: the C_X trim on each comparator
node (``cxtrim_w``) and the gain-setting capacitor in parallel with reference capacitor 1
(``cg_w``). Both are parameters of the array leaf ``netlist/dac_array.spice`` and both are square
``cap_cmim`` devices, so each is given by its width. The C_X trim sets the balance between the comparator
node and the plate loads, and therefore the DNL. The gain-setting capacitor scales every step alike
and sets the full scale.

We choose both with ``scripts/size_dac.py``, which runs the charge model ``model/chain.py`` at the
three locked corners and at the two crossings of MIM and MOS corners. The model of each corner is
fed by block simulations of the cells at that corner (``model/blocks.py``).

Corners
-------

The crossings take the MOS corner, supply and temperature of a locked corner and the opposite
MIM corner, because MOS gate capacitance in C_X and the MIM capacitors move against each other.

==========  ===  ===  ===========  ===============
Corner      MOS  MIM  Supply, T    Other libraries
==========  ===  ===  ===========  ===============
tt          tt   typ  1.2 V, 25    typ
slow_cold   ss   wcs  1.08 V, -40  wcs
fast_hot    ff   bcs  1.32 V, 125  bcs
ff_cap_wcs  ff   wcs  1.32 V, 125  as fast_hot
ss_cap_bcs  ss   bcs  1.08 V, -40  as slow_cold
==========  ===  ===  ===========  ===============

Block figures
-------------

``model/blocks.py`` runs ngspice on the ``dac`` level with its three leaves (``dac_array``,
``dac_switches`` and ``dac_drivers``), ``preamp`` and ``strongarm``, and writes the figures of each corner to ``build/model/CORNER.json``:

- unit values: the 2 pF unit, the C_X trim and the gain-setting capacitor, and a fit of the MIM
  area and perimeter coefficients that the model uses to move both widths;
- plate loads to ground of the upper and lower plates of capacitors 1, 4 and 8 (4 stands for 2 to
  7), of the sampling capacitors and of the gain capacitor, from an AC run at 1 MHz with every
  switch open and both plates of the capacitor moved together, plus the extra load of a crossbar,
  a comparator-node switch and CE0 while on;
- the charge taken by XP against its own voltage (VCM +-0.3 V) and against XN (VCM +-0.3 V), with
  the preamp enabled and the DAC's comparator-node switches as loads, from slow ramps;
- the charge each switch event leaves on its plates: share, gain switch, comparator-node switch,
  CE0 and crossbar against the channel voltage (0.2 to 1.0 V), split into what the joined plates
  lose as the switch closes and what each side gets as it opens, and reset, hold, top-plate reset
  and reference charge at the voltage where they open.

The lower plates, UA8/UB8, the gain capacitor plates (UGA/UGB) and the sampling capacitor bottom
plates (BP/BN) are nets of the ``dac`` level, not ports. The AC and event decks therefore use a copy
of that level (``dac_probe``) that brings them out as extra ports, so the bench can drive and read
them. Every bench carries the whole DAC, drivers included.

In the event runs the plates under test float on 1 MOhm bench ties (100 MOhm for XP and the gain
capacitor) while the plates on the other side of their capacitors sit on bench sources. VB comes
from a bench source at VDD + VREFN, not from ``boost_pump``. When the sign-off tool runs the same
script as a command bench, it takes the model header from ``$SIGNOFF_HEADER`` and the cells from
``$SIGNOFF_NETLIST``. A failed simulation or a missing figure stops the run with an error.

The model solves the charge equations of every node at each switch event of the sequencer's table,
with the comparator node's charge from its table (Newton steps), the injected charges added per
event, and the loads of switches that stay on. Each of the 255 transitions is the threshold of the
first decision where codes c-1 and c differ, found by secant steps on that decision alone.

Choice
------

The script first scans the C_X trim from 6 to 16 um in 1 um steps at the netlist's gain
capacitor, then takes the gain-capacitor width that zeroes the gain error averaged over the
corners, and then evaluates a grid of 0.1 um trim steps (+-0.6 um) and 0.25 um gain-capacitor
steps (+-0.5 um) around both. It keeps the pairs whose gain error at the top and bottom
transitions stays within +-0.5 LSB at every corner and takes the one with the lowest worst DNL
over the five corners. Pairs within 0.002 LSB of that DNL count as equal, and among them the
smallest gain error wins. Mismatch is not part of this table.

Result
------

The table below is generated output: it is what ``scripts/size_dac.py`` printed, copied here
unchanged. ``make sizing`` ran on the cell netlists identified by the sha1 in the third line (the
``dac`` level over its array, switch and driver leaves, with the bank and crossbar NMOS gates
driven to VB and the shipped ``cxtrim_w`` = 11.4 um and ``cg_w`` = 15.3 um). It took 13 minutes of
wall time on three cores, 7 for the block figures (``python3 model/blocks.py --jobs 3 --out
build/model``) and 6 for the model sweep (``python3 scripts/size_dac.py --figures build/model
--jobs 3``).

.. code-block:: text

   Generated by scripts/size_dac.py from the charge model model/chain.py.
   block figures from build/model, taken at cxtrim_w = 11.4 um and cg_w = 15.3 um
   cell netlists (sha1 of dac, dac_array, dac_switches, dac_drivers, preamp, strongarm): 1db3bfdd6bb1
     tt          C = 8.017 pF, upper 0.22 %, lower 0.79 %, C_X at VCM 297.3 fF (3.71 %)
     slow_cold   C = 8.814 pF, upper 0.20 %, lower 0.78 %, C_X at VCM 315.5 fF (3.58 %)
     fast_hot    C = 7.220 pF, upper 0.24 %, lower 0.80 %, C_X at VCM 280.2 fF (3.88 %)
     ff_cap_wcs  C = 8.819 pF, upper 0.19 %, lower 0.78 %, C_X at VCM 321.7 fF (3.65 %)
     ss_cap_bcs  C = 7.216 pF, upper 0.24 %, lower 0.80 %, C_X at VCM 274.1 fF (3.80 %)

   first scan, cxtrim_w 6 to 16 um in 1 um at cg_w = 15.3 um: best 11 um, worst DNL 0.545 LSB
   gain error +0.40 LSB at cg_w = 15.3 um and +1.12 LSB at 17.3 um, centre 14.2 um

   DNL is the worst |DNL| in LSB, mis the missing codes, g_top and g_bot the gain error in LSB at the
   top and bottom transitions. No mismatch.

    cxtrim     cg |             tt             |         slow_cold          |          fast_hot          |         ff_cap_wcs         |         ss_cap_bcs
        um     um |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot
     10.40  13.70 | 0.620   0 +0.39 -0.39 | 0.580   0 +0.37 -0.37 | 0.625   0 +0.44 -0.44 | 0.554   0 +0.38 -0.38 | 0.656   0 +0.43 -0.43
     10.40  13.95 | 0.619   0 +0.47 -0.47 | 0.580   0 +0.45 -0.45 | 0.624   0 +0.51 -0.51 | 0.554   0 +0.46 -0.46 | 0.656   0 +0.51 -0.51
     10.40  14.20 | 0.619   0 +0.55 -0.55 | 0.580   0 +0.53 -0.53 | 0.624   0 +0.59 -0.59 | 0.554   0 +0.54 -0.54 | 0.656   0 +0.59 -0.59
     10.40  14.45 | 0.619   0 +0.63 -0.63 | 0.580   0 +0.61 -0.61 | 0.624   0 +0.67 -0.67 | 0.553   0 +0.62 -0.62 | 0.656   0 +0.67 -0.67
     10.40  14.70 | 0.619   0 +0.71 -0.71 | 0.579   0 +0.69 -0.69 | 0.624   0 +0.76 -0.76 | 0.553   0 +0.70 -0.70 | 0.656   0 +0.75 -0.75
     10.50  13.70 | 0.601   0 +0.31 -0.31 | 0.562   0 +0.29 -0.29 | 0.607   0 +0.35 -0.35 | 0.536   0 +0.29 -0.29 | 0.638   0 +0.35 -0.35
     10.50  13.95 | 0.601   0 +0.39 -0.39 | 0.562   0 +0.37 -0.36 | 0.607   0 +0.43 -0.43 | 0.536   0 +0.37 -0.37 | 0.638   0 +0.42 -0.42
     10.50  14.20 | 0.601   0 +0.47 -0.47 | 0.562   0 +0.44 -0.44 | 0.606   0 +0.51 -0.51 | 0.536   0 +0.45 -0.45 | 0.638   0 +0.50 -0.50
     10.50  14.45 | 0.601   0 +0.55 -0.55 | 0.561   0 +0.53 -0.53 | 0.606   0 +0.59 -0.59 | 0.536   0 +0.53 -0.53 | 0.638   0 +0.58 -0.58
     10.50  14.70 | 0.601   0 +0.63 -0.63 | 0.561   0 +0.61 -0.61 | 0.606   0 +0.67 -0.67 | 0.535   0 +0.61 -0.61 | 0.638   0 +0.67 -0.67
     10.60  13.70 | 0.583   0 +0.22 -0.22 | 0.544   0 +0.20 -0.20 | 0.589   0 +0.26 -0.26 | 0.518   0 +0.21 -0.21 | 0.620   0 +0.26 -0.26
     10.60  13.95 | 0.583   0 +0.30 -0.30 | 0.544   0 +0.28 -0.28 | 0.589   0 +0.34 -0.34 | 0.518   0 +0.28 -0.28 | 0.620   0 +0.34 -0.34
     10.60  14.20 | 0.583   0 +0.38 -0.38 | 0.543   0 +0.36 -0.36 | 0.588   0 +0.42 -0.42 | 0.518   0 +0.36 -0.36 | 0.620   0 +0.42 -0.42
     10.60  14.45 | 0.583   0 +0.46 -0.46 | 0.543   0 +0.44 -0.44 | 0.588   0 +0.50 -0.50 | 0.517   0 +0.44 -0.44 | 0.620   0 +0.50 -0.50
     10.60  14.70 | 0.582   0 +0.54 -0.54 | 0.543   0 +0.52 -0.52 | 0.588   0 +0.58 -0.58 | 0.517   0 +0.53 -0.53 | 0.619   0 +0.58 -0.58
     10.70  13.70 | 0.565   0 +0.13 -0.13 | 0.526   0 +0.11 -0.11 | 0.571   0 +0.18 -0.18 | 0.500   0 +0.12 -0.12 | 0.602   0 +0.17 -0.17
     10.70  13.95 | 0.565   0 +0.21 -0.21 | 0.525   0 +0.19 -0.19 | 0.571   0 +0.26 -0.26 | 0.500   0 +0.20 -0.20 | 0.602   0 +0.25 -0.25
     10.70  14.20 | 0.565   0 +0.29 -0.29 | 0.525   0 +0.27 -0.27 | 0.570   0 +0.34 -0.33 | 0.500   0 +0.28 -0.28 | 0.602   0 +0.33 -0.33
     10.70  14.45 | 0.564   0 +0.37 -0.37 | 0.525   0 +0.35 -0.35 | 0.570   0 +0.42 -0.42 | 0.499   0 +0.36 -0.36 | 0.601   0 +0.41 -0.41
     10.70  14.70 | 0.564   0 +0.45 -0.45 | 0.524   0 +0.43 -0.43 | 0.570   0 +0.50 -0.50 | 0.499   0 +0.44 -0.44 | 0.601   0 +0.49 -0.49
     10.80  13.70 | 0.547   0 +0.05 -0.05 | 0.507   0 +0.02 -0.02 | 0.553   0 +0.09 -0.09 | 0.482   0 +0.03 -0.03 | 0.584   0 +0.08 -0.08
     10.80  13.95 | 0.547   0 +0.12 -0.12 | 0.507   0 +0.10 -0.10 | 0.553   0 +0.17 -0.17 | 0.482   0 +0.11 -0.11 | 0.584   0 +0.16 -0.16
     10.80  14.20 | 0.546   0 +0.20 -0.20 | 0.507   0 +0.18 -0.18 | 0.552   0 +0.25 -0.25 | 0.481   0 +0.19 -0.19 | 0.583   0 +0.24 -0.24
     10.80  14.45 | 0.546   0 +0.28 -0.28 | 0.506   0 +0.26 -0.26 | 0.552   0 +0.33 -0.33 | 0.481   0 +0.27 -0.27 | 0.583   0 +0.32 -0.32
     10.80  14.70 | 0.546   0 +0.37 -0.37 | 0.506   0 +0.34 -0.34 | 0.552   0 +0.41 -0.41 | 0.481   0 +0.35 -0.35 | 0.583   0 +0.40 -0.40
     10.90  13.70 | 0.529   0 -0.04 +0.04 | 0.489   0 -0.06 +0.06 | 0.535   0 +0.00 -0.00 | 0.464   0 -0.06 +0.06 | 0.566   0 -0.00 +0.00
     10.90  13.95 | 0.528   0 +0.04 -0.04 | 0.488   0 +0.01 -0.01 | 0.535   0 +0.08 -0.08 | 0.463   0 +0.02 -0.02 | 0.565   0 +0.07 -0.07
     10.90  14.20 | 0.528   0 +0.12 -0.12 | 0.488   0 +0.09 -0.09 | 0.534   0 +0.16 -0.16 | 0.463   0 +0.10 -0.10 | 0.565   0 +0.15 -0.15
     10.90  14.45 | 0.528   0 +0.20 -0.20 | 0.488   0 +0.17 -0.17 | 0.534   0 +0.24 -0.24 | 0.463   0 +0.18 -0.18 | 0.565   0 +0.23 -0.23
     10.90  14.70 | 0.527   0 +0.28 -0.28 | 0.487   0 +0.26 -0.26 | 0.534   0 +0.32 -0.32 | 0.462   0 +0.26 -0.26 | 0.565   0 +0.32 -0.32
     11.00  13.70 | 0.510   0 -0.13 +0.13 | 0.470   0 -0.15 +0.15 | 0.517   0 -0.09 +0.09 | 0.445   0 -0.15 +0.15 | 0.547   0 -0.09 +0.09
     11.00  13.95 | 0.510   0 -0.05 +0.05 | 0.470   0 -0.08 +0.08 | 0.516   0 -0.01 +0.01 | 0.445   0 -0.07 +0.07 | 0.547   0 -0.01 +0.01
     11.00  14.20 | 0.510   0 +0.03 -0.03 | 0.470   0 +0.00 -0.00 | 0.516   0 +0.07 -0.07 | 0.445   0 +0.01 -0.01 | 0.547   0 +0.07 -0.07
     11.00  14.45 | 0.509   0 +0.11 -0.11 | 0.469   0 +0.08 -0.08 | 0.516   0 +0.15 -0.15 | 0.444   0 +0.09 -0.09 | 0.546   0 +0.15 -0.15
     11.00  14.70 | 0.509   0 +0.19 -0.19 | 0.469   0 +0.17 -0.17 | 0.515   0 +0.23 -0.23 | 0.444   0 +0.17 -0.17 | 0.546   0 +0.23 -0.23
     11.10  13.70 | 0.492   0 -0.22 +0.22 | 0.452   0 -0.24 +0.24 | 0.498   0 -0.17 +0.17 | 0.432   0 -0.24 +0.24 | 0.529   0 -0.18 +0.18
     11.10  13.95 | 0.491   0 -0.14 +0.14 | 0.451   0 -0.17 +0.17 | 0.498   0 -0.10 +0.10 | 0.432   0 -0.16 +0.16 | 0.529   0 -0.10 +0.10
     11.10  14.20 | 0.491   0 -0.06 +0.06 | 0.451   0 -0.09 +0.09 | 0.498   0 -0.02 +0.02 | 0.431   0 -0.08 +0.08 | 0.528   0 -0.02 +0.02
     11.10  14.45 | 0.491   0 +0.02 -0.02 | 0.451   0 -0.01 +0.01 | 0.498   0 +0.06 -0.06 | 0.431   0 +0.00 -0.00 | 0.528   0 +0.06 -0.06
     11.10  14.70 | 0.490   0 +0.10 -0.10 | 0.450   0 +0.08 -0.08 | 0.497   0 +0.14 -0.14 | 0.431   0 +0.08 -0.08 | 0.528   0 +0.14 -0.14
     11.20  13.70 | 0.473   0 -0.31 +0.31 | 0.433   0 -0.33 +0.33 | 0.480   0 -0.26 +0.26 | 0.424   0 -0.33 +0.33 | 0.510   0 -0.27 +0.27
     11.20  13.95 | 0.473   0 -0.23 +0.23 | 0.433   0 -0.26 +0.26 | 0.480   0 -0.19 +0.19 | 0.424   0 -0.25 +0.25 | 0.510   0 -0.19 +0.19
     11.20  14.20 | 0.472   0 -0.15 +0.15 | 0.432   0 -0.18 +0.18 | 0.480   0 -0.11 +0.11 | 0.424   0 -0.17 +0.17 | 0.510   0 -0.11 +0.11
     11.20  14.45 | 0.472   0 -0.07 +0.07 | 0.432   0 -0.10 +0.10 | 0.479   0 -0.03 +0.03 | 0.423   0 -0.09 +0.09 | 0.509   0 -0.03 +0.03
     11.20  14.70 | 0.472   0 +0.01 -0.01 | 0.431   0 -0.01 +0.01 | 0.479   0 +0.05 -0.05 | 0.423   0 -0.01 +0.01 | 0.509   0 +0.05 -0.05
     11.30  13.70 | 0.454   0 -0.40 +0.40 | 0.414   0 -0.42 +0.42 | 0.467   0 -0.35 +0.35 | 0.417   0 -0.42 +0.42 | 0.492   0 -0.36 +0.36
     11.30  13.95 | 0.454   0 -0.32 +0.32 | 0.414   0 -0.35 +0.35 | 0.466   0 -0.28 +0.28 | 0.416   0 -0.34 +0.34 | 0.491   0 -0.28 +0.28
     11.30  14.20 | 0.454   0 -0.24 +0.24 | 0.414   0 -0.27 +0.27 | 0.466   0 -0.20 +0.20 | 0.416   0 -0.26 +0.26 | 0.491   0 -0.20 +0.20
     11.30  14.45 | 0.453   0 -0.16 +0.16 | 0.413   0 -0.19 +0.19 | 0.466   0 -0.12 +0.12 | 0.415   0 -0.18 +0.18 | 0.491   0 -0.12 +0.12
     11.30  14.70 | 0.453   0 -0.08 +0.08 | 0.413   0 -0.11 +0.11 | 0.465   0 -0.04 +0.04 | 0.415   0 -0.10 +0.10 | 0.490   0 -0.04 +0.04
     11.40  13.70 | 0.436   0 -0.49 +0.49 | 0.407   0 -0.52 +0.52 | 0.459   0 -0.44 +0.44 | 0.409   0 -0.51 +0.51 | 0.473   0 -0.45 +0.45
     11.40  13.95 | 0.435   0 -0.41 +0.41 | 0.406   0 -0.44 +0.44 | 0.459   0 -0.37 +0.37 | 0.408   0 -0.43 +0.43 | 0.473   0 -0.37 +0.37
     11.40  14.20 | 0.435   0 -0.33 +0.33 | 0.406   0 -0.36 +0.36 | 0.458   0 -0.29 +0.29 | 0.408   0 -0.35 +0.35 | 0.472   0 -0.30 +0.30
     11.40  14.45 | 0.435   0 -0.25 +0.25 | 0.405   0 -0.28 +0.28 | 0.458   0 -0.21 +0.21 | 0.408   0 -0.27 +0.27 | 0.472   0 -0.21 +0.21
     11.40  14.70 | 0.434   0 -0.17 +0.17 | 0.405   0 -0.20 +0.20 | 0.458   0 -0.13 +0.13 | 0.407   0 -0.19 +0.19 | 0.472   0 -0.13 +0.13
     11.50  13.70 | 0.427   0 -0.58 +0.58 | 0.399   0 -0.61 +0.61 | 0.451   0 -0.54 +0.54 | 0.426   0 -0.60 +0.60 | 0.454   0 -0.54 +0.54
     11.50  13.95 | 0.427   0 -0.51 +0.51 | 0.398   0 -0.53 +0.53 | 0.451   0 -0.46 +0.46 | 0.427   0 -0.52 +0.52 | 0.454   0 -0.47 +0.47
     11.50  14.20 | 0.427   0 -0.43 +0.43 | 0.398   0 -0.45 +0.45 | 0.450   0 -0.38 +0.38 | 0.428   0 -0.44 +0.44 | 0.454   0 -0.39 +0.39
     11.50  14.45 | 0.426   0 -0.35 +0.35 | 0.398   0 -0.37 +0.37 | 0.450   0 -0.30 +0.30 | 0.429   0 -0.36 +0.36 | 0.453   0 -0.31 +0.31
     11.50  14.70 | 0.426   0 -0.26 +0.26 | 0.397   0 -0.29 +0.29 | 0.450   0 -0.22 +0.22 | 0.430   0 -0.28 +0.28 | 0.453   0 -0.22 +0.22
     11.60  13.70 | 0.419   0 -0.68 +0.68 | 0.401   0 -0.70 +0.70 | 0.443   0 -0.63 +0.63 | 0.468   0 -0.69 +0.69 | 0.440   0 -0.64 +0.64
     11.60  13.95 | 0.419   0 -0.60 +0.60 | 0.402   0 -0.62 +0.62 | 0.443   0 -0.55 +0.55 | 0.469   0 -0.62 +0.62 | 0.440   0 -0.56 +0.56
     11.60  14.20 | 0.419   0 -0.52 +0.52 | 0.403   0 -0.54 +0.54 | 0.443   0 -0.47 +0.47 | 0.470   0 -0.54 +0.54 | 0.440   0 -0.48 +0.48
     11.60  14.45 | 0.418   0 -0.44 +0.44 | 0.404   0 -0.46 +0.46 | 0.442   0 -0.39 +0.39 | 0.470   0 -0.46 +0.46 | 0.439   0 -0.40 +0.40
     11.60  14.70 | 0.418   0 -0.36 +0.36 | 0.405   0 -0.38 +0.38 | 0.442   0 -0.31 +0.31 | 0.471   0 -0.37 +0.37 | 0.439   0 -0.32 +0.32

   No candidate keeps DNL within 0.45 LSB at every corner; the best is printed.
   choice: cxtrim_w = 11.5 um, cg_w = 14.7 um, worst DNL 0.453 LSB, worst gain error 0.29 LSB
    cxtrim     cg |             tt             |         slow_cold          |          fast_hot          |         ff_cap_wcs         |         ss_cap_bcs
        um     um |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot
     11.50  14.70 | 0.426   0 -0.26 +0.26 | 0.397   0 -0.29 +0.29 | 0.450   0 -0.22 +0.22 | 0.430   0 -0.28 +0.28 | 0.453   0 -0.22 +0.22
     tt          DNL 0.426 LSB, INL 0.827 LSB, missing codes 0, gain error -0.26 LSB at the top and +0.26 LSB at the bottom
     slow_cold   DNL 0.397 LSB, INL 0.815 LSB, missing codes 0, gain error -0.29 LSB at the top and +0.29 LSB at the bottom
     fast_hot    DNL 0.450 LSB, INL 0.886 LSB, missing codes 0, gain error -0.22 LSB at the top and +0.22 LSB at the bottom
     ff_cap_wcs  DNL 0.430 LSB, INL 0.867 LSB, missing codes 0, gain error -0.28 LSB at the top and +0.28 LSB at the bottom
     ss_cap_bcs  DNL 0.453 LSB, INL 0.827 LSB, missing codes 0, gain error -0.22 LSB at the top and +0.22 LSB at the bottom

   shipped pair, the netlists' cxtrim_w = 11.4 um and cg_w = 15.3 um. The mid-scale step is
   the DNL of codes 127 and 128 on the end-point LSB, as the test-mode conversion reads it.
     tt          DNL 0.434 LSB, INL 0.856 LSB, missing codes 0, gain error +0.03 / -0.03 LSB, mid-scale step +0.292 LSB
     slow_cold   DNL 0.404 LSB, INL 0.832 LSB, missing codes 0, gain error +0.00 / -0.00 LSB, mid-scale step +0.323 LSB
     fast_hot    DNL 0.457 LSB, INL 0.899 LSB, missing codes 0, gain error +0.07 / -0.07 LSB, mid-scale step +0.325 LSB
     ff_cap_wcs  DNL 0.406 LSB, INL 0.878 LSB, missing codes 0, gain error +0.01 / -0.01 LSB, mid-scale step +0.390 LSB
     ss_cap_bcs  DNL 0.471 LSB, INL 0.876 LSB, missing codes 0, gain error +0.07 / -0.07 LSB, mid-scale step +0.241 LSB

   78 pairs at 5 corners in 338 s

The sweep's own choice is 11.5 um with a 14.7 um gain capacitor, at a worst DNL of 0.453 LSB over
the five corners. The shipped pair is at 0.434, 0.404 and 0.457 LSB at tt, slow_cold and fast_hot
in the model (0.406 and 0.471 at the crossings) with a gain error under 0.1 LSB, before any
mismatch. Its trim comes from the transistors, as the next section explains.

Model against the transistors
-----------------------------

The ``dclevels`` test-mode conversion reads the mid-scale step in transistors (``mid_scale_step``),
the DNL of codes 127 and 128 from the comparator input as PH2 rises before each strobe. The script
prints the model's figure for the same quantity at the shipped pair, on the end-point LSB so that
the gain error stays out of it as in the transistor figure. A positive figure means a first step
larger than the sum of the later ones.

=========  ===========  ====================================  ===================
Corner     Model (LSB)  Transistors, CI run of 79b2457 (LSB)  Transistors - model
=========  ===========  ====================================  ===================
tt         +0.29        -0.00                                 -0.30
slow_cold  +0.32        +0.01                                 -0.32
fast_hot   +0.33        -0.03                                 -0.35
=========  ===========  ====================================  ===================

The model puts the first step about 0.3 LSB larger than the transistors at every corner, so the
trim is taken from the transistors. Test-mode conversions at trims from 10.0 to 11.4 um (the
``test`` run of ``dclevels`` at each corner, outside sign-off, listed in ``doc/design_notes.rst``)
move the transistor step by about +0.32 LSB per um of trim and centre it at 11.4 um at every
corner, 0.1 um below the sweep's choice. The trim of 10.7 um before it came from strobe values
read 31 ns into the cycle, before a large first step had settled, which made a larger trim look
worse. The gain capacitor stays at 15.3 um, where the levels of codes 8 and 248 sit within 0.1
and 0.45 LSB of their code centres in transistors at every corner; the sweep's 14.7 um would move
the gain by about 0.2 LSB. The model chooses the trim and the gain capacitor on its own only once
it agrees with the transistors step by step at every corner.

What the table leaves out
-------------------------

The model has no capacitor mismatch, comparator offset or noise, and no hold leakage (the block run
reads 2.5 nA into each comparator node at 125 C). It assumes that every share settles fully in its
slot. The loads of the bootstrapped switches while on are not measured, because their gates follow
the channel. The reset, hold, top-plate reset and reference-charge injections are measured at the
one voltage where each opens.
