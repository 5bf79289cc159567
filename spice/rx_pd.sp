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
* select latch
* two NANDs: a filter output that falls sets its grant through a pmos of the select driver's size and
* resets the other through the nmos stack, so each grant holds the decision until the next opposite one
* and stays on through the other phase's tap-1 window at every launch width; 20-fin pull-up into four
* cells' select buffers (48 fins of gate) and the wire, the stack 4 fins (more load on the filter output cost 2 ps at ss), the holding pmos 2
Nup_set up fub vdd vdd pmos_slvt l=20n nfin=20
+ asej={20*1.458e-15} adej={20*1.458e-15} psej={20*1.08e-7} pdej={20*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nup_hold up dn vdd vdd pmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nup_clr up dn mup vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nup_clrf mup fub vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ndn_set dn fdb vdd vdd pmos_slvt l=20n nfin=20
+ asej={20*1.458e-15} adej={20*1.458e-15} psej={20*1.08e-7} pdej={20*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ndn_hold dn up vdd vdd pmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ndn_clr dn up mdn vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ndn_clrf mdn fdb vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-2 select outputs
* q follows up and qb follows dn; four cells' selects each, not timing critical (delay table lvt ss n4 fo4 12.3 ps)
Nqb_p qb up vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nqb_n qb up vss vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nq_p q dn vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nq_n q dn vss vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* retimed output
* the latch's own set is the strobe; two demux d pins and wire
Nd_p d dn vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nd_n d dn vss vss nmos_lvt l=20n nfin=2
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
Cw_mup mup vss {cwire}
Cw_mdn mdn vss {cwire}
Cw_qb qb vss {cwire}
Cw_q q vss {cwire}
Cw_d d vss {cwire}
.ends rx_pd
