DAC plate events over one conversion and the reset after it, with the co-simulated sequencer

* The sampler, ladder, boost pump, phase generator and sequencer run from power-up through the
* reset cycles, one conversion and the next reset. DEC comes from the bench as a fixed pattern,
* d = 1 0 0 1 1 0 1 0 (code 154), and the input sits at the centre of that code, so every plate
* takes the voltages of a real conversion without a comparator decision. The comparator loads the
* comparator nodes as in the converter, and its decision goes nowhere.
.include netlist/sar_logic_cosim.spice

* With XSPICE devices in the circuit ngspice tightens trtol from 7 to 1. At 2 every figure of this
* bench moved by under 1 % at fast_hot, for 25 % less CPU time. At 3 the fast_hot run stopped on a
* time step too small, and so did 7 at tt.
.option xtrtol=2

* supplies and references, from zero with the supply ramping up
Vdd vdd 0 pwl(0 0 10n {vdd})
Vss vss 0 0
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 5
Vrefp refp_src 0 {vrefp}
Rrefp refp_src vrefp 5
Vrefn refn_src 0 {vrefn}
Rrefn refn_src vrefn 5

* Clock at 16 MHz. The high phase of cycle 13 is one period longer, so the comparator nodes reach
* their settled value before the late strobe, while the strobe time of a regular cycle is known
* from cycle 12. Conversion 1 starts at 697.5 ns, and the stretch moves cycle 14 to 1635 ns.
.param stretch=62.5n
Vclk_a clk_a 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n 24)
Vclk_b clk_b clk_a pulse(0 {vdd} 1510n 0.2n 0.2n {31.05n+stretch} 1 1)
Vclk_c clk_src clk_b pulse(0 {vdd} {1572.5n+stretch} 0.2n 0.2n 31.05n 62.5n)
Rclk clk_src clk 50

* RST_N stays low for eight cycles after power-up while the boost rail charges, and is released
* before the edge at 572.5 ns, which enters cycle 14
Vrst rst_src 0 pwl(0 0 540n 0 540.2n {vdd})
Rrst rst_src rst_n 50
Vtest test_src 0 0
Rtest test_src test 50

* d_k is set in the middle of cycle 5+k and taken at the clock edge that ends it
Vdec dec_src 0 pwl(0 0 1103.75n 0 1103.95n {vdd} 1166.25n {vdd} 1166.45n 0 1291.25n 0 1291.45n {vdd}
+ 1416.25n {vdd} 1416.45n 0 1478.75n 0 1478.95n {vdd} 1541.25n {vdd} 1541.45n 0)
Rdec dec_src dec 1k
Cdec dec 0 5f

* input at the centre of code 154, (154 - 127.5) * 6.25 mV
.param level=165.625m
Vip vip_src 0 {vcm+level/2}
Vin vin_src 0 {vcm-level/2}
Rip vip_src vip 1k
Rin vin_src vin 1k

.include netlist/dac.spice
Xdac vdd vss vb vrefn vip vin vcm xp xn sp sn ua1 ua2 ua3 ua4 ua5 ua6 ua7 ub1 ub2 ub3 ub4 ub5 ub6
+ ub7 trk flp top ce0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cx1 cx2 cx3 cx4 cx5 cx6 cx7 vrefp rst hl1 hl2 hl3
+ hl4 hl5 hl6 hl7 hl8 chg gpar sh1 sh2 sh3 sh4 sh5 sh6 sh7 xs1 xs2 xs3 xs4 xs5 xs6 xs7 xx1 xx2 xx3
+ xx4 xx5 xx6 xx7 dac
Xpump vdd vss vrefn ph1 ph2 vb boost_pump
Xphase vdd vss clk ph1 ph2 phase_gen
Xlogic vdd vss clk ph1 rst_n test dec trk flp top ce0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cx1 cx2 cx3 cx4 cx5 cx6 cx7
+ rst hl1 hl2 hl3 hl4 hl5 hl6 hl7 hl8 chg gpar sh1 sh2 sh3 sh4 sh5 sh6 sh7
+ xs1 xs2 xs3 xs4 xs5 xs6 xs7 xx1 xx2 xx3 xx4 xx5 xx6 xx7 pen d0 d1 d2 d3 d4 d5 d6 d7 eoc sar_logic
Xpreamp vdd vss xn xp prep pren pen preamp
Xlatch vdd vss prep pren latp latn ph2 strongarm
Xsr vdd vss latn latp dec_latch decb_latch sr_latch

