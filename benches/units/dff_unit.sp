* Flip-flop clock to Q and capture at {vdd}
.param vdd=1.8

vdut vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock and data, D moves 2 ns after each rising edge
vclk clk_src 0 PWL(0n 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd} 39.95n {vdd} 40.05n 0 44.95n 0 45.05n {vdd} 49.95n {vdd} 50.05n 0 54.95n 0 55.05n {vdd} 59.95n {vdd} 60.05n 0 64.95n 0 65.05n {vdd} 69.95n {vdd} 70.05n 0 74.95n 0 75.05n {vdd} 79.95n {vdd} 80.05n 0)
vd d_src 0 PWL(0n {vdd} 6.95n {vdd} 7.05n 0 16.95n 0 17.05n {vdd} 36.95n {vdd} 37.05n 0 56.95n 0 57.05n {vdd} 66.95n {vdd} 67.05n 0)
xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2

* address flip-flop load on Q and QN
* two lwl_driver GWL inputs (1.0/1.0) stand in for the predecoder NAND2 inputs (0.84/0.84)
xdut d clk q qn vdd 0 dff
xlq1 q 0 lq1 vdd 0 lwl_driver
xlq2 q 0 lq2 vdd 0 lwl_driver
xlqn1 qn 0 lqn1 vdd 0 lwl_driver
xlqn2 qn 0 lqn2 vdd 0 lwl_driver
* 30 um of met1
cq q 0 {30*0.1e-15*sw_fox_cap}
* 30 um of met1
cqn qn 0 {30*0.1e-15*sw_fox_cap}

* data-in flip-flop load, two write drivers with WEN low
xdin d clk qd qdn vdd 0 dff
xwd1 qd vdd vdd 0 vdd 0 write_driver
xwd2 qd vdd vdd 0 vdd 0 write_driver
* 100 um of met2
cqd qd 0 {100*0.1e-15*sw_fox_cap}

* start with Q = 0 and the master following D = 1
.ic v(xdut.ma)={vdd} v(xdut.mb)=0 v(xdut.sa)={vdd} v(xdut.sb)=0
.ic v(xdin.ma)={vdd} v(xdin.mb)=0 v(xdin.sa)={vdd} v(xdin.sb)=0

.tran 1p 85n 0 20p
.save v(clk) v(q) v(qn) v(qd)

* clock to Q, each direction three times
.meas tran tr1 trig v(clk) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran tr2 trig v(clk) val={vdd/2} rise=3 targ v(q) val={vdd/2} rise=2
.meas tran tr3 trig v(clk) val={vdd/2} rise=7 targ v(q) val={vdd/2} rise=3
.meas tran tf1 trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} fall=1
.meas tran tf2 trig v(clk) val={vdd/2} rise=5 targ v(q) val={vdd/2} fall=2
.meas tran tf3 trig v(clk) val={vdd/2} rise=8 targ v(q) val={vdd/2} fall=3
.meas tran t_clk_q_rise_ps param='max(max(tr1,tr2),tr3)*1e12'
.meas tran t_clk_q_fall_ps param='max(max(tf1,tf2),tf3)*1e12'
.meas tran t_clk_q_ps param='max(t_clk_q_rise_ps,t_clk_q_fall_ps)'

* data-in flip-flop into the write drivers
.meas tran tdr trig v(clk) val={vdd/2} rise=1 targ v(qd) val={vdd/2} rise=1
.meas tran tdf trig v(clk) val={vdd/2} rise=2 targ v(qd) val={vdd/2} fall=1
.meas tran t_clk_q_din_ps param='max(tdr,tdf)*1e12'

* captured value 9 ns after each edge, Q and QN both checked
.meas tran q1 find v(q) at=14n
.meas tran qn1 find v(qn) at=14n
.meas tran ok1 param='(q1 > 0.9*vdd) && (qn1 < 0.1*vdd)'
.meas tran q2 find v(q) at=24n
.meas tran qn2 find v(qn) at=24n
.meas tran ok2 param='(q2 < 0.1*vdd) && (qn2 > 0.9*vdd)'
.meas tran q3 find v(q) at=34n
.meas tran qn3 find v(qn) at=34n
.meas tran ok3 param='(q3 > 0.9*vdd) && (qn3 < 0.1*vdd)'
.meas tran q4 find v(q) at=44n
.meas tran qn4 find v(qn) at=44n
.meas tran ok4 param='(q4 > 0.9*vdd) && (qn4 < 0.1*vdd)'
.meas tran q5 find v(q) at=54n
.meas tran qn5 find v(qn) at=54n
.meas tran ok5 param='(q5 < 0.1*vdd) && (qn5 > 0.9*vdd)'
.meas tran q6 find v(q) at=64n
.meas tran qn6 find v(qn) at=64n
.meas tran ok6 param='(q6 < 0.1*vdd) && (qn6 > 0.9*vdd)'
.meas tran q7 find v(q) at=74n
.meas tran qn7 find v(qn) at=74n
.meas tran ok7 param='(q7 > 0.9*vdd) && (qn7 < 0.1*vdd)'
.meas tran q8 find v(q) at=84n
.meas tran qn8 find v(qn) at=84n
.meas tran ok8 param='(q8 < 0.1*vdd) && (qn8 > 0.9*vdd)'
.meas tran dff_ok param='ok1+ok2+ok3+ok4+ok5+ok6+ok7+ok8'
.end
