.subckt cel_pfd VDD VSS ref fb rstb pbb slip_r_t slip_f_t

* RESET
Nreset_p reset rstb VDD VDD pmos_lvt nfin=1 l=20n
Nreset_n reset rstb VSS VSS nmos_lvt nfin=1 l=20n

* REF EDGE LATCH
* Armed while ref is low and the latch is clear, and held by a weak keeper while ref is high.
* The disarm comes two gates after the set, from ref_sel_b, so armed stays high until the set
* has completed; a clear that lands while ref is still high then cannot set the latch again.
* Reset holds the latch disarmed, so an input that is high when rstb rises waits for its next edge.
Narm_ref_p1 ref_arm_s ref VDD VDD pmos_lvt nfin=2 l=20n
Narm_ref_p2 ref_armed ref_disarm ref_arm_s VDD pmos_lvt nfin=2 l=20n   $ two in series still beat the keeper
Narm_ref_n ref_armed ref_disarm VSS VSS nmos_lvt nfin=1 l=20n          $ beats the long keeper
Narm_ref_ip ref_armed_b ref_armed VDD VDD pmos_lvt nfin=1 l=20n        $ smallest, keeper only
Narm_ref_in ref_armed_b ref_armed VSS VSS nmos_lvt nfin=1 l=20n        $ drives two long gates only
Narm_ref_kp ref_armed ref_armed_b VDD VDD pmos_lvt nfin=1 l=100n       $ weak keeper, loses to the disarm
Narm_ref_kn ref_armed ref_armed_b VSS VSS nmos_lvt nfin=1 l=100n       $ weak keeper, loses to the arm stack
Ndisarm_ref_p1 ref_disarm ref_sel_b VDD VDD pmos_lvt nfin=1 l=20n      $ smallest, the disarm only trails the set
Ndisarm_ref_p2 ref_disarm rstb VDD VDD pmos_lvt nfin=1 l=20n           $ reset has nanoseconds
Ndisarm_ref_n1 ref_disarm ref_sel_b ref_disarm_s VSS nmos_lvt nfin=1 l=20n   $ re-arm has half a period
Ndisarm_ref_n2 ref_disarm_s rstb VSS VSS nmos_lvt nfin=1 l=20n
Nset_ref_n1 ref_set_b ref ref_set_s VSS nmos_lvt nfin=3 l=20n   $ clock on top, fastest edge
Nset_ref_n2 ref_set_s ref_armed VSS VSS nmos_lvt nfin=3 l=20n   $ short set delay keeps the offset small
Nclr_ref ref_set_b clear_b VDD VDD pmos_lvt nfin=2 l=20n         $ beats the keeper
Nout_ref_p ref_set ref_set_b VDD VDD pmos_lvt nfin=3 l=20n       $ mutex, select, mux and keeper load
Nout_ref_n ref_set ref_set_b VSS VSS nmos_lvt nfin=3 l=20n
Nkeep_ref_p ref_set_b ref_set VDD VDD pmos_lvt nfin=1 l=40n     $ keeper, long so the set and clear win
Nkeep_ref_n ref_set_b ref_set VSS VSS nmos_lvt nfin=1 l=40n
Nsel_ref_p ref_sel_b ref_set VDD VDD pmos_lvt nfin=1 l=20n      $ late complement for the toggle mux
Nsel_ref_n ref_sel_b ref_set VSS VSS nmos_lvt nfin=1 l=20n

