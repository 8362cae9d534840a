probe
vd d 0 0.6
vg g 0 0.5
xm1 d g 0 0 sg13_lv_nmos w=1u l=1u
.op
.end
