* comparator bench: wire estimate on the comparators' inner nodes
* cw on each inner node of both comparators (20 fF; in the compact drawing of the core its comparator nets carried 8.7..25 fF);
* --at cw=0 runs the bench without it. Kept out of cir/comparator.sp so that its LVS stays clean.
.param cw=20f
Cw_h_nb xch.nb 0 {cw}
Cw_h_t1 xch.t1 0 {cw}
Cw_h_ts xch.ts 0 {cw}
Cw_h_da xch.da 0 {cw}
Cw_h_db xch.db 0 {cw}
Cw_h_t2 xch.t2 0 {cw}
Cw_h_ea xch.ea 0 {cw}
Cw_h_eb xch.eb 0 {cw}
Cw_h_t3 xch.t3 0 {cw}
Cw_h_fa xch.fa 0 {cw}
Cw_h_fb xch.fb 0 {cw}
Cw_h_dc xch.dc 0 {cw}
Cw_h_y xch.y 0 {cw}
Cw_h_zp xch.zp 0 {cw}
Cw_h_z xch.z 0 {cw}
Cw_h_zn xch.zn 0 {cw}
Cw_h_op xch.op 0 {cw}
Cw_h_on xch.on 0 {cw}
Cw_h_hp xch.hp 0 {cw}
Cw_h_hd xch.hd 0 {cw}
Cw_h_hx xch.hx 0 {cw}
Cw_h_enb xch.enb 0 {cw}
Cw_l_nb xcl.nb 0 {cw}
Cw_l_t1 xcl.t1 0 {cw}
Cw_l_ts xcl.ts 0 {cw}
Cw_l_da xcl.da 0 {cw}
Cw_l_db xcl.db 0 {cw}
Cw_l_t2 xcl.t2 0 {cw}
Cw_l_ea xcl.ea 0 {cw}
Cw_l_eb xcl.eb 0 {cw}
Cw_l_t3 xcl.t3 0 {cw}
Cw_l_fa xcl.fa 0 {cw}
Cw_l_fb xcl.fb 0 {cw}
Cw_l_dc xcl.dc 0 {cw}
Cw_l_y xcl.y 0 {cw}
Cw_l_zp xcl.zp 0 {cw}
Cw_l_z xcl.z 0 {cw}
Cw_l_zn xcl.zn 0 {cw}
Cw_l_op xcl.op 0 {cw}
Cw_l_on xcl.on 0 {cw}
Cw_l_hp xcl.hp 0 {cw}
Cw_l_hd xcl.hd 0 {cw}
Cw_l_hx xcl.hx 0 {cw}
Cw_l_enb xcl.enb 0 {cw}
