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
