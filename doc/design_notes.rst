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
--------------------------------------------------------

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

Boost rail sags when the reset switches close
---------------------------------------------

The first ``boost_pump`` had a 4 pF reservoir. In ``settle`` at slow_cold (schematic,
``signoff sim signoff/adc.toml settle --corner slow_cold``) VB fell from 1.26 V to 1.10 V when every
RST and HL gate closed in cycle 14, because those gates take about 0.8 pC from the rail at once.
With the gates 0.18 V lower every bootstrapped switch lost a third of its drive, capacitor 1 charged
to only 97.8 % of its reference and the first share was 2.5 LSB off. The reservoir is now 16 pF. A
larger reservoir takes longer to pump up from zero, so RST_N must now stay low for eight clock
cycles after power-up (a requirement in the port table). With both, VB stays above 1.21 V at
slow_cold.

Share switches weak near 1.0 V at slow_cold
-------------------------------------------

The share and gain-capacitor switches first had a boost of VDD - 0.4 V that followed the plate of
capacitor k + 1. On the A side the channel sits near 0.8 to 1.0 V, where the body effect lifts the
threshold, and at slow_cold the switch hardly conducted. ``settle`` at slow_cold showed the gain
capacitor 35 mV short at the end of cycle 0 and the first share 12.5 mV apart after two cycles
(45 LSB on the first share of side A). The boost is now a full VDD, taken from the terminal that is
never the higher one while the switch is on: capacitor k + 1 on the A side, which starts each share
at VCM, and capacitor k on the B side, which is below VCM. A gate at that terminal plus VDD stays
within VDD of both terminals. The boost capacitor no longer needs the rail at all. The first share
then settles to 0.03 LSB at slow_cold.

Reference charge and reset too short
------------------------------------

With the charge of capacitor 1 in cycle 0 alone, ``settle`` at slow_cold left it 1.7 % short, and
with the upper-plate reset in cycles 14 and 15 through 2 um switches the residue was 0.5 LSB.
Capacitor 1 and the gain-setting capacitor need no reset, since the references set their voltage,
so they now charge over cycles 14, 15 and 0 and lose their reset switches, which also takes a
4 um junction off the heaviest upper plate. The other upper plates reset over the same three
cycles through 4 um switches. The same run then gave a charge error under 0.001 % and a reset
residue of 0.16 LSB.

Timestep too small in the DAC benches
-------------------------------------

The first ``settle`` runs of the new ladder stopped with "timestep too small", first on CLK, which
had no capacitance of its own in that bench, then on the phase generator when a share switch turned
on. The inner nodes of the bootstrapped switches (the start-up node of the pass PMOS, the cascode
node of the gate pull-down) and of the level shifters had no capacitance either. Estimated wiring
of 0.5 to 1 fF on each, and 5 fF of clock wire in the bench, let the runs through.

Switch resistance transients read their times in the wrong plot
---------------------------------------------------------------

The ``switch_res`` deck computes its transient times in the plot that holds its results, but ran
the second and third transients while the first transient's plot was current, so ngspice found no
stop time ("TSTOP is invalid") and the bench failed. The deck now returns to the results plot before
each transient.

Yosys merges the hold registers of capacitors 7 and 8
-----------------------------------------------------

The lower plates of capacitors 7 and 8 are held over exactly the same cycles, and Yosys merged their
break and make registers, which left the kit-cell timing bench looking for a register that did not
exist. The sequencer now drives HL8 from the HL7 register by design.

Whole-converter bench over its time limit
-----------------------------------------

The first ``dclevels`` on the new cells held eight levels, two test-mode conversions and the
mid-conversion reset in one 11 us run. The DAC cells cost about 4.4 CPU minutes per simulated
microsecond at tt, so that run would have taken close to 50 minutes. Split into three runs of four
conversions side by side, each still passed the 20-minute limit and was stopped. ``dclevels`` is
now a command bench of six runs, five of two conversions and the test-mode run of one. Only the first starts from power-up with
the eight-cycle power-on reset; the other five start with the boost rail's reservoir charged and a
short reset. In the CI run on a clean clone those five read their first conversion wrong at
slow_cold (72 as 0, 150 as 192, 216 as 255, the second conversions right). We first put this down
to the empty pump capacitors, but the cause was the rail's initial condition, which never took
(see "An initial condition on a MIM terminal is lost"). A version that starts every run from
power-up takes about 12 CPU minutes a run, and on a machine shared with a CI run it hit the
time-out before finishing, so the short start stays, now with the rail really charged.

Relative tolerance 1e-3 stops the converter
-------------------------------------------

To save CPU time we ran the power bench's whole-converter run at tt with reltol 1e-3 as well as
1e-4. At 1e-3 it stopped on "timestep too small" 1.17 us into the run, so the converter benches
keep 1e-4. The kit-cell sequencer alone ran at 1e-3 in 474 s against 933 s at 1e-4 (both with other
runs sharing the machine), with 44.7 against 46.7 uW of supply power and the same code, and the
``seqcells`` bench moved its least break-to-make time from 5.95 to 5.78 ns. Both kit-cell benches
now set reltol 1e-3 in their own decks.

Offset bench stopped at the strobe
----------------------------------

With the boost pump in the offset bench, the first run at tt stopped on "timestep too small" at
VCM just after the strobe. The bench's VCM and VREFN sources had only their 5 Ohm source
resistance. 100 pF of bench decoupling on each, as a reference would have, lets the run through.

An initial condition on a MIM terminal is lost
----------------------------------------------

The short-start ``dclevels`` runs set the boost rail to VDD + VREFN with ``.ic v(xdut.vb)``, but
VB read 5 mV after the first time step and then charged from the pump over about 300 ns. The
kit's ``cap_cmim`` puts 55 mOhm in series with its capacitance, and with ``uic`` the inner node
starts at zero, so the series resistor pulls the terminal down at once. This, not the pump
capacitors, is why the first conversion of those runs read wrong at slow_cold (72 as 0): the
first step moved XN - XP by 0.15 V instead of about 0.37 V. The runs now also set the inner node
(``.1``) of every reservoir and pump unit, and the same run then read 71 for 72 at slow_cold with
the rail at 1.28 V from the first step. The power bench's converter run starts the same way. A
bench that starts from an operating point is not affected, because the operating point holds the
terminal and the inner node follows it.

Delay stage in the boost pump overstressed the bottom-plate driver
------------------------------------------------------------------

The events bench read 1.60 V gate-drain at fast_hot on the pump's bottom-plate drivers. The
0.5 um delay stage of each phase buffer coupled the fast edge at its input through its large
gate-drain capacitance and lifted its output 0.28 V past the rail. Three minimum inverters now give
about the same delay (0.19 ns against 0.21 ns to PH1D at fast_hot) without that overshoot.

Level shifters released both sides at once
------------------------------------------

