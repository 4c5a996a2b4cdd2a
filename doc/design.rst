Design
======

The converter samples the differential input on two sampling capacitors and finds the code in
eight comparisons. The thresholds come from a series-capacitor DAC. Each side (A towards VREFP,
B towards VREFN) has eight reference capacitors of 8 pF, each four 2 pF ``cap_cmim`` units. Only
capacitor 1 is charged from the references. Every later capacitor takes half the voltage of the
one before it by charge sharing, and the decisions stack the halved voltages in series with the
sampled input. A conversion takes 16 cycles of the 16 MHz clock.

Comparator-end stack
--------------------

After the sample is taken, the comparator nodes XP and XN sit on the upper plates of the sampling
capacitors (cycle 6, CE0), and the first decision d1 reads the input alone. In step k the upper
plates of capacitor k are joined to the comparator nodes (CSk or CXk) and its lower plates are
joined through a crossbar to whatever was on the comparator nodes before (XSk or XXk). So every
new capacitor goes in between the comparator node and the chain behind it, and each comparator
node always stays on its own stack. With d_k = 1 the A capacitor goes on XP and moves XN - XP
down by its voltage. The crossbar of step k is straight when d_(k-1) = d_k and crossed otherwise,
because the capacitor of step k - 1 then sits under the other node.

For example, a zero input with a small positive offset reads d1 = 1. Capacitor 1 (about 0.4 V
after the gain-setting capacitor is accounted for) then pulls XN - XP down by a half scale, d2
reads 0, capacitor 2 goes in crossed and pushes back by a quarter scale, and so on down to
capacitor 7. The code is 1000 0000 or 0111 1111.

We insert at the comparator end, not at the far end of the chain, because the nodes buried in the
chain then barely move after their own step. Their parasitics to substrate take almost no charge,
and only two effects remain, which pull in opposite directions:

- the comparator-node capacitance C_X takes a growing share of each new step as the chain behind
  it shrinks, which makes later steps smaller;
- the plates of the newly inserted capacitor were held at VCM or at the shared voltage, so their
  parasitics take part of the residue when they join it, which makes later steps larger.

Both scale with the inverse of the chain capacitance, so one ratio of C_X to C cancels them to
first order for every bit. The window is narrow (about +-4 % of C_X/C for DNL within 0.45 LSB at
our plate loads), so C_X must follow C over the corners. Most of C_X is a MIM trim capacitor on
each comparator node, and the preamp pair is about a quarter of it, since MOS gate capacitance
moves against the MIM over the corners.

Balance fixes the spacing of the codes but not the gain. The input is attenuated once, by
C_S/(C_S + C_X), while every step sees the whole chain. A gain-setting capacitor sits in parallel
with capacitor 1 while it charges and first shares (GPAR, cycles 0 to 2), which scales every step
alike and puts the full scale back. The C_X trim and the gain-setting capacitor are chosen from
``scripts/size_dac.py`` (``make sizing``), which runs the charge model at the three corners and at
the two crossings of MIM and MOS corners, with plate loads, unit values and the comparator node's
charge taken from block simulations at each of them. ``doc/sizing.rst`` holds its last table.

Plate loads
-----------

The balance holds only while the plates are light. The MIM bottom plate (Metal5) carries its own
metal, about 13.5 fF per 2 pF unit or 54 fF per capacitor, which the netlist holds as an estimated
capacitor until the array is drawn. On top of that we allow 0.15 % of C (12 fF) of junctions,
bootstrap circuits, drivers and wiring on the bottom-plate terminal and 0.2 % (16 fF) on the other
plate. The upper plates matter most, because they sit on the comparator node in their own step
and then stay inside the chain. The ``plates`` bench prints both loads at every corner.

During a share both lower plates are held on VCM (HLk and HL(k+1)) and one switch joins the upper
plates, so the sharing loop is one share switch and two hold switches, and only one narrow switch
per share hangs on the upper plates. A lower plate stays on VCM from the reset until its capacitor
is inserted.

Insertion of a capacitor
------------------------

