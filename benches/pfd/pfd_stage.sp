.subckt pfd_stage VDD VSS ref_src fb_src rstb_l

* SOURCES
* The reference source through 50 ohm as in the loop bench, and fb likewise in place of cel_mmd.
Rref ref_src ref_in {50*res_scale}
Rfb fb_src fb_mmd {50*res_scale}

* DETECTOR AND ITS INPUT BUFFERS
Xb_ref_in VSS VDD ref_in ref BUFx6f_ASAP7_75t_L
Xb_fb_mmd VSS VDD fb_mmd fb BUFx6f_ASAP7_75t_L
Xb_rstb VSS VDD rstb_l rstb BUFx2_ASAP7_75t_L
Xpfd VDD VSS ref fb rstb pbb slip_r_t slip_f_t cel_pfd

* NEXT STAGES
Xb_ref VSS VDD ref ref_d BUFx2_ASAP7_75t_L
Xb_fb VSS VDD fb fb_d BUFx2_ASAP7_75t_L
Xb_pbb VSS VDD pbb pbb_d BUFx2_ASAP7_75t_L
Xb_slip_r VSS VDD slip_r_t slip_r_t_d BUFx2_ASAP7_75t_L
Xb_slip_f VSS VDD slip_f_t slip_f_t_d BUFx2_ASAP7_75t_L
Cpbb_kp pbb VSS 6f  $ cel_dco's kp drivers

* WIRES AND LOGIC INPUTS
* Each net into the logic carries a kit flip-flop pin (about 0.6 fF) and its wire.
Cw_ref_in ref_in VSS {1f*wires*cap_scale}
Cw_fb_mmd fb_mmd VSS {1f*wires*cap_scale}
Cw_ref ref VSS {1f*wires*cap_scale}
Cw_fb fb VSS {1f*wires*cap_scale}
Cw_rstb rstb VSS {1f*wires*cap_scale}
Cw_pbb pbb VSS {1f*wires*cap_scale}
Cw_slip_r slip_r_t VSS {1f*wires*cap_scale}
Cw_slip_f slip_f_t VSS {1f*wires*cap_scale}
Cin_ref ref_d VSS {1f*wires*cap_scale + 0.6f}
Cin_fb fb_d VSS {1f*wires*cap_scale + 0.6f}
Cin_pbb pbb_d VSS {1f*wires*cap_scale + 0.6f}
Cin_slip_r slip_r_t_d VSS {1f*wires*cap_scale + 0.6f}
Cin_slip_f slip_f_t_d VSS {1f*wires*cap_scale + 0.6f}
.ends pfd_stage
