* StrongARM sense amplifier, outputs reset high while SAE is low
.subckt sense_amp BL BLB SAE OUT_N OUTB_N VDD VSS

* input pair, 2/0.5 for offset, about 5 fF on each bitline
xin FOOT BL TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinb FOOTB BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, resolves a 50 mV split in about 0.35 ns at tt
xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch nfets
* With the bitlines near VDD the input pair is in triode while the latch
* regenerates, so the mismatch of these devices reaches the input almost one
* to one. At 3/0.5 the offset sigma is about 10 mV in the amplifier bench,
* while the split at SAE is above 1.3 V.
xlatch_n LATCH LATCHB FOOT VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatch_nb LATCHB LATCH FOOTB VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch pfets, minimum length so the latch still regenerates at 1.40 V
xlatch_p LATCH LATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_pb LATCHB LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset, feet included
* A latch node left short of VDD keeps part of the last decision and shows up
* as offset. About 1 um of reset for every 20 fF of latch node restores it
* within 0.8 ns at ss, -40 C. SAE falls early in the ACT low phase and rises again only
* after the next word line pulse, so the reset has the clock low and that pulse.
xreset LATCH SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetb LATCHB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_foot FOOT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreset_footb FOOTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffers, light first stage on the latch nodes
xbuf_p BUFFER LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_n BUFFER LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_pb BUFFERB LATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_nb BUFFERB LATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drives 50 um of met2 and a 1.3 um latch input, and in column 0 another 30 um and the
* control's 0.84 um decided gate
xout_p OUT_N BUFFER VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_n OUT_N BUFFER VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_pb OUTB_N BUFFERB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout_nb OUTB_N BUFFERB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sense_amp
