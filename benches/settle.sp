DAC ladder reset, reference charge and sharing at the cycle timing

* The run starts eight cycles before cycle 14 of a finished conversion, the reset time that the
* boost rail needs after power-up, and ends after cycle 12 of the next conversion. Every control falls on a
* clock edge and rises 2.5 ns after one, the PH1 delay, so each change is break-before-make.
.param period=62.5n gap=2.5n edge=100p

* The floating plates and the level-shifter latches leave the operating point without a solution
* otherwise. 10 GOhm moves an 8 pF plate by under 0.1 mV in a microsecond.
.option rshunt=1e10
.param t14={8*period}

Vsupply VDD 0 {vdd}
Vcm VCM 0 {vcm}
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}

* clock and phases for the boost pump
Vclk clk_s 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Rclk clk_s CLK 1k
Cclk CLK 0 5f $ estimated clock wire
Xphase VDD 0 CLK PH1 PH2 phase_gen
Xpump VDD 0 VREFN PH1 PH2 VB boost_pump

* the sampling capacitors' top plates sit at VCM until cycle 6
Rsp SP VCM 1k
Rsn SN VCM 1k

* comparator-node bank of the sampler on each upper plate, two 1/2 um switches (estimated)
Cl_ua1 UA1 0 4f
Cl_ua2 UA2 0 4f
Cl_ua3 UA3 0 4f
Cl_ua4 UA4 0 4f
Cl_ua5 UA5 0 4f
Cl_ua6 UA6 0 4f
Cl_ua7 UA7 0 4f
Cl_ub1 UB1 0 4f
Cl_ub2 UB2 0 4f
Cl_ub3 UB3 0 4f
Cl_ub4 UB4 0 4f
Cl_ub5 UB5 0 4f
Cl_ub6 UB6 0 4f
Cl_ub7 UB7 0 4f

* controls through 1 kOhm, on from a gap after the start of the first cycle to the end of the last
VRST rst_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+3*period} {vdd} {t14+3*period+edge} 0)
VCHG chg_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+3*period} {vdd} {t14+3*period+edge} 0)
VGPAR gpar_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+5*period} {vdd} {t14+5*period+edge} 0)
VSH1 sh1_s 0 PWL(0 0 {t14+3*period+gap} 0 {t14+3*period+gap+edge} {vdd} {t14+5*period} {vdd} {t14+5*period+edge} 0)
VSH2 sh2_s 0 PWL(0 0 {t14+5*period+gap} 0 {t14+5*period+gap+edge} {vdd} {t14+7*period} {vdd} {t14+7*period+edge} 0)
VSH3 sh3_s 0 PWL(0 0 {t14+7*period+gap} 0 {t14+7*period+gap+edge} {vdd} {t14+9*period} {vdd} {t14+9*period+edge} 0)
VSH4 sh4_s 0 PWL(0 0 {t14+9*period+gap} 0 {t14+9*period+gap+edge} {vdd} {t14+11*period} {vdd} {t14+11*period+edge} 0)
VSH5 sh5_s 0 PWL(0 0 {t14+11*period+gap} 0 {t14+11*period+gap+edge} {vdd} {t14+13*period} {vdd} {t14+13*period+edge} 0)
VSH6 sh6_s 0 PWL(0 0 {t14+13*period+gap} 0 {t14+13*period+gap+edge} {vdd} {t14+14*period} {vdd} {t14+14*period+edge} 0)
VSH7 sh7_s 0 PWL(0 0 {t14+14*period+gap} 0 {t14+14*period+gap+edge} {vdd} {t14+15*period} {vdd} {t14+15*period+edge} 0)
VHL1 hl1_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+9*period} {vdd} {t14+9*period+edge} 0)
VHL2 hl2_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+10*period} {vdd} {t14+10*period+edge} 0)
VHL3 hl3_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+11*period} {vdd} {t14+11*period+edge} 0)
VHL4 hl4_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+12*period} {vdd} {t14+12*period+edge} 0)
VHL5 hl5_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+13*period} {vdd} {t14+13*period+edge} 0)
VHL6 hl6_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+14*period} {vdd} {t14+14*period+edge} 0)
VHL7 hl7_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+15*period} {vdd} {t14+15*period+edge} 0)
VHL8 hl8_s 0 PWL(0 0 {t14+gap} 0 {t14+gap+edge} {vdd} {t14+15*period} {vdd} {t14+15*period+edge} 0)
RRST rst_s RST 1k
RCHG chg_s CHG 1k
RGPAR gpar_s GPAR 1k
RSH1 sh1_s SH1 1k
RSH2 sh2_s SH2 1k
RSH3 sh3_s SH3 1k
RSH4 sh4_s SH4 1k
RSH5 sh5_s SH5 1k
RSH6 sh6_s SH6 1k
RSH7 sh7_s SH7 1k
RHL1 hl1_s HL1 1k
RHL2 hl2_s HL2 1k
RHL3 hl3_s HL3 1k
RHL4 hl4_s HL4 1k
RHL5 hl5_s HL5 1k
RHL6 hl6_s HL6 1k
RHL7 hl7_s HL7 1k
RHL8 hl8_s HL8 1k
Vidle IDLE 0 0

