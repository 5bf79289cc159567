.subckt rx_dvtc vin vref en outp outn vdd vss
* sample switches: track while en is low, hold from the launch edge
* fo4 onto the two sampling nmos: sharp hold edge
Nsample_invert_p enb en vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* fo4 onto the two sampling nmos: sharp hold edge
Nsample_invert_n enb en vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* slvt: conducts with 350 mV of drive; 4 fins keep the window at 20 ps at ss (2 fins: 25 ps)
Nsample_n_vin vin_held enb vin vss nmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* equal to the nmos so that their charge injection cancels in part
Nsample_p_vin vin_held en vin vdd pmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 1 fF holds the sample against the starving gates' kickback; its kT/C noise is about 1.6 mV rms
Chold_vin vin_held vss {1f*cspread}
* slvt: conducts with 350 mV of drive; 4 fins keep the window at 20 ps at ss (2 fins: 25 ps)
Nsample_n_vref vref_held enb vref vss nmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* equal to the nmos so that their charge injection cancels in part
Nsample_p_vref vref_held en vref vdd pmos_slvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 1 fF holds the sample against the starving gates' kickback; its kT/C noise is about 1.6 mV rms
Chold_vref vref_held vss {1f*cspread}
* p line: pad on the pull-down, vref on the pull-up
* 2 fins, unstarved: fast reset
Nreset1_p ap en vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* launch switch; the starving devices set the fall
Nswitch1_p ap en m1p vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* lvt, 1 fin: gm/id 12.8 at 6.0 uA (gmid table, nmos lvt tt vgs 0.35); most of the gain, referenced to vss
Nstarve1_p m1p vin_held vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* floor on the unsampled vref, leaving both held nodes equally loaded;
* 1 fin lvt bounds the fall at vin - 120 mV so the edge beats the reset at ss
Nfloor1_p m1p vref vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* to vdd: node a and the stage 2 trip (vdd - |vtp|) move together under a supply step
* 0.15 fF: smallest gain 86 ps/V at tt, 67 ps/V at ff (dvtc bench)
Cload_ap ap vdd {0.15f*cspread}
* 2 fins, unstarved: fast reset
Nreset2_p bp ap vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 4 fins: the starving pmos, not the switch, sets the rise
Nswitch2_p bp ap m2p vdd pmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 12 fins slvt (gmid table, pmos slvt tt vgs 0.35: 8.3 uA, gm/id 8.8): fast, a small vdd-referenced
* share of the gain that straightens the top of the range
Nstarve2_p m2p vref_held vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 1 fin: light load on the starved node
Nbuffer_p_p cp bp vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 1 fin: light load on the starved node
Nbuffer_n_p cp bp vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 3 fins: fanout 2 onto three 2-fin inputs, about 6 ps (delay table rvt n3 fo1 5.9 ps)
Ndriver_p_p outp cp vdd vdd pmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 3 fins: fanout 2 onto three 2-fin inputs, about 6 ps (delay table rvt n3 fo1 5.9 ps)
Ndriver_n_p outp cp vss vss nmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* n line: vref on the pull-down, pad on the pull-up
* 2 fins, unstarved: fast reset
Nreset1_n an en vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* launch switch; the starving devices set the fall
Nswitch1_n an en m1n vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* lvt, 1 fin: gm/id 12.8 at 6.0 uA (gmid table, nmos lvt tt vgs 0.35); most of the gain, referenced to vss
Nstarve1_n m1n vref_held vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* floor on the unsampled vref, leaving both held nodes equally loaded;
* 1 fin lvt bounds the fall at vin - 120 mV so the edge beats the reset at ss
Nfloor1_n m1n vref vss vss nmos_lvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* to vdd: node a and the stage 2 trip (vdd - |vtp|) move together under a supply step
* 0.15 fF: smallest gain 86 ps/V at tt, 67 ps/V at ff (dvtc bench)
Cload_an an vdd {0.15f*cspread}
* 2 fins, unstarved: fast reset
Nreset2_n bn an vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 4 fins: the starving pmos, not the switch, sets the rise
Nswitch2_n bn an m2n vdd pmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 12 fins slvt (gmid table, pmos slvt tt vgs 0.35: 8.3 uA, gm/id 8.8): fast, a small vdd-referenced
* share of the gain that straightens the top of the range
Nstarve2_n m2n vin_held vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 1 fin: light load on the starved node
Nbuffer_p_n cn bn vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 1 fin: light load on the starved node
Nbuffer_n_n cn bn vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 3 fins: fanout 2 onto three 2-fin inputs, about 6 ps (delay table rvt n3 fo1 5.9 ps)
Ndriver_p_n outn cn vdd vdd pmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* 3 fins: fanout 2 onto three 2-fin inputs, about 6 ps (delay table rvt n3 fo1 5.9 ps)
Ndriver_n_n outn cn vss vss nmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Cw_enb enb vss {cwire}
Cw_vin_held vin_held vss {cwire}
Cw_vref_held vref_held vss {cwire}
Cw_ap ap vss {cwire}
Cw_bp bp vss {cwire}
Cw_cp cp vss {cwire}
Cw_outp outp vss {cwire}
Cw_m1p m1p vss {cwire}
Cw_m2p m2p vss {cwire}
Cw_an an vss {cwire}
Cw_bn bn vss {cwire}
Cw_cn cn vss {cwire}
Cw_outn outn vss {cwire}
Cw_m1n m1n vss {cwire}
Cw_m2n m2n vss {cwire}
.ends rx_dvtc
