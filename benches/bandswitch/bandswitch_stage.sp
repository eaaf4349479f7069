.subckt bandswitch_stage VDD VSS VDDB pd
+ band0_src band1_src band2_src band3_src fine0_src fine1_src fine2_src fine3_src
+ fine4_src fine5_src fine6_src fine7_src dith_src kp0_src kp1_src
+ n0_src n1_src n2_src n3_src n4_src gate_en_src rstb_src fb_d clk_out

* LOGIC OUTPUT STAND-INS
* 1 kohm and 2 fF stand for the logic's driver and wire. A source straight on a kit buffer's input
* collapses the time step at its edge.
Rband0 band0_src band0_l {1k*res_scale}
Rband1 band1_src band1_l {1k*res_scale}
Rband2 band2_src band2_l {1k*res_scale}
Rband3 band3_src band3_l {1k*res_scale}
Rfine0 fine0_src fine0_l {1k*res_scale}
Rfine1 fine1_src fine1_l {1k*res_scale}
Rfine2 fine2_src fine2_l {1k*res_scale}
Rfine3 fine3_src fine3_l {1k*res_scale}
Rfine4 fine4_src fine4_l {1k*res_scale}
Rfine5 fine5_src fine5_l {1k*res_scale}
Rfine6 fine6_src fine6_l {1k*res_scale}
Rfine7 fine7_src fine7_l {1k*res_scale}
Rdith dith_src dith_l {1k*res_scale}
Rkp0 kp0_src kp0_l {1k*res_scale}
Rkp1 kp1_src kp1_l {1k*res_scale}
Rn0 n0_src n0_l {1k*res_scale}
Rn1 n1_src n1_l {1k*res_scale}
Rn2 n2_src n2_l {1k*res_scale}
Rn3 n3_src n3_l {1k*res_scale}
Rn4 n4_src n4_l {1k*res_scale}
Rgate_en gate_en_src gate_en_l {1k*res_scale}
Rrstb rstb_src rstb_l {1k*res_scale}
Cband0 band0_l VSS 2f
Cband1 band1_l VSS 2f
Cband2 band2_l VSS 2f
Cband3 band3_l VSS 2f
Cfine0 fine0_l VSS 2f
Cfine1 fine1_l VSS 2f
Cfine2 fine2_l VSS 2f
Cfine3 fine3_l VSS 2f
Cfine4 fine4_l VSS 2f
Cfine5 fine5_l VSS 2f
Cfine6 fine6_l VSS 2f
Cfine7 fine7_l VSS 2f
Cdith dith_l VSS 2f
Ckp0 kp0_l VSS 2f
Ckp1 kp1_l VSS 2f
Cn0 n0_l VSS 2f
Cn1 n1_l VSS 2f
Cn2 n2_l VSS 2f
Cn3 n3_l VSS 2f
Cn4 n4_l VSS 2f
Cgate_en gate_en_l VSS 2f
Crstb rstb_l VSS 2f

* ANALOG BLOCKS
* The detector stays in reset, so pbb is low. The reference input is held low through 50 ohm.
Rref ref_in VSS {50*res_scale}
XA VDD VSS VDDB pd ref_in band0_l band1_l band2_l band3_l fine0_l fine1_l fine2_l fine3_l
+ fine4_l fine5_l fine6_l fine7_l dith_l kp0_l kp1_l n0_l n1_l n2_l n3_l n4_l gate_en_l
+ rstb_l ref_d fb_d pbb_d slip_r_t_d slip_f_t_d clk_out cel_analog

* NEXT STAGES
* The tile's clock root on clk_out, and a kit flip-flop pin (about 0.6 fF) and its wire on each net
* into the logic.
Cload clk_out VSS 50f
Cin_ref ref_d VSS {1f*wires*cap_scale + 0.6f}
Cin_fb fb_d VSS {1f*wires*cap_scale + 0.6f}
Cin_pbb pbb_d VSS {1f*wires*cap_scale + 0.6f}
Cin_slip_r slip_r_t_d VSS {1f*wires*cap_scale + 0.6f}
Cin_slip_f slip_f_t_d VSS {1f*wires*cap_scale + 0.6f}
.ends bandswitch_stage