The VREFN..VB level shifters of TOP, RST and HL1 to HL8 took their two inputs from plain
inverters, so both input NMOS were off for a moment at each edge. Their turn-off charge and the
gate charge of the cross-coupled PMOS then pulled a latch node up to 0.2 V below VREFN, and the
first output inverter saw 1.50 V at fast_hot. The inputs now come from cross-coupled NAND gates
that fall slowly and only after the other input has risen, and those devices stay below 1.37 V.

Share-switch boost pulled its light terminal below VSS
------------------------------------------------------

At turn-on the 0.5/0.13 um pass PMOS of the share-switch bootstrap took the switch's gate charge
from the floating boost capacitor so fast that the light terminal went 0.24 V below VSS, and two
devices saw 1.57 V at fast_hot. A 0.3/0.3 um pass PMOS lets the recharge device hold its node
while the gate rises. The devices stay at 1.39 V and the switch gate reaches 90 % about 1 ns later
at fast_hot.

Oxide row level with its limit
------------------------------

After the three fixes above the events bench reads 1.405 V at fast_hot against the row's 1.32 V.
That limit equals the fast_hot supply, and the pump's VDD-domain logic, its bottom-plate switches
and the full-VDD bootstrap devices sit at exactly VDD in steady state, so every edge adds a few
mV of gate-drain coupling above the limit. No resizing makes the row pass. It needs the pump's
logic in a VREFN..VDD domain with a new drive for the bottom-plate switches, and a share boost
below VDD, which works against the share switch's resistance at slow_cold. The row stays open.

Phase generator stalls without wiring on its inner nodes
--------------------------------------------------------

The ``settle`` run at tt stopped on "timestep too small" on the phase generator's CLKB, 2.8 ns
after a rising CLK edge as PH2 starts to fall, and the kit-cell ``seqcells`` run stopped on CLK in
the same way. The inner nodes of ``phase_gen`` had only device capacitance. Each now carries 1 fF
of estimated wiring, and ``settle`` at tt then ran through.

Kit-cell sequencer stalls in the supply ramp
--------------------------------------------

With the supply ramped from zero under ``uic``, every cell of the kit-cell sequencer wakes near
its threshold within one 2 ns step, and Newton then failed even at 1e-21 s steps. The ``seqcells``
run now starts from the operating point with reset held low, which sets every flip-flop, and KLU
finds that operating point at slow_cold in seconds. Power-up is covered by the converter benches.

Yosys merges the RST and CHG registers
--------------------------------------

RST and CHG are on over the same cycles, so Yosys keeps one pair of registers for both and drops
the other, as it did for HL7 and HL8. The ``seqcells`` timing loop then looked up registers that do
not exist and counted ten lost edges. It now skips the merged register.

Settle bench missed its own early stop
--------------------------------------

The check for a transient that stopped early ran after ``linearize`` and never fired, so a run
that stopped at 65 ns still printed figures, including a share error of zero. It now reads the
last raw time point.

Offset bench failed its operating point at slow_cold
----------------------------------------------------

Every offset trial at slow_cold stopped before its first time point, and the bisection, reading no
decision, ran to the end of its range. Those were the samples "without a threshold". The deck
solved its start with the strongarm evaluating and nothing to choose its state, and the phase
generator and pump logic started from a zero guess. It now holds the strongarm and the SR latch
on a decision with ``.ic`` and gives the logic nodes of the phase generator and the pump their
levels with ``.nodeset``.

Offset bench stopped as PH1 fell at fast_hot
--------------------------------------------

One trial in five at fast_hot stopped on "timestep too small", reported at VCM, 2.7 ns after the
falling clock edge. A 0.5 ns step ran into the PH1 edge there and Newton never recovered, with or
without the 100 pF on VCM. The deck now holds the step to 0.25 ns, and all 60 runs complete with
the same figures at tt and slow_cold as before.

Kit-cell sequencer stalls at CLK edges at slow_cold
---------------------------------------------------

Even from its operating point the ``seqcells`` run at slow_cold stopped on "timestep too small" at
a CLK edge, at a different edge each time (between 50 ns and 1.5 us), and the node named was CLK or
RST_N, the two inputs that the bench drove through a series resistor. Larger clock wiring, slower
clock edges, a higher gmin, looser absolute tolerances, forty Newton iterations per step and
trapezoidal integration each moved the stop but none removed it. With the inputs taken straight
from the bench sources and forty Newton iterations per step, the whole run at slow_cold went
through with the right codes.

Faster integration stops the converter at sequencer events
----------------------------------------------------------

The converter benches cost about 5 CPU minutes per simulated microsecond with gear and
``xtrtol=2``, and ``dclevels`` alone takes half of the CI run. On the power bench's converter
run, trapezoidal integration was 1.3 times faster, and with ``xtrtol=7`` 1.4 times faster, for
the same code and 0.5 % more power, and the test-mode conversion gave the same mid-scale step.
But the ``dclevels`` test-mode run with trapezoidal integration and ``xtrtol=7`` stopped on
"timestep too small" (cause unrecorded) at a sequencer event at tt and at fast_hot, and a larger
co-simulation output delay made it stop earlier. reltol 3e-4 and chgtol 1e-13 with gear stopped
the same way. The converter benches keep gear and ``xtrtol=2``. Trapezoidal integration on the
kit-cell ``seqcells`` run gave late and early makes and state errors at tt that gear does not
show, so the kit-cell benches keep gear too.

reltol 1e-3 and KLU on the converter
------------------------------------

We measured reltol 1e-3 against 1e-4 on the ``dclevels`` test-mode run at tt (one conversion, 1.12
us of converter time, decks typed out by ``benches/dclevels.py`` at commit e310baf and run two at a
time on an otherwise idle machine). At 1e-4 it took 336 s of CPU, at 1e-3 182 s. Both read code 128,
and the mid-scale step error moved from -0.194 to -0.186 LSB. All 18 ``dclevels`` runs of the three
corners were then started at 1e-3, and three of them stopped on "timestep too small" (cause
unrecorded) within the first 270 ns: the reset run at fast_hot at 138 ns, and the second level run
and the reset run at tt at 200 ns and 263 ns. Each stop lies 2.7 to 3.3 ns after a rising clock
edge, where PH1 rises and the sequencer makes its switches. The co-simulated sequencer cannot step
back when ngspice rejects a time point, which fits a stop that comes with larger steps. KLU on the
same run at 1e-3 saved 8 % of the CPU and read code 0 with the same comparator-node voltages, so it
is not used either.

ngspice's accounting over the first 450 ns of that run shows where the time goes: 89 % is spent
loading the 870 PSP devices, 31 % of the time points are rejected, and an accepted point takes five
Newton iterations. Most accepted points sit in the 7 ns after each rising and each falling clock
edge, 6 to 10 ps apart, while the DAC switches and the comparator regenerates. The converter benches
keep reltol 1e-4, gear and ``xtrtol=2``, and the CI time stays open.

Phase generator delay nodes swing past the rails
------------------------------------------------

