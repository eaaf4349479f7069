.subckt cel_dco_stage VDD VSS top in out fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dith kp0 kp1 pbb
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14
+ line0_b line1_b line2_b line3_b line4_b line5_b line6_b line7_b line8_b line9_b line10_b line11_b line12_b line13_b line14_b
+ params: pull_up=1200

* DRIVER
Npull_up out in top VDD pmos_lvt nfin={pull_up} l=40n $ strong, because fine speeds only the fall
Npull_down out in VSS VSS nmos_lvt nfin=555 l=40n $ sets the fine range near 13 % of f

* FINE SLICE
* Pull-down only. The enable sits at the foot so a disabled driver adds no switched load to out.
Nfine_data0 out in fine_tail0 VSS nmos_lvt nfin=1 l=40n $ unit: two-stack of single fins at the driver length, tracks the main pull-down
Nfine_enable0 fine_tail0 fine0 VSS VSS nmos_lvt nfin=1 l=40n
Nfine_data1 out in fine_tail1 VSS nmos_lvt nfin=2 l=40n
Nfine_enable1 fine_tail1 fine1 VSS VSS nmos_lvt nfin=2 l=40n
Nfine_data2 out in fine_tail2 VSS nmos_lvt nfin=4 l=40n
Nfine_enable2 fine_tail2 fine2 VSS VSS nmos_lvt nfin=4 l=40n
Nfine_data3 out in fine_tail3 VSS nmos_lvt nfin=8 l=40n
Nfine_enable3 fine_tail3 fine3 VSS VSS nmos_lvt nfin=8 l=40n
Nfine_data4 out in fine_tail4 VSS nmos_lvt nfin=16 l=40n
Nfine_enable4 fine_tail4 fine4 VSS VSS nmos_lvt nfin=16 l=40n
Nfine_data5 out in fine_tail5 VSS nmos_lvt nfin=32 l=40n
Nfine_enable5 fine_tail5 fine5 VSS VSS nmos_lvt nfin=32 l=40n
Nfine_data6 out in fine_tail6 VSS nmos_lvt nfin=64 l=40n
Nfine_enable6 fine_tail6 fine6 VSS VSS nmos_lvt nfin=64 l=40n
Nfine_data7 out in fine_tail7 VSS nmos_lvt nfin=128 l=40n
Nfine_enable7 fine_tail7 fine7 VSS VSS nmos_lvt nfin=128 l=40n

* DITHER SLICE
Ndith_data out in dith_tail VSS nmos_lvt nfin=1 l=40n $ one fine unit
Ndith_enable dith_tail dith VSS VSS nmos_lvt nfin=1 l=40n

* KP SLICE
* A unit also pulls with pbb low, as its tail and foot take charge from out each cycle, so the
* proportional step is the pull with pbb high less the pull with pbb low (dco.kp_weights).
Nkp_data0 out in kp_tail0 VSS nmos_lvt nfin=1 l=40n $ short data device, so pbb switches little gate load on the ring
Nkp_enable0 kp_tail0 kp0 kp_foot0 VSS nmos_lvt nfin=1 l=60n $ 60 nm feet: a step of 0.53 / 0.47 / 0.55 LSB a unit at tt / ss / ff (100 nm: 0.38 / 0.29 / 0.42)
Nkp_pbb0 kp_foot0 pbb VSS VSS nmos_lvt nfin=1 l=60n
Nkp_data1 out in kp_tail1 VSS nmos_lvt nfin=2 l=40n
Nkp_enable1 kp_tail1 kp1 kp_foot1 VSS nmos_lvt nfin=2 l=60n
Nkp_pbb1 kp_foot1 pbb VSS VSS nmos_lvt nfin=2 l=60n

