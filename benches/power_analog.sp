* power, analog part: whole converter with the co-simulated sequencer, one conversion after a settling one

* With XSPICE devices in the circuit ngspice tightens trtol from 7 to 1; 2 saves a quarter of
* the CPU time and moved the figures of the events bench by under 1 %.
.option xtrtol=2
.include netlist/sar_adc.spice
.include netlist/dac.spice
.include netlist/sar_logic_cosim.spice

* supplies and bench references
* Reset leaves every DAC plate floating, where no operating point exists, so the run starts from
* zero with the supply ramping up, and the reset cycles clear the array.
Vdd vdd 0 pwl(0 0 10n {vdd})
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 5
Vrefp refp_src 0 {vrefp}
Rrefp refp_src vrefp 5
Vrefn refn_src 0 {vrefn}
Rrefn refn_src vrefn 5

* clock, reset and test
Vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 31.05n 62.5n)
Rclk clk_src clk 50
* The boost rail and pump capacitors start charged (benches/rail_start.spice), as after the
* eight-cycle power-on reset, so a short reset serves.
Vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd})
Rrst rst_src rst_n 50
Rtest test 0 1k

* code 100 at its centre, (100 - 127.5) * 6.25 mV
.param level=-0.171875
Vip vip_src 0 {vcm+level/2}
Vin vin_src 0 {vcm-level/2}
Rip vip_src vip 1k
Rin vin_src vin 1k

Xdut vdd 0 vip vin vcm vrefp vrefn clk rst_n test d0 d1 d2 d3 d4 d5 d6 d7 eoc sar_adc
.include benches/rail_start.spice

* code outputs load an estimated 10 fF of wiring each
Cd0 d0 0 10f
Cd1 d1 0 10f
Cd2 d2 0 10f
Cd3 d3 0 10f
Cd4 d4 0 10f
Cd5 d5 0 10f
Cd6 d6 0 10f
Cd7 d7 0 10f
Ceoc eoc 0 10f

.control
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(eoc) v(vdd) i(vdd)
tran 0.2n 2.12u 0 2n uic

* The sequencer's outputs come from ideal bridges, so this supply carries the analog blocks alone.
* The window is the 16 cycles from cycle 14 of the settling conversion (1072.5 ns) to cycle 14 of the
* measured one, the same part of a conversion that the kit-cell run measures after its reset.
meas tran isupply avg i(vdd) from=1072.5n to=2072.5n
meas tran vsupply find v(vdd) at=150n
let vth = vsupply / 2
let code = 0
let weight = 1
foreach bit d0 d1 d2 d3 d4 d5 d6 d7
  meas tran bitv find v($bit) at=2112.5n
  let code = code + weight * (bitv gt vth)
  let weight = 2 * weight
end
meas tran eocv find v(eoc) at=2112.5n
let code_error = abs(code - 100)
if eocv lt vth
  let code_error = 255
end
let supply_uw = -1e6 * isupply * vsupply
echo "analog_uw = $&supply_uw"
echo "power_code = $&code"
echo "code_error_lsb = $&code_error"
rusage time
.endc
.end
