DAC ladder reset, reference charge and sharing at the cycle timing

* The run starts at cycle 14 of a finished conversion and ends after cycle 12 of the next one.
* Every control falls on a clock edge and rises 2 ns after one, so each change is break-before-make.
.param period=62.5n gap=2n edge=100p
.param t0={2*period}

Vsupply VDD 0 {vdd}
Vcm VCM 0 {vcm}
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}

* the sampling capacitors' top plates sit at VCM until cycle 6
Rsp SP VCM 1k
Rsn SN VCM 1k

* comparator-node bank of the sampler on each upper plate, two 1.5/3 um switches (estimated)
Cl_ua1 UA1 0 5f
Cl_ua2 UA2 0 5f
Cl_ua3 UA3 0 5f
Cl_ua4 UA4 0 5f
Cl_ua5 UA5 0 5f
Cl_ua6 UA6 0 5f
Cl_ua7 UA7 0 5f
Cl_ub1 UB1 0 5f
Cl_ub2 UB2 0 5f
Cl_ub3 UB3 0 5f
Cl_ub4 UB4 0 5f
Cl_ub5 UB5 0 5f
Cl_ub6 UB6 0 5f
Cl_ub7 UB7 0 5f

* controls through 1 kOhm, on from a gap after the start of the first cycle to the end of the last
Vrst rst_s 0 PWL(0 0 {gap} 0 {gap+edge} {vdd} {2*period} {vdd} {2*period+edge} 0)
Vchg chg_s 0 PWL(0 0 {t0+gap} 0 {t0+gap+edge} {vdd} {t0+period} {vdd} {t0+period+edge} 0)
Vgpar gpar_s 0 PWL(0 0 {t0+gap} 0 {t0+gap+edge} {vdd} {t0+3*period} {vdd} {t0+3*period+edge} 0)
Vsh1 sh1_s 0 PWL(0 0 {t0+period+gap} 0 {t0+period+gap+edge} {vdd} {t0+3*period} {vdd} {t0+3*period+edge} 0)
Vsh2 sh2_s 0 PWL(0 0 {t0+3*period+gap} 0 {t0+3*period+gap+edge} {vdd} {t0+5*period} {vdd} {t0+5*period+edge} 0)
Vsh3 sh3_s 0 PWL(0 0 {t0+5*period+gap} 0 {t0+5*period+gap+edge} {vdd} {t0+7*period} {vdd} {t0+7*period+edge} 0)
Vsh4 sh4_s 0 PWL(0 0 {t0+7*period+gap} 0 {t0+7*period+gap+edge} {vdd} {t0+9*period} {vdd} {t0+9*period+edge} 0)
Vsh5 sh5_s 0 PWL(0 0 {t0+9*period+gap} 0 {t0+9*period+gap+edge} {vdd} {t0+11*period} {vdd} {t0+11*period+edge} 0)
Vsh6 sh6_s 0 PWL(0 0 {t0+11*period+gap} 0 {t0+11*period+gap+edge} {vdd} {t0+12*period} {vdd} {t0+12*period+edge} 0)
Vsh7 sh7_s 0 PWL(0 0 {t0+12*period+gap} 0 {t0+12*period+gap+edge} {vdd} {t0+13*period} {vdd} {t0+13*period+edge} 0)
Rrst rst_s RST 1k
Rchg chg_s CHG 1k
Rgpar gpar_s GPAR 1k
Rsh1 sh1_s SH1 1k
Rsh2 sh2_s SH2 1k
Rsh3 sh3_s SH3 1k
Rsh4 sh4_s SH4 1k
Rsh5 sh5_s SH5 1k
Rsh6 sh6_s SH6 1k
Rsh7 sh7_s SH7 1k
Vidle IDLE 0 0

Xladder VDD 0 VCM VREFP VREFN SP SN UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6 UB7
+ RST CHG GPAR SH1 SH2 SH3 SH4 SH5 SH6 SH7 IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE
+ dac_ladder

* end of a conversion: capacitor k holds its step, 0.2 V over 2^(k-1), and the eighth the same as the
* seventh, with the plates pushed to the edge of the node range
.ic v(UA1)=1.0 v(xladder.LA1)=0.8 v(UB1)=0.2 v(xladder.LB1)=0.4
.ic v(UA2)=1.0 v(xladder.LA2)=0.9 v(UB2)=0.2 v(xladder.LB2)=0.3
.ic v(UA3)=1.0 v(xladder.LA3)=0.95 v(UB3)=0.2 v(xladder.LB3)=0.25
.ic v(UA4)=1.0 v(xladder.LA4)=0.975 v(UB4)=0.2 v(xladder.LB4)=0.225
.ic v(UA5)=1.0 v(xladder.LA5)=0.9875 v(UB5)=0.2 v(xladder.LB5)=0.2125
.ic v(UA6)=1.0 v(xladder.LA6)=0.99375 v(UB6)=0.2 v(xladder.LB6)=0.20625
.ic v(UA7)=1.0 v(xladder.LA7)=0.996875 v(UB7)=0.2 v(xladder.LB7)=0.203125
.ic v(xladder.UA8)=1.0 v(xladder.LA8)=0.996875 v(xladder.UB8)=0.2 v(xladder.LB8)=0.203125
.ic v(xladder.UGA)=0.8 v(xladder.LGA)=0.6 v(xladder.UGB)=0.4 v(xladder.LGB)=0.6

