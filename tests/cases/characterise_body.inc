* body with inner nets of both amplifiers
ecm  qcm 0 vol='v(xa.xcm.ref) + v(xb.xcm.ref) + v(xc.xcm.ref)'
rcm  qcm xa.xcm.cm 1meg
.nodeset v(xa.xcm.cm)=0.65 v(xa.tail)=0.3 v(xb.xcm.cm)=0.6
