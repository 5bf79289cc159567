.subckt tx_predrv in pu pd vdd vss
Nm1p a in vdd vdd pmos_rvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: fanout 4.7 to x; fo4 edge 11.7 ps tt (delay table rvt n4)
Nm1n a in vss vss nmos_rvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: equal rise and fall
Nm2p x a vdd vdd pmos_rvt l=20n nfin=28 asej={28*1.458e-15} adej={28*1.458e-15} psej={28*1.08e-7} pdej={28*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 28 fins: fanout 5 into the final gates (134 fins)
Nm2n x a vss vss nmos_rvt l=20n nfin=28 asej={28*1.458e-15} adej={28*1.458e-15} psej={28*1.08e-7} pdej={28*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 28 fins: equal rise and fall
* pu = nand(x, not pd): the sst pmos turns on only once the nmos is off
Nmua pu x vdd vdd pmos_lvt l=20n nfin=38 asej={38*1.458e-15} adej={38*1.458e-15} psej={38*1.08e-7} pdej={38*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 38 fins lvt: turn-off edge into the 4.5 fF sst pmos gate, slowest edge at ss (fo4 lvt edge 14.7 ps ss, delay table)
Nmub pu pdb vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: holds pu high while pd is high
Nmuc pu pdb us vss nmos_lvt l=20n nfin=40 asej={40*1.458e-15} adej={40*1.458e-15} psej={40*1.08e-7} pdej={40*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 40 fins lvt: series pair, turn-on edge; late input on top
Nmud us x vss vss nmos_lvt l=20n nfin=40 asej={40*1.458e-15} adej={40*1.458e-15} psej={40*1.08e-7} pdej={40*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 40 fins lvt: series pair, turn-on edge
* pd = nor(x, not pu): the sst nmos turns on only once the pmos is off
Nmda pd x vss vss nmos_lvt l=20n nfin=28 asej={28*1.458e-15} adej={28*1.458e-15} psej={28*1.08e-7} pdej={28*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 28 fins lvt: turn-off edge into the 3.1 fF sst nmos gate
Nmdb pd pub vss vss nmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: holds pd low while pu is low
Nmdc pd pub ds vdd pmos_lvt l=20n nfin=40 asej={40*1.458e-15} adej={40*1.458e-15} psej={40*1.08e-7} pdej={40*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 40 fins lvt: series pair, turn-on edge; late input on top
Nmdd ds x vdd vdd pmos_lvt l=20n nfin=40 asej={40*1.458e-15} adej={40*1.458e-15} psej={40*1.08e-7} pdej={40*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 40 fins lvt: series pair, turn-on edge
* gate sensors
Nmsp pdb pd vdd vdd pmos_rvt l=20n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*1.08e-7} pdej={10*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 10 fins: drives the 43 fins of the pull-up stack
Nmsn pdb pd vss vss nmos_rvt l=20n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*1.08e-7} pdej={10*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 10 fins: equal rise and fall
Nmtp pub pu vdd vdd pmos_rvt l=20n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*1.08e-7} pdej={10*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 10 fins: drives the 43 fins of the pull-down stack
Nmtn pub pu vss vss nmos_rvt l=20n nfin=10 asej={10*1.458e-15} adej={10*1.458e-15} psej={10*1.08e-7} pdej={10*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 10 fins: equal rise and fall
Cw_a a vss {cwire}
Cw_x x vss {cwire}
Cw_us us vss {cwire}
Cw_ds ds vss {cwire}
Cw_pdb pdb vss {cwire}
Cw_pub pub vss {cwire}
Cw_pu pu vss {cwire}
Cw_pd pd vss {cwire}
.ends tx_predrv
