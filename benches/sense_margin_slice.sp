* Row slice: word 30 (row 15, left block) read after word 1 (row 0, right block)
* Included by benches/sense_margin.py and benches/model.py after the models, the cells, the
* parameters vdd, lvmode, per, tclk (the rising clock edge of the read), thigh (the clock high
* time), bit (the value that word 30 holds in column 0) and the generated gate loads.

* slice and drivers on their own supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* The slice starts in the second half of the cycle that read word 1, with the clock low and
* the flip-flops holding word 1 (preset below). Word 30 is set up 1.5 ns before the edge.
vclk clk_in 0 pwl(0 0 {tclk} 0 {tclk+100p} {vdd} {tclk+thigh} {vdd} {tclk+thigh+100p} 0)
xbclk clk_in 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
vce ce_in 0 {vdd}
xbce ce_in 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2
va0 a0_in 0 pwl(0 {vdd} {tclk-1.5n} {vdd} {tclk-1.4n} 0)
xba0 a0_in 0 0 vdrv vdrv a0 sky130_fd_sc_hd__buf_2
* The four row bits switch together, well ahead of the edge, from one driver.
vrow row_in 0 pwl(0 0 {tclk-1.5n} 0 {tclk-1.4n} {vdd})
xbrow row_in 0 0 vdrv vdrv row sky130_fd_sc_hd__buf_2
* WE stays low, so the WE flip-flop is left out. The pin's driver stands for its output,
* and its clock input is a gate load on GCLK_A.
vlow low_in 0 0
xbwe low_in 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2
vlv lvmode_in 0 {lvmode*vdd}
xblv lvmode_in 0 0 vdrv vdrv lvmode sky130_fd_sc_hd__buf_2

* timing path as in the macro
xctl clk ce we ce_q we a0_q a0_qn rbl_done clk_ce gclk_a gclk_d acc bsel_l bsel_r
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

* word lines of both reads
xlwl_l15 gwl15 bsel_l lwl_l15 vdd 0 lwl_driver
xlwl_r15 gwl15 bsel_r lwl_r15 vdd 0 lwl_driver
xlwl_l0 gwl0 bsel_l lwl_l0 vdd 0 lwl_driver
xlwl_r0 gwl0 bsel_r lwl_r0 vdd 0 lwl_driver

* column 0 of the left block: row 15 holds the bit, row 0 is the word line that must fall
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
* D is held low, since the DIN flip-flop only moves on writes
xwd 0 bl blb wen_l vdd 0 write_driver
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
cwe we 0 {30*cw*sw_fox_cap}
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

* start-up state: row 15's cell holds the bit, the others 0, flip-flops hold word 1 with CE,
* DOUT holds the complement of the bit
.ic v(xc15.q)={bit*vdd} v(xc15.qb)={(1-bit)*vdd} v(xc0.q)=0 v(xc0.qb)={vdd} v(xc1.q)=0 v(xc1.qb)={vdd}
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
.ic v(xlat.q)={(1-bit)*vdd} v(xlat.qb)={bit*vdd}
.ic v(xctl.ena)=0 v(xctl.ena_n)={vdd} v(xctl.end)=0 v(xctl.end_n)={vdd}

.tran 100p {tclk+0.45*per}
.save v(bl) v(blb) v(sae_l) v(dout) v(gwl0) v(a0_q) v(lwl_l0)

* mismatch as the header sets it: 1 with samples, 0 without
.meas tran mismatch param='MC_MM_SWITCH*mismatch_factor'

* the preset took (row 0 decoded, A0 set)
.meas tran gwl0_v find v(gwl0) at={tclk-1.6n}
.meas tran a0_q_v find v(a0_q) at={tclk-1.6n}

* split at sense enable, and the SAE edge that the offset deck copies
.meas tran t_sae when v(sae_l)={vdd/2} rise=1 td={tclk}
.meas tran bl_sae find v(bl) when v(sae_l)={vdd/2} rise=1 td={tclk}
.meas tran blb_sae find v(blb) when v(sae_l)={vdd/2} rise=1 td={tclk}
.meas tran split_mv param='(bl_sae - blb_sae)*1e3'
.meas tran sae_rise trig v(sae_l) val={0.1*vdd} rise=1 td={tclk} targ v(sae_l) val={0.9*vdd} rise=1 td={tclk}
.meas tran dout_v find v(dout) at={tclk+0.45*per-100p}
* the old row's word line, which must stay down
.meas tran lwl_l0_max max v(lwl_l0) from={tclk} to={tclk+0.45*per}