* FB EDGE LATCH
* Sized as the ref latch, so the two inputs load their buffers alike.
Narm_fb_p1 fb_arm_s fb VDD VDD pmos_lvt nfin=2 l=20n
Narm_fb_p2 fb_armed fb_disarm fb_arm_s VDD pmos_lvt nfin=2 l=20n
Narm_fb_n fb_armed fb_disarm VSS VSS nmos_lvt nfin=1 l=20n
Narm_fb_ip fb_armed_b fb_armed VDD VDD pmos_lvt nfin=1 l=20n
Narm_fb_in fb_armed_b fb_armed VSS VSS nmos_lvt nfin=1 l=20n
Narm_fb_kp fb_armed fb_armed_b VDD VDD pmos_lvt nfin=1 l=100n
Narm_fb_kn fb_armed fb_armed_b VSS VSS nmos_lvt nfin=1 l=100n
Ndisarm_fb_p1 fb_disarm fb_sel_b VDD VDD pmos_lvt nfin=1 l=20n
Ndisarm_fb_p2 fb_disarm rstb VDD VDD pmos_lvt nfin=1 l=20n
Ndisarm_fb_n1 fb_disarm fb_sel_b fb_disarm_s VSS nmos_lvt nfin=1 l=20n
Ndisarm_fb_n2 fb_disarm_s rstb VSS VSS nmos_lvt nfin=1 l=20n
Nset_fb_n1 fb_set_b fb fb_set_s VSS nmos_lvt nfin=3 l=20n
Nset_fb_n2 fb_set_s fb_armed VSS VSS nmos_lvt nfin=3 l=20n
Nclr_fb fb_set_b clear_b VDD VDD pmos_lvt nfin=2 l=20n
Nout_fb_p fb_set fb_set_b VDD VDD pmos_lvt nfin=3 l=20n
Nout_fb_n fb_set fb_set_b VSS VSS nmos_lvt nfin=3 l=20n
Nkeep_fb_p fb_set_b fb_set VDD VDD pmos_lvt nfin=1 l=40n
Nkeep_fb_n fb_set_b fb_set VSS VSS nmos_lvt nfin=1 l=40n
Nsel_fb_p fb_sel_b fb_set VDD VDD pmos_lvt nfin=1 l=20n
Nsel_fb_n fb_sel_b fb_set VSS VSS nmos_lvt nfin=1 l=20n

* MUTEX
Nmutex_ref_p1 ref_early_b ref_set VDD VDD pmos_lvt nfin=2 l=20n
Nmutex_ref_p2 ref_early_b fb_early_b VDD VDD pmos_lvt nfin=2 l=20n
Nmutex_ref_n1 ref_early_b fb_early_b ref_mutex_s VSS nmos_lvt nfin=2 l=20n
Nmutex_ref_n2 ref_mutex_s ref_set VSS VSS nmos_lvt nfin=2 l=20n
Nmutex_fb_p1 fb_early_b fb_set VDD VDD pmos_lvt nfin=2 l=20n
Nmutex_fb_p2 fb_early_b ref_early_b VDD VDD pmos_lvt nfin=2 l=20n
Nmutex_fb_n1 fb_early_b ref_early_b fb_mutex_s VSS nmos_lvt nfin=2 l=20n
Nmutex_fb_n2 fb_mutex_s fb_set VSS VSS nmos_lvt nfin=2 l=20n

* metastability filter
* Each output rises only once its side is a threshold below the other, so neither goes high
* while the pair hangs near the middle.
Nfilter_ref_p ref_first ref_early_b fb_early_b VDD pmos_lvt nfin=2 l=20n   $ drives the hold set device
Nfilter_ref_n ref_first ref_early_b VSS VSS nmos_lvt nfin=2 l=20n
Nfilter_fb_p fb_first fb_early_b ref_early_b VDD pmos_lvt nfin=2 l=20n
Nfilter_fb_n fb_first fb_early_b VSS VSS nmos_lvt nfin=2 l=20n

