* sense_margin: row slice, split at SAE after a row change, and a sense amplifier's offset
.param vdd=1.8 lvmode=0
.param per={10n*(1+lvmode)}
.param vcm={vdd-0.1}

* macro slice and drivers on their own supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* Cycles (rising edge of cycle k at (k+1)*per): 0 idle, 1 read word 1 (row 0, right
* block), 2 read word 30 (row 15, left block), so every row bit changes before the split
* is taken; then idle. Row 15's cell starts holding 1.
vclk clk_in 0 pulse(0 {vdd} {per} 100p 100p {0.5*per-100p} {per})
xbclk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
vce ce_in 0 pwl(0 0 {1.5*per} 0 {1.5*per+100p} {vdd} {3.5*per} {vdd} {3.5*per+100p} 0)
xbce ce_in 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
va0 a0_in 0 pwl(0 0 {1.5*per} 0 {1.5*per+100p} {vdd} {2.5*per} {vdd} {2.5*per+100p} 0)
xba0 a0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
vrow row_in 0 pwl(0 0 {2.5*per} 0 {2.5*per+100p} {vdd} {3.5*per} {vdd} {3.5*per+100p} 0)
xba1 row_in 0 0 vdrv vdrv a1 sky130_fd_sc_hd__buf_2
xba2 row_in 0 0 vdrv vdrv a2 sky130_fd_sc_hd__buf_2
xba3 row_in 0 0 vdrv vdrv a3 sky130_fd_sc_hd__buf_2
xba4 row_in 0 0 vdrv vdrv a4 sky130_fd_sc_hd__buf_2
vlow low_in 0 0
xbwe low_in 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
xbdin low_in 0 0 vdrv vdrv din0 sky130_fd_sc_hd__buf_2
vlv lvmode_in 0 {lvmode*vdd}
xblv lvmode_in 0 0 vdrv vdrv lvmode sky130_fd_sc_hd__buf_2

* control, replica, flip-flops and decoder as in the macro
xctl clk ce we ce_q we_q a0_q a0_qn rbl_done clk_ce gclk_a gclk_d acc bsel_l bsel_r
+ pre_n_l pre_n_r pre_n_rep wen_l wen_r sae_l sae_r vdd 0 control
xrep acc lvmode pre_n_rep rbl_done vdd 0 replica
xff_ce ce clk_ce ce_q ce_qn vdd 0 dff
xff_we we gclk_a we_q we_qn vdd 0 dff
xff_a0 a0 gclk_a a0_q a0_qn vdd 0 dff
xff_a1 a1 gclk_a a1_q a1_qn vdd 0 dff
xff_a2 a2 gclk_a a2_q a2_qn vdd 0 dff
xff_a3 a3 gclk_a a3_q a3_qn vdd 0 dff
xff_a4 a4 gclk_a a4_q a4_qn vdd 0 dff
xff_d0 din0 gclk_d d0_q d0_qn vdd 0 dff
* GCLK_D only moves on writes, so the other seven data flip-flops are left out
xdec a1_q a2_q a3_q a4_q a1_qn a2_qn a3_qn a4_qn gwl0 gwl1 gwl2 gwl3 gwl4 gwl5 gwl6 gwl7
+ gwl8 gwl9 gwl10 gwl11 gwl12 gwl13 gwl14 gwl15 vdd 0 row_decoder