The offset bench's runs showed the first PH1 delay node of ``phase_gen`` at -0.51 V and the next at
1.51 V at fast_hot. The delay stages were inverters with 2.2 um channels loaded only by the next
stage's gates, so the gate-drain charge of their own long channels was a third of the node's
capacitance, and a fast edge on the input kicked the slow output up to 0.45 V past either rail
before the inverter could pull it back (a copy of the ``phase`` deck that printed the extremes of
the four delay nodes: -0.46 to 1.75 V at fast_hot, -0.39 to 1.55 V at tt). That forward-biases a
drain junction and puts 1.75 V on the next stage's gate. Stacking four 0.55 um devices for each 2.2
um one only brought it to -0.29 to 1.62 V. The fix loads each delay node with a 5 um square MIM and
shortens the channels to 0.65 um, so the MIM sets the delay and the channel charge is a tenth of the
node. The ``phase`` bench now prints the worst excursion of the delay nodes past either rail, held
by a row of our own at 0.1 V: 0.045 V at fast_hot. The gaps are 2.68, 3.77 and 2.32 ns at tt,
slow_cold and fast_hot (2.67, 3.00 and 2.96 before), because the MIM's corner adds to the devices'
own. With the new phase generator the kit-cell ``seqcells`` runs count no control rising before PH1
crosses half the supply at any corner (one at fast_hot before), and the least break-to-make time is
5.5, 8.0 and 4.6 ns at tt, slow_cold and fast_hot (CI run of commit 8a0ef33). The kit-cell half of
``power`` at tt, however, stopped on "timestep too small" at PH1 on the third CLK edge in that CI
run. A copy of its deck stopped the same way over the first 300 ns, and went through with the old
phase generator, with reltol 1e-4, or without KLU, so that run now keeps the default solver.

Preamp input capacitance falls with a large residue
---------------------------------------------------

The preamp's input capacitance fell by 17 to 21 fF with 200 mV of residue (``cx`` bench, every
corner), against 6.4 fF for 0.1 LSB at codes 127 and 128. Operating points with zero-volt probes in
each input branch at tt split it: at balance the pair device's gate gave 65.5 fF, of which 31.6 fF
was its 6 fF gate-drain overlap times a Miller factor of 5.3, and the MIM neutraliser took 17.8 fF
off. With 200 mV low the device was off and the Miller gain gone, and with 200 mV high it sat in
triode before the clamp took over. The triode tail also let the tail current follow the input
(10.2 to 13.9 uA), so both outputs moved together and the neutraliser could no longer cancel the
overlap. A cascode had no headroom at slow_cold, and a cross-coupled output limiter gave 50 fF
spikes. The fix biases the tail as a saturated 15:1 mirror from a 0.15/10 um PMOS reference,
replaces the MIM neutraliser by a 12/0.13 um NMOS from each input to the opposite output, which
tracks the MOS corner of what it cancels, widens the clamps from 3 to 4 um so that they take over
near 120 mV, and adds a 2.85 um MIM on each input to hold the balance value at tt. The shift over 0
to 200 mV (25 mV steps) is now within -5.4 to +4.6 fF at every corner: cx_shift_ff -4.0, +4.7 and
-4.5 fF at tt, slow_cold and fast_hot, preamp_gain 6.8, 7.1 and 5.7, and the input capacitance at
balance moved by +0.02, -2.4 and +6.1 fF. Three offset samples at tt gave 2.15, -0.35 and -2.62 mV
(the same draws on the old circuit, with dummies keeping the device order: 2.23, -0.82 and
-2.70 mV).

Hold leakage at 125 C compresses the transfer at fast_hot
---------------------------------------------------------

At fast_hot the DC levels came out compressed about mid-scale (8 and 248 read 10 and 246), which
the charge model did not predict because it has no off-state leakage. A hold-leakage bench
(``leakage``) that lets each floating node of the array droop for one conversion from its
conversion voltage found the worst leak in the start device of every bootstrapped share and gain
switch, the NMOS that lets the boost capacitor's light terminal follow its plate. While the switch
is open its gate and source both sit on VSS, and in this kit a 0.5 um channel has the lower
threshold, so that device drew 13 to 23 nA from its plate at ff and 125 C, about 0.4 LSB per
microsecond on an 8 pF plate. In the stack the plates on the comparator node above VCM leak more
than their mirror images below it, and capacitor 1 had two such devices on its B plate and none on
its A plate, so the error grew with the distance from mid-scale like a gain error. The start device
is now two 0.5/0.13 um devices in series, which leak under 1 nA. The top-plate reset and the hold
switch of capacitor 1 also leak when a full-scale sample puts their plate at VREFN, their off gate
level, so they now use 0.13 um channels. The top-plate reset is 8 um wide, because at 3/0.13 um
its pull from 1.0 V at slow_cold fell to 46 kOhm (9.8 kOhm before, 11.2 kOhm now). The stack of a
full-scale conversion at fast_hot now droops 0.56 LSB per microsecond instead of 2.9 (0.007 at tt),
and scratch converter runs at fast_hot read 9, 40, 216 and 248 for levels 8, 40, 216 and 248. What
is left is the sampling top plate and the lower plate of capacitor 1 at VREFN (0.42 and 0.29 LSB
per microsecond), which needs an off level below VREFN on their gate lines.

Top plate and capacitor 1 leak through switches with no gate drive
------------------------------------------------------------------

A full-scale sample leaves the sampling top plate and the lower plate of capacitor 1 at VREFN, and
the drivers opened the TOP and HL1 switches with their gates at VREFN too, so each switch had no
gate-source voltage and 0.4 V from VCM across it. At ff and 125 C an 8/0.13 um device leaks about
19 nA that way (a DC run of the kit model), and the ``leakage`` bench read 0.42 and 0.29 LSB of
droop in 1 us on the two plates. Two devices in series, each twice as wide for the same
on-resistance, only brought them to 0.38 and 0.25 LSB, because the middle node rises by about
40 mV. The gates of these two switches now open to VSS instead, and each 100 mV below the plate
cuts the leakage about eightfold: 0.027 and 0.021 LSB. The output stage spans VB to VSS, more than
VDD, so its PMOS is cascoded with its gate on VREFN and its NMOS with its gate on VDD. The NMOS
pull-down turns on as soon as the control falls but off only after two slow inverters once it
rises, because a plain inverter left the HL1 gate line floating for a moment as the switch closed
and put 1.45 V across a driver device. ``leak_droop_lsb`` at fast_hot went from 0.56 to 0.19 LSB.
The rest comes from the whole stack at its last decision: the start devices of the share switches
(about 0.7 nA each), the reference-charge switches of capacitor 1 and the PMOS of the off
transmission gates, none of which has been changed. The ``events`` bench's threshold probe was
still a 3/0.5 um device after the top-plate switch became 8/0.13 um, and now follows it.

First conversion after power-up reads 0 at slow_cold
----------------------------------------------------

