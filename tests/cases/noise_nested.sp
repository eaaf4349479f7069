* two stages of a ring inside a top cell
.subckt stage in out rail vss
Nup out in rail rail pmos_lvt nfin=2 l=40n $ pull-up
Ndown out in vss vss nmos_lvt nfin=1
+ l=40n
.ends
.subckt top vdd vss a y
Nheader rail bias vdd vdd pmos_lvt nfin=8 l=20n
Xs0 a mid rail vss stage
Xs1 mid y rail vss stage
Cw mid vss 1f
Rbias bias vss 10k
.ends
