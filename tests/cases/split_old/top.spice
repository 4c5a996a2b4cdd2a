* two DAC cells before the split
.subckt top VDD VSS VCM SW UA
Xsampler VDD VSS VCM SW UA cell_sampler
Xladder VDD VSS VCM UA cell_ladder
.ends top

.subckt cell_sampler VDD VSS VCM SW UA
.param unit_w=36.5u
XC1 UA LA cap_cmim w={unit_w} l={unit_w}
XM1 LA SW_H VCM VSS sg13_lv_nmos w=1u l=0.5u ng=2
XM2 SW_H SW VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends cell_sampler

.subckt cell_ladder VDD VSS VCM UA
Cw_UA UA VSS 2f
.ends cell_ladder