* SELF-TIMED CLEAR
* The clear is asserted when the later latch has disarmed and the mutex has named the other
* side, or on reset. It waits for the mutex to resolve, so the decision is stored before the
* latches drop. Taking the later latch's disarm rather than its output keeps its set stack from
* holding it against the clear, so both latches drop together, and the clear ends by itself
* once both read clear.
Nclear_n1 clear_b fb_disarm clear_n1 VSS nmos_lvt nfin=1 l=20n
Nclear_n2 clear_n1 ref_first VSS VSS nmos_lvt nfin=1 l=20n
Nclear_n3 clear_b ref_disarm clear_n2 VSS nmos_lvt nfin=1 l=20n
Nclear_n4 clear_n2 fb_first VSS VSS nmos_lvt nfin=1 l=20n
Nclear_n5 clear_b reset VSS VSS nmos_lvt nfin=1 l=20n
Nclear_p1 clear_p1 fb_disarm VDD VDD pmos_lvt nfin=1 l=20n
Nclear_p2 clear_p1 ref_first VDD VDD pmos_lvt nfin=1 l=20n
Nclear_p3 clear_p2 ref_disarm clear_p1 VDD pmos_lvt nfin=1 l=20n
Nclear_p4 clear_p2 fb_first clear_p1 VDD pmos_lvt nfin=1 l=20n
Nclear_p5 clear_b reset clear_p2 VDD pmos_lvt nfin=1 l=20n

* DECISION HOLD
Nhold_p1 hold hold_b VDD VDD pmos_lvt nfin=1 l=20n
Nhold_n1 hold hold_b VSS VSS nmos_lvt nfin=1 l=20n
Nhold_p2 hold_b hold VDD VDD pmos_lvt nfin=2 l=20n
Nhold_n2 hold_b hold VSS VSS nmos_lvt nfin=2 l=20n
Nhold_set hold_b ref_first VSS VSS nmos_lvt nfin=4 l=20n         $ overpowers the 2-fin pull-up
Nhold_clr hold fb_first VSS VSS nmos_lvt nfin=4 l=20n
Nhold_rst hold reset VSS VSS nmos_lvt nfin=1 l=20n
Npbb_p pbb hold_b VDD VDD pmos_lvt nfin=6 l=20n                  $ 6 fF of DCO kp drivers
Npbb_n pbb hold_b VSS VSS nmos_lvt nfin=6 l=20n

* REF SLIP TOGGLE
* Master takes slip_r_t while ref_set is high, else its complement, and the slave loads the
* inverse on the ref rising edge. The mux select comes from ref_set and ref_sel_b, which move
* after ref_b has closed the master, so a first edge never reaches it.
Nref_b_p ref_b ref VDD VDD pmos_lvt nfin=2 l=20n                 $ closes the master before ref_set moves
Nref_b_n ref_b ref VSS VSS nmos_lvt nfin=2 l=20n
Nnext_ref_n1 ref_next ref_set slip_r_t VSS nmos_lvt nfin=1 l=20n   $ smallest, ref_set's edge sets the decision
Nnext_ref_p1 ref_next ref_sel_b slip_r_t VDD pmos_lvt nfin=1 l=20n
Nnext_ref_n2 ref_next ref_sel_b ref_count_b VSS nmos_lvt nfin=1 l=20n
Nnext_ref_p2 ref_next ref_set ref_count_b VDD pmos_lvt nfin=1 l=20n
Nmaster_ref_n ref_master ref_b ref_next VSS nmos_lvt nfin=2 l=20n
Nmaster_ref_p ref_master ref ref_next VDD pmos_lvt nfin=2 l=20n
Nmaster_ref_ip ref_master_b ref_master VDD VDD pmos_lvt nfin=2 l=20n
Nmaster_ref_in ref_master_b ref_master VSS VSS nmos_lvt nfin=2 l=20n
Nmaster_ref_kp1 ref_master ref_master_b ref_master_kp VDD pmos_lvt nfin=1 l=100n   $ two long devices in series, weaker than the write path
Nmaster_ref_kp2 ref_master_kp ref_master_b VDD VDD pmos_lvt nfin=1 l=100n
Nmaster_ref_kn1 ref_master ref_master_b ref_master_kn VSS nmos_lvt nfin=1 l=100n
Nmaster_ref_kn2 ref_master_kn ref_master_b VSS VSS nmos_lvt nfin=1 l=100n
Nslave_ref_n ref_count ref ref_master_b VSS nmos_lvt nfin=2 l=20n
Nslave_ref_p ref_count ref_b ref_master_b VDD pmos_lvt nfin=2 l=20n
Nslave_ref_ip ref_count_b ref_count VDD VDD pmos_lvt nfin=1 l=20n
Nslave_ref_in ref_count_b ref_count VSS VSS nmos_lvt nfin=1 l=20n
Nslave_ref_kp ref_count ref_count_b VDD VDD pmos_lvt nfin=1 l=100n
Nslave_ref_kn ref_count ref_count_b VSS VSS nmos_lvt nfin=1 l=100n
Nslave_ref_rst ref_count reset VSS VSS nmos_lvt nfin=2 l=20n     $ wins against the open slave while ref is high
Nslip_r_p slip_r_t ref_count_b VDD VDD pmos_lvt nfin=1 l=20n     $ 2 fF buffer and wire
Nslip_r_n slip_r_t ref_count_b VSS VSS nmos_lvt nfin=1 l=20n

