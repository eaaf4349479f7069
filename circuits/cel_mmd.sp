.subckt cel_mmd VDD VSS ck n0 n1 n2 n3 n4 fb
* n3 is implied by n4 over N = 8..16 and is not used

* CELL 1, CLOCKED BY CK
* Each x node has a weak keeper. Without it, the pull-up stack charging up while the
* clock is high couples into x and partly discharges y, which corrupted cell 2 at tt.
Ndiv1_xq div1_xs1 div1 VDD VDD pmos_lvt nfin=2 l=20n
Ndiv1_xm div1_xs2 mod1 div1_xs1 VDD pmos_lvt nfin=2 l=20n
Ndiv1_xb div1_xs2 n0 div1_xs1 VDD pmos_lvt nfin=2 l=20n
Ndiv1_xc div1_x ck div1_xs2 VDD pmos_lvt nfin=2 l=20n
Ndiv1_xnq div1_x div1 VSS VSS nmos_lvt nfin=2 l=20n
Ndiv1_xnm div1_x mod1 div1_xs3 VSS nmos_lvt nfin=2 l=20n  $ swallow one clock when mod and bit
Ndiv1_xnb div1_xs3 n0 VSS VSS nmos_lvt nfin=2 l=20n
Ndiv1_keep div1_x div1_y div1_ys VSS nmos_lvt nfin=1 l=80n  $ holds x low through the clocked foot while the clock is high
Ndiv1_yp div1_y ck VDD VDD pmos_lvt nfin=2 l=20n
Ndiv1_yn div1_y div1_x div1_ys VSS nmos_lvt nfin=2 l=20n
Ndiv1_yc div1_ys ck VSS VSS nmos_lvt nfin=2 l=20n
Ndiv1_qp div1 div1_y VDD VDD pmos_lvt nfin=2 l=20n
Ndiv1_qc div1 ck div1_qs VSS nmos_lvt nfin=2 l=20n
Ndiv1_qn div1_qs div1_y VSS VSS nmos_lvt nfin=2 l=20n
Nlast1_xp last1_xs div1 VDD VDD pmos_lvt nfin=2 l=20n
Nlast1_xc last1_x ck last1_xs VDD pmos_lvt nfin=2 l=20n  $ clock next to x against charge sharing
Nlast1_xn last1_x div1 VSS VSS nmos_lvt nfin=2 l=20n
Nlast1_keep last1_x last1_y last1_ys VSS nmos_lvt nfin=1 l=80n
Nlast1_yp last1_y ck VDD VDD pmos_lvt nfin=2 l=20n
Nlast1_yn last1_y last1_x last1_ys VSS nmos_lvt nfin=2 l=20n
Nlast1_yc last1_ys ck VSS VSS nmos_lvt nfin=2 l=20n
Nlast1_qp last1_n last1_y VDD VDD pmos_lvt nfin=1 l=20n
Nlast1_qc last1_n ck last1_qs VSS nmos_lvt nfin=1 l=20n
Nlast1_qn last1_qs last1_y VSS VSS nmos_lvt nfin=1 l=20n
Nmod1_p1 mod1_s1 mod2_n VDD VDD pmos_lvt nfin=1 l=20n
Nmod1_p2 mod1_s2 div1 mod1_s1 VDD pmos_lvt nfin=1 l=20n
Nmod1_p3 mod1 last1_n mod1_s2 VDD pmos_lvt nfin=1 l=20n
Nmod1_n1 mod1 mod2_n VSS VSS nmos_lvt nfin=1 l=20n
Nmod1_n2 mod1 div1 VSS VSS nmos_lvt nfin=1 l=20n
Nmod1_n3 mod1 last1_n VSS VSS nmos_lvt nfin=1 l=20n
Nmod1_ip mod1_n mod1 VDD VDD pmos_lvt nfin=1 l=20n
Nmod1_in mod1_n mod1 VSS VSS nmos_lvt nfin=1 l=20n