* BANK SLICE
* Each element is an NMOS capacitor, which loads the upper half of the swing, beside a PMOS capacitor
* for the lower half, so the fine range stays flat over the bands. Element k is on for band <= k.
* Each band is near 1.08 times faster than the one below, and the elements are tapered so that a
* band step is near 150 fine LSBs at fine 15 and 165 at fine 240. At ff the upper steps are up to 10 %
* larger, because there the bank weighs more against the fixed node load.
* The trim pair is always on. It sets the top of the range and, being MOS like the bank, makes the
* fixed node load follow the bank over the corners, so the band step in LSBs barely moves with corner.
Ntrim_n VSS out VSS VSS nmos_lvt nfin=640 l=200n $ sets the top of the range
Ntrim_p VDD out VDD VDD pmos_lvt nfin=672 l=200n
Nbank0_n line0 out line0 VSS nmos_lvt nfin=354 l=200n $ long gates keep the off-state overlap near 5 % of the on value
Nbank0_p line0_b out line0_b VDD pmos_lvt nfin=372 l=200n $ PMOS a little wider to match the NMOS charge
Nbank1_n line1 out line1 VSS nmos_lvt nfin=331 l=200n
Nbank1_p line1_b out line1_b VDD pmos_lvt nfin=348 l=200n
Nbank2_n line2 out line2 VSS nmos_lvt nfin=307 l=200n
Nbank2_p line2_b out line2_b VDD pmos_lvt nfin=322 l=200n
Nbank3_n line3 out line3 VSS nmos_lvt nfin=285 l=200n
Nbank3_p line3_b out line3_b VDD pmos_lvt nfin=299 l=200n
Nbank4_n line4 out line4 VSS nmos_lvt nfin=264 l=200n
Nbank4_p line4_b out line4_b VDD pmos_lvt nfin=277 l=200n
Nbank5_n line5 out line5 VSS nmos_lvt nfin=245 l=200n
Nbank5_p line5_b out line5_b VDD pmos_lvt nfin=257 l=200n
Nbank6_n line6 out line6 VSS nmos_lvt nfin=227 l=200n
Nbank6_p line6_b out line6_b VDD pmos_lvt nfin=238 l=200n
Nbank7_n line7 out line7 VSS nmos_lvt nfin=211 l=200n
Nbank7_p line7_b out line7_b VDD pmos_lvt nfin=222 l=200n
Nbank8_n line8 out line8 VSS nmos_lvt nfin=195 l=200n
Nbank8_p line8_b out line8_b VDD pmos_lvt nfin=205 l=200n
Nbank9_n line9 out line9 VSS nmos_lvt nfin=180 l=200n
Nbank9_p line9_b out line9_b VDD pmos_lvt nfin=189 l=200n
Nbank10_n line10 out line10 VSS nmos_lvt nfin=167 l=200n
Nbank10_p line10_b out line10_b VDD pmos_lvt nfin=175 l=200n
Nbank11_n line11 out line11 VSS nmos_lvt nfin=154 l=200n
Nbank11_p line11_b out line11_b VDD pmos_lvt nfin=162 l=200n
Nbank12_n line12 out line12 VSS nmos_lvt nfin=143 l=200n
Nbank12_p line12_b out line12_b VDD pmos_lvt nfin=150 l=200n
Nbank13_n line13 out line13 VSS nmos_lvt nfin=132 l=200n
Nbank13_p line13_b out line13_b VDD pmos_lvt nfin=139 l=200n
Nbank14_n line14 out line14 VSS nmos_lvt nfin=122 l=200n
Nbank14_p line14_b out line14_b VDD pmos_lvt nfin=128 l=200n

* WIRE LOAD
Cw_out out VSS {cwire*wires*cap_scale}
Cw_fine_tail0 fine_tail0 VSS {cwire*wires*cap_scale}
Cw_fine_tail1 fine_tail1 VSS {cwire*wires*cap_scale}
Cw_fine_tail2 fine_tail2 VSS {cwire*wires*cap_scale}
Cw_fine_tail3 fine_tail3 VSS {cwire*wires*cap_scale}
Cw_fine_tail4 fine_tail4 VSS {cwire*wires*cap_scale}
Cw_fine_tail5 fine_tail5 VSS {cwire*wires*cap_scale}
Cw_fine_tail6 fine_tail6 VSS {cwire*wires*cap_scale}
Cw_fine_tail7 fine_tail7 VSS {cwire*wires*cap_scale}
Cw_dith_tail dith_tail VSS {cwire*wires*cap_scale}
Cw_kp_tail0 kp_tail0 VSS {cwire*wires*cap_scale}
Cw_kp_foot0 kp_foot0 VSS {cwire*wires*cap_scale}
Cw_kp_tail1 kp_tail1 VSS {cwire*wires*cap_scale}
Cw_kp_foot1 kp_foot1 VSS {cwire*wires*cap_scale}
.ends cel_dco_stage

