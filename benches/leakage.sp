DAC hold leakage, droop of every floating node over one conversion

* Four copies of the array, each with every switch open except where it says otherwise. The
* first holds the plates that wait before their step: capacitor 1 charged to VREFP and VREFN,
* capacitors 2 to 8 at their shared voltages, the sampling top plates at a full-scale sample and
* the comparator nodes 0.3 V either side of VCM. Their other plates sit on bench sources at VCM, as
* the hold and flip switches hold them. The second and third hold the stack of a full-scale
* conversion, lower plates floating in one and upper plates in the other. Each floating node droops
* on its own capacitor for one conversion, 1 us, and is read at full weight, 6.25 mV to the LSB.
* The fourth is the stack itself at its last decision.
*
* The comparator nodes are that far from VCM only up to the first step, where the sampling
* capacitor and capacitor 1 in series (4 pF) hang below them, so each carries 4 pF to VCM.

.param vfs={vcm - vrefn}

Vdd VDD 0 {vdd}
Vcm VCM 0 {vcm}
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}
Vvb vb_src 0 {vdd + vrefn}
Rvb vb_src VB 100
Vvip VIP 0 {vcm + vfs}
Vvin VIN 0 {vcm - vfs}
Voff OFF 0 0
Von ON 0 {vdd}

* waiting plates
.include netlist/dac.spice
Xhdac VDD 0 VB VREFN VIP VIN VCM HXP HXN HSP HSN HUA1 HUA2 HUA3 HUA4 HUA5 HUA6 HUA7 HUB1 HUB2 HUB3
+ HUB4 HUB5 HUB6 HUB7 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF VREFP
+ OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF
+ OFF OFF OFF OFF OFF OFF OFF OFF dac
Xhpre VDD 0 HXN HXP HPREP HPREN ON preamp
Chstack_p HXP VCM 4p
Chstack_n HXN VCM 4p

Vhbp xhdac.BP 0 {vcm}
Vhbn xhdac.BN 0 {vcm}
Vhla1 xhdac.LA1 0 {vcm}
Vhla2 xhdac.LA2 0 {vcm}
Vhla3 xhdac.LA3 0 {vcm}
Vhla4 xhdac.LA4 0 {vcm}
Vhla5 xhdac.LA5 0 {vcm}
Vhla6 xhdac.LA6 0 {vcm}
Vhla7 xhdac.LA7 0 {vcm}
Vhla8 xhdac.LA8 0 {vcm}
Vhlb1 xhdac.LB1 0 {vcm}
Vhlb2 xhdac.LB2 0 {vcm}
Vhlb3 xhdac.LB3 0 {vcm}
Vhlb4 xhdac.LB4 0 {vcm}
Vhlb5 xhdac.LB5 0 {vcm}
Vhlb6 xhdac.LB6 0 {vcm}
Vhlb7 xhdac.LB7 0 {vcm}
Vhlb8 xhdac.LB8 0 {vcm}

Vhuga xhdac.UGA 0 {vrefp}
Vhugb xhdac.UGB 0 {vrefn}
.ic v(HUA1)={vrefp} v(HUB1)={vrefn}
.ic v(HUA2)={vcm + vfs/2} v(HUB2)={vcm - vfs/2}
.ic v(HUA3)={vcm + vfs/4} v(HUB3)={vcm - vfs/4}
.ic v(HUA4)={vcm + vfs/8} v(HUB4)={vcm - vfs/8}
.ic v(HUA5)={vcm + vfs/16} v(HUB5)={vcm - vfs/16}
.ic v(HUA6)={vcm + vfs/32} v(HUB6)={vcm - vfs/32}
.ic v(HUA7)={vcm + vfs/64} v(HUB7)={vcm - vfs/64}
.ic v(xhdac.UA8)={vcm + vfs/128} v(xhdac.UB8)={vcm - vfs/128}
.ic v(HSP)={vcm - vfs} v(HSN)={vcm + vfs}
.ic v(HXP)={vcm - 0.3} v(HXN)={vcm + 0.3}