* estimated wire loads, as in the converter
Cw_xp xp 0 6f
Cw_xn xn 0 6f
Cw_prep prep 0 3f
Cw_pren pren 0 3f
Cw_dec_latch dec_latch 0 5f
Cw_ph1 ph1 0 15f
Cw_ph2 ph2 0 10f

* Threshold probe, a copy of the top-plate switch's device (keep its size with the sampler's) with
* its source on VCM and 50 mV across it. Its gate ramps slowly over the run, and the threshold is
* the gate voltage at 100 nA * W/L.
Vprobe_s probe_s 0 {vcm}
Vprobe_d probe_d 0 {vcm+50m}
Vprobe_g probe_g 0 pwl(0 {vcm} 1845n {vcm+1.0})
Xprobe probe_d probe_g probe_s 0 sg13_lv_nmos w=8u l=0.13u ng=2

.control
set num_threads=1

* Terminals of every MOS device of every block in the deck, listed from this run's own netlists
* for the oxide check, each flagged when it hangs on the boost domain (every bootstrapped switch,
* boosted driver and boost circuit, and the whole pump). A failed listing leaves the count at zero.
set oxide_count = 0
shell python3 $ROOT/benches/oxide_devices.py run.sp cells.spice oxide_devices.ngs vb vdd:vss:vcm:vrefp:vrefn xpump xdac xpump xpreamp xlatch xsr xphase
source oxide_devices.ngs
if $oxide_count eq 0
  echo "events: no device list for the oxide check"
  quit 1
end
save $oxide_nodes

* Delay nodes of the switch controls, first inverter outputs and the stages after them
set delay_nodes = ( xdac.xdrivers.gpar_e xdac.xdrivers.gpar_f xdac.xdrivers.sh1_e xdac.xdrivers.sh1_f xdac.xdrivers.sh2_e xdac.xdrivers.sh2_f
+ xdac.xdrivers.sh3_e xdac.xdrivers.sh3_f xdac.xdrivers.sh4_e xdac.xdrivers.sh4_f xdac.xdrivers.sh5_e xdac.xdrivers.sh5_f xdac.xdrivers.sh6_e
+ xdac.xdrivers.sh6_f xdac.xdrivers.sh7_e xdac.xdrivers.sh7_f xdac.xdrivers.hl1_de xdac.xdrivers.hl1_df xdac.xdrivers.top_de
+ xdac.xdrivers.top_df xdac.xdrivers.trk_1 xdac.xdrivers.trk_2 xdac.xdrivers.trk_3 xdac.xdrivers.trk_4 )
save $delay_nodes

* plates, clocks and comparator nodes; a sourced script drops the saves made before it
save vdd vss vcm vb vrefn clk ph1 ph2 xp xn vprobe_d#branch probe_g probe_s
save ua1 ua2 ua3 ua4 ua5 ua6 ua7 xdac.ua8 ub1 ub2 ub3 ub4 ub5 ub6 ub7 xdac.ub8
save xdac.la1 xdac.la2 xdac.la3 xdac.la4 xdac.la5 xdac.la6 xdac.la7 xdac.la8
save xdac.lb1 xdac.lb2 xdac.lb3 xdac.lb4 xdac.lb5 xdac.lb6 xdac.lb7 xdac.lb8
save sp sn xdac.bp xdac.bn xdac.top_v xdac.trk_h xdac.trk_l top rst chg hl1 hl2 hl3 hl4 hl5 hl6 hl7 hl8

* A failed transient leaves no time vector, so finished keeps the value set here.
let finished = 0
tran 50p 1845n 0 1n uic
let finished = time[length(time) - 1] ge 1844n
if finished eq 0
  echo "events: the transient did not finish"
  quit 1
end

let lsb = 6.25m
let half = v(vdd)[length(time) - 1]/2
let failed = 0

