DAC switch resistance over node voltage

* Every port sits on the swept node voltage VX through its own offset source. A switch between two
* ports is measured at DC from a small offset. Behind an internal plate (the input switch) it is
* measured at 10 MHz through the capacitor, where the real part of the impedance is the switch alone.
* A transient at the end steps each plate type by 50 mV to measure its parasitic capacitance.

* Plates behind open switches float at DC and the operating point fails to converge without a path
* to ground. 10 GOhm changes no resistance here and moves a floating plate by under 1 uV in the
* capacitance steps.
.option rshunt=1e10

Vsupply VDD 0 {vdd}
Vx VX 0 0.6
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}

* ports on the swept voltage
Vvcm VCM VX 0
Vvip VIP VX 0 AC 0
Vvin VIN VX 0
Vxp XP xp_s 0
Vstep_xp xp_s VX PWL(0 0 200n 0 201n 50m)
Vxn XN VX 0
Vsp SP sp_s 0
Vstep_sp sp_s VX PWL(0 0 160n 0 161n 50m)
Vsn SN VX 0
Vua1 UA1 ua1_s 0
Vstep_ua1 ua1_s VX PWL(0 0 80n 0 81n 50m)
Vua2 UA2 VX 0
Vua3 UA3 VX 0
Vua4 UA4 ua4_s 0
Vstep_ua4 ua4_s VX PWL(0 0 40n 0 41n 50m)
Vua5 UA5 VX 0
Vua6 UA6 VX 0
Vua7 UA7 VX 0
Vub1 UB1 ub1_s 0
Vstep_ub1 ub1_s VX PWL(0 0 120n 0 121n 50m)
Vub2 UB2 VX 0
Vub3 UB3 VX 0
Vub4 UB4 VX 0
Vub5 UB5 VX 0
Vub6 UB6 VX 0
Vub7 UB7 VX 0

* controls, logic levels through 1 kOhm
Vtrk trk_s 0 0
Vflp flp_s flp_p 0
Vbias_flp flp_p 0 PULSE(0 {vdd} 2n 100p 100p 18n 1)
Vtop top_s top_p 0
Vbias_top top_p 0 PULSE(0 {vdd} 2n 100p 100p 18n 1)
Vce0 ce0_s 0 0
Vcs1 cs1_s 0 0
Vrst rst_s rst_p 0
Vbias_rst rst_p 0 PULSE(0 {vdd} 2n 100p 100p 18n 1)
Vchg chg_s 0 0
Vsh1 sh1_s 0 0
Vxs1 xs1_s 0 0
Vxx1 xx1_s 0 0
Rtrk trk_s TRK 1k
Rflp flp_s FLP 1k
Rtop top_s TOP 1k
Rce0 ce0_s CE0 1k
Rcs1 cs1_s CS1 1k
Rrst rst_s RST 1k
Rchg chg_s CHG 1k
Rsh1 sh1_s SH1 1k
Rxs1 xs1_s XS1 1k
Rxx1 xx1_s XX1 1k
Vidle IDLE 0 0

* one reference capacitor of the kit alone, stepped last
Vref REFT VX 0 PWL(0 0 240n 0 241n 50m)
XCref1 REFT 0 cap_cmim w=26u l=26u
XCref2 REFT 0 cap_cmim w=26u l=26u
XCref3 REFT 0 cap_cmim w=26u l=26u
XCref4 REFT 0 cap_cmim w=26u l=26u

Xsampler VDD 0 VIP VIN VCM XP XN SP SN UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6 UB7
+ TRK FLP TOP CE0 CS1 IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE IDLE dac_sampler
Xladder VDD 0 VCM VREFP VREFN SP SN UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6 UB7
+ RST CHG IDLE SH1 IDLE IDLE IDLE IDLE IDLE IDLE XS1 IDLE IDLE IDLE IDLE IDLE IDLE XX1 IDLE IDLE IDLE IDLE IDLE IDLE
+ dac_ladder

.control
set num_threads=1
let delta = 5m
let vhigh = @vsupply[dc]
op
set results = $curplot

