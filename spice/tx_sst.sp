.subckt tx_sst pu pd pad vddq vss
Nmpu up pu vddq vddq pmos_lvt l=20n nfin=76 asej={76*1.458e-15} adej={76*1.458e-15} psej={76*1.08e-7} pdej={76*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 76 fins lvt: ron 98 ohm tt, 150 ohm ss (28 % of the slice at ss); gate 4.5 fF (gmid table lvt cgg 0.059 fF a fin)
Nmpd dn pd vss vss nmos_lvt l=20n nfin=52 asej={52*1.458e-15} adej={52*1.458e-15} psej={52*1.08e-7} pdej={52*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 52 fins lvt: ron 105 ohm tt, 147 ohm ss, matched to the pull-up at ss; gate 3.1 fF (gmid table lvt)
Rup up pad {330*rspread} $ 330 ohm: 450 ohm slice less ron at tt
Rdn dn pad {330*rspread} $ same as the pull-up leg
Cw_up up vss {cwire}
Cw_dn dn vss {cwire}
.ends tx_sst