* Stack at the last decision of a full-scale conversion, every decision 1. XP starts at VCM - vfs
* and rises by half its distance to VCM in each step, so the upper plate of capacitor k sits at
* VCM - vfs/2^k and its lower plate at the node of step k - 1 (XN mirrors it). In the second copy the
* lower plates float and the rest sits on bench sources, in the third the upper plates.
Xldac VDD 0 VB VREFN VIP VIN VCM LXP LXN LSP LSN LUA1 LUA2 LUA3 LUA4 LUA5 LUA6 LUA7 LUB1 LUB2 LUB3
+ LUB4 LUB5 LUB6 LUB7 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF VREFP
+ OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF
+ OFF OFF OFF OFF OFF OFF OFF OFF dac
Xlpre VDD 0 LXN LXP LPREP LPREN ON preamp

Vlxp LXP 0 {vcm}
Vlxn LXN 0 {vcm}
Vlsp LSP 0 {vcm - vfs}
Vlsn LSN 0 {vcm + vfs}
Vlbp xldac.BP 0 {vcm}
Vlbn xldac.BN 0 {vcm}
Vlua1 LUA1 0 {vcm - vfs/2}
Vlua2 LUA2 0 {vcm - vfs/4}
Vlua3 LUA3 0 {vcm - vfs/8}
Vlua4 LUA4 0 {vcm - vfs/16}
Vlua5 LUA5 0 {vcm - vfs/32}
Vlua6 LUA6 0 {vcm - vfs/64}
Vlua7 LUA7 0 {vcm - vfs/128}
Vlub1 LUB1 0 {vcm + vfs/2}
Vlub2 LUB2 0 {vcm + vfs/4}
Vlub3 LUB3 0 {vcm + vfs/8}
Vlub4 LUB4 0 {vcm + vfs/16}
Vlub5 LUB5 0 {vcm + vfs/32}
Vlub6 LUB6 0 {vcm + vfs/64}
Vlub7 LUB7 0 {vcm + vfs/128}
Vlua8 xldac.UA8 0 {vcm}
Vlub8 xldac.UB8 0 {vcm}
Vlla8 xldac.LA8 0 {vcm}
Vllb8 xldac.LB8 0 {vcm}
Vluga xldac.UGA 0 {vrefp}
Vlugb xldac.UGB 0 {vrefn}

.ic v(xldac.LA1)={vcm - vfs} v(xldac.LB1)={vcm + vfs}
.ic v(xldac.LA2)={vcm - vfs/2} v(xldac.LB2)={vcm + vfs/2}
.ic v(xldac.LA3)={vcm - vfs/4} v(xldac.LB3)={vcm + vfs/4}
.ic v(xldac.LA4)={vcm - vfs/8} v(xldac.LB4)={vcm + vfs/8}
.ic v(xldac.LA5)={vcm - vfs/16} v(xldac.LB5)={vcm + vfs/16}
.ic v(xldac.LA6)={vcm - vfs/32} v(xldac.LB6)={vcm + vfs/32}
.ic v(xldac.LA7)={vcm - vfs/64} v(xldac.LB7)={vcm + vfs/64}

* upper plates of the stack
Xudac VDD 0 VB VREFN VIP VIN VCM UXP UXN USP USN UUA1 UUA2 UUA3 UUA4 UUA5 UUA6 UUA7 UUB1 UUB2 UUB3
+ UUB4 UUB5 UUB6 UUB7 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF VREFP
+ OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF
+ OFF OFF OFF OFF OFF OFF OFF OFF dac
Xupre VDD 0 UXN UXP UPREP UPREN ON preamp

Vuxp UXP 0 {vcm}
Vuxn UXN 0 {vcm}
Vusp USP 0 {vcm - vfs}
Vusn USN 0 {vcm + vfs}
Vubp xudac.BP 0 {vcm}
Vubn xudac.BN 0 {vcm}
Vula1 xudac.LA1 0 {vcm - vfs}
Vula2 xudac.LA2 0 {vcm - vfs/2}
Vula3 xudac.LA3 0 {vcm - vfs/4}
Vula4 xudac.LA4 0 {vcm - vfs/8}
Vula5 xudac.LA5 0 {vcm - vfs/16}
Vula6 xudac.LA6 0 {vcm - vfs/32}
Vula7 xudac.LA7 0 {vcm - vfs/64}
Vulb1 xudac.LB1 0 {vcm + vfs}
Vulb2 xudac.LB2 0 {vcm + vfs/2}
Vulb3 xudac.LB3 0 {vcm + vfs/4}
Vulb4 xudac.LB4 0 {vcm + vfs/8}
Vulb5 xudac.LB5 0 {vcm + vfs/16}
Vulb6 xudac.LB6 0 {vcm + vfs/32}
Vulb7 xudac.LB7 0 {vcm + vfs/64}
Vuua8 xudac.UA8 0 {vcm}
Vuub8 xudac.UB8 0 {vcm}
Vula8 xudac.LA8 0 {vcm}
Vulb8 xudac.LB8 0 {vcm}
Vuuga xudac.UGA 0 {vrefp}
Vuugb xudac.UGB 0 {vrefn}

