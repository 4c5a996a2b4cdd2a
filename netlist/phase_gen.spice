* Non-overlapping two-phase clock generator
.subckt phase_gen VDD VSS CLK PH1 PH2

* clock input, true and inverted
XMI1P CLKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI1N CLKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P CLKD CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMI2N CLKD CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PH1 gate, NOR(CLKB, PH2)
XMA1P NA1 CLKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMA2P A1 PH2 NA1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMA1N A1 CLKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA2N A1 PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PH2 gate, NOR(CLKD, PH1)
XMB1P NB1 CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMB2P B1 PH1 NB1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMB1N B1 CLKD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB2N B1 PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PH1 delay, two slow inverters on MIM loads for a 2.7 ns gap at tt
* The load sets the delay rather than a long channel: with 2.2 um channels the gate-drain charge
* pushed these nodes 0.45 V past both rails at fast_hot. 0.65 um keeps it under 50 mV.
XMA3P A2 A1 VDD VDD sg13_lv_pmos w=0.5u l=0.65u ng=1
XMA3N A2 A1 VSS VSS sg13_lv_nmos w=0.3u l=0.65u ng=1
XCA2 A2 VSS cap_cmim w=5u l=5u
XMA4P A3 A2 VDD VDD sg13_lv_pmos w=0.5u l=0.65u ng=1
XMA4N A3 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.65u ng=1
XCA3 A3 VSS cap_cmim w=5u l=5u

* PH2 delay, as PH1
XMB3P B2 B1 VDD VDD sg13_lv_pmos w=0.5u l=0.65u ng=1
XMB3N B2 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.65u ng=1
XCB2 B2 VSS cap_cmim w=5u l=5u
XMB4P B3 B2 VDD VDD sg13_lv_pmos w=0.5u l=0.65u ng=1
XMB4N B3 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.65u ng=1
XCB3 B3 VSS cap_cmim w=5u l=5u

* PH1 buffer
XMA5P A4 A3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMA5N A4 A3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMA6P PH1 A4 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMA6N PH1 A4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* PH2 buffer
XMB5P B4 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMB5N B4 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB6P PH2 B4 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMB6N PH2 B4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* Estimated wiring on the inner nodes. Without it the gates switch on their device capacitance
* alone, and ngspice stalled on CLKB at a CLK edge.
Cw_clkb CLKB VSS 1f
Cw_clkd CLKD VSS 1f
Cw_na1 NA1 VSS 1f
Cw_nb1 NB1 VSS 1f
Cw_a1 A1 VSS 1f
Cw_a2 A2 VSS 1f
Cw_a3 A3 VSS 1f
Cw_a4 A4 VSS 1f
Cw_b1 B1 VSS 1f
Cw_b2 B2 VSS 1f
Cw_b3 B3 VSS 1f
Cw_b4 B4 VSS 1f
.ends phase_gen