In the CI run of commit 8a0ef33 the power-up run of ``dclevels`` at slow_cold read 0 for level 8,
while every short-start run read within 1 LSB. Its comparator-node voltages before each strobe
showed the residue only halving from step to step: every DAC step was about 7 % small, so their
sum fell short of the sampled input and no decision changed. The same run on the cells of
e310baf read 7, and swapping the phase generator or the preamp back changed nothing, so the
cause was in the DAC. The hold switch of capacitor 1 (HL1), which holds its lower plate at VCM
while the upper plate is charged, had gone from 6/0.5 to 6/0.13 um to leak less. The 0.13 um
device has the higher threshold, and in the first conversion after power-up at slow_cold the boost
rail is still 50 mV short of VDD + VREFN, so HL1 did not pull the plate to VCM within the charge
cycle and capacitor 1 took too little charge. HL1 is back at 6/0.5 um. Its leakage at fast_hot is
now cut by the VSS off level alone (``leak_droop_lsb`` 0.197 against 0.189 LSB with the short
channel).

Delay inverters of the switch controls kicked past the rails
-------------------------------------------------------------

Once the oxide check read every device of the pump, sampler and ladder, not only the boost domain,
the events bench read 1.777 V at fast_hot (schematic, commit e432f35). The worst were the second
delay inverters of every share and gain-capacitor control (``SHk_E2``, ``GPAR_E2``), and after them
the delay stages of the TOP and HL1 pull-downs and of TRK at 1.66 to 1.72 V. Each delay stage was a
0.3/0.6 um (TRK 0.5/1 um) inverter with 1 um channels and nothing on its output but the next gate.
When a 100 ps control edge turned its conducting device off, the channel charge landed on that
light output and kicked it about 0.4 V past the rail, the gate-drain kick that the phase
generator's delay nodes had met before. Each stage is now a 0.3/0.6 um inverter with 0.3 um
channels and a 4 um ``cap_cmim`` on its output. In a testbench of the drivers alone (not kept) the
share delay came out at 0.58 to 0.63 ns at fast_hot and 1.06 to 1.07 ns at slow_cold (0.59 to 0.77
and 0.57 to 0.79 ns before), and the worst delay node stayed 0.06 V past the rail. A first try with
0.65 um channels was slower (1.8 to 1.9 ns at slow_cold) and left ``TRK_1`` 0.098 V past the rail
in the events bench at fast_hot. The ``control_delay_overshoot`` row now holds these nodes to 0.1
V, and the events bench on commit 2e0aff1 reads 0.043, 0.031 and 0.061 V at tt, slow_cold and
fast_hot. ``top_gap`` went from 1.85 to 1.30 ns at fast_hot with the faster TRK stages.

The oxide check now covers the comparator
-----------------------------------------

The events bench lists every device of the sampler, ladder, pump, preamp, StrongARM latch, SR
latch and phase generator, and reads gate to bulk as well where the gate is on the accumulation
side. The latch and SR latch replaced the bench's estimated 10 fF on each preamp output. That
showed the latch's kickback: when PH2 falls and the latch resets, the preamp outputs rise from
about 1.27 V to 2.11 V at fast_hot through the gate-drain capacitance of the latch's 6/1 um input
pair, and decay over about 10 ns through the 88 kOhm loads. That puts 1.57 V across the preamp's
input pair and clamp followers and 1.48 V across its neutralisation devices. The latch and SR
latch nodes also swing 0.19 V past VDD at their own edges (1.51 V). None of these is fixed yet.

Share bootstrap cascode carries its turn-off current at 1.5 V
--------------------------------------------------------------

The ``boost_drain_source`` row reads the drain-source voltage of every boost-domain device while
its gate is more than 0.3 V past its source. The worst is the cascode of each share switch's gate
pull-down (``SHk_A_K``, ``GPAR_A_K``), 1.476 V at fast_hot, 1.530 V at tt and 1.517 V at slow_cold.
Its gate is on VDD, so before the switch opens its source sits a threshold below VDD while its
drain, the switch gate, is at the riding plate plus VDD. When the pull-down turns on, the source
falls to VSS while the gate line is still up, and the cascode starts to conduct with at least the
riding plate plus a threshold across it, more than 1.32 V for a plate near 1.0 V, however slowly
the pull-down turns on. The pass PMOS of each bootstrap (``_T``, 1.40 V) and the start device
(``_S``, 1.34 V) also conduct with a little more than VDD across them at turn-on. None of these is
fixed yet.

Hold switch charge at insertion cannot be cancelled on the lower plate
-----------------------------------------------------------------------

Each capacitor floats on both plates for one non-overlap gap at its insertion (see the design
document), and the hold switch's charge moves both plates by 70 to 140 mV. Three ways to cancel
it were tried.

A half-size NMOS dummy on each lower plate, gated by the complement of the hold gate line (a new
VREFN..VB inverter from ``HLk_V``, so that the dummy turns on only as its switch turns off),
cancels the charge but stays on through the whole conversion. Its channel then loads the floating
plate through its gate line, and the plates bench at fast_hot read 23.0 fF on the lower plate of
capacitor 4 (0.32 % of C) and 31.6 fF on capacitor 1 (0.44 %), against 8.1 and 9.3 fF without it
and a budget of 0.15 %.

A small switch that opens a delay after the hold switch, through an ``rhigh`` resistor and a MIM
on its gate, lets the hold switch's charge drain to VCM first. In a testbench of one A and B pair
with its driver and lumped plate loads (8 fF lower, 16 fF upper, no longer kept), the lower plate
moved 181 mV at fast_hot and 118 mV at slow_cold with the hold switch alone, and with a 1/0.5 um
late switch 5.8 mV and 22 mV 2 ns after the opening. But the late switch was still turning off
then, which it must not be when PH1 closes the crossbar, and the plate ended 24 mV and 33 mV off.
A 0.5/0.5 um late switch on a faster gate delay ended 34 mV and 37 mV off.

A PMOS beside each hold switch, opening at the same time, cancels only the overlap charge,
because with its gate at VSS and its channel at VCM it carries little channel charge. The same
testbench read 117 to 166 mV at fast_hot and 99 to 110 mV at slow_cold for 4 um PMOS of 0.5 to
1.5 um length.

Any element that cancels a few fC with a gate or control swing of about 1.3 V adds 2 to 3 fF to
the lower plate, and capacitor 1's lower plate has 1.5 fF left under its 0.15 % at fast_hot. So
``plate_reset`` and ``injection_ab`` stay open until the lower plates get lighter or the
insertion order changes.

Devices over VDD + 50 mV at fast_hot
------------------------------------

The events bench at fast_hot on commit 2e0aff1 (schematic) lists 88 of its 910 devices with a
gate more than 1.37 V from drain, source or bulk. The table gives each peak and the time at which
it occurs. Cycle n of the conversion begins at 697.5 + 62.5 n ns. Before the delay stages were
loaded, the same bench without the comparator in the check read 124
devices and 1.777 V (commit e432f35).