.include netlist/dac.spice
Xdac VDD 0 VB VREFN VCM VCM VCM VCM VCM SP SN UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6
+ UB7 0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VREFP RST HL1 HL2 HL3 HL4 HL5 HL6 HL7 HL8 CHG GPAR SH1
+ SH2 SH3 SH4 SH5 SH6 SH7 IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE dac

* end of a conversion: capacitor k holds its step, 0.2 V over 2^(k-1), and the eighth the same as the
* seventh, with the plates pushed to the edge of the node range
.ic v(UA1)=1.0 v(xdac.LA1)=0.8 v(UB1)=0.2 v(xdac.LB1)=0.4
.ic v(UA2)=1.0 v(xdac.LA2)=0.9 v(UB2)=0.2 v(xdac.LB2)=0.3
.ic v(UA3)=1.0 v(xdac.LA3)=0.95 v(UB3)=0.2 v(xdac.LB3)=0.25
.ic v(UA4)=1.0 v(xdac.LA4)=0.975 v(UB4)=0.2 v(xdac.LB4)=0.225
.ic v(UA5)=1.0 v(xdac.LA5)=0.9875 v(UB5)=0.2 v(xdac.LB5)=0.2125
.ic v(UA6)=1.0 v(xdac.LA6)=0.99375 v(UB6)=0.2 v(xdac.LB6)=0.20625
.ic v(UA7)=1.0 v(xdac.LA7)=0.996875 v(UB7)=0.2 v(xdac.LB7)=0.203125
.ic v(xdac.UA8)=1.0 v(xdac.LA8)=0.996875 v(xdac.UB8)=0.2 v(xdac.LB8)=0.203125
.ic v(xdac.UGA)=0.8 v(xdac.UGB)=0.4

.control
set num_threads=1
save v(UA1) v(UA2) v(UA3) v(UA4) v(UA5) v(UA6) v(UA7) v(UB1) v(UB2) v(UB3) v(UB4) v(UB5) v(UB6) v(UB7)
save v(xdac.UA8) v(xdac.UB8)
save v(xdac.LA1) v(xdac.LA2) v(xdac.LA3) v(xdac.LA4) v(xdac.LA5) v(xdac.LA6) v(xdac.LA7) v(xdac.LA8)
save v(vb)
save v(xdac.LB1) v(xdac.LB2) v(xdac.LB3) v(xdac.LB4) v(xdac.LB5) v(xdac.LB6) v(xdac.LB7) v(xdac.LB8)
tran 50p 1450n 0 0.5n

