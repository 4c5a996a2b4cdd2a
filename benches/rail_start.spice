* Boost rail and pump capacitors charged, as after the eight-cycle power-on reset. The kit's MIM
* puts 55 mOhm in series with its capacitance, so an .ic on VB alone is lost at the first step
* under uic, and the inner node of every reservoir and pump unit is set as well.
.ic v(xdut.vb)={vdd+vrefn}
.ic v(xdut.xpump.xcr1.1)={vdd+vrefn} v(xdut.xpump.xcr2.1)={vdd+vrefn}
.ic v(xdut.xpump.xcr3.1)={vdd+vrefn} v(xdut.xpump.xcr4.1)={vdd+vrefn}
.ic v(xdut.xpump.xcr5.1)={vdd+vrefn} v(xdut.xpump.xcr6.1)={vdd+vrefn}
.ic v(xdut.xpump.xcr7.1)={vdd+vrefn} v(xdut.xpump.xcr8.1)={vdd+vrefn}
.ic v(xdut.xpump.tp1)={vdd} v(xdut.xpump.xcp1.1)={vdd} v(xdut.xpump.xcp2.1)={vdd}
.ic v(xdut.xpump.tp2)={vdd} v(xdut.xpump.xcp3.1)={vdd} v(xdut.xpump.xcp4.1)={vdd}
