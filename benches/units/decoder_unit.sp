* Row decoder behind four address flip-flops, all 16 rows in turn at {vdd}
.param vdd=1.8

vdut vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock, address k set up 2 ns after edge k-1 and captured at edge k
vclk clk_src 0 PWL(0n 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd} 39.95n {vdd} 40.05n 0 44.95n 0 45.05n {vdd} 49.95n {vdd} 50.05n 0 54.95n 0 55.05n {vdd} 59.95n {vdd} 60.05n 0 64.95n 0 65.05n {vdd} 69.95n {vdd} 70.05n 0 74.95n 0 75.05n {vdd} 79.95n {vdd} 80.05n 0 84.95n 0 85.05n {vdd} 89.95n {vdd} 90.05n 0 94.95n 0 95.05n {vdd} 99.95n {vdd} 100.05n 0 104.95n 0 105.05n {vdd} 109.95n {vdd} 110.05n 0 114.95n 0 115.05n {vdd} 119.95n {vdd} 120.05n 0 124.95n 0 125.05n {vdd} 129.95n {vdd} 130.05n 0 134.95n 0 135.05n {vdd} 139.95n {vdd} 140.05n 0 144.95n 0 145.05n {vdd} 149.95n {vdd} 150.05n 0 154.95n 0 155.05n {vdd} 159.95n {vdd} 160.05n 0)
vd1 d1_src 0 PWL(0n 0 6.95n 0 7.05n {vdd} 16.95n {vdd} 17.05n 0 26.95n 0 27.05n {vdd} 36.95n {vdd} 37.05n 0 46.95n 0 47.05n {vdd} 56.95n {vdd} 57.05n 0 66.95n 0 67.05n {vdd} 76.95n {vdd} 77.05n 0 86.95n 0 87.05n {vdd} 96.95n {vdd} 97.05n 0 106.95n 0 107.05n {vdd} 116.95n {vdd} 117.05n 0 126.95n 0 127.05n {vdd} 136.95n {vdd} 137.05n 0 146.95n 0 147.05n {vdd})
vd2 d2_src 0 PWL(0n 0 16.95n 0 17.05n {vdd} 36.95n {vdd} 37.05n 0 56.95n 0 57.05n {vdd} 76.95n {vdd} 77.05n 0 96.95n 0 97.05n {vdd} 116.95n {vdd} 117.05n 0 136.95n 0 137.05n {vdd})
vd3 d3_src 0 PWL(0n 0 36.95n 0 37.05n {vdd} 76.95n {vdd} 77.05n 0 116.95n 0 117.05n {vdd})
vd4 d4_src 0 PWL(0n 0 76.95n 0 77.05n {vdd})
xbclk clk_src 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbd1 d1_src 0 0 vdrv vdrv d1 sky130_fd_sc_hd__buf_2
xbd2 d2_src 0 0 vdrv vdrv d2 sky130_fd_sc_hd__buf_2
xbd3 d3_src 0 0 vdrv vdrv d3 sky130_fd_sc_hd__buf_2
xbd4 d4_src 0 0 vdrv vdrv d4 sky130_fd_sc_hd__buf_2