Each of capacitors 1 to 7 floats on both plates once, at its insertion. Its upper plate has
floated since its share ended. The hold switch HLk opens at the CLK edge that starts step k, and the crossbar
(XSk or XXk) and the comparator-node switch (CSk or CXk) close at PH1, one non-overlap gap later
(2.3 to 3.8 ns over the corners). The two switches cannot overlap, because the crossbar would
then join the stack node to VCM through the hold switch.

In that gap the two plates and the 8 pF between them form an island whose only capacitance to
the rest of the circuit is the plate loads, about 25 fF in all. The channel and overlap charge
of the opening hold switch, a few fC, lands on the lower plate, and both plates move down
together by that charge over the plate loads. The capacitor's own voltage barely changes,
because the 8 pF between the plates dwarfs the upper plate's load. The events bench reads the
plates just before PH1 (schematic, commit 2e0aff1):

.. list-table:: Plates in the insertion gap, ``events`` bench (schematic)
   :header-rows: 1

   * - Corner
     - Worst plate against VCM (``plate_reset_mv``)
     - A - B of the lower plates at full weight (``injection_ab_lsb``)
   * - tt
     - 101.9 mV
     - 0.150 LSB
   * - slow_cold
     - 70.0 mV
     - 0.052 LSB
   * - fast_hot
     - 140.0 mV
     - 0.330 LSB

When the crossbar and the comparator-node switch close, the island's extra charge joins the node
between the new capacitor and the stack behind it, where it moves the comparator node by roughly
the charge over C, well under a millivolt per step. The A and B hold switches have the same gate
drive and both lower plates start at VCM, so most of it is common mode. The A - B figure above
counts the whole difference of the two lower plates as a differential step, which is an upper
bound.

The plate figure also holds the sampling top plates at the sampling instant, which the same runs
read 37, 32 and 41 mV from VCM at tt, slow_cold and fast_hot (``top_reset_mv``). That is a
transient, not a residue. The bottom plate hangs on the 1 kOhm source (about 10 ns with 8 pF),
so the top-plate switch's turn-off charge first moves both plates of the sampling capacitor
together, like the island above, and the input switch opens about 1.3 to 2.6 ns later. The
capacitor's own voltage changes by only 0.79, 0.63 and 0.91 mV (``top_charge_mv``, same
corners, events bench of commit 01614f1), and that is what the sample keeps, alike on both sides.

The hold switch's charge is not cancelled yet, so ``plate_reset`` and ``injection_ab`` are still
open. A half-size dummy on the lower plate would cancel it, but the dummy is on through the whole
conversion and its channel loads the floating plate far past the lower-plate budget (the design
notes give the attempts).

Bootstrapped switches
---------------------

A plate's load is mostly the junctions of its switches, and a switch's junction for a given
on-resistance is set by its gate drive. At ss, 1.08 V and -40 C a 0.5 um NMOS with its gate at VDD
and its channel at VCM has about 24 kOhm um, so a 3 kOhm switch would be 8 um wide. With its gate
lifted by VDD - 0.4 V above the channel it needs about 1.5 um. Every switch that carries a share,
a reset, the VCM hold of the lower plates, the lower-plate charge of capacitor 1, the gain
capacitor or the top-plate reset is therefore a bootstrapped NMOS with L = 0.5 um.

The comparator-node switches and the crossbars only carry the current of C_X and stay small
transmission gates, but they are in series. At step k the charge of C_X reaches the comparator
node through the bank switch, k crossbars and the sampling capacitor's bottom-plate flip, with a
lower plate of about 65 fF hanging on every node between them. Near mid-rail at slow_cold both
devices of a gate driven from VDD sit near threshold, and a 1/2 um gate at L = 0.5 um reaches
17 kOhm at 0.6 V. Their NMOS gates are therefore driven to VB instead of VDD. Each of these
controls (CE0, CSk, CXk, XSk, XXk) ends in a thick-oxide inverter on VB, driven by the control's
own VDD inverter. With its input at VDD that inverter's PMOS has only VREFN across its gate and
stays off, so no level shifter is needed, and the thick oxide takes the full VB. A gate at VB is
within VDD of a channel anywhere from VREFN to VREFP, as for the reset switches. The crossbars are
1.3/2.6 um and the bank switches and CE0 1/2 um, all at L = 0.35 um. With the NMOS boosted a
1/2 um gate peaks near 0.75 V, where the PMOS carries most of the current, at 6.3 kOhm for
L = 0.5 um and 5.5 kOhm for L = 0.35 um, for the same junction. The crossbars' width is what
the lower plates' budget leaves at fast_hot, and ``strobe_settling`` in ``dclevels`` checks the
settling at every strobe of a conversion.