* the stop time, read on the raw points before linearize
let stop_time = time[length(time) - 1]
if stop_time lt 1449n
  echo "settle: the transient stopped early"
  quit 1
end

* capacitor voltages, A from VREFP and B from VREFN (B negative)
let a1 = v(UA1) - v(xdac.LA1)
let a2 = v(UA2) - v(xdac.LA2)
let a3 = v(UA3) - v(xdac.LA3)
let a4 = v(UA4) - v(xdac.LA4)
let a5 = v(UA5) - v(xdac.LA5)
let a6 = v(UA6) - v(xdac.LA6)
let a7 = v(UA7) - v(xdac.LA7)
let a8 = v(xdac.UA8) - v(xdac.LA8)
let b1 = v(UB1) - v(xdac.LB1)
let b2 = v(UB2) - v(xdac.LB2)
let b3 = v(UB3) - v(xdac.LB3)
let b4 = v(UB4) - v(xdac.LB4)
let b5 = v(UB5) - v(xdac.LB5)
let b6 = v(UB6) - v(xdac.LB6)
let b7 = v(UB7) - v(xdac.LB7)
let b8 = v(xdac.UB8) - v(xdac.LB8)

* Differential and common-mode voltage of each pair. The comparator sees the difference, and
* the common mode of every inserted pair lands on both comparator nodes alike.
let d1 = a1 - b1
let d2 = a2 - b2
let d3 = a3 - b3
let d4 = a4 - b4
let d5 = a5 - b5
let d6 = a6 - b6
let d7 = a7 - b7
let d8 = a8 - b8
let m1 = (a1 + b1)/2
let m2 = (a2 + b2)/2
let m3 = (a3 + b3)/2
let m4 = (a4 + b4)/2
let m5 = (a5 + b5)/2
let m6 = (a6 + b6)/2
let m7 = (a7 + b7)/2
let m8 = (a8 + b8)/2

* plates against VCM
let pa2 = v(UA2) - @vcm[dc]
let pa3 = v(UA3) - @vcm[dc]
let pa4 = v(UA4) - @vcm[dc]
let pa5 = v(UA5) - @vcm[dc]
let pa6 = v(UA6) - @vcm[dc]
let pa7 = v(UA7) - @vcm[dc]
let pa8 = v(xdac.UA8) - @vcm[dc]
let pb2 = v(UB2) - @vcm[dc]
let pb3 = v(UB3) - @vcm[dc]
let pb4 = v(UB4) - @vcm[dc]
let pb5 = v(UB5) - @vcm[dc]
let pb6 = v(UB6) - @vcm[dc]
let pb7 = v(UB7) - @vcm[dc]
let pb8 = v(xdac.UB8) - @vcm[dc]
let qa1 = v(xdac.LA1) - @vcm[dc]
let qa8 = v(xdac.LA8) - @vcm[dc]
let qb1 = v(xdac.LB1) - @vcm[dc]
let qb8 = v(xdac.LB8) - @vcm[dc]
let vbrail = v(vb)

* resample on a 50 ps grid so that a time is an index
linearize a1 a2 a3 a4 a5 a6 a7 a8 b1 b2 b3 b4 b5 b6 b7 b8 d1 d2 d3 d4 d5 d6 d7 d8 m1 m2 m3 m4 m5 m6 m7 m8 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pb2 pb3 pb4 pb5 pb6 pb7 pb8 qa1 qa8 qb1 qb8 vbrail
let grid = 50p
let vref_a = @vrefp[dc] - @vcm[dc]
let vref_b = @vrefn[dc] - @vcm[dc]
let period = 62.5n
let t14 = 8*period
* The reset residue is read on each plate pair alone, in half the converter's LSB. The shares are
* read on the differential voltage in the converter's LSB.
let side_lsb = 3.125m
let lsb = 6.25m
* read 1.5 ns after a switch opens, when it is off and the next one is not yet on
let settle = 1.5n

