.subckt cel_dco VDD VSS vbp pd band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dith kp0 kp1 pbb ck

* SUPPLY HEADER
Nheader rail vbp VDD VDD pmos_lvt nfin=6000 l=20n $ wide so that vbp 0.2 V starves only lightly

* RING
* Stage 0 is a NOR with pd, so pd high parks the ring in a static state with no current.
Nstop_p pd_stack pd rail VDD pmos_lvt nfin=2400 l=40n $ twice the stage pull-up, series pair
Nring0_p ring0 ring4 pd_stack VDD pmos_lvt nfin=2400 l=40n
Nring0_n ring0 ring4 VSS VSS nmos_lvt nfin=370 l=40n $ sets fine range near 22 % of f
Nstop_n ring0 pd VSS VSS nmos_lvt nfin=4 l=20n
Nring1_p ring1 ring0 rail VDD pmos_lvt nfin=1200 l=40n $ strong pull-up keeps the period fall-dominated for fine linearity
Nring1_n ring1 ring0 VSS VSS nmos_lvt nfin=370 l=40n
Nring2_p ring2 ring1 rail VDD pmos_lvt nfin=1200 l=40n
Nring2_n ring2 ring1 VSS VSS nmos_lvt nfin=370 l=40n
Nring3_p ring3 ring2 rail VDD pmos_lvt nfin=1200 l=40n
Nring3_n ring3 ring2 VSS VSS nmos_lvt nfin=370 l=40n
Nring4_p ring4 ring3 rail VDD pmos_lvt nfin=1200 l=40n
Nring4_n ring4 ring3 VSS VSS nmos_lvt nfin=370 l=40n

* FINE DRIVERS
* Pull-down only. The enable sits at the foot so a disabled driver adds no switched load to the ring node.
Nfine_data0_0 ring0 ring4 fine_tail0_0 VSS nmos_lvt nfin=1 l=40n $ unit: two-stack of single fins at the ring length, tracks the main pull-down
Nfine_enable0_0 fine_tail0_0 fine0 VSS VSS nmos_lvt nfin=1 l=40n
Nfine_data0_1 ring0 ring4 fine_tail0_1 VSS nmos_lvt nfin=2 l=40n
Nfine_enable0_1 fine_tail0_1 fine1 VSS VSS nmos_lvt nfin=2 l=40n
Nfine_data0_2 ring0 ring4 fine_tail0_2 VSS nmos_lvt nfin=4 l=40n
Nfine_enable0_2 fine_tail0_2 fine2 VSS VSS nmos_lvt nfin=4 l=40n
Nfine_data0_3 ring0 ring4 fine_tail0_3 VSS nmos_lvt nfin=8 l=40n
Nfine_enable0_3 fine_tail0_3 fine3 VSS VSS nmos_lvt nfin=8 l=40n
Nfine_data0_4 ring0 ring4 fine_tail0_4 VSS nmos_lvt nfin=16 l=40n
Nfine_enable0_4 fine_tail0_4 fine4 VSS VSS nmos_lvt nfin=16 l=40n
Nfine_data0_5 ring0 ring4 fine_tail0_5 VSS nmos_lvt nfin=32 l=40n
Nfine_enable0_5 fine_tail0_5 fine5 VSS VSS nmos_lvt nfin=32 l=40n
Nfine_data0_6 ring0 ring4 fine_tail0_6 VSS nmos_lvt nfin=64 l=40n
Nfine_enable0_6 fine_tail0_6 fine6 VSS VSS nmos_lvt nfin=64 l=40n
Nfine_data0_7 ring0 ring4 fine_tail0_7 VSS nmos_lvt nfin=128 l=40n
Nfine_enable0_7 fine_tail0_7 fine7 VSS VSS nmos_lvt nfin=128 l=40n
Ndith_data0 ring0 ring4 dith_tail0 VSS nmos_lvt nfin=1 l=40n
Ndith_enable0 dith_tail0 dith VSS VSS nmos_lvt nfin=1 l=40n
Nfine_data1_0 ring1 ring0 fine_tail1_0 VSS nmos_lvt nfin=1 l=40n
Nfine_enable1_0 fine_tail1_0 fine0 VSS VSS nmos_lvt nfin=1 l=40n
Nfine_data1_1 ring1 ring0 fine_tail1_1 VSS nmos_lvt nfin=2 l=40n
Nfine_enable1_1 fine_tail1_1 fine1 VSS VSS nmos_lvt nfin=2 l=40n
Nfine_data1_2 ring1 ring0 fine_tail1_2 VSS nmos_lvt nfin=4 l=40n
Nfine_enable1_2 fine_tail1_2 fine2 VSS VSS nmos_lvt nfin=4 l=40n
Nfine_data1_3 ring1 ring0 fine_tail1_3 VSS nmos_lvt nfin=8 l=40n
Nfine_enable1_3 fine_tail1_3 fine3 VSS VSS nmos_lvt nfin=8 l=40n
Nfine_data1_4 ring1 ring0 fine_tail1_4 VSS nmos_lvt nfin=16 l=40n
Nfine_enable1_4 fine_tail1_4 fine4 VSS VSS nmos_lvt nfin=16 l=40n
Nfine_data1_5 ring1 ring0 fine_tail1_5 VSS nmos_lvt nfin=32 l=40n
Nfine_enable1_5 fine_tail1_5 fine5 VSS VSS nmos_lvt nfin=32 l=40n
Nfine_data1_6 ring1 ring0 fine_tail1_6 VSS nmos_lvt nfin=64 l=40n
Nfine_enable1_6 fine_tail1_6 fine6 VSS VSS nmos_lvt nfin=64 l=40n
Nfine_data1_7 ring1 ring0 fine_tail1_7 VSS nmos_lvt nfin=128 l=40n
Nfine_enable1_7 fine_tail1_7 fine7 VSS VSS nmos_lvt nfin=128 l=40n
Ndith_data1 ring1 ring0 dith_tail1 VSS nmos_lvt nfin=1 l=40n
Ndith_enable1 dith_tail1 dith VSS VSS nmos_lvt nfin=1 l=40n
Nfine_data2_0 ring2 ring1 fine_tail2_0 VSS nmos_lvt nfin=1 l=40n
Nfine_enable2_0 fine_tail2_0 fine0 VSS VSS nmos_lvt nfin=1 l=40n
Nfine_data2_1 ring2 ring1 fine_tail2_1 VSS nmos_lvt nfin=2 l=40n
Nfine_enable2_1 fine_tail2_1 fine1 VSS VSS nmos_lvt nfin=2 l=40n
Nfine_data2_2 ring2 ring1 fine_tail2_2 VSS nmos_lvt nfin=4 l=40n
Nfine_enable2_2 fine_tail2_2 fine2 VSS VSS nmos_lvt nfin=4 l=40n
Nfine_data2_3 ring2 ring1 fine_tail2_3 VSS nmos_lvt nfin=8 l=40n
Nfine_enable2_3 fine_tail2_3 fine3 VSS VSS nmos_lvt nfin=8 l=40n
Nfine_data2_4 ring2 ring1 fine_tail2_4 VSS nmos_lvt nfin=16 l=40n
Nfine_enable2_4 fine_tail2_4 fine4 VSS VSS nmos_lvt nfin=16 l=40n
Nfine_data2_5 ring2 ring1 fine_tail2_5 VSS nmos_lvt nfin=32 l=40n
Nfine_enable2_5 fine_tail2_5 fine5 VSS VSS nmos_lvt nfin=32 l=40n
Nfine_data2_6 ring2 ring1 fine_tail2_6 VSS nmos_lvt nfin=64 l=40n
Nfine_enable2_6 fine_tail2_6 fine6 VSS VSS nmos_lvt nfin=64 l=40n
Nfine_data2_7 ring2 ring1 fine_tail2_7 VSS nmos_lvt nfin=128 l=40n
Nfine_enable2_7 fine_tail2_7 fine7 VSS VSS nmos_lvt nfin=128 l=40n
Ndith_data2 ring2 ring1 dith_tail2 VSS nmos_lvt nfin=1 l=40n
Ndith_enable2 dith_tail2 dith VSS VSS nmos_lvt nfin=1 l=40n
Nfine_data3_0 ring3 ring2 fine_tail3_0 VSS nmos_lvt nfin=1 l=40n
Nfine_enable3_0 fine_tail3_0 fine0 VSS VSS nmos_lvt nfin=1 l=40n
Nfine_data3_1 ring3 ring2 fine_tail3_1 VSS nmos_lvt nfin=2 l=40n
Nfine_enable3_1 fine_tail3_1 fine1 VSS VSS nmos_lvt nfin=2 l=40n
Nfine_data3_2 ring3 ring2 fine_tail3_2 VSS nmos_lvt nfin=4 l=40n
Nfine_enable3_2 fine_tail3_2 fine2 VSS VSS nmos_lvt nfin=4 l=40n
Nfine_data3_3 ring3 ring2 fine_tail3_3 VSS nmos_lvt nfin=8 l=40n
Nfine_enable3_3 fine_tail3_3 fine3 VSS VSS nmos_lvt nfin=8 l=40n
Nfine_data3_4 ring3 ring2 fine_tail3_4 VSS nmos_lvt nfin=16 l=40n
Nfine_enable3_4 fine_tail3_4 fine4 VSS VSS nmos_lvt nfin=16 l=40n
Nfine_data3_5 ring3 ring2 fine_tail3_5 VSS nmos_lvt nfin=32 l=40n
Nfine_enable3_5 fine_tail3_5 fine5 VSS VSS nmos_lvt nfin=32 l=40n
Nfine_data3_6 ring3 ring2 fine_tail3_6 VSS nmos_lvt nfin=64 l=40n
Nfine_enable3_6 fine_tail3_6 fine6 VSS VSS nmos_lvt nfin=64 l=40n
Nfine_data3_7 ring3 ring2 fine_tail3_7 VSS nmos_lvt nfin=128 l=40n
Nfine_enable3_7 fine_tail3_7 fine7 VSS VSS nmos_lvt nfin=128 l=40n
Ndith_data3 ring3 ring2 dith_tail3 VSS nmos_lvt nfin=1 l=40n
Ndith_enable3 dith_tail3 dith VSS VSS nmos_lvt nfin=1 l=40n
Nfine_data4_0 ring4 ring3 fine_tail4_0 VSS nmos_lvt nfin=1 l=40n
Nfine_enable4_0 fine_tail4_0 fine0 VSS VSS nmos_lvt nfin=1 l=40n
Nfine_data4_1 ring4 ring3 fine_tail4_1 VSS nmos_lvt nfin=2 l=40n
Nfine_enable4_1 fine_tail4_1 fine1 VSS VSS nmos_lvt nfin=2 l=40n
Nfine_data4_2 ring4 ring3 fine_tail4_2 VSS nmos_lvt nfin=4 l=40n
Nfine_enable4_2 fine_tail4_2 fine2 VSS VSS nmos_lvt nfin=4 l=40n
Nfine_data4_3 ring4 ring3 fine_tail4_3 VSS nmos_lvt nfin=8 l=40n
Nfine_enable4_3 fine_tail4_3 fine3 VSS VSS nmos_lvt nfin=8 l=40n
Nfine_data4_4 ring4 ring3 fine_tail4_4 VSS nmos_lvt nfin=16 l=40n
Nfine_enable4_4 fine_tail4_4 fine4 VSS VSS nmos_lvt nfin=16 l=40n
Nfine_data4_5 ring4 ring3 fine_tail4_5 VSS nmos_lvt nfin=32 l=40n
Nfine_enable4_5 fine_tail4_5 fine5 VSS VSS nmos_lvt nfin=32 l=40n
Nfine_data4_6 ring4 ring3 fine_tail4_6 VSS nmos_lvt nfin=64 l=40n
Nfine_enable4_6 fine_tail4_6 fine6 VSS VSS nmos_lvt nfin=64 l=40n
Nfine_data4_7 ring4 ring3 fine_tail4_7 VSS nmos_lvt nfin=128 l=40n
Nfine_enable4_7 fine_tail4_7 fine7 VSS VSS nmos_lvt nfin=128 l=40n
Ndith_data4 ring4 ring3 dith_tail4 VSS nmos_lvt nfin=1 l=40n
Ndith_enable4 dith_tail4 dith VSS VSS nmos_lvt nfin=1 l=40n