* CELL 2, CLOCKED BY DIV1
Ndiv2_xq div2_xs1 div2 VDD VDD pmos_lvt nfin=1 l=20n
Ndiv2_xm div2_xs2 mod2 div2_xs1 VDD pmos_lvt nfin=1 l=20n
Ndiv2_xb div2_xs2 bit2 div2_xs1 VDD pmos_lvt nfin=1 l=20n
Ndiv2_xc div2_x div1 div2_xs2 VDD pmos_lvt nfin=1 l=20n
Ndiv2_xnq div2_x div2 VSS VSS nmos_lvt nfin=1 l=20n
Ndiv2_xnm div2_x mod2 div2_xs3 VSS nmos_lvt nfin=1 l=20n
Ndiv2_xnb div2_xs3 bit2 VSS VSS nmos_lvt nfin=1 l=20n
Ndiv2_keep div2_x div2_y div2_ys VSS nmos_lvt nfin=1 l=80n
Ndiv2_yp div2_y div1 VDD VDD pmos_lvt nfin=1 l=20n
Ndiv2_yn div2_y div2_x div2_ys VSS nmos_lvt nfin=1 l=20n
Ndiv2_yc div2_ys div1 VSS VSS nmos_lvt nfin=1 l=20n
Ndiv2_qp div2 div2_y VDD VDD pmos_lvt nfin=1 l=20n
Ndiv2_qc div2 div1 div2_qs VSS nmos_lvt nfin=1 l=20n
Ndiv2_qn div2_qs div2_y VSS VSS nmos_lvt nfin=1 l=20n
Nlast2_xp last2_xs div2 VDD VDD pmos_lvt nfin=1 l=20n
Nlast2_xc last2_x div1 last2_xs VDD pmos_lvt nfin=1 l=20n
Nlast2_xn last2_x div2 VSS VSS nmos_lvt nfin=1 l=20n
Nlast2_keep last2_x last2_y last2_ys VSS nmos_lvt nfin=1 l=80n
Nlast2_yp last2_y div1 VDD VDD pmos_lvt nfin=1 l=20n
Nlast2_yn last2_y last2_x last2_ys VSS nmos_lvt nfin=1 l=20n
Nlast2_yc last2_ys div1 VSS VSS nmos_lvt nfin=1 l=20n
Nlast2_qp last2_n last2_y VDD VDD pmos_lvt nfin=1 l=20n
Nlast2_qc last2_n div1 last2_qs VSS nmos_lvt nfin=1 l=20n
Nlast2_qn last2_qs last2_y VSS VSS nmos_lvt nfin=1 l=20n
Nmod2_p1 mod2_s1 mod3_n VDD VDD pmos_lvt nfin=1 l=20n
Nmod2_p2 mod2_s2 div2 mod2_s1 VDD pmos_lvt nfin=1 l=20n
Nmod2_p3 mod2 last2_n mod2_s2 VDD pmos_lvt nfin=1 l=20n
Nmod2_n1 mod2 mod3_n VSS VSS nmos_lvt nfin=1 l=20n
Nmod2_n2 mod2 div2 VSS VSS nmos_lvt nfin=1 l=20n
Nmod2_n3 mod2 last2_n VSS VSS nmos_lvt nfin=1 l=20n
Nmod2_ip mod2_n mod2 VDD VDD pmos_lvt nfin=1 l=20n
Nmod2_in mod2_n mod2 VSS VSS nmos_lvt nfin=1 l=20n