.subckt cel_dco VDD VSS vbp pd band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dith kp0 kp1 pbb ck

* SUPPLY HEADER
Nheader rail vbp VDD VDD pmos_lvt nfin=6000 l=20n $ wide so that vbp 0.2 V starves only lightly

* RING
* Stage 0 is a NOR with pd, so pd high parks the ring in a static state with no current. Its
* pull-up is doubled to match the series pair.
Nstop_p pd_stack pd rail VDD pmos_lvt nfin=2400 l=40n $ twice the stage pull-up, series pair
Nstop_n ring0 pd VSS VSS nmos_lvt nfin=4 l=20n
Xstage0 VDD VSS pd_stack ring4 ring0 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dith kp0 kp1 pbb
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14
+ line0_b line1_b line2_b line3_b line4_b line5_b line6_b band3_b line8_b line9_b line10_b line11_b line12_b line13_b line14_b cel_dco_stage pull_up=2400
Xstage1 VDD VSS rail ring0 ring1 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dith kp0 kp1 pbb
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14
+ line0_b line1_b line2_b line3_b line4_b line5_b line6_b band3_b line8_b line9_b line10_b line11_b line12_b line13_b line14_b cel_dco_stage
Xstage2 VDD VSS rail ring1 ring2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dith kp0 kp1 pbb
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14
+ line0_b line1_b line2_b line3_b line4_b line5_b line6_b band3_b line8_b line9_b line10_b line11_b line12_b line13_b line14_b cel_dco_stage
Xstage3 VDD VSS rail ring2 ring3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dith kp0 kp1 pbb
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14
+ line0_b line1_b line2_b line3_b line4_b line5_b line6_b band3_b line8_b line9_b line10_b line11_b line12_b line13_b line14_b cel_dco_stage
Xstage4 VDD VSS rail ring3 ring4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 dith kp0 kp1 pbb
+ line0 line1 line2 line3 line4 line5 line6 line7 line8 line9 line10 line11 line12 line13 line14
+ line0_b line1_b line2_b line3_b line4_b line5_b line6_b band3_b line8_b line9_b line10_b line11_b line12_b line13_b line14_b cel_dco_stage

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


* OUTPUT BUFFER
Nck_b_p ck_b ring4 VDD VDD pmos_lvt nfin=4 l=20n $ small tap, barely loads the ring
Nck_b_n ck_b ring4 VSS VSS nmos_lvt nfin=4 l=20n
Nck_p ck ck_b VDD VDD pmos_lvt nfin=8 l=20n $ drives 3 fF
Nck_n ck ck_b VSS VSS nmos_lvt nfin=8 l=20n