* Clock edges of cycles 0 to 15 of the conversion and cycles 0 and 1 of the next (rises 12 to 29),
* and the PH1 edge after each. A measure that finds no edge keeps its old value, so each one starts
* from -1 and is checked.
let t_clk = vector(18)
let t_ph1 = vector(18)
let c = 0
repeat 18
  let rise = c + 12
  let edge = -1
  meas tran edge when v(clk)=half rise=$&rise
  let t_clk[c] = edge
  let edge_from = edge
  let edge = -1
  meas tran edge when v(ph1)=half rise=1 td=$&edge_from
  let t_ph1[c] = edge
  if t_clk[c] lt 0 or t_ph1[c] le t_clk[c]
    echo "events: no clock or PH1 edge in cycle $&c"
    let failed = 1
  end
  let c = c + 1
end
if failed
  quit 1
end

* Direction of every DAC step: inserting capacitor k with d_k = 1 puts the A capacitor under XP and
* must lower XN - XP, with d_k = 0 it must raise it. Read 31 ns into cycles 6 to 13, before each
* strobe.
compose decision values 1 0 0 1 1 0 1
let xdiff = v(xn) - v(xp)
let step_sign_errors = 0
let x_before = 0
let c = 6
while c le 13
  let t_read = t_clk[c] + 31n
  let x_now = -10
  meas tran x_now find xdiff at=$&t_read
  if x_now lt -5
    echo "events: no comparator input in cycle $&c"
    quit 1
  end
  if c ge 7
    let expected = 1 - 2*decision[c - 7]
    let step = x_now - x_before
    let step_sign_errors = step_sign_errors + ((step * expected) le 0)
  end
  let x_before = x_now
  let c = c + 1
end
echo "step_sign_errors = $&step_sign_errors"

* gate rail at the start of the conversion and at the end of the run, for reference
let vb_start = -1
let vb_end = -1
let t_from = t_clk[0]
meas tran vb_start find v(vb) at=$&t_from
let t_from = t_clk[16]
meas tran vb_end find v(vb) at=$&t_from
if vb_start lt 0 or vb_end lt 0
  echo "events: the gate rail was not read"
  quit 1
end

* Sampling instant: the top-plate switch has opened once its gate is a threshold above VCM, and
* the input switch starts to open when either gate has moved a tenth of the supply.
let current = 100n*8/0.13
let vth = -1
meas tran vth find v(probe_g) when i(vprobe_d)=-current td=50n
let vth = vth - v(probe_s)[0]
let t_top = -1
let t_trk_n = -1
let t_trk_p = -1
let above = v(vcm)[length(time) - 1] + vth
let t_from = t_clk[6]
meas tran t_top when v(xdac.top_v)=above fall=1 td=$&t_from
let level_n = 0.9*2*half
let level_p = 0.1*2*half
meas tran t_trk_n when v(xdac.trk_h)=level_n fall=1 td=$&t_from
meas tran t_trk_p when v(xdac.trk_l)=level_p rise=1 td=$&t_from
if vth le 0 or t_top lt 0 or t_trk_n lt 0 or t_trk_p lt 0
  echo "events: the sampling instant was not found"
  quit 1
end
let t_open = min(t_trk_n, t_trk_p)
let top_gap_ns = (t_open - t_top)/1n
let vth_mv = vth/1m

* The top plates have left their reset once the top-plate switch is off, and are read before the
* input switch starts to open and moves them with its own charge.
let sp_open = -10
let sn_open = -10
let vcm_open = -10
meas tran sp_open find v(sp) at=$&t_open
meas tran sn_open find v(sn) at=$&t_open
meas tran vcm_open find v(vcm) at=$&t_open
if sp_open lt -1 or sn_open lt -1 or vcm_open lt -1
  echo "events: the top plates were not read at the sampling instant"
  quit 1
end
let top_reset_v = max(abs(sp_open - vcm_open), abs(sn_open - vcm_open))
let top_reset_mv = top_reset_v/1m

* For reference, the change of each sampling capacitor's own voltage from 1 ns before the top-plate
* switch opens to the moment the top plates are read above. The bottom plate hangs on the 1 kOhm
* source and moves with the top plate for the first ns, so only this change stays in the sample.
let t_before = t_top - 1n
let held = vector(4)
let opened = vector(4)
let k = 0
foreach node sp xdac.bp sn xdac.bn
  let value = -10
  meas tran value find v($node) at=$&t_before
  let held[k] = value
  let value = -10
  meas tran value find v($node) at=$&t_open
  let opened[k] = value
  let k = k + 1
