* starting guesses for the operating point, written by gortunesizer.nodeset from the sky130 schematic at tt, code 8; do not edit
.nodeset v(xdut.c1)=1.435
.nodeset v(xdut.ccn)=1.800
.nodeset v(xdut.ccp)=1.800
.nodeset v(xdut.d5)=0.512
.nodeset v(xdut.d6)=0.512
.nodeset v(xdut.n3)=0.886
.nodeset v(xdut.n4)=0.886
.nodeset v(xdut.nbc)=0.599
.nodeset v(xdut.s1)=1.228
.nodeset v(xdut.s2)=1.228
.nodeset v(xdut.t1)=0.208
.nodeset v(xdut.t2)=0.206
.nodeset v(xdut.tc1)=0.221
.nodeset v(xdut.tc2)=0.221
.nodeset v(xdut.x)=0.601
.nodeset v(outp)=0.900
.nodeset v(outn)=0.900
.nodeset v(cmfb)=0.601
.nodeset v(ib1)=0.656
.nodeset v(ib2)=0.685
.nodeset v(ibc)=1.313
