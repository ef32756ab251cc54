* Timing slice: control, replica and one real column of the left block
.param vdd=1.8 lvmode=0
.param tclk={10n*(1+lvmode)}
.param t0=1n t1={t0+tclk} t2={t0+2*tclk} t3={t0+3*tclk} t4={t0+4*tclk} tend={t0+5*tclk}
.param tq=0.2n tpin={tclk/4} tr=100p

* supplies: the slice and the input drivers
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock, 50% duty
vclk clk_in 0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+tclk/2} {vdd} {t0+tclk/2+tr} 0
+ {t1} 0 {t1+tr} {vdd} {t1+tclk/2} {vdd} {t1+tclk/2+tr} 0
+ {t2} 0 {t2+tr} {vdd} {t2+tclk/2} {vdd} {t2+tclk/2+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+tclk/2} {vdd} {t3+tclk/2+tr} 0
+ {t4} 0 {t4+tr} {vdd} {t4+tclk/2} {vdd} {t4+tclk/2+tr} 0)

* cycles: read 0, write 1, read 1, read of the right block, read 1
vce ce_in 0 pwl(0 {vdd})
vwe we_in 0 pwl(0 0 {t1-tpin} 0 {t1-tpin+tr} {vdd} {t2-tpin} {vdd} {t2-tpin+tr} 0)

* flip-flop outputs, about 0.3 ns after the clock
vceq ceq_in 0 pwl(0 0 {t0+tq} 0 {t0+tq+tr} {vdd})
vweq weq_in 0 pwl(0 0 {t1+tq} 0 {t1+tq+tr} {vdd} {t2+tq} {vdd} {t2+tq+tr} 0)
va0q a0q_in 0 pwl(0 0 {t3+tq} 0 {t3+tq+tr} {vdd} {t4+tq} {vdd} {t4+tq+tr} 0)
va0qn a0qn_in 0 pwl(0 {vdd} {t3+tq} {vdd} {t3+tq+tr} 0 {t4+tq} 0 {t4+tq+tr} {vdd})
vdin din_in 0 pwl(0 0 {t1+tq} 0 {t1+tq+tr} {vdd})
vgwl gwl_in 0 pwl(0 {vdd})
vlvmode lvmode_in 0 pwl(0 {vdd*lvmode})

xbclk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbce ce_in 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
xbwe we_in 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xbceq ceq_in 0 0 vdrv vdrv ce_q sky130_fd_sc_hd__buf_2
xbweq weq_in 0 0 vdrv vdrv we_q sky130_fd_sc_hd__buf_2
xba0q a0q_in 0 0 vdrv vdrv a0_q sky130_fd_sc_hd__buf_2
xba0qn a0qn_in 0 0 vdrv vdrv a0_qn sky130_fd_sc_hd__buf_2
xbdin din_in 0 0 vdrv vdrv din sky130_fd_sc_hd__buf_2
xbgwl gwl_in 0 0 vdrv vdrv gwl sky130_fd_sc_hd__buf_2
xblvmode lvmode_in 0 0 vdrv vdrv lvmode sky130_fd_sc_hd__buf_2

* timing path
xctl clk ce we ce_q we_q a0_q a0_qn rbl_done clk_ce gclk_a gclk_d acc bsel_l bsel_r
+ pre_n_l pre_n_r pre_n_rep wen_l wen_r vdd vdd vdd vdd sae_l sae_r vdd 0 control
xrep acc lvmode pre_n_rep rbl_done vdd 0 replica
.ic v(xctl.ena)={vdd} v(xctl.ena_n)=0 v(xctl.end)=0 v(xctl.end_n)={vdd}

* clock loads: one dff, 6 and 8 dffs at about 4 fF of clock input each, and their wires
cclkce clk_ce 0 4f
* 20 um of met2
cclkcew clk_ce 0 {20*0.1e-15*sw_fox_cap}
cgclka gclk_a 0 24f
* 100 um of met2
cgclkaw gclk_a 0 {100*0.1e-15*sw_fox_cap}
cgclkd gclk_d 0 32f
* 150 um of met2
cgclkdw gclk_d 0 {150*0.1e-15*sw_fox_cap}

* left block select: the selected row and 15 unselected ones
xlwl gwl bsel_l lwl vdd 0 lwl_driver
xbl1 0 bsel_l 0 vdd 0 lwl_driver
xbl2 0 bsel_l 0 vdd 0 lwl_driver
xbl3 0 bsel_l 0 vdd 0 lwl_driver
xbl4 0 bsel_l 0 vdd 0 lwl_driver
xbl5 0 bsel_l 0 vdd 0 lwl_driver
xbl6 0 bsel_l 0 vdd 0 lwl_driver
xbl7 0 bsel_l 0 vdd 0 lwl_driver
xbl8 0 bsel_l 0 vdd 0 lwl_driver
xbl9 0 bsel_l 0 vdd 0 lwl_driver
xbl10 0 bsel_l 0 vdd 0 lwl_driver
xbl11 0 bsel_l 0 vdd 0 lwl_driver
xbl12 0 bsel_l 0 vdd 0 lwl_driver
xbl13 0 bsel_l 0 vdd 0 lwl_driver
xbl14 0 bsel_l 0 vdd 0 lwl_driver
xbl15 0 bsel_l 0 vdd 0 lwl_driver
* 100 um of met2
cbsell bsel_l 0 {100*0.1e-15*sw_fox_cap}