* PROPORTIONAL DRIVERS
Nkp_data0_0 ring0 ring4 kp_tail0_0 VSS nmos_lvt nfin=1 l=40n $ short data device, so pbb switches little gate load on the ring
Nkp_enable0_0 kp_tail0_0 kp0 kp_foot0_0 VSS nmos_lvt nfin=1 l=100n $ long foot devices set about a quarter of a fine unit
Nkp_pbb0_0 kp_foot0_0 pbb VSS VSS nmos_lvt nfin=1 l=100n
Nkp_data0_1 ring0 ring4 kp_tail0_1 VSS nmos_lvt nfin=2 l=40n
Nkp_enable0_1 kp_tail0_1 kp1 kp_foot0_1 VSS nmos_lvt nfin=2 l=100n
Nkp_pbb0_1 kp_foot0_1 pbb VSS VSS nmos_lvt nfin=2 l=100n
Nkp_data1_0 ring1 ring0 kp_tail1_0 VSS nmos_lvt nfin=1 l=40n
Nkp_enable1_0 kp_tail1_0 kp0 kp_foot1_0 VSS nmos_lvt nfin=1 l=100n
Nkp_pbb1_0 kp_foot1_0 pbb VSS VSS nmos_lvt nfin=1 l=100n
Nkp_data1_1 ring1 ring0 kp_tail1_1 VSS nmos_lvt nfin=2 l=40n
Nkp_enable1_1 kp_tail1_1 kp1 kp_foot1_1 VSS nmos_lvt nfin=2 l=100n
Nkp_pbb1_1 kp_foot1_1 pbb VSS VSS nmos_lvt nfin=2 l=100n
Nkp_data2_0 ring2 ring1 kp_tail2_0 VSS nmos_lvt nfin=1 l=40n
Nkp_enable2_0 kp_tail2_0 kp0 kp_foot2_0 VSS nmos_lvt nfin=1 l=100n
Nkp_pbb2_0 kp_foot2_0 pbb VSS VSS nmos_lvt nfin=1 l=100n
Nkp_data2_1 ring2 ring1 kp_tail2_1 VSS nmos_lvt nfin=2 l=40n
Nkp_enable2_1 kp_tail2_1 kp1 kp_foot2_1 VSS nmos_lvt nfin=2 l=100n
Nkp_pbb2_1 kp_foot2_1 pbb VSS VSS nmos_lvt nfin=2 l=100n
Nkp_data3_0 ring3 ring2 kp_tail3_0 VSS nmos_lvt nfin=1 l=40n
Nkp_enable3_0 kp_tail3_0 kp0 kp_foot3_0 VSS nmos_lvt nfin=1 l=100n
Nkp_pbb3_0 kp_foot3_0 pbb VSS VSS nmos_lvt nfin=1 l=100n
Nkp_data3_1 ring3 ring2 kp_tail3_1 VSS nmos_lvt nfin=2 l=40n
Nkp_enable3_1 kp_tail3_1 kp1 kp_foot3_1 VSS nmos_lvt nfin=2 l=100n
Nkp_pbb3_1 kp_foot3_1 pbb VSS VSS nmos_lvt nfin=2 l=100n
Nkp_data4_0 ring4 ring3 kp_tail4_0 VSS nmos_lvt nfin=1 l=40n
Nkp_enable4_0 kp_tail4_0 kp0 kp_foot4_0 VSS nmos_lvt nfin=1 l=100n
Nkp_pbb4_0 kp_foot4_0 pbb VSS VSS nmos_lvt nfin=1 l=100n
Nkp_data4_1 ring4 ring3 kp_tail4_1 VSS nmos_lvt nfin=2 l=40n
Nkp_enable4_1 kp_tail4_1 kp1 kp_foot4_1 VSS nmos_lvt nfin=2 l=100n
Nkp_pbb4_1 kp_foot4_1 pbb VSS VSS nmos_lvt nfin=2 l=100n

