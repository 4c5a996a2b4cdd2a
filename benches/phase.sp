* phase generator gaps and delay
.param tclk=62.5n tedge=100p

VDD vdd 0 {vdd}

* clock through a real source
VCLK clks 0 pulse(0 {vdd} 10n {tedge} {tedge} {tclk/2-tedge} {tclk})
RCLK clks clk 1k

XPG vdd 0 clk ph1 ph2 phase_gen

* loads as in use: the comparator latch on PH2, a sequencer clock input on PH1
XSA vdd 0 inp inn outp outn ph2 strongarm
VINP inps 0 {vcm+0.1}
VINN inns 0 {vcm}
RINP inps inp 1k
RINN inns inn 1k
CPH1 ph1 0 20f $ estimated sequencer clock input and wire
CPH2 ph2 0 10f $ estimated wire to the comparator

* Start state
* The clock is low at the operating point, so PH1 is low, PH2 high and the latch evaluates with INP
* above INN. Without a first guess the operating point converged only through the transient fallback.
.nodeset v(xpg.clkb)={vdd} v(xpg.clkd)=0 v(xpg.a1)=0 v(xpg.a2)={vdd} v(xpg.a3)=0 v(xpg.a4)={vdd}
+ v(ph1)=0 v(xpg.nb1)={vdd} v(xpg.b1)={vdd} v(xpg.b2)=0 v(xpg.b3)={vdd} v(xpg.b4)=0 v(ph2)={vdd}
.ic v(outn)=0 v(outp)={vdd}

.control
set num_threads=1
save vdd clk ph1 ph2 xpg.a2 xpg.a3 xpg.b2 xpg.b3
tran 10p 150n 0 50p
let tclk_rise = -1
let tph1_rise = -1
let tph1_fall = -1
let tph2_fall = -1
let tph2_rise = -1
meas tran vsupply find v(vdd) at=1n
let half = vsupply/2
meas tran tclk_rise when v(clk)=half rise=2
meas tran tph1_rise when v(ph1)=half rise=2
meas tran tph1_fall when v(ph1)=half fall=2
meas tran tph2_fall when v(ph2)=half fall=2
meas tran tph2_rise when v(ph2)=half rise=2
if tph1_rise > tclk_rise and tph2_fall > tclk_rise and tph1_fall > tph1_rise and tph2_rise > tph1_fall
  let gap_rise = (tph1_rise - tph2_fall)*1e9
  let gap_fall = (tph2_rise - tph1_fall)*1e9
  let ph1_delay = (tph1_rise - tclk_rise)*1e9
  echo "gap_rise_ns = $&gap_rise"
  echo "gap_fall_ns = $&gap_fall"
  echo "ph1_delay_ns = $&ph1_delay"

  * delay nodes past either rail
  let overshoot = 0
  foreach node xpg.a2 xpg.a3 xpg.b2 xpg.b3
    let above = vecmax(v($node)) - vsupply
    let below = -vecmin(v($node))
    let overshoot = max(overshoot, max(above, below))
  end
  echo "delay_overshoot_v = $&overshoot"
else
  echo "phase: an edge was not found in the second cycle"
  quit 1
end
.endc
.end