.control
set num_threads=1
save v(UA1) v(UA2) v(UA3) v(UA4) v(UA5) v(UA6) v(UA7) v(UB1) v(UB2) v(UB3) v(UB4) v(UB5) v(UB6) v(UB7)
save v(xladder.UA8) v(xladder.UB8)
save v(xladder.LA1) v(xladder.LA2) v(xladder.LA3) v(xladder.LA4) v(xladder.LA5) v(xladder.LA6) v(xladder.LA7) v(xladder.LA8)
save v(xladder.LB1) v(xladder.LB2) v(xladder.LB3) v(xladder.LB4) v(xladder.LB5) v(xladder.LB6) v(xladder.LB7) v(xladder.LB8)
tran 50p 945n 0 0.5n

* capacitor voltages, A from VREFP and B from VREFN (B negative)
let a1 = v(UA1) - v(xladder.LA1)
let a2 = v(UA2) - v(xladder.LA2)
let a3 = v(UA3) - v(xladder.LA3)
let a4 = v(UA4) - v(xladder.LA4)
let a5 = v(UA5) - v(xladder.LA5)
let a6 = v(UA6) - v(xladder.LA6)
let a7 = v(UA7) - v(xladder.LA7)
let a8 = v(xladder.UA8) - v(xladder.LA8)
let b1 = v(UB1) - v(xladder.LB1)
let b2 = v(UB2) - v(xladder.LB2)
let b3 = v(UB3) - v(xladder.LB3)
let b4 = v(UB4) - v(xladder.LB4)
let b5 = v(UB5) - v(xladder.LB5)
let b6 = v(UB6) - v(xladder.LB6)
let b7 = v(UB7) - v(xladder.LB7)
let b8 = v(xladder.UB8) - v(xladder.LB8)

* resample on a 50 ps grid so that a time is an index
linearize a1 a2 a3 a4 a5 a6 a7 a8 b1 b2 b3 b4 b5 b6 b7 b8
let grid = 50p
let vref_a = @vrefp[dc] - @vcm[dc]
let vref_b = @vrefn[dc] - @vcm[dc]
let period = 62.5n
let lsb = 3.125m
* read 1.5 ns after a switch opens, when it is off and the next one is not yet on
let settle = 1.5n
if length(a1) < 945n/grid
  echo "settle: the transient stopped early"
  quit 1
end

* reset residue just after RST opens; capacitor 1 is left out because CHG overwrites it
let n = floor((2*period + settle)/grid + 0.5)
let reset_residue_lsb = 0
foreach k 2 3 4 5 6 7 8
  let cap_a = a$k
  let cap_b = b$k
  let reset_residue_lsb = max(reset_residue_lsb, max(abs(cap_a[n]), abs(cap_b[n]))/lsb)
end

* reference charge of capacitor 1 with the gain capacitor: settled before CHG opens, kept after
let n = floor((3*period - 0.2n)/grid + 0.5)
let charge_settle_pct = 100*max(abs(a1[n]/vref_a - 1), abs(b1[n]/vref_b - 1))
let n = floor((3*period + settle)/grid + 0.5)
let charge_error_pct = 100*max(abs(a1[n]/vref_a - 1), abs(b1[n]/vref_b - 1))

* sharing: capacitor k+1 at the end of slot k against half of capacitor k at its start. The gain
* capacitor makes the first share other than a half, so pair 1-2 counts the difference left between
* its two capacitors.
let slot_end = vector(8)
let slot_end[1] = 5
let slot_end[2] = 7
let slot_end[3] = 9
let slot_end[4] = 11
let slot_end[5] = 13
let slot_end[6] = 14
let slot_end[7] = 15
let share_error_lsb = 0
let k = 1
foreach next 2 3 4 5 6 7 8
  let n_end = floor((slot_end[k]*period + settle)/grid + 0.5)
  let n_start = floor((slot_end[k - 1]*period + settle)/grid + 0.5)
  foreach side a b
    if k = 1
      let error = ({$side}1[n_end] - {$side}2[n_end])/2
    else
      let giver = {$side}$&k
      let taker = {$side}$next
      let error = taker[n_end] - giver[n_start]/2
    end
    let error_lsb = abs(error)/lsb
    let share_error_lsb = max(share_error_lsb, error_lsb)
    echo "pair $&k, side $side: $&error_lsb LSB"
  end
  let k = k + 1
end

echo "share_error_lsb = $&share_error_lsb"
echo "reset_residue_lsb = $&reset_residue_lsb"
echo "charge_settle_pct = $&charge_settle_pct"
echo "charge_error_pct = $&charge_error_pct"
quit 0
.endc
.end
