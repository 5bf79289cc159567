.subckt rx_dmx d ck q vdd vss
* local clocks: 2-fin clock pin as before, 12 to 24 pins a tree clock
* (delay table rvt tt n1 fo4 13.5 ps); ckp 2 fins: it drives 5 fins of clock gates, and the
* slave's pull-down and the master's close wait on it
Nckn_p ckn ck vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckn_n ckn ck vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckp_p ckp ckn vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nckp_n ckp ckn vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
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
* master held while ck is high: inverter and 1-fin clocked inverter, off while the
* master is open, so that a parked clock leaves no node to leakage (slow and cold);
* clock devices at the rails, so that turning on shares no charge with the node
Nmi_p mb m vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nmi_n mb m vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nmk_pc mkp ckn vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nmk_pd m mb mkp vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nmk_nd m mb mkn vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nmk_nc mkn ckp vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* slave, clocked inverter open while ck is high, drives q: one next d pin, its own
* inverter, its keeper and wire; 2 fins keep the slower clock-to-q within about 6 ps
* of the dynamic flop's at ss (42.3 against 36.2 ps, falling)
Ns_pd sp m vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns_pc q ckn sp vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns_nc q ckp sn vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns_nd sn m vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* slave held while ck is low, as the master
Nsi_p qb q vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nsi_n qb q vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nsk_pc skp ckp vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nsk_pd q qb skp vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nsk_nd q qb skn vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nsk_nc skn ckn vss vss nmos_lvt l=20n nfin=1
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
Cw_mb mb vss {cwire}
Cw_mkp mkp vss {cwire}
Cw_mkn mkn vss {cwire}
Cw_qb qb vss {cwire}
Cw_skp skp vss {cwire}
Cw_skn skn vss {cwire}
.ends rx_dmx
