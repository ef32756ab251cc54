* Row slice: word 30 (row 15, left block) written with a 1 and then a 0 after a read of word 1
* Included by benches/write_pulse.py after the models, the cells, the parameters vdd, lvmode,
* per, tclk (the first rising clock edge) and the generated gate loads.

* slice and drivers on their own supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* The slice starts in the second half of the cycle that read word 1, with the clock low and
* the flip-flops holding word 1 and WE low (preset below). Word 30, WE and the data are set up
* 1.5 ns before each edge. Two cycles of a 50% clock.
vclk clk_in 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd} {tclk+per/2} {vdd} {tclk+per/2+100p} 0
+ {tclk+per} 0 {tclk+per+100p} {vdd} {tclk+1.5*per} {vdd} {tclk+1.5*per+100p} 0)
xbclk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
vce ce_in 0 {vdd}
xbce ce_in 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
va0 a0_in 0 pwl(0 {vdd} {tclk-1.5n} {vdd} {tclk-1.4n} 0)
xba0 a0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
* The four row bits switch together, well ahead of the edge, from one driver.
vrow row_in 0 pwl(0 0 {tclk-1.5n} 0 {tclk-1.4n} {vdd})
xbrow row_in 0 0 vdrv vdrv row sky130_fd_sc_hd__buf_2
vwe we_in 0 pwl(0 0 {tclk-1.5n} 0 {tclk-1.4n} {vdd})
xbwe we_in 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
* DIN0: a 1 into the cell that holds 0, then a 0
vdin din_in 0 pwl(0 0 {tclk-1.5n} 0 {tclk-1.4n} {vdd} {tclk+per-1.5n} {vdd} {tclk+per-1.4n} 0)
xbdin din_in 0 0 vdrv vdrv din sky130_fd_sc_hd__buf_2
vlv lvmode_in 0 {lvmode*vdd}
xblv lvmode_in 0 0 vdrv vdrv lvmode sky130_fd_sc_hd__buf_2

* timing path as in the macro
xctl clk ce we ce_q we_q a0_q a0_qn rbl_done clk_ce gclk_a gclk_d acc bsel_l bsel_r
+ pre_n_l pre_n_r pre_n_rep wen_l wen_r out_n outb_n vdd vdd sae_l sae_r vdd 0 control
xdec a1_q a2_q a3_q a4_q a1_qn a2_qn a3_qn a4_qn gwl0 gwl1 gwl2 gwl3 gwl4 gwl5 gwl6 gwl7
+ gwl8 gwl9 gwl10 gwl11 gwl12 gwl13 gwl14 gwl15 vdd 0 row_decoder
xrep acc lvmode pre_n_rep rbl_done vdd 0 replica
xff_ce ce clk_ce ce_q ce_qn vdd 0 dff
xff_a0 a0 gclk_a a0_q a0_qn vdd 0 dff
xff_a1 row gclk_a a1_q a1_qn vdd 0 dff
xff_a2 row gclk_a a2_q a2_qn vdd 0 dff
xff_a3 row gclk_a a3_q a3_qn vdd 0 dff
xff_a4 row gclk_a a4_q a4_qn vdd 0 dff
xff_we we gclk_a we_q we_qn vdd 0 dff
xff_d0 din gclk_d d0_q d0_qn vdd 0 dff

* word lines of the old word and the written one
xlwl_l15 gwl15 bsel_l lwl_l15 vdd 0 lwl_driver
xlwl_r15 gwl15 bsel_r lwl_r15 vdd 0 lwl_driver
xlwl_l0 gwl0 bsel_l lwl_l0 vdd 0 lwl_driver
xlwl_r0 gwl0 bsel_r lwl_r0 vdd 0 lwl_driver

* column 0 of the left block: row 15 is written, row 0 is the word line that must fall
xc15 bl blb lwl_l15 vdd 0 bitcell
xc0 bl blb lwl_l0 vdd 0 bitcell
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

* The right block's amplifier outputs idle high, as between its reads.
xlat out_n outb_n vdd vdd dout vdd 0 dout_latch
xload dout 0 0 vdrv vdrv load sky130_fd_sc_hd__buf_2
cload dout 0 10f

