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
unchanged. ``make sizing`` ran on the cell netlists of commit 8d3a7bf (the ``dac`` level over its
array, switch and driver leaves), with the shipped ``cxtrim_w`` = 10.7 um and ``cg_w`` = 15.3 um,
identified by the sha1 in the third line. It took 17 minutes of wall time on two cores, 11 for the
block figures (``python3 model/blocks.py --jobs 2 --out build/model``) and 7 for the model sweep
(``python3 scripts/size_dac.py --figures build/model --jobs 2``).

The same run on the cells of commit e432f35, before the DAC was split into leaves, gave the same
table to within one unit of the last printed digit (0.001 LSB of DNL, 0.01 LSB of gain error). The unit,
plate loads and C_X at VCM are unchanged, and so are the choice and every figure of the shipped
pair. This is expected, because the split keeps the devices and the MIM loads added to the
control-delay stages touch no plate.

.. code-block:: text

   Generated by scripts/size_dac.py from the charge model model/chain.py.
   block figures from build/model, taken at cxtrim_w = 10.7 um and cg_w = 15.3 um
   cell netlists (sha1 of dac, dac_array, dac_switches, dac_drivers, preamp, strongarm): 07a4814d9c4f
     tt          C = 8.017 pF, upper 0.20 %, lower 0.78 %, C_X at VCM 274.0 fF (3.42 %)
     slow_cold   C = 8.814 pF, upper 0.18 %, lower 0.77 %, C_X at VCM 289.9 fF (3.29 %)
     fast_hot    C = 7.220 pF, upper 0.22 %, lower 0.79 %, C_X at VCM 259.2 fF (3.59 %)
     ff_cap_wcs  C = 8.819 pF, upper 0.18 %, lower 0.77 %, C_X at VCM 296.0 fF (3.36 %)
     ss_cap_bcs  C = 7.216 pF, upper 0.23 %, lower 0.79 %, C_X at VCM 253.1 fF (3.51 %)

   first scan, cxtrim_w 6 to 16 um in 1 um at cg_w = 15.3 um: best 11 um, worst DNL 0.484 LSB
   gain error +0.23 LSB at cg_w = 15.3 um and +0.95 LSB at 17.3 um, centre 14.7 um

   DNL is the worst |DNL| in LSB, mis the missing codes, g_top and g_bot the gain error in LSB at the
   top and bottom transitions. No mismatch.

    cxtrim     cg |             tt             |         slow_cold          |          fast_hot          |         ff_cap_wcs         |         ss_cap_bcs
        um     um |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot
     10.40  14.20 | 0.584   0 +0.39 -0.39 | 0.520   0 +0.34 -0.34 | 0.592   0 +0.43 -0.43 | 0.528   0 +0.40 -0.40 | 0.585   0 +0.36 -0.36
     10.40  14.45 | 0.584   0 +0.47 -0.47 | 0.520   0 +0.42 -0.42 | 0.592   0 +0.51 -0.51 | 0.527   0 +0.48 -0.48 | 0.585   0 +0.44 -0.44
     10.40  14.70 | 0.584   0 +0.55 -0.55 | 0.520   0 +0.50 -0.50 | 0.592   0 +0.59 -0.59 | 0.527   0 +0.56 -0.56 | 0.585   0 +0.52 -0.52
     10.40  14.95 | 0.583   0 +0.64 -0.64 | 0.519   0 +0.59 -0.59 | 0.592   0 +0.68 -0.68 | 0.527   0 +0.65 -0.65 | 0.584   0 +0.61 -0.61
     10.40  15.20 | 0.583   0 +0.72 -0.72 | 0.519   0 +0.67 -0.67 | 0.591   0 +0.76 -0.76 | 0.526   0 +0.73 -0.73 | 0.584   0 +0.69 -0.69
     10.50  14.20 | 0.566   0 +0.31 -0.31 | 0.502   0 +0.25 -0.25 | 0.575   0 +0.35 -0.35 | 0.510   0 +0.32 -0.32 | 0.567   0 +0.27 -0.27
     10.50  14.45 | 0.566   0 +0.39 -0.39 | 0.502   0 +0.34 -0.34 | 0.574   0 +0.43 -0.43 | 0.510   0 +0.40 -0.40 | 0.567   0 +0.36 -0.36
     10.50  14.70 | 0.566   0 +0.47 -0.47 | 0.502   0 +0.42 -0.42 | 0.574   0 +0.51 -0.51 | 0.509   0 +0.48 -0.48 | 0.567   0 +0.44 -0.44
     10.50  14.95 | 0.565   0 +0.55 -0.55 | 0.501   0 +0.50 -0.50 | 0.574   0 +0.59 -0.59 | 0.509   0 +0.56 -0.56 | 0.566   0 +0.52 -0.52
     10.50  15.20 | 0.565   0 +0.64 -0.64 | 0.501   0 +0.59 -0.58 | 0.573   0 +0.68 -0.68 | 0.509   0 +0.65 -0.65 | 0.566   0 +0.61 -0.61
     10.60  14.20 | 0.548   0 +0.22 -0.22 | 0.484   0 +0.17 -0.17 | 0.557   0 +0.26 -0.26 | 0.492   0 +0.23 -0.23 | 0.549   0 +0.19 -0.19
     10.60  14.45 | 0.548   0 +0.30 -0.30 | 0.484   0 +0.25 -0.25 | 0.557   0 +0.34 -0.34 | 0.492   0 +0.31 -0.31 | 0.549   0 +0.27 -0.27
     10.60  14.70 | 0.548   0 +0.38 -0.38 | 0.484   0 +0.33 -0.33 | 0.556   0 +0.42 -0.42 | 0.491   0 +0.39 -0.39 | 0.549   0 +0.35 -0.35
     10.60  14.95 | 0.547   0 +0.47 -0.47 | 0.483   0 +0.41 -0.41 | 0.556   0 +0.51 -0.51 | 0.491   0 +0.48 -0.48 | 0.548   0 +0.43 -0.43
     10.60  15.20 | 0.547   0 +0.55 -0.55 | 0.483   0 +0.50 -0.50 | 0.556   0 +0.59 -0.59 | 0.491   0 +0.56 -0.56 | 0.548   0 +0.52 -0.52
     10.70  14.20 | 0.530   0 +0.13 -0.13 | 0.466   0 +0.08 -0.08 | 0.539   0 +0.17 -0.17 | 0.474   0 +0.14 -0.14 | 0.531   0 +0.10 -0.10
     10.70  14.45 | 0.530   0 +0.21 -0.21 | 0.466   0 +0.16 -0.16 | 0.539   0 +0.26 -0.26 | 0.474   0 +0.22 -0.22 | 0.531   0 +0.18 -0.18
     10.70  14.70 | 0.529   0 +0.30 -0.30 | 0.465   0 +0.24 -0.24 | 0.538   0 +0.34 -0.34 | 0.473   0 +0.30 -0.30 | 0.531   0 +0.26 -0.26
     10.70  14.95 | 0.529   0 +0.38 -0.38 | 0.465   0 +0.33 -0.33 | 0.538   0 +0.42 -0.42 | 0.473   0 +0.39 -0.39 | 0.530   0 +0.35 -0.35
     10.70  15.20 | 0.529   0 +0.46 -0.46 | 0.465   0 +0.41 -0.41 | 0.538   0 +0.50 -0.50 | 0.472   0 +0.47 -0.47 | 0.530   0 +0.43 -0.43
     10.80  14.20 | 0.512   0 +0.05 -0.05 | 0.448   0 -0.01 +0.01 | 0.521   0 +0.09 -0.09 | 0.456   0 +0.05 -0.05 | 0.513   0 +0.02 -0.02
     10.80  14.45 | 0.511   0 +0.13 -0.13 | 0.447   0 +0.07 -0.07 | 0.521   0 +0.17 -0.17 | 0.455   0 +0.14 -0.14 | 0.513   0 +0.10 -0.10
     10.80  14.70 | 0.511   0 +0.21 -0.21 | 0.447   0 +0.16 -0.15 | 0.520   0 +0.25 -0.25 | 0.455   0 +0.22 -0.22 | 0.513   0 +0.18 -0.18
     10.80  14.95 | 0.511   0 +0.29 -0.29 | 0.447   0 +0.24 -0.24 | 0.520   0 +0.33 -0.33 | 0.455   0 +0.30 -0.30 | 0.512   0 +0.26 -0.26
     10.80  15.20 | 0.511   0 +0.38 -0.38 | 0.446   0 +0.32 -0.32 | 0.520   0 +0.42 -0.42 | 0.454   0 +0.38 -0.38 | 0.512   0 +0.34 -0.34
     10.90  14.20 | 0.494   0 -0.04 +0.04 | 0.429   0 -0.10 +0.10 | 0.503   0 +0.00 -0.00 | 0.438   0 -0.03 +0.03 | 0.495   0 -0.07 +0.07
     10.90  14.45 | 0.493   0 +0.04 -0.04 | 0.429   0 -0.02 +0.02 | 0.503   0 +0.08 -0.08 | 0.437   0 +0.05 -0.05 | 0.495   0 +0.01 -0.01
     10.90  14.70 | 0.493   0 +0.12 -0.12 | 0.429   0 +0.07 -0.07 | 0.502   0 +0.16 -0.16 | 0.437   0 +0.13 -0.13 | 0.494   0 +0.09 -0.09
     10.90  14.95 | 0.493   0 +0.20 -0.20 | 0.428   0 +0.15 -0.15 | 0.502   0 +0.25 -0.25 | 0.436   0 +0.21 -0.21 | 0.494   0 +0.17 -0.17
     10.90  15.20 | 0.492   0 +0.29 -0.29 | 0.428   0 +0.23 -0.23 | 0.502   0 +0.33 -0.33 | 0.436   0 +0.30 -0.30 | 0.494   0 +0.26 -0.26
     11.00  14.20 | 0.475   0 -0.13 +0.13 | 0.411   0 -0.18 +0.18 | 0.485   0 -0.09 +0.09 | 0.428   0 -0.12 +0.12 | 0.477   0 -0.16 +0.16
     11.00  14.45 | 0.475   0 -0.05 +0.05 | 0.411   0 -0.10 +0.10 | 0.485   0 -0.01 +0.01 | 0.427   0 -0.04 +0.04 | 0.476   0 -0.08 +0.08
     11.00  14.70 | 0.475   0 +0.03 -0.03 | 0.410   0 -0.02 +0.02 | 0.484   0 +0.07 -0.07 | 0.427   0 +0.04 -0.04 | 0.476   0 +0.00 -0.00
     11.00  14.95 | 0.474   0 +0.11 -0.11 | 0.410   0 +0.06 -0.06 | 0.484   0 +0.16 -0.16 | 0.427   0 +0.12 -0.12 | 0.476   0 +0.08 -0.08
     11.00  15.20 | 0.474   0 +0.20 -0.20 | 0.410   0 +0.14 -0.14 | 0.484   0 +0.24 -0.24 | 0.426   0 +0.21 -0.21 | 0.475   0 +0.17 -0.17
     11.10  14.20 | 0.457   0 -0.22 +0.22 | 0.401   0 -0.27 +0.27 | 0.467   0 -0.18 +0.18 | 0.420   0 -0.21 +0.21 | 0.458   0 -0.25 +0.25
     11.10  14.45 | 0.456   0 -0.14 +0.14 | 0.401   0 -0.19 +0.19 | 0.467   0 -0.10 +0.10 | 0.420   0 -0.13 +0.13 | 0.458   0 -0.17 +0.17
     11.10  14.70 | 0.456   0 -0.06 +0.06 | 0.401   0 -0.11 +0.11 | 0.466   0 -0.01 +0.01 | 0.419   0 -0.05 +0.05 | 0.458   0 -0.09 +0.09
     11.10  14.95 | 0.456   0 +0.02 -0.02 | 0.400   0 -0.03 +0.03 | 0.466   0 +0.07 -0.07 | 0.419   0 +0.03 -0.03 | 0.457   0 -0.01 +0.01
     11.10  15.20 | 0.455   0 +0.11 -0.11 | 0.400   0 +0.05 -0.05 | 0.466   0 +0.15 -0.15 | 0.418   0 +0.12 -0.12 | 0.457   0 +0.08 -0.08
     11.20  14.20 | 0.438   0 -0.31 +0.31 | 0.394   0 -0.36 +0.36 | 0.459   0 -0.27 +0.27 | 0.412   0 -0.30 +0.30 | 0.440   0 -0.34 +0.34
     11.20  14.45 | 0.438   0 -0.23 +0.23 | 0.393   0 -0.28 +0.28 | 0.459   0 -0.19 +0.19 | 0.412   0 -0.22 +0.22 | 0.440   0 -0.26 +0.26
     11.20  14.70 | 0.438   0 -0.15 +0.15 | 0.393   0 -0.20 +0.20 | 0.459   0 -0.10 +0.10 | 0.412   0 -0.14 +0.14 | 0.439   0 -0.18 +0.18
     11.20  14.95 | 0.437   0 -0.07 +0.07 | 0.392   0 -0.12 +0.12 | 0.458   0 -0.02 +0.02 | 0.411   0 -0.06 +0.06 | 0.439   0 -0.09 +0.09
     11.20  15.20 | 0.437   0 +0.02 -0.02 | 0.392   0 -0.04 +0.04 | 0.458   0 +0.06 -0.06 | 0.411   0 +0.03 -0.03 | 0.439   0 -0.01 +0.01
     11.30  14.20 | 0.427   0 -0.40 +0.40 | 0.386   0 -0.46 +0.46 | 0.452   0 -0.36 +0.36 | 0.405   0 -0.39 +0.39 | 0.430   0 -0.43 +0.43
     11.30  14.45 | 0.427   0 -0.32 +0.32 | 0.385   0 -0.38 +0.38 | 0.451   0 -0.28 +0.28 | 0.404   0 -0.31 +0.31 | 0.430   0 -0.35 +0.35
     11.30  14.70 | 0.426   0 -0.24 +0.24 | 0.385   0 -0.29 +0.29 | 0.451   0 -0.19 +0.19 | 0.404   0 -0.23 +0.23 | 0.429   0 -0.27 +0.27
     11.30  14.95 | 0.426   0 -0.16 +0.16 | 0.385   0 -0.21 +0.21 | 0.451   0 -0.11 +0.11 | 0.403   0 -0.15 +0.15 | 0.429   0 -0.18 +0.18
     11.30  15.20 | 0.425   0 -0.07 +0.07 | 0.386   0 -0.13 +0.13 | 0.450   0 -0.03 +0.03 | 0.403   0 -0.06 +0.06 | 0.428   0 -0.10 +0.10
     11.40  14.20 | 0.419   0 -0.49 +0.49 | 0.423   0 -0.55 +0.55 | 0.444   0 -0.45 +0.45 | 0.439   0 -0.48 +0.48 | 0.422   0 -0.52 +0.52
     11.40  14.45 | 0.419   0 -0.41 +0.41 | 0.424   0 -0.47 +0.47 | 0.444   0 -0.37 +0.37 | 0.439   0 -0.40 +0.40 | 0.422   0 -0.44 +0.44
     11.40  14.70 | 0.418   0 -0.33 +0.33 | 0.425   0 -0.38 +0.38 | 0.443   0 -0.28 +0.28 | 0.440   0 -0.32 +0.32 | 0.421   0 -0.36 +0.36
     11.40  14.95 | 0.418   0 -0.25 +0.25 | 0.426   0 -0.30 +0.30 | 0.443   0 -0.20 +0.20 | 0.441   0 -0.24 +0.24 | 0.421   0 -0.28 +0.28
     11.40  15.20 | 0.418   0 -0.16 +0.16 | 0.427   0 -0.22 +0.22 | 0.443   0 -0.12 +0.12 | 0.442   0 -0.15 +0.15 | 0.421   0 -0.19 +0.19
     11.50  14.20 | 0.411   0 -0.58 +0.58 | 0.465   0 -0.64 +0.64 | 0.436   0 -0.54 +0.54 | 0.480   0 -0.58 +0.58 | 0.415   0 -0.61 +0.61
     11.50  14.45 | 0.411   0 -0.50 +0.50 | 0.466   0 -0.56 +0.56 | 0.436   0 -0.46 +0.46 | 0.481   0 -0.49 +0.49 | 0.414   0 -0.53 +0.53
     11.50  14.70 | 0.411   0 -0.42 +0.42 | 0.467   0 -0.48 +0.48 | 0.436   0 -0.38 +0.38 | 0.482   0 -0.41 +0.41 | 0.414   0 -0.45 +0.45
     11.50  14.95 | 0.410   0 -0.34 +0.34 | 0.468   0 -0.39 +0.39 | 0.435   0 -0.29 +0.29 | 0.483   0 -0.33 +0.33 | 0.413   0 -0.37 +0.37
     11.50  15.20 | 0.410   0 -0.25 +0.25 | 0.469   0 -0.31 +0.31 | 0.435   0 -0.21 +0.21 | 0.484   0 -0.25 +0.25 | 0.413   0 -0.28 +0.28
     11.60  14.20 | 0.439   0 -0.68 +0.68 | 0.507   0 -0.73 +0.73 | 0.468   0 -0.63 +0.63 | 0.521   0 -0.67 +0.67 | 0.446   0 -0.70 +0.70
     11.60  14.45 | 0.440   0 -0.60 +0.59 | 0.508   0 -0.65 +0.65 | 0.469   0 -0.55 +0.55 | 0.522   0 -0.59 +0.59 | 0.447   0 -0.62 +0.62
     11.60  14.70 | 0.441   0 -0.51 +0.51 | 0.509   0 -0.57 +0.57 | 0.470   0 -0.47 +0.47 | 0.523   0 -0.51 +0.51 | 0.448   0 -0.54 +0.54
     11.60  14.95 | 0.442   0 -0.43 +0.43 | 0.510   0 -0.49 +0.49 | 0.471   0 -0.38 +0.38 | 0.524   0 -0.42 +0.42 | 0.449   0 -0.46 +0.46
     11.60  15.20 | 0.443   0 -0.35 +0.35 | 0.511   0 -0.40 +0.40 | 0.472   0 -0.30 +0.30 | 0.525   0 -0.34 +0.34 | 0.450   0 -0.37 +0.37

   choice: cxtrim_w = 11.4 um, cg_w = 15.2 um, worst DNL 0.443 LSB, worst gain error 0.22 LSB
    cxtrim     cg |             tt             |         slow_cold          |          fast_hot          |         ff_cap_wcs         |         ss_cap_bcs
        um     um |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot     |   dnl mis g_top g_bot
     11.40  15.20 | 0.418   0 -0.16 +0.16 | 0.427   0 -0.22 +0.22 | 0.443   0 -0.12 +0.12 | 0.442   0 -0.15 +0.15 | 0.421   0 -0.19 +0.19
     tt          DNL 0.418 LSB, INL 0.854 LSB, missing codes 0, gain error -0.16 LSB at the top and +0.16 LSB at the bottom
     slow_cold   DNL 0.427 LSB, INL 0.851 LSB, missing codes 0, gain error -0.22 LSB at the top and +0.22 LSB at the bottom
     fast_hot    DNL 0.443 LSB, INL 0.910 LSB, missing codes 0, gain error -0.12 LSB at the top and +0.12 LSB at the bottom
     ff_cap_wcs  DNL 0.442 LSB, INL 0.888 LSB, missing codes 0, gain error -0.15 LSB at the top and +0.15 LSB at the bottom
     ss_cap_bcs  DNL 0.421 LSB, INL 0.863 LSB, missing codes 0, gain error -0.19 LSB at the top and +0.19 LSB at the bottom

   shipped pair, the netlists' cxtrim_w = 10.7 um and cg_w = 15.3 um. The mid-scale step is
   the DNL of codes 127 and 128 on the end-point LSB, as the test-mode conversion reads it.
     tt          DNL 0.529 LSB, INL 0.898 LSB, missing codes 0, gain error +0.50 / -0.50 LSB, mid-scale step +0.071 LSB
     slow_cold   DNL 0.465 LSB, INL 0.867 LSB, missing codes 0, gain error +0.44 / -0.44 LSB, mid-scale step +0.137 LSB
     fast_hot    DNL 0.538 LSB, INL 0.939 LSB, missing codes 0, gain error +0.54 / -0.54 LSB, mid-scale step +0.103 LSB
     ff_cap_wcs  DNL 0.472 LSB, INL 0.893 LSB, missing codes 0, gain error +0.51 / -0.51 LSB, mid-scale step +0.153 LSB
     ss_cap_bcs  DNL 0.530 LSB, INL 0.907 LSB, missing codes 0, gain error +0.47 / -0.47 LSB, mid-scale step +0.079 LSB

   78 pairs at 5 corners in 396 s

