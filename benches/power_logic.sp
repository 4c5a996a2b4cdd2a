* power, sequencer part: the kit-cell sequencer alone on the decisions of code 100

* The kit-cell sequencer is plain logic, and reltol 1e-3 moved the least break-to-make time by
* 0.2 ns at tt for half the CPU time of 1e-4. With KLU this run stopped on "timestep too small" at
* PH1 on the third CLK edge once the phase generator's delay nodes carried MIM loads, so it keeps
* the default solver, which finds the operating point at tt through gmin stepping.
.option reltol=1e-3 itl4=40
.include build/sar_logic/sar_logic_cells.spice

* supplies
* The phase generator belongs to the analog part and has a supply of its own here, so that only
* the sequencer's current is measured. The run starts from the operating point with reset held
* low, which sets every flip-flop, as the seqcells bench does.
Vdd vdd 0 {vdd}
Vdd_clock vdd_clock 0 {vdd}

* Clock, reset and test as in the whole-converter run, straight from the bench sources. Behind a
* series resistor the run stopped on "timestep too small" on RST_N at tt.
Vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
Cclk clk 0 5f $ estimated clock wire
Vrst rst_n 0 pwl(0 0 40n 0 40.2n {vdd})
Vtest test 0 0

* decisions of code 100 (01100100)
* The edge at 72.5 ns enters cycle 14 and the conversion starts at 197.5 ns. DEC moves 40 ns into
* cycles 6 to 13, after the strobe, as the latch output would, and d_k is taken at the end of
* cycle 5 + k.
Vdec dec 0 pwl(0 0 675n 0 675.1n {vdd} 800n {vdd} 800.1n 0 925n 0 925.1n {vdd}
+ 987.5n {vdd} 987.6n 0)

Xphase vdd_clock 0 clk ph1 ph2 phase_gen
Xseq vdd 0 clk ph1 rst_n test dec trk flp top ce0 cs1 cs2 cs3 cs4 cs5 cs6 cs7
+ cx1 cx2 cx3 cx4 cx5 cx6 cx7 rst hl1 hl2 hl3 hl4 hl5 hl6 hl7 hl8 chg gpar sh1 sh2 sh3 sh4 sh5 sh6 sh7
+ xs1 xs2 xs3 xs4 xs5 xs6 xs7 xx1 xx2 xx3 xx4 xx5 xx6 xx7 pen d0 d1 d2 d3 d4 d5 d6 d7 eoc sar_logic

* clock loads
Cph1 ph1 0 15f $ estimated wire, as in sar_adc
Cph2 ph2 0 18f $ estimated latch clock gates and wire

* switch control loads: the first inverter of each driver in the blocks and its wire
.include benches/control_loads.sp

* code outputs
Cd0 d0 0 10f $ estimated wire
Cd1 d1 0 10f $ estimated wire
Cd2 d2 0 10f $ estimated wire
Cd3 d3 0 10f $ estimated wire
Cd4 d4 0 10f $ estimated wire
Cd5 d5 0 10f $ estimated wire
Cd6 d6 0 10f $ estimated wire
Cd7 d7 0 10f $ estimated wire
Ceoc eoc 0 10f $ estimated wire

.control
save v(vdd) i(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(eoc)
tran 0.2n 1.12u 0 2n

* one conversion period, cycle 14 of the reset (72.5 ns) to cycle 14 of the conversion
meas tran isupply avg i(vdd) from=72.5n to=1072.5n
meas tran vsupply find v(vdd) at=150n
let vth = vsupply / 2
let code = 0
let weight = 1
foreach bit d0 d1 d2 d3 d4 d5 d6 d7
  meas tran bitv find v($bit) at=1112.5n
  let code = code + weight * (bitv gt vth)
  let weight = 2 * weight
end
meas tran eocv find v(eoc) at=1112.5n
if eocv lt vth
  let code = -1
end
let supply_uw = -1e6 * isupply * vsupply
echo "logic_uw = $&supply_uw"
echo "logic_code = $&code"
rusage time
.endc
.end
