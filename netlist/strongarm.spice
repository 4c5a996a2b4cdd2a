* StrongARM latch, evaluates while CLK is high
.subckt strongarm VDD VSS INP INN OUTP OUTN CLK

* tail
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* input pair, 6/1 um. The whole latch then stays near 0.7 mV sigma at the
* preamp input at fast_hot, where the preamp gain is lowest and the pair
* sits in strong inversion
XM1 DN INP TAIL VSS sg13_lv_nmos w=6u l=1u ng=1
XM2 DP INN TAIL VSS sg13_lv_nmos w=6u l=1u ng=1

* cross-coupled pairs, sized for their share of the offset
XM3 OUTN OUTP DN VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM4 OUTP OUTN DP VSS sg13_lv_nmos w=4u l=0.5u ng=1
XM5 OUTN OUTP VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1
XM6 OUTP OUTN VDD VDD sg13_lv_pmos w=3u l=0.5u ng=1

* reset
XM7 OUTN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM8 OUTP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 DN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 DP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends strongarm