* address flip-flops, decoder and GWL loads with BSEL low
xa1 d1 clk a1 a1n vdd 0 dff
xa2 d2 clk a2 a2n vdd 0 dff
xa3 d3 clk a3 a3n vdd 0 dff
xa4 d4 clk a4 a4n vdd 0 dff
xdec a1 a2 a3 a4 a1n a2n a3n a4n gwl0 gwl1 gwl2 gwl3 gwl4 gwl5 gwl6 gwl7 gwl8 gwl9 gwl10 gwl11 gwl12 gwl13 gwl14 gwl15 vdd 0 row_decoder
xl0l gwl0 0 lwl0l vdd 0 lwl_driver
xl0r gwl0 0 lwl0r vdd 0 lwl_driver
xl1l gwl1 0 lwl1l vdd 0 lwl_driver
xl1r gwl1 0 lwl1r vdd 0 lwl_driver
xl2l gwl2 0 lwl2l vdd 0 lwl_driver
xl2r gwl2 0 lwl2r vdd 0 lwl_driver
xl3l gwl3 0 lwl3l vdd 0 lwl_driver
xl3r gwl3 0 lwl3r vdd 0 lwl_driver
xl4l gwl4 0 lwl4l vdd 0 lwl_driver
xl4r gwl4 0 lwl4r vdd 0 lwl_driver
xl5l gwl5 0 lwl5l vdd 0 lwl_driver
xl5r gwl5 0 lwl5r vdd 0 lwl_driver
xl6l gwl6 0 lwl6l vdd 0 lwl_driver
xl6r gwl6 0 lwl6r vdd 0 lwl_driver
xl7l gwl7 0 lwl7l vdd 0 lwl_driver
xl7r gwl7 0 lwl7r vdd 0 lwl_driver
xl8l gwl8 0 lwl8l vdd 0 lwl_driver
xl8r gwl8 0 lwl8r vdd 0 lwl_driver
xl9l gwl9 0 lwl9l vdd 0 lwl_driver
xl9r gwl9 0 lwl9r vdd 0 lwl_driver
xl10l gwl10 0 lwl10l vdd 0 lwl_driver
xl10r gwl10 0 lwl10r vdd 0 lwl_driver
xl11l gwl11 0 lwl11l vdd 0 lwl_driver
xl11r gwl11 0 lwl11r vdd 0 lwl_driver
xl12l gwl12 0 lwl12l vdd 0 lwl_driver
xl12r gwl12 0 lwl12r vdd 0 lwl_driver
xl13l gwl13 0 lwl13l vdd 0 lwl_driver
xl13r gwl13 0 lwl13r vdd 0 lwl_driver
xl14l gwl14 0 lwl14l vdd 0 lwl_driver
xl14r gwl14 0 lwl14r vdd 0 lwl_driver
xl15l gwl15 0 lwl15l vdd 0 lwl_driver
xl15r gwl15 0 lwl15r vdd 0 lwl_driver
* 100 um of met2 on each GWL
cg0 gwl0 0 {100*0.1e-15*sw_fox_cap}
cg1 gwl1 0 {100*0.1e-15*sw_fox_cap}
cg2 gwl2 0 {100*0.1e-15*sw_fox_cap}
cg3 gwl3 0 {100*0.1e-15*sw_fox_cap}
cg4 gwl4 0 {100*0.1e-15*sw_fox_cap}
cg5 gwl5 0 {100*0.1e-15*sw_fox_cap}
cg6 gwl6 0 {100*0.1e-15*sw_fox_cap}
cg7 gwl7 0 {100*0.1e-15*sw_fox_cap}
cg8 gwl8 0 {100*0.1e-15*sw_fox_cap}
cg9 gwl9 0 {100*0.1e-15*sw_fox_cap}
cg10 gwl10 0 {100*0.1e-15*sw_fox_cap}
cg11 gwl11 0 {100*0.1e-15*sw_fox_cap}
cg12 gwl12 0 {100*0.1e-15*sw_fox_cap}
cg13 gwl13 0 {100*0.1e-15*sw_fox_cap}
cg14 gwl14 0 {100*0.1e-15*sw_fox_cap}
cg15 gwl15 0 {100*0.1e-15*sw_fox_cap}

* sum of every GWL, for the one-hot check
bsum gsum 0 v=v(gwl0)+v(gwl1)+v(gwl2)+v(gwl3)+v(gwl4)+v(gwl5)+v(gwl6)+v(gwl7)+v(gwl8)+v(gwl9)+v(gwl10)+v(gwl11)+v(gwl12)+v(gwl13)+v(gwl14)+v(gwl15)

* flip-flops start at address 15, masters following address 0
.ic v(xa1.ma)=0 v(xa1.mb)={vdd} v(xa1.sa)=0 v(xa1.sb)={vdd}
.ic v(xa2.ma)=0 v(xa2.mb)={vdd} v(xa2.sa)=0 v(xa2.sb)={vdd}
.ic v(xa3.ma)=0 v(xa3.mb)={vdd} v(xa3.sa)=0 v(xa3.sb)={vdd}
.ic v(xa4.ma)=0 v(xa4.mb)={vdd} v(xa4.sa)=0 v(xa4.sb)={vdd}

.tran 1p 165n 0 20p
.save v(clk) v(a1) v(gsum) v(gwl0) v(gwl1) v(gwl2) v(gwl3) v(gwl4) v(gwl5) v(gwl6) v(gwl7) v(gwl8) v(gwl9) v(gwl10) v(gwl11) v(gwl12) v(gwl13) v(gwl14) v(gwl15)

