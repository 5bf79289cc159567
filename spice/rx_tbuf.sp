.subckt rx_tbuf in out w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4 s2h s2m s2l s1h s1m s1l vdd vss
* input stage
Nin_p n1 in vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: light load on the converter output, which drives three of these, fo3 into the coarse driver (delay table lvt n3 fo4 9.5 ps tt)
Nin_n n1 in vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: light load on the converter output, which drives three of these, fo3 into the coarse driver (delay table lvt n3 fo4 9.5 ps tt)
* coarse threshold
* each bank bit is a cap from the node whose far plate the switches ground, so the switches keep
* full gate drive on both edges and a bit whose code is 0 never moves with its select
* coarse and trim held at code 16, the line's zero
Ncoarse_p n2 n1 vdd vdd pmos_lvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: coarse bank of 11 fF in all, step 0.76 ps at ss (delay table lvt n4 fo4 9.4 ps tt, twice the fins)
Ncoarse_n n2 n1 vss vss nmos_lvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: coarse bank of 11 fF in all, step 0.76 ps at ss (delay table lvt n4 fo4 9.4 ps tt, twice the fins)
Cco0 n2 xco0 {0.431f*cspread} $ bit 0, sized up for the cwire on xco0
Nco0 xco0 vss vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: coarse bit 0, scaled with its cap so the bits stay binary
Cco1 n2 xco1 {0.773f*cspread} $ bit 1, sized up for the cwire on xco1
Nco1 xco1 vss vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: coarse bit 1, scaled with its cap so the bits stay binary
Cco2 n2 xco2 {1.445f*cspread} $ bit 2, sized up for the cwire on xco2
Nco2 xco2 vss vss vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: coarse bit 2, scaled with its cap so the bits stay binary
Cco3 n2 xco3 {2.779f*cspread} $ bit 3, sized up for the cwire on xco3
Nco3 xco3 vss vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: coarse bit 3, scaled with its cap so the bits stay binary
Cco4 n2 xco4 {5.440f*cspread} $ bit 4, sized up for the cwire on xco4
Nco4 xco4 vdd vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: coarse bit 4, scaled with its cap so the bits stay binary
Nmid_p n3 n2 vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: restores the slow coarse edge, fo4 into the tap-2 driver (delay table lvt n4 fo4 9.4 ps tt)
Nmid_n n3 n2 vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: restores the slow coarse edge, fo4 into the tap-2 driver (delay table lvt n4 fo4 9.4 ps tt)
* tap-2 and trim
Ntaptwo_p n4 n3 vdd vdd pmos_lvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: three tap-2 banks and the trim bank, up to 13 fF; trim step 0.25 ps at tt
Ntaptwo_n n4 n3 vss vss nmos_lvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: three tap-2 banks and the trim bank, up to 13 fF; trim step 0.25 ps at tt
Cw2h0 n4 xw2h0 {0.098f*cspread} $ bit 0, sized up for the cwire on xw2h0
Nw2hc0 xw2h0 w2_0 yw2h0 vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-2 bit 0 code, scaled with its cap so the series rc stays under 5 ps
Nw2hs0 yw2h0 s2h vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-2 bit 0 select, matches the code switch
Cw2h1 n4 xw2h1 {0.168f*cspread} $ bit 1, sized up for the cwire on xw2h1
Nw2hc1 xw2h1 w2_1 yw2h1 vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-2 bit 1 code, scaled with its cap so the series rc stays under 5 ps
Nw2hs1 yw2h1 s2h vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-2 bit 1 select, matches the code switch
Cw2h2 n4 xw2h2 {0.306f*cspread} $ bit 2, sized up for the cwire on xw2h2
Nw2hc2 xw2h2 w2_2 yw2h2 vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-2 bit 2 code, scaled with its cap so the series rc stays under 5 ps
Nw2hs2 yw2h2 s2h vss vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-2 bit 2 select, matches the code switch
Cw2h3 n4 xw2h3 {0.578f*cspread} $ bit 3, sized up for the cwire on xw2h3
Nw2hc3 xw2h3 w2_3 yw2h3 vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-2 bit 3 code, scaled with its cap so the series rc stays under 5 ps
Nw2hs3 yw2h3 s2h vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-2 bit 3 select, matches the code switch
Cw2h4 n4 xw2h4 {1.120f*cspread} $ bit 4, sized up for the cwire on xw2h4
Nw2hc4 xw2h4 w2_4 yw2h4 vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-2 bit 4 code, scaled with its cap so the series rc stays under 5 ps
Nw2hs4 yw2h4 s2h vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-2 bit 4 select, matches the code switch
Cw2m0 n4 xw2m0 {0.098f*cspread} $ bit 0, sized up for the cwire on xw2m0
Nw2mc0 xw2m0 w2_0 yw2m0 vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-2 bit 0 code, scaled with its cap so the series rc stays under 5 ps
Nw2ms0 yw2m0 s2m vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-2 bit 0 select, matches the code switch
Cw2m1 n4 xw2m1 {0.168f*cspread} $ bit 1, sized up for the cwire on xw2m1
Nw2mc1 xw2m1 w2_1 yw2m1 vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-2 bit 1 code, scaled with its cap so the series rc stays under 5 ps
Nw2ms1 yw2m1 s2m vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-2 bit 1 select, matches the code switch
Cw2m2 n4 xw2m2 {0.306f*cspread} $ bit 2, sized up for the cwire on xw2m2
Nw2mc2 xw2m2 w2_2 yw2m2 vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-2 bit 2 code, scaled with its cap so the series rc stays under 5 ps
Nw2ms2 yw2m2 s2m vss vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-2 bit 2 select, matches the code switch
Cw2m3 n4 xw2m3 {0.578f*cspread} $ bit 3, sized up for the cwire on xw2m3
Nw2mc3 xw2m3 w2_3 yw2m3 vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-2 bit 3 code, scaled with its cap so the series rc stays under 5 ps
Nw2ms3 yw2m3 s2m vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-2 bit 3 select, matches the code switch
Cw2m4 n4 xw2m4 {1.120f*cspread} $ bit 4, sized up for the cwire on xw2m4
Nw2mc4 xw2m4 w2_4 yw2m4 vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-2 bit 4 code, scaled with its cap so the series rc stays under 5 ps
Nw2ms4 yw2m4 s2m vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-2 bit 4 select, matches the code switch
Cw2l0 n4 xw2l0 {0.098f*cspread} $ bit 0, sized up for the cwire on xw2l0
Nw2lc0 xw2l0 w2_0 yw2l0 vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-2 bit 0 code, scaled with its cap so the series rc stays under 5 ps
Nw2ls0 yw2l0 s2l vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-2 bit 0 select, matches the code switch
Cw2l1 n4 xw2l1 {0.168f*cspread} $ bit 1, sized up for the cwire on xw2l1
Nw2lc1 xw2l1 w2_1 yw2l1 vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-2 bit 1 code, scaled with its cap so the series rc stays under 5 ps
Nw2ls1 yw2l1 s2l vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-2 bit 1 select, matches the code switch
Cw2l2 n4 xw2l2 {0.306f*cspread} $ bit 2, sized up for the cwire on xw2l2
Nw2lc2 xw2l2 w2_2 yw2l2 vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-2 bit 2 code, scaled with its cap so the series rc stays under 5 ps
Nw2ls2 yw2l2 s2l vss vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-2 bit 2 select, matches the code switch
Cw2l3 n4 xw2l3 {0.578f*cspread} $ bit 3, sized up for the cwire on xw2l3
Nw2lc3 xw2l3 w2_3 yw2l3 vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-2 bit 3 code, scaled with its cap so the series rc stays under 5 ps
Nw2ls3 yw2l3 s2l vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-2 bit 3 select, matches the code switch
Cw2l4 n4 xw2l4 {1.120f*cspread} $ bit 4, sized up for the cwire on xw2l4
Nw2lc4 xw2l4 w2_4 yw2l4 vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-2 bit 4 code, scaled with its cap so the series rc stays under 5 ps
Nw2ls4 yw2l4 s2l vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-2 bit 4 select, matches the code switch
Ctr0 n4 xtr0 {0.275f*cspread} $ bit 0, sized up for the cwire on xtr0
Ntr0 xtr0 vss vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: trim bit 0, scaled with its cap so the bits stay binary
Ctr1 n4 xtr1 {0.479f*cspread} $ bit 1, sized up for the cwire on xtr1
Ntr1 xtr1 vss vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: trim bit 1, scaled with its cap so the bits stay binary
Ctr2 n4 xtr2 {0.873f*cspread} $ bit 2, sized up for the cwire on xtr2
Ntr2 xtr2 vss vss vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: trim bit 2, scaled with its cap so the bits stay binary
Ctr3 n4 xtr3 {1.651f*cspread} $ bit 3, sized up for the cwire on xtr3
Ntr3 xtr3 vss vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: trim bit 3, scaled with its cap so the bits stay binary
Ctr4 n4 xtr4 {3.200f*cspread} $ bit 4, sized up for the cwire on xtr4
Ntr4 xtr4 vdd vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: trim bit 4, scaled with its cap so the bits stay binary
* tap-1, last stage
Ntapone_p n5 n4 vdd vdd pmos_lvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: three tap-1 banks of up to 10 fF, full swing 12.4 ps at ss (delay table lvt n4 fo4 12.3 ps ss)
Ntapone_n n5 n4 vss vss nmos_lvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: three tap-1 banks of up to 10 fF, full swing 12.4 ps at ss (delay table lvt n4 fo4 12.3 ps ss)
Cw1h0 n5 xw1h0 {0.136f*cspread} $ bit 0, sized up for the cwire on xw1h0
Nw1hc0 xw1h0 w1_0 yw1h0 vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-1 bit 0 code, scaled with its cap so the series rc stays under 5 ps
Nw1hs0 yw1h0 s1h vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-1 bit 0 select, matches the code switch
Cw1h1 n5 xw1h1 {0.237f*cspread} $ bit 1, sized up for the cwire on xw1h1
Nw1hc1 xw1h1 w1_1 yw1h1 vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-1 bit 1 code, scaled with its cap so the series rc stays under 5 ps
Nw1hs1 yw1h1 s1h vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-1 bit 1 select, matches the code switch
Cw1h2 n5 xw1h2 {0.434f*cspread} $ bit 2, sized up for the cwire on xw1h2
Nw1hc2 xw1h2 w1_2 yw1h2 vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-1 bit 2 code, scaled with its cap so the series rc stays under 5 ps
Nw1hs2 yw1h2 s1h vss vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-1 bit 2 select, matches the code switch
Cw1h3 n5 xw1h3 {0.823f*cspread} $ bit 3, sized up for the cwire on xw1h3
Nw1hc3 xw1h3 w1_3 yw1h3 vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-1 bit 3 code, scaled with its cap so the series rc stays under 5 ps
Nw1hs3 yw1h3 s1h vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-1 bit 3 select, matches the code switch
Cw1h4 n5 xw1h4 {1.600f*cspread} $ bit 4, sized up for the cwire on xw1h4
Nw1hc4 xw1h4 w1_4 yw1h4 vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-1 bit 4 code, scaled with its cap so the series rc stays under 5 ps
Nw1hs4 yw1h4 s1h vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-1 bit 4 select, matches the code switch
Cw1m0 n5 xw1m0 {0.136f*cspread} $ bit 0, sized up for the cwire on xw1m0
Nw1mc0 xw1m0 w1_0 yw1m0 vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-1 bit 0 code, scaled with its cap so the series rc stays under 5 ps
Nw1ms0 yw1m0 s1m vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-1 bit 0 select, matches the code switch
Cw1m1 n5 xw1m1 {0.237f*cspread} $ bit 1, sized up for the cwire on xw1m1
Nw1mc1 xw1m1 w1_1 yw1m1 vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-1 bit 1 code, scaled with its cap so the series rc stays under 5 ps
Nw1ms1 yw1m1 s1m vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-1 bit 1 select, matches the code switch
Cw1m2 n5 xw1m2 {0.434f*cspread} $ bit 2, sized up for the cwire on xw1m2
Nw1mc2 xw1m2 w1_2 yw1m2 vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-1 bit 2 code, scaled with its cap so the series rc stays under 5 ps
Nw1ms2 yw1m2 s1m vss vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-1 bit 2 select, matches the code switch
Cw1m3 n5 xw1m3 {0.823f*cspread} $ bit 3, sized up for the cwire on xw1m3
Nw1mc3 xw1m3 w1_3 yw1m3 vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-1 bit 3 code, scaled with its cap so the series rc stays under 5 ps
Nw1ms3 yw1m3 s1m vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-1 bit 3 select, matches the code switch
Cw1m4 n5 xw1m4 {1.600f*cspread} $ bit 4, sized up for the cwire on xw1m4
Nw1mc4 xw1m4 w1_4 yw1m4 vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-1 bit 4 code, scaled with its cap so the series rc stays under 5 ps
Nw1ms4 yw1m4 s1m vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-1 bit 4 select, matches the code switch
Cw1l0 n5 xw1l0 {0.136f*cspread} $ bit 0, sized up for the cwire on xw1l0
Nw1lc0 xw1l0 w1_0 yw1l0 vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-1 bit 0 code, scaled with its cap so the series rc stays under 5 ps
Nw1ls0 yw1l0 s1l vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: tap-1 bit 0 select, matches the code switch
Cw1l1 n5 xw1l1 {0.237f*cspread} $ bit 1, sized up for the cwire on xw1l1
Nw1lc1 xw1l1 w1_1 yw1l1 vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-1 bit 1 code, scaled with its cap so the series rc stays under 5 ps
Nw1ls1 yw1l1 s1l vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: tap-1 bit 1 select, matches the code switch
Cw1l2 n5 xw1l2 {0.434f*cspread} $ bit 2, sized up for the cwire on xw1l2
Nw1lc2 xw1l2 w1_2 yw1l2 vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-1 bit 2 code, scaled with its cap so the series rc stays under 5 ps
Nw1ls2 yw1l2 s1l vss vss nmos_rvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: tap-1 bit 2 select, matches the code switch
Cw1l3 n5 xw1l3 {0.823f*cspread} $ bit 3, sized up for the cwire on xw1l3
Nw1lc3 xw1l3 w1_3 yw1l3 vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-1 bit 3 code, scaled with its cap so the series rc stays under 5 ps
Nw1ls3 yw1l3 s1l vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: tap-1 bit 3 select, matches the code switch
Cw1l4 n5 xw1l4 {1.600f*cspread} $ bit 4, sized up for the cwire on xw1l4
Nw1lc4 xw1l4 w1_4 yw1l4 vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-1 bit 4 code, scaled with its cap so the series rc stays under 5 ps
Nw1ls4 yw1l4 s1l vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: tap-1 bit 4 select, matches the code switch
* output
Nout_p out n5 vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: pd input gates 0.5 fF and wire, fo1 edge (delay table lvt n4 fo1 4.7 ps tt)
Nout_n out n5 vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: pd input gates 0.5 fF and wire, fo1 edge (delay table lvt n4 fo1 4.7 ps tt)
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_out out vss {cwire}
Cw_xco0 xco0 vss {cwire}
Cw_xco1 xco1 vss {cwire}
Cw_xco2 xco2 vss {cwire}
Cw_xco3 xco3 vss {cwire}
Cw_xco4 xco4 vss {cwire}
Cw_xtr0 xtr0 vss {cwire}
Cw_xtr1 xtr1 vss {cwire}
Cw_xtr2 xtr2 vss {cwire}
Cw_xtr3 xtr3 vss {cwire}
Cw_xtr4 xtr4 vss {cwire}
Cw_xw2h0 xw2h0 vss {cwire}
Cw_xw2h1 xw2h1 vss {cwire}
Cw_xw2h2 xw2h2 vss {cwire}
Cw_xw2h3 xw2h3 vss {cwire}
Cw_xw2h4 xw2h4 vss {cwire}
Cw_xw2m0 xw2m0 vss {cwire}
Cw_xw2m1 xw2m1 vss {cwire}
Cw_xw2m2 xw2m2 vss {cwire}
Cw_xw2m3 xw2m3 vss {cwire}
Cw_xw2m4 xw2m4 vss {cwire}
Cw_xw2l0 xw2l0 vss {cwire}
Cw_xw2l1 xw2l1 vss {cwire}
Cw_xw2l2 xw2l2 vss {cwire}
Cw_xw2l3 xw2l3 vss {cwire}
Cw_xw2l4 xw2l4 vss {cwire}
Cw_xw1h0 xw1h0 vss {cwire}
Cw_xw1h1 xw1h1 vss {cwire}
Cw_xw1h2 xw1h2 vss {cwire}
Cw_xw1h3 xw1h3 vss {cwire}
Cw_xw1h4 xw1h4 vss {cwire}
Cw_xw1m0 xw1m0 vss {cwire}
Cw_xw1m1 xw1m1 vss {cwire}
Cw_xw1m2 xw1m2 vss {cwire}
Cw_xw1m3 xw1m3 vss {cwire}
Cw_xw1m4 xw1m4 vss {cwire}
Cw_xw1l0 xw1l0 vss {cwire}
Cw_xw1l1 xw1l1 vss {cwire}
Cw_xw1l2 xw1l2 vss {cwire}
Cw_xw1l3 xw1l3 vss {cwire}
Cw_xw1l4 xw1l4 vss {cwire}
.ends rx_tbuf
