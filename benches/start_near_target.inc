* ronboost start near each corner's target

* reservoir charged, cap_cmim inner nodes included
.param vstart={vdd > 1.3 ? 2.56 : vdd < 1.1 ? 2.83 : 2.70}
.ic v(vout)={vstart}
.ic v(xdut.xreservoir.xunit01.1)={vstart}
.ic v(xdut.xreservoir.xunit02.1)={vstart}
.ic v(xdut.xreservoir.xunit03.1)={vstart}
.ic v(xdut.xreservoir.xunit04.1)={vstart}
.ic v(xdut.xreservoir.xunit05.1)={vstart}
.ic v(xdut.xreservoir.xunit06.1)={vstart}
.ic v(xdut.xreservoir.xunit07.1)={vstart}
.ic v(xdut.xreservoir.xunit08.1)={vstart}
.ic v(xdut.xreservoir.xunit09.1)={vstart}
.ic v(xdut.xreservoir.xunit10.1)={vstart}
.ic v(xdut.xreservoir.xunit11.1)={vstart}
.ic v(xdut.xreservoir.xunit12.1)={vstart}
.ic v(xdut.xreservoir.xunit13.1)={vstart}
.ic v(xdut.xreservoir.xunit14.1)={vstart}
.ic v(xdut.xreservoir.xunit15.1)={vstart}
.ic v(xdut.xreservoir.xunit16.1)={vstart}
.ic v(xdut.xreservoir.xunit17.1)={vstart}
.ic v(xdut.xreservoir.xunit18.1)={vstart}
.ic v(xdut.xreservoir.xunit19.1)={vstart}
.ic v(xdut.xreservoir.xunit20.1)={vstart}
.ic v(xdut.xreservoir.xunit21.1)={vstart}
.ic v(xdut.xreservoir.xunit22.1)={vstart}
.ic v(xdut.xreservoir.xunit23.1)={vstart}
.ic v(xdut.xreservoir.xunit24.1)={vstart}
.ic v(xdut.xreservoir.xunit25.1)={vstart}
