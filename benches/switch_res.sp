DAC switch resistance over node voltage

* Every port sits on the swept node voltage VX through its own offset source. A transmission gate
* between two ports is measured at DC from a small offset. Behind an internal plate (the input
* switch) it is measured at 10 MHz through the capacitor, where the real part of the impedance is
* the switch alone. The bootstrapped switches need their boost, so they are measured in transients
* with the boost pump running from the phase generator.

* Plates behind open switches float at DC and the operating point fails to converge without a path
* to ground. 10 GOhm changes no resistance here.
.option rshunt=1e10

.param period=62.5n
* first PH1 after the pump has run for three cycles
.param tclose={10n + 3*period + 2.5n}
* VX holds at VCM when the switch closes, then sweeps up to 1.0 V and down to 0.2 V
.param tup={tclose + 30n} ttop={tup + 100n} tdown={ttop + 400n} tend={tdown + 30n}

Vsupply VDD 0 {vdd}
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}
Vcm VCM 0 {vcm}
Vx VX 0 PWL(0 {vcm} {tup} {vcm} {ttop} 1.0 {tdown} 0.2 {tend} 0.2)

* clock and phases for the boost pump
Vclk clk_s 0 PULSE(0 {vdd} 10n 100p 100p {period/2 - 100p} {period})
Rclk clk_s CLK 1k
Cclk CLK 0 5f $ estimated clock wire
Xphase VDD 0 CLK PH1 PH2 phase_gen
Xpump VDD 0 VREFN PH1 PH2 VB boost_pump

* ports on the swept voltage
Vvip VIP VX 0 AC 0
Vvin VIN VX 0
Vxp XP VX 0
Vxn XN VX 0
Vsp SP VX 0
Vsn SN VX 0
Vua1 UA1 ua1_s 0
Voff_ua1 ua1_s VX 0
Vua2 UA2 VX 0
Vua3 UA3 VX 0
Vua4 UA4 VX 0
Vua5 UA5 VX 0
Vua6 UA6 VX 0
Vua7 UA7 VX 0
Vub1 UB1 ub1_s 0
Voff_ub1 ub1_s VX 0
Vub2 UB2 VX 0
Vub3 UB3 VX 0
Vub4 UB4 VX 0
Vub5 UB5 VX 0
Vub6 UB6 VX 0
Vub7 UB7 VX 0

* controls, logic levels through 1 kOhm; the bootstrapped ones close at the first PH1 of cycle 3
Vtrk trk_s 0 0
Vflp flp_s 0 0
Vtop top_s 0 PWL(0 0 1n 0)
Vce0 ce0_s 0 0
Vcs1 cs1_s 0 0
Vrst rst_s 0 PWL(0 0 1n 0)
Vsh1 sh1_s 0 PWL(0 0 1n 0)
Vxs1 xs1_s 0 0
Vxx1 xx1_s 0 0
Vchg chg_s 0 0
Rtrk trk_s TRK 1k
Rflp flp_s FLP 1k
Rtop top_s TOP 1k
Rce0 ce0_s CE0 1k
Rcs1 cs1_s CS1 1k
Rrst rst_s RST 1k
Rsh1 sh1_s SH1 1k
Rxs1 xs1_s XS1 1k
Rxx1 xx1_s XX1 1k
Rchg chg_s CHG 1k
Vidle IDLE 0 0

.include netlist/dac.spice
Xdac VDD 0 VB VREFN VIP VIN VCM XP XN SP SN UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6 UB7
+ TRK FLP TOP CE0 CS1 IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE VREFP RST
+ IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE CHG IDLE SH1 IDLE IDLE IDLE IDLE IDLE IDLE XS1 IDLE IDLE
+ IDLE IDLE IDLE IDLE XX1 IDLE IDLE IDLE IDLE IDLE IDLE dac

.control
set num_threads=1
let delta = 5m
let vhigh = @vsupply[dc]
op
set results = $curplot