.ic v(UUA1)={vcm - vfs/2} v(UUB1)={vcm + vfs/2}
.ic v(UUA2)={vcm - vfs/4} v(UUB2)={vcm + vfs/4}
.ic v(UUA3)={vcm - vfs/8} v(UUB3)={vcm + vfs/8}
.ic v(UUA4)={vcm - vfs/16} v(UUB4)={vcm + vfs/16}
.ic v(UUA5)={vcm - vfs/32} v(UUB5)={vcm + vfs/32}
.ic v(UUA6)={vcm - vfs/64} v(UUB6)={vcm + vfs/64}
.ic v(UUA7)={vcm - vfs/128} v(UUB7)={vcm + vfs/128}

* The whole stack in the switch state of that last decision: flip, the straight crossbars and CS7
* on. Every capacitor floats in series, so the comparator nodes droop by the leakage of every node
* below them, each weighted by the capacitors under it. It is an upper bound, since the stack only
* grows to this depth over the conversion.
Xsdac VDD 0 VB VREFN VIP VIN VCM SXP SXN SSP SSN SUA1 SUA2 SUA3 SUA4 SUA5 SUA6 SUA7 SUB1 SUB2 SUB3
+ SUB4 SUB5 SUB6 SUB7 OFF ON OFF OFF OFF OFF OFF OFF OFF OFF ON OFF OFF OFF OFF OFF OFF OFF VREFP
+ OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF ON ON ON ON ON ON ON OFF
+ OFF OFF OFF OFF OFF OFF dac
Xspre VDD 0 SXN SXP SPREP SPREN ON preamp

.ic v(SSP)={vcm - vfs} v(xsdac.LA1)={vcm - vfs} v(SSN)={vcm + vfs} v(xsdac.LB1)={vcm + vfs}
.ic v(SUA1)={vcm - vfs/2} v(xsdac.LA2)={vcm - vfs/2} v(SUB1)={vcm + vfs/2} v(xsdac.LB2)={vcm + vfs/2}
.ic v(SUA2)={vcm - vfs/4} v(xsdac.LA3)={vcm - vfs/4} v(SUB2)={vcm + vfs/4} v(xsdac.LB3)={vcm + vfs/4}
.ic v(SUA3)={vcm - vfs/8} v(xsdac.LA4)={vcm - vfs/8} v(SUB3)={vcm + vfs/8} v(xsdac.LB4)={vcm + vfs/8}
.ic v(SUA4)={vcm - vfs/16} v(xsdac.LA5)={vcm - vfs/16} v(SUB4)={vcm + vfs/16} v(xsdac.LB5)={vcm + vfs/16}
.ic v(SUA5)={vcm - vfs/32} v(xsdac.LA6)={vcm - vfs/32} v(SUB5)={vcm + vfs/32} v(xsdac.LB6)={vcm + vfs/32}
.ic v(SUA6)={vcm - vfs/64} v(xsdac.LA7)={vcm - vfs/64} v(SUB6)={vcm + vfs/64} v(xsdac.LB7)={vcm + vfs/64}
.ic v(SUA7)={vcm - vfs/128} v(SXP)={vcm - vfs/128} v(SUB7)={vcm + vfs/128} v(SXN)={vcm + vfs/128}
.ic v(xsdac.UA8)={vcm} v(xsdac.LA8)={vcm} v(xsdac.UB8)={vcm} v(xsdac.LB8)={vcm}
.ic v(xsdac.UGA)={vcm + vfs/2} v(xsdac.UGB)={vcm - vfs/2}

* Known droops read the same way: an 8 pF plate with no path, and one on 10 MOhm to VCM from
* VCM - vfs, which rises by vfs*(1 - exp(-hold/80 us)).
Cref_hold REF_HOLD VCM 8p
Cref_leak REF_LEAK VCM 8p
Rref_leak REF_LEAK VCM 10meg
.ic v(REF_HOLD)={vcm - vfs} v(REF_LEAK)={vcm - vfs}

