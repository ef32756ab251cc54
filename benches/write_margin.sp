* Bitline write trip of the bitcell at {vdd}: Q = 1 held, BL swept down
.param vdd=1.4

vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 {vdd}
xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.dc vbl {vdd} 0 -0.001
.meas dc wm_v find v(bl) when v(xcell.q)=v(xcell.qb)
.meas dc wm_mv param='wm_v*1000'
.end
