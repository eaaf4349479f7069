.subckt cel_outdiv VDD VSS ck pd gate_en clk_out

* RESET AND CLOCK
Nreset_ip reset_n pd VDD VDD pmos_lvt nfin=1 l=20n
Nreset_in reset_n pd VSS VSS nmos_lvt nfin=1 l=20n
Nck_ip ck_n ck VDD VDD pmos_lvt nfin=2 l=20n
Nck_in ck_n ck VSS VSS nmos_lvt nfin=2 l=20n

* DIVIDE BY TWO
* Both output edges start from rising edges of ck, so the duty cycle of ck does not matter.
Nhalf_inn half_master ck_n half_n VSS nmos_lvt nfin=2 l=20n
Nhalf_inp half_master ck half_n VDD pmos_lvt nfin=2 l=20n
Nhalf_mrpa half_master_n half_master VDD VDD pmos_lvt nfin=2 l=20n
Nhalf_mrpb half_master_n reset_n VDD VDD pmos_lvt nfin=2 l=20n
Nhalf_mrna half_master_n half_master half_mr_s VSS nmos_lvt nfin=2 l=20n
Nhalf_mrnb half_mr_s reset_n VSS VSS nmos_lvt nfin=2 l=20n
Nhalf_mfp half_master_loop half_master_n VDD VDD pmos_lvt nfin=1 l=20n
Nhalf_mfn half_master_loop half_master_n VSS VSS nmos_lvt nfin=1 l=20n
Nhalf_mkn half_master ck half_master_loop VSS nmos_lvt nfin=1 l=20n
Nhalf_mkp half_master ck_n half_master_loop VDD pmos_lvt nfin=1 l=20n
Nhalf_passn half_slave ck half_master_n VSS nmos_lvt nfin=2 l=20n
Nhalf_passp half_slave ck_n half_master_n VDD pmos_lvt nfin=2 l=20n
Nhalf_srpa half_sr_s pd VDD VDD pmos_lvt nfin=3 l=20n  $ stacked pull-up widened for equal edges
Nhalf_srpb half half_slave half_sr_s VDD pmos_lvt nfin=3 l=20n
Nhalf_srna half half_slave VSS VSS nmos_lvt nfin=2 l=20n
Nhalf_srnb half pd VSS VSS nmos_lvt nfin=2 l=20n
Nhalf_sfp half_n half VDD VDD pmos_lvt nfin=2 l=20n
Nhalf_sfn half_n half VSS VSS nmos_lvt nfin=2 l=20n
Nhalf_skn half_slave ck_n half_n VSS nmos_lvt nfin=1 l=20n
Nhalf_skp half_slave ck half_n VDD pmos_lvt nfin=1 l=20n

* ENABLE SYNCHRONISER
* Clocked on the falling edge of half, so the enable settles while half is low and the
* gate below needs no latch.
Nsync1_inn sync1_master half gate_en VSS nmos_lvt nfin=1 l=20n
Nsync1_inp sync1_master half_n gate_en VDD pmos_lvt nfin=1 l=20n
Nsync1_mrpa sync1_master_n sync1_master VDD VDD pmos_lvt nfin=1 l=20n
Nsync1_mrpb sync1_master_n reset_n VDD VDD pmos_lvt nfin=1 l=20n
Nsync1_mrna sync1_master_n sync1_master sync1_mr_s VSS nmos_lvt nfin=1 l=20n
Nsync1_mrnb sync1_mr_s reset_n VSS VSS nmos_lvt nfin=1 l=20n
Nsync1_mfp sync1_master_loop sync1_master_n VDD VDD pmos_lvt nfin=1 l=20n
Nsync1_mfn sync1_master_loop sync1_master_n VSS VSS nmos_lvt nfin=1 l=20n
Nsync1_mkn sync1_master half_n sync1_master_loop VSS nmos_lvt nfin=1 l=20n
Nsync1_mkp sync1_master half sync1_master_loop VDD pmos_lvt nfin=1 l=20n
Nsync1_passn sync1_slave half_n sync1_master_n VSS nmos_lvt nfin=1 l=20n
Nsync1_passp sync1_slave half sync1_master_n VDD pmos_lvt nfin=1 l=20n
Nsync1_srpa sync1_sr_s pd VDD VDD pmos_lvt nfin=1 l=20n
Nsync1_srpb sync1 sync1_slave sync1_sr_s VDD pmos_lvt nfin=1 l=20n
Nsync1_srna sync1 sync1_slave VSS VSS nmos_lvt nfin=1 l=20n
Nsync1_srnb sync1 pd VSS VSS nmos_lvt nfin=1 l=20n
Nsync1_sfp sync1_n sync1 VDD VDD pmos_lvt nfin=1 l=20n
Nsync1_sfn sync1_n sync1 VSS VSS nmos_lvt nfin=1 l=20n
Nsync1_skn sync1_slave half sync1_n VSS nmos_lvt nfin=1 l=20n
Nsync1_skp sync1_slave half_n sync1_n VDD pmos_lvt nfin=1 l=20n
Nsync2_inn sync2_master half sync1 VSS nmos_lvt nfin=1 l=20n
Nsync2_inp sync2_master half_n sync1 VDD pmos_lvt nfin=1 l=20n
Nsync2_mrpa sync2_master_n sync2_master VDD VDD pmos_lvt nfin=1 l=20n
Nsync2_mrpb sync2_master_n reset_n VDD VDD pmos_lvt nfin=1 l=20n
Nsync2_mrna sync2_master_n sync2_master sync2_mr_s VSS nmos_lvt nfin=1 l=20n
Nsync2_mrnb sync2_mr_s reset_n VSS VSS nmos_lvt nfin=1 l=20n
Nsync2_mfp sync2_master_loop sync2_master_n VDD VDD pmos_lvt nfin=1 l=20n
Nsync2_mfn sync2_master_loop sync2_master_n VSS VSS nmos_lvt nfin=1 l=20n
Nsync2_mkn sync2_master half_n sync2_master_loop VSS nmos_lvt nfin=1 l=20n
Nsync2_mkp sync2_master half sync2_master_loop VDD pmos_lvt nfin=1 l=20n
Nsync2_passn sync2_slave half_n sync2_master_n VSS nmos_lvt nfin=1 l=20n
Nsync2_passp sync2_slave half sync2_master_n VDD pmos_lvt nfin=1 l=20n
Nsync2_srpa sync2_sr_s pd VDD VDD pmos_lvt nfin=1 l=20n
Nsync2_srpb enable sync2_slave sync2_sr_s VDD pmos_lvt nfin=1 l=20n
Nsync2_srna enable sync2_slave VSS VSS nmos_lvt nfin=1 l=20n
Nsync2_srnb enable pd VSS VSS nmos_lvt nfin=1 l=20n
Nsync2_sfp enable_n enable VDD VDD pmos_lvt nfin=1 l=20n
Nsync2_sfn enable_n enable VSS VSS nmos_lvt nfin=1 l=20n
Nsync2_skn sync2_slave half enable_n VSS nmos_lvt nfin=1 l=20n
Nsync2_skp sync2_slave half_n enable_n VDD pmos_lvt nfin=1 l=20n