end
if vecmin(held) lt -1 or vecmin(opened) lt -1
  echo "events: the sampling capacitors were not read across the sampling instant"
  quit 1
end
let top_charge_mv = max(abs((opened[0] - opened[1]) - (held[0] - held[1])), abs((opened[2] - opened[3]) - (held[2] - held[3])))/1m

* Comparator node at the last strobe. The strobe of cycle 13 would come as long after its clock
* edge as it did in cycle 12. The stretched cycle strobes a period later, and XP - XN just before
* that is taken as the settled value.
let t_strobe12 = -1
let t_late = -1
let t_from = t_clk[12]
meas tran t_strobe12 when v(ph2)=half rise=1 td=$&t_from
let t_from = t_clk[13]
meas tran t_late when v(ph2)=half rise=1 td=$&t_from
let t_strobe = t_clk[13] + t_strobe12 - t_clk[12]
if t_strobe12 lt 0 or t_late lt t_strobe + 50n or t_late gt t_clk[14]
  echo "events: the strobes of cycles 12 and 13 were not found"
  quit 1
end
let t_settled = t_late - 0.5n
let xp_strobe = -10
let xn_strobe = -10
let xp_settled = -10
let xn_settled = -10
meas tran xp_strobe find v(xp) at=$&t_strobe
meas tran xn_strobe find v(xn) at=$&t_strobe
meas tran xp_settled find v(xp) at=$&t_settled
meas tran xn_settled find v(xn) at=$&t_settled
if xp_strobe lt -1 or xn_strobe lt -1 or xp_settled lt -1 or xn_settled lt -1
  echo "events: the comparator nodes were not read at the strobes"
  quit 1
end
let x_strobe = xp_strobe - xn_strobe
let x_settled = xp_settled - xn_settled
let x_settle_lsb = abs(x_strobe - x_settled)/lsb
let x_strobe_mv = x_strobe/1m
let x_settled_mv = x_settled/1m

* Oxide: largest voltage across the gate oxide of every device over the whole run, power-up
* included, from the gate to the drain, to the source, and to the bulk where the gate is on the
* accumulation side of it. The boost domain's own worst is printed for reference. A node missing
* from the saved data leaves the peak at -1 and fails the bench.
*
* Drain-source: largest |Vds| of a boost-domain device while it conducts, taken as its gate more
* than 0.3 V (about the threshold at fast_hot) past the lower terminal of an NMOS or the upper
* terminal of a PMOS.
echo "Devices with a gate more than the supply plus 50 mV from their drain, source or bulk"
let oxide_max_v = 0
let oxide_time = 0
set oxide_device = none
let oxide_boost_v = 0
set oxide_boost_device = none
let boost_vds_max_v = 0
let boost_vds_time = 0
set boost_vds_device = none
let n = 1
repeat $oxide_count
  set d = $oxide_drains[$&n]
  set g = $oxide_gates[$&n]
  set s = $oxide_sources[$&n]
  set b = $oxide_bulks[$&n]
  set pmos = $oxide_pmos[$&n]
  set boost = $oxide_boost[$&n]
  unlet stress
  let peak = -1
  let polarity = 1 - 2*$pmos
  let stress = max(max(abs(v($g) - v($d)), abs(v($g) - v($s))), polarity*(v($b) - v($g)))
  let peak = vecmax(stress)
  if peak lt 0
    echo "events: no data for the terminals of $oxide_names[$&n]"
    quit 1
  end
  if peak gt oxide_max_v
    let oxide_max_v = peak
    set oxide_device = $oxide_names[$&n]
    let oxide_time = vecmax(time*(stress ge peak))
  end
  if $boost eq 1
    if peak gt oxide_boost_v
      let oxide_boost_v = peak
      set oxide_boost_device = $oxide_names[$&n]
    end
    let vds = abs(v($d) - v($s))
    let middle = (v($d) + v($s))/2
    let drive = polarity*(v($g) - middle) + vds/2
    let vds = vds*(drive gt 0.3)
    let vds_peak = vecmax(vds)
    if vds_peak gt boost_vds_max_v
      let boost_vds_max_v = vds_peak
      set boost_vds_device = $oxide_names[$&n]
      let boost_vds_time = vecmax(time*(vds ge vds_peak))
    end
    if vds_peak gt 2*half
      let over_ns = vecmax(time*(vds ge vds_peak))/1n
      echo "  $oxide_names[$&n], drain-source while conducting: $&vds_peak V at $&over_ns ns"
    end
  end
  if peak gt 2*half + 50m
    let over_ns = vecmax(time*(stress ge peak))/1n
    if $boost eq 1
      echo "  $oxide_names[$&n], boost domain: $&peak V at $&over_ns ns"
    else
      echo "  $oxide_names[$&n]: $&peak V at $&over_ns ns"
    end
  end
  let n = n + 1