* BAND DECODER
* Gray band to a 15-line thermometer. Each line depends on each input through one path only, so a
* single-bit Gray step cannot glitch a line.
Nband0_inv_p band0_b band0 VDD VDD pmos_lvt nfin=2 l=20n
Nband0_inv_n band0_b band0 VSS VSS nmos_lvt nfin=2 l=20n
Nband1_inv_p band1_b band1 VDD VDD pmos_lvt nfin=2 l=20n
Nband1_inv_n band1_b band1 VSS VSS nmos_lvt nfin=2 l=20n
Nband2_inv_p band2_b band2 VDD VDD pmos_lvt nfin=2 l=20n
Nband2_inv_n band2_b band2 VSS VSS nmos_lvt nfin=2 l=20n
Nband3_inv_p band3_b band3 VDD VDD pmos_lvt nfin=8 l=20n $ also drives line 7 of the bank
Nband3_inv_n band3_b band3 VSS VSS nmos_lvt nfin=8 l=20n
Npair_ge1_nor_p1 pair_ge1_b band1 pair_ge1_nor_stack VDD pmos_lvt nfin=4 l=20n
Npair_ge1_nor_p2 pair_ge1_nor_stack band0 VDD VDD pmos_lvt nfin=4 l=20n
Npair_ge1_nor_n1 pair_ge1_b band1 VSS VSS nmos_lvt nfin=2 l=20n
Npair_ge1_nor_n2 pair_ge1_b band0 VSS VSS nmos_lvt nfin=2 l=20n
Npair_ge1_inv_p pair_ge1 pair_ge1_b VDD VDD pmos_lvt nfin=2 l=20n
Npair_ge1_inv_n pair_ge1 pair_ge1_b VSS VSS nmos_lvt nfin=2 l=20n
Npair_ge3_nand_p1 pair_ge3_b band1 VDD VDD pmos_lvt nfin=2 l=20n
Npair_ge3_nand_p2 pair_ge3_b band0_b VDD VDD pmos_lvt nfin=2 l=20n
Npair_ge3_nand_n1 pair_ge3_b band1 pair_ge3_nand_stack VSS nmos_lvt nfin=4 l=20n
Npair_ge3_nand_n2 pair_ge3_nand_stack band0_b VSS VSS nmos_lvt nfin=4 l=20n
Npair_ge3_inv_p pair_ge3 pair_ge3_b VDD VDD pmos_lvt nfin=2 l=20n
Npair_ge3_inv_n pair_ge3 pair_ge3_b VSS VSS nmos_lvt nfin=2 l=20n
Ntriple_ge1_nand_p1 triple_ge1 band2_b VDD VDD pmos_lvt nfin=2 l=20n
Ntriple_ge1_nand_p2 triple_ge1 pair_ge1_b VDD VDD pmos_lvt nfin=2 l=20n
Ntriple_ge1_nand_n1 triple_ge1 band2_b triple_ge1_nand_stack VSS nmos_lvt nfin=4 l=20n
Ntriple_ge1_nand_n2 triple_ge1_nand_stack pair_ge1_b VSS VSS nmos_lvt nfin=4 l=20n
Ntriple_ge5_nor_p1 triple_ge5 band2_b triple_ge5_nor_stack VDD pmos_lvt nfin=4 l=20n
Ntriple_ge5_nor_p2 triple_ge5_nor_stack pair_ge3 VDD VDD pmos_lvt nfin=4 l=20n
Ntriple_ge5_nor_n1 triple_ge5 band2_b VSS VSS nmos_lvt nfin=2 l=20n
Ntriple_ge5_nor_n2 triple_ge5 pair_ge3 VSS VSS nmos_lvt nfin=2 l=20n
Ntriple_ge2_nand_p1 triple_ge2 band2_b VDD VDD pmos_lvt nfin=2 l=20n
Ntriple_ge2_nand_p2 triple_ge2 band1_b VDD VDD pmos_lvt nfin=2 l=20n
Ntriple_ge2_nand_n1 triple_ge2 band2_b triple_ge2_nand_stack VSS nmos_lvt nfin=4 l=20n
Ntriple_ge2_nand_n2 triple_ge2_nand_stack band1_b VSS VSS nmos_lvt nfin=4 l=20n
Ntriple_ge6_nor_p1 triple_ge6 band2_b triple_ge6_nor_stack VDD pmos_lvt nfin=4 l=20n
Ntriple_ge6_nor_p2 triple_ge6_nor_stack band1 VDD VDD pmos_lvt nfin=4 l=20n
Ntriple_ge6_nor_n1 triple_ge6 band2_b VSS VSS nmos_lvt nfin=2 l=20n
Ntriple_ge6_nor_n2 triple_ge6 band1 VSS VSS nmos_lvt nfin=2 l=20n
Ntriple_ge3_nand_p1 triple_ge3 band2_b VDD VDD pmos_lvt nfin=2 l=20n
Ntriple_ge3_nand_p2 triple_ge3 pair_ge3_b VDD VDD pmos_lvt nfin=2 l=20n
Ntriple_ge3_nand_n1 triple_ge3 band2_b triple_ge3_nand_stack VSS nmos_lvt nfin=4 l=20n
Ntriple_ge3_nand_n2 triple_ge3_nand_stack pair_ge3_b VSS VSS nmos_lvt nfin=4 l=20n
Ntriple_ge7_nor_p1 triple_ge7 band2_b triple_ge7_nor_stack VDD pmos_lvt nfin=4 l=20n
Ntriple_ge7_nor_p2 triple_ge7_nor_stack pair_ge1 VDD VDD pmos_lvt nfin=4 l=20n
Ntriple_ge7_nor_n1 triple_ge7 band2_b VSS VSS nmos_lvt nfin=2 l=20n
Ntriple_ge7_nor_n2 triple_ge7 pair_ge1 VSS VSS nmos_lvt nfin=2 l=20n
* lineN is high for band > N, lineN_b is its complement
Nline0_b_nor_p1 line0_b band3 line0_b_nor_stack VDD pmos_lvt nfin=16 l=20n $ line drivers hold the bank charge
Nline0_b_nor_p2 line0_b_nor_stack triple_ge1 VDD VDD pmos_lvt nfin=16 l=20n
Nline0_b_nor_n1 line0_b band3 VSS VSS nmos_lvt nfin=8 l=20n
Nline0_b_nor_n2 line0_b triple_ge1 VSS VSS nmos_lvt nfin=8 l=20n
Nline0_inv_p line0 line0_b VDD VDD pmos_lvt nfin=8 l=20n
Nline0_inv_n line0 line0_b VSS VSS nmos_lvt nfin=8 l=20n
Nline1_b_nor_p1 line1_b band3 line1_b_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline1_b_nor_p2 line1_b_nor_stack triple_ge2 VDD VDD pmos_lvt nfin=16 l=20n
Nline1_b_nor_n1 line1_b band3 VSS VSS nmos_lvt nfin=8 l=20n
Nline1_b_nor_n2 line1_b triple_ge2 VSS VSS nmos_lvt nfin=8 l=20n
Nline1_inv_p line1 line1_b VDD VDD pmos_lvt nfin=8 l=20n
Nline1_inv_n line1 line1_b VSS VSS nmos_lvt nfin=8 l=20n
Nline2_b_nor_p1 line2_b band3 line2_b_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline2_b_nor_p2 line2_b_nor_stack triple_ge3 VDD VDD pmos_lvt nfin=16 l=20n
Nline2_b_nor_n1 line2_b band3 VSS VSS nmos_lvt nfin=8 l=20n
Nline2_b_nor_n2 line2_b triple_ge3 VSS VSS nmos_lvt nfin=8 l=20n
Nline2_inv_p line2 line2_b VDD VDD pmos_lvt nfin=8 l=20n
Nline2_inv_n line2 line2_b VSS VSS nmos_lvt nfin=8 l=20n
Nline3_b_nor_p1 line3_b band3 line3_b_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline3_b_nor_p2 line3_b_nor_stack band2 VDD VDD pmos_lvt nfin=16 l=20n
Nline3_b_nor_n1 line3_b band3 VSS VSS nmos_lvt nfin=8 l=20n
Nline3_b_nor_n2 line3_b band2 VSS VSS nmos_lvt nfin=8 l=20n
Nline3_inv_p line3 line3_b VDD VDD pmos_lvt nfin=8 l=20n
Nline3_inv_n line3 line3_b VSS VSS nmos_lvt nfin=8 l=20n
Nline4_b_nor_p1 line4_b band3 line4_b_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline4_b_nor_p2 line4_b_nor_stack triple_ge5 VDD VDD pmos_lvt nfin=16 l=20n
Nline4_b_nor_n1 line4_b band3 VSS VSS nmos_lvt nfin=8 l=20n
Nline4_b_nor_n2 line4_b triple_ge5 VSS VSS nmos_lvt nfin=8 l=20n
Nline4_inv_p line4 line4_b VDD VDD pmos_lvt nfin=8 l=20n
Nline4_inv_n line4 line4_b VSS VSS nmos_lvt nfin=8 l=20n
Nline5_b_nor_p1 line5_b band3 line5_b_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline5_b_nor_p2 line5_b_nor_stack triple_ge6 VDD VDD pmos_lvt nfin=16 l=20n
Nline5_b_nor_n1 line5_b band3 VSS VSS nmos_lvt nfin=8 l=20n
Nline5_b_nor_n2 line5_b triple_ge6 VSS VSS nmos_lvt nfin=8 l=20n
Nline5_inv_p line5 line5_b VDD VDD pmos_lvt nfin=8 l=20n
Nline5_inv_n line5 line5_b VSS VSS nmos_lvt nfin=8 l=20n
Nline6_b_nor_p1 line6_b band3 line6_b_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline6_b_nor_p2 line6_b_nor_stack triple_ge7 VDD VDD pmos_lvt nfin=16 l=20n
Nline6_b_nor_n1 line6_b band3 VSS VSS nmos_lvt nfin=8 l=20n
Nline6_b_nor_n2 line6_b triple_ge7 VSS VSS nmos_lvt nfin=8 l=20n
Nline6_inv_p line6 line6_b VDD VDD pmos_lvt nfin=8 l=20n
Nline6_inv_n line6 line6_b VSS VSS nmos_lvt nfin=8 l=20n
Nline7_inv_p line7 band3_b VDD VDD pmos_lvt nfin=8 l=20n
Nline7_inv_n line7 band3_b VSS VSS nmos_lvt nfin=8 l=20n
Nline8_nor_p1 line8 band3_b line8_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline8_nor_p2 line8_nor_stack triple_ge7 VDD VDD pmos_lvt nfin=16 l=20n
Nline8_nor_n1 line8 band3_b VSS VSS nmos_lvt nfin=8 l=20n
Nline8_nor_n2 line8 triple_ge7 VSS VSS nmos_lvt nfin=8 l=20n
Nline8_b_inv_p line8_b line8 VDD VDD pmos_lvt nfin=8 l=20n
Nline8_b_inv_n line8_b line8 VSS VSS nmos_lvt nfin=8 l=20n
Nline9_nor_p1 line9 band3_b line9_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline9_nor_p2 line9_nor_stack triple_ge6 VDD VDD pmos_lvt nfin=16 l=20n
Nline9_nor_n1 line9 band3_b VSS VSS nmos_lvt nfin=8 l=20n
Nline9_nor_n2 line9 triple_ge6 VSS VSS nmos_lvt nfin=8 l=20n
Nline9_b_inv_p line9_b line9 VDD VDD pmos_lvt nfin=8 l=20n
Nline9_b_inv_n line9_b line9 VSS VSS nmos_lvt nfin=8 l=20n
Nline10_nor_p1 line10 band3_b line10_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline10_nor_p2 line10_nor_stack triple_ge5 VDD VDD pmos_lvt nfin=16 l=20n
Nline10_nor_n1 line10 band3_b VSS VSS nmos_lvt nfin=8 l=20n
Nline10_nor_n2 line10 triple_ge5 VSS VSS nmos_lvt nfin=8 l=20n
Nline10_b_inv_p line10_b line10 VDD VDD pmos_lvt nfin=8 l=20n
Nline10_b_inv_n line10_b line10 VSS VSS nmos_lvt nfin=8 l=20n
Nline11_nor_p1 line11 band3_b line11_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline11_nor_p2 line11_nor_stack band2 VDD VDD pmos_lvt nfin=16 l=20n
Nline11_nor_n1 line11 band3_b VSS VSS nmos_lvt nfin=8 l=20n
Nline11_nor_n2 line11 band2 VSS VSS nmos_lvt nfin=8 l=20n
Nline11_b_inv_p line11_b line11 VDD VDD pmos_lvt nfin=8 l=20n
Nline11_b_inv_n line11_b line11 VSS VSS nmos_lvt nfin=8 l=20n
Nline12_nor_p1 line12 band3_b line12_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline12_nor_p2 line12_nor_stack triple_ge3 VDD VDD pmos_lvt nfin=16 l=20n
Nline12_nor_n1 line12 band3_b VSS VSS nmos_lvt nfin=8 l=20n
Nline12_nor_n2 line12 triple_ge3 VSS VSS nmos_lvt nfin=8 l=20n
Nline12_b_inv_p line12_b line12 VDD VDD pmos_lvt nfin=8 l=20n
Nline12_b_inv_n line12_b line12 VSS VSS nmos_lvt nfin=8 l=20n
Nline13_nor_p1 line13 band3_b line13_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline13_nor_p2 line13_nor_stack triple_ge2 VDD VDD pmos_lvt nfin=16 l=20n
Nline13_nor_n1 line13 band3_b VSS VSS nmos_lvt nfin=8 l=20n
Nline13_nor_n2 line13 triple_ge2 VSS VSS nmos_lvt nfin=8 l=20n
Nline13_b_inv_p line13_b line13 VDD VDD pmos_lvt nfin=8 l=20n
Nline13_b_inv_n line13_b line13 VSS VSS nmos_lvt nfin=8 l=20n
Nline14_nor_p1 line14 band3_b line14_nor_stack VDD pmos_lvt nfin=16 l=20n
Nline14_nor_p2 line14_nor_stack triple_ge1 VDD VDD pmos_lvt nfin=16 l=20n
Nline14_nor_n1 line14 band3_b VSS VSS nmos_lvt nfin=8 l=20n
Nline14_nor_n2 line14 triple_ge1 VSS VSS nmos_lvt nfin=8 l=20n
Nline14_b_inv_p line14_b line14 VDD VDD pmos_lvt nfin=8 l=20n
Nline14_b_inv_n line14_b line14 VSS VSS nmos_lvt nfin=8 l=20n