* right block select, all 16 drivers as load
xbr0 0 bsel_r 0 vdd 0 lwl_driver
xbr1 0 bsel_r 0 vdd 0 lwl_driver
xbr2 0 bsel_r 0 vdd 0 lwl_driver
xbr3 0 bsel_r 0 vdd 0 lwl_driver
xbr4 0 bsel_r 0 vdd 0 lwl_driver
xbr5 0 bsel_r 0 vdd 0 lwl_driver
xbr6 0 bsel_r 0 vdd 0 lwl_driver
xbr7 0 bsel_r 0 vdd 0 lwl_driver
xbr8 0 bsel_r 0 vdd 0 lwl_driver
xbr9 0 bsel_r 0 vdd 0 lwl_driver
xbr10 0 bsel_r 0 vdd 0 lwl_driver
xbr11 0 bsel_r 0 vdd 0 lwl_driver
xbr12 0 bsel_r 0 vdd 0 lwl_driver
xbr13 0 bsel_r 0 vdd 0 lwl_driver
xbr14 0 bsel_r 0 vdd 0 lwl_driver
xbr15 0 bsel_r 0 vdd 0 lwl_driver
* 100 um of met2
cbselr bsel_r 0 {100*0.1e-15*sw_fox_cap}

* LWL: the column's cell and 7 more cells of the word, whose bitlines are held at VDD
xw1 vdd vdd lwl vdd 0 bitcell
xw2 vdd vdd lwl vdd 0 bitcell
xw3 vdd vdd lwl vdd 0 bitcell
xw4 vdd vdd lwl vdd 0 bitcell
xw5 vdd vdd lwl vdd 0 bitcell
xw6 vdd vdd lwl vdd 0 bitcell
xw7 vdd vdd lwl vdd 0 bitcell
* 45 um of met1
clwl lwl 0 {45*0.1e-15*sw_fox_cap}
.ic v(xw1.q)={vdd} v(xw1.qb)=0 v(xw2.q)=0 v(xw2.qb)={vdd} v(xw3.q)={vdd} v(xw3.qb)=0
.ic v(xw4.q)=0 v(xw4.qb)={vdd} v(xw5.q)={vdd} v(xw5.qb)=0 v(xw6.q)=0 v(xw6.qb)={vdd}
.ic v(xw7.q)={vdd} v(xw7.qb)=0

* column: cell 0 on LWL stores 0, cells 1 to 15 unselected
xc0 bl blb lwl vdd 0 bitcell
xc1 bl blb 0 vdd 0 bitcell
xc2 bl blb 0 vdd 0 bitcell
xc3 bl blb 0 vdd 0 bitcell
xc4 bl blb 0 vdd 0 bitcell
xc5 bl blb 0 vdd 0 bitcell
xc6 bl blb 0 vdd 0 bitcell
xc7 bl blb 0 vdd 0 bitcell
xc8 bl blb 0 vdd 0 bitcell
xc9 bl blb 0 vdd 0 bitcell
xc10 bl blb 0 vdd 0 bitcell
xc11 bl blb 0 vdd 0 bitcell
xc12 bl blb 0 vdd 0 bitcell
xc13 bl blb 0 vdd 0 bitcell
xc14 bl blb 0 vdd 0 bitcell
xc15 bl blb 0 vdd 0 bitcell
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)=0 v(xc6.qb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)=0 v(xc12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)={vdd} v(xc15.qb)=0
xpre bl blb pre_n_l vdd precharge
xwd din bl blb wen_l vdd 0 write_driver
* 45 um of met1
cblw bl 0 {45*0.1e-15*sw_fox_cap}
* 45 um of met1
cblbw blb 0 {45*0.1e-15*sw_fox_cap}
* sense amplifier inputs
cblsa bl 0 5f
cblbsa blb 0 5f

