cel_pfd with its input buffers and next stages, no mismatch
.param wires=1
.options klu abstol=1e-10 itl1=500 itl2=500 rshunt=1e9
.include header.spice
.include cells.spice
.include pfd_stage.sp

* STIMULUS
* The supply ramps from 0 and both inputs are high as rstb rises, so neither latch may set. Then
* fb lags by 5 ps, leads by 5 ps, and comes twice with the reference stopped (a slip), and the
* reference ends the slip.
VDD VDD 0 pwl(0 0 50p {vdd})
Vrstb rstb_l 0 pwl(0 0 0.2n 0 0.22n {vdd})
Vref ref_src 0 pwl(0 0 50p 0 70p {vdd} 0.3n {vdd} 0.32n 0
+ 0.6n 0 0.62n {vdd} 0.8n {vdd} 0.82n 0
+ 1.0n 0 1.02n {vdd} 1.2n {vdd} 1.22n 0
+ 2.2n 0 2.22n {vdd} 2.4n {vdd} 2.42n 0)
Vfb fb_src 0 pwl(0 0 50p 0 70p {vdd} 0.3n {vdd} 0.32n 0
+ 0.605n 0 0.625n {vdd} 0.805n {vdd} 0.825n 0
+ 0.995n 0 1.015n {vdd} 1.195n {vdd} 1.215n 0
+ 1.4n 0 1.42n {vdd} 1.6n {vdd} 1.62n 0
+ 1.8n 0 1.82n {vdd} 2.0n {vdd} 2.02n 0)
Xstage VDD 0 ref_src fb_src rstb_l pfd_stage

.control
tran 10p 2.6n 0 3p
meas tran first_decision find v(xstage.pbb) at=0.78n
meas tran second_decision find v(xstage.pbb) at=1.18n
meas tran lone_fb_set find v(xstage.xpfd.fb_set) at=1.58n
meas tran slip_f_toggle find v(xstage.slip_f_t) at=1.98n
meas tran slip_f_before find v(xstage.slip_f_t) at=1.58n
.endc
.end