* CAPACITOR BANK
* Each element is an NMOS capacitor, which loads the upper half of the swing, beside a PMOS capacitor
* for the lower half. Mixing both in every element keeps the fine range flat over the bands. Element b
* is on for band <= b, and each step is near 0.6 of the fine range at tt. Every node is loaded alike,
* because unequal node loads let the ring lock into a higher-order mode in the low bands.
* The upper band steps still grow at ff and shrink at ss, since the fixed node load is mostly overlap
* capacitance that does not follow the bank over the corners.
Nbank0_0_n line0 ring0 line0 VSS nmos_lvt nfin=694 l=200n $ long gates keep the off-state overlap near 5 % of the on value
Nbank0_0_p line0_b ring0 line0_b VDD pmos_lvt nfin=729 l=200n $ PMOS a little wider to match the NMOS charge
Nbank0_1_n line1 ring0 line1 VSS nmos_lvt nfin=610 l=200n
Nbank0_1_p line1_b ring0 line1_b VDD pmos_lvt nfin=640 l=200n
Nbank0_2_n line2 ring0 line2 VSS nmos_lvt nfin=537 l=200n
Nbank0_2_p line2_b ring0 line2_b VDD pmos_lvt nfin=564 l=200n
Nbank0_3_n line3 ring0 line3 VSS nmos_lvt nfin=473 l=200n
Nbank0_3_p line3_b ring0 line3_b VDD pmos_lvt nfin=497 l=200n
Nbank0_4_n line4 ring0 line4 VSS nmos_lvt nfin=417 l=200n
Nbank0_4_p line4_b ring0 line4_b VDD pmos_lvt nfin=438 l=200n
Nbank0_5_n line5 ring0 line5 VSS nmos_lvt nfin=367 l=200n
Nbank0_5_p line5_b ring0 line5_b VDD pmos_lvt nfin=385 l=200n
Nbank0_6_n line6 ring0 line6 VSS nmos_lvt nfin=324 l=200n
Nbank0_6_p line6_b ring0 line6_b VDD pmos_lvt nfin=340 l=200n
Nbank0_7_n line7 ring0 line7 VSS nmos_lvt nfin=287 l=200n
Nbank0_7_p band3_b ring0 band3_b VDD pmos_lvt nfin=301 l=200n
Nbank0_8_n line8 ring0 line8 VSS nmos_lvt nfin=252 l=200n
Nbank0_8_p line8_b ring0 line8_b VDD pmos_lvt nfin=265 l=200n
Nbank0_9_n line9 ring0 line9 VSS nmos_lvt nfin=221 l=200n
Nbank0_9_p line9_b ring0 line9_b VDD pmos_lvt nfin=232 l=200n
Nbank0_10_n line10 ring0 line10 VSS nmos_lvt nfin=195 l=200n
Nbank0_10_p line10_b ring0 line10_b VDD pmos_lvt nfin=205 l=200n
Nbank0_11_n line11 ring0 line11 VSS nmos_lvt nfin=172 l=200n
Nbank0_11_p line11_b ring0 line11_b VDD pmos_lvt nfin=181 l=200n
Nbank0_12_n line12 ring0 line12 VSS nmos_lvt nfin=152 l=200n
Nbank0_12_p line12_b ring0 line12_b VDD pmos_lvt nfin=160 l=200n
Nbank0_13_n line13 ring0 line13 VSS nmos_lvt nfin=133 l=200n
Nbank0_13_p line13_b ring0 line13_b VDD pmos_lvt nfin=140 l=200n
Nbank0_14_n line14 ring0 line14 VSS nmos_lvt nfin=118 l=200n
Nbank0_14_p line14_b ring0 line14_b VDD pmos_lvt nfin=124 l=200n
Nbank1_0_n line0 ring1 line0 VSS nmos_lvt nfin=694 l=200n
Nbank1_0_p line0_b ring1 line0_b VDD pmos_lvt nfin=729 l=200n
Nbank1_1_n line1 ring1 line1 VSS nmos_lvt nfin=610 l=200n
Nbank1_1_p line1_b ring1 line1_b VDD pmos_lvt nfin=640 l=200n
Nbank1_2_n line2 ring1 line2 VSS nmos_lvt nfin=537 l=200n
Nbank1_2_p line2_b ring1 line2_b VDD pmos_lvt nfin=564 l=200n
Nbank1_3_n line3 ring1 line3 VSS nmos_lvt nfin=473 l=200n
Nbank1_3_p line3_b ring1 line3_b VDD pmos_lvt nfin=497 l=200n
Nbank1_4_n line4 ring1 line4 VSS nmos_lvt nfin=417 l=200n
Nbank1_4_p line4_b ring1 line4_b VDD pmos_lvt nfin=438 l=200n
Nbank1_5_n line5 ring1 line5 VSS nmos_lvt nfin=367 l=200n
Nbank1_5_p line5_b ring1 line5_b VDD pmos_lvt nfin=385 l=200n
Nbank1_6_n line6 ring1 line6 VSS nmos_lvt nfin=324 l=200n
Nbank1_6_p line6_b ring1 line6_b VDD pmos_lvt nfin=340 l=200n
Nbank1_7_n line7 ring1 line7 VSS nmos_lvt nfin=287 l=200n
Nbank1_7_p band3_b ring1 band3_b VDD pmos_lvt nfin=301 l=200n
Nbank1_8_n line8 ring1 line8 VSS nmos_lvt nfin=252 l=200n
Nbank1_8_p line8_b ring1 line8_b VDD pmos_lvt nfin=265 l=200n
Nbank1_9_n line9 ring1 line9 VSS nmos_lvt nfin=221 l=200n
Nbank1_9_p line9_b ring1 line9_b VDD pmos_lvt nfin=232 l=200n
Nbank1_10_n line10 ring1 line10 VSS nmos_lvt nfin=195 l=200n
Nbank1_10_p line10_b ring1 line10_b VDD pmos_lvt nfin=205 l=200n
Nbank1_11_n line11 ring1 line11 VSS nmos_lvt nfin=172 l=200n
Nbank1_11_p line11_b ring1 line11_b VDD pmos_lvt nfin=181 l=200n
Nbank1_12_n line12 ring1 line12 VSS nmos_lvt nfin=152 l=200n
Nbank1_12_p line12_b ring1 line12_b VDD pmos_lvt nfin=160 l=200n
Nbank1_13_n line13 ring1 line13 VSS nmos_lvt nfin=133 l=200n
Nbank1_13_p line13_b ring1 line13_b VDD pmos_lvt nfin=140 l=200n
Nbank1_14_n line14 ring1 line14 VSS nmos_lvt nfin=118 l=200n
Nbank1_14_p line14_b ring1 line14_b VDD pmos_lvt nfin=124 l=200n
Nbank2_0_n line0 ring2 line0 VSS nmos_lvt nfin=694 l=200n
Nbank2_0_p line0_b ring2 line0_b VDD pmos_lvt nfin=729 l=200n
Nbank2_1_n line1 ring2 line1 VSS nmos_lvt nfin=610 l=200n
Nbank2_1_p line1_b ring2 line1_b VDD pmos_lvt nfin=640 l=200n
Nbank2_2_n line2 ring2 line2 VSS nmos_lvt nfin=537 l=200n
Nbank2_2_p line2_b ring2 line2_b VDD pmos_lvt nfin=564 l=200n
Nbank2_3_n line3 ring2 line3 VSS nmos_lvt nfin=473 l=200n
Nbank2_3_p line3_b ring2 line3_b VDD pmos_lvt nfin=497 l=200n
Nbank2_4_n line4 ring2 line4 VSS nmos_lvt nfin=417 l=200n
Nbank2_4_p line4_b ring2 line4_b VDD pmos_lvt nfin=438 l=200n
Nbank2_5_n line5 ring2 line5 VSS nmos_lvt nfin=367 l=200n
Nbank2_5_p line5_b ring2 line5_b VDD pmos_lvt nfin=385 l=200n
Nbank2_6_n line6 ring2 line6 VSS nmos_lvt nfin=324 l=200n
Nbank2_6_p line6_b ring2 line6_b VDD pmos_lvt nfin=340 l=200n
Nbank2_7_n line7 ring2 line7 VSS nmos_lvt nfin=287 l=200n
Nbank2_7_p band3_b ring2 band3_b VDD pmos_lvt nfin=301 l=200n
Nbank2_8_n line8 ring2 line8 VSS nmos_lvt nfin=252 l=200n
Nbank2_8_p line8_b ring2 line8_b VDD pmos_lvt nfin=265 l=200n
Nbank2_9_n line9 ring2 line9 VSS nmos_lvt nfin=221 l=200n
Nbank2_9_p line9_b ring2 line9_b VDD pmos_lvt nfin=232 l=200n
Nbank2_10_n line10 ring2 line10 VSS nmos_lvt nfin=195 l=200n
Nbank2_10_p line10_b ring2 line10_b VDD pmos_lvt nfin=205 l=200n
Nbank2_11_n line11 ring2 line11 VSS nmos_lvt nfin=172 l=200n
Nbank2_11_p line11_b ring2 line11_b VDD pmos_lvt nfin=181 l=200n
Nbank2_12_n line12 ring2 line12 VSS nmos_lvt nfin=152 l=200n
Nbank2_12_p line12_b ring2 line12_b VDD pmos_lvt nfin=160 l=200n
Nbank2_13_n line13 ring2 line13 VSS nmos_lvt nfin=133 l=200n
Nbank2_13_p line13_b ring2 line13_b VDD pmos_lvt nfin=140 l=200n
Nbank2_14_n line14 ring2 line14 VSS nmos_lvt nfin=118 l=200n
Nbank2_14_p line14_b ring2 line14_b VDD pmos_lvt nfin=124 l=200n
Nbank3_0_n line0 ring3 line0 VSS nmos_lvt nfin=694 l=200n
Nbank3_0_p line0_b ring3 line0_b VDD pmos_lvt nfin=729 l=200n
Nbank3_1_n line1 ring3 line1 VSS nmos_lvt nfin=610 l=200n
Nbank3_1_p line1_b ring3 line1_b VDD pmos_lvt nfin=640 l=200n
Nbank3_2_n line2 ring3 line2 VSS nmos_lvt nfin=537 l=200n
Nbank3_2_p line2_b ring3 line2_b VDD pmos_lvt nfin=564 l=200n
Nbank3_3_n line3 ring3 line3 VSS nmos_lvt nfin=473 l=200n
Nbank3_3_p line3_b ring3 line3_b VDD pmos_lvt nfin=497 l=200n
Nbank3_4_n line4 ring3 line4 VSS nmos_lvt nfin=417 l=200n
Nbank3_4_p line4_b ring3 line4_b VDD pmos_lvt nfin=438 l=200n
Nbank3_5_n line5 ring3 line5 VSS nmos_lvt nfin=367 l=200n
Nbank3_5_p line5_b ring3 line5_b VDD pmos_lvt nfin=385 l=200n
Nbank3_6_n line6 ring3 line6 VSS nmos_lvt nfin=324 l=200n
Nbank3_6_p line6_b ring3 line6_b VDD pmos_lvt nfin=340 l=200n
Nbank3_7_n line7 ring3 line7 VSS nmos_lvt nfin=287 l=200n
Nbank3_7_p band3_b ring3 band3_b VDD pmos_lvt nfin=301 l=200n
Nbank3_8_n line8 ring3 line8 VSS nmos_lvt nfin=252 l=200n
Nbank3_8_p line8_b ring3 line8_b VDD pmos_lvt nfin=265 l=200n
Nbank3_9_n line9 ring3 line9 VSS nmos_lvt nfin=221 l=200n
Nbank3_9_p line9_b ring3 line9_b VDD pmos_lvt nfin=232 l=200n
Nbank3_10_n line10 ring3 line10 VSS nmos_lvt nfin=195 l=200n
Nbank3_10_p line10_b ring3 line10_b VDD pmos_lvt nfin=205 l=200n
Nbank3_11_n line11 ring3 line11 VSS nmos_lvt nfin=172 l=200n
Nbank3_11_p line11_b ring3 line11_b VDD pmos_lvt nfin=181 l=200n
Nbank3_12_n line12 ring3 line12 VSS nmos_lvt nfin=152 l=200n
Nbank3_12_p line12_b ring3 line12_b VDD pmos_lvt nfin=160 l=200n
Nbank3_13_n line13 ring3 line13 VSS nmos_lvt nfin=133 l=200n
Nbank3_13_p line13_b ring3 line13_b VDD pmos_lvt nfin=140 l=200n
Nbank3_14_n line14 ring3 line14 VSS nmos_lvt nfin=118 l=200n
Nbank3_14_p line14_b ring3 line14_b VDD pmos_lvt nfin=124 l=200n
Nbank4_0_n line0 ring4 line0 VSS nmos_lvt nfin=694 l=200n
Nbank4_0_p line0_b ring4 line0_b VDD pmos_lvt nfin=729 l=200n
Nbank4_1_n line1 ring4 line1 VSS nmos_lvt nfin=610 l=200n
Nbank4_1_p line1_b ring4 line1_b VDD pmos_lvt nfin=640 l=200n
Nbank4_2_n line2 ring4 line2 VSS nmos_lvt nfin=537 l=200n
Nbank4_2_p line2_b ring4 line2_b VDD pmos_lvt nfin=564 l=200n
Nbank4_3_n line3 ring4 line3 VSS nmos_lvt nfin=473 l=200n
Nbank4_3_p line3_b ring4 line3_b VDD pmos_lvt nfin=497 l=200n
Nbank4_4_n line4 ring4 line4 VSS nmos_lvt nfin=417 l=200n
Nbank4_4_p line4_b ring4 line4_b VDD pmos_lvt nfin=438 l=200n
Nbank4_5_n line5 ring4 line5 VSS nmos_lvt nfin=367 l=200n
Nbank4_5_p line5_b ring4 line5_b VDD pmos_lvt nfin=385 l=200n
Nbank4_6_n line6 ring4 line6 VSS nmos_lvt nfin=324 l=200n
Nbank4_6_p line6_b ring4 line6_b VDD pmos_lvt nfin=340 l=200n
Nbank4_7_n line7 ring4 line7 VSS nmos_lvt nfin=287 l=200n
Nbank4_7_p band3_b ring4 band3_b VDD pmos_lvt nfin=301 l=200n
Nbank4_8_n line8 ring4 line8 VSS nmos_lvt nfin=252 l=200n
Nbank4_8_p line8_b ring4 line8_b VDD pmos_lvt nfin=265 l=200n
Nbank4_9_n line9 ring4 line9 VSS nmos_lvt nfin=221 l=200n
Nbank4_9_p line9_b ring4 line9_b VDD pmos_lvt nfin=232 l=200n
Nbank4_10_n line10 ring4 line10 VSS nmos_lvt nfin=195 l=200n
Nbank4_10_p line10_b ring4 line10_b VDD pmos_lvt nfin=205 l=200n
Nbank4_11_n line11 ring4 line11 VSS nmos_lvt nfin=172 l=200n
Nbank4_11_p line11_b ring4 line11_b VDD pmos_lvt nfin=181 l=200n
Nbank4_12_n line12 ring4 line12 VSS nmos_lvt nfin=152 l=200n
Nbank4_12_p line12_b ring4 line12_b VDD pmos_lvt nfin=160 l=200n
Nbank4_13_n line13 ring4 line13 VSS nmos_lvt nfin=133 l=200n
Nbank4_13_p line13_b ring4 line13_b VDD pmos_lvt nfin=140 l=200n
Nbank4_14_n line14 ring4 line14 VSS nmos_lvt nfin=118 l=200n
Nbank4_14_p line14_b ring4 line14_b VDD pmos_lvt nfin=124 l=200n