* the other precharges and write drivers of both blocks, bitlines held idle
xpl1 vdd vdd pre_n_l vdd precharge
xpl2 vdd vdd pre_n_l vdd precharge
xpl3 vdd vdd pre_n_l vdd precharge
xpl4 vdd vdd pre_n_l vdd precharge
xpl5 vdd vdd pre_n_l vdd precharge
xpl6 vdd vdd pre_n_l vdd precharge
xpl7 vdd vdd pre_n_l vdd precharge
xpr0 vdd vdd pre_n_r vdd precharge
xpr1 vdd vdd pre_n_r vdd precharge
xpr2 vdd vdd pre_n_r vdd precharge
xpr3 vdd vdd pre_n_r vdd precharge
xpr4 vdd vdd pre_n_r vdd precharge
xpr5 vdd vdd pre_n_r vdd precharge
xpr6 vdd vdd pre_n_r vdd precharge
xpr7 vdd vdd pre_n_r vdd precharge
* 50 um of met2
cprel pre_n_l 0 {50*0.1e-15*sw_fox_cap}
* 50 um of met2
cprer pre_n_r 0 {50*0.1e-15*sw_fox_cap}
xwl1 din 0 0 wen_l vdd 0 write_driver
xwl2 din 0 0 wen_l vdd 0 write_driver
xwl3 din 0 0 wen_l vdd 0 write_driver
xwl4 din 0 0 wen_l vdd 0 write_driver
xwl5 din 0 0 wen_l vdd 0 write_driver
xwl6 din 0 0 wen_l vdd 0 write_driver
xwl7 din 0 0 wen_l vdd 0 write_driver
xwr0 din 0 0 wen_r vdd 0 write_driver
xwr1 din 0 0 wen_r vdd 0 write_driver
xwr2 din 0 0 wen_r vdd 0 write_driver
xwr3 din 0 0 wen_r vdd 0 write_driver
xwr4 din 0 0 wen_r vdd 0 write_driver
xwr5 din 0 0 wen_r vdd 0 write_driver
xwr6 din 0 0 wen_r vdd 0 write_driver
xwr7 din 0 0 wen_r vdd 0 write_driver
* 50 um of met2
cwenl wen_l 0 {50*0.1e-15*sw_fox_cap}
* 50 um of met2
cwenr wen_r 0 {50*0.1e-15*sw_fox_cap}

* sense enables: 8 sense amplifiers each
csael sae_l 0 40f
* 50 um of met2
csaelw sae_l 0 {50*0.1e-15*sw_fox_cap}
csaer sae_r 0 40f
* 50 um of met2
csaerw sae_r 0 {50*0.1e-15*sw_fox_cap}

.save v(clk) v(sae_l) v(sae_r) v(bl) v(blb) v(lwl) v(xrep.rwl) v(wen_l) v(bsel_l) v(pre_n_l) v(xc0.q)
.tran 10p {tend} 0 5p

* read 0 in the first cycle: BL falls
.meas tran split0_mv find par('1000*(v(blb)-v(bl))') when v(sae_l)={vdd/2} rise=1 td={t0}
.meas tran bl0_min_v min v(bl) from={t0} to={t0+tclk/2}

* write 1 in the second cycle: WEN before LWL, then the cell flips
.meas tran wen_to_lwl trig v(wen_l) val={vdd/2} rise=1 td={t1} targ v(lwl) val={vdd/2} rise=1 td={t1}
.meas tran flip trig v(lwl) val={vdd/2} rise=1 td={t1} targ v(xc0.q) val={vdd/2} rise=1 td={t1}
.meas tran sae_in_write_v max v(sae_l) from={t1} to={t2}
.meas tran wen_to_lwl_ps param='wen_to_lwl*1e12'
.meas tran flip_ps param='flip*1e12'

* left block unselected in the fourth cycle
.meas tran sae_r trig v(clk) val={vdd/2} rise=1 td={t3-1n} targ v(sae_r) val={vdd/2} rise=1 td={t3}
.meas tran sae_r_ns param='sae_r*1e9'
.meas tran unsel_bl_min_v min v(bl) from={t3} to={t4}
.meas tran unsel_blb_min_v min v(blb) from={t3} to={t4}

* read 1 in the last cycle
.meas tran t_sae trig v(clk) val={vdd/2} rise=1 td={t4-1n} targ v(sae_l) val={vdd/2} rise=1 td={t4}
.meas tran t_rwl_to_sae trig v(xrep.rwl) val={vdd/2} rise=1 td={t4} targ v(sae_l) val={vdd/2} rise=1 td={t4}
.meas tran lwl_skew trig v(xrep.rwl) val={vdd/2} rise=1 td={t4} targ v(lwl) val={vdd/2} rise=1 td={t4}
.meas tran pre_to_lwl trig v(pre_n_l) val={vdd/2} rise=1 td={t4} targ v(lwl) val={vdd/2} rise=1 td={t4}
.meas tran bsel_rise trig v(bsel_l) val={0.1*vdd} rise=1 td={t4} targ v(bsel_l) val={0.9*vdd} rise=1 td={t4}
.meas tran split_mv find par('1000*(v(bl)-v(blb))') when v(sae_l)={vdd/2} rise=1 td={t4}
.meas tran bl_min_v min v(blb) from={t4} to={t4+tclk/2}
.meas tran sae_r_quiet_v max v(sae_r) from={t4} to={tend}
.meas tran t_sae_ns param='t_sae*1e9'
.meas tran t_rwl_to_sae_ns param='t_rwl_to_sae*1e9'
.meas tran lwl_skew_ps param='lwl_skew*1e12'
.meas tran pre_to_lwl_ps param='pre_to_lwl*1e12'
.meas tran bsel_rise_ps param='bsel_rise*1e12'
.meas tran unsel_droop_mv param='1000*(vdd-min(unsel_bl_min_v,unsel_blb_min_v))'
.end
