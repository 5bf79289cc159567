.subckt rx_dvtc vin vref en outp outn vdd vss
* launch buffer: lvt, fanout about 4; en2 drives both falling stages and their resets (about 30 fF)
Nbuf1_p enb en vdd vdd pmos_lvt l=20n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={24*1.08e-7} pdej={24*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nbuf1_n enb en vss vss nmos_lvt l=20n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={24*1.08e-7} pdej={24*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nbuf2_p en2 enb vdd vdd pmos_lvt l=20n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={96*1.08e-7} pdej={96*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nbuf2_n en2 enb vss vss nmos_lvt l=20n nfin=96 asej={96*1.458e-15} adej={96*1.458e-15} psej={96*1.08e-7} pdej={96*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* reset of the rising stages, high while en is low
Nrst_p rst en2 vdd vdd pmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*1.08e-7} pdej={32*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nrst_n rst en2 vss vss nmos_lvt l=20n nfin=32 asej={32*1.458e-15} adej={32*1.458e-15} psej={32*1.08e-7} pdej={32*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* p line: falling stage on vin
* slvt signal nmos, 140 fins: 0.8 mA at vgs 0.35 (gmid table, nmos slvt tt 11.4 uA a fin, gm/id 8.2);
* the fixed nmos (gate at vdd, 24 fins) carries about as much again, so that the 1/I delay and the
* exponential current bend against each other; the 130-fin switch is a cascode, not a limit;
* 54 fF to vdd sets about 14 ps down to the trip of the rising stage's switch (vdd - |vtp|)
* reset 160 fins: at ss en is low for only 31 ps, and the falling node must be back within 6 % of vdd
Nreset1_p ap en2 vdd vdd pmos_lvt l=20n nfin=160 asej={160*1.458e-15} adej={160*1.458e-15} psej={160*1.08e-7} pdej={160*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nswitch1_p ap en2 m1p vss nmos_slvt l=20n nfin=130 asej={130*1.458e-15} adej={130*1.458e-15} psej={130*1.08e-7} pdej={130*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nfixed1_p m1p vdd vss vss nmos_slvt l=20n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={24*1.08e-7} pdej={24*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nsignal1_p m1p vin vss vss nmos_slvt l=20n nfin=140 asej={140*1.458e-15} adej={140*1.458e-15} psej={140*1.08e-7} pdej={140*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Cstage1_p ap vdd {54f*cspread}
* p line: rising stage on vref
* the complement of the falling stage: slvt signal pmos, 194 fins (8.3 uA a fin at vsg 0.35,
* gm/id 8.8) and a fixed pmos with its gate at vss, so that the pad's even-order terms in the
* two lines cancel when dT is formed (L2); 54 fF to the output inverter's trip
* reset 120 fins: the rising node back within 4 % of vss in the same time
Nreset2_p bp rst vss vss nmos_lvt l=20n nfin=120 asej={120*1.458e-15} adej={120*1.458e-15} psej={120*1.08e-7} pdej={120*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nswitch2_p bp ap m2p vdd pmos_slvt l=20n nfin=172 asej={172*1.458e-15} adej={172*1.458e-15} psej={172*1.08e-7} pdej={172*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nfixed2_p m2p vss vdd vdd pmos_slvt l=20n nfin=30 asej={30*1.458e-15} adej={30*1.458e-15} psej={30*1.08e-7} pdej={30*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nsignal2_p m2p vref vdd vdd pmos_slvt l=20n nfin=194 asej={194*1.458e-15} adej={194*1.458e-15} psej={194*1.08e-7} pdej={194*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Cstage2_p bp vss {54f*cspread}
* p line: output
* lvt 4 then 16 fins: the trip stage as small as the 54 fF node allows, fanout 4 onto the driver, then
* about 200 fins of six cells' inputs and resets; its fall starts each line's reset, which at ss has
* 44 ps of low time (8 fins left a buffer's threshold node 1.8 ps short, 16 leave 0.2 ps); the output falls when rst has emptied the rising stage, so that the
* lines carry pulses about 80 ps wide to the detectors and the grants hold through the other phase's tap-1 window
Ntrip_p_p cp bp vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Ntrip_p_n cp bp vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Ndrive_p_p outp cp vdd vdd pmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Ndrive_p_n outp cp vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* n line: falling stage on vref
Nreset1_n an en2 vdd vdd pmos_lvt l=20n nfin=160 asej={160*1.458e-15} adej={160*1.458e-15} psej={160*1.08e-7} pdej={160*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nswitch1_n an en2 m1n vss nmos_slvt l=20n nfin=130 asej={130*1.458e-15} adej={130*1.458e-15} psej={130*1.08e-7} pdej={130*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nfixed1_n m1n vdd vss vss nmos_slvt l=20n nfin=24 asej={24*1.458e-15} adej={24*1.458e-15} psej={24*1.08e-7} pdej={24*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nsignal1_n m1n vref vss vss nmos_slvt l=20n nfin=140 asej={140*1.458e-15} adej={140*1.458e-15} psej={140*1.08e-7} pdej={140*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Cstage1_n an vdd {54f*cspread}
* n line: rising stage on vin
Nreset2_n bn rst vss vss nmos_lvt l=20n nfin=120 asej={120*1.458e-15} adej={120*1.458e-15} psej={120*1.08e-7} pdej={120*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nswitch2_n bn an m2n vdd pmos_slvt l=20n nfin=172 asej={172*1.458e-15} adej={172*1.458e-15} psej={172*1.08e-7} pdej={172*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nfixed2_n m2n vss vdd vdd pmos_slvt l=20n nfin=30 asej={30*1.458e-15} adej={30*1.458e-15} psej={30*1.08e-7} pdej={30*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nsignal2_n m2n vin vdd vdd pmos_slvt l=20n nfin=194 asej={194*1.458e-15} adej={194*1.458e-15} psej={194*1.08e-7} pdej={194*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Cstage2_n bn vss {54f*cspread}
* n line: output
Ntrip_n_p cn bn vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Ntrip_n_n cn bn vss vss nmos_lvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Ndrive_n_p outn cn vdd vdd pmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Ndrive_n_n outn cn vss vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Cw_enb enb vss {cwire}
Cw_en2 en2 vss {cwire}
Cw_rst rst vss {cwire}
Cw_ap ap vss {cwire}
Cw_m1p m1p vss {cwire}
Cw_bp bp vss {cwire}
Cw_m2p m2p vss {cwire}
Cw_cp cp vss {cwire}
Cw_outp outp vss {cwire}
Cw_an an vss {cwire}
Cw_m1n m1n vss {cwire}
Cw_bn bn vss {cwire}
Cw_m2n m2n vss {cwire}
Cw_cn cn vss {cwire}
Cw_outn outn vss {cwire}
.ends rx_dvtc
