cel_outdiv driven by cel_dco at 4.0 GHz, no mismatch, clock gate opened and closed
.param wires=1
.options klu abstol=1e-10 itl1=500 itl2=500 rshunt=1e9
.include header.spice
.include cells.spice
.include duty_stage.sp

* CODE
* Band and fine as the duty bench's DCO search prints them at the corner (band 14, fine 180 at ss).
* The word starts from 0 and takes its levels at 10 to 30 ps, because the operating point with
* the word already set fails at tt.
.param band=14 fine=180
.func bit(value, k) {floor(value/pwr(2, k)) - 2*floor(value/pwr(2, k + 1))}
Vband0 band0 0 pwl(0 0 10p 0 30p {abs(bit(band, 0) - bit(band, 1))*vdd})
Vband1 band1 0 pwl(0 0 10p 0 30p {abs(bit(band, 1) - bit(band, 2))*vdd})
Vband2 band2 0 pwl(0 0 10p 0 30p {abs(bit(band, 2) - bit(band, 3))*vdd})
Vband3 band3 0 pwl(0 0 10p 0 30p {bit(band, 3)*vdd})
Vfine0 fine0 0 pwl(0 0 10p 0 30p {bit(fine, 0)*vdd})
Vfine1 fine1 0 pwl(0 0 10p 0 30p {bit(fine, 1)*vdd})
Vfine2 fine2 0 pwl(0 0 10p 0 30p {bit(fine, 2)*vdd})
Vfine3 fine3 0 pwl(0 0 10p 0 30p {bit(fine, 3)*vdd})
Vfine4 fine4 0 pwl(0 0 10p 0 30p {bit(fine, 4)*vdd})
Vfine5 fine5 0 pwl(0 0 10p 0 30p {bit(fine, 5)*vdd})
Vfine6 fine6 0 pwl(0 0 10p 0 30p {bit(fine, 6)*vdd})
Vfine7 fine7 0 pwl(0 0 10p 0 30p {bit(fine, 7)*vdd})
Vdith dith 0 0
Vkp0 kp0 0 0
Vkp1 kp1 0 0
Vpbb pbb 0 0
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 0
Vn3 n3 0 0
Vn4 n4 0 pwl(0 0 10p 0 30p {vdd})

* STIMULUS
* pd releases the ring and the divider, then the gate opens and closes at times that hold no
* fixed phase of the output.
VDD VDD 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 50p {vdd} 70p 0)
Vpd_bias pd_bias 0 0
Vgate gate_src 0 pwl(0 0 0.413n 0 0.463n {vdd} 3.521n {vdd} 3.571n 0)
Xstage VDD 0 pd pd_bias gate_src band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5
+ fine6 fine7 dith kp0 kp1 pbb n0 n1 n2 n3 n4 clk_out duty_stage

.control
tran 10p 5.121n 0 5p
let level = v(vdd)[0]/2
meas tran rise2 when v(clk_out)=$&level rise=2
meas tran fall2 when v(clk_out)=$&level fall=2
meas tran rise3 when v(clk_out)=$&level rise=3
meas tran last_fall when v(clk_out)=$&level fall=last
let duty_pct = 100*(fall2 - rise2)/(rise3 - rise2)
let ck_ghz = 1e-9/(rise3 - rise2)*2
print duty_pct ck_ghz last_fall
.endc
.end