* wire loads of the macro and its array, 0.1 fF/um scaled by the kit's cap corner
.param cw=0.1e-15
* inside the array: the extracted wire capacitance of the same nets, coupling taken to ground
cbl bl 0 {c_bl}
cblb blb 0 {c_blb}
clwl_l15 lwl_l15 0 {c_lwl_l15}
clwl_r15 lwl_r15 0 {c_lwl_r15}
clwl_l0 lwl_l0 0 {c_lwl_l0}
clwl_r0 lwl_r0 0 {c_lwl_r0}
cgwl0 gwl0 0 {c_gwl0}
cgwl15 gwl15 0 {c_gwl15}
* BSEL: the array's share and 60 um of met2 from the control, as in the macro
cbsel_l bsel_l 0 {c_bsel_l+60*cw*sw_fox_cap}
cbsel_r bsel_r 0 {c_bsel_r+60*cw*sw_fox_cap}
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
cclk_ce clk_ce 0 {20*cw*sw_fox_cap}
cgclk_a gclk_a 0 {100*cw*sw_fox_cap}
cgclk_d gclk_d 0 {150*cw*sw_fox_cap}
cce_q ce_q 0 {30*cw*sw_fox_cap}
cwe_q we_q 0 {30*cw*sw_fox_cap}
* DIN0's flip-flop output runs to both blocks' write drivers
cd0_q d0_q 0 {100*cw*sw_fox_cap}
ca0_q a0_q 0 {30*cw*sw_fox_cap}
ca0_qn a0_qn 0 {30*cw*sw_fox_cap}
ca1_q a1_q 0 {30*cw*sw_fox_cap}
ca1_qn a1_qn 0 {30*cw*sw_fox_cap}
ca2_q a2_q 0 {30*cw*sw_fox_cap}
ca2_qn a2_qn 0 {30*cw*sw_fox_cap}
ca3_q a3_q 0 {30*cw*sw_fox_cap}
ca3_qn a3_qn 0 {30*cw*sw_fox_cap}
ca4_q a4_q 0 {30*cw*sw_fox_cap}
ca4_qn a4_qn 0 {30*cw*sw_fox_cap}
cout out_n 0 {50*cw*sw_fox_cap}
coutb outb_n 0 {50*cw*sw_fox_cap}
cdout dout 0 {50*cw*sw_fox_cap}

* start-up state: every cell holds 0, flip-flops hold a read of word 1 with CE and DIN0 low,
* DOUT holds 1
.ic v(xc15.q)=0 v(xc15.qb)={vdd} v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd}
.ic v(xc5.q)=0 v(xc5.qb)={vdd} v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xff_ce.ma)={vdd} v(xff_ce.mb)=0 v(xff_ce.sa)=0 v(xff_ce.sb)={vdd}
.ic v(xff_a0.ma)={vdd} v(xff_a0.mb)=0 v(xff_a0.sa)=0 v(xff_a0.sb)={vdd}
.ic v(xff_a1.ma)=0 v(xff_a1.mb)={vdd} v(xff_a1.sa)={vdd} v(xff_a1.sb)=0
.ic v(xff_a2.ma)=0 v(xff_a2.mb)={vdd} v(xff_a2.sa)={vdd} v(xff_a2.sb)=0
.ic v(xff_a3.ma)=0 v(xff_a3.mb)={vdd} v(xff_a3.sa)={vdd} v(xff_a3.sb)=0
.ic v(xff_a4.ma)=0 v(xff_a4.mb)={vdd} v(xff_a4.sa)={vdd} v(xff_a4.sb)=0
.ic v(xff_we.ma)=0 v(xff_we.mb)={vdd} v(xff_we.sa)={vdd} v(xff_we.sb)=0
.ic v(xff_d0.ma)=0 v(xff_d0.mb)={vdd} v(xff_d0.sa)={vdd} v(xff_d0.sb)=0
.ic v(xlat.q)={vdd} v(xlat.qb)=0
.ic v(xctl.ena)=0 v(xctl.ena_n)={vdd} v(xctl.end)=0 v(xctl.end_n)={vdd}

.tran 100p {tclk+1.5*per+6n} 0 1n
.save v(clk) v(lwl_l15) v(xc15.q) v(xc15.qb) v(gwl0) v(a0_q) v(we_q) v(d0_q) v(lwl_l0)

* the preset took: row 0 decoded, A0 set, WE and DIN0 low, the cell at 0
.meas tran gwl0_v find v(gwl0) at={tclk-1.6n}
.meas tran a0_q_v find v(a0_q) at={tclk-1.6n}
.meas tran we_q_v find v(we_q) at={tclk-1.6n}
.meas tran d0_q_v find v(d0_q) at={tclk-1.6n}
.meas tran q_start find v(xc15.q) at={tclk}

* each write: the word line's edges, the cell's flip, and its value once the word line has closed
* CLK's fall is taken too, since a word line that falls only after it was not closed by the
* write timer.
.meas tran clk_fall1 when v(clk)={vdd/2} fall=1 td={tclk}
.meas tran wl_rise1 when v(lwl_l15)={vdd/2} rise=1 td={tclk}
.meas tran wl_fall1 when v(lwl_l15)={vdd/2} fall=1 td={tclk}
.meas tran flip1 when v(xc15.q)=v(xc15.qb) cross=1 td={tclk}
.meas tran q1 find v(xc15.q) at={tclk+per-0.5n}
.meas tran qb1 find v(xc15.qb) at={tclk+per-0.5n}
.meas tran clk_fall2 when v(clk)={vdd/2} fall=1 td={tclk+per}
.meas tran wl_rise2 when v(lwl_l15)={vdd/2} rise=1 td={tclk+per}
.meas tran wl_fall2 when v(lwl_l15)={vdd/2} fall=1 td={tclk+per}
.meas tran flip2 when v(xc15.q)=v(xc15.qb) cross=1 td={tclk+per}
.meas tran q2 find v(xc15.q) at={tclk+1.5*per+6n-100p}
.meas tran qb2 find v(xc15.qb) at={tclk+1.5*per+6n-100p}
* the old row's word line, which must stay down
.meas tran lwl_l0_max max v(lwl_l0) from={tclk} to={tclk+1.5*per+6n}
