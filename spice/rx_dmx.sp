.subckt rx_dmx d ck q vdd vss
* local clocks: 2-fin clock pin as before, 12 to 24 pins a tree clock
* (delay table rvt tt n1 fo4 13.5 ps)
Nckn_p ckn ck vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckn_n ckn ck vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckp_p ckp ckn vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckp_n ckp ckn vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* master, clocked inverter open while ck is low; clock devices beside the node
* so that a data edge while closed shares no charge with it
Nm_pd mp d vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nm_pc m ckp mp vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nm_nc m ckn mn vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nm_nd mn d vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* slave, clocked inverter open while ck is high, drives q: one next d pin and wire;
* lvt stacks, dynamic for at most 333 ps (ck15 low), leakage about 2 mV at ss
Ns_pd sp m vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns_pc q ckn sp vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns_nc q ckp sn vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns_nd sn m vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw_ckn ckn vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_mp mp vss {cwire}
Cw_m m vss {cwire}
Cw_mn mn vss {cwire}
Cw_sp sp vss {cwire}
Cw_sn sn vss {cwire}
Cw_q q vss {cwire}
.ends rx_dmx
