.subckt tx_ckbuf ckin ck ckb vdd vss
Nmi1p nb ckin vdd vdd pmos_rvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: p wider, rise matches fall
Nmi1n nb ckin vss vss nmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: light load on the clock input
* always-on pass gate matches the inverter of the other phase
Ntgn ckin vdd nt vss nmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: delay of the inverter beside it
Ntgp ckin vss nt vdd pmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: delay of the inverter beside it
* weak cross-coupled pairs pull the phases into line
Nmxap nb nt vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: aligns without fighting the path
Nmxan nb nt vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: aligns without fighting the path
Nmxbp nt nb vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: aligns without fighting the path
Nmxbn nt nb vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: aligns without fighting the path
Nmc1p ct nt vdd vdd pmos_rvt l=20n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*1.08e-7} pdej={10*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 10 fins: fanout 3, p wider for equal edges
Nmc1n ct nt vss vss nmos_rvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: fanout 3
Nmc2p ck ct vdd vdd pmos_rvt l=20n nfin=44 asej={44*1.458e-15} adej={44*1.458e-15} psej={44*1.08e-7} pdej={44*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 44 fins: drives eight muxes (120 fins), p wider for equal edges
Nmc2n ck ct vss vss nmos_rvt l=20n nfin=28 asej={28*1.458e-15} adej={28*1.458e-15} psej={28*1.08e-7} pdej={28*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 28 fins: drives eight muxes
Nmd1p cb nb vdd vdd pmos_rvt l=20n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*1.08e-7} pdej={10*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 10 fins: same as the other phase
Nmd1n cb nb vss vss nmos_rvt l=20n nfin=8 asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: same as the other phase
Nmd2p ckb cb vdd vdd pmos_rvt l=20n nfin=44 asej={44*1.458e-15} adej={44*1.458e-15} psej={44*1.08e-7} pdej={44*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 44 fins: same as the other phase
Nmd2n ckb cb vss vss nmos_rvt l=20n nfin=28 asej={28*1.458e-15} adej={28*1.458e-15} psej={28*1.08e-7} pdej={28*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 28 fins: same as the other phase
Nmxcp ckb ck vdd vdd pmos_rvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: output pair, aligns the last edges
Nmxcn ckb ck vss vss nmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: output pair
Nmxdp ck ckb vdd vdd pmos_rvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: output pair, aligns the last edges
Nmxdn ck ckb vss vss nmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: output pair
Cw_nb nb vss {cwire}
Cw_nt nt vss {cwire}
Cw_ct ct vss {cwire}
Cw_cb cb vss {cwire}
.ends tx_ckbuf
