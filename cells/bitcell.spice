* 6T cell, two mirrored halves; Q sits on the BL side
.subckt bitcell BL BLB WL VDD VSS
xa QB Q BL WL VDD VSS bitcell_half
xb Q QB BLB WL VDD VSS bitcell_half
.ends bitcell