* FB SLIP TOGGLE
Nfb_b_p fb_b fb VDD VDD pmos_lvt nfin=2 l=20n
Nfb_b_n fb_b fb VSS VSS nmos_lvt nfin=2 l=20n
Nnext_fb_n1 fb_next fb_set slip_f_t VSS nmos_lvt nfin=1 l=20n
Nnext_fb_p1 fb_next fb_sel_b slip_f_t VDD pmos_lvt nfin=1 l=20n
Nnext_fb_n2 fb_next fb_sel_b fb_count_b VSS nmos_lvt nfin=1 l=20n
Nnext_fb_p2 fb_next fb_set fb_count_b VDD pmos_lvt nfin=1 l=20n
Nmaster_fb_n fb_master fb_b fb_next VSS nmos_lvt nfin=2 l=20n
Nmaster_fb_p fb_master fb fb_next VDD pmos_lvt nfin=2 l=20n
Nmaster_fb_ip fb_master_b fb_master VDD VDD pmos_lvt nfin=2 l=20n
Nmaster_fb_in fb_master_b fb_master VSS VSS nmos_lvt nfin=2 l=20n
Nmaster_fb_kp1 fb_master fb_master_b fb_master_kp VDD pmos_lvt nfin=1 l=100n
Nmaster_fb_kp2 fb_master_kp fb_master_b VDD VDD pmos_lvt nfin=1 l=100n
Nmaster_fb_kn1 fb_master fb_master_b fb_master_kn VSS nmos_lvt nfin=1 l=100n
Nmaster_fb_kn2 fb_master_kn fb_master_b VSS VSS nmos_lvt nfin=1 l=100n
Nslave_fb_n fb_count fb fb_master_b VSS nmos_lvt nfin=2 l=20n
Nslave_fb_p fb_count fb_b fb_master_b VDD pmos_lvt nfin=2 l=20n
Nslave_fb_ip fb_count_b fb_count VDD VDD pmos_lvt nfin=1 l=20n
Nslave_fb_in fb_count_b fb_count VSS VSS nmos_lvt nfin=1 l=20n
Nslave_fb_kp fb_count fb_count_b VDD VDD pmos_lvt nfin=1 l=100n
Nslave_fb_kn fb_count fb_count_b VSS VSS nmos_lvt nfin=1 l=100n
Nslave_fb_rst fb_count reset VSS VSS nmos_lvt nfin=2 l=20n
Nslip_f_p slip_f_t fb_count_b VDD VDD pmos_lvt nfin=1 l=20n
Nslip_f_n slip_f_t fb_count_b VSS VSS nmos_lvt nfin=1 l=20n

