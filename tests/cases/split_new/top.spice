* the same circuit as three leaves under one level, and one dummy unit
.subckt top VDD VSS VCM SW UA
Xdac VDD VSS VCM SW UA cell_dac
.ends top

.subckt cell_dac VDD VSS VCM SW UA
Xarray VSS UA LA cell_array
Xswitches VSS VCM LA SW_H cell_switches
Xdrivers VSS SW SW_H cell_drivers
.ends cell_dac

.subckt cell_array VSS UA LA
XC1 UA LA cap_cmim w=36.5u l=36.5u
Cw_UA UA VSS 2f
XCD1 VSS VSS cap_cmim w=36.5u l=36.5u
.ends cell_array

.subckt cell_switches VSS VCM LA SW_H
XM1 LA SW_H VCM VSS sg13_lv_nmos w=1u l=0.5u ng=2
.ends cell_switches

.subckt cell_drivers VSS SW SW_H
XM2 SW_H SW VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends cell_drivers
