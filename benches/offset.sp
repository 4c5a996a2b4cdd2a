* offset: first-decision threshold of sampler, comparator and phase generator, by bisection
* Each trial starts from the tracked state and runs two cycles: track, then flip and decide d1.

* supplies and bench references
Vdd vdd 0 {vdd}
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 5
Vrefn refn_src 0 {vrefn}
Rrefn refn_src vrefn 5
* Bench decoupling on the references. Without it the strobe edge stopped the run on a time step
* too small at VCM.
Cvcm vcm 0 100p
Crefn vrefn 0 100p

* clock rises at 5 ns and 67.5 ns; the second cycle is the decision cycle
Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 31.05n 62.5n)
Rclk clk_src clk 50

* Sequencer stand-in: its outputs break at the clock edge and make 3 ns later, as the two registers do.
Vtop top_src 0 pwl(0 {vdd} 67.7n {vdd} 67.9n 0)
Vtrk trk_src 0 pwl(0 {vdd} 67.7n {vdd} 67.9n 0)
Vflp flp_src 0 pwl(0 0 70.7n 0 70.9n {vdd})
Vce0 ce0_src 0 pwl(0 0 70.7n 0 70.9n {vdd})
Rtop top_src top 50
Rtrk trk_src trk 50
Rflp flp_src flp 50
Rce0 ce0_src ce0 50

* differential input through 1 kOhm per side
.param vdiff=0
Vip vip_src 0 {vcm+vdiff/2}
Vin vin_src 0 {vcm-vdiff/2}
Rip vip_src vip 1k
Rin vin_src vin 1k

* The ladder holds the bank's far side near VCM at the first decision.
Rua ua vcm 1k
Rub ub vcm 1k
Cua ua 0 100f
Cub ub 0 100f

Xsampler vdd 0 vb vrefn vip vin vcm xp xn sp sn ua ua ua ua ua ua ua ub ub ub ub ub ub ub
+ trk flp top ce0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dac_sampler
Xpump vdd 0 vrefn ph1 ph2 vb boost_pump
* The rail starts at its pumped level, as it stands after the conversions before this one.
.ic v(vb)={vdd+vrefn}
Xpreamp vdd 0 xn xp prep pren vdd preamp
Xlatch vdd 0 prep pren latp latn ph2 strongarm
Xsr vdd 0 latn latp dec decb sr_latch
Xphase vdd 0 clk ph1 ph2 phase_gen

* sequencer inputs and wiring, estimated
Cw_xp xp 0 6f
Cw_xn xn 0 6f
Cdec dec 0 10f
Cph1 ph1 0 20f

.control
save v(dec) v(xp) v(xn)
let low = -0.02
let high = 0.02
let trial = 0
repeat 10
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 0.1n 128n 0 1n
  meas tran decided find v(dec) at=127n
  if abs(decided - 0.5 * v(vdd)[0]) lt 0.3 * v(vdd)[0]
    echo "error: the decision is not at a logic level"
  end
  if decided gt 0.5 * v(vdd)[0]
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end

* A bracket stuck at an end of the range means the comparator never changed its mind.
if abs(middle) gt 0.0199
  echo "error: offset outside the search range"
end
let offset = 1000 * (low + high) / 2
echo "offset_mv = $&offset"
rusage time
.endc
.end