end
let oxide_time_ns = oxide_time/1n
let boost_vds_time_ns = boost_vds_time/1n
echo "oxide: all $oxide_count devices, worst $oxide_device at $&oxide_time_ns ns"
echo "oxide: $oxide_boost_count boost devices, worst $oxide_boost_device"
echo "drain-source: worst conducting boost device $boost_vds_device at $&boost_vds_time_ns ns"

* Swing of the delay nodes past either rail
let delay_overshoot_v = -1
let delay_overshoot_time = 0
set delay_worst = none
let supply = v(vdd)
foreach node $delay_nodes
  unlet past
  let peak = -10
  let past = max(v($node) - supply, -v($node))
  let peak = vecmax(past)
  if peak lt -5
    echo "events: no data for the delay node $node"
    quit 1
  end
  if peak gt delay_overshoot_v
    let delay_overshoot_v = peak
    set delay_worst = $node
    let delay_overshoot_time = vecmax(time*(past ge peak))
  end
end
let delay_overshoot_ns = delay_overshoot_time/1n
echo "delay nodes: worst $delay_worst at $&delay_overshoot_ns ns"

set plates = ( ua1 ua2 ua3 ua4 ua5 ua6 ua7 xdac.ua8 ub1 ub2 ub3 ub4 ub5 ub6 ub7 xdac.ub8
+ xdac.la1 xdac.la2 xdac.la3 xdac.la4 xdac.la5 xdac.la6 xdac.la7 xdac.la8
+ xdac.lb1 xdac.lb2 xdac.lb3 xdac.lb4 xdac.lb5 xdac.lb6 xdac.lb7 xdac.lb8 sp sn )
let point = vector(length(time))

* Every plate against VCM after each switch event. After a CLK edge the plates are read just
* before PH1 rises, when the switches of that edge have opened and none has closed yet. After a
* PH1 edge they are read just before the next CLK edge, once the closed switches have acted.
* Rows hold 32 plates and SP, SN: upper A, upper B, lower A, lower B, each for capacitors 1 to 8.
let reading = vector(34)
let c = 0
repeat 18
  let kind = 0
  repeat 2
    if c lt 17 or kind eq 0
      if kind eq 0
        let t_read = t_ph1[c] - 0.3n
      else
        let t_read = t_clk[c + 1] - 0.3n
      end
      let i = vecmax(point*(time le t_read))
      let share = (t_read - time[i])/(time[i + 1] - time[i])
      let vcm_now = v(vcm)[i] + share*(v(vcm)[i + 1] - v(vcm)[i])
      let p = 1
      repeat 34
        set plate = $plates[$&p]
        let trace = v($plate)
        let reading[p - 1] = trace[i] + share*(trace[i + 1] - trace[i]) - vcm_now
        let p = p + 1
      end
      let mv = floor(reading/0.1m + 0.5)/10
      let upper_a = mv[0,7]
      let upper_b = mv[8,15]
      let lower_a = mv[16,23]
      let lower_b = mv[24,31]
      let upper_ab = upper_a - upper_b
      let lower_ab = lower_a - lower_b
      let top = mv[32,33]
      let top_ab = mv[32] - mv[33]
      let t_ns = floor(t_read/10p + 0.5)/100
      let cycle = c - 16*(c ge 16)
      if kind eq 0
        echo "cycle $&cycle after CLK, read at $&t_ns ns, plate - VCM in mV"
      else
        echo "cycle $&cycle after PH1, read at $&t_ns ns, plate - VCM in mV"
      end
      echo "  upper A      $&upper_a"
      echo "  upper B      $&upper_b"
      echo "  upper A - B  $&upper_ab"
      echo "  lower A      $&lower_a"
      echo "  lower B      $&lower_b"
      echo "  lower A - B  $&lower_ab"
      echo "  SP SN, SP - SN  $&top $&top_ab"
    end
    let kind = kind + 1
  end
  let c = c + 1