* LWL drivers: row 15 of the left block reaches the column, the rest load GWL and BSEL
xlwl_l15 gwl15 bsel_l lwl15 vdd 0 lwl_driver
xlwl_l0 gwl0 bsel_l lwl_l0 vdd 0 lwl_driver
xlwl_l1 gwl1 bsel_l lwl_l1 vdd 0 lwl_driver
xlwl_l2 gwl2 bsel_l lwl_l2 vdd 0 lwl_driver
xlwl_l3 gwl3 bsel_l lwl_l3 vdd 0 lwl_driver
xlwl_l4 gwl4 bsel_l lwl_l4 vdd 0 lwl_driver
xlwl_l5 gwl5 bsel_l lwl_l5 vdd 0 lwl_driver
xlwl_l6 gwl6 bsel_l lwl_l6 vdd 0 lwl_driver
xlwl_l7 gwl7 bsel_l lwl_l7 vdd 0 lwl_driver
xlwl_l8 gwl8 bsel_l lwl_l8 vdd 0 lwl_driver
xlwl_l9 gwl9 bsel_l lwl_l9 vdd 0 lwl_driver
xlwl_l10 gwl10 bsel_l lwl_l10 vdd 0 lwl_driver
xlwl_l11 gwl11 bsel_l lwl_l11 vdd 0 lwl_driver
xlwl_l12 gwl12 bsel_l lwl_l12 vdd 0 lwl_driver
xlwl_l13 gwl13 bsel_l lwl_l13 vdd 0 lwl_driver
xlwl_l14 gwl14 bsel_l lwl_l14 vdd 0 lwl_driver
xlwl_r0 gwl0 bsel_r lwl_r0 vdd 0 lwl_driver
xlwl_r1 gwl1 bsel_r lwl_r1 vdd 0 lwl_driver
xlwl_r2 gwl2 bsel_r lwl_r2 vdd 0 lwl_driver
xlwl_r3 gwl3 bsel_r lwl_r3 vdd 0 lwl_driver
xlwl_r4 gwl4 bsel_r lwl_r4 vdd 0 lwl_driver
xlwl_r5 gwl5 bsel_r lwl_r5 vdd 0 lwl_driver
xlwl_r6 gwl6 bsel_r lwl_r6 vdd 0 lwl_driver
xlwl_r7 gwl7 bsel_r lwl_r7 vdd 0 lwl_driver
xlwl_r8 gwl8 bsel_r lwl_r8 vdd 0 lwl_driver
xlwl_r9 gwl9 bsel_r lwl_r9 vdd 0 lwl_driver
xlwl_r10 gwl10 bsel_r lwl_r10 vdd 0 lwl_driver
xlwl_r11 gwl11 bsel_r lwl_r11 vdd 0 lwl_driver
xlwl_r12 gwl12 bsel_r lwl_r12 vdd 0 lwl_driver
xlwl_r13 gwl13 bsel_r lwl_r13 vdd 0 lwl_driver
xlwl_r14 gwl14 bsel_r lwl_r14 vdd 0 lwl_driver
xlwl_r15 gwl15 bsel_r lwl_r15 vdd 0 lwl_driver

* the measured column: row 15's cell on lwl15, fifteen cells with their word lines off
xc15 bl blb lwl15 vdd 0 bitcell
xc0 bl blb 0 vdd 0 bitcell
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
xpre bl blb pre_n_l vdd precharge
xwd d0_q bl blb wen_l vdd 0 write_driver
xsa bl blb sae_l out_n outb_n vdd 0 sense_amp
xlat out_n outb_n vdd vdd dout vdd 0 dout_latch
xload dout 0 0 vdrv vdrv load sky130_fd_sc_hd__buf_2
cload dout 0 10f

* the other seven columns of the left block, so lwl15, SAE_L, PRE_N_L and WEN_L carry their macro loads
xd1 dbl1 dblb1 lwl15 vdd 0 bitcell
xd2 dbl2 dblb2 lwl15 vdd 0 bitcell
xd3 dbl3 dblb3 lwl15 vdd 0 bitcell
xd4 dbl4 dblb4 lwl15 vdd 0 bitcell
xd5 dbl5 dblb5 lwl15 vdd 0 bitcell
xd6 dbl6 dblb6 lwl15 vdd 0 bitcell
xd7 dbl7 dblb7 lwl15 vdd 0 bitcell
xdpre1 dbl1 dblb1 pre_n_l vdd precharge
xdpre2 dbl2 dblb2 pre_n_l vdd precharge
xdpre3 dbl3 dblb3 pre_n_l vdd precharge
xdpre4 dbl4 dblb4 pre_n_l vdd precharge
xdpre5 dbl5 dblb5 pre_n_l vdd precharge
xdpre6 dbl6 dblb6 pre_n_l vdd precharge
xdpre7 dbl7 dblb7 pre_n_l vdd precharge
xdsa1 dbl1 dblb1 sae_l dout_n1 doutb_n1 vdd 0 sense_amp
xdsa2 dbl2 dblb2 sae_l dout_n2 doutb_n2 vdd 0 sense_amp
xdsa3 dbl3 dblb3 sae_l dout_n3 doutb_n3 vdd 0 sense_amp
xdsa4 dbl4 dblb4 sae_l dout_n4 doutb_n4 vdd 0 sense_amp
xdsa5 dbl5 dblb5 sae_l dout_n5 doutb_n5 vdd 0 sense_amp
xdsa6 dbl6 dblb6 sae_l dout_n6 doutb_n6 vdd 0 sense_amp
xdsa7 dbl7 dblb7 sae_l dout_n7 doutb_n7 vdd 0 sense_amp
xdwd1 0 dbl1 dblb1 wen_l vdd 0 write_driver
xdwd2 0 dbl2 dblb2 wen_l vdd 0 write_driver
xdwd3 0 dbl3 dblb3 wen_l vdd 0 write_driver
xdwd4 0 dbl4 dblb4 wen_l vdd 0 write_driver
xdwd5 0 dbl5 dblb5 wen_l vdd 0 write_driver
xdwd6 0 dbl6 dblb6 wen_l vdd 0 write_driver
xdwd7 0 dbl7 dblb7 wen_l vdd 0 write_driver

