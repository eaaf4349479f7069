* The kit's BUFx2_ASAP7_75t_L without its extracted parasitics, in the pin order of its .sp, for
* tests that simulate outside signoff, which alone writes the kit cells for ngspice
.subckt BUFx2_ASAP7_75t_L VSS VDD A Y
Nin_n mid A VSS VSS nmos_lvt nfin=2 l=20n
Nin_p mid A VDD VDD pmos_lvt nfin=2 l=20n
Nout_n Y mid VSS VSS nmos_lvt nfin=6 l=20n
Nout_p Y mid VDD VDD pmos_lvt nfin=6 l=20n
.ends