* OUTPUT BUFFER
Nck_b_p ck_b ring4 VDD VDD pmos_lvt nfin=4 l=20n $ small tap, barely loads the ring
Nck_b_n ck_b ring4 VSS VSS nmos_lvt nfin=4 l=20n
Nck_p ck ck_b VDD VDD pmos_lvt nfin=8 l=20n $ drives 3 fF
Nck_n ck ck_b VSS VSS nmos_lvt nfin=8 l=20n

* WIRE LOAD
Cw_rail rail VSS {cwire*wires}
Cw_pd_stack pd_stack VSS {cwire*wires}
Cw_ring0 ring0 VSS {cwire*wires}
Cw_ring1 ring1 VSS {cwire*wires}
Cw_ring2 ring2 VSS {cwire*wires}
Cw_ring3 ring3 VSS {cwire*wires}
Cw_ring4 ring4 VSS {cwire*wires}
Cw_fine_tail0_0 fine_tail0_0 VSS {cwire*wires}
Cw_fine_tail0_1 fine_tail0_1 VSS {cwire*wires}
Cw_fine_tail0_2 fine_tail0_2 VSS {cwire*wires}
Cw_fine_tail0_3 fine_tail0_3 VSS {cwire*wires}
Cw_fine_tail0_4 fine_tail0_4 VSS {cwire*wires}
Cw_fine_tail0_5 fine_tail0_5 VSS {cwire*wires}
Cw_fine_tail0_6 fine_tail0_6 VSS {cwire*wires}
Cw_fine_tail0_7 fine_tail0_7 VSS {cwire*wires}
Cw_dith_tail0 dith_tail0 VSS {cwire*wires}
Cw_fine_tail1_0 fine_tail1_0 VSS {cwire*wires}
Cw_fine_tail1_1 fine_tail1_1 VSS {cwire*wires}
Cw_fine_tail1_2 fine_tail1_2 VSS {cwire*wires}
Cw_fine_tail1_3 fine_tail1_3 VSS {cwire*wires}
Cw_fine_tail1_4 fine_tail1_4 VSS {cwire*wires}
Cw_fine_tail1_5 fine_tail1_5 VSS {cwire*wires}
Cw_fine_tail1_6 fine_tail1_6 VSS {cwire*wires}
Cw_fine_tail1_7 fine_tail1_7 VSS {cwire*wires}
Cw_dith_tail1 dith_tail1 VSS {cwire*wires}
Cw_fine_tail2_0 fine_tail2_0 VSS {cwire*wires}
Cw_fine_tail2_1 fine_tail2_1 VSS {cwire*wires}
Cw_fine_tail2_2 fine_tail2_2 VSS {cwire*wires}
Cw_fine_tail2_3 fine_tail2_3 VSS {cwire*wires}
Cw_fine_tail2_4 fine_tail2_4 VSS {cwire*wires}
Cw_fine_tail2_5 fine_tail2_5 VSS {cwire*wires}
Cw_fine_tail2_6 fine_tail2_6 VSS {cwire*wires}
Cw_fine_tail2_7 fine_tail2_7 VSS {cwire*wires}
Cw_dith_tail2 dith_tail2 VSS {cwire*wires}
Cw_fine_tail3_0 fine_tail3_0 VSS {cwire*wires}
Cw_fine_tail3_1 fine_tail3_1 VSS {cwire*wires}
Cw_fine_tail3_2 fine_tail3_2 VSS {cwire*wires}
Cw_fine_tail3_3 fine_tail3_3 VSS {cwire*wires}
Cw_fine_tail3_4 fine_tail3_4 VSS {cwire*wires}
Cw_fine_tail3_5 fine_tail3_5 VSS {cwire*wires}
Cw_fine_tail3_6 fine_tail3_6 VSS {cwire*wires}
Cw_fine_tail3_7 fine_tail3_7 VSS {cwire*wires}
Cw_dith_tail3 dith_tail3 VSS {cwire*wires}
Cw_fine_tail4_0 fine_tail4_0 VSS {cwire*wires}
Cw_fine_tail4_1 fine_tail4_1 VSS {cwire*wires}
Cw_fine_tail4_2 fine_tail4_2 VSS {cwire*wires}
Cw_fine_tail4_3 fine_tail4_3 VSS {cwire*wires}
Cw_fine_tail4_4 fine_tail4_4 VSS {cwire*wires}
Cw_fine_tail4_5 fine_tail4_5 VSS {cwire*wires}
Cw_fine_tail4_6 fine_tail4_6 VSS {cwire*wires}
Cw_fine_tail4_7 fine_tail4_7 VSS {cwire*wires}
Cw_dith_tail4 dith_tail4 VSS {cwire*wires}
Cw_kp_tail0_0 kp_tail0_0 VSS {cwire*wires}
Cw_kp_foot0_0 kp_foot0_0 VSS {cwire*wires}
Cw_kp_tail0_1 kp_tail0_1 VSS {cwire*wires}
Cw_kp_foot0_1 kp_foot0_1 VSS {cwire*wires}
Cw_kp_tail1_0 kp_tail1_0 VSS {cwire*wires}
Cw_kp_foot1_0 kp_foot1_0 VSS {cwire*wires}
Cw_kp_tail1_1 kp_tail1_1 VSS {cwire*wires}
Cw_kp_foot1_1 kp_foot1_1 VSS {cwire*wires}
Cw_kp_tail2_0 kp_tail2_0 VSS {cwire*wires}
Cw_kp_foot2_0 kp_foot2_0 VSS {cwire*wires}
Cw_kp_tail2_1 kp_tail2_1 VSS {cwire*wires}
Cw_kp_foot2_1 kp_foot2_1 VSS {cwire*wires}
Cw_kp_tail3_0 kp_tail3_0 VSS {cwire*wires}
Cw_kp_foot3_0 kp_foot3_0 VSS {cwire*wires}
Cw_kp_tail3_1 kp_tail3_1 VSS {cwire*wires}
Cw_kp_foot3_1 kp_foot3_1 VSS {cwire*wires}
Cw_kp_tail4_0 kp_tail4_0 VSS {cwire*wires}
Cw_kp_foot4_0 kp_foot4_0 VSS {cwire*wires}
Cw_kp_tail4_1 kp_tail4_1 VSS {cwire*wires}
Cw_kp_foot4_1 kp_foot4_1 VSS {cwire*wires}
Cw_band0_b band0_b VSS {cwire*wires}
Cw_band1_b band1_b VSS {cwire*wires}
Cw_band2_b band2_b VSS {cwire*wires}
Cw_band3_b band3_b VSS {cwire*wires}
Cw_pair_ge1_nor_stack pair_ge1_nor_stack VSS {cwire*wires}
Cw_pair_ge3_nand_stack pair_ge3_nand_stack VSS {cwire*wires}
Cw_pair_ge1_b pair_ge1_b VSS {cwire*wires}
Cw_pair_ge1 pair_ge1 VSS {cwire*wires}
Cw_pair_ge3_b pair_ge3_b VSS {cwire*wires}
Cw_pair_ge3 pair_ge3 VSS {cwire*wires}
Cw_triple_ge1_nand_stack triple_ge1_nand_stack VSS {cwire*wires}
Cw_triple_ge5_nor_stack triple_ge5_nor_stack VSS {cwire*wires}
Cw_triple_ge1 triple_ge1 VSS {cwire*wires}
Cw_triple_ge5 triple_ge5 VSS {cwire*wires}
Cw_triple_ge2_nand_stack triple_ge2_nand_stack VSS {cwire*wires}
Cw_triple_ge6_nor_stack triple_ge6_nor_stack VSS {cwire*wires}
Cw_triple_ge2 triple_ge2 VSS {cwire*wires}
Cw_triple_ge6 triple_ge6 VSS {cwire*wires}
Cw_triple_ge3_nand_stack triple_ge3_nand_stack VSS {cwire*wires}
Cw_triple_ge7_nor_stack triple_ge7_nor_stack VSS {cwire*wires}
Cw_triple_ge3 triple_ge3 VSS {cwire*wires}
Cw_triple_ge7 triple_ge7 VSS {cwire*wires}
Cw_line0_b_nor_stack line0_b_nor_stack VSS {cwire*wires}
Cw_line0_b line0_b VSS {cwire*wires}
Cw_line0 line0 VSS {cwire*wires}
Cw_line1_b_nor_stack line1_b_nor_stack VSS {cwire*wires}
Cw_line1_b line1_b VSS {cwire*wires}
Cw_line1 line1 VSS {cwire*wires}
Cw_line2_b_nor_stack line2_b_nor_stack VSS {cwire*wires}
Cw_line2_b line2_b VSS {cwire*wires}
Cw_line2 line2 VSS {cwire*wires}
Cw_line3_b_nor_stack line3_b_nor_stack VSS {cwire*wires}
Cw_line3_b line3_b VSS {cwire*wires}
Cw_line3 line3 VSS {cwire*wires}
Cw_line4_b_nor_stack line4_b_nor_stack VSS {cwire*wires}
Cw_line4_b line4_b VSS {cwire*wires}
Cw_line4 line4 VSS {cwire*wires}
Cw_line5_b_nor_stack line5_b_nor_stack VSS {cwire*wires}
Cw_line5_b line5_b VSS {cwire*wires}
Cw_line5 line5 VSS {cwire*wires}
Cw_line6_b_nor_stack line6_b_nor_stack VSS {cwire*wires}
Cw_line6_b line6_b VSS {cwire*wires}
Cw_line6 line6 VSS {cwire*wires}
Cw_line7 line7 VSS {cwire*wires}
Cw_line8_nor_stack line8_nor_stack VSS {cwire*wires}
Cw_line8_b line8_b VSS {cwire*wires}
Cw_line8 line8 VSS {cwire*wires}
Cw_line9_nor_stack line9_nor_stack VSS {cwire*wires}
Cw_line9_b line9_b VSS {cwire*wires}
Cw_line9 line9 VSS {cwire*wires}
Cw_line10_nor_stack line10_nor_stack VSS {cwire*wires}
Cw_line10_b line10_b VSS {cwire*wires}
Cw_line10 line10 VSS {cwire*wires}
Cw_line11_nor_stack line11_nor_stack VSS {cwire*wires}
Cw_line11_b line11_b VSS {cwire*wires}
Cw_line11 line11 VSS {cwire*wires}
Cw_line12_nor_stack line12_nor_stack VSS {cwire*wires}
Cw_line12_b line12_b VSS {cwire*wires}
Cw_line12 line12 VSS {cwire*wires}
Cw_line13_nor_stack line13_nor_stack VSS {cwire*wires}
Cw_line13_b line13_b VSS {cwire*wires}
Cw_line13 line13 VSS {cwire*wires}
Cw_line14_nor_stack line14_nor_stack VSS {cwire*wires}
Cw_line14_b line14_b VSS {cwire*wires}
Cw_line14 line14 VSS {cwire*wires}
Cw_ck_b ck_b VSS {cwire*wires}
.ends
