* StrongARM sense amplifier, outputs reset high while SAE is low
.subckt sense_amp BL BLB SAE OUT_N OUTB_N VDD VSS

* input pair, 2.4/0.5 for offset, about 6 fF on each bitline
xin FOOT BL TAIL VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xinb FOOTB BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38

* tail, about 0.3 ns to resolve 50 mV at 1.8 V
xtail TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* latch nfets
* With the bitlines near VDD the input pair is in triode while the latch
* regenerates, so the mismatch of these devices reaches the input almost one
* to one. They are sized by area for offset, not for speed.
xlatch_n LATCH LATCHB FOOT VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_nb LATCHB LATCH FOOTB VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch pfets, minimum length so the latch still regenerates at 1.40 V
xlatch_p LATCH LATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatch_pb LATCHB LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reset, feet included
* A latch node left short of VDD keeps part of the last decision and shows up
* as offset, so these are sized to settle well inside 1 ns.
xreset LATCH SAE VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetb LATCHB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_foot FOOT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_footb FOOTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers, light first stage on the latch nodes
xbuf_p BUFFER LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_n BUFFER LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf_pb BUFFERB LATCHB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_nb BUFFERB LATCHB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drives 50 um of met2 and a nand3 input
xout_p OUT_N BUFFER VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xout_n OUT_N BUFFER VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xout_pb OUTB_N BUFFERB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xout_nb OUTB_N BUFFERB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends sense_amp