.. csv-table::
   :header: "Device", "Boost domain", "Peak (V)", "Time (ns)"

   ``xpreamp.xm1``, no, 1.574, 1200.8
   ``xpreamp.xmc1``, no, 1.574, 1200.8
   ``xsr.xmn9``, no, 1.510, 12.7
   ``xsr.xmp9``, no, 1.510, 12.7
   ``xsr.xmn7``, no, 1.510, 1637.7
   ``xsr.xmp7``, no, 1.510, 1637.7
   ``xlatch.xm8``, no, 1.507, 12.7
   ``xlatch.xm7``, no, 1.507, 1637.7
   ``xpreamp.xmn2``, no, 1.479, 763.2
   ``xpreamp.xmn1``, no, 1.479, 763.2
   ``xpreamp.xm2``, no, 1.479, 763.2
   ``xpreamp.xmc2``, no, 1.479, 763.2
   ``xladder.xmsh1_b_s``, yes, 1.408, 1827.5
   ``xladder.xmsh2_b_s``, yes, 1.407, 890.0
   ``xladder.xmsh3_b_s``, yes, 1.407, 1015.0
   ``xladder.xmsh4_b_s``, yes, 1.407, 1140.0
   ``xladder.xmsh5_b_s``, yes, 1.407, 1265.0
   ``xladder.xmsh4_a_s``, yes, 1.407, 1140.0
   ``xladder.xmsh5_a_s``, yes, 1.407, 1265.0
   ``xladder.xmsh6_b_s``, yes, 1.407, 1390.0
   ``xladder.xmsh7_a_s``, yes, 1.407, 1452.5
   ``xladder.xmsh7_b_s``, yes, 1.407, 1452.5
   ``xladder.xmsh3_a_s``, yes, 1.407, 1015.0
   ``xladder.xmsh6_a_s``, yes, 1.407, 1390.0
   ``xladder.xmsh2_a_s``, yes, 1.407, 890.0
   ``xladder.xmsh1_a_s``, yes, 1.407, 1827.5
   ``xladder.xmsh1_b_u``, no, 1.406, 1827.5
   ``xladder.xmgpar_b_s``, yes, 1.405, 577.5
   ``xladder.xmgpar_a_c``, yes, 1.405, 1639.9
   ``xladder.xmgpar_b_c``, yes, 1.404, 1639.9
   ``xladder.xmsh2_b_u``, no, 1.404, 890.0
   ``xladder.xmsh3_b_u``, no, 1.404, 1015.0
   ``xladder.xmsh4_b_u``, no, 1.404, 1140.0
   ``xladder.xmsh5_b_u``, no, 1.404, 1265.0
   ``xladder.xmsh5_a_u``, no, 1.404, 1265.0
   ``xladder.xmsh7_b_u``, no, 1.404, 1452.5
   ``xladder.xmsh4_a_u``, no, 1.404, 1140.0
   ``xladder.xmsh6_b_u``, no, 1.404, 1390.0
   ``xladder.xmsh7_a_u``, no, 1.404, 1452.5
   ``xladder.xmsh6_a_u``, no, 1.404, 1390.0
   ``xladder.xmsh3_a_u``, no, 1.404, 1015.0
   ``xladder.xmsh2_a_u``, no, 1.404, 890.0
   ``xladder.xmsh1_a_u``, no, 1.404, 1827.5
   ``xladder.xmgpar_a_s``, yes, 1.403, 577.5
   ``xladder.xmgpar_b_u``, no, 1.403, 577.5
   ``xladder.xmsh6_a_c``, yes, 1.402, 1389.9
   ``xladder.xmsh6_b_c``, yes, 1.402, 1389.9
   ``xladder.xmsh7_a_c``, yes, 1.402, 1452.4
   ``xladder.xmsh7_b_c``, yes, 1.402, 1452.4
   ``xladder.xmsh5_a_c``, yes, 1.402, 1264.9
   ``xladder.xmsh5_b_c``, yes, 1.402, 1264.9
   ``xladder.xmsh2_a_c``, yes, 1.402, 889.9
   ``xladder.xmsh4_a_c``, yes, 1.402, 1139.9
   ``xladder.xmsh2_b_c``, yes, 1.402, 889.9
   ``xladder.xmsh4_b_c``, yes, 1.402, 1139.9
   ``xladder.xmsh3_a_c``, yes, 1.402, 1014.9
   ``xladder.xmsh3_b_c``, yes, 1.402, 1014.9
   ``xladder.xmsh1_a_c``, yes, 1.402, 1827.4
   ``xladder.xmsh1_b_c``, yes, 1.402, 1827.4
   ``xladder.xmhl1_gps``, no, 1.400, 577.4
   ``xladder.xmhl2_gps``, no, 1.400, 577.4
   ``xladder.xmhl3_gps``, no, 1.400, 577.4
   ``xladder.xmhl4_gps``, no, 1.400, 577.4
   ``xladder.xmhl5_gps``, no, 1.400, 577.4
   ``xladder.xmhl6_gps``, no, 1.400, 577.4
   ``xladder.xmhl7_gps``, no, 1.400, 577.4
   ``xladder.xmhl8_gps``, no, 1.400, 577.4
   ``xladder.xmrst_gps``, no, 1.400, 577.4
   ``xladder.xmgpar_a_u``, no, 1.399, 577.5
   ``xsampler.xmtop_gps``, no, 1.399, 702.4
   ``xpump.xmlpa1``, yes, 1.398, 1202.4
   ``xpump.xmtvp2``, yes, 1.398, 1202.4
   ``xpump.xmlpa2``, yes, 1.397, 1421.1
   ``xpump.xmtvp1``, yes, 1.397, 1421.1
   ``xpump.xmtvn2``, yes, 1.396, 1202.4
   ``xpump.xmtvn1``, yes, 1.396, 1358.6
   ``xpump.xmlpb1``, yes, 1.382, 1356.2
   ``xpump.xmlpb2``, yes, 1.381, 1450.0
   ``xpump.xma9n``, yes, 1.380, 168.8
   ``xpump.xmb9n``, yes, 1.379, 512.5
   ``xpump.xma4n``, yes, 1.377, 1827.4
   ``xpump.xmb4n``, yes, 1.376, 608.6
   ``xpump.xma9p``, yes, 1.376, 168.8
   ``xpump.xmb9p``, yes, 1.375, 512.5
   ``xpump.xma4p``, yes, 1.374, 1827.4
   ``xpump.xmb4p``, yes, 1.373, 608.6
   ``xpump.xma8n``, yes, 1.372, 1452.3
   ``xpump.xmb8n``, yes, 1.371, 983.6

Offset sigma doubled with the top-plate driver change
-----------------------------------------------------

The offset's 3 sigma went from 3.4 to 3.8 mV (CI run of 8a0ef33) to 6.4 to 7.1 mV (CI run of
6b3f02b), and the only change to the cells of the offset bench was the output stage of the TOP
driver, which now opens the top-plate switches to VSS. We split the offset at tt by block. Each run
was the ``offset`` deck that ``signoff sim signoff/adc.toml offset --corner tt`` writes, with the
kit's mismatch switched off (``mm_ok=0``) on every device outside one block, seeds 1 to 10.

==========================================================  ========  ============
Mismatch only in                                            Samples   Sigma (mV)
==========================================================  ========  ============
every block (the sign-off run, seeds 1 to 20)               20        2.22
``dac_sampler`` (switches, drivers, capacitors)             10        0.04
``preamp``                                                  10        1.87
``strongarm`` and ``sr_latch``                              10        0.65
``boost_pump`` and ``phase_gen``                            10        0.00
==========================================================  ========  ============

