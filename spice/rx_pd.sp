.subckt rx_pd a b rck up dn q qb d vdd vss
* arbiter
Narbp_pin ga a vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: resets the node within the 50 ps that the inputs stay low at ff, light on the pair otherwise
Narbp_pcross ga gb vdd vdd pmos_slvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins slvt: regeneration, tau 2.6 ps at ss (gmid table slvt ss vgs 0.35: gm/id 7.4, 9.1 uA a fin)
Narbp_ncross ga gb ma vss nmos_slvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins slvt: regeneration; its drain, not the input device's, sits on the node
Narbp_nin ma a vss vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins slvt: wider than the cross pair so that it barely degenerates it
Narbn_pin gb b vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: resets the node within the 50 ps that the inputs stay low at ff, light on the pair otherwise
Narbn_pcross gb ga vdd vdd pmos_slvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins slvt: regeneration, tau 2.6 ps at ss (gmid table slvt ss vgs 0.35: gm/id 7.4, 9.1 uA a fin)
Narbn_ncross gb ga mb vss nmos_slvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins slvt: regeneration; its drain, not the input device's, sits on the node
Narbn_nin mb b vss vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins slvt: wider than the cross pair so that it barely degenerates it
* metastability filter
Nfiltup_p fu ga gb vdd pmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: passes the grant once the pair has split by a threshold; loads the pair by 2 fins only
Nfiltup_n fu ga vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: holds the grant low while idle
Nfiltdn_p fd gb ga vdd pmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: passes the grant once the pair has split by a threshold; loads the pair by 2 fins only
Nfiltdn_n fd gb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: holds the grant low while idle
* select drivers
Nupfirst_p upb fu vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: fo4 into the last stage (delay table slvt n4 fo4 10.4 ps ss)
Nupfirst_n upb fu vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: fo4 into the last stage (delay table slvt n4 fo4 10.4 ps ss)
Nuplast_p up upb vdd vdd pmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: three banks' select gates, 93 fins (5.4 fF, gmid table rvt cgg 0.058 fF a fin) and wire, 12 ps at ss
Nuplast_n up upb vss vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: three banks' select gates, 93 fins (5.4 fF, gmid table rvt cgg 0.058 fF a fin) and wire, 12 ps at ss
Ndnfirst_p dnb fd vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: fo4 into the last stage (delay table slvt n4 fo4 10.4 ps ss)
Ndnfirst_n dnb fd vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: fo4 into the last stage (delay table slvt n4 fo4 10.4 ps ss)
Ndnlast_p dn dnb vdd vdd pmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: three banks' select gates, 93 fins (5.4 fF, gmid table rvt cgg 0.058 fF a fin) and wire, 12 ps at ss
Ndnlast_n dn dnb vss vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: three banks' select gates, 93 fins (5.4 fF, gmid table rvt cgg 0.058 fF a fin) and wire, 12 ps at ss
* hold latch, open while a and b are high
* the enable gates take a and b directly, so a falling input closes the latch before the grant that
* the falling inputs leave behind can reach it; the grant comes from the select outputs to keep the filter light
Nsetgate_pa setb a vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nsetgate_pb setb b vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nsetgate_pc setb up vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nsetgate_na setb a ms1 vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nsetgate_nb ms1 b ms2 vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nsetgate_nc ms2 up vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nresetgate_pa resetb a vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nresetgate_pb resetb b vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nresetgate_pc resetb dn vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nresetgate_na resetb a mr1 vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nresetgate_nb mr1 b mr2 vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nresetgate_nc mr2 dn vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: three-high stack pulls the latch over within 15 ps at ss, 3 fins of load on each input
Nholdq_pa hold setb vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: hold latch, drives the 6-fin output inverter and the flop within 10 ps at ss
Nholdq_pb hold holdb vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: hold latch, drives the 6-fin output inverter and the flop within 10 ps at ss
Nholdq_na hold setb mh1 vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: hold latch, drives the 6-fin output inverter and the flop within 10 ps at ss
Nholdq_nb mh1 holdb vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: hold latch, drives the 6-fin output inverter and the flop within 10 ps at ss
Nholdqb_pa holdb resetb vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: hold latch, drives the 6-fin output inverter and the flop within 10 ps at ss
Nholdqb_pb holdb hold vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: hold latch, drives the 6-fin output inverter and the flop within 10 ps at ss
Nholdqb_na holdb resetb mh2 vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: hold latch, drives the 6-fin output inverter and the flop within 10 ps at ss
Nholdqb_nb mh2 hold vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: hold latch, drives the 6-fin output inverter and the flop within 10 ps at ss
Nqout_p q holdb vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: three banks' tap-2 selects (5.4 fF) and the flop, not timing critical
Nqout_n q holdb vss vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: three banks' tap-2 selects (5.4 fF) and the flop, not timing critical
Nqbout_p qb hold vdd vdd pmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: three banks' tap-2 selects (5.4 fF) and the flop, not timing critical
Nqbout_n qb hold vss vss nmos_lvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: three banks' tap-2 selects (5.4 fF) and the flop, not timing critical
* retiming flop clocks
Nckn_p ckn rck vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: local clock, four transmission gates
Nckn_n ckn rck vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: local clock, four transmission gates
Nckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: local clock, four transmission gates
Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: local clock, four transmission gates
* master, open while rck is low
Ndin_p di holdb vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: isolates the latch from the master
Ndin_n di holdb vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: isolates the latch from the master
Nmtg_n m1 ckn di vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: writes the flop node against a 1-fin keeper
Nmtg_p m1 ckp di vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: writes the flop node against a 1-fin keeper
Nm2_p m2 m1 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: drives keeper and slave gate only
Nm2_n m2 m1 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: drives keeper and slave gate only
Nmf_p mf m2 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper, off while writing
Nmf_n mf m2 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper, off while writing
Nmkeep_n m1 ckp mf vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper gate, minimum
Nmkeep_p m1 ckn mf vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper gate, minimum
* slave, open while rck is high
Nstg_n s1 ckp m2 vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: writes the flop node against a 1-fin keeper
Nstg_p s1 ckn m2 vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: writes the flop node against a 1-fin keeper
Ns2_p s2 s1 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: drives keeper and output stage
Ns2_n s2 s1 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: drives keeper and output stage
Nsf_p sf s2 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper, off while writing
Nsf_n sf s2 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper, off while writing
Nskeep_n s1 ckn sf vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper gate, minimum
Nskeep_p s1 ckp sf vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper gate, minimum
Ndout_p d s2 vdd vdd pmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: demux flop input and wire, fo2 edge (delay table lvt n2 fo1 5.2 ps tt)
Ndout_n d s2 vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: demux flop input and wire, fo2 edge (delay table lvt n2 fo1 5.2 ps tt)
Cw_ga ga vss {cwire}
Cw_gb gb vss {cwire}
Cw_ma ma vss {cwire}
Cw_mb mb vss {cwire}
Cw_fu fu vss {cwire}
Cw_fd fd vss {cwire}
Cw_upb upb vss {cwire}
Cw_up up vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_dn dn vss {cwire}
Cw_setb setb vss {cwire}
Cw_resetb resetb vss {cwire}
Cw_ms1 ms1 vss {cwire}
Cw_ms2 ms2 vss {cwire}
Cw_mr1 mr1 vss {cwire}
Cw_mr2 mr2 vss {cwire}
Cw_hold hold vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_mh1 mh1 vss {cwire}
Cw_mh2 mh2 vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
Cw_ckn ckn vss {cwire}
Cw_ckp ckp vss {cwire}
Cw_di di vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
Cw_mf mf vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_sf sf vss {cwire}
Cw_d d vss {cwire}
.ends rx_pd