The sweep's own choice is 11.4 um with a 15.2 um gain capacitor, at a worst DNL of 0.443 LSB over
the five corners. The shipped pair is at 0.529, 0.465 and 0.538 LSB at tt, slow_cold and fast_hot
in the model, over 0.5 LSB at tt and fast_hot before any mismatch. We do not take the model's
choice yet, for the reason in the next section.

Model against the transistors
-----------------------------

The ``dclevels`` test-mode conversion reads the mid-scale step in transistors (``mid_scale_step``),
the DNL of codes 127 and 128 from the comparator input before each strobe. The script prints the
model's figure for the same quantity at the shipped pair, on the end-point LSB so that the gain
error stays out of it as in the transistor figure. A positive figure means a first step larger
than the sum of the later ones.

==========  =====================  ====================================  =======================
Corner      Model (LSB)            Transistors, CI run of ca3f5bf (LSB)  Transistors - model
==========  =====================  ====================================  =======================
tt          +0.07                  -0.19                                 -0.26
slow_cold   +0.14                  -0.12                                 -0.26
fast_hot    +0.10                  -0.21                                 -0.31
==========  =====================  ====================================  =======================

The two now differ by about the same amount at every corner, where at 11.3 um they differed by up
to 0.35 LSB with opposite signs at tt and fast_hot. Still, the model puts the first step too large
and the transistors too small, so a trim chosen by the model would be off by 0.8 to 1 um. At
-0.32 LSB per um of trim, which the transistor runs showed between 10.7 and 10.9 um, 11.4 um would
take the transistor step to about -0.4 LSB at tt and fast_hot. The trim therefore stays at the
10.7 um that the transistor runs chose, and the model chooses the trim and the gain capacitor only
once it agrees with the transistors step by step at every corner.

The 10.7 um trim came from single test-mode conversions at tt and fast_hot, made outside sign-off
with the sign-off tool's corner headers. At the model's earlier choice of 11.3 um they read -0.02
LSB at tt and +0.56 at fast_hot, over the row's 0.5 LSB, and at 10.7 um -0.19 and +0.40 LSB. The
transistor figures in the table above are from the sign-off runs on the present cells.

What the table leaves out
-------------------------

The model has no capacitor mismatch, comparator offset or noise, and no hold leakage (the block run
reads 2.5 nA into each comparator node at 125 C). It assumes that every share settles fully in its
slot. The loads of the bootstrapped switches while on are not measured, because their gates follow
the channel. The reset, hold, top-plate reset and reference-charge injections are measured at the
one voltage where each opens.
