.subckt cel_analog VDD VSS VDDB pd ref_in
+ band0_l band1_l band2_l band3_l fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l fine7_l
+ dith_l kp0_l kp1_l n0_l n1_l n2_l n3_l n4_l gate_en_l rstb_l
+ ref_d fb_d pbb_d slip_r_t_d slip_f_t_d clk_out

* BLOCKS
Xbias VDD VSS pd vbp cel_bias
Xdco VDD VSS vbp pd band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ dith kp0 kp1 pbb ck cel_dco
Xmmd VDD VSS ck n0 n1 n2 n3 n4 fb_mmd cel_mmd
Xpfd VDD VSS ref fb rstb pbb slip_r_t slip_f_t cel_pfd
Xoutdiv VDD VSS ck pd gate_en clk_out cel_outdiv

* LOGIC TO ANALOG
Xb_band0 VSS VDDB band0_l band0 BUFx2_ASAP7_75t_L
Xb_band1 VSS VDDB band1_l band1 BUFx2_ASAP7_75t_L
Xb_band2 VSS VDDB band2_l band2 BUFx2_ASAP7_75t_L
Xb_band3 VSS VDDB band3_l band3 BUFx2_ASAP7_75t_L
Xb_fine0 VSS VDDB fine0_l fine0 BUFx2_ASAP7_75t_L
Xb_fine1 VSS VDDB fine1_l fine1 BUFx2_ASAP7_75t_L
Xb_fine2 VSS VDDB fine2_l fine2 BUFx2_ASAP7_75t_L
Xb_fine3 VSS VDDB fine3_l fine3 BUFx2_ASAP7_75t_L
Xb_fine4 VSS VDDB fine4_l fine4 BUFx2_ASAP7_75t_L
Xb_fine5 VSS VDDB fine5_l fine5 BUFx2_ASAP7_75t_L
Xb_fine6 VSS VDDB fine6_l fine6 BUFx2_ASAP7_75t_L
Xb_fine7 VSS VDDB fine7_l fine7 BUFx2_ASAP7_75t_L
Xb_dith VSS VDDB dith_l dith BUFx2_ASAP7_75t_L
Xb_kp0 VSS VDDB kp0_l kp0 BUFx2_ASAP7_75t_L
Xb_kp1 VSS VDDB kp1_l kp1 BUFx2_ASAP7_75t_L
Xb_n0 VSS VDDB n0_l n0 BUFx2_ASAP7_75t_L
Xb_n1 VSS VDDB n1_l n1 BUFx2_ASAP7_75t_L
Xb_n2 VSS VDDB n2_l n2 BUFx2_ASAP7_75t_L
Xb_n3 VSS VDDB n3_l n3 BUFx2_ASAP7_75t_L
Xb_n4 VSS VDDB n4_l n4 BUFx2_ASAP7_75t_L
Xb_gate VSS VDDB gate_en_l gate_en BUFx2_ASAP7_75t_L
Xb_rstb VSS VDDB rstb_l rstb BUFx2_ASAP7_75t_L

* DETECTOR INPUTS
* fb is buffered like the reference, so both detector inputs have the same driver, load and wire.
* BUFx6f rather than BUFx2: its first stage is two devices and it drives the set stacks with a
* faster edge, so its mismatch moves the decision point less.
Xb_ref_in VSS VDDB ref_in ref BUFx6f_ASAP7_75t_L
Xb_fb_mmd VSS VDDB fb_mmd fb BUFx6f_ASAP7_75t_L

* ANALOG TO LOGIC
Xb_ref VSS VDDB ref ref_d BUFx2_ASAP7_75t_L
Xb_fb VSS VDDB fb fb_d BUFx2_ASAP7_75t_L
Xb_pbb VSS VDDB pbb pbb_d BUFx2_ASAP7_75t_L
Xb_slip_r VSS VDDB slip_r_t slip_r_t_d BUFx2_ASAP7_75t_L
Xb_slip_f VSS VDDB slip_f_t slip_f_t_d BUFx2_ASAP7_75t_L

* WIRES BETWEEN BLOCKS
Cw_ref_in ref_in VSS {1f*wires*cap_scale}
Cw_vbp vbp VSS {1f*wires*cap_scale}
Cw_ck ck VSS {1f*wires*cap_scale}
Cw_fb_mmd fb_mmd VSS {1f*wires*cap_scale}
Cw_fb fb VSS {1f*wires*cap_scale}
Cw_ref ref VSS {1f*wires*cap_scale}
Cw_pbb pbb VSS {1f*wires*cap_scale}
Cw_slip_r slip_r_t VSS {1f*wires*cap_scale}
Cw_slip_f slip_f_t VSS {1f*wires*cap_scale}
Cw_band0 band0 VSS {1f*wires*cap_scale}
Cw_band1 band1 VSS {1f*wires*cap_scale}
Cw_band2 band2 VSS {1f*wires*cap_scale}
Cw_band3 band3 VSS {1f*wires*cap_scale}
Cw_fine0 fine0 VSS {1f*wires*cap_scale}
Cw_fine1 fine1 VSS {1f*wires*cap_scale}
Cw_fine2 fine2 VSS {1f*wires*cap_scale}
Cw_fine3 fine3 VSS {1f*wires*cap_scale}
Cw_fine4 fine4 VSS {1f*wires*cap_scale}
Cw_fine5 fine5 VSS {1f*wires*cap_scale}
Cw_fine6 fine6 VSS {1f*wires*cap_scale}
Cw_fine7 fine7 VSS {1f*wires*cap_scale}
Cw_dith dith VSS {1f*wires*cap_scale}
Cw_kp0 kp0 VSS {1f*wires*cap_scale}
Cw_kp1 kp1 VSS {1f*wires*cap_scale}
Cw_n0 n0 VSS {1f*wires*cap_scale}
Cw_n1 n1 VSS {1f*wires*cap_scale}
Cw_n2 n2 VSS {1f*wires*cap_scale}
Cw_n3 n3 VSS {1f*wires*cap_scale}
Cw_n4 n4 VSS {1f*wires*cap_scale}
Cw_gate gate_en VSS {1f*wires*cap_scale}
Cw_rstb rstb VSS {1f*wires*cap_scale}
Cw_clk_out clk_out VSS {1f*wires*cap_scale}
.ends cel_analog