end

* Residue after reset, read just before the PH1 edge that follows the opening of each reset or hold
* switch, from the fall of its control: upper plates at both openings of RST (after power-up and
* after the conversion), lower plates of capacitor k at the opening of HLk, and the sampling
* capacitors' top plates at the sampling instant, as read above. An upper plate whose reference
* charge is still on when RST opens (capacitor 1 with CHG) has no reset of its own and is left out.
* Plate indices: 0-7 upper A, 8-15 upper B, 16-23 lower A, 24-31 lower B, capacitors 1 to 8.
set openings = ( rst rst hl1 hl2 hl3 hl4 hl5 hl6 hl7 hl8 )
compose fall_number values 1 2 1 1 1 1 1 1 1 1
let plate_reset_v = 0
let injection_v = 0
let k = 1
repeat 10
  set control = $openings[$&k]
  let fall = fall_number[k - 1]
  let t_fall = -1
  let t_next = -1
  meas tran t_fall when v($control)=half fall=$&fall
  meas tran t_next when v(ph1)=half rise=1 td=$&t_fall
  if t_fall lt 0 or t_next le t_fall
    echo "events: $control does not open"
    quit 1
  end
  let t_read = t_next - 0.3n
  let i = vecmax(point*(time le t_read))
  let share = (t_read - time[i])/(time[i + 1] - time[i])
  let vcm_now = v(vcm)[i] + share*(v(vcm)[i + 1] - v(vcm)[i])
  let before = vecmax(point*(time le t_fall - 1n))
  let charging = v(chg)[before] gt half
  if k le 2
    let first = 0
    let count = 8
  else
    let first = 16 + k - 3
    let count = 1
  end
  let step = 0
  repeat 8
    if step lt count
      let a = first + step + 1
      set plate_a = $plates[$&a]
      let b = a + 8
      set plate_b = $plates[$&b]
      let trace_a = v($plate_a)
      let trace_b = v($plate_b)
      let va = trace_a[i] + share*(trace_a[i + 1] - trace_a[i]) - vcm_now
      let vb_ = trace_b[i] + share*(trace_b[i + 1] - trace_b[i]) - vcm_now
      if k gt 2 or step gt 0 or charging eq 0
        let plate_reset_v = max(plate_reset_v, max(abs(va), abs(vb_)))
      end
      if k gt 2
        let injection_v = max(injection_v, abs(va - vb_))
      end
    end
    let step = step + 1
  end
  let k = k + 1
end
let plate_reset_v = max(plate_reset_v, top_reset_v)
let plate_reset_mv = plate_reset_v/1m

* A lower plate that leaves its hold away from VCM by a different amount on A and B puts that
* difference in series with the stack when the capacitor is inserted. It is counted at full weight
* as a differential voltage at the comparator nodes, which is an upper bound: the part that only
* moves the floating capacitor as a whole costs its plate parasitic alone.
let injection_ab_lsb = injection_v/lsb

echo "vb_start_v = $&vb_start"
echo "vb_end_v = $&vb_end"
echo "vth_top_mv = $&vth_mv"
echo "top_reset_mv = $&top_reset_mv"
echo "top_charge_mv = $&top_charge_mv"
echo "x_strobe_mv = $&x_strobe_mv"
echo "x_settled_mv = $&x_settled_mv"
echo "oxide_time_ns = $&oxide_time_ns"
echo "plate_reset_mv = $&plate_reset_mv"
echo "injection_ab_lsb = $&injection_ab_lsb"
echo "oxide_max_v = $&oxide_max_v"
echo "oxide_boost_v = $&oxide_boost_v"
echo "boost_vds_max_v = $&boost_vds_max_v"
echo "delay_overshoot_v = $&delay_overshoot_v"
echo "x_settle_lsb = $&x_settle_lsb"
echo "top_gap_ns = $&top_gap_ns"
rusage time
quit 0
.endc
.end