* wire loads as in the macro, 0.1 fF/um scaled by the kit's cap corner
.param cw=0.1e-15
cbl bl 0 {45*cw*sw_fox_cap}
cblb blb 0 {45*cw*sw_fox_cap}
cdbl1 dbl1 0 {45*cw*sw_fox_cap}
cdblb1 dblb1 0 {45*cw*sw_fox_cap}
cdbl2 dbl2 0 {45*cw*sw_fox_cap}
cdblb2 dblb2 0 {45*cw*sw_fox_cap}
cdbl3 dbl3 0 {45*cw*sw_fox_cap}
cdblb3 dblb3 0 {45*cw*sw_fox_cap}
cdbl4 dbl4 0 {45*cw*sw_fox_cap}
cdblb4 dblb4 0 {45*cw*sw_fox_cap}
cdbl5 dbl5 0 {45*cw*sw_fox_cap}
cdblb5 dblb5 0 {45*cw*sw_fox_cap}
cdbl6 dbl6 0 {45*cw*sw_fox_cap}
cdblb6 dblb6 0 {45*cw*sw_fox_cap}
cdbl7 dbl7 0 {45*cw*sw_fox_cap}
cdblb7 dblb7 0 {45*cw*sw_fox_cap}
clwl15 lwl15 0 {45*cw*sw_fox_cap}
clwl_l0 lwl_l0 0 {45*cw*sw_fox_cap}
cgwl0 gwl0 0 {100*cw*sw_fox_cap}
cgwl1 gwl1 0 {100*cw*sw_fox_cap}
cgwl2 gwl2 0 {100*cw*sw_fox_cap}
cgwl3 gwl3 0 {100*cw*sw_fox_cap}
cgwl4 gwl4 0 {100*cw*sw_fox_cap}
cgwl5 gwl5 0 {100*cw*sw_fox_cap}
cgwl6 gwl6 0 {100*cw*sw_fox_cap}
cgwl7 gwl7 0 {100*cw*sw_fox_cap}
cgwl8 gwl8 0 {100*cw*sw_fox_cap}
cgwl9 gwl9 0 {100*cw*sw_fox_cap}
cgwl10 gwl10 0 {100*cw*sw_fox_cap}
cgwl11 gwl11 0 {100*cw*sw_fox_cap}
cgwl12 gwl12 0 {100*cw*sw_fox_cap}
cgwl13 gwl13 0 {100*cw*sw_fox_cap}
cgwl14 gwl14 0 {100*cw*sw_fox_cap}
cgwl15 gwl15 0 {100*cw*sw_fox_cap}
cbsel_l bsel_l 0 {105*cw*sw_fox_cap}
cbsel_r bsel_r 0 {105*cw*sw_fox_cap}
cacc acc 0 {60*cw*sw_fox_cap}
crbl_done rbl_done 0 {30*cw*sw_fox_cap}
cpre_n_l pre_n_l 0 {50*cw*sw_fox_cap}
cpre_n_r pre_n_r 0 {50*cw*sw_fox_cap}
cpre_n_rep pre_n_rep 0 {30*cw*sw_fox_cap}
cwen_l wen_l 0 {50*cw*sw_fox_cap}
cwen_r wen_r 0 {50*cw*sw_fox_cap}
csae_l sae_l 0 {50*cw*sw_fox_cap}
csae_r sae_r 0 {50*cw*sw_fox_cap}
cclk clk 0 {40*cw*sw_fox_cap}
cgclk_a gclk_a 0 {100*cw*sw_fox_cap}
cgclk_d gclk_d 0 {150*cw*sw_fox_cap}
cd0 d0_q 0 {100*cw*sw_fox_cap}
cout out_n 0 {50*cw*sw_fox_cap}
coutb outb_n 0 {50*cw*sw_fox_cap}
cdout dout 0 {50*cw*sw_fox_cap}

