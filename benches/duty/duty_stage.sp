.subckt duty_stage VDD VSS pd pd_bias gate_src band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dith kp0 kp1 pbb n0 n1 n2 n3 n4 clk_out

* BLOCKS
* The bias has its own pd, held low, so the operating point starts it settled and the ring
* runs at its frequency within a few periods of pd falling.
Xbias VDD VSS pd_bias vbp cel_bias
Xdco VDD VSS vbp pd band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ dith kp0 kp1 pbb ck cel_dco
Xmmd VDD VSS ck n0 n1 n2 n3 n4 fb_mmd cel_mmd
Xoutdiv VDD VSS ck pd gate_en clk_out cel_outdiv

* GATE ENABLE FROM THE LOGIC
* 1 kohm and 2 fF stand for the logic's own driver and wire, ahead of cel_analog's buffer.
Rgate gate_src gate_en_l {1k*res_scale}
Cgate gate_en_l VSS 2f
Xb_gate VSS VDD gate_en_l gate_en BUFx2_ASAP7_75t_L

* NEXT STAGES OF FB
Xb_fb_mmd VSS VDD fb_mmd fb BUFx6f_ASAP7_75t_L
Xb_fb VSS VDD fb fb_d BUFx2_ASAP7_75t_L

Cin_fb fb_d VSS {1f*wires*cap_scale + 0.6f}

* WIRES BETWEEN BLOCKS
Cw_vbp vbp VSS {1f*wires*cap_scale}
Cw_ck ck VSS {1f*wires*cap_scale}
Cw_fb_mmd fb_mmd VSS {1f*wires*cap_scale}
Cw_fb fb VSS {1f*wires*cap_scale}
Cw_gate gate_en VSS {1f*wires*cap_scale}
Cw_clk_out clk_out VSS {1f*wires*cap_scale}

* TILE CLOCK
Ctile clk_out VSS 50f
.ends duty_stage
