band roll down from band 9, DCO, dividers and output stage
* Written by python3 -m celbench.bandswitch --hand-deck from the loop filter's sequence.
.param wires=1
.options klu abstol=1e-10 itl1=500 itl2=500 rshunt=1e9
.include header.spice
.include cells.spice
.include ../../circuits/cel_analog.sp
.include bandswitch_stage.sp
.include vbp.ic
.csparam vdd={vdd}
.options gminsteps=0
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)
Vband0 band0_src 0 pwl(0 {1*vdd} 1 {1*vdd})
Vband1 band1_src 0 pwl(0 {0*vdd} 1 {0*vdd})
Vband2 band2_src 0 pwl(0 {1*vdd} 1 {1*vdd})
Vband3 band3_src 0 pwl(0 {1*vdd} 1 {1*vdd})
Vfine0 fine0_src 0 pwl(0 {1*vdd} 1 {1*vdd})
Vfine1 fine1_src 0 pwl(0 {1*vdd} 1 {1*vdd})
Vfine2 fine2_src 0 pwl(0 {1*vdd} 1 {1*vdd})
Vfine3 fine3_src 0 pwl(0 {1*vdd} 1 {1*vdd})
Vfine4 fine4_src 0 pwl(0 {0*vdd} 1 {0*vdd})
Vfine5 fine5_src 0 pwl(0 {0*vdd} 1 {0*vdd})
Vfine6 fine6_src 0 pwl(0 {0*vdd} 1 {0*vdd})
Vfine7 fine7_src 0 pwl(0 {0*vdd} 1 {0*vdd})
Vdith dith_src 0 pwl(0 {0*vdd} 1 {0*vdd})
Vkp0 kp0_src 0 {1*vdd}
Vkp1 kp1_src 0 {0*vdd}
Vn0 n0_src 0 {0*vdd}
Vn1 n1_src 0 {0*vdd}
Vn2 n2_src 0 {1*vdd}
Vn3 n3_src 0 {1*vdd}
Vn4 n4_src 0 {0*vdd}
Vgate_en gate_en_src 0 {1*vdd}
Vrstb rstb_src 0 {0*vdd}
Xstage VDD 0 VDDB pd band0_src band1_src band2_src band3_src fine0_src fine1_src fine2_src fine3_src fine4_src fine5_src fine6_src fine7_src dith_src kp0_src kp1_src n0_src n1_src n2_src n3_src n4_src gate_en_src rstb_src fb_d clk_out bandswitch_stage
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let cel_half = vdd/2
let cel_high = vdd
stop when time > 4.133333e-09
tran 10p 1.041333e-07 0 3.0000e-12
delete all
stop when v(fb_d) < $&cel_half
resume
delete all
stop when v(fb_d) > $&cel_half
resume
meas tran cel_edge1 when v(fb_d)=$&cel_half rise=last
let cel_at1 = cel_edge1
print cel_at1
let cel_band0_1a = cel_edge1 + 1.0000e-10
let cel_band0_1b = cel_band0_1a + 2.0000e-11
alter @vband0[pwl] = [ 0 $&cel_high $&cel_band0_1a $&cel_high $&cel_band0_1b 0 ]
delete all
stop when v(fb_d) > $&cel_half
resume
delete all
stop when v(fb_d) < $&cel_half
resume
meas tran cel_edge2 when v(fb_d)=$&cel_half fall=last
let cel_at2 = cel_edge2
print cel_at2
let cel_fine0_1a = cel_edge2 + 1.0000e-10
let cel_fine0_1b = cel_fine0_1a + 2.0000e-11
alter @vfine0[pwl] = [ 0 $&cel_high $&cel_fine0_1a $&cel_high $&cel_fine0_1b 0 ]
let cel_fine1_1a = cel_edge2 + 1.0000e-10
let cel_fine1_1b = cel_fine1_1a + 2.0000e-11
alter @vfine1[pwl] = [ 0 $&cel_high $&cel_fine1_1a $&cel_high $&cel_fine1_1b 0 ]
let cel_fine2_1a = cel_edge2 + 1.0000e-10
let cel_fine2_1b = cel_fine2_1a + 2.0000e-11
alter @vfine2[pwl] = [ 0 $&cel_high $&cel_fine2_1a $&cel_high $&cel_fine2_1b 0 ]
let cel_fine3_1a = cel_edge2 + 1.0000e-10
let cel_fine3_1b = cel_fine3_1a + 2.0000e-11
alter @vfine3[pwl] = [ 0 $&cel_high $&cel_fine3_1a $&cel_high $&cel_fine3_1b 0 ]
let cel_fine4_1a = cel_edge2 + 7.0000e-11
let cel_fine4_1b = cel_fine4_1a + 2.0000e-11
alter @vfine4[pwl] = [ 0 0 $&cel_fine4_1a 0 $&cel_fine4_1b $&cel_high ]
let cel_fine5_1a = cel_edge2 + 7.0000e-11
let cel_fine5_1b = cel_fine5_1a + 2.0000e-11
alter @vfine5[pwl] = [ 0 0 $&cel_fine5_1a 0 $&cel_fine5_1b $&cel_high ]
let cel_fine7_1a = cel_edge2 + 7.0000e-11
let cel_fine7_1b = cel_fine7_1a + 2.0000e-11
alter @vfine7[pwl] = [ 0 0 $&cel_fine7_1a 0 $&cel_fine7_1b $&cel_high ]
let cel_end = cel_edge2 + 4.233333e-09
print cel_end
delete all
stop when time > $&cel_end
resume
wrdata bandswitch.txt v(clk_out) v(fb_d) v(xstage.xa.band0) v(xstage.xa.band1) v(xstage.xa.band2) v(xstage.xa.band3) v(xstage.xa.fine0) v(xstage.xa.fine1) v(xstage.xa.fine2) v(xstage.xa.fine3) v(xstage.xa.fine4) v(xstage.xa.fine5) v(xstage.xa.fine6) v(xstage.xa.fine7) v(xstage.xa.dith)
let cel_final_time = time[length(time)-1]
print cel_final_time
.endc
.end
