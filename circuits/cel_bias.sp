.subckt cel_bias VDD VSS pd vbp
Npd_p pd_n pd VDD VDD pmos_lvt nfin=1 l=20n
Npd_n pd_n pd VSS VSS nmos_lvt nfin=1 l=20n

* REFERENCE
* The diode and the load have a single operating point, so the reference needs no start-up circuit.
Nref vbp vbp VDD VDD pmos_lvt nfin=2 l=60n  $ diode that the DCO header mirrors, long against flicker noise
Nload vbp pd_n VSS VSS nmos_lvt nfin=1 l=60n  $ on-resistance sets about 15 uA
Npark vbp pd_n VDD VDD pmos_lvt nfin=1 l=20n  $ header off in power-down
Nfilter VDD vbp VDD VDD pmos_lvt nfin=8 l=100n  $ gate capacitor against ring supply kicks

* WIRES
Cw_pd_n pd_n VSS {cwire*wires*cap_scale}
.ends
