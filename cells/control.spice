* Self-timed read and write control
.subckt control CLK CE WE CE_Q WE_Q A0_Q A0_QN RBL_DONE CLK_CE GCLK_A GCLK_D ACC BSEL_L BSEL_R
+ PRE_N_L PRE_N_R PRE_N_REP WEN_L WEN_R OUT_N_L0 OUTB_N_L0 OUT_N_R0 OUTB_N_R0 SAE_L SAE_R VDD VSS

* clock buffer
* CLK_BUF drives both clock gates and their latch enables, hence 1.26/2.52.
xclkinp CLK_N CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclkinn CLK_N CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkbufp CLK_BUF CLK_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xclkbufn CLK_BUF CLK_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* CE flip-flop clock, free-running, one dff clock input
xclkcep CLK_CE CLK_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclkcen CLK_CE CLK_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* clock gate A (address, WE)
* The enable latch is transparent while CLK is low and loads only its own
* inverter, so it is minimum size with a weaker keeper.
xlatawpa LATAW_MIDP CE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xlatawpe ENA_N CLK_BUF LATAW_MIDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xlatawne ENA_N CLK_N LATAW_MIDN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xlatawna LATAW_MIDN CE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xlataip ENA ENA_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatain ENA ENA_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatakpa LATAK_MIDP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xlatakpe ENA_N CLK_N LATAK_MIDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xlatakne ENA_N CLK_BUF LATAK_MIDN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xlatakna LATAK_MIDN ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xgateapa GCLK_A_N CLK_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgateapb GCLK_A_N ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgateana GCLK_A_N CLK_BUF GATEA_MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
xgateanb GATEA_MID ENA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
* GCLK_A driver, 6 dff clocks, 100 um of met2 and the dummy decoder
xgckap GCLK_A GCLK_A_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xgckan GCLK_A GCLK_A_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* clock gate D (DIN), opens on writes only
xwrreqpa WRITE_N CE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrreqpb WRITE_N WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrreqna WRITE_N CE WRREQ_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xwrreqnb WRREQ_MID WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xlatdwpa LATDW_MIDP WRITE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xlatdwpe END CLK_BUF LATDW_MIDP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xlatdwne END CLK_N LATDW_MIDN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xlatdwna LATDW_MIDN WRITE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xlatdip END_N END VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatdin END_N END VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlatdkpa LATDK_MIDP END_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xlatdkpe END CLK_N LATDK_MIDP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xlatdkne END CLK_BUF LATDK_MIDN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xlatdkna LATDK_MIDN END_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xgatedpa GCLK_D_N CLK_BUF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatedpb GCLK_D_N END VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatedna GCLK_D_N CLK_BUF GATED_MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
xgatednb GATED_MID END VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
* GCLK_D driver, 8 dff clocks and 150 um of met2
xgckdp GCLK_D GCLK_D_N VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xgckdn GCLK_D GCLK_D_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* dummy decoder
* From the dff output on, this is a half-scale copy of the path to a GWL with
* half of each load, so DEC_DONE tracks the real GWL across corners. The dff
* clock stages are full size.
* dff clock to Q
xdffc1p DUMMY_CLK_N GCLK_A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdffc1n DUMMY_CLK_N GCLK_A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdffc2p DUMMY_CLK DUMMY_CLK_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdffc2n DUMMY_CLK DUMMY_CLK_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave transmission gate, held on
xdfftn DUMMY_CLK VDD DUMMY_SLAVE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdfftp DUMMY_CLK VSS DUMMY_SLAVE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdffqp DUMMY_Q DUMMY_SLAVE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdffqn DUMMY_Q DUMMY_SLAVE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* with the dummy predecoder, half of two predecoder inputs
xqloadp VDD DUMMY_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqloadn VSS DUMMY_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 15 um of met1
cq DUMMY_Q VSS {15*0.1e-15*sw_fox_cap}

