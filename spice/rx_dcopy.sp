.subckt rx_dcopy ck mode d_h d_m d_l t_h t_m t_l c_h c_m c_l s3h s3m s3l p3h p3m p3l s4h s4m s4l p4h p4m p4l
+ vdd vss
* Copies of the decisions 3 and 4 UI back for one phase's tap-3 and tap-4 selects (design review C5, C11).
* ck: the other phase's launch. d_x: the other phase's hold latch (its detector's q), which holds that
* phase's decision n-3 from its writing (settled up to about 295 ps after that decision's launch at ss, 170
* at ff) until n-1 overwrites it (from about 180 ps after the launch n-1 at ss, 105 at ff).
* t_x: the other cell's tap-3 copies, which hold this phase's n-4 from the other cell's capture 1 UI before.
* Each is taken by a static master-slave flop whose clock is the fall of the launch n-3 through a delay line
* about as long as the converter, line and detector that write the decision (178 ps at ss, 103 at ff):
* the capture then tracks the decision's timing over the corners, where a few inverters cannot (C11).
* c_x: the tap-3 copies (decision high: high) for the other cell's tap-4 flops.
* s3x, s4x: line selects, mode and not the copy (a decision below the threshold connects the line's bank);
* p3x, p4x: buffer selects, mode and the copy. mode low holds every select low: no bank of taps 3 and 4 is
* connected and the receiver is the specification's two-tap one.
* delay line
* 2/2 fins on the launch (its load as before), then 1/1 fins, fo1 (delay table lvt n1 fo1: 8.5 ps at ss,
* 4.9 at ff, about the ratio of the decision's own delay); edges of about 8 ps pass the launch's 36 ps low
* time at ss
Nckd1_p ckd1 ck vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd1_n ckd1 ck vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd2_p ckd2 ckd1 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd2_n ckd2 ckd1 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd3_p ckd3 ckd2 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd3_n ckd3 ckd2 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd4_p ckd4 ckd3 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd4_n ckd4 ckd3 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd5_p ckd5 ckd4 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd5_n ckd5 ckd4 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd6_p ckd6 ckd5 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd6_n ckd6 ckd5 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd7_p ckd7 ckd6 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd7_n ckd7 ckd6 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd8_p ckd8 ckd7 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd8_n ckd8 ckd7 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd9_p ckd9 ckd8 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd9_n ckd9 ckd8 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd10_p ckd10 ckd9 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd10_n ckd10 ckd9 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd11_p ckd11 ckd10 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd11_n ckd11 ckd10 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd12_p ckd12 ckd11 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd12_n ckd12 ckd11 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd13_p ckd13 ckd12 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd13_n ckd13 ckd12 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd14_p ckd14 ckd13 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd14_n ckd14 ckd13 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd15_p ckd15 ckd14 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd15_n ckd15 ckd14 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd16_p ckd16 ckd15 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd16_n ckd16 ckd15 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd17_p ckd17 ckd16 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd17_n ckd17 ckd16 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd18_p ckd18 ckd17 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd18_n ckd18 ckd17 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* slave window
* high while the launch's low time is at inverter 16 or at inverter 18: its rise, the launch's fall at
* inverter 16, is the capture, and the slave is open for the low time and 2 inverter delays more (51 ps
* at ss, where the launch is low for 36 ps); the master is open while the launch is high; 2-fin
* pull-ups, a little slower, place the capture between the copied q's settling and the earliest edge at
* the banks at ss; 4-fin stack; then 6/6 and 12/12 into six flops' clock devices
Nckx_pa ckx ckd16 vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckx_pb ckx ckd18 vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckx_na ckx ckd16 ckx_m vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckx_nb ckx_m ckd18 vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckb_p ckb ckx vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckb_n ckb ckx vss vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckp_p ckp ckb vdd vdd pmos_lvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckp_n ckp ckb vss vss nmos_lvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-3 copy of the H decision
* master open while the launch is high, 4 fins (a 2-fin master never flipped inside the launch's
* low time at ss when it was open only then); each stage held by a 1-fin clocked inverter
Nf3hm_pd f3hm_ps d_h vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hm_pc f3h_m ckp f3hm_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hm_nc f3h_m ckb f3hm_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hm_nd f3hm_ns d_h vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hmi_p f3h_mb f3h_m vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hmi_n f3h_mb f3h_m vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hmk_pd f3hmk_ps f3h_mb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hmk_pc f3h_m ckb f3hmk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hmk_nc f3h_m ckp f3hmk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hmk_nd f3hmk_ns f3h_mb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* slave open in the window, 4 fins into its node (the copy), which carries only its inverter,
* its keeper and one gate input, so that it settles inside the window at ss
Nf3hs_pd f3hs_ps f3h_m vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hs_pc f3h_s ckb f3hs_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hs_nc f3h_s ckp f3hs_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hs_nd f3hs_ns f3h_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsi_p f3h_qb f3h_s vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsi_n f3h_qb f3h_s vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsk_pd f3hsk_ps f3h_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsk_pc f3h_s ckp f3hsk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsk_nc f3h_s ckb f3hsk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsk_nd f3hsk_ns f3h_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* the copy out to the other cell's tap-4 flop (8 fins of gate and the route), off the select path
Nf3hc_p c_h f3h_qb vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hc_n c_h f3h_qb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* selects: s = mode and not the copy, p = mode and the copy, each a nand of mode into an inverter
* whose single 6-fin pmos drives three cells' select switches and the route (27 fins and 1 fF)
Nf3hls_pm f3h_ln mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hls_pq f3h_ln f3h_qb vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hls_nq f3h_ln f3h_qb f3hls_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hls_nm f3hls_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hlo_p s3h f3h_ln vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hlo_n s3h f3h_ln vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hbs_pm f3h_bn mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hbs_pq f3h_bn f3h_s vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hbs_nq f3h_bn f3h_s f3hbs_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hbs_nm f3hbs_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hbo_p p3h f3h_bn vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hbo_n p3h f3h_bn vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-3 copy of the M decision
Nf3mm_pd f3mm_ps d_m vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mm_pc f3m_m ckp f3mm_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mm_nc f3m_m ckb f3mm_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mm_nd f3mm_ns d_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mmi_p f3m_mb f3m_m vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mmi_n f3m_mb f3m_m vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mmk_pd f3mmk_ps f3m_mb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mmk_pc f3m_m ckb f3mmk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mmk_nc f3m_m ckp f3mmk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mmk_nd f3mmk_ns f3m_mb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ms_pd f3ms_ps f3m_m vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ms_pc f3m_s ckb f3ms_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ms_nc f3m_s ckp f3ms_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ms_nd f3ms_ns f3m_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msi_p f3m_qb f3m_s vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msi_n f3m_qb f3m_s vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msk_pd f3msk_ps f3m_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msk_pc f3m_s ckp f3msk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msk_nc f3m_s ckb f3msk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msk_nd f3msk_ns f3m_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mc_p c_m f3m_qb vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mc_n c_m f3m_qb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mls_pm f3m_ln mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mls_pq f3m_ln f3m_qb vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mls_nq f3m_ln f3m_qb f3mls_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mls_nm f3mls_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mlo_p s3m f3m_ln vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mlo_n s3m f3m_ln vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mbs_pm f3m_bn mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mbs_pq f3m_bn f3m_s vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mbs_nq f3m_bn f3m_s f3mbs_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mbs_nm f3mbs_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mbo_p p3m f3m_bn vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mbo_n p3m f3m_bn vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-3 copy of the L decision
Nf3lm_pd f3lm_ps d_l vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lm_pc f3l_m ckp f3lm_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lm_nc f3l_m ckb f3lm_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lm_nd f3lm_ns d_l vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lmi_p f3l_mb f3l_m vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lmi_n f3l_mb f3l_m vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lmk_pd f3lmk_ps f3l_mb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lmk_pc f3l_m ckb f3lmk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lmk_nc f3l_m ckp f3lmk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lmk_nd f3lmk_ns f3l_mb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ls_pd f3ls_ps f3l_m vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ls_pc f3l_s ckb f3ls_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ls_nc f3l_s ckp f3ls_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ls_nd f3ls_ns f3l_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsi_p f3l_qb f3l_s vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsi_n f3l_qb f3l_s vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsk_pd f3lsk_ps f3l_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsk_pc f3l_s ckp f3lsk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsk_nc f3l_s ckb f3lsk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsk_nd f3lsk_ns f3l_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lc_p c_l f3l_qb vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lc_n c_l f3l_qb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lls_pm f3l_ln mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lls_pq f3l_ln f3l_qb vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lls_nq f3l_ln f3l_qb f3lls_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lls_nm f3lls_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3llo_p s3l f3l_ln vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3llo_n s3l f3l_ln vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lbs_pm f3l_bn mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lbs_pq f3l_bn f3l_s vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lbs_nq f3l_bn f3l_s f3lbs_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lbs_nm f3lbs_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lbo_p p3l f3l_bn vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lbo_n p3l f3l_bn vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-4 copy of the H decision
Nf4hm_pd f4hm_ps t_h vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hm_pc f4h_m ckp f4hm_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hm_nc f4h_m ckb f4hm_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hm_nd f4hm_ns t_h vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hmi_p f4h_mb f4h_m vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hmi_n f4h_mb f4h_m vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hmk_pd f4hmk_ps f4h_mb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hmk_pc f4h_m ckb f4hmk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hmk_nc f4h_m ckp f4hmk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hmk_nd f4hmk_ns f4h_mb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hs_pd f4hs_ps f4h_m vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hs_pc f4h_s ckb f4hs_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hs_nc f4h_s ckp f4hs_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hs_nd f4hs_ns f4h_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsi_p f4h_qb f4h_s vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsi_n f4h_qb f4h_s vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsk_pd f4hsk_ps f4h_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsk_pc f4h_s ckp f4hsk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsk_nc f4h_s ckb f4hsk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsk_nd f4hsk_ns f4h_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hls_pm f4h_ln mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hls_pq f4h_ln f4h_qb vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hls_nq f4h_ln f4h_qb f4hls_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hls_nm f4hls_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hlo_p s4h f4h_ln vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hlo_n s4h f4h_ln vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hbs_pm f4h_bn mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hbs_pq f4h_bn f4h_s vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hbs_nq f4h_bn f4h_s f4hbs_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hbs_nm f4hbs_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hbo_p p4h f4h_bn vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hbo_n p4h f4h_bn vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-4 copy of the M decision
Nf4mm_pd f4mm_ps t_m vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mm_pc f4m_m ckp f4mm_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mm_nc f4m_m ckb f4mm_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mm_nd f4mm_ns t_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mmi_p f4m_mb f4m_m vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mmi_n f4m_mb f4m_m vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mmk_pd f4mmk_ps f4m_mb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mmk_pc f4m_m ckb f4mmk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mmk_nc f4m_m ckp f4mmk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mmk_nd f4mmk_ns f4m_mb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ms_pd f4ms_ps f4m_m vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ms_pc f4m_s ckb f4ms_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ms_nc f4m_s ckp f4ms_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ms_nd f4ms_ns f4m_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msi_p f4m_qb f4m_s vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msi_n f4m_qb f4m_s vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msk_pd f4msk_ps f4m_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msk_pc f4m_s ckp f4msk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msk_nc f4m_s ckb f4msk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msk_nd f4msk_ns f4m_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mls_pm f4m_ln mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mls_pq f4m_ln f4m_qb vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mls_nq f4m_ln f4m_qb f4mls_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mls_nm f4mls_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mlo_p s4m f4m_ln vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mlo_n s4m f4m_ln vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mbs_pm f4m_bn mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mbs_pq f4m_bn f4m_s vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mbs_nq f4m_bn f4m_s f4mbs_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mbs_nm f4mbs_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mbo_p p4m f4m_bn vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mbo_n p4m f4m_bn vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-4 copy of the L decision
Nf4lm_pd f4lm_ps t_l vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lm_pc f4l_m ckp f4lm_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lm_nc f4l_m ckb f4lm_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lm_nd f4lm_ns t_l vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lmi_p f4l_mb f4l_m vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lmi_n f4l_mb f4l_m vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lmk_pd f4lmk_ps f4l_mb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lmk_pc f4l_m ckb f4lmk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lmk_nc f4l_m ckp f4lmk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lmk_nd f4lmk_ns f4l_mb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ls_pd f4ls_ps f4l_m vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ls_pc f4l_s ckb f4ls_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ls_nc f4l_s ckp f4ls_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ls_nd f4ls_ns f4l_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsi_p f4l_qb f4l_s vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsi_n f4l_qb f4l_s vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsk_pd f4lsk_ps f4l_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsk_pc f4l_s ckp f4lsk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsk_nc f4l_s ckb f4lsk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsk_nd f4lsk_ns f4l_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lls_pm f4l_ln mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lls_pq f4l_ln f4l_qb vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lls_nq f4l_ln f4l_qb f4lls_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lls_nm f4lls_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4llo_p s4l f4l_ln vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4llo_n s4l f4l_ln vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lbs_pm f4l_bn mode vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lbs_pq f4l_bn f4l_s vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lbs_nq f4l_bn f4l_s f4lbs_m vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lbs_nm f4lbs_m mode vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lbo_p p4l f4l_bn vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lbo_n p4l f4l_bn vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw_ckd1 ckd1 vss {cwire}
Cw_ckd2 ckd2 vss {cwire}
Cw_ckd3 ckd3 vss {cwire}
Cw_ckd4 ckd4 vss {cwire}
Cw_ckd5 ckd5 vss {cwire}
Cw_ckd6 ckd6 vss {cwire}
Cw_ckd7 ckd7 vss {cwire}
Cw_ckd8 ckd8 vss {cwire}
Cw_ckd9 ckd9 vss {cwire}
Cw_ckd10 ckd10 vss {cwire}
Cw_ckd11 ckd11 vss {cwire}
Cw_ckd12 ckd12 vss {cwire}
Cw_ckd13 ckd13 vss {cwire}
Cw_ckd14 ckd14 vss {cwire}
Cw_ckd15 ckd15 vss {cwire}
Cw_ckd16 ckd16 vss {cwire}
Cw_ckd17 ckd17 vss {cwire}
Cw_ckd18 ckd18 vss {cwire}
Cw_ckx ckx vss {cwire}
Cw_ckx_m ckx_m vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_f3hm_ps f3hm_ps vss {cwire}
Cw_f3h_m f3h_m vss {cwire}
Cw_f3hm_ns f3hm_ns vss {cwire}
Cw_f3h_mb f3h_mb vss {cwire}
Cw_f3hmk_ps f3hmk_ps vss {cwire}
Cw_f3hmk_ns f3hmk_ns vss {cwire}
Cw_f3hs_ps f3hs_ps vss {cwire}
Cw_f3h_s f3h_s vss {cwire}
Cw_f3hs_ns f3hs_ns vss {cwire}
Cw_f3h_qb f3h_qb vss {cwire}
Cw_f3hsk_ps f3hsk_ps vss {cwire}
Cw_f3hsk_ns f3hsk_ns vss {cwire}
Cw_f3h_ln f3h_ln vss {cwire}
Cw_f3hls_m f3hls_m vss {cwire}
Cw_f3h_bn f3h_bn vss {cwire}
Cw_f3hbs_m f3hbs_m vss {cwire}
Cw_f3mm_ps f3mm_ps vss {cwire}
Cw_f3m_m f3m_m vss {cwire}
Cw_f3mm_ns f3mm_ns vss {cwire}
Cw_f3m_mb f3m_mb vss {cwire}
Cw_f3mmk_ps f3mmk_ps vss {cwire}
Cw_f3mmk_ns f3mmk_ns vss {cwire}
Cw_f3ms_ps f3ms_ps vss {cwire}
Cw_f3m_s f3m_s vss {cwire}
Cw_f3ms_ns f3ms_ns vss {cwire}
Cw_f3m_qb f3m_qb vss {cwire}
Cw_f3msk_ps f3msk_ps vss {cwire}
Cw_f3msk_ns f3msk_ns vss {cwire}
Cw_f3m_ln f3m_ln vss {cwire}
Cw_f3mls_m f3mls_m vss {cwire}
Cw_f3m_bn f3m_bn vss {cwire}
Cw_f3mbs_m f3mbs_m vss {cwire}
Cw_f3lm_ps f3lm_ps vss {cwire}
Cw_f3l_m f3l_m vss {cwire}
Cw_f3lm_ns f3lm_ns vss {cwire}
Cw_f3l_mb f3l_mb vss {cwire}
Cw_f3lmk_ps f3lmk_ps vss {cwire}
Cw_f3lmk_ns f3lmk_ns vss {cwire}
Cw_f3ls_ps f3ls_ps vss {cwire}
Cw_f3l_s f3l_s vss {cwire}
Cw_f3ls_ns f3ls_ns vss {cwire}
Cw_f3l_qb f3l_qb vss {cwire}
Cw_f3lsk_ps f3lsk_ps vss {cwire}
Cw_f3lsk_ns f3lsk_ns vss {cwire}
Cw_f3l_ln f3l_ln vss {cwire}
Cw_f3lls_m f3lls_m vss {cwire}
Cw_f3l_bn f3l_bn vss {cwire}
Cw_f3lbs_m f3lbs_m vss {cwire}
Cw_f4hm_ps f4hm_ps vss {cwire}
Cw_f4h_m f4h_m vss {cwire}
Cw_f4hm_ns f4hm_ns vss {cwire}
Cw_f4h_mb f4h_mb vss {cwire}
Cw_f4hmk_ps f4hmk_ps vss {cwire}
Cw_f4hmk_ns f4hmk_ns vss {cwire}
Cw_f4hs_ps f4hs_ps vss {cwire}
Cw_f4h_s f4h_s vss {cwire}
Cw_f4hs_ns f4hs_ns vss {cwire}
Cw_f4h_qb f4h_qb vss {cwire}
Cw_f4hsk_ps f4hsk_ps vss {cwire}
Cw_f4hsk_ns f4hsk_ns vss {cwire}
Cw_f4h_ln f4h_ln vss {cwire}
Cw_f4hls_m f4hls_m vss {cwire}
Cw_f4h_bn f4h_bn vss {cwire}
Cw_f4hbs_m f4hbs_m vss {cwire}
Cw_f4mm_ps f4mm_ps vss {cwire}
Cw_f4m_m f4m_m vss {cwire}
Cw_f4mm_ns f4mm_ns vss {cwire}
Cw_f4m_mb f4m_mb vss {cwire}
Cw_f4mmk_ps f4mmk_ps vss {cwire}
Cw_f4mmk_ns f4mmk_ns vss {cwire}
Cw_f4ms_ps f4ms_ps vss {cwire}
Cw_f4m_s f4m_s vss {cwire}
Cw_f4ms_ns f4ms_ns vss {cwire}
Cw_f4m_qb f4m_qb vss {cwire}
Cw_f4msk_ps f4msk_ps vss {cwire}
Cw_f4msk_ns f4msk_ns vss {cwire}
Cw_f4m_ln f4m_ln vss {cwire}
Cw_f4mls_m f4mls_m vss {cwire}
Cw_f4m_bn f4m_bn vss {cwire}
Cw_f4mbs_m f4mbs_m vss {cwire}
Cw_f4lm_ps f4lm_ps vss {cwire}
Cw_f4l_m f4l_m vss {cwire}
Cw_f4lm_ns f4lm_ns vss {cwire}
Cw_f4l_mb f4l_mb vss {cwire}
Cw_f4lmk_ps f4lmk_ps vss {cwire}
Cw_f4lmk_ns f4lmk_ns vss {cwire}
Cw_f4ls_ps f4ls_ps vss {cwire}
Cw_f4l_s f4l_s vss {cwire}
Cw_f4ls_ns f4ls_ns vss {cwire}
Cw_f4l_qb f4l_qb vss {cwire}
Cw_f4lsk_ps f4lsk_ps vss {cwire}
Cw_f4lsk_ns f4lsk_ns vss {cwire}
Cw_f4l_ln f4l_ln vss {cwire}
Cw_f4lls_m f4lls_m vss {cwire}
Cw_f4l_bn f4l_bn vss {cwire}
Cw_f4lbs_m f4lbs_m vss {cwire}
.ends rx_dcopy