The sampler reads within the bisection's 0.08 mV step in every sample, so the top-plate switch and
its driver carry none of it, and nothing was changed there. The preamp's input pair carries almost
all of it. We read the drawn ``delvto`` of every preamp and latch device from an operating point of
each sign-off sample, and the offset follows the pair's threshold difference as
1.07 x (XM1 - XM2) - 0.12 mV, with a correlation of 0.955. What is left (0.66 mV sigma) is the
latch.

The kit gives the 12/1 um pair a threshold difference of 1.59 mV sigma. Seeds 1 to 20 drew 1.98 mV
on the present netlists, and 1.15 mV with the sampler netlist of 8a0ef33 put back in its place.
The draw of each device follows the count of devices ahead of it in the netlist, and the new output
stage added ten devices to ``dac_sampler``, which comes first, so the same seeds gave the pair other
draws. Samples 6 and 17 alone put -5.0 and -4.1 mV on the pair, and without sample 6 the offset
sigma is 1.79 mV. The factor of two is therefore the draw, and neither figure is the design's own.
The row itself is unchanged by this, at -6.9 / +6.4, -6.9 / +6.4 and -7.1 / +6.6 mV (mean -/+
3 sigma) at tt, slow_cold and fast_hot
(``signoff sim signoff/adc.toml offset --corner tt,slow_cold,fast_hot``).

From the kit's sigma and the fitted slope, the offset sigma is about
sqrt((1.07 x 1.59)^2 + 0.66^2) = 1.83 mV at tt, or 5.5 mV for 3 sigma. Getting nearer 4.7 mV means
a larger preamp pair. Twice the gate area takes the pair to 1.1 mV and the offset to about 4.1 mV
for 3 sigma, but the pair's gate is the largest MOS part of C_X, so the C_X trim and the MOS share
of C_X have to be worked out again with it.

Benches that only echoed their own errors
-----------------------------------------

The offset deck checked each trial for a decision away from a logic level, a StrongARM that had
not decided and a bracket left at the end of the search range, but it only echoed a line and went
on. Sign-off voids a run on an ngspice error or on a failed measure that other lines use, not on a
printed word, so a comparator that never decides read about 20 mV as a valid sample. Every check
of this kind in ``offset``, ``cx`` and ``phase`` now ends the run with ``quit 1``, and the non-zero
exit voids it. ``tests/test_bench_checks.py`` runs the offset deck's own control section on a
stand-in comparator (``tests/cases/offset_standin.sp``) and asserts that a decision at mid-rail, a
latch left in reset and a threshold outside the range each fail the run, while a stand-in that
trips at +3 or -5 mV reads that threshold.

Phase bench solved its operating point only by the transient fallback
---------------------------------------------------------------------

The CI run noted that the ``phase`` bench's operating point converged only through ngspice's
transient fallback, which can leave a latch or a delay node unsettled at the start. The deck now
gives the phase generator the logic levels of a low clock as a first guess (``.nodeset``), as the
offset bench does, and starts the StrongARM on the decision that its inputs ask for. Run without
these lines at slow_cold, the deck failed gmin and source stepping and took the fallback, and with
them the operating point converges directly at all three corners.

Share settling read the common mode of the stack
------------------------------------------------

The ``settle`` bench judged each side of a share on its own, against 3.125 mV, half the
converter's LSB. Every share leaves both capacitors of a pair low by about the same charge (about
15 fC at fast_hot, taken by the boost network and the share switch), so at fast_hot each side read
0.56 to 0.67 of that LSB while the difference that the comparator sees was within 0.05 LSB of its
half. The row now reads a_k - b_k against half of a_(k-1) - b_(k-1) in the 6.25 mV LSB. On the
present cells ``share_error_lsb`` is 0.032, 0.064 and 0.044 LSB at tt, slow_cold and fast_hot
(``signoff sim signoff/adc.toml settle --corner tt,slow_cold,fast_hot``), so the row is met.

The common mode does not cancel in the stack, though. The common mode of each pair, (a_k + b_k)/2,
is -1.3 to -3.8 mV, and the stack adds them up on both comparator nodes in the order of insertion.
It now has a row of its own, ``stack_common_mode``, the worst partial sum of (a_k + b_k)/2. The
limit is the shift that moves the charge on a comparator node by 0.1 LSB. One LSB of input puts
3.125 mV on each 8 pF sampling capacitor, so a tenth of it is 2.5 fC, and over the comparator's
largest input capacitance at VCM (64.2 fF, ``cx_vcm_ff`` at fast_hot) that is 38.9 mV. The stack
reads 20.3, 16.0 and 27.2 mV at tt, slow_cold and fast_hot. Note that the limit counts only the
comparator's own input, as the ``cx`` bench measures it. With the C_X trim's MIM counted too (274
fF of C_X at VCM at tt in the sizing table) the same 2.5 fC is 9.1 mV, which the stack exceeds at
every corner.

Where the converter's time steps go
-----------------------------------

We profiled one ``dclevels`` run on its own: the levels run of codes 40 and 72 at tt, 2.12 us of
converter time from a short reset, typed out by ``benches/dclevels.py`` at commit e432f35 with the
built sequencer and run on one thread (reltol 1e-4, gear, ``xtrtol=2``). The figures are ngspice's
own accounting (``.options acct`` and ``rusage all``). ngspice-45 has no ``stats`` command.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Whole run
     - Per simulated us
   * - CPU time
     - 631 s
     - 297 s
   * - accepted time points
     - 23,864
     - 11,240
   * - rejected time points
     - 10,880
     - 5,130
   * - Newton iterations
     - 119,759
     - 56,420
   * - device evaluations (910 MOS per iteration)
     - 109 M
     - 51 M

Loading the devices takes 89 % of the time, factoring 6 %, solving 2 % and the truncation-error
check 2 %. An accepted point costs five Newton iterations, and 31 % of the points tried are
rejected. The cost is the number of steps, so we looked at where the accepted points lie within
the 62.5 ns clock period.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Window
     - Accepted points
     - Median step
   * - 0 to 8 ns after CLK rises
     - 48.6 %
     - 6 to 22 ps
   * - 0 to 8 ns after CLK falls
     - 44.6 %
     - 6 to 14 ps
   * - rest of the period
     - 6.7 %
     - 0.16 to 2 ns

So nearly all the time goes into the 8 ns after each clock edge, where the phase generator, the
sequencer's outputs, the drivers and the DAC switches move, and where 71 % of all steps are shorter
than 20 ps. Every clock cycle takes 640 to 760 points, whether the converter is in reset, tracking
or converting, so the cost follows the number of cycles simulated and not what the converter does
in them.

