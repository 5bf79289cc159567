.subckt rx_pd a b up dn q qb d vdd vss
* arbiter, a wins when ga falls
* nmos wide against pcross: the pair reaches its balance point in 7 ps at ss;
* tau 4 ps at ss (gmid table slvt ss vgs 0.35: gm/id 7.3, 9.9 uA a fin)
Npin_a ga a vdd vdd pmos_slvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Npcross_a ga gb vdd vdd pmos_slvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nncross_a ga gb ma vss nmos_slvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nnin_a ma a vss vss nmos_slvt l=20n nfin=24
+ asej={24*1.458e-15} adej={24*1.458e-15} psej={24*1.08e-7} pdej={24*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Npin_b gb b vdd vdd pmos_slvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Npcross_b gb ga vdd vdd pmos_slvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nncross_b gb ga mb vss nmos_slvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nnin_b mb b vss vss nmos_slvt l=20n nfin=24
+ asej={24*1.458e-15} adej={24*1.458e-15} psej={24*1.08e-7} pdej={24*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* equaliser while both inputs low
* a reset cut short by 36 ps of low inputs at ss then biases no side
Neq_a ga a me vdd pmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Neq_b gb b me vdd pmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* metastability filter
* fub falls once gb exceeds ga by a threshold, precharged while a is low
Nfu_n fub gb ga vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nfu_p fub a vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nfd_n fdb ga gb vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nfd_p fdb b vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* select drivers
* 20-fin pull-up into three cells' selects (6.1 fF), 7 ps at ss; 2-fin hold-low
Nup_p up fub vdd vdd pmos_slvt l=20n nfin=20
+ asej={20*1.458e-15} adej={20*1.458e-15} psej={20*1.08e-7} pdej={20*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nup_n up fub vss vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ndn_p dn fdb vdd vdd pmos_slvt l=20n nfin=20
+ asej={20*1.458e-15} adej={20*1.458e-15} psej={20*1.08e-7} pdej={20*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ndn_n dn fdb vss vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* grant release
* 12 fins pull a select below 0.2 V before the next edges at ss
Nan_p an a vdd vdd pmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nan_n an a vss vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nbn_p bn b vdd vdd pmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nbn_n bn b vss vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nuprel up an vss vss nmos_slvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ndnrel dn bn vss vss nmos_slvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* hold latch
* written only while both inputs are high: a grant left by falling inputs meets a low input;
* 6-fin stacks overpower the 2-fin pull-ups
Nset_up qib up ms vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nset_b ms b vss vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nrst_dn qi dn mr vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nrst_a mr a vss vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nhq_p qi qib vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nhq_n qi qib vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nhqb_p qib qi vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nhqb_n qib qi vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-2 select outputs
* three cells' selects each, not timing critical (delay table lvt ss n4 fo4 12.3 ps)
Nqb_p qb qi vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nqb_n qb qi vss vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nq_p q qb vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nq_n q qb vss vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* retimed output
* the hold latch's write is the strobe; two demux d pins and wire
Nd_p d qib vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nd_n d qib vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_ma ma vss {cwire}
Cw_mb mb vss {cwire}
Cw_me me vss {cwire}
Cw_fub fub vss {cwire}
Cw_fdb fdb vss {cwire}
Cw_up up vss {cwire}
Cw_dn dn vss {cwire}
Cw_an an vss {cwire}
Cw_bn bn vss {cwire}
Cw_qi qi vss {cwire}
Cw_qib qib vss {cwire}
Cw_ms ms vss {cwire}
Cw_mr mr vss {cwire}
Cw_qb qb vss {cwire}
Cw_q q vss {cwire}
Cw_d d vss {cwire}
.ends rx_pd
