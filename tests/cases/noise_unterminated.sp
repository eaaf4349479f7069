.subckt stage in out rail vss
Nup out in rail rail pmos_lvt nfin=2 l=40n
Ndown out in vss vss nmos_lvt nfin=1 l=40n