reltol 1e-3 on the same run takes 5,340 accepted points per microsecond instead of 11,240, but it
stopped on "timestep too small" (cause unrecorded) at 606.1 ns, 2.4 ns after CLK fell in cycle 6,
the first strobe. The steps just before had grown to 0.40 to 0.47 ns, and the only nodes moving
were the delay nodes of the phase generator on their way to take PH1 down. So the loose tolerance
let the step grow across the quiet part of the period and the next edge then failed to converge.
With the step capped at 0.2 ns (``tran 0.2n ... 0.2n``) the same run at reltol 1e-3 finished in
346 s instead of 631 s (1.83 times faster), read the same codes, and every comparator-node voltage
before a strobe stayed within 0.028 LSB of the run at 1e-4 (an LSB at the comparator nodes is
the sum of the steps over 128, 5.9 mV here).

We then ran all 18 ``dclevels`` runs of the three corners that way, typed out by
``benches/dclevels.py`` on the split DAC and run on their own, three at a time, on a machine shared
with other work. None stopped. We compared them with the CI run of ca3f5bf (same cells) and with
reruns at 1e-4 of the test-mode and reset runs of every corner. The test-mode code, the reset code
and shift and every level read the same, and the mid-scale step error moved by at most 0.008 LSB
(-0.185 to -0.179 at tt, -0.119 to -0.116 at slow_cold, -0.210 to -0.202 at fast_hot). The one
exception is level 150 at fast_hot, which read 149, but a rerun of that run at 1e-4 read 149 as
well. Its seventh decision has a residue of only 0.08 LSB at the comparator nodes (-0.4548 mV
before the strobe of cycle 12 at 1e-4 and -0.4532 mV at 1e-3), so whatever made the CI run read
150 was not the tolerance, and that level sits on the edge of its code at fast_hot. The
comparator-node voltage before the strobe of cycle 7 moved by 0.12 LSB at slow_cold, where the
node is still settling at the strobe, but the step error that the bench computes from it moved by
0.003 LSB. The ``dclevels`` decks now run at reltol 1e-3 with the step capped at 0.2 ns. The other
benches keep reltol 1e-4.

.. list-table:: CPU seconds per ``dclevels`` run at reltol 1e-3 with a 0.2 ns step limit, and at 1e-4
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12

   * - Corner
     - levels1
     - levels2
     - levels3
     - levels4
     - test
     - reset
   * - tt
     - 279
     - 362
     - 375
     - 381
     - 347 (590)
     - 298 (460)
   * - slow_cold
     - 246
     - 384
     - 422
     - 391
     - 377 (692)
     - 313 (568)
   * - fast_hot
     - 285
     - 406
     - 397
     - 392
     - 403 (628)
     - 316 (482)

The figures in parentheses are the reruns at 1e-4, so the looser tolerance saves a factor of 1.5
to 1.8 per run, about 35 instead of about 60 CPU minutes a corner.

Three drawn leaves under one DAC level
--------------------------------------

The DAC is now typed out by ``scripts/gen_dac.py`` as three leaf cells under one ``dac`` level,
so that the array and its switches can be drawn and matched on their own.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Contents
   * - ``dac_array``
     - the 72 capacitor units of both polarities (C_S and the eight reference capacitors), 38
       dummy units with both plates on VSS, the C_X trim and gain-setting capacitors, and the
       estimated plate loads
   * - ``dac_switches``
     - every MOS with a terminal on a plate or a comparator node
   * - ``dac_drivers``
     - logic drivers, level shifters, bootstrap circuits and their boost capacitors
   * - ``dac``
     - the three leaves, with the ports of the old ``dac_sampler`` and ``dac_ladder`` together

The circuit functions still build the sampler and the ladder, and the script sorts their devices
afterwards. A plate is a terminal of a unit capacitor (a ``cap_cmim`` of the unit size) or a
comparator node. A MIM that touches a plate belongs to the array, and so do the trim and
gain-setting capacitors, whose sizes are parameters, and a plain capacitor on a plate. The MIM
loads of the control delay stages sit between a driver node and VSS, so they stay with the
drivers. A MOS with any terminal on a plate goes to the switches, and everything else
to the drivers. A device added later therefore lands in its leaf without a rule of its own. Note
that the start device of each share bootstrap (``_F``) has its source on a plate, so it sits in the
switch leaf while its partner ``_E`` sits with the drivers.

Because the array holds the capacitors of both the sampler and the ladder, the two old cells could
not stay as parents, since each would have needed the whole array. One ``dac`` level with the ports
of both lets a bench swap its two instances for one and keeps every port net where it was. Sign-off
lists the three leaves as cells, and the decks include ``netlist/dac.spice`` (the converter decks
also ``netlist/sar_adc.spice`` above it). The 38 dummies are one ring around the units drawn as
9 x 8, a count to revisit when the array is drawn.

``scripts/check_split.py`` flattens the converter from ``netlist/sar_adc.spice`` before and after and
pairs the devices by name with the DAC levels dropped from their paths. All 1332 devices kept their
model and sizes on the same nets, and the 38 dummy units are the only new devices. On the cells
with the control delay stages on MIM loads it found 1356 devices, again on the same nets. The ``plates``
and ``bank`` benches at tt printed the same figures before and after (``cx`` holds no DAC cell), and
the ``dclevels`` levels run at tt read the same codes (40 and 73) with every comparator-node
voltage before a strobe within 0.0002 LSB. The mismatch draw of each device follows the order of
the devices in the netlist, which the split changed, so the offset samples are drawn afresh and
will move.

A bench that used the sampler alone now carries the ladder as well. The offset bench's run at tt
(one nominal sample, ``signoff sim signoff/adc.toml offset --corner tt --samples 0``) went from
47 s to 148 s of CPU, because it holds 910 MOS devices instead of 316, for the same threshold
(-0.039 mV). Tying the idle controls does not change that, since ngspice evaluates every device
at every iteration whether it moves or not (``bypass=1`` gave 154 s).

Offset bench lost its operating point after the split
-----------------------------------------------------

With the whole DAC in the offset bench and every ladder control tied low, each bisection trial
ran dynamic gmin, true gmin and source stepping and failed all three before its transient, and the
run was stopped at 175 s of CPU, well past the 47 s it took before. With the hold and reset
switches open, the ladder's lower plates and its eighth upper plates had no DC path at all. A bench that uses the sampler alone now ties RST and HL1 to HL8 to
VDD, which holds those plates on VCM as they are at the first decision, and a bench that uses the
ladder alone ties FLP high for the same reason on the sampler's bottom plates.

That was not enough for every trial. In the offset run at tt on the merged cells (``signoff sim
signoff/adc.toml offset --corner tt``), sample 1 needed source stepping for trials 7 and 8 and
failed dynamic gmin, true gmin and source stepping at trial 9, which left NaN on every node and
voided the run, so ``offset_3sigma`` had no figure. The same deck with ``.option rshunt=1e12``
(1 TOhm from every node to ground) or with ``gmin=1e-11`` solved every trial without stepping and
read -1.05 mV, one bisection step from the -0.98 mV that the failing run had reached. The offset
deck now carries ``rshunt=1e12``, which gives a floating 10 fF node a time constant of 10 s
against a 65 ns trial.

