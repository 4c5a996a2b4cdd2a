* A subcircuit cut short: no .ends
.subckt boosted_pair VDD VSS VB IN PLATE
XMUP OUT IN VB VB sg13_lv_pmos w=1u l=0.13u ng=1
