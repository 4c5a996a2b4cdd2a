* offset: first-decision threshold of sampler, comparator and phase generator, by bisection

* supplies and bench references
Vdd vdd 0 {vdd}
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 5
Vrefn refn_src 0 {vrefn}
Rrefn refn_src vrefn 5
Cvcm vcm 0 100p
Crefn vrefn 0 100p

* Each trial starts in the second half of cycle 5: clock low, PH2 high, input tracked, comparator
* holding the decision of that strobe. The clock rises at 5 ns into cycle 6 and falls at 36.25 ns
* for the strobe of d1, which is read just before the edge into cycle 7.
Vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n 31.05n 62.5n)
Rclk clk_src clk 50
Cclk clk 0 5f $ estimated clock wire

* Sequencer stand-in: its outputs break at the clock edge and make 3 ns later, as the two registers do.
Vtop top_src 0 pwl(0 {vdd} 5.2n {vdd} 5.4n 0)
Vtrk trk_src 0 pwl(0 {vdd} 5.2n {vdd} 5.4n 0)
Vflp flp_src 0 pwl(0 0 8.2n 0 8.4n {vdd})
Vce0 ce0_src 0 pwl(0 0 8.2n 0 8.4n {vdd})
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

.include netlist/dac.spice
Xdac vdd 0 vb vrefn vip vin vcm xp xn sp sn ua ua ua ua ua ua ua ub ub ub ub ub ub ub trk flp top
+ ce0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefn vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 dac
Xpump vdd 0 vrefn ph1 ph2 vb boost_pump
Xpreamp vdd 0 xn xp prep pren vdd preamp
Xlatch vdd 0 prep pren latp latn ph2 strongarm
Xsr vdd 0 latn latp dec decb sr_latch
Xphase vdd 0 clk ph1 ph2 phase_gen

* With the whole DAC in the deck, one trial in about 180 at tt failed every operating-point method
* and left NaN on every node. 1 TOhm from each node to ground gives the floating ladder nets a DC
* path; on a 10 fF plate that is a time constant of 10 s against a 65 ns trial.
.option rshunt=1e12

* sequencer inputs and wiring, estimated
Cw_xp xp 0 6f
Cw_xn xn 0 6f
Cdec dec 0 10f
Cph1 ph1 0 20f

* Start state
* The operating point is the tracked state, with the boost rail held at its pumped level while it is
* solved. With PH2 high this leaves pump capacitor 1 on the rail from VREFN and capacitor 2 on VDD
* from VSS, both at VDD, as between conversions. The sampler has no boost capacitor: TRK and FLP
* are transmission gates and TOP takes its gate from the rail through its level shifter.
.ic v(vb)={vdd+vrefn}
* The strongarm is evaluating, so it holds a decision and the SR latch holds it too. Without these
* the operating point sits on their balanced points.
.ic v(latn)=0 v(latp)={vdd} v(xsr.qi)={vdd} v(xsr.qbi)=0
* Logic levels of the phase generator and the pump buffers as a first guess. Without them the
* operating point failed at slow_cold.
.nodeset v(xphase.clkb)={vdd} v(xphase.clkd)=0 v(xphase.a1)=0 v(xphase.a2)={vdd} v(xphase.a3)=0
+ v(xphase.a4)={vdd} v(ph1)=0 v(xphase.b1)={vdd} v(xphase.b2)=0 v(xphase.b3)={vdd} v(xphase.b4)=0
+ v(ph2)={vdd}
.nodeset v(xpump.ph1b)={vdd} v(xpump.ph1c)=0 v(xpump.ph1x)={vdd} v(xpump.ph1d)=0 v(xpump.ph1e)={vdd}
+ v(xpump.ph1f)=0 v(xpump.tg1)={vdd} v(xpump.ph2b)=0 v(xpump.ph2c)={vdd} v(xpump.ph2x)=0
+ v(xpump.ph2d)={vdd} v(xpump.ph2e)=0 v(xpump.ph2f)={vdd} v(xpump.tg2)=0
+ v(xpump.oa1)={vdd+vrefn} v(xpump.ob1)={vrefn} v(xpump.oa2)={vrefn} v(xpump.ob2)={vdd+vrefn}
+ v(xpump.tv1)={vrefn} v(xpump.tv2)={vdd+vrefn}
+ v(xpump.tp1)={vdd+vrefn} v(xpump.bp1)={vrefn} v(xpump.tp2)={vdd} v(xpump.bp2)=0

.control
save v(dec) v(latp) v(latn)
let low = -0.02
let high = 0.02
* The step is held to 0.25 ns. With 1 ns, one trial in five at fast_hot took a step of about
* 0.5 ns into the PH1 edge 2.7 ns after the falling clock edge, and Newton never recovered from it
* (time step too small, reported at VCM).
repeat 9
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 0.1n 65n 0 0.25n
  meas tran decided find v(dec) at=64.5n
  meas tran outp find v(latp) at=64.5n
  meas tran outn find v(latn) at=64.5n
  if abs(decided - 0.5 * v(vdd)[0]) lt 0.3 * v(vdd)[0]
    echo "offset: the decision is not at a logic level"
    quit 1
  end
  if abs(outp - outn) lt 0.6 * v(vdd)[0]
    echo "offset: the strongarm has not decided"
    quit 1
  end
  if decided gt 0.5 * v(vdd)[0]
    let high = middle
  else
    let low = middle
  end
end

* A bracket still at an end of the range means the comparator never changed its mind.
if (low le -0.02) or (high ge 0.02)
  echo "offset: the threshold is outside the search range"
  quit 1
end
let offset = 1000 * (low + high) / 2
echo "offset_mv = $&offset"
rusage time
.endc
.end
