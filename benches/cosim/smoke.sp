celtileclock loop logic co-simulation smoke test

* Needs cel_loop_cosim.so in the working folder, built with BAND=5 FINE=100 N=16 KP=2 KI=255 KF=12
* LOCK_WINDOW=16 SHIFT=144 GATE_MODE=0.

.param vdd=0.7 tfb={1/248e6}

* STIMULUS
Vrst rst_n 0 PULSE(0 {vdd} 20n 20p 20p 10u 20u)
Vref ref 0 PULSE(0 {vdd} 0 20p 20p 1.98n 4n)
Vfb fb 0 PULSE(0 {vdd} 1n 20p 20p {tfb/2-20p} {tfb})
* pbb high (ref led) until 400 ns, then two fb cycles low and two high
Vpbb pbb 0 PULSE({vdd} 0 400n 20p 20p 7.98n 16n)
Vslip_r slip_r_t 0 PULSE(0 {vdd} 600n 20p 20p 10u 20u)
Vslip_f slip_f_t 0 0
Vgo go 0 {vdd}

* LOGIC
* pclk runs from ref
Ain [0 0 0 0 go rst_n ref ref fb pbb slip_r_t slip_f_t]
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

* CODES AS VOLTAGES
* band arrives in Gray code
Bb3 b3 0 V=v(band3)>0.35 ? 1 : 0
Bb2 b2 0 V=abs(v(b3) - (v(band2)>0.35 ? 1 : 0))
Bb1 b1 0 V=abs(v(b2) - (v(band1)>0.35 ? 1 : 0))
Bb0 b0 0 V=abs(v(b1) - (v(band0)>0.35 ? 1 : 0))
Bband_code band_code 0 V=8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0)
Bfine_code fine_code 0 V=(v(fine7)>0.35)*128 + (v(fine6)>0.35)*64 + (v(fine5)>0.35)*32 + (v(fine4)>0.35)*16
+ + (v(fine3)>0.35)*8 + (v(fine2)>0.35)*4 + (v(fine1)>0.35)*2 + (v(fine0)>0.35)
Bn_code n_code 0 V=(v(n4)>0.35)*16 + (v(n3)>0.35)*8 + (v(n2)>0.35)*4 + (v(n1)>0.35)*2 + (v(n0)>0.35)
Bkp_code kp_code 0 V=(v(kp1)>0.35)*2 + (v(kp0)>0.35)

.control
tran 5p 800n
meas tran t_close WHEN v(rstb)=0.35 RISE=1
meas tran t_gate WHEN v(gate_en)=0.35 RISE=1
meas tran ref_lost_max MAX v(ref_lost)
* the presets load on the fb edge that closes the loop, before its first step
let t_before_close = t_close - 1n
let t_closing = t_close + 1n
meas tran band_preset FIND v(band_code) AT=t_closing
meas tran fine_preset FIND v(fine_code) AT=t_closing
meas tran n_preset FIND v(n_code) AT=t_closing
meas tran kp_open FIND v(kp_code) AT=t_before_close
let t_after_close = t_close + 2n
meas tran kp_closed FIND v(kp_code) AT=t_after_close
meas tran fine_260 FIND v(fine_code) AT=260n
meas tran fine_390 FIND v(fine_code) AT=390n
meas tran t_lock WHEN v(lock)=0.35 RISE=1
* the slip is applied on the third fb edge after its toggle
meas tran t_slip WHEN v(fb)=0.35 RISE=3 TD=600n
let t_before = t_slip - 0.5n
let t_after_slip = t_slip + 1.5n
meas tran fine_before_slip FIND v(fine_code) AT=t_before
meas tran fine_after_slip FIND v(fine_code) AT=t_after_slip
meas tran t_unlock WHEN v(lock)=0.35 FALL=1
meas tran t_relock WHEN v(lock)=0.35 RISE=2
let rise_per_cycle = (fine_390 - fine_260) / (130n * 248e6)
let lock_cycles = (t_lock - 400n) * 248e6
let relock_cycles = (t_relock - t_unlock) * 248e6
let slip_step = fine_after_slip - fine_before_slip
let pass = band_preset eq 5 and fine_preset eq 100 and n_preset eq 16 and kp_open eq 0 and kp_closed eq 2
let pass = pass and rise_per_cycle gt 0.9 and rise_per_cycle le 1.05 and slip_step eq 12
let pass = pass and t_unlock - t_slip lt 1n and relock_cycles gt 15.5 and relock_cycles lt 16.5
let pass = pass and t_gate lt t_close + 5n and ref_lost_max lt 0.35
print t_close t_gate band_preset fine_preset n_preset kp_open kp_closed
print rise_per_cycle t_slip fine_before_slip fine_after_slip slip_step lock_cycles t_unlock relock_cycles
wrdata smoke.dat v(fb) v(pbb) v(slip_r_t) v(band_code) v(fine_code) v(dith) v(kp_code) v(n_code) v(gate_en) v(rstb) v(lock)

* DIRECTION OF EVERY CLOSED-LOOP STEP
* fine moves at each fb edge with pbb as sampled two edges earlier
* A change of lock swaps kp and kp_track, and the integrator takes the difference of their
* mean drive one edge later, so the two edges after a change of lock are not judged.
setplot tran1
linearize v(fb) v(pbb) v(slip_r_t) v(fine_code) v(rstb) v(lock)
let period = 1/248e6
let k = 3
let checked = 0
let wrong = 0
let unchanged = 0
while k lt 197
  let edge = 1.01n + k*period
  let now = floor((edge + 1.5n)/5p)
  let last = floor((edge - period + 1.5n)/5p)
  let decision = floor((edge - 2*period)/5p)
  let slip_taken = floor((edge - 3*period)/5p)
  let slipped = abs(v(slip_r_t)[decision] - v(slip_r_t)[slip_taken]) gt 0.35
  let before = floor((edge - 2*period + 1.5n)/5p)
  let handover = abs(v(lock)[now] - v(lock)[before]) gt 0.35
  if v(rstb)[last] gt 0.35
    if slipped eq 0 and handover eq 0
      let step = v(fine_code)[now] - v(fine_code)[last]
      let checked = checked + 1
      if v(pbb)[decision] gt 0.35
        if step lt -0.5
          let wrong = wrong + 1
        end
      else
        if step gt 0.5
          let wrong = wrong + 1
        end
      end
      if abs(step) lt 0.5
        let unchanged = unchanged + 1
      end
    end
  end
  let k = k + 1
end
print checked wrong unchanged
if tran1.pass and checked gt 100 and wrong eq 0 and unchanged lt 4
  echo smoke: pass
else
  echo smoke: FAIL
end
.endc
.end