No gate may be more than VDD from either terminal of its device, also in the first nanoseconds
after a reset switch closes on a plate at 0.2 or 1.0 V while its other side is at VCM.

The events bench checks this on every thin-oxide device of every block over a conversion, gate
to drain, to source and to bulk, and checks the drain-source voltage of every conducting device
in the boost domain. The thick-oxide inverters that drive gates to VB are rated for 3.3 V and are
left out of that check. Fast control edges are a hazard here. A delay inverter with long channels dumps its
channel charge onto its light output when a 100 ps edge turns it off, so the delay stages of the
switch controls (share, gain capacitor, the TOP and HL1 pull-downs and TRK) are short-channel
inverters whose delay comes from a 4 um MIM on their output, as in the phase generator.

Switches with one side on VCM (RST, HLk, TOP) take their gate from a rail VB = VDD + VREFN, made
by ``boost_pump`` from PH1 and PH2 on a 16 pF reservoir. Each of these controls has a cascoded
level shifter and an inverter between VREFN and VB, so its gates swing from VREFN (open) to VB
(closed). TOP and HL1 are the exceptions: their plate sits at VREFN after a full-scale sample,
where a gate at VREFN leaves the switch with no gate-source voltage and tens of nA of leakage
at fast_hot, so their gates open to VSS. Their output
stage spans VB to VSS through a PMOS cascoded with its gate on VREFN and an NMOS cascoded with
its gate on VDD, and the NMOS pull-down turns off only a short delay after the control rises, so
the gate line never floats while the switch closes. The two inputs of each level shifter come from a pair of cross-coupled NAND gates whose
outputs rise together and fall slowly, each only after the other has risen. One input NMOS then
always holds its side of the latch, which keeps the latch nodes from being pulled below VREFN by
the turn-off charge while both sides would otherwise float. A gate at VB is within VDD of every node from 0.2 to 1.0 V and gives VDD - 0.4 V of
drive from the VCM side. A bootstrapped switch keeps its gate-source voltage whatever the plate
voltage, so its channel charge is the same on the A and the B side and lands as common mode.

The share switches and the gain-capacitor switches have both sides floating, and the A side sits
near 0.8 to 1.0 V, where the body effect makes a VDD - 0.4 V boost too weak at slow_cold. Their
boost is a full VDD, taken from the terminal that is never the higher one while the switch is on:
the plate of capacitor k + 1 on the A side, which starts every share at VCM, and the plate of
capacitor k on the B side, which is below VCM. A gate at that terminal plus VDD is within VDD of
both terminals. Each switch has its own 150 fF boost capacitor (a 10 um ``cap_cmim``), charged to
VDD with its light terminal on VSS while the switch is off. When the switch closes, a start-up
NMOS pulls the gate of the pass PMOS down to the light terminal, the pass PMOS lifts the switch
gate, and the light terminal moves onto the riding plate. The gate pull-down is cascoded, and the
light terminal is grounded again only a delay after the control falls, once the gate is down.
The device that lets the light terminal follow its plate is two 0.5/0.13 um NMOS in series with
their gate on VSS while the switch is off. A single 0.5 um device there leaked 13 to 23 nA from
its plate at fast_hot, enough to compress the transfer by 2 LSB at the ends of the range.

The boost rail starts from zero at power-up and needs about eight clock cycles to come up, so
RST_N must stay low for eight cycles after the supply is up. The boost capacitors of the share
switches recharge in every cycle that their switch is open, so the first conversion after the
reset is already right. The first run of ``dclevels`` starts from a discharged circuit with that
reset, so its first conversion is that case.