* WIRES
Cw_reset reset VSS {cwire*wires*cap_scale}
Cw_clear_b clear_b VSS {cwire*wires*cap_scale}
Cw_clear_n1 clear_n1 VSS {cwire*wires*cap_scale}
Cw_clear_n2 clear_n2 VSS {cwire*wires*cap_scale}
Cw_clear_p1 clear_p1 VSS {cwire*wires*cap_scale}
Cw_clear_p2 clear_p2 VSS {cwire*wires*cap_scale}
Cw_ref_arm_s ref_arm_s VSS {cwire*wires*cap_scale}
Cw_ref_armed ref_armed VSS {cwire*wires*cap_scale}
Cw_ref_armed_b ref_armed_b VSS {cwire*wires*cap_scale}
Cw_ref_disarm ref_disarm VSS {cwire*wires*cap_scale}
Cw_ref_disarm_s ref_disarm_s VSS {cwire*wires*cap_scale}
Cw_ref_set_s ref_set_s VSS {cwire*wires*cap_scale}
Cw_ref_set_b ref_set_b VSS {cwire*wires*cap_scale}
Cw_ref_set ref_set VSS {cwire*wires*cap_scale}
Cw_ref_sel_b ref_sel_b VSS {cwire*wires*cap_scale}
Cw_fb_arm_s fb_arm_s VSS {cwire*wires*cap_scale}
Cw_fb_armed fb_armed VSS {cwire*wires*cap_scale}
Cw_fb_armed_b fb_armed_b VSS {cwire*wires*cap_scale}
Cw_fb_disarm fb_disarm VSS {cwire*wires*cap_scale}
Cw_fb_disarm_s fb_disarm_s VSS {cwire*wires*cap_scale}
Cw_fb_set_s fb_set_s VSS {cwire*wires*cap_scale}
Cw_fb_set_b fb_set_b VSS {cwire*wires*cap_scale}
Cw_fb_set fb_set VSS {cwire*wires*cap_scale}
Cw_fb_sel_b fb_sel_b VSS {cwire*wires*cap_scale}
Cw_ref_early_b ref_early_b VSS {cwire*wires*cap_scale}
Cw_fb_early_b fb_early_b VSS {cwire*wires*cap_scale}
Cw_ref_mutex_s ref_mutex_s VSS {cwire*wires*cap_scale}
Cw_fb_mutex_s fb_mutex_s VSS {cwire*wires*cap_scale}
Cw_ref_first ref_first VSS {cwire*wires*cap_scale}
Cw_fb_first fb_first VSS {cwire*wires*cap_scale}
Cw_hold hold VSS {cwire*wires*cap_scale}
Cw_hold_b hold_b VSS {cwire*wires*cap_scale}
Cw_ref_b ref_b VSS {cwire*wires*cap_scale}
Cw_ref_next ref_next VSS {cwire*wires*cap_scale}
Cw_ref_master ref_master VSS {cwire*wires*cap_scale}
Cw_ref_master_b ref_master_b VSS {cwire*wires*cap_scale}
Cw_ref_master_kp ref_master_kp VSS {cwire*wires*cap_scale}
Cw_ref_master_kn ref_master_kn VSS {cwire*wires*cap_scale}
Cw_ref_count ref_count VSS {cwire*wires*cap_scale}
Cw_ref_count_b ref_count_b VSS {cwire*wires*cap_scale}
Cw_fb_b fb_b VSS {cwire*wires*cap_scale}
Cw_fb_next fb_next VSS {cwire*wires*cap_scale}
Cw_fb_master fb_master VSS {cwire*wires*cap_scale}
Cw_fb_master_b fb_master_b VSS {cwire*wires*cap_scale}
Cw_fb_master_kp fb_master_kp VSS {cwire*wires*cap_scale}
Cw_fb_master_kn fb_master_kn VSS {cwire*wires*cap_scale}
Cw_fb_count fb_count VSS {cwire*wires*cap_scale}
Cw_fb_count_b fb_count_b VSS {cwire*wires*cap_scale}
.ends
