DAC plate loads beyond the MIM, by charge steps on the sampler and the ladder

* Every plate sits on its own bench source near VCM, with every switch open as in a decision. Both
* plates of one capacitor step together by dv, so its MIM takes no charge and each plate's source
* delivers only what that plate's switches, bootstrap circuits, drivers and wiring take. Each step
* goes up and back down in its window, and the charge is the mean of both edges, which cancels
* leakage. Stepping the upper plate alone reads the capacitor itself from its lower plate's source.
* The edges take 4 ns because a faster ramp falls between time points and reads 1 % low.
.param dv=50m w=50n t0=100n tr=4n v0={vcm-dv/2}

* One step up and down at each listed window (99 is past the end of the run).
.subckt plate_drive OUT ja=99 jb=99 jc=99
Va OUT n1 pulse(0 {dv} {t0+ja*w} {tr} {tr} {w/2-tr} 1)
Vb n1 n2 pulse(0 {dv} {t0+jb*w} {tr} {tr} {w/2-tr} 1)
Vc n2 n3 pulse(0 {dv} {t0+jc*w} {tr} {tr} {w/2-tr} 1)
V0 n3 0 {v0}
.ends plate_drive

* supplies, references and the gate rail
Vdd VDD 0 {vdd}
Vcm VCM 0 {vcm}
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}
Vvb vb_src 0 {vdd+vrefn}
Rvb vb_src VB 100
Vin_p VIP 0 {vcm}
Vin_n VIN 0 {vcm}
Vxp XP 0 {vcm}
Vxn XN 0 {vcm}

* controls: every switch open, except the share switches in their windows
Voff OFF 0 0
Vsh1 sh1_src 0 pwl(0 0 {t0+22*w+2n} 0 {t0+22*w+2.1n} {vdd} {t0+25*w} {vdd} {t0+25*w+0.1n} 0)
Vsh4 sh4_src 0 pwl(0 0 {t0+25*w+2n} 0 {t0+25*w+2.1n} {vdd} {t0+28*w} {vdd} {t0+28*w+0.1n} 0)
Vsh7 sh7_src 0 pwl(0 0 {t0+28*w+2n} 0 {t0+28*w+2.1n} {vdd} {t0+31*w} {vdd} {t0+31*w+0.1n} 0)
Rsh1 sh1_src SH1 1k
Rsh4 sh4_src SH4 1k
Rsh7 sh7_src SH7 1k

.include netlist/dac.spice
Xdac VDD 0 VB VREFN VIP VIN VCM XP XN SP SN UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6 UB7
+ OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF VREFP OFF OFF OFF OFF OFF
+ OFF OFF OFF OFF OFF OFF SH1 OFF OFF SH4 OFF OFF SH7 OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF OFF
+ OFF OFF OFF dac

* windows: 0-5 capacitors 1, 4, 8 (A, B), 6-11 their share partners 2, 5, 7, 12-13 sampling
* capacitors, 14-21 upper plates alone, 22-30 the shares 1-2, 4-5 and 7-8 with their switch on
* (22, 25 and 28 leave the switch time to close)
Xd_ua1 UA1 plate_drive ja=0 jb=14 jc=23
Xd_la1 xdac.LA1 plate_drive ja=0 jc=23
Xd_ub1 UB1 plate_drive ja=1 jb=15 jc=24
Xd_lb1 xdac.LB1 plate_drive ja=1 jc=24
Xd_ua4 UA4 plate_drive ja=2 jb=16 jc=26
Xd_la4 xdac.LA4 plate_drive ja=2 jc=26
Xd_ub4 UB4 plate_drive ja=3 jb=17 jc=27
Xd_lb4 xdac.LB4 plate_drive ja=3 jc=27
Xd_ua8 xdac.UA8 plate_drive ja=4 jb=18 jc=29
Xd_la8 xdac.LA8 plate_drive ja=4 jc=29
Xd_ub8 xdac.UB8 plate_drive ja=5 jb=19 jc=30
Xd_lb8 xdac.LB8 plate_drive ja=5 jc=30
Xd_ua2 UA2 plate_drive ja=6 jc=23
Xd_la2 xdac.LA2 plate_drive ja=6 jc=23
Xd_ub2 UB2 plate_drive ja=7 jc=24
Xd_lb2 xdac.LB2 plate_drive ja=7 jc=24
Xd_ua5 UA5 plate_drive ja=8 jc=26
Xd_la5 xdac.LA5 plate_drive ja=8 jc=26
Xd_ub5 UB5 plate_drive ja=9 jc=27
Xd_lb5 xdac.LB5 plate_drive ja=9 jc=27
Xd_ua7 UA7 plate_drive ja=10 jc=29
Xd_la7 xdac.LA7 plate_drive ja=10 jc=29
Xd_ub7 UB7 plate_drive ja=11 jc=30
Xd_lb7 xdac.LB7 plate_drive ja=11 jc=30
Xd_sp SP plate_drive ja=12 jb=20
Xd_bp xdac.BP plate_drive ja=12
Xd_sn SN plate_drive ja=13 jb=21
Xd_bn xdac.BN plate_drive ja=13

