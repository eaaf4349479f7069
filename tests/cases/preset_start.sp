loop logic started from its reset values, the loop closed by releasing reset

* Needs cel_loop_cosim.so in the working folder, built with BAND=11 FINE=160 N=16 ENABLE=1.
* fb rises at 1.5 ns and every 4 ns after, and rst_n rises at 6 ns.

.param vdd=0.7

Vrst rst_n 0 pwl(0 0 6n 0 6.02n {vdd})
Vfb fb 0 pulse(0 {vdd} 1.5n 20p 20p 0.48n 4n)
Vlow low 0 0

Ain [low low low low low rst_n low low fb low low low]
+ [d_trim3 d_trim2 d_trim1 d_trim0 d_go d_rst_n d_pclk d_ref d_fb d_pbb d_slip_r_t d_slip_f_t] to_logic
.model to_logic adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

Alogic [d_trim3 d_trim2 d_trim1 d_trim0 d_go d_rst_n d_pclk d_ref d_fb d_pbb d_slip_r_t d_slip_f_t]
+ [d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_dith d_kp1 d_kp0 d_n4 d_n3 d_n2 d_n1 d_n0 d_gate_en d_rstb d_lock d_ref_lost] logic
.model logic d_cosim simulation="./cel_loop_cosim.so" delay=20p

Aout [d_band3 d_band2 d_band1 d_band0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_dith d_kp1 d_kp0 d_n4 d_n3 d_n2 d_n1 d_n0 d_gate_en d_rstb d_lock d_ref_lost]
+ [band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dith kp1 kp0 n4 n3 n2 n1 n0 gate_en rstb lock ref_lost] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.control
tran 5p 24n 0 5p
* band 11 is Gray 1110, fine 160 is 1010 0000, N 16 is 10000
meas tran t_word when v(fine7)=0.35 rise=1
meas tran t_closed when v(rstb)=0.35 rise=1
meas tran band3_at find v(band3) at=1n
meas tran band2_at find v(band2) at=1n
meas tran band1_at find v(band1) at=1n
meas tran band0_at find v(band0) at=1n
meas tran fine7_at find v(fine7) at=1n
meas tran fine6_at find v(fine6) at=1n
meas tran fine5_at find v(fine5) at=1n
meas tran fine4_at find v(fine4) at=1n
meas tran fine0_at find v(fine0) at=1n
meas tran n4_at find v(n4) at=1n
meas tran n3_at find v(n3) at=1n
meas tran kp1_at find v(kp1) at=1n
meas tran kp0_at find v(kp0) at=1n
let code_ok = band3_at gt 0.35 and band2_at gt 0.35 and band1_at gt 0.35 and band0_at lt 0.35 and fine7_at gt 0.35
let code_ok = code_ok and fine6_at lt 0.35 and fine5_at gt 0.35 and fine4_at lt 0.35 and fine0_at lt 0.35 and n4_at gt 0.35 and n3_at lt 0.35 and kp1_at lt 0.35 and kp0_at lt 0.35
print t_word t_closed code_ok
if code_ok and t_word lt 50p and t_closed gt 17.4n and t_closed lt 17.6n
  echo preset start: pass
else
  echo preset start: FAIL
end
.endc
.end
