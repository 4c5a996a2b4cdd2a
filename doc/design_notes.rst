Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

Upper-plate parasitics break the stack balance
----------------------------------------------

The first charge-model sweep (``model/chain.py``) used plate loads of 49 fF on the lower plate and
35 fF on the upper plate of every 4 pF reference capacitor, a guess at 8 um sharing and reset
switches on both plates. No value of C_X from 20 fF to 400 fF brought the DNL under 0.95 LSB.
The upper plate sits on the comparator node while its step is decided and then becomes a buried
node, so its load acts on two steps in a row and the one-ratio balance no longer cancels it.
With the budget of the plan (24 fF lower, 8 fF upper) the same sweep balances near C_X = 110 fF
with 0.32 LSB. The fix is to keep the upper plate light: the large sharing and reset switches are
needed on both plates, so their widths are held to the settling targets and the upper-plate
junctions are measured per corner and fed to the balance.

No operating point with the array floating
------------------------------------------

The first whole-converter run stopped at the operating point ("timestep too small" after gmin
and source stepping). With reset asserted every switch of the array is open, so most DAC plates
have no DC path at all. Adding ``rshunt`` did not help. The converter benches now start from zero
with the supply ramped over 10 ns (``uic``), which is a power-up, and the reset cycles 14 and 15
clear the array before the first conversion.

Levels off by six codes in the first whole-converter run
--------------------------------------------------------

The first ``dclevels`` run at tt read 14, 43, 75, 104, 150, 181, 213 and 242 for levels at codes 8
to 248, and 132 in test mode. The C_X trim (5 um square) and the gain-setting capacitor (10 um
square) had been sized from the plate budget of the plan, but the drawn switches put 65 fF on each
lower plate and 50 fF on each upper plate. With those plates, and the sampler's own 33 fF and
23 fF, the charge model reproduced all nine codes of the run. The same model then put C_X near
400 fF in all and the gain-setting capacitor near 370 fF, which the trim (13.8 um square) and the
gain-setting capacitor (15.6 um square) were then resized to. The plates are still far over budget,
so the model keeps DNL near 1 LSB with missing codes next to the major transitions (see the
design review, second reading).

Mid-scale codes pulled toward 127.5
-----------------------------------

With the trim at 13.8 um and the gain-setting capacitor at 15.6 um, ``dclevels`` at tt read 11, 42,
74, 105, 149, 182, 214 and 245, and 130 in test mode, although the charge model had put every
level within one code. A test-mode conversion with the comparator nodes saved showed why. Its
residues (-352.7, -165.1, -74.3, -30.1, -8.9, +1.0 and -3.6 mV before decisions 2 to 8) fit the
charge model within 1 mV rms only with about 40 % more plate load than the ``switch_res`` bench
measures (for example 80 fF on each upper plate and 65 fF on each lower plate). The saved plates
also showed every reference capacitor leaving reset about 60 mV below VCM on both plates, from the
charge of the reset switches.

The fitted model then reproduced all nine codes of that run and put the balance near C_X of
540 fF (trim 16.7 um). Whole-converter runs at tt with the trim at 16.1 to 17.0 um and the
gain-setting capacitor at 16.4 to 18.8 um chose 16.7 um and 16.4 um. These were runs of the
``dclevels`` deck on 2026-12-25 with the comparator nodes saved, read by a one-off script that is not
part of the project. Reading the last residue of each conversion against the last step gives the
level's position inside its code, and at these sizes the eight levels sit at +0.08, +0.25, +1.10, +1.31, -1.11, -1.37, +0.48 and +0.67 LSB from
their code centres. The codes are within one, but the pattern is a mid-scale step about 2.4 LSB
too large, so codes 127 and 128 are together about 4 LSB wide in transistors. It stayed between 1.1
and 1.6 LSB at levels 104 and 184 for every size tried, because the gain-setting capacitor scales
every step alike and C_X moves the first step little against the others. It is open with the plate budget and the comparator's input capacitance.


Comparator input capacitance drops with a steered preamp
---------------------------------------------------------

The ``cx`` bench shows the single-ended input capacitance of the comparator falling from 61 fF at
VCM to 40 fF with 200 mV on one input at tt, and by 17 to 21 fF at the other corners. The pair
loses its channel on the low side and its source follows the high side. Output clamps on the
preamp keep the pair out of deep triode and neutralisation cancels the gate-drain overlap, but
neither touches this part. The drop is a row of its own (``comparator_cx_shift``) and is not met.

Kit-cell sequencer stalls at power-up at slow_cold
--------------------------------------------------

The ``seqcells`` bench stopped 4.6 ns into the supply ramp at slow_cold with "timestep too small"
on CLK, while tt and fast_hot ran. CLK reached the phase generator and the clock pins of the kit
cells with no capacitance of its own. An estimated 5 fF of clock wire on CLK lets the ramp
through, and it belongs there anyway.

Sequencer timing bench counted cycles one off
---------------------------------------------

The first ``seqcells`` run at tt reported 67 late makes and 126 state errors, yet both codes were
right. The bench took the first clock edge after reset as entering cycle 13, but the sequencer
leaves reset in cycle 13 and that edge enters cycle 14. With the count corrected the same run has
no late make and no state error.

Co-simulation time reversal at slow_cold
----------------------------------------

The ``dclevels`` run at slow_cold printed "time reversal in Icarus Shim VPI" twice, both just after
a CLK edge, and sign-off voided the run. ngspice had rejected a step and backed up about 1 ps after
Icarus had already moved to the edge, and with a 1 ps Verilog time step the shim counts that as a
reversal. The sequencer now uses a 10 ps time step, which is ample at 16 MHz. The runs at tt and
slow_cold with it print no reversal, and the tt codes are unchanged.
