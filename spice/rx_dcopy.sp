.subckt rx_dcopy ck mode d_h d_m d_l t_h t_m t_l c_h c_m c_l s3h s3m s3l p3h p3m p3l s4h s4m s4l p4h p4m p4l
+ vdd vss
* Copies of the decisions 3 and 4 UI back for one phase's tap-3 and tap-4 selects (design review C5, C11).
* ck: this phase's launch. d_x: the other phase's hold latch (its detector's q), which holds that phase's
* decision n-3 when this phase's launch n rises and is overwritten by n-1 later (35 ps or more at ff).
* t_x: the other phase's tap-3 copies, which hold this phase's n-4 from the other launch before.
* Each is taken by a static master-slave flop on the launch delayed by four inverters ("a little delayed":
* the master closes four inverter delays after the launch rises), so that the copy is not overwritten
* by the next decision and holds for a whole 2-UI cycle, outside the 1-UI loop.
* c_x: the tap-3 copies (decision high: high) for the other phase's tap-4 flops.
* s3x, s4x: line selects, mode and not the copy (a decision below the threshold connects the line's bank);
* p3x, p4x: buffer selects, mode and the copy. mode low holds every select low: no bank of taps 3 and 4 is
* connected and the receiver is the specification's two-tap one.
* clock: the launch through four inverters of delay (2/2, 2/2, 2/2, 3/3 fins: the latest decision n-3 is written about
* 30 ps after the launch at ss), then 6/6 and 12/12 into six flops' clock devices (at ss the launch is low for only about 36 ps)
Nckd1_p ckd1 ck vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd1_n ckd1 ck vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd2_p ckd2 ckd1 vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd2_n ckd2 ckd1 vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd3_p ckd3 ckd2 vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd3_n ckd3 ckd2 vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd4_p ckd4 ckd3 vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckd4_n ckd4 ckd3 vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckb_p ckb ckd4 vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckb_n ckb ckd4 vss vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckp_p ckp ckb vdd vdd pmos_lvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckp_n ckp ckb vss vss nmos_lvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* mode complement, static
Nmodeb_p modeb mode vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nmodeb_n modeb mode vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-3 copy of the H decision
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
Nf3hs_pd f3hs_ps f3h_m vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hs_pc c_h ckb f3hs_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hs_nc c_h ckp f3hs_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hs_nd f3hs_ns f3h_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsi_p f3h_qb c_h vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsi_n f3h_qb c_h vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsk_pd f3hsk_ps f3h_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsk_pc c_h ckp f3hsk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsk_nc c_h ckb f3hsk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hsk_nd f3hsk_ns f3h_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hl_pa f3hl_m c_h vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hl_pb s3h modeb f3hl_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hl_na s3h c_h vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hl_nb s3h modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hb_pa f3hb_m f3h_qb vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hb_pb p3h modeb f3hb_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hb_na p3h f3h_qb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3hb_nb p3h modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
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
Nf3ms_pc c_m ckb f3ms_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ms_nc c_m ckp f3ms_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ms_nd f3ms_ns f3m_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msi_p f3m_qb c_m vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msi_n f3m_qb c_m vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msk_pd f3msk_ps f3m_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msk_pc c_m ckp f3msk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msk_nc c_m ckb f3msk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3msk_nd f3msk_ns f3m_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ml_pa f3ml_m c_m vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ml_pb s3m modeb f3ml_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ml_na s3m c_m vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ml_nb s3m modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mb_pa f3mb_m f3m_qb vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mb_pb p3m modeb f3mb_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mb_na p3m f3m_qb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3mb_nb p3m modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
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
Nf3ls_pc c_l ckb f3ls_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ls_nc c_l ckp f3ls_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ls_nd f3ls_ns f3l_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsi_p f3l_qb c_l vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsi_n f3l_qb c_l vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsk_pd f3lsk_ps f3l_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsk_pc c_l ckp f3lsk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsk_nc c_l ckb f3lsk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lsk_nd f3lsk_ns f3l_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ll_pa f3ll_m c_l vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ll_pb s3l modeb f3ll_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ll_na s3l c_l vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3ll_nb s3l modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lb_pa f3lb_m f3l_qb vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lb_pb p3l modeb f3lb_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lb_na p3l f3l_qb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf3lb_nb p3l modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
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
Nf4hs_pc f4h_q ckb f4hs_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hs_nc f4h_q ckp f4hs_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hs_nd f4hs_ns f4h_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsi_p f4h_qb f4h_q vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsi_n f4h_qb f4h_q vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsk_pd f4hsk_ps f4h_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsk_pc f4h_q ckp f4hsk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsk_nc f4h_q ckb f4hsk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hsk_nd f4hsk_ns f4h_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hl_pa f4hl_m f4h_q vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hl_pb s4h modeb f4hl_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hl_na s4h f4h_q vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hl_nb s4h modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hb_pa f4hb_m f4h_qb vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hb_pb p4h modeb f4hb_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hb_na p4h f4h_qb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4hb_nb p4h modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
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
Nf4ms_pc f4m_q ckb f4ms_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ms_nc f4m_q ckp f4ms_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ms_nd f4ms_ns f4m_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msi_p f4m_qb f4m_q vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msi_n f4m_qb f4m_q vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msk_pd f4msk_ps f4m_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msk_pc f4m_q ckp f4msk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msk_nc f4m_q ckb f4msk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4msk_nd f4msk_ns f4m_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ml_pa f4ml_m f4m_q vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ml_pb s4m modeb f4ml_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ml_na s4m f4m_q vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ml_nb s4m modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mb_pa f4mb_m f4m_qb vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mb_pb p4m modeb f4mb_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mb_na p4m f4m_qb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4mb_nb p4m modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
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
Nf4ls_pc f4l_q ckb f4ls_ps vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ls_nc f4l_q ckp f4ls_ns vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ls_nd f4ls_ns f4l_m vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsi_p f4l_qb f4l_q vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsi_n f4l_qb f4l_q vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsk_pd f4lsk_ps f4l_qb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsk_pc f4l_q ckp f4lsk_ps vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsk_nc f4l_q ckb f4lsk_ns vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lsk_nd f4lsk_ns f4l_qb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ll_pa f4ll_m f4l_q vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ll_pb s4l modeb f4ll_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ll_na s4l f4l_q vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4ll_nb s4l modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lb_pa f4lb_m f4l_qb vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lb_pb p4l modeb f4lb_m vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lb_na p4l f4l_qb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nf4lb_nb p4l modeb vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw_ckd1 ckd1 vss {cwire}
Cw_ckd2 ckd2 vss {cwire}
Cw_ckd3 ckd3 vss {cwire}
Cw_ckd4 ckd4 vss {cwire}
Cw_ckb ckb vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_modeb modeb vss {cwire}
Cw_f3hm_ps f3hm_ps vss {cwire}
Cw_f3hm_ns f3hm_ns vss {cwire}
Cw_f3h_m f3h_m vss {cwire}
Cw_f3h_mb f3h_mb vss {cwire}
Cw_f3hmk_ps f3hmk_ps vss {cwire}
Cw_f3hmk_ns f3hmk_ns vss {cwire}
Cw_f3hs_ps f3hs_ps vss {cwire}
Cw_f3hs_ns f3hs_ns vss {cwire}
Cw_f3h_qb f3h_qb vss {cwire}
Cw_f3hsk_ps f3hsk_ps vss {cwire}
Cw_f3hsk_ns f3hsk_ns vss {cwire}
Cw_f3hl_m f3hl_m vss {cwire}
Cw_f3hb_m f3hb_m vss {cwire}
Cw_f3mm_ps f3mm_ps vss {cwire}
Cw_f3mm_ns f3mm_ns vss {cwire}
Cw_f3m_m f3m_m vss {cwire}
Cw_f3m_mb f3m_mb vss {cwire}
Cw_f3mmk_ps f3mmk_ps vss {cwire}
Cw_f3mmk_ns f3mmk_ns vss {cwire}
Cw_f3ms_ps f3ms_ps vss {cwire}
Cw_f3ms_ns f3ms_ns vss {cwire}
Cw_f3m_qb f3m_qb vss {cwire}
Cw_f3msk_ps f3msk_ps vss {cwire}
Cw_f3msk_ns f3msk_ns vss {cwire}
Cw_f3ml_m f3ml_m vss {cwire}
Cw_f3mb_m f3mb_m vss {cwire}
Cw_f3lm_ps f3lm_ps vss {cwire}
Cw_f3lm_ns f3lm_ns vss {cwire}
Cw_f3l_m f3l_m vss {cwire}
Cw_f3l_mb f3l_mb vss {cwire}
Cw_f3lmk_ps f3lmk_ps vss {cwire}
Cw_f3lmk_ns f3lmk_ns vss {cwire}
Cw_f3ls_ps f3ls_ps vss {cwire}
Cw_f3ls_ns f3ls_ns vss {cwire}
Cw_f3l_qb f3l_qb vss {cwire}
Cw_f3lsk_ps f3lsk_ps vss {cwire}
Cw_f3lsk_ns f3lsk_ns vss {cwire}
Cw_f3ll_m f3ll_m vss {cwire}
Cw_f3lb_m f3lb_m vss {cwire}
Cw_f4hm_ps f4hm_ps vss {cwire}
Cw_f4hm_ns f4hm_ns vss {cwire}
Cw_f4h_m f4h_m vss {cwire}
Cw_f4h_mb f4h_mb vss {cwire}
Cw_f4hmk_ps f4hmk_ps vss {cwire}
Cw_f4hmk_ns f4hmk_ns vss {cwire}
Cw_f4hs_ps f4hs_ps vss {cwire}
Cw_f4hs_ns f4hs_ns vss {cwire}
Cw_f4h_q f4h_q vss {cwire}
Cw_f4h_qb f4h_qb vss {cwire}
Cw_f4hsk_ps f4hsk_ps vss {cwire}
Cw_f4hsk_ns f4hsk_ns vss {cwire}
Cw_f4hl_m f4hl_m vss {cwire}
Cw_f4hb_m f4hb_m vss {cwire}
Cw_f4mm_ps f4mm_ps vss {cwire}
Cw_f4mm_ns f4mm_ns vss {cwire}
Cw_f4m_m f4m_m vss {cwire}
Cw_f4m_mb f4m_mb vss {cwire}
Cw_f4mmk_ps f4mmk_ps vss {cwire}
Cw_f4mmk_ns f4mmk_ns vss {cwire}
Cw_f4ms_ps f4ms_ps vss {cwire}
Cw_f4ms_ns f4ms_ns vss {cwire}
Cw_f4m_q f4m_q vss {cwire}
Cw_f4m_qb f4m_qb vss {cwire}
Cw_f4msk_ps f4msk_ps vss {cwire}
Cw_f4msk_ns f4msk_ns vss {cwire}
Cw_f4ml_m f4ml_m vss {cwire}
Cw_f4mb_m f4mb_m vss {cwire}
Cw_f4lm_ps f4lm_ps vss {cwire}
Cw_f4lm_ns f4lm_ns vss {cwire}
Cw_f4l_m f4l_m vss {cwire}
Cw_f4l_mb f4l_mb vss {cwire}
Cw_f4lmk_ps f4lmk_ps vss {cwire}
Cw_f4lmk_ns f4lmk_ns vss {cwire}
Cw_f4ls_ps f4ls_ps vss {cwire}
Cw_f4ls_ns f4ls_ns vss {cwire}
Cw_f4l_q f4l_q vss {cwire}
Cw_f4l_qb f4l_qb vss {cwire}
Cw_f4lsk_ps f4lsk_ps vss {cwire}
Cw_f4lsk_ns f4lsk_ns vss {cwire}
Cw_f4ll_m f4ll_m vss {cwire}
Cw_f4lb_m f4lb_m vss {cwire}
.ends rx_dcopy