* selected GWL above 90% and the other 15 below 10% in total, 9 ns after each edge
.meas tran g0 find v(gwl0) at=14n
.meas tran s0 find v(gsum) at=14n
.meas tran ok0 param='(g0 > 0.9*vdd) && (s0 - g0 < 0.1*vdd)'
.meas tran g1 find v(gwl1) at=24n
.meas tran s1 find v(gsum) at=24n
.meas tran ok1 param='(g1 > 0.9*vdd) && (s1 - g1 < 0.1*vdd)'
.meas tran g2 find v(gwl2) at=34n
.meas tran s2 find v(gsum) at=34n
.meas tran ok2 param='(g2 > 0.9*vdd) && (s2 - g2 < 0.1*vdd)'
.meas tran g3 find v(gwl3) at=44n
.meas tran s3 find v(gsum) at=44n
.meas tran ok3 param='(g3 > 0.9*vdd) && (s3 - g3 < 0.1*vdd)'
.meas tran g4 find v(gwl4) at=54n
.meas tran s4 find v(gsum) at=54n
.meas tran ok4 param='(g4 > 0.9*vdd) && (s4 - g4 < 0.1*vdd)'
.meas tran g5 find v(gwl5) at=64n
.meas tran s5 find v(gsum) at=64n
.meas tran ok5 param='(g5 > 0.9*vdd) && (s5 - g5 < 0.1*vdd)'
.meas tran g6 find v(gwl6) at=74n
.meas tran s6 find v(gsum) at=74n
.meas tran ok6 param='(g6 > 0.9*vdd) && (s6 - g6 < 0.1*vdd)'
.meas tran g7 find v(gwl7) at=84n
.meas tran s7 find v(gsum) at=84n
.meas tran ok7 param='(g7 > 0.9*vdd) && (s7 - g7 < 0.1*vdd)'
.meas tran g8 find v(gwl8) at=94n
.meas tran s8 find v(gsum) at=94n
.meas tran ok8 param='(g8 > 0.9*vdd) && (s8 - g8 < 0.1*vdd)'
.meas tran g9 find v(gwl9) at=104n
.meas tran s9 find v(gsum) at=104n
.meas tran ok9 param='(g9 > 0.9*vdd) && (s9 - g9 < 0.1*vdd)'
.meas tran g10 find v(gwl10) at=114n
.meas tran s10 find v(gsum) at=114n
.meas tran ok10 param='(g10 > 0.9*vdd) && (s10 - g10 < 0.1*vdd)'
.meas tran g11 find v(gwl11) at=124n
.meas tran s11 find v(gsum) at=124n
.meas tran ok11 param='(g11 > 0.9*vdd) && (s11 - g11 < 0.1*vdd)'
.meas tran g12 find v(gwl12) at=134n
.meas tran s12 find v(gsum) at=134n
.meas tran ok12 param='(g12 > 0.9*vdd) && (s12 - g12 < 0.1*vdd)'
.meas tran g13 find v(gwl13) at=144n
.meas tran s13 find v(gsum) at=144n
.meas tran ok13 param='(g13 > 0.9*vdd) && (s13 - g13 < 0.1*vdd)'
.meas tran g14 find v(gwl14) at=154n
.meas tran s14 find v(gsum) at=154n
.meas tran ok14 param='(g14 > 0.9*vdd) && (s14 - g14 < 0.1*vdd)'
.meas tran g15 find v(gwl15) at=164n
.meas tran s15 find v(gsum) at=164n
.meas tran ok15 param='(g15 > 0.9*vdd) && (s15 - g15 < 0.1*vdd)'
.meas tran gwl_ok param='ok0+ok1+ok2+ok3+ok4+ok5+ok6+ok7+ok8+ok9+ok10+ok11+ok12+ok13+ok14+ok15'