* predecoder
xpdecpa DUMMY_PREDEC_N DUMMY_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdecpb DUMMY_PREDEC_N VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdecna DUMMY_PREDEC_N DUMMY_Q PDEC_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xpdecnb PDEC_MID VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xpdecip DUMMY_PREDEC DUMMY_PREDEC_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdecin DUMMY_PREDEC DUMMY_PREDEC_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* with the dummy GWL nand, half of four GWL nand inputs
xpdload1p VDD DUMMY_PREDEC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdload1n VSS DUMMY_PREDEC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdload2p VDD DUMMY_PREDEC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdload2n VSS DUMMY_PREDEC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdload3p VDD DUMMY_PREDEC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdload3n VSS DUMMY_PREDEC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 30 um of met1
cpdec DUMMY_PREDEC VSS {30*0.1e-15*sw_fox_cap}

* GWL driver into one LWL driver
xgwlpa DUMMY_GWL_N DUMMY_PREDEC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgwlpb DUMMY_GWL_N VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgwlna DUMMY_GWL_N DUMMY_PREDEC GWL_MID VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.075 pd=1.58 ps=1.3
xgwlnb GWL_MID VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.075 as=0.145 pd=1.3 ps=1.58
xgwlip DUMMY_GWL DUMMY_GWL_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgwlin DUMMY_GWL DUMMY_GWL_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgwlload1 DUMMY_GWL VSS VSS VDD VSS lwl_driver
* half the drawn GWL's extracted wire
cgwl DUMMY_GWL VSS {8.8e-15*sw_fox_cap}

* margin over the real GWL, about 0.1 ns
* Minimum and unloaded, so the delay comes from the stage count.
xmrg1p MARGIN1 DUMMY_GWL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrg1n MARGIN1 DUMMY_GWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrg2p MARGIN2 MARGIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmrg2n MARGIN2 MARGIN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrg3p DEC_DONE MARGIN2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmrg3n DEC_DONE MARGIN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ACT = DEC_DONE and CE_Q, into eight gates with 12.9 um of gate
xactpa ACT_N DEC_DONE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xactpb ACT_N CE_Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xactna ACT_N DEC_DONE ACT_MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=2.3
xactnb ACT_MID CE_Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.29 pd=2.3 ps=2.58
xactip ACT ACT_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xactin ACT ACT_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xweqip WE_Q_N WE_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xweqin WE_Q_N WE_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write delay
* WDONE rises a fixed delay after ACT on writes only. The delaying edge of each stage goes
* through a 0.5 um device and the return edge through a short one, so the chain clears
* within one ACT low phase. The delay gives the write word line 5 to 8 times the cell's
* flip time on the row slice at 1.40 V.
xwrdpa WDLY0 ACT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrdpb WDLY0 WE_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrdna WDLY0 ACT WRD_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xwrdnb WRD_MID WE_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xwrd1p WDLY1 WDLY0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrd1n WDLY1 WDLY0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrd2p WDLY2 WDLY1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwrd2n WDLY2 WDLY1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrd3p WDLY3 WDLY2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrd3n WDLY3 WDLY2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrd4p WDLY4 WDLY3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwrd4n WDLY4 WDLY3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrd5p WDONE WDLY4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwrd5n WDONE WDLY4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* access pulse, PULSE = ACT and not RBL_DONE and not WDONE
* The replica runs on reads only and the write delay on writes only, so each access is
* ended by its own timer and stays ended until ACT falls.
* RBL_DONE sits next to the output because it carries the critical edge.
* The pull-ups are 4 um, three in series, because PULSE drives two 1.5 um nand inputs and
* the ACC nand.
xpulsepc PULSE_MIDW WDONE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.6 as=1.16 pd=8.3 ps=8.58
xpulsepb PULSE_MIDP ACT_N PULSE_MIDW VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.6 as=0.6 pd=8.3 ps=8.3
xpulsepa PULSE RBL_DONE PULSE_MIDP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.6 pd=8.58 ps=8.3
xpulsena PULSE RBL_DONE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulsenb PULSE ACT_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpulsenc PULSE WDONE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* block selects
* 100 to 150 ps edges into 16 lwl_driver inputs and 60 um of met2
xbsellpa BSEL_L_N PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbsellpb BSEL_L_N A0_QN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbsellna BSEL_L_N PULSE BSELL_MID VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.3
xbsellnb BSELL_MID A0_QN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=3.3 ps=3.58
xbselldp BSEL_L BSEL_L_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbselldn BSEL_L BSEL_L_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbselrpa BSEL_R_N PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbselrpb BSEL_R_N A0_Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbselrna BSEL_R_N PULSE BSELR_MID VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.3
xbselrnb BSELR_MID A0_Q VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=3.3 ps=3.58
xbselrdp BSEL_R BSEL_R_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbselrdn BSEL_R BSEL_R_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ACC, a scaled copy of a block select, so that RWL rises with the LWL
* ACC rises on reads only, so the replica never runs on a write.
* The load is the replica's two RWL drivers, 60 um of met2 to the replica, six
* gate-only LWL driver dummies and the replica precharge latch's 0.84 um of gate:
* the count that makes RWL rise within 30 ps of the far LWL at tt and ss (design
* notes, replica skew, attempts A to H). The nand and inverter are wider than 0.3
* of their BSEL twins because narrow devices lose more than their width at ss, -40 C.
xaccdpa ACC_N PULSE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xaccdpb ACC_N WE_Q_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xaccdna ACC_N PULSE ACCD_MID VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.09 pd=1.78 ps=1.5
xaccdnb ACCD_MID WE_Q_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=1.5 ps=1.78
xaccdip ACC ACC_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xaccdin ACC ACC_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xaccload1 VSS ACC VSS VDD VSS lwl_driver
xaccload2 VSS ACC VSS VDD VSS lwl_driver
xaccload3 VSS ACC VSS VDD VSS lwl_driver
xaccload4 VSS ACC VSS VDD VSS lwl_driver
xaccload5 VSS ACC VSS VDD VSS lwl_driver
xaccload6 VSS ACC VSS VDD VSS lwl_driver