* CELL 3, CLOCKED BY DIV2
Ndiv3_xq div3_xs1 div3 VDD VDD pmos_lvt nfin=1 l=20n
Ndiv3_xm div3_xs2 mod3 div3_xs1 VDD pmos_lvt nfin=1 l=20n
Ndiv3_xb div3_xs2 bit3 div3_xs1 VDD pmos_lvt nfin=1 l=20n
Ndiv3_xc div3_x div2 div3_xs2 VDD pmos_lvt nfin=1 l=20n
Ndiv3_xnq div3_x div3 VSS VSS nmos_lvt nfin=1 l=20n
Ndiv3_xnm div3_x mod3 div3_xs3 VSS nmos_lvt nfin=1 l=20n
Ndiv3_xnb div3_xs3 bit3 VSS VSS nmos_lvt nfin=1 l=20n
Ndiv3_keep div3_x div3_y div3_ys VSS nmos_lvt nfin=1 l=80n
Ndiv3_yp div3_y div2 VDD VDD pmos_lvt nfin=1 l=20n
Ndiv3_yn div3_y div3_x div3_ys VSS nmos_lvt nfin=1 l=20n
Ndiv3_yc div3_ys div2 VSS VSS nmos_lvt nfin=1 l=20n
Ndiv3_qp div3 div3_y VDD VDD pmos_lvt nfin=1 l=20n
Ndiv3_qc div3 div2 div3_qs VSS nmos_lvt nfin=1 l=20n
Ndiv3_qn div3_qs div3_y VSS VSS nmos_lvt nfin=1 l=20n
Nlast3_xp last3_xs div3 VDD VDD pmos_lvt nfin=1 l=20n
Nlast3_xc last3_x div2 last3_xs VDD pmos_lvt nfin=1 l=20n
Nlast3_xn last3_x div3 VSS VSS nmos_lvt nfin=1 l=20n
Nlast3_keep last3_x last3_y last3_ys VSS nmos_lvt nfin=1 l=80n
Nlast3_yp last3_y div2 VDD VDD pmos_lvt nfin=1 l=20n
Nlast3_yn last3_y last3_x last3_ys VSS nmos_lvt nfin=1 l=20n
Nlast3_yc last3_ys div2 VSS VSS nmos_lvt nfin=1 l=20n
Nlast3_qp last3_n last3_y VDD VDD pmos_lvt nfin=1 l=20n
Nlast3_qc last3_n div2 last3_qs VSS nmos_lvt nfin=1 l=20n
Nlast3_qn last3_qs last3_y VSS VSS nmos_lvt nfin=1 l=20n
Nmod3_p1 mod3_s1 div3 VDD VDD pmos_lvt nfin=1 l=20n
Nmod3_p2 mod3_s2 last3_n mod3_s1 VDD pmos_lvt nfin=1 l=20n
Nmod3_p3 mod3 extend mod3_s2 VDD pmos_lvt nfin=1 l=20n
Nmod3_p4 mod3 div4 mod3_s2 VDD pmos_lvt nfin=1 l=20n
Nmod3_n1 mod3 div3 VSS VSS nmos_lvt nfin=1 l=20n
Nmod3_n2 mod3 last3_n VSS VSS nmos_lvt nfin=1 l=20n
Nmod3_n3 mod3 extend mod3_s3 VSS nmos_lvt nfin=1 l=20n  $ cell 4 masks every other window
Nmod3_n4 mod3_s3 div4 VSS VSS nmos_lvt nfin=1 l=20n
Nmod3_ip mod3_n mod3 VDD VDD pmos_lvt nfin=1 l=20n
Nmod3_in mod3_n mod3 VSS VSS nmos_lvt nfin=1 l=20n

* CELL 4 FOR N = 16, HELD AT 0 OTHERWISE
Ndiv4_xq div4_xs1 div4 VDD VDD pmos_lvt nfin=1 l=20n
Ndiv4_xe div4_xs2 extend_n div4_xs1 VDD pmos_lvt nfin=1 l=20n
Ndiv4_xc div4_x div3 div4_xs2 VDD pmos_lvt nfin=1 l=20n
Ndiv4_xnq div4_x div4 VSS VSS nmos_lvt nfin=1 l=20n
Ndiv4_xne div4_x extend_n VSS VSS nmos_lvt nfin=1 l=20n
Ndiv4_keep div4_x div4_y div4_ys VSS nmos_lvt nfin=1 l=80n
Ndiv4_yp div4_y div3 VDD VDD pmos_lvt nfin=1 l=20n
Ndiv4_yn div4_y div4_x div4_ys VSS nmos_lvt nfin=1 l=20n
Ndiv4_yc div4_ys div3 VSS VSS nmos_lvt nfin=1 l=20n
Ndiv4_qp div4 div4_y VDD VDD pmos_lvt nfin=1 l=20n
Ndiv4_qc div4 div3 div4_qs VSS nmos_lvt nfin=1 l=20n
Ndiv4_qn div4_qs div4_y VSS VSS nmos_lvt nfin=1 l=20n

