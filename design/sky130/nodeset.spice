* starting guesses for the operating point, written by gortunesizer.nodeset from the sky130 schematic at tt, code 8; do not edit
.nodeset v(xdut.c1)=1.438
.nodeset v(xdut.d5)=0.520
.nodeset v(xdut.d6)=0.520
.nodeset v(xdut.n3)=0.931
.nodeset v(xdut.n4)=0.931
.nodeset v(xdut.nbc)=0.603
.nodeset v(xdut.s1)=1.235
.nodeset v(xdut.s2)=1.235
.nodeset v(xdut.t1)=0.203
.nodeset v(xdut.t2)=0.240
.nodeset v(xdut.tc1)=0.215
.nodeset v(xdut.tc2)=0.215
.nodeset v(xdut.x)=0.608
.nodeset v(outp)=0.898
.nodeset v(outn)=0.898
.nodeset v(cmfb)=0.604
.nodeset v(ib1)=0.647
.nodeset v(ib2)=0.686
.nodeset v(ibc)=1.321