* sense-enable flags
* A block's flag is set when its select rises in this cycle and cleared when its read qualifier
* falls, so SAE never fires on bitlines that this access did not move: a replica that has not
* recovered by the next edge holds the pulse back and gives a late read, never the last word.
* NOR latch, minimum size, since the flag has the whole select pulse to set.
xrdlpa READ_L_N ACT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdlpb READ_L_N WE_Q_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdlpc READ_L_N A0_QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdlna READ_L_N ACT RDL_MID1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xrdlnb RDL_MID1 WE_Q_N RDL_MID2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.98 ps=1.98
xrdlnc RDL_MID2 A0_QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xflglspa FLAGL_SMID BSEL_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xflglspb FLAG_L_N FLAG_L FLAGL_SMID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xflglsna FLAG_L_N BSEL_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflglsnb FLAG_L_N FLAG_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflglrpa FLAGL_RMID READ_L_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xflglrpb FLAG_L FLAG_L_N FLAGL_RMID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xflglrna FLAG_L READ_L_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflglrnb FLAG_L FLAG_L_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdrpa READ_R_N ACT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrpb READ_R_N WE_Q_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrpc READ_R_N A0_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdrna READ_R_N ACT RDR_MID1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xrdrnb RDR_MID1 WE_Q_N RDR_MID2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.126 pd=1.98 ps=1.98
xrdrnc RDR_MID2 A0_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xflgrspa FLAGR_SMID BSEL_R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xflgrspb FLAG_R_N FLAG_R FLAGR_SMID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xflgrsna FLAG_R_N BSEL_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflgrsnb FLAG_R_N FLAG_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflgrrpa FLAGR_RMID READ_R_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xflgrrpb FLAG_R FLAG_R_N FLAGR_RMID VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xflgrrna FLAG_R READ_R_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xflgrrnb FLAG_R FLAG_R_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* block done
* KEEP is low once a block's access is over: on a read when its flag is set and the column 0
* amplifier has decided (one output low), on a write when WDONE has ended the pulse and the
* select has fallen. The precharge and equaliser then restore the bitlines inside the clock
* high, so a short clock low has only the control to clear. The flag and WDONE both clear
* early in the ACT low phase, so a stale decision never reaches the next access.
xdeclpa DECIDED_L OUT_N_L0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeclpb DECIDED_L OUTB_N_L0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeclna DECIDED_L OUT_N_L0 DECL_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xdeclnb DECL_MID OUTB_N_L0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
* AOI22, KEEP_L = not (FLAG_L and DECIDED_L or WDONE and BSEL_L_LOW)
xkeeplpa KEEPL_PMID FLAG_L VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
xkeeplpb KEEPL_PMID DECIDED_L VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
xkeeplpc KEEP_L WDONE KEEPL_PMID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=2.82
xkeeplpd KEEP_L BSEL_L_LOW KEEPL_PMID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=2.82
xkeeplna KEEP_L FLAG_L KEEPL_RMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xkeeplnb KEEPL_RMID DECIDED_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xkeeplnc KEEP_L WDONE KEEPL_WMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xkeeplnd KEEPL_WMID BSEL_L_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xdecrpa DECIDED_R OUT_N_R0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecrpb DECIDED_R OUTB_N_R0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdecrna DECIDED_R OUT_N_R0 DECR_MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xdecrnb DECR_MID OUTB_N_R0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
* AOI22, KEEP_R = not (FLAG_R and DECIDED_R or WDONE and BSEL_R_LOW)
xkeeprpa KEEPR_PMID FLAG_R VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
xkeeprpb KEEPR_PMID DECIDED_R VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.3654 pd=2.82 ps=3.1
xkeeprpc KEEP_R WDONE KEEPR_PMID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=2.82
xkeeprpd KEEP_R BSEL_R_LOW KEEPR_PMID VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.189 pd=3.1 ps=2.82
xkeeprna KEEP_R FLAG_R KEEPR_RMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xkeeprnb KEEPR_RMID DECIDED_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
xkeeprnc KEEP_R WDONE KEEPR_WMID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xkeeprnd KEEPR_WMID BSEL_R_LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26