* GATE AND CLOCK-ROOT DRIVER
Ngatepa gated_n half VDD VDD pmos_lvt nfin=2 l=20n
Ngatepb gated_n enable VDD VDD pmos_lvt nfin=2 l=20n
Ngatena gated_n half gate_s VSS nmos_lvt nfin=3 l=20n
Ngatenb gate_s enable VSS VSS nmos_lvt nfin=3 l=20n
Ndrive1_p drive1 gated_n VDD VDD pmos_lvt nfin=7 l=20n
Ndrive1_n drive1 gated_n VSS VSS nmos_lvt nfin=5 l=20n
Ndrive2_p drive2 drive1 VDD VDD pmos_lvt nfin=26 l=20n
Ndrive2_n drive2 drive1 VSS VSS nmos_lvt nfin=18 l=20n
Ndrive3_p clk_out drive2 VDD VDD pmos_lvt nfin=90 l=20n  $ edges near 22 ps into 50 fF at ss, P:N 1.4 for equal edges
Ndrive3_n clk_out drive2 VSS VSS nmos_lvt nfin=64 l=20n

* WIRES
Cw_reset_n reset_n VSS {cwire*wires*cap_scale}
Cw_ck_n ck_n VSS {cwire*wires*cap_scale}
Cw_half_master half_master VSS {cwire*wires*cap_scale}
Cw_half_n half_n VSS {cwire*wires*cap_scale}
Cw_half_master_n half_master_n VSS {cwire*wires*cap_scale}
Cw_half_mr_s half_mr_s VSS {cwire*wires*cap_scale}
Cw_half_master_loop half_master_loop VSS {cwire*wires*cap_scale}
Cw_half_slave half_slave VSS {cwire*wires*cap_scale}
Cw_half_sr_s half_sr_s VSS {cwire*wires*cap_scale}
Cw_half half VSS {cwire*wires*cap_scale}
Cw_sync1_master sync1_master VSS {cwire*wires*cap_scale}
Cw_sync1_master_n sync1_master_n VSS {cwire*wires*cap_scale}
Cw_sync1_mr_s sync1_mr_s VSS {cwire*wires*cap_scale}
Cw_sync1_master_loop sync1_master_loop VSS {cwire*wires*cap_scale}
Cw_sync1_slave sync1_slave VSS {cwire*wires*cap_scale}
Cw_sync1_sr_s sync1_sr_s VSS {cwire*wires*cap_scale}
Cw_sync1 sync1 VSS {cwire*wires*cap_scale}
Cw_sync1_n sync1_n VSS {cwire*wires*cap_scale}
Cw_sync2_master sync2_master VSS {cwire*wires*cap_scale}
Cw_sync2_master_n sync2_master_n VSS {cwire*wires*cap_scale}
Cw_sync2_mr_s sync2_mr_s VSS {cwire*wires*cap_scale}
Cw_sync2_master_loop sync2_master_loop VSS {cwire*wires*cap_scale}
Cw_sync2_slave sync2_slave VSS {cwire*wires*cap_scale}
Cw_sync2_sr_s sync2_sr_s VSS {cwire*wires*cap_scale}
Cw_enable enable VSS {cwire*wires*cap_scale}
Cw_enable_n enable_n VSS {cwire*wires*cap_scale}
Cw_gated_n gated_n VSS {cwire*wires*cap_scale}
Cw_gate_s gate_s VSS {cwire*wires*cap_scale}
Cw_drive1 drive1 VSS {cwire*wires*cap_scale}
Cw_drive2 drive2 VSS {cwire*wires*cap_scale}
.ends
