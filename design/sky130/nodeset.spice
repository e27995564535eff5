* starting guesses for the operating point, written by gortunesizer.nodeset from the sky130 schematic at tt, code 8; do not edit
.nodeset v(xdut.c1)=1.439
.nodeset v(xdut.ccn)=1.800
.nodeset v(xdut.ccp)=1.800
.nodeset v(xdut.d5)=0.516
.nodeset v(xdut.d6)=0.516
.nodeset v(xdut.n3)=0.878
.nodeset v(xdut.n4)=0.878
.nodeset v(xdut.nbc)=0.601
.nodeset v(xdut.s1)=1.239
.nodeset v(xdut.s2)=1.239
.nodeset v(xdut.t1)=0.200
.nodeset v(xdut.t2)=0.201
.nodeset v(xdut.tc1)=0.220
.nodeset v(xdut.tc2)=0.220
.nodeset v(xdut.x)=0.606
.nodeset v(outp)=0.900
.nodeset v(outn)=0.900
.nodeset v(cmfb)=0.606
.nodeset v(ib1)=0.649
.nodeset v(ib2)=0.685
.nodeset v(ibc)=1.317