* sharing, SH1 between UA1 and UA2 and between UB1 and UB2
alter vsh1 dc = vhigh
dc vx 0.2 1.0 0.02
set base = $curplot
alter vua1 dc = delta
alter vub1 dc = delta
dc vx 0.2 1.0 0.02
let ra = delta/abs(vua1#branch - {$base}.vua1#branch)
let rb = delta/abs(vub1#branch - {$base}.vub1#branch)
set run = $curplot
setplot $results
let r_share_kohm = max(vecmax({$run}.ra), vecmax({$run}.rb))/1k
alter vua1 dc = 0
alter vub1 dc = 0
alter vsh1 dc = 0

* reset, RST from UA2 and UB2 to VCM
alter vrst dc = vhigh
dc vx 0.2 1.0 0.02
set base = $curplot
alter vua2 dc = delta
alter vub2 dc = delta
dc vx 0.2 1.0 0.02
let ra = delta/abs(vua2#branch - {$base}.vua2#branch)
let rb = delta/abs(vub2#branch - {$base}.vub2#branch)
set run = $curplot
setplot $results
let r_reset_kohm = max(vecmax({$run}.ra), vecmax({$run}.rb))/1k
alter vua2 dc = 0
alter vub2 dc = 0
alter vrst dc = 0

* crossbar, XS1 and XX1 together give two parallel paths SP-LA1-SN and SP-LB1-SN of two switches each
alter vxs1 dc = vhigh
alter vxx1 dc = vhigh
dc vx 0.2 1.0 0.02
set base = $curplot
alter vsp dc = delta
dc vx 0.2 1.0 0.02
let ra = delta/abs(vsp#branch - {$base}.vsp#branch)
set cross = $curplot
setplot $results
let r_cross_kohm = vecmax({$cross}.ra)/1k
alter vsp dc = 0
alter vxx1 dc = 0

* reference charge, lower plate: SP through XS1 to LA1, then the CHG switch to VCM, less the crossbar
alter vchg dc = vhigh
dc vx 0.2 1.0 0.02
set base = $curplot
alter vsp dc = delta
alter vsn dc = delta
dc vx 0.2 1.0 0.02
let ra = delta/abs(vsp#branch - {$base}.vsp#branch) - {$cross}.ra
let rb = delta/abs(vsn#branch - {$base}.vsn#branch) - {$cross}.ra
set run = $curplot
setplot $results
let r_lower_a = vecmax({$run}.ra)
let r_lower_b = vecmax({$run}.rb)
alter vsp dc = 0
alter vsn dc = 0
alter vxs1 dc = 0

* reference charge, rail side: UA1 at VREFP and UB1 at VREFN
alter vx dc = 1.0
op
set base = $curplot
alter vua1 dc = -delta
op
let ra = delta/abs(vua1#branch - {$base}.vua1#branch)
set run = $curplot
setplot $results
let r_refp = {$run}.ra
alter vua1 dc = 0
alter vx dc = 0.2
op
set base = $curplot
alter vub1 dc = delta
op
let rb = delta/abs(vub1#branch - {$base}.vub1#branch)
set run = $curplot
setplot $results
let r_refn = {$run}.rb
alter vub1 dc = 0
alter vchg dc = 0
let r_charge_kohm = max(r_refp + r_lower_a, r_refn + r_lower_b)/1k

* top-plate and comparator-node reset, SP and XP to VCM
alter vtop dc = vhigh
dc vx 0.2 1.0 0.02
set base = $curplot
alter vsp dc = delta
alter vxp dc = delta
dc vx 0.2 1.0 0.02
let ra = delta/abs(vsp#branch - {$base}.vsp#branch)
let rb = delta/abs(vxp#branch - {$base}.vxp#branch)
set run = $curplot
setplot $results
let r_top_kohm = vecmax({$run}.ra)/1k
let r_top_xp_kohm = vecmax({$run}.rb)/1k
alter vsp dc = 0
alter vxp dc = 0
alter vtop dc = 0

* comparator-node bank, CS1 from UA1 to XP and UB1 to XN
alter vcs1 dc = vhigh
dc vx 0.2 1.0 0.02
set base = $curplot
alter vua1 dc = delta
alter vub1 dc = delta
dc vx 0.2 1.0 0.02
let ra = delta/abs(vua1#branch - {$base}.vua1#branch)
let rb = delta/abs(vub1#branch - {$base}.vub1#branch)
set run = $curplot
setplot $results
let r_cnode_kohm = max(vecmax({$run}.ra), vecmax({$run}.rb))/1k
alter vua1 dc = 0
alter vub1 dc = 0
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
let r_input = vector(41)
let r_flip = vector(41)
let n = 0
while n < 41
  alter vx dc = 0.2 + 0.02*n
  alter @vvip[acmag] = 1
  ac lin 1 10meg 10meg
  let ra = real(-1/vvip#branch)
  set run = $curplot
  setplot $results
  let r_input[n] = {$run}.ra
  alter @vvip[acmag] = 0
  alter vflp dc = vhigh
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
  let n = n + 1
end
let r_input_kohm = vecmax(r_input)/1k
let r_flip_kohm = vecmax(r_flip)/1k
alter vtrk dc = 0

* plate capacitance at VCM: every switch off, one 50 mV step per plate. The charge into a driven
* plate and the step that reaches its floating partner through C give both plates' parasitics.
alter vx dc = 0.6
tran 50p 270n 0 0.5n
let q_ua4 = integ(-vua4#branch)
let q_ua1 = integ(-vua1#branch)
let q_ub1 = integ(-vub1#branch)
let q_sp = integ(-vsp#branch)
let q_xp = integ(-vxp#branch)
let q_ref = integ(-vref#branch)
let v_la4 = v(xladder.la4)
let v_la1 = v(xladder.la1)
let v_lb1 = v(xladder.lb1)
let v_bp = v(xsampler.bp)
linearize q_ua4 q_ua1 q_ub1 q_sp q_xp q_ref v_la4 v_la1 v_lb1 v_bp
set run = $curplot
let grid = 50p
let step = 50m
let before = floor(38n/grid + 0.5)
let after = floor(65n/grid + 0.5)
let c_unit = (q_ref[floor(265n/grid + 0.5)] - q_ref[floor(238n/grid + 0.5)])/step
let ratio = (v_la4[after] - v_la4[before])/step
let c_lower_ff = 1e15*c_unit*(1/ratio - 1)
let c_upper_ff = 1e15*((q_ua4[after] - q_ua4[before])/step - c_unit*(1 - ratio))
let before = floor(78n/grid + 0.5)
let after = floor(105n/grid + 0.5)
let ratio = (v_la1[after] - v_la1[before])/step
let c_lower1_ff = 1e15*c_unit*(1/ratio - 1)
let c_upper1_ff = 1e15*((q_ua1[after] - q_ua1[before])/step - c_unit*(1 - ratio))
let before = floor(118n/grid + 0.5)
let after = floor(145n/grid + 0.5)
let ratio = (v_lb1[after] - v_lb1[before])/step
let c_lower1_ff = max(c_lower1_ff, 1e15*c_unit*(1/ratio - 1))
let c_upper1_ff = max(c_upper1_ff, 1e15*((q_ub1[after] - q_ub1[before])/step - c_unit*(1 - ratio)))
let before = floor(158n/grid + 0.5)
let after = floor(185n/grid + 0.5)
let ratio = (v_bp[after] - v_bp[before])/step
let c_sample_bottom_ff = 1e15*c_unit*(1/ratio - 1)
let c_sample_top_ff = 1e15*((q_sp[after] - q_sp[before])/step - c_unit*(1 - ratio))
let c_xp_ff = 1e15*(q_xp[floor(225n/grid + 0.5)] - q_xp[floor(198n/grid + 0.5)])/step
setplot $results
let c_ref_ff = 1e15*{$run}.c_unit
let c_lower_ff = {$run}.c_lower_ff
let c_upper_ff = {$run}.c_upper_ff
let c_lower1_ff = {$run}.c_lower1_ff
let c_upper1_ff = {$run}.c_upper1_ff
let c_sample_bottom_ff = {$run}.c_sample_bottom_ff
let c_sample_top_ff = {$run}.c_sample_top_ff
let c_xp_ff = {$run}.c_xp_ff
let c_lower_pct = 100*c_lower_ff/c_ref_ff
let c_upper_pct = 100*c_upper_ff/c_ref_ff
let c_lower1_pct = 100*c_lower1_ff/c_ref_ff
let c_upper1_pct = 100*c_upper1_ff/c_ref_ff
let c_sample_bottom_pct = 100*c_sample_bottom_ff/c_ref_ff
let c_sample_top_pct = 100*c_sample_top_ff/c_ref_ff
let c_xp_pct = 100*c_xp_ff/c_ref_ff

* a run that failed leaves a zero or negative figure
let ok = 1
foreach name r_share_kohm r_reset_kohm r_cross_kohm r_charge_kohm r_top_kohm r_top_xp_kohm r_cnode_kohm r_ce0_kohm r_input_kohm r_flip_kohm c_ref_ff c_lower_ff c_upper_ff c_lower1_ff c_upper1_ff c_sample_bottom_ff c_sample_top_ff c_xp_ff
  if $name <= 0
    let ok = 0
  end
end
echo "r_share_kohm = $&r_share_kohm"
echo "r_reset_kohm = $&r_reset_kohm"
echo "r_charge_kohm = $&r_charge_kohm"
echo "r_input_kohm = $&r_input_kohm"
echo "r_cnode_kohm = $&r_cnode_kohm"
echo "r_cross_kohm = $&r_cross_kohm"
echo "r_top_kohm = $&r_top_kohm"
echo "r_top_xp_kohm = $&r_top_xp_kohm"
echo "r_flip_kohm = $&r_flip_kohm"
echo "r_ce0_kohm = $&r_ce0_kohm"
echo "c_ref_ff = $&c_ref_ff"
echo "c_lower_ff = $&c_lower_ff"
echo "c_upper_ff = $&c_upper_ff"
echo "c_lower1_ff = $&c_lower1_ff"
echo "c_upper1_ff = $&c_upper1_ff"
echo "c_sample_bottom_ff = $&c_sample_bottom_ff"
echo "c_sample_top_ff = $&c_sample_top_ff"
echo "c_xp_ff = $&c_xp_ff"
echo "c_lower_pct = $&c_lower_pct"
echo "c_upper_pct = $&c_upper_pct"
echo "c_lower1_pct = $&c_lower1_pct"
echo "c_upper1_pct = $&c_upper1_pct"
echo "c_sample_bottom_pct = $&c_sample_bottom_pct"
echo "c_sample_top_pct = $&c_sample_top_pct"
echo "c_xp_pct = $&c_xp_pct"
if ok = 0
  echo "switch_res: a resistance came out zero or negative"
  quit 1
end
quit 0
.endc
.end
