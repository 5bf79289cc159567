.subckt rx_ckrx wckp wckn ck ckb vdd vss
* ac coupling and self-bias: each first inverter sits at its own trip point
Ccouple1p wckp gate1_p {100f*cspread} $ 100 fF: 94 % of the swing past the ~6 fF miller input of stage 1
Ccouple1n wckn gate1_n {100f*cspread} $ 100 fF: as ccouple1p
Rbias1p gate1_p out1_p {50k*rspread} $ 50 kohm: over the dc gain of ~40 (gmid tt rvt, 0.35 V), input pole ~1 GHz
Rbias1n gate1_n out1_n {50k*rspread} $ 50 kohm: as rbias1p
* stage 1
Nstage1p_p out1_p gate1_p vdd vdd pmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: node charge for noise, rj 0.14 ps at ss in a draft (8 fins: 0.17)
Nstage1p_n out1_p gate1_p vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: node charge for noise, rj 0.14 ps at ss in a draft (8 fins: 0.17)
Nstage1n_p out1_n gate1_n vdd vdd pmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: as stage1p
Nstage1n_n out1_n gate1_n vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: as stage1p
* stage 2, coupled and self-biased as stage 1, so that its mismatch does not offset stage 1
Ccouple2p out1_p gate2_p {50f*cspread} $ 50 fF: 93 % of the swing past the ~4 fF miller input of stage 2
Ccouple2n out1_n gate2_n {50f*cspread} $ 50 fF: as ccouple2p
Rbias2p gate2_p out2_p {100k*rspread} $ 100 kohm: input pole ~1 GHz with 50 fF, as stage 1
Rbias2n gate2_n out2_n {100k*rspread} $ 100 kohm: as rbias2p
Nstage2p_p out2_p gate2_p vdd vdd pmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: same ratio as stage 1, fo1 into s3 (delay tt rvt n4 fo1 5.7 ps)
Nstage2p_n out2_p gate2_p vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: same ratio as stage 1, fo1 into s3 (delay tt rvt n4 fo1 5.7 ps)
Nstage2n_p out2_n gate2_n vdd vdd pmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: as stage2p
Nstage2n_n out2_n gate2_n vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: as stage2p
* stage 3, weakly cross-coupled
Nstage3p_p out3_p out2_p vdd vdd pmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: fo1 into the 8-fin output stage (delay tt rvt n4 fo1 5.7 ps)
Nstage3p_n out3_p out2_p vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: fo1 into the 8-fin output stage (delay tt rvt n4 fo1 5.7 ps)
Nstage3n_p out3_n out2_n vdd vdd pmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: as stage3p
Nstage3n_n out3_n out2_n vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: as stage3p
Ncross3p_p out3_p out3_n vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: a quarter of stage 3, below the gain that would latch
Ncross3p_n out3_p out3_n vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: a quarter of stage 3, below the gain that would latch
Ncross3n_p out3_n out3_p vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: as cross3p
Ncross3n_n out3_n out3_p vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: as cross3p
* output
Noutp_p ck out3_p vdd vdd pmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: rx_ckbuf's 16-fin input and wire, fo2 (delay tt rvt n4 fo1 5.7 ps)
Noutp_n ck out3_p vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: rx_ckbuf's 16-fin input and wire, fo2 (delay tt rvt n4 fo1 5.7 ps)
Noutn_p ckb out3_n vdd vdd pmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: as outp
Noutn_n ckb out3_n vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: as outp
Ncross4p_p ck ckb vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: a quarter of the output stage, ck and ckb cross together
Ncross4p_n ck ckb vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: a quarter of the output stage, ck and ckb cross together
Ncross4n_p ckb ck vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: as cross4p
Ncross4n_n ckb ck vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: as cross4p
Cw_gate1_p gate1_p vss {cwire}
Cw_gate1_n gate1_n vss {cwire}
Cw_gate2_p gate2_p vss {cwire}
Cw_gate2_n gate2_n vss {cwire}
Cw_out1_p out1_p vss {cwire}
Cw_out1_n out1_n vss {cwire}
Cw_out2_p out2_p vss {cwire}
Cw_out2_n out2_n vss {cwire}
Cw_out3_p out3_p vss {cwire}
Cw_out3_n out3_n vss {cwire}
Cw_ck ck vss {cwire}
Cw_ckb ckb vss {cwire}
.ends rx_ckrx