* precharge releases
* Precharge is on while PRE_N is low, so PRE_N_L and PRE_N_R are ACT, the block bit and KEEP.
* 0.75/1.5 drivers into 16 precharge and 8 equaliser gates of 0.42 um and 50 um of met2, two
* stages ahead of the LWL
xprelpa PRE_L_N ACT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprelpb PRE_L_N A0_QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprelpc PRE_L_N KEEP_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprelna PRE_L_N ACT PREL_MID1 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.1125 pd=2.08 ps=1.8
xprelnb PREL_MID1 A0_QN PREL_MID2 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.1125 as=0.1125 pd=1.8 ps=1.8
xprelnc PREL_MID2 KEEP_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.1125 as=0.2175 pd=1.8 ps=2.08
xpreldp PRE_N_L PRE_L_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpreldn PRE_N_L PRE_L_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xprerpa PRE_R_N ACT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprerpb PRE_R_N A0_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprerpc PRE_R_N KEEP_R VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xprerna PRE_R_N ACT PRER_MID1 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.1125 pd=2.08 ps=1.8
xprernb PRER_MID1 A0_Q PRER_MID2 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.1125 as=0.1125 pd=1.8 ps=1.8
xprernc PRER_MID2 KEEP_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.1125 as=0.2175 pd=1.8 ps=2.08
xprerdp PRE_N_R PRE_R_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xprerdn PRE_N_R PRE_R_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* replica precharge
* A latch set by ACC and cleared by ACT releases the replica precharge once the read pulse
* has started and holds it released until ACT falls. A replica that has not recovered by the
* next edge keeps its precharge on, so the pulse waits for RBL_DONE to fall and the read comes
* late instead of not at all. Writes never set it. It takes ACC and not ACC_N because on ACC_N
* its gates slowed RWL by 25 to 50 ps at ss; on ACC they stand in for the 1 um trim gate.
xreppa REP_Q_N ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreppb REP_Q_N REP_Q REPP_MID VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
xreppc REPP_MID ACC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xrepna REP_Q_N ACT REPN_MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98
xrepnb REPN_MID ACC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42
xrepnc REPN_MID REP_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=1.5 ps=1.78
xrepqp REP_Q REP_Q_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrepqn REP_Q REP_Q_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprerepp PRE_N_REP REP_Q_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xprerepn PRE_N_REP REP_Q_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* write enables
* 1.5/3 drivers into 8 write drivers and 50 um of met2. WEN ends with KEEP, as the
* precharge comes back, once the word line is closing.
xwenlpa WEN_L_N ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwenlpb WEN_L_N WE_Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwenlpc WEN_L_N A0_QN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwenlpd WEN_L_N KEEP_L VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwenlna WEN_L_N ACT WENL_MID1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.18 pd=2.98 ps=2.7
xwenlnb WENL_MID1 WE_Q WENL_MID2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xwenlnc WENL_MID2 A0_QN WENL_MID3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xwenlnd WENL_MID3 KEEP_L VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.348 pd=2.7 ps=2.98
xwenldp WEN_L WEN_L_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwenldn WEN_L WEN_L_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwenrpa WEN_R_N ACT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwenrpb WEN_R_N WE_Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwenrpc WEN_R_N A0_Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwenrpd WEN_R_N KEEP_R VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwenrna WEN_R_N ACT WENR_MID1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.18 pd=2.98 ps=2.7
xwenrnb WENR_MID1 WE_Q WENR_MID2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xwenrnc WENR_MID2 A0_Q WENR_MID3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=2.7 ps=2.7
xwenrnd WENR_MID3 KEEP_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.348 pd=2.7 ps=2.98
xwenrdp WEN_R WEN_R_N VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwenrdn WEN_R WEN_R_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* sense enables
* 1/2.7 drivers into 8 sense amplifiers (4.0 um of gate each) and 50 um of met2. The rising
* edge is the critical one, so the pull-up is wide. SAE waits for the replica, for the flag and
* for the block select to fall, so the word line is closing before the amplifiers fire and
* never reopens onto them.
xbsellip BSEL_L_LOW BSEL_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbsellin BSEL_L_LOW BSEL_L VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaelpa SAE_L_N RBL_DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xsaelpb SAE_L_N FLAG_L VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xsaelpc SAE_L_N BSEL_L_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xsaelnc SAE_L_N BSEL_L_LOW SAEL_MID2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.3
xsaelna SAEL_MID2 RBL_DONE SAEL_MID VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=3.3 ps=3.3
xsaelnb SAEL_MID FLAG_L VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=3.3 ps=3.58
xsaeldp SAE_L SAE_L_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xsaeldn SAE_L SAE_L_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbselrip BSEL_R_LOW BSEL_R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbselrin BSEL_R_LOW BSEL_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaerpa SAE_R_N RBL_DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xsaerpb SAE_R_N FLAG_R VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xsaerpc SAE_R_N BSEL_R_LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xsaernc SAE_R_N BSEL_R_LOW SAER_MID2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=3.3
xsaerna SAER_MID2 RBL_DONE SAER_MID VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=3.3 ps=3.3
xsaernb SAER_MID FLAG_R VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=3.3 ps=3.58
xsaerdp SAE_R SAE_R_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xsaerdn SAE_R SAE_R_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends control