* plates that are not stepped
Xd_ua3 UA3 plate_drive
Xd_la3 xdac.LA3 plate_drive
Xd_ub3 UB3 plate_drive
Xd_lb3 xdac.LB3 plate_drive
Xd_ua6 UA6 plate_drive
Xd_la6 xdac.LA6 plate_drive
Xd_ub6 UB6 plate_drive
Xd_lb6 xdac.LB6 plate_drive
Xd_uga xdac.UGA plate_drive
Xd_ugb xdac.UGB plate_drive

* a known capacitor read the same way, stepped with capacitor A1
Xd_ref REF plate_drive ja=0
Cref REF 0 10f

.control
set num_threads=1
save v.xd_ua1.va#branch v.xd_la1.va#branch v.xd_ub1.va#branch v.xd_lb1.va#branch
save v.xd_ua4.va#branch v.xd_la4.va#branch v.xd_ub4.va#branch v.xd_lb4.va#branch
save v.xd_ua8.va#branch v.xd_la8.va#branch v.xd_ub8.va#branch v.xd_lb8.va#branch
save v.xd_ua2.va#branch v.xd_la2.va#branch v.xd_ub2.va#branch v.xd_lb2.va#branch
save v.xd_ua5.va#branch v.xd_la5.va#branch v.xd_ub5.va#branch v.xd_lb5.va#branch
save v.xd_ua7.va#branch v.xd_la7.va#branch v.xd_ub7.va#branch v.xd_lb7.va#branch
save v.xd_sp.va#branch v.xd_bp.va#branch v.xd_sn.va#branch v.xd_bn.va#branch v.xd_ref.va#branch
* A failed transient leaves no time vector, so finished keeps the value set here.
let finished = 0
tran 0.1n 1650n 0 1n
let finished = time[length(time) - 1] ge 1649n
if finished eq 0
  echo "plates: the transient did not finish"
  quit 1
end