.control
set num_threads=1
save v(HUA1) v(HUA2) v(HUA3) v(HUA4) v(HUA5) v(HUA6) v(HUA7) v(xhdac.UA8)
save v(HUB1) v(HUB2) v(HUB3) v(HUB4) v(HUB5) v(HUB6) v(HUB7) v(xhdac.UB8)
save v(HSP) v(HSN) v(HXP) v(HXN) v(SXP) v(SXN)
save v(xldac.LA1) v(xldac.LA2) v(xldac.LA3) v(xldac.LA4) v(xldac.LA5) v(xldac.LA6) v(xldac.LA7)
save v(xldac.LB1) v(xldac.LB2) v(xldac.LB3) v(xldac.LB4) v(xldac.LB5) v(xldac.LB6) v(xldac.LB7)
save v(UUA1) v(UUA2) v(UUA3) v(UUA4) v(UUA5) v(UUA6) v(UUA7)
save v(UUB1) v(UUB2) v(UUB3) v(UUB4) v(UUB5) v(UUB6) v(UUB7)
save v(REF_HOLD) v(REF_LEAK)
* A failed transient leaves no time vector, so finished keeps the value set here.
let finished = 0
tran 5n 1u 0 5n
let finished = time[length(time) - 1] ge 0.999u
if finished eq 0
  echo "leakage: the transient did not finish"
  quit 1
end

let lsb = 6.25m
let last = length(time) - 1
let t_hold = time[last]

* reference plates
let ref_hold = v(REF_HOLD)
let ref_leak = v(REF_LEAK)
let vfs = @vcm[dc] - @vrefn[dc]
let expected_leak = vfs*(1 - exp(-t_hold/80u))
let ref_hold_lsb = (ref_hold[last] - ref_hold[0])/lsb
let ref_leak_lsb = (ref_leak[last] - ref_leak[0])/lsb
let ref_expected_lsb = expected_leak/lsb
echo "ref_hold_lsb = $&ref_hold_lsb"
echo "ref_leak_lsb = $&ref_leak_lsb"
if abs(ref_hold_lsb) gt 0.005 or abs(ref_leak_lsb/ref_expected_lsb - 1) gt 0.01
  echo "leakage: the reference plates read $&ref_hold_lsb and $&ref_leak_lsb LSB, expected 0 and $&ref_expected_lsb"
  quit 1
end

* one pair per node type, A then B
foreach k 1 2 3 4 5 6 7
  let a_waiting$k = v(HUA$k)
  let b_waiting$k = v(HUB$k)
  let a_lower$k = v(xldac.LA$k)
  let b_lower$k = v(xldac.LB$k)
  let a_upper$k = v(UUA$k)
  let b_upper$k = v(UUB$k)
end
let a_waiting8 = v(xhdac.UA8)
let b_waiting8 = v(xhdac.UB8)
let a_top = v(HSP)
let b_top = v(HSN)
let a_comparator = v(HXP)
let b_comparator = v(HXN)
let a_stack = v(SXP)
let b_stack = v(SXN)

* Droop from the start to the end of the hold, signed. Common droop of a pair cancels, because its
* A and B nodes act on opposite comparator nodes.
let leak_droop_lsb = 0
foreach pair waiting1 waiting2 waiting3 waiting4 waiting5 waiting6 waiting7 waiting8 top comparator lower1 lower2 lower3 lower4 lower5 lower6 lower7 upper1 upper2 upper3 upper4 upper5 upper6 upper7 stack
  * a trace that cannot be read leaves the single sample set here
  let trace_a = 0
  let trace_b = 0
  let trace_a = a_{$pair}
  let trace_b = b_{$pair}
  if length(trace_a) ne length(time) or length(trace_b) ne length(time)
    echo "leakage: no trace for $pair"
    quit 1
  end
  let droop_a = (trace_a[last] - trace_a[0])/lsb
  let droop_b = (trace_b[last] - trace_b[0])/lsb
  let droop_diff = abs(droop_a - droop_b)
  echo "{$pair}_a_lsb = $&droop_a"
  echo "{$pair}_b_lsb = $&droop_b"
  echo "{$pair}_diff_lsb = $&droop_diff"
  let leak_droop_lsb = max(leak_droop_lsb, droop_diff)
end
echo "leak_droop_lsb = $&leak_droop_lsb"
rusage time
quit 0
.endc
.end
