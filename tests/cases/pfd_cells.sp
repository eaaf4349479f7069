* three cells as signoff writes them, for the mismatch copies
.subckt cel_pfd VDD VSS ref fb rstb pbb slip_r_t slip_f_t
Nfirst a ref VSS VSS nmos_lvt nfin=1 l=20n
Nsecond b fb VDD VDD pmos_lvt nfin=2
+ l=20n  $ continued on a second line
Cw_a a VSS {cwire*wires}
Nthird c a VSS VSS nmos_lvt nfin=3 l=20n
.ends
.subckt PM_BUFx2_ASAP7_75t_L%A vss A g
r1 A g 0.03
.ends
.subckt BUFx2_ASAP7_75t_L VSS VDD A Y
NM0 VSS N_M0_g N_M0_s VSS nmos_lvt l=2e-08 nfin=2 $x=0.071 $y=0.027
NM3 VDD N_M3_g N_M3_s VDD pmos_lvt l=2e-08 nfin=2 $x=0.071 $y=0.189
x_PM_BUFx2_ASAP7_75t_L%A vss A N_M0_g PM_BUFx2_ASAP7_75t_L%A
.ends
.subckt BUFx6f_ASAP7_75t_L VSS VDD A Y
NM0 N_M0_d N_M0_g VSS VSS nmos_lvt l=2e-08 nfin=3 $x=0.071 $y=0.027
NM1 N_M1_d N_M1_g VSS VSS nmos_lvt l=2e-08 nfin=3 $x=0.125 $y=0.027
NM8 N_M8_d N_M8_g VDD VDD pmos_lvt l=2e-08 nfin=3 $x=0.071 $y=0.162
.ends