* crossbar, XS1 and XX1 together give two parallel paths SP-LA1-SN and SP-LB1-SN of two switches each
alter vxs1 dc = vhigh
alter vxx1 dc = vhigh
dc vx 0.2 1.0 0.02
set base = $curplot
alter vsp dc = delta
dc vx 0.2 1.0 0.02
let ra = delta/abs(vsp#branch - {$base}.vsp#branch)
set run = $curplot
setplot $results
let r_cross_kohm = vecmax({$run}.ra)/1k
alter vsp dc = 0
alter vxs1 dc = 0
alter vxx1 dc = 0

* reference charge, rail side: UA1 at VREFP and UB1 at VREFN
alter vchg dc = vhigh
alter vx dc = 1.0
op
set base = $curplot
alter voff_ua1 dc = -delta
op
let ra = delta/abs(vua1#branch - {$base}.vua1#branch)
set run = $curplot
setplot $results
let r_refp_kohm = {$run}.ra/1k
alter voff_ua1 dc = 0
alter vx dc = 0.2
op
set base = $curplot
alter voff_ub1 dc = delta
op
let rb = delta/abs(vub1#branch - {$base}.vub1#branch)
set run = $curplot
setplot $results
let r_refn_kohm = {$run}.rb/1k
alter voff_ub1 dc = 0
alter vchg dc = 0

* comparator-node bank, CS1 from UA1 to XP and UB1 to XN
alter vcs1 dc = vhigh
dc vx 0.2 1.0 0.02
set base = $curplot
alter voff_ua1 dc = delta
alter voff_ub1 dc = delta
dc vx 0.2 1.0 0.02
let ra = delta/abs(vua1#branch - {$base}.vua1#branch)
let rb = delta/abs(vub1#branch - {$base}.vub1#branch)
set run = $curplot
setplot $results
let r_cnode_kohm = max(vecmax({$run}.ra), vecmax({$run}.rb))/1k
alter voff_ua1 dc = 0
alter voff_ub1 dc = 0
alter vcs1 dc = 0

* CE0 from SP to XP
alter vce0 dc = vhigh
dc vx 0.2 1.0 0.02
set base = $curplot
alter vsp dc = delta
dc vx 0.2 1.0 0.02
let ra = delta/abs(vsp#branch - {$base}.vsp#branch)
set run = $curplot
setplot $results
let r_ce0_kohm = vecmax({$run}.ra)/1k
alter vsp dc = 0
alter vce0 dc = 0

* input switch, VIP to BP and through C_S to SP at 10 MHz; bottom-plate flip from VIP
* through TRK and FLP to VCM, less the input switch
alter vtrk dc = vhigh
let r_input = vector(9)
let r_flip = vector(9)
let n = 0
while n < 9
  alter vx dc = 0.2 + 0.1*n
  alter @vvip[acmag] = 1
  ac lin 1 10meg 10meg
  let ra = real(-1/vvip#branch)
  set run = $curplot
  setplot $results
  let r_input[n] = {$run}.ra
  alter @vvip[acmag] = 0
  alter vflp dc = vhigh
  alter vcm dc = 0.2 + 0.1*n
  op
  set base = $curplot
  alter vvip dc = delta
  op
  let ra = delta/abs(vvip#branch - {$base}.vvip#branch)
  set run = $curplot
  setplot $results
  let r_flip[n] = {$run}.ra - r_input[n]
  alter vvip dc = 0
  alter vflp dc = 0
  alter vcm dc = 0.6
  let n = n + 1
end
let r_input_kohm = vecmax(r_input)/1k
let r_flip_kohm = vecmax(r_flip)/1k
alter vtrk dc = 0

* Bootstrapped switches, in transients with the pump. Sharing: SH1 joins UA1 to UA2 and UB1 to
* UB2 while both sides sweep together, UA1 and UB1 5 mV above. A second run without the offset
* takes out the displacement currents of the sweep.
let grid = 0.5n
let t_close = 10n + 3*62.5n + 2.5n
let t_top = t_close + 130n
let t_down = t_top + 400n
let t_stop = t_down + 30n
alter @vsh1[pwl] = [ 0 0 $&t_close 0 $&t_close 100p $&vhigh ]
alter voff_ua1 dc = delta
alter voff_ub1 dc = delta
tran 0.5n $&t_stop 0 0.5n
let ia = vua1#branch
let ib = vub1#branch
let vb_share = v(vb)
linearize ia ib vb_share
set share = $curplot
setplot $results
alter voff_ua1 dc = 0
alter voff_ub1 dc = 0
tran 0.5n $&t_stop 0 0.5n
let ia = vua1#branch
let ib = vub1#branch
linearize ia ib
set share0 = $curplot
* the times live in the results plot, not in a transient's
setplot $results
alter @vsh1[pwl] = [ 0 0 1n 0 ]

* Reset: RST joins every upper plate and TOP joins SP and SN to VCM while the plates sweep. The
* resistance is (V - VCM)/I at least 50 mV away from VCM and the small-signal slope within 30 mV
* of it, so that it never divides by a vanishing current.
alter @vrst[pwl] = [ 0 0 $&t_close 0 $&t_close 100p $&vhigh ]
alter @vtop[pwl] = [ 0 0 $&t_close 0 $&t_close 100p $&vhigh ]
tran 0.5n $&t_stop 0 0.5n
let ir = vua2#branch
let itop = vsp#branch
let vplate = v(vx)
let vb_reset = v(vb)
linearize ir itop vplate vb_reset
set reset = $curplot
setplot $results

* indices: the down sweep from 1.0 V to 0.2 V, and its points 30 mV and 50 mV from VCM
let n_first = floor((t_top + 10n)/grid + 0.5)
let n_last = floor((t_down - 5n)/grid + 0.5)
let slope = 0.8/400n
let n_hi3 = floor((t_top + (1.0 - 0.63)/slope)/grid + 0.5)
let n_lo3 = floor((t_top + (1.0 - 0.57)/slope)/grid + 0.5)
let n_hi5 = floor((t_top + (1.0 - 0.65)/slope)/grid + 0.5)
let n_lo5 = floor((t_top + (1.0 - 0.55)/slope)/grid + 0.5)
* ngspice reads a plot named by a variable inside an if condition wrongly, so the lengths are
* taken first
let ok = 1
let have_share = length({$share}.ia)
let have_share0 = length({$share0}.ia)
let have_reset = length({$reset}.ir)
if have_share < n_last + 1
  let ok = 0
end
if have_share0 < n_last + 1
  let ok = 0
end
if have_reset < n_last + 1
  let ok = 0
end
if ok = 0
  echo "switch_res: a transient stopped early"
  quit 1
end

let da = {$share}.ia[n_first,n_last] - {$share0}.ia[n_first,n_last]
let db = {$share}.ib[n_first,n_last] - {$share0}.ib[n_first,n_last]
let r_share_kohm = max(vecmax(delta/abs(da)), vecmax(delta/abs(db)))/1k
let vb_min = vecmin({$share}.vb_share[n_first,n_last])

let v_far = {$reset}.vplate[n_first,n_hi5]
let i_far = {$reset}.ir[n_first,n_hi5]
let r_far_hi = vecmax(abs((v_far - 0.6)/i_far))
let t_far = {$reset}.itop[n_first,n_hi5]
let r_top_hi = vecmax(abs((v_far - 0.6)/t_far))
let v_far = {$reset}.vplate[n_lo5,n_last]
let i_far = {$reset}.ir[n_lo5,n_last]
let r_far_lo = vecmax(abs((v_far - 0.6)/i_far))
let t_far = {$reset}.itop[n_lo5,n_last]
let r_top_lo = vecmax(abs((v_far - 0.6)/t_far))
let dv = {$reset}.vplate[n_hi3] - {$reset}.vplate[n_lo3]
let r_near = abs(dv/({$reset}.ir[n_hi3] - {$reset}.ir[n_lo3]))
let r_top_near = abs(dv/({$reset}.itop[n_hi3] - {$reset}.itop[n_lo3]))
let r_reset_kohm = max(max(r_far_hi, r_far_lo), r_near)/1k
let r_top_kohm = max(max(r_top_hi, r_top_lo), r_top_near)/1k
let vb_min = min(vb_min, vecmin({$reset}.vb_reset[n_first,n_last]))

* a run that failed leaves a zero or negative figure
foreach name r_share_kohm r_reset_kohm r_top_kohm r_cross_kohm r_refp_kohm r_refn_kohm r_cnode_kohm r_ce0_kohm r_input_kohm r_flip_kohm vb_min
  if $name <= 0
    let ok = 0
  end
end
echo "r_share_kohm = $&r_share_kohm"
echo "r_reset_kohm = $&r_reset_kohm"
echo "r_top_kohm = $&r_top_kohm"
echo "r_refp_kohm = $&r_refp_kohm"
echo "r_refn_kohm = $&r_refn_kohm"
echo "r_input_kohm = $&r_input_kohm"
echo "r_cnode_kohm = $&r_cnode_kohm"
echo "r_cross_kohm = $&r_cross_kohm"
echo "r_flip_kohm = $&r_flip_kohm"
echo "r_ce0_kohm = $&r_ce0_kohm"
echo "vb_min = $&vb_min"
if ok = 0
  echo "switch_res: a figure came out zero or negative"
  quit 1
end
quit 0
.endc
.end
