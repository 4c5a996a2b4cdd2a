* comparator input capacitance, preamp gain and current
.param vxoff=0 iq=0.2u tq=1n tedge=100p

VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VCMS vcms 0 {vcm}

* enable on, strongarm clock low: both chains keep their strongarm in reset
VEN ens 0 {vdd}
REN ens en 1k
VCLK clks 0 0
RCLK clks clk 1k

* chain 1: charge pulse into one input, the other input held at VCM
* the 100 MOhm bias is slow against the 20 ns of a measurement
VX xbias 0 {vcm+vxoff}
RX xbias x 100meg
IQ 0 x pulse(0 {iq} 5n {tedge} {tedge} {tq} 1)
RN vcms xn 1k
XPA vddp 0 x xn outp outn en preamp
XSA vdd 0 outp outn sap san clk strongarm
XSR vdd 0 san sap q qb sr_latch
CQ q 0 5f $ estimated sequencer input
CQB qb 0 2f $ estimated wire

* chain 2: both inputs ramped apart, 0.2 V each way, as the two stacks move
VRP rps 0 pwl(0 {vcm} 50n {vcm} 1050n {vcm+0.2} 1100n {vcm+0.2} 2100n {vcm} 2150n {vcm} 3150n {vcm-0.2})
VRN rns 0 pwl(0 {vcm} 50n {vcm} 1050n {vcm-0.2} 1100n {vcm-0.2} 2100n {vcm} 2150n {vcm} 3150n {vcm+0.2})
XPA2 vdd 0 rps rns outp2 outn2 en preamp
XSA2 vdd 0 outp2 outn2 sap2 san2 clk strongarm
XSR2 vdd 0 san2 sap2 q2 qb2 sr_latch
CQ2 q2 0 5f $ estimated sequencer input
CQB2 qb2 0 2f $ estimated wire

* the latches would otherwise start on their metastable point and draw crossbar current
.ic v(xsr.qi)=0 v(xsr2.qi)=0

.control
set num_threads=1
let qin = 0.2e-6*(1e-9 + 100e-12)
let cx = vector(3)
let gain = 0
let current = 0
let failed = 0
let k = 0

* single-ended pulses at VCM and with 200 mV on the measured input either way
save x outp outn vddp#branch
foreach offset 0 0.2 -0.2
  alterparam vxoff = $offset
  reset
  tran 10p 30n 0 50p
  let x0 = -1
  let x1 = -1
  meas tran x0 find v(x) at=4.5n
  meas tran x1 find v(x) at=25n
  if x0 = -1 or x1 = -1
    let failed = 1
  end
  let cx[k] = qin/(x1 - x0)*1e15
  if k = 0
    let d0 = -1
    let d1 = -1
    let i0 = 1
    let vdiff = v(outp) - v(outn)
    meas tran d0 find vdiff at=4.5n
    meas tran d1 find vdiff at=25n
    meas tran i0 avg vddp#branch from=1n to=4.5n
    if d0 = -1 or d1 = -1 or i0 = 1
      let failed = 1
    end
    let gain = (d1 - d0)/(x1 - x0)
    let current = -i0*1e6
  end
  let k = k + 1
end

* differential charge curve, odd part over 200 mV on each input
save vrp#branch
alterparam vxoff = 0
reset
tran 0.5n 3150n 0 1n
let q = -integ(vrp#branch)
let qa = 1
let qb = 1
let qp = 1
let qm = 1
meas tran qa find q at=50n
meas tran qb find q at=75n
meas tran qp find q at=1050n
meas tran qm find q at=3150n
if qa = 1 or qb = 1 or qp = 1 or qm = 1
  let failed = 1
end
let cd_vcm = (qb - qa)/5e-3*1e15
let cd_sat = (qp - qm)/2/0.2*1e15

if failed = 0
  let cx_vcm = cx[0]
  let cx_sat = cx[1]
  if abs(cx[2] - cx[0]) gt abs(cx[1] - cx[0])
    let cx_sat = cx[2]
  end
  let cx_change = 100*(cx_sat - cx_vcm)/cx_vcm
  let cx_shift = cx_sat - cx_vcm
  let cx_sat_pos = cx[1]
  let cx_sat_neg = cx[2]
  let cd_change = 100*(cd_sat - cd_vcm)/cd_vcm
  echo "cx_vcm_ff = $&cx_vcm"
  echo "cx_sat_ff = $&cx_sat"
  echo "cx_change_pct = $&cx_change"
  echo "cx_shift_ff = $&cx_shift"
  echo "cx_sat_pos_ff = $&cx_sat_pos"
  echo "cx_sat_neg_ff = $&cx_sat_neg"
  echo "cx_diff_vcm_ff = $&cd_vcm"
  echo "cx_diff_sat_ff = $&cd_sat"
  echo "cx_diff_change_pct = $&cd_change"
  echo "preamp_gain = $&gain"
  echo "preamp_ua = $&current"
else
  echo "cx: a measure found no value"
  quit 1
end
.endc
.end