Comparator
----------

The comparator is a preamp, a StrongARM latch clocked by PH2 and an SR latch that holds each
decision for the sequencer. The preamp is a 12/1 um NMOS pair in weak inversion on ``rppd`` loads,
with a gain of about 6 to 7 that divides the latch offset. Its input capacitance is part of C_X,
so it must not move with the residue. At 200 mV one pair device turns off and the Miller charge of
its gate-drain overlap collapses, which used to take 17 to 21 fF off each comparator node. The
tail is therefore a saturated mirror that keeps the output common mode in place, a 12/0.13 um
NMOS from each input to the opposite output cancels the overlap and the channel charge and tracks
the MOS corner, and clamp followers take over near 120 mV. The input capacitance now stays within
about 5 fF from 0 to 200 mV of residue at every corner (``cx`` bench), against 6.4 fF for 0.1 LSB
at codes 127 and 128. A 2.85 um MIM on each input holds the capacitance at balance where the C_X
trim expects it.

Conversion sequence
-------------------

Switch controls open at the rising CLK edge and close at PH1, one non-overlap gap later, because
each control is the AND of a break register on CLK and a make register on PH1. The phase
generator makes that gap with two slow inverters on 5 um MIM loads, 2.7 ns at tt, 3.8 ns at
slow_cold and 2.3 ns at fast_hot. The comparator strobes on PH2 in the second half of every
cycle, after at least 25 ns of settling.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Control
     - Joins
     - On in cycles
   * - TRK
     - sampling bottom plates BP, BN to VIP, VIN
     - 0 to 5, not in test mode
   * - TOP
     - sampling top plates SP, SN and comparator nodes XP, XN to VCM
     - 0 to 5
   * - FLP
     - BP, BN to VCM
     - 6 to 15, and 0 to 5 in test mode
   * - CE0
     - SP to XP, SN to XN
     - 6
   * - CSk
     - UAk to XP, UBk to XN
     - 6 + k when d_k = 1
   * - CXk
     - UAk to XN, UBk to XP
     - 6 + k when d_k = 0
   * - XSk
     - the upper plate under each comparator node in step k - 1 (SP, SN for k = 1) to the lower
       plate of the same side of capacitor k
     - 6 + k to 13 when d_(k-1) = d_k (for k = 1, when d_1 = 1)
   * - XXk
     - the same upper plates crossed over to the lower plates of capacitor k
     - 6 + k to 13 when d_(k-1) differs from d_k
   * - RST
     - upper plates of capacitors 2 to 8 to VCM
     - 14, 15 and 0
   * - HLk
     - lower plates LAk, LBk to VCM
     - 14 through 5 + k, the cycle before capacitor k is inserted (HL8 with HL7)
   * - CHG
     - UA1 to VREFP, UB1 to VREFN
     - 14, 15 and 0
   * - GPAR
     - gain-setting capacitors UGA to UA1, UGB to UB1 (their lower plates sit on VCM)
     - 14 to 2
   * - SHk
     - UAk to UA(k+1), UBk to UB(k+1)
     - SH1 1 and 2, SH2 3 and 4, SH3 5 and 6, SH4 7 and 8, SH5 9 and 10, SH6 11, SH7 12
   * - PEN
     - preamp tail on
     - 4 to 13

The decisions d1 to d8 are taken at the CLK edges that end cycles 6 to 13, and D and EOC update
at the edge into cycle 14. Every share ends before its giving capacitor is inserted, and no two
switches on one plate are ever on together (the logic bench checks both). TEST is registered at
cycle 0 and puts the sampling bottom plates on VCM instead of the input for that conversion, so
one conversion reads the offset. Capacitor 1 and the gain-setting capacitor have no reset switch,
because the references set their voltage over the same cycles in which the other capacitors reset.
RST_N puts the sequencer in cycle 13, so cycles 14, 15 and 0 clear every reference capacitor before
the first conversion, and the cycle 14 of the reset itself flags no code.