* running charge of every stepped source, on a 0.1 ns grid so that a time is an index
foreach drive ua1 la1 ub1 lb1 ua4 la4 ub4 lb4 ua8 la8 ub8 lb8 ua2 la2 ub2 lb2 ua5 la5 ub5 lb5 ua7 la7 ub7 lb7 sp bp sn bn ref
  let q_{$drive} = integ(v.xd_{$drive}.va#branch)
end
linearize q_ua1 q_la1 q_ub1 q_lb1 q_ua4 q_la4 q_ub4 q_lb4 q_ua8 q_la8 q_ub8 q_lb8 q_ua2 q_la2 q_ub2 q_lb2 q_ua5 q_la5 q_ub5 q_lb5 q_ua7 q_la7 q_ub7 q_lb7 q_sp q_bp q_sn q_bn q_ref

* capacitance seen by each source in each window it steps in, from the mean of both edges; a
* source delivers negative current into a rising node
let grid = 0.1n
let w = 50n
let t0 = 100n
let dv = 50m
compose windows values 0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11 12 12 13 13 0
+ 14 15 16 17 18 19 20 21 14 15 16 17 18 19 20 21
+ 23 23 23 23 24 24 24 24 26 26 26 26 27 27 27 27 29 29 29 29 30 30 30 30
let n = 0
foreach drive ua1 la1 ub1 lb1 ua4 la4 ub4 lb4 ua8 la8 ub8 lb8 ua2 la2 ub2 lb2 ua5 la5 ub5 lb5 ua7 la7 ub7 lb7 sp bp sn bn ref
+ ua1 ub1 ua4 ub4 ua8 ub8 sp sn la1 lb1 la4 lb4 la8 lb8 bp bn
+ ua1 la1 ua2 la2 ub1 lb1 ub2 lb2 ua4 la4 ua5 la5 ub4 lb4 ub5 lb5 ua7 la7 ua8 la8 ub7 lb7 ub8 lb8
  let j = windows[n]
  let charge = q_{$drive}
  let i_up = floor((t0 + j*w - 1n)/grid + 0.5)
  let i_down = floor((t0 + j*w + w/2 - 1n)/grid + 0.5)
  let i_end = floor((t0 + (j + 1)*w - 1n)/grid + 0.5)
  let rise = charge[i_down] - charge[i_up]
  let fall = charge[i_end] - charge[i_down]
  let c_{$drive}_w$&j = -(rise - fall)/(2*dv)
  let n = n + 1
end

* the known capacitor
let reference_ff = c_ref_w0/1f
echo "reference_ff = $&reference_ff"
if abs(reference_ff - 10) gt 0.1
  echo "plates: the 10 fF reference reads $&reference_ff fF"
  quit 1
end

* The Metal5 estimate of each MIM is an element of the netlist, subtracted at its own value. An
* element that is not there leaves its value at -1 and fails the bench.
foreach side a1 b1 a2 b2 a4 b4 a5 b5 a7 b7 a8 b8
  let metal_{$side} = -1
  let metal_{$side} = @c.xdac.xarray.cm_l{$side}[capacitance]
  let value = metal_{$side}
  if value le 0
    echo "plates: no Metal5 estimate on the lower plate of $side"
    quit 1
  end
end
let metal_ff = metal_a4/1f
echo "mim_metal_ff = $&metal_ff"

* each capacitor's value, from its lower plate's source while the upper plate steps alone
let cap_a1 = -c_la1_w14
let cap_b1 = -c_lb1_w15
let cap_a4 = -c_la4_w16
let cap_b4 = -c_lb4_w17
let cap_a8 = -c_la8_w18
let cap_b8 = -c_lb8_w19
let cap_sp = -c_bp_w20
let cap_sn = -c_bn_w21

* plates floating with every switch open
let lower_load_pct = 0
let upper_load_pct = 0
let k = 0
compose step values 0 1 2 3 4 5
foreach side a1 b1 a4 b4 a8 b8
  let j = step[k]
  let lower_ff = (c_l{$side}_w$&j - metal_{$side})/1f
  let upper_ff = c_u{$side}_w$&j/1f
  let cap_pf = cap_{$side}/1p
  let lower_pct = 100*lower_ff*1f/cap_{$side}
  let upper_pct = 100*upper_ff*1f/cap_{$side}
  if lower_ff le 0 or upper_ff le 0
    echo "plates: capacitor $side reads no load"
    quit 1
  end
  echo "cap_{$side}_pf = $&cap_pf"
  echo "lower_{$side}_ff = $&lower_ff"
  echo "lower_{$side}_pct = $&lower_pct"
  echo "upper_{$side}_ff = $&upper_ff"
  echo "upper_{$side}_pct = $&upper_pct"
  let lower_load_pct = max(lower_load_pct, lower_pct)
  let upper_load_pct = max(upper_load_pct, upper_pct)
  let k = k + 1
end

* sampling capacitors' top plates
let k = 12
foreach side sp sn
  let upper_ff = c_{$side}_w$&k/1f
  let cap_pf = cap_{$side}/1p
  let upper_pct = 100*upper_ff*1f/cap_{$side}
  echo "cap_{$side}_pf = $&cap_pf"
  echo "upper_{$side}_ff = $&upper_ff"
  echo "upper_{$side}_pct = $&upper_pct"
  let upper_load_pct = max(upper_load_pct, upper_pct)
  let k = k + 1
end

* share partners, open
let k = 6
foreach side a2 b2 a5 b5 a7 b7
  let lower_ff = (c_l{$side}_w$&k - metal_{$side})/1f
  let upper_ff = c_u{$side}_w$&k/1f
  echo "lower_{$side}_ff = $&lower_ff"
  echo "upper_{$side}_ff = $&upper_ff"
  let k = k + 1
end

* Upper plates of a share pair while its switch is on. What the closed switch and its boost add
* to the joined node is split evenly between the two plates, so a plate carries its own open load
* and half of that.
let added_a1 = c_ua1_w23 + c_ua2_w23 - c_ua1_w0 - c_ua2_w6
let added_b1 = c_ub1_w24 + c_ub2_w24 - c_ub1_w1 - c_ub2_w7
let added_a4 = c_ua4_w26 + c_ua5_w26 - c_ua4_w2 - c_ua5_w8
let added_b4 = c_ub4_w27 + c_ub5_w27 - c_ub4_w3 - c_ub5_w9
let added_a8 = c_ua7_w29 + c_ua8_w29 - c_ua7_w10 - c_ua8_w4
let added_b8 = c_ub7_w30 + c_ub8_w30 - c_ub7_w11 - c_ub8_w5
foreach side a1 b1 a4 b4 a8 b8
  let added_ff = added_{$side}/1f
  echo "share_added_{$side}_ff = $&added_ff"
end

* plate types 1, 4 and 8 while sharing, against their own capacitor
let share_a1_pct = 100*(c_ua1_w0 + added_a1/2)/cap_a1
let share_b1_pct = 100*(c_ub1_w1 + added_b1/2)/cap_b1
let share_a4_pct = 100*(c_ua4_w2 + added_a4/2)/cap_a4
let share_b4_pct = 100*(c_ub4_w3 + added_b4/2)/cap_b4
let share_a8_pct = 100*(c_ua8_w4 + added_a8/2)/cap_a8
let share_b8_pct = 100*(c_ub8_w5 + added_b8/2)/cap_b8
foreach side a1 b1 a4 b4 a8 b8
  let share_pct = share_{$side}_pct
  echo "upper_{$side}_sharing_pct = $&share_pct"
  let upper_load_pct = max(upper_load_pct, share_pct)
end

* A capacitor far from its size means a step went wrong.
foreach side a1 b1 a4 b4 a8 b8 sp sn
  let value = cap_{$side}
  if value lt 6p or value gt 10p
    echo "plates: capacitor $side reads $&value F"
    quit 1
  end
end

echo "lower_load_pct = $&lower_load_pct"
echo "upper_load_pct = $&upper_load_pct"
rusage time
quit 0
.endc
.end