* reset residue just after RST opens; capacitor 1 has no reset, it charges over the same cycles
let n = floor((t14 + 3*period + settle)/grid + 0.5)
let reset_residue_lsb = 0
foreach k 2 3 4 5 6 7 8
  let cap_a = a$k
  let cap_b = b$k
  let reset_residue_lsb = max(reset_residue_lsb, max(abs(cap_a[n]), abs(cap_b[n]))/side_lsb)
end

* every plate against VCM just after RST opens; capacitor 1's upper plates are left out as above,
* and the lower plates of capacitors 1 and 8 stand for the rest, which stay on HL
let plate_residue_mv = 0
foreach plate pa2 pa3 pa4 pa5 pa6 pa7 pa8 pb2 pb3 pb4 pb5 pb6 pb7 pb8 qa1 qa8 qb1 qb8
  let plate_residue_mv = max(plate_residue_mv, 1000*abs({$plate}[n]))
end
let vb_min = vecmin(vbrail[floor(t14/grid),length(vbrail) - 1])

* reference charge of capacitor 1 with the gain capacitor: settled before CHG opens, kept after
let n = floor((t14 + 3*period - 0.2n)/grid + 0.5)
let charge_settle_pct = 100*max(abs(a1[n]/vref_a - 1), abs(b1[n]/vref_b - 1))
let n = floor((t14 + 3*period + settle)/grid + 0.5)
let charge_error_pct = 100*max(abs(a1[n]/vref_a - 1), abs(b1[n]/vref_b - 1))

* sharing: capacitor k+1 at the end of slot k against half of capacitor k at its start. The gain
* capacitor makes the first share other than a half, so pair 1-2 counts the difference left between
* its two capacitors.
let slot_end = vector(8)
let slot_end[1] = 7
let slot_end[2] = 9
let slot_end[3] = 11
let slot_end[4] = 13
let slot_end[5] = 15
let slot_end[6] = 16
let slot_end[7] = 17
let share_error_lsb = 0
let k = 1
foreach next 2 3 4 5 6 7 8
  let n_end = floor((t14 + (slot_end[k] - 2)*period + settle)/grid + 0.5)
  let n_start = floor((t14 + (slot_end[k - 1] - 2)*period + settle)/grid + 0.5)
  if k = 1
    let error = (d1[n_end] - d2[n_end])/2
  else
    let giver = d$&k
    let taker = d$next
    let error = taker[n_end] - giver[n_start]/2
  end
  let error_lsb = abs(error)/lsb
  let share_error_lsb = max(share_error_lsb, error_lsb)
  echo "pair $&k: $&error_lsb LSB"
  let k = k + 1
end

* Common mode that the stack puts on both comparator nodes, capacitor by capacitor in the order of
* insertion, each read after its last share. The worst partial sum is kept, because each decision
* sees the stack up to its own capacitor.
let stack_cm = 0
let stack_cm_mv = 0
let k = 1
while k le 8
  let slot = min(k, 7)
  let n_end = floor((t14 + (slot_end[slot] - 2)*period + settle)/grid + 0.5)
  let pair_cm = m$&k
  let stack_cm = stack_cm + pair_cm[n_end]
  let stack_cm_mv = max(stack_cm_mv, 1000*abs(stack_cm))
  let pair_cm_mv = 1000*pair_cm[n_end]
  echo "capacitor $&k: common mode $&pair_cm_mv mV"
  let k = k + 1
end

echo "share_error_lsb = $&share_error_lsb"
echo "stack_cm_mv = $&stack_cm_mv"
echo "reset_residue_lsb = $&reset_residue_lsb"
echo "charge_settle_pct = $&charge_settle_pct"
echo "charge_error_pct = $&charge_error_pct"
echo "plate_residue_mv = $&plate_residue_mv"
echo "vb_min = $&vb_min"
quit 0
.endc
.end
