* sense_margin offset: one sense amplifier of the sample, alone, one decision a transient
* Included by benches/sense_margin.py after the models, the cells, vdd, vcm and the
* generated SAE gate loads; the script adds the search as a .control block.

* amplifier and drivers on their own supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* Each bitline is held through 3 kOhm on 25 fF, the plan's estimate of a bitline's whole
* load (wire, 16 access junctions, precharge and write driver); the drawn bitline's wire
* alone extracts to 7.0 fF. The source is slow against the 0.2 to 1 ns of a decision, so
* the bitline floats under the kickback of the input pair as it does in the column.
vbl bl_drive 0 {vcm}
vblb blb_drive 0 {vcm}
rbl bl_drive bl 3k
rblb blb_drive blb 3k
cbl bl 0 25f
cblb blb 0 25f

* SAE rises once per transient, from reset. The search sets rsae so that the edge is the
* slice's own (the kit buffer alone is faster than the control's SAE driver).
vsae sae_in 0 pwl(0 0 200p 0 300p {vdd})
xbsae sae_in 0 0 vdrv vdrv sae_drive sky130_fd_sc_hd__buf_16
rsae sae_drive sae 10

xsa bl blb sae out_n outb_n vdd 0 sense_amp

* The right block's amplifier outputs idle high.
xlat out_n outb_n vdd vdd dout vdd 0 dout_latch
xload dout 0 0 vdrv vdrv load sky130_fd_sc_hd__buf_2
cload dout 0 10f

* wire loads as in the macro, 0.1 fF/um scaled by the kit's cap corner
.param cw=0.1e-15
csae sae 0 {50*cw*sw_fox_cap}
cout out_n 0 {50*cw*sw_fox_cap}
coutb outb_n 0 {50*cw*sw_fox_cap}
cdout dout 0 {50*cw*sw_fox_cap}

.ic v(xlat.q)=0 v(xlat.qb)={vdd}