* Offset: a second amplifier of the same sample, on bitline loads driven through 2 kOhm,
* strobed 24 times while vd ramps from -40 mV to +40 mV (3.3 mV a strobe). The strobe
* period is 2 ns in fast mode and 2.6 ns in low-voltage mode: at ss, -40 C, 1.40 V a reset
* of 0.7 ns left part of the last decision on the amplifier, which then kept reading 0.
* The slice's own amplifier stays wired to the column, so its offset draw is a different one.
.param sper={2n+0.6n*lvmode}
vop op_drive 0 pwl(0 {vcm-0.02} 2n {vcm-0.02} {2n+24*sper} {vcm+0.02})
von on_drive 0 pwl(0 {vcm+0.02} 2n {vcm+0.02} {2n+24*sper} {vcm-0.02})
rop op_drive obl 2k
ron on_drive oblb 2k
cobl obl 0 25f
coblb oblb 0 25f
vostrobe ostrobe_in 0 pulse(0 {vdd} 2n 100p 100p {1.2n} {sper})
xbostrobe ostrobe_in 0 0 vdrv vdrv osae sky130_fd_sc_hd__buf_2
xosa obl oblb osae oout_n ooutb_n vdd 0 sense_amp
cout_o oout_n 0 {50*cw*sw_fox_cap}
coutb_o ooutb_n 0 {50*cw*sw_fox_cap}
xolat oout_n ooutb_n vdd vdd odout vdd 0 dout_latch
xoload odout 0 0 vdrv vdrv oload sky130_fd_sc_hd__buf_2
coload odout 0 10f

* start-up state: row 15's cell holds 1, the others 0, flip-flops hold 0, latches reset
.ic v(xc15.q)={vdd} v(xc15.qb)=0 v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xd1.q)=0 v(xd1.qb)={vdd} v(xd2.q)=0 v(xd2.qb)={vdd} v(xd3.q)=0 v(xd3.qb)={vdd}
.ic v(xd4.q)=0 v(xd4.qb)={vdd} v(xd5.q)=0 v(xd5.qb)={vdd} v(xd6.q)=0 v(xd6.qb)={vdd}
.ic v(xd7.q)=0 v(xd7.qb)={vdd}
.ic v(xff_ce.ma)=0 v(xff_ce.mb)={vdd} v(xff_ce.sa)={vdd} v(xff_ce.sb)=0
.ic v(xff_we.ma)=0 v(xff_we.mb)={vdd} v(xff_we.sa)={vdd} v(xff_we.sb)=0
.ic v(xff_a0.ma)=0 v(xff_a0.mb)={vdd} v(xff_a0.sa)={vdd} v(xff_a0.sb)=0
.ic v(xff_a1.ma)=0 v(xff_a1.mb)={vdd} v(xff_a1.sa)={vdd} v(xff_a1.sb)=0
.ic v(xff_a2.ma)=0 v(xff_a2.mb)={vdd} v(xff_a2.sa)={vdd} v(xff_a2.sb)=0
.ic v(xff_a3.ma)=0 v(xff_a3.mb)={vdd} v(xff_a3.sa)={vdd} v(xff_a3.sb)=0
.ic v(xff_a4.ma)=0 v(xff_a4.mb)={vdd} v(xff_a4.sa)={vdd} v(xff_a4.sb)=0
.ic v(xff_d0.ma)=0 v(xff_d0.mb)={vdd} v(xff_d0.sa)={vdd} v(xff_d0.sb)=0
.ic v(xlat.q)=0 v(xlat.qb)={vdd} v(xolat.q)=0 v(xolat.qb)={vdd} v(xctl.ena)=0 v(xctl.ena_n)={vdd}
.ic v(xctl.end)=0 v(xctl.end_n)={vdd}

.tran 100p {max(4*per, 4n+24*sper)}
.option tmax=200p
.save v(bl) v(blb) v(sae_l) v(dout) v(odout) v(op_drive) v(on_drive)

* split at sense enable of cycle 2
.meas tran bl_sae find v(bl) when v(sae_l)={vdd/2} rise=1 td={3*per}
.meas tran blb_sae find v(blb) when v(sae_l)={vdd/2} rise=1 td={3*per}
.meas tran split_mv param='(bl_sae - blb_sae)*1e3'
.meas tran dout_read find v(dout) at={4*per-200p}

* offset: the bitline difference at which the second amplifier first reads 1; an output
* that is already 1 after the first strobe means the offset lies below the ramp
.meas tran t_flip when v(odout)={vdd/2} rise=1
.meas tran vp_flip find v(op_drive) when v(odout)={vdd/2} rise=1
.meas tran vn_flip find v(on_drive) when v(odout)={vdd/2} rise=1
.meas tran offset_mv param='(vp_flip - vn_flip)*1e3 / (t_flip > 5n)'

* a read that returned 0 or a split of the wrong sign gives no figure
.meas tran offset_over_split param='offset_mv / split_mv / (dout_read > 0.8*vdd) / (split_mv > 0)'
.end
