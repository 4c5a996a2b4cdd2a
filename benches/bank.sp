* bank: which comparator node each switch of the sampler's comparator-node bank joins to its upper plate

* Every upper plate sits on a bench source, the A plates at 0.9 V and the B plates at 0.3 V. Each
* slot first joins XP and XN to the sampling top plates at VCM through CE0, then closes one bank
* control alone. CSk must bring the A plate onto XP and the B plate onto XN, and CXk the other way
* round, so XP - XN ends near +0.6 V for CSk and near -0.6 V for CXk.
.param slot=40n clear=8n

* supplies, the gate rail and the plates
Vdd VDD 0 {vdd}
Vcm VCM 0 {vcm}
Vrefn VREFN 0 {vrefn}
Vvb VB 0 {vdd+vrefn}
Vin_p VIP 0 {vcm}
Vin_n VIN 0 {vcm}
Vsp SP 0 {vcm}
Vsn SN 0 {vcm}
Vua UA 0 0.9
Vub UB 0 0.3
Rxp XP VCM 10Meg
Rxn XN VCM 10Meg

* input side open, top plates held by the bench
Voff OFF 0 0

* CE0 in the first part of every slot
Vce0 ce0_src 0 pulse(0 {vdd} 0 0.2n 0.2n {clear - 0.4n} {slot})
Rce0 ce0_src CE0 1k

* one bank control per slot, CS1..CS7 in slots 0 to 6 and CX1..CX7 in slots 7 to 13
.subckt bank_control OUT n=0
V1 src 0 pulse(0 {vdd} {n*slot + clear + 2n} 0.2n 0.2n {slot - clear - 4.4n} 1)
R1 src OUT 1k
.ends bank_control
Xcs1 CS1 bank_control n=0
Xcs2 CS2 bank_control n=1
Xcs3 CS3 bank_control n=2
Xcs4 CS4 bank_control n=3
Xcs5 CS5 bank_control n=4
Xcs6 CS6 bank_control n=5
Xcs7 CS7 bank_control n=6
Xcx1 CX1 bank_control n=7
Xcx2 CX2 bank_control n=8
Xcx3 CX3 bank_control n=9
Xcx4 CX4 bank_control n=10
Xcx5 CX5 bank_control n=11
Xcx6 CX6 bank_control n=12
Xcx7 CX7 bank_control n=13

.include netlist/dac.spice
Xdac VDD 0 VB VREFN VIP VIN VCM XP XN SP SN UA UA UA UA UA UA UA UB UB UB UB UB UB UB OFF OFF OFF
+ CE0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CX1 CX2 CX3 CX4 CX5 CX6 CX7 VREFN VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac

* comparator input, estimated
Cxp XP 0 30f
Cxn XN 0 30f

.control
save v(xp) v(xn)
tran 0.1n 560n 0 0.5n

* XP - XN 2 ns before each slot ends
let errors = 0
let n = 0
while n lt 14
  let t_read = (n + 1) * 40n - 2n
  meas tran xp_end find v(xp) at=$&t_read
  meas tran xn_end find v(xn) at=$&t_read
  let difference = xp_end - xn_end
  let expected = 0.6
  if n ge 7
    let expected = -0.6
  end
  if difference * expected lt 0.18
    let errors = errors + 1
  end
  echo "bank_difference_$&n = $&difference"
  let n = n + 1
end
echo "bank_wiring_errors = $&errors"
rusage time
.endc
.end