* MODULUS LATCHES
* Open while mod1 is high, in the ck period before a cycle starts and N-2 periods after the
* last fb edge, so every bit that steers the cycle is taken at once. n0 is used only at
* the edge that closes them and needs no latch.
Nbit2_tn bit2 mod1 n1 VSS nmos_lvt nfin=1 l=20n
Nbit2_tp bit2 mod1_n n1 VDD pmos_lvt nfin=1 l=20n
Nbit2_ip bit2_n bit2 VDD VDD pmos_lvt nfin=1 l=20n
Nbit2_in bit2_n bit2 VSS VSS nmos_lvt nfin=1 l=20n
Nbit2_kp bit2 bit2_n VDD VDD pmos_lvt nfin=1 l=60n  $ weak keeper
Nbit2_kn bit2 bit2_n VSS VSS nmos_lvt nfin=1 l=60n
Nbit3_tn bit3 mod1 n2 VSS nmos_lvt nfin=1 l=20n
Nbit3_tp bit3 mod1_n n2 VDD pmos_lvt nfin=1 l=20n
Nbit3_ip bit3_n bit3 VDD VDD pmos_lvt nfin=1 l=20n
Nbit3_in bit3_n bit3 VSS VSS nmos_lvt nfin=1 l=20n
Nbit3_kp bit3 bit3_n VDD VDD pmos_lvt nfin=1 l=60n  $ weak keeper
Nbit3_kn bit3 bit3_n VSS VSS nmos_lvt nfin=1 l=60n
Nextend_tn extend mod1 n4 VSS nmos_lvt nfin=1 l=20n
Nextend_tp extend mod1_n n4 VDD pmos_lvt nfin=1 l=20n
Nextend_ip extend_n extend VDD VDD pmos_lvt nfin=1 l=20n
Nextend_in extend_n extend VSS VSS nmos_lvt nfin=1 l=20n
Nextend_kp extend extend_n VDD VDD pmos_lvt nfin=1 l=60n  $ weak keeper
Nextend_kn extend extend_n VSS VSS nmos_lvt nfin=1 l=60n

* OUTPUT RETIMING
* fb is mod1 delayed by two ck edges and stretched to two periods, so it rises one ck
* period after the latches close.
Nmark_xp mark_xs mod1_n VDD VDD pmos_lvt nfin=2 l=20n
Nmark_xc mark_x ck mark_xs VDD pmos_lvt nfin=2 l=20n
Nmark_xn mark_x mod1_n VSS VSS nmos_lvt nfin=2 l=20n
Nmark_keep mark_x mark_y mark_ys VSS nmos_lvt nfin=1 l=80n
Nmark_yp mark_y ck VDD VDD pmos_lvt nfin=2 l=20n
Nmark_yn mark_y mark_x mark_ys VSS nmos_lvt nfin=2 l=20n
Nmark_yc mark_ys ck VSS VSS nmos_lvt nfin=2 l=20n
Nmark_qp mark mark_y VDD VDD pmos_lvt nfin=1 l=20n
Nmark_qc mark ck mark_qs VSS nmos_lvt nfin=1 l=20n
Nmark_qn mark_qs mark_y VSS VSS nmos_lvt nfin=1 l=20n
Nstretch_xm stretch_xs1 mod1 VDD VDD pmos_lvt nfin=2 l=20n
Nstretch_xk stretch_xs2 mark stretch_xs1 VDD pmos_lvt nfin=2 l=20n
Nstretch_xc stretch_x ck stretch_xs2 VDD pmos_lvt nfin=2 l=20n
Nstretch_xnm stretch_x mod1 VSS VSS nmos_lvt nfin=2 l=20n
Nstretch_xnk stretch_x mark VSS VSS nmos_lvt nfin=2 l=20n
Nstretch_keep stretch_x stretch_y stretch_ys VSS nmos_lvt nfin=1 l=80n
Nstretch_yp stretch_y ck VDD VDD pmos_lvt nfin=2 l=20n
Nstretch_yn stretch_y stretch_x stretch_ys VSS nmos_lvt nfin=2 l=20n
Nstretch_yc stretch_ys ck VSS VSS nmos_lvt nfin=2 l=20n
Nstretch_qp stretch_n stretch_y VDD VDD pmos_lvt nfin=1 l=20n
Nstretch_qc stretch_n ck stretch_qs VSS nmos_lvt nfin=1 l=20n
Nstretch_qn stretch_qs stretch_y VSS VSS nmos_lvt nfin=1 l=20n
Nfb_xp fb_xs stretch_n VDD VDD pmos_lvt nfin=2 l=20n
Nfb_xc fb_x ck fb_xs VDD pmos_lvt nfin=2 l=20n
Nfb_xn fb_x stretch_n VSS VSS nmos_lvt nfin=2 l=20n
Nfb_keep fb_x fb_y fb_ys VSS nmos_lvt nfin=1 l=80n
Nfb_yp fb_y ck VDD VDD pmos_lvt nfin=2 l=20n
Nfb_yn fb_y fb_x fb_ys VSS nmos_lvt nfin=2 l=20n
Nfb_yc fb_ys ck VSS VSS nmos_lvt nfin=2 l=20n
Nfb_qp fb fb_y VDD VDD pmos_lvt nfin=4 l=20n  $ strong pull-up keeps fb high two full periods into 3 fF
Nfb_qc fb ck fb_qs VSS nmos_lvt nfin=2 l=20n
Nfb_qn fb_qs fb_y VSS VSS nmos_lvt nfin=2 l=20n

