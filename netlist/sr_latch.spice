* NAND set-reset latch with input and output buffers
.subckt sr_latch VDD VSS S_N R_N Q QB

* input buffers, so that the strongarm outputs see the same load whatever the latch holds
XMP7 SET S_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN7 SET S_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP8 SB SET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN8 SB SET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP9 RESET R_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN9 RESET R_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP10 RB RESET VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN10 RB RESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* set side, QI = NAND(SB, QBI)
XMP1 QI SB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP2 QI QBI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN1 QI SB NS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN2 NS QBI VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* reset side, QBI = NAND(RB, QI)
XMP3 QBI RB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP4 QBI QI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN3 QBI RB NR VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN4 NR QI VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* output buffers
XMP5 Q QBI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN5 Q QBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP6 QB QI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN6 QB QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends sr_latch