* WIRE LOAD
Cw_rail rail VSS {cwire*wires*cap_scale}
Cw_pd_stack pd_stack VSS {cwire*wires*cap_scale}
Cw_band0_b band0_b VSS {cwire*wires*cap_scale}
Cw_band1_b band1_b VSS {cwire*wires*cap_scale}
Cw_band2_b band2_b VSS {cwire*wires*cap_scale}
Cw_band3_b band3_b VSS {cwire*wires*cap_scale}
Cw_pair_ge1_nor_stack pair_ge1_nor_stack VSS {cwire*wires*cap_scale}
Cw_pair_ge3_nand_stack pair_ge3_nand_stack VSS {cwire*wires*cap_scale}
Cw_pair_ge1_b pair_ge1_b VSS {cwire*wires*cap_scale}
Cw_pair_ge1 pair_ge1 VSS {cwire*wires*cap_scale}
Cw_pair_ge3_b pair_ge3_b VSS {cwire*wires*cap_scale}
Cw_pair_ge3 pair_ge3 VSS {cwire*wires*cap_scale}
Cw_triple_ge1_nand_stack triple_ge1_nand_stack VSS {cwire*wires*cap_scale}
Cw_triple_ge5_nor_stack triple_ge5_nor_stack VSS {cwire*wires*cap_scale}
Cw_triple_ge1 triple_ge1 VSS {cwire*wires*cap_scale}
Cw_triple_ge5 triple_ge5 VSS {cwire*wires*cap_scale}
Cw_triple_ge2_nand_stack triple_ge2_nand_stack VSS {cwire*wires*cap_scale}
Cw_triple_ge6_nor_stack triple_ge6_nor_stack VSS {cwire*wires*cap_scale}
Cw_triple_ge2 triple_ge2 VSS {cwire*wires*cap_scale}
Cw_triple_ge6 triple_ge6 VSS {cwire*wires*cap_scale}
Cw_triple_ge3_nand_stack triple_ge3_nand_stack VSS {cwire*wires*cap_scale}
Cw_triple_ge7_nor_stack triple_ge7_nor_stack VSS {cwire*wires*cap_scale}
Cw_triple_ge3 triple_ge3 VSS {cwire*wires*cap_scale}
Cw_triple_ge7 triple_ge7 VSS {cwire*wires*cap_scale}
Cw_line0_b_nor_stack line0_b_nor_stack VSS {cwire*wires*cap_scale}
Cw_line0_b line0_b VSS {cwire*wires*cap_scale}
Cw_line0 line0 VSS {cwire*wires*cap_scale}
Cw_line1_b_nor_stack line1_b_nor_stack VSS {cwire*wires*cap_scale}
Cw_line1_b line1_b VSS {cwire*wires*cap_scale}
Cw_line1 line1 VSS {cwire*wires*cap_scale}
Cw_line2_b_nor_stack line2_b_nor_stack VSS {cwire*wires*cap_scale}
Cw_line2_b line2_b VSS {cwire*wires*cap_scale}
Cw_line2 line2 VSS {cwire*wires*cap_scale}
Cw_line3_b_nor_stack line3_b_nor_stack VSS {cwire*wires*cap_scale}
Cw_line3_b line3_b VSS {cwire*wires*cap_scale}
Cw_line3 line3 VSS {cwire*wires*cap_scale}
Cw_line4_b_nor_stack line4_b_nor_stack VSS {cwire*wires*cap_scale}
Cw_line4_b line4_b VSS {cwire*wires*cap_scale}
Cw_line4 line4 VSS {cwire*wires*cap_scale}
Cw_line5_b_nor_stack line5_b_nor_stack VSS {cwire*wires*cap_scale}
Cw_line5_b line5_b VSS {cwire*wires*cap_scale}
Cw_line5 line5 VSS {cwire*wires*cap_scale}
Cw_line6_b_nor_stack line6_b_nor_stack VSS {cwire*wires*cap_scale}
Cw_line6_b line6_b VSS {cwire*wires*cap_scale}
Cw_line6 line6 VSS {cwire*wires*cap_scale}
Cw_line7 line7 VSS {cwire*wires*cap_scale}
Cw_line8_nor_stack line8_nor_stack VSS {cwire*wires*cap_scale}
Cw_line8_b line8_b VSS {cwire*wires*cap_scale}
Cw_line8 line8 VSS {cwire*wires*cap_scale}
Cw_line9_nor_stack line9_nor_stack VSS {cwire*wires*cap_scale}
Cw_line9_b line9_b VSS {cwire*wires*cap_scale}
Cw_line9 line9 VSS {cwire*wires*cap_scale}
Cw_line10_nor_stack line10_nor_stack VSS {cwire*wires*cap_scale}
Cw_line10_b line10_b VSS {cwire*wires*cap_scale}
Cw_line10 line10 VSS {cwire*wires*cap_scale}
Cw_line11_nor_stack line11_nor_stack VSS {cwire*wires*cap_scale}
Cw_line11_b line11_b VSS {cwire*wires*cap_scale}
Cw_line11 line11 VSS {cwire*wires*cap_scale}
Cw_line12_nor_stack line12_nor_stack VSS {cwire*wires*cap_scale}
Cw_line12_b line12_b VSS {cwire*wires*cap_scale}
Cw_line12 line12 VSS {cwire*wires*cap_scale}
Cw_line13_nor_stack line13_nor_stack VSS {cwire*wires*cap_scale}
Cw_line13_b line13_b VSS {cwire*wires*cap_scale}
Cw_line13 line13 VSS {cwire*wires*cap_scale}
Cw_line14_nor_stack line14_nor_stack VSS {cwire*wires*cap_scale}
Cw_line14_b line14_b VSS {cwire*wires*cap_scale}
Cw_line14 line14 VSS {cwire*wires*cap_scale}
.ends cel_dco
