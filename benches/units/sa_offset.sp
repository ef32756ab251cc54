* Sense amplifier input offset: slow differential ramp on the bitlines, strobed every 4 ns
.param vdd=1.8
.param vcm={vdd-0.1}
.param period=4n
.param ramp_start=10n ramp_stop=450n
.param vd_start=-0.055 vd_stop=0.055
.param vd_step={(vd_stop-vd_start)*period/(ramp_stop-ramp_start)}

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* bitlines, vd ramps by 1 mV per strobe
vbl bl_drive 0 PWL(0 {vcm+vd_start/2} {ramp_start} {vcm+vd_start/2} {ramp_stop} {vcm+vd_stop/2})
vblb blb_drive 0 PWL(0 {vcm-vd_start/2} {ramp_start} {vcm-vd_start/2} {ramp_stop} {vcm-vd_stop/2})
rbl bl_drive bl 3k
rblb blb_drive blb 3k
cbl bl 0 25f
cblb blb 0 25f

* sense enable, high for 3 ns of every 4 ns
* A strobe within a fraction of a millivolt of the offset needs well over 1 ns
* to resolve at 1.40 V, hence the long high phase.
vsae sae_in 0 PWL(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 5n 0) r=1n
xsae_driver sae_in 0 0 vdrv vdrv sae sky130_fd_sc_hd__buf_2

xsa bl blb sae out_n outb_n vdd 0 sense_amp
* 50 um of met2
cout_n out_n 0 {50*0.1e-15*sw_fox_cap}
* 50 um of met2
coutb_n outb_n 0 {50*0.1e-15*sw_fox_cap}

* the other block idles with its outputs high
xlatch out_n outb_n vdd vdd dout vdd 0 dout_latch
xload dout 0 0 vdrv vdrv dout_load sky130_fd_sc_hd__buf_2
cdout dout 0 10f
* 50 um of met2
cdout_wire dout 0 {50*0.1e-15*sw_fox_cap}
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}

* unresolved strobes and DOUT glitches
* Late in every strobe the outputs are sampled, and a pair that is not yet half a
* supply apart charges the fault counter. So does DOUT falling back after it has
* been high, which a strobe with both outputs low can cause. Any fault stops the
* clean-run clock, so clean_ns and every figure built on it fail.
vwindow window 0 PULSE(0 1 3.95n 1p 1p 100p {period})
bunresolved 0 fault I=v(window)*(abs(v(out_n)-v(outb_n)) < 0.5*{vdd} ? 1m : 0)
bglitch 0 fault I=(v(high) > 0.5 && v(dout) < 0.5*{vdd} ? 1m : 0)
cfault fault 0 1p
rfault fault 0 1g
bhigh 0 high I=(v(dout) > 0.9*{vdd} && v(high) < 1 ? 1m : 0)
chigh high 0 1p
rhigh high 0 1g
bclean clean 0 V=(v(fault) < 0.05 ? time*1e9 : 0)

.tran 10p 451n
.save v(sae) v(out_n) v(outb_n) v(dout) v(clean)
.options maxstep=20p

.meas tran clean_ns when v(clean)=450 rise=1
.meas tran first_strobe when v(sae)={vdd/2} rise=1
.meas tran t_dout when v(dout)={vdd/2} rise=1 td={ramp_start}
.meas tran strobe param='first_strobe + floor((t_dout-first_strobe)/period)*period'
.meas tran offset_mv param='1000*(vd_start + (strobe-ramp_start)*vd_step/period - vd_step/2) + 0*clean_ns'
* resolve time for the strobe at 433 ns, vd about +51 mV
.meas tran t_sae when v(sae)={vdd/2} rise=1 td=430.5n
.meas tran t_out_n when v(out_n)={vdd/2} fall=1 td=430.5n
.meas tran t_resolve_ps param='1e12*(t_out_n-t_sae) + 0*clean_ns'
.end
