* Estimated loads of the sequencer's switch controls, shared by the kit-cell sequencer benches
* Each control sees the first inverter of its driver in the block (about 2 fF per um of gate width)
* and 10 fF of wire. The reset driver input is 39 um wide, so RST carries far more than the others.
Ctrk trk 0 15f $ estimated, 1.5 um driver input and wire
Cflp flp 0 15f $ estimated
Ctop top 0 16f $ estimated, 3 um driver input and wire
Cce0 ce0 0 15f $ estimated
Ccs1 cs1 0 15f $ estimated
Ccs2 cs2 0 15f $ estimated
Ccs3 cs3 0 15f $ estimated
Ccs4 cs4 0 15f $ estimated
Ccs5 cs5 0 15f $ estimated
Ccs6 cs6 0 15f $ estimated
Ccs7 cs7 0 15f $ estimated
Ccx1 cx1 0 15f $ estimated
Ccx2 cx2 0 15f $ estimated
Ccx3 cx3 0 15f $ estimated
Ccx4 cx4 0 15f $ estimated
Ccx5 cx5 0 15f $ estimated
Ccx6 cx6 0 15f $ estimated
Ccx7 cx7 0 15f $ estimated
Crst rst 0 88f $ estimated, 39 um driver input and wire
Chl1 hl1 0 19f $ estimated, driver input and wire
Chl2 hl2 0 19f $ estimated
Chl3 hl3 0 19f $ estimated
Chl4 hl4 0 19f $ estimated
Chl5 hl5 0 19f $ estimated
Chl6 hl6 0 19f $ estimated
Chl7 hl7 0 19f $ estimated
Chl8 hl8 0 19f $ estimated
Cchg chg 0 19f $ estimated, 4.5 um driver input and wire
Cgpar gpar 0 15f $ estimated
Csh1 sh1 0 19f $ estimated, 4.5 um driver input and wire
Csh2 sh2 0 19f $ estimated
Csh3 sh3 0 19f $ estimated
Csh4 sh4 0 19f $ estimated
Csh5 sh5 0 19f $ estimated
Csh6 sh6 0 19f $ estimated
Csh7 sh7 0 19f $ estimated
Cxs1 xs1 0 15f $ estimated
Cxs2 xs2 0 15f $ estimated
Cxs3 xs3 0 15f $ estimated
Cxs4 xs4 0 15f $ estimated
Cxs5 xs5 0 15f $ estimated
Cxs6 xs6 0 15f $ estimated
Cxs7 xs7 0 15f $ estimated
Cxx1 xx1 0 15f $ estimated
Cxx2 xx2 0 15f $ estimated
Cxx3 xx3 0 15f $ estimated
Cxx4 xx4 0 15f $ estimated
Cxx5 xx5 0 15f $ estimated
Cxx6 xx6 0 15f $ estimated
Cxx7 xx7 0 15f $ estimated
Cpen pen 0 15f $ estimated, preamp enable inverter and wire