* WIRES
Cw_div1_xs1 div1_xs1 VSS {cwire*wires*cap_scale}
Cw_div1 div1 VSS {cwire*wires*cap_scale}
Cw_div1_xs2 div1_xs2 VSS {cwire*wires*cap_scale}
Cw_mod1 mod1 VSS {cwire*wires*cap_scale}
Cw_div1_x div1_x VSS {cwire*wires*cap_scale}
Cw_div1_xs3 div1_xs3 VSS {cwire*wires*cap_scale}
Cw_div1_y div1_y VSS {cwire*wires*cap_scale}
Cw_div1_ys div1_ys VSS {cwire*wires*cap_scale}
Cw_div1_qs div1_qs VSS {cwire*wires*cap_scale}
Cw_last1_xs last1_xs VSS {cwire*wires*cap_scale}
Cw_last1_x last1_x VSS {cwire*wires*cap_scale}
Cw_last1_y last1_y VSS {cwire*wires*cap_scale}
Cw_last1_ys last1_ys VSS {cwire*wires*cap_scale}
Cw_last1_n last1_n VSS {cwire*wires*cap_scale}
Cw_last1_qs last1_qs VSS {cwire*wires*cap_scale}
Cw_mod1_s1 mod1_s1 VSS {cwire*wires*cap_scale}
Cw_mod2_n mod2_n VSS {cwire*wires*cap_scale}
Cw_mod1_s2 mod1_s2 VSS {cwire*wires*cap_scale}
Cw_mod1_n mod1_n VSS {cwire*wires*cap_scale}
Cw_div2_xs1 div2_xs1 VSS {cwire*wires*cap_scale}
Cw_div2 div2 VSS {cwire*wires*cap_scale}
Cw_div2_xs2 div2_xs2 VSS {cwire*wires*cap_scale}
Cw_mod2 mod2 VSS {cwire*wires*cap_scale}
Cw_bit2 bit2 VSS {cwire*wires*cap_scale}
Cw_div2_x div2_x VSS {cwire*wires*cap_scale}
Cw_div2_xs3 div2_xs3 VSS {cwire*wires*cap_scale}
Cw_div2_y div2_y VSS {cwire*wires*cap_scale}
Cw_div2_ys div2_ys VSS {cwire*wires*cap_scale}
Cw_div2_qs div2_qs VSS {cwire*wires*cap_scale}
Cw_last2_xs last2_xs VSS {cwire*wires*cap_scale}
Cw_last2_x last2_x VSS {cwire*wires*cap_scale}
Cw_last2_y last2_y VSS {cwire*wires*cap_scale}
Cw_last2_ys last2_ys VSS {cwire*wires*cap_scale}
Cw_last2_n last2_n VSS {cwire*wires*cap_scale}
Cw_last2_qs last2_qs VSS {cwire*wires*cap_scale}
Cw_mod2_s1 mod2_s1 VSS {cwire*wires*cap_scale}
Cw_mod3_n mod3_n VSS {cwire*wires*cap_scale}
Cw_mod2_s2 mod2_s2 VSS {cwire*wires*cap_scale}
Cw_div3_xs1 div3_xs1 VSS {cwire*wires*cap_scale}
Cw_div3 div3 VSS {cwire*wires*cap_scale}
Cw_div3_xs2 div3_xs2 VSS {cwire*wires*cap_scale}
Cw_mod3 mod3 VSS {cwire*wires*cap_scale}
Cw_bit3 bit3 VSS {cwire*wires*cap_scale}
Cw_div3_x div3_x VSS {cwire*wires*cap_scale}
Cw_div3_xs3 div3_xs3 VSS {cwire*wires*cap_scale}
Cw_div3_y div3_y VSS {cwire*wires*cap_scale}
Cw_div3_ys div3_ys VSS {cwire*wires*cap_scale}
Cw_div3_qs div3_qs VSS {cwire*wires*cap_scale}
Cw_last3_xs last3_xs VSS {cwire*wires*cap_scale}
Cw_last3_x last3_x VSS {cwire*wires*cap_scale}
Cw_last3_y last3_y VSS {cwire*wires*cap_scale}
Cw_last3_ys last3_ys VSS {cwire*wires*cap_scale}
Cw_last3_n last3_n VSS {cwire*wires*cap_scale}
Cw_last3_qs last3_qs VSS {cwire*wires*cap_scale}
Cw_mod3_s1 mod3_s1 VSS {cwire*wires*cap_scale}
Cw_mod3_s2 mod3_s2 VSS {cwire*wires*cap_scale}
Cw_extend extend VSS {cwire*wires*cap_scale}
Cw_div4 div4 VSS {cwire*wires*cap_scale}
Cw_mod3_s3 mod3_s3 VSS {cwire*wires*cap_scale}
Cw_div4_xs1 div4_xs1 VSS {cwire*wires*cap_scale}
Cw_div4_xs2 div4_xs2 VSS {cwire*wires*cap_scale}
Cw_extend_n extend_n VSS {cwire*wires*cap_scale}
Cw_div4_x div4_x VSS {cwire*wires*cap_scale}
Cw_div4_y div4_y VSS {cwire*wires*cap_scale}
Cw_div4_ys div4_ys VSS {cwire*wires*cap_scale}
Cw_div4_qs div4_qs VSS {cwire*wires*cap_scale}
Cw_bit2_n bit2_n VSS {cwire*wires*cap_scale}
Cw_bit3_n bit3_n VSS {cwire*wires*cap_scale}
Cw_mark_xs mark_xs VSS {cwire*wires*cap_scale}
Cw_mark_x mark_x VSS {cwire*wires*cap_scale}
Cw_mark_y mark_y VSS {cwire*wires*cap_scale}
Cw_mark_ys mark_ys VSS {cwire*wires*cap_scale}
Cw_mark mark VSS {cwire*wires*cap_scale}
Cw_mark_qs mark_qs VSS {cwire*wires*cap_scale}
Cw_stretch_xs1 stretch_xs1 VSS {cwire*wires*cap_scale}
Cw_stretch_xs2 stretch_xs2 VSS {cwire*wires*cap_scale}
Cw_stretch_x stretch_x VSS {cwire*wires*cap_scale}
Cw_stretch_y stretch_y VSS {cwire*wires*cap_scale}
Cw_stretch_ys stretch_ys VSS {cwire*wires*cap_scale}
Cw_stretch_n stretch_n VSS {cwire*wires*cap_scale}
Cw_stretch_qs stretch_qs VSS {cwire*wires*cap_scale}
Cw_fb_xs fb_xs VSS {cwire*wires*cap_scale}
Cw_fb_x fb_x VSS {cwire*wires*cap_scale}
Cw_fb_y fb_y VSS {cwire*wires*cap_scale}
Cw_fb_ys fb_ys VSS {cwire*wires*cap_scale}
Cw_fb_qs fb_qs VSS {cwire*wires*cap_scale}
.ends