* clock to GWL and A1 to GWL, new row rising at every step
* A1 is the one address line that changes at every step, so it marks the address change
.meas tran tc0 trig v(clk) val={vdd/2} rise=1 targ v(gwl0) val={vdd/2} rise=1
.meas tran td0 trig v(a1) val={vdd/2} fall=1 targ v(gwl0) val={vdd/2} rise=1
.meas tran tc1 trig v(clk) val={vdd/2} rise=2 targ v(gwl1) val={vdd/2} rise=1
.meas tran td1 trig v(a1) val={vdd/2} rise=1 targ v(gwl1) val={vdd/2} rise=1
.meas tran tc2 trig v(clk) val={vdd/2} rise=3 targ v(gwl2) val={vdd/2} rise=1
.meas tran td2 trig v(a1) val={vdd/2} fall=2 targ v(gwl2) val={vdd/2} rise=1
.meas tran tc3 trig v(clk) val={vdd/2} rise=4 targ v(gwl3) val={vdd/2} rise=1
.meas tran td3 trig v(a1) val={vdd/2} rise=2 targ v(gwl3) val={vdd/2} rise=1
.meas tran tc4 trig v(clk) val={vdd/2} rise=5 targ v(gwl4) val={vdd/2} rise=1
.meas tran td4 trig v(a1) val={vdd/2} fall=3 targ v(gwl4) val={vdd/2} rise=1
.meas tran tc5 trig v(clk) val={vdd/2} rise=6 targ v(gwl5) val={vdd/2} rise=1
.meas tran td5 trig v(a1) val={vdd/2} rise=3 targ v(gwl5) val={vdd/2} rise=1
.meas tran tc6 trig v(clk) val={vdd/2} rise=7 targ v(gwl6) val={vdd/2} rise=1
.meas tran td6 trig v(a1) val={vdd/2} fall=4 targ v(gwl6) val={vdd/2} rise=1
.meas tran tc7 trig v(clk) val={vdd/2} rise=8 targ v(gwl7) val={vdd/2} rise=1
.meas tran td7 trig v(a1) val={vdd/2} rise=4 targ v(gwl7) val={vdd/2} rise=1
.meas tran tc8 trig v(clk) val={vdd/2} rise=9 targ v(gwl8) val={vdd/2} rise=1
.meas tran td8 trig v(a1) val={vdd/2} fall=5 targ v(gwl8) val={vdd/2} rise=1
.meas tran tc9 trig v(clk) val={vdd/2} rise=10 targ v(gwl9) val={vdd/2} rise=1
.meas tran td9 trig v(a1) val={vdd/2} rise=5 targ v(gwl9) val={vdd/2} rise=1
.meas tran tc10 trig v(clk) val={vdd/2} rise=11 targ v(gwl10) val={vdd/2} rise=1
.meas tran td10 trig v(a1) val={vdd/2} fall=6 targ v(gwl10) val={vdd/2} rise=1
.meas tran tc11 trig v(clk) val={vdd/2} rise=12 targ v(gwl11) val={vdd/2} rise=1
.meas tran td11 trig v(a1) val={vdd/2} rise=6 targ v(gwl11) val={vdd/2} rise=1
.meas tran tc12 trig v(clk) val={vdd/2} rise=13 targ v(gwl12) val={vdd/2} rise=1
.meas tran td12 trig v(a1) val={vdd/2} fall=7 targ v(gwl12) val={vdd/2} rise=1
.meas tran tc13 trig v(clk) val={vdd/2} rise=14 targ v(gwl13) val={vdd/2} rise=1
.meas tran td13 trig v(a1) val={vdd/2} rise=7 targ v(gwl13) val={vdd/2} rise=1
.meas tran tc14 trig v(clk) val={vdd/2} rise=15 targ v(gwl14) val={vdd/2} rise=1
.meas tran td14 trig v(a1) val={vdd/2} fall=8 targ v(gwl14) val={vdd/2} rise=1
.meas tran tc15 trig v(clk) val={vdd/2} rise=16 targ v(gwl15) val={vdd/2} rise=1
.meas tran td15 trig v(a1) val={vdd/2} rise=8 targ v(gwl15) val={vdd/2} rise=1
.meas tran t_clk_gwl_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(tc0,tc1),tc2),tc3),tc4),tc5),tc6),tc7),tc8),tc9),tc10),tc11),tc12),tc13),tc14),tc15)*1e12'
.meas tran t_decode_ps param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(td0,td1),td2),td3),td4),td5),td6),td7),td8),td9),td10),td11),td12),td13),td14),td15)*1e12'
.end