Switch resistance bench stops at the phase generator on the old netlist order
-----------------------------------------------------------------------------

While checking the split, the ``switch_res`` bench at tt on the cells before the split (commit
e432f35, run on its own) stopped on "timestep too small" at 668.5 ns with trouble at node
``xphase.clkb``, the phase generator's clock inverter. The same bench on the split DAC, whose only
difference is the order of the devices and so the order of the matrix, ran through (``r_share_kohm``
1.17, ``r_reset_kohm`` 2.02). The CI run of ca3f5bf passed it too. So the bench sits near a
convergence edge at the phase generator's clock input, as the stops at reltol 1e-3 did. The cause
is not found yet and nothing has been changed for it.

Delay-stage MIM loads sorted into the array
-------------------------------------------

When the split met the control delay stages on their 4 um MIM loads, the first sorting rule put
every MIM with a terminal on a rail into ``dac_array``. Each delay node then became a port of the
array, the sorting grew the set of plates through it, and the inverters on those nodes went to
the switch leaf. The ``events`` bench at fast_hot failed on the path ``xdac.gpar_e``, which no
longer existed once the rule was mended. Only a MIM on a plate now joins the array, with the trim
and gain-setting capacitors, whose sizes are parameters, and the test of the sorting holds a delay
stage and its load in the driver leaf. ``scripts/check_split.py`` could not see this, because it
compares flattened devices and nets, which the wrong sorting kept.

Comparator nodes not settled at the strobe at slow_cold
-------------------------------------------------------

At slow_cold the level at the centre of code 109, converted first after power-up, read 112, and
the level of code 146 after it read 143. XN - XP as PH2 rose showed the first two steps still
moving at their strobes (step 1 at 378 of 385 mV, step 2 at 177 of 191 mV), and the fourth
decision was taken on -1.7 mV where the settled input was -9.5 mV. At step k the charge of C_X
reaches the comparator node through the bank switch, k crossbars and the bottom-plate flip in
series, and the 1/2 um transmission gates at L = 0.5 um have both devices near threshold at
mid-rail (17 kOhm at 0.6 V). The eight levels of ``dc_levels`` leave no small residue right after
a large step, ``x_settle`` reads only the last strobe, and the strobe values were read 31 ns into
the cycle, 8 ns before PH2 rises at slow_cold, so none of them showed it.

``dclevels`` now converts 109 and 146 first after power-up at every corner, reads every strobe as
PH2 passes a tenth of the supply, and converts 109 once more with the high phase of each decision
cycle 31.25 ns longer. ``strobe_settling`` is the largest change of XN - XP in that conversion from
the time of a 16 MHz strobe to the stretched strobe. A first form compared the 16 MHz conversion
with the stretched one strobe by strobe. It also read the one-cycle shares (SH6, SH7), which
settle with a time constant of about 16 ns at slow_cold and leave about 0.4 mV that
``share_settling`` already holds, and it lost its reference where the two conversions decided
differently on a residue near zero (the seventh residue of 109 is 0.01 mV once settled).

The NMOS gates of the bank, CE0 and the crossbars now swing from VSS to VB through a thick-oxide
inverter on VB. Settle runs at slow_cold (the stretched conversion of 109 alone, each on its own
with the corner's models, outside sign-off) chose the sizes:

==========================================  ===================  =======================
Crossbars; bank and CE0 (um, NMOS/PMOS, L)  ``strobe_settling``  Lower plate 1, fast_hot
==========================================  ===================  =======================
1/2, 0.5; 1/2, 0.5, gates at VDD            1.32 LSB             0.130 % of C
1/2, 0.5; 1/2, 0.5                          0.179 LSB            0.130 %
1/3, 0.5; 1/2, 0.5                          0.134 LSB            0.144 %
1.4/2.8, 0.5; 1/2, 0.5                      0.072 LSB            0.148 %
1/2, 0.35; 1/2, 0.35                        0.128 LSB            0.130 %
1/2, 0.5; 2/4, 0.5                          0.198 LSB            0.130 %
1.2/2.4, 0.35; 1/2, 0.35                    0.076 LSB            0.139 %
1.3/2.6, 0.35; 1/2, 0.35 (built)            0.059 LSB            0.144 %
1.4/2.8, 0.35; 1/2, 0.35                    0.047 LSB            0.148 %
2/4, 0.5; 2/4, 0.5                          0.024 LSB            0.177 %
==========================================  ===================  =======================

With the NMOS boosted, what was left was an ordinary RC tail. On the XN side of step 4 of 109 the
nodes sit between 0.58 and 0.74 V, where the PMOS carries most of the current, and the tail had a
time constant of about 8 ns against 6 ns on the XP side. The same charge passed through every
capacitor of the stack, and XN took it, so the current went into C_X and not into the preamp. The
latch's reset lifts both preamp outputs by about 0.5 V and both comparator nodes by 34 mV while
they float, but a bench of the comparator alone behind 10 and 25 kOhm read the same tail with
the latch clocked and held in reset. Wider bank switches only added to C_X. The crossbars are
held to 1.3/2.6 um by the lower plate of capacitor 1, whose hold switch is the widest.

Two rows moved with the boost. ``hold_leakage`` at fast_hot went from 0.20 to 0.27 LSB: with the
same sizes and the gates at VDD the leakage bench read 0.20, at L = 0.5 um with the boost 0.28,
so it is the gate current of the boosted NMOS devices on the stack, which grows with their gate
area. The upper plates carry the wider crossbars' sources (0.30 % of C at fast_hot against 0.28).

The mid-scale step moved too. Read as PH2 rises it was -0.23, -0.22 and -0.25 LSB at tt,
slow_cold and fast_hot with the 10.7 um trim, and test-mode conversions at other trims (the
``test`` run alone, outside sign-off) gave:

=========  ======  =========  ========
Trim (um)  tt      slow_cold  fast_hot
=========  ======  =========  ========
10.0       -0.45   -0.44      -0.46
10.3       -0.36   -0.35      -0.37
10.7       -0.23   -0.22      -0.25
11.1       -0.10   -0.09      -0.13
11.4       -0.00   +0.01      -0.03
=========  ======  =========  ========

A larger trim makes the first step larger against the later ones, as the charge model has it. The
slope of -0.32 LSB per um that chose 10.7 um came from strobe values read 31 ns into the cycle,
where a larger C_X had simply settled less of the first step. The trim is now 11.4 um, 0.1 um
below the sizing table's own choice.

In the CI run of 79b2457, on these sizes and the 11.4 um trim, ``strobe_settling`` reads 0.004,
0.073 and 0.008 LSB at tt, slow_cold and fast_hot (the larger C_X took slow_cold from 0.059 to
0.073), ``x_settle`` 0.024 LSB at slow_cold, and every level is within one code at every corner,
with 109 and 146 exact. The events bench at fast_hot in the same run lists 88 thin-oxide devices
over VDD + 50 mV, as on commit 2e0aff1, and none of them is a boosted bank, CE0 or crossbar
device; the oxide figure stays at 1.575 V on the preamp pair.
