* ladder stand-in for the settle bench's figures, every capacitor held at a fixed voltage
.param vcm=0.6 vrefp=1.0 vrefn=0.2
.param a1=0.4 b1=-0.4 a2=0.4 b2=-0.4 a3=0.2 b3=-0.2 a4=0.1 b4=-0.1
.param a5=0.05 b5=-0.05 a6=0.025 b6=-0.025 a7=0.0125 b7=-0.0125 a8=0.00625 b8=-0.00625

Vcm VCM 0 {vcm}
Vrefp VREFP 0 {vrefp}
Vrefn VREFN 0 {vrefn}
Vb vb 0 1.4

* each capacitor split about VCM, upper plate above it by half its voltage
.subckt ladder_standin UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6 UB7
Vua1 UA1 0 {vcm + a1/2}
Vla1 LA1 0 {vcm - a1/2}
Vub1 UB1 0 {vcm + b1/2}
Vlb1 LB1 0 {vcm - b1/2}
Vua2 UA2 0 {vcm + a2/2}
Vla2 LA2 0 {vcm - a2/2}
Vub2 UB2 0 {vcm + b2/2}
Vlb2 LB2 0 {vcm - b2/2}
Vua3 UA3 0 {vcm + a3/2}
Vla3 LA3 0 {vcm - a3/2}
Vub3 UB3 0 {vcm + b3/2}
Vlb3 LB3 0 {vcm - b3/2}
Vua4 UA4 0 {vcm + a4/2}
Vla4 LA4 0 {vcm - a4/2}
Vub4 UB4 0 {vcm + b4/2}
Vlb4 LB4 0 {vcm - b4/2}
Vua5 UA5 0 {vcm + a5/2}
Vla5 LA5 0 {vcm - a5/2}
Vub5 UB5 0 {vcm + b5/2}
Vlb5 LB5 0 {vcm - b5/2}
Vua6 UA6 0 {vcm + a6/2}
Vla6 LA6 0 {vcm - a6/2}
Vub6 UB6 0 {vcm + b6/2}
Vlb6 LB6 0 {vcm - b6/2}
Vua7 UA7 0 {vcm + a7/2}
Vla7 LA7 0 {vcm - a7/2}
Vub7 UB7 0 {vcm + b7/2}
Vlb7 LB7 0 {vcm - b7/2}
Vua8 UA8 0 {vcm + a8/2}
Vla8 LA8 0 {vcm - a8/2}
Vub8 UB8 0 {vcm + b8/2}
Vlb8 LB8 0 {vcm - b8/2}
.ends ladder_standin

Xdac UA1 UA2 UA3 UA4 UA5 UA6 UA7 UB1 UB2 UB3 UB4 UB5 UB6 UB7 ladder_standin
