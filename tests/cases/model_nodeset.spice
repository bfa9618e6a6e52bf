* first guesses of a whole channel
.nodeset v(in)={1.700-0.311*vdd}
.nodeset v(outp)={-0.041+0.463*vdd}
.nodeset v(xdut.out)={1.723-0.317*vdd}
.nodeset v(xdut.vdd)={vdd}
.nodeset v(xdut.vref)={-0.040+0.463*vdd}
.nodeset v(xdut.xbuffer.tail)={0.3}
.nodeset v(xdut.xcsa.gate)={0.9}
