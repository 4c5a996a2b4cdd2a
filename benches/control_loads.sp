* Estimated loads of the sequencer's switch controls, shared by the kit-cell sequencer benches
* Gate area of the devices that each control drives in the DAC cells and the preamp, at
* 10.5 fF/um2, and 10 fF of wire. The share and gain controls also drive the start-up devices
* of their bootstrapped switches, and TRK its four delay stages.
Ctrk trk 0 26f $ estimated
Cflp flp 0 13.4f $ estimated
Ctop top 0 14.1f $ estimated
Cce0 ce0 0 12f $ estimated
Ccs1 cs1 0 12f $ estimated
Ccs2 cs2 0 12f $ estimated
Ccs3 cs3 0 12f $ estimated
Ccs4 cs4 0 12f $ estimated
Ccs5 cs5 0 12f $ estimated
Ccs6 cs6 0 12f $ estimated
Ccs7 cs7 0 12f $ estimated
Ccx1 cx1 0 12f $ estimated
Ccx2 cx2 0 12f $ estimated
Ccx3 cx3 0 12f $ estimated
Ccx4 cx4 0 12f $ estimated
Ccx5 cx5 0 12f $ estimated
Ccx6 cx6 0 12f $ estimated
Ccx7 cx7 0 12f $ estimated
Crst rst 0 12f $ estimated
Chl1 hl1 0 12f $ estimated
Chl2 hl2 0 12f $ estimated
Chl3 hl3 0 12f $ estimated
Chl4 hl4 0 12f $ estimated
Chl5 hl5 0 12f $ estimated
Chl6 hl6 0 12f $ estimated
Chl7 hl7 0 12f $ estimated
Chl8 hl8 0 12f $ estimated
Cchg chg 0 12f $ estimated
Cgpar gpar 0 27.2f $ estimated
Csh1 sh1 0 27.2f $ estimated
Csh2 sh2 0 27.2f $ estimated
Csh3 sh3 0 27.2f $ estimated
Csh4 sh4 0 27.2f $ estimated
Csh5 sh5 0 27.2f $ estimated
Csh6 sh6 0 27.2f $ estimated
Csh7 sh7 0 27.2f $ estimated
Cxs1 xs1 0 12f $ estimated
Cxs2 xs2 0 12f $ estimated
Cxs3 xs3 0 12f $ estimated
Cxs4 xs4 0 12f $ estimated
Cxs5 xs5 0 12f $ estimated
Cxs6 xs6 0 12f $ estimated
Cxs7 xs7 0 12f $ estimated
Cxx1 xx1 0 12f $ estimated
Cxx2 xx2 0 12f $ estimated
Cxx3 xx3 0 12f $ estimated
Cxx4 xx4 0 12f $ estimated
Cxx5 xx5 0 12f $ estimated
Cxx6 xx6 0 12f $ estimated
Cxx7 xx7 0 12f $ estimated
Cpen pen 0 11.1f $ estimated
