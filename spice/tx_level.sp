.subckt tx_level pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 vddq vss
* legs vddq to vss, gated by pu: on exactly while their pull-ups are off. Leg i: msb slice i, lsb slice 6 + i mod 3
* 38 fins on every pu (msb 6 + 29 + 3, lsb 2 x 16 + 2 x 3): the nine pre-drivers stay matched
* msb off: levels 0 and 1
Nc0 c0 pu0 vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins lvt: 0.21 V at tt, the resistor sets the current
Nc1 c1 pu1 vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nc2 c2 pu2 vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nc3 c3 pu3 vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nc4 c4 pu4 vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nc5 c5 pu5 vss vss nmos_lvt l=20n nfin=6 asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* msb and lsb off: level 0
Nb0 b0 pu0 vss vss nmos_lvt l=20n nfin=29 asej={29*1.458e-15} adej={29*1.458e-15} psej={29*1.08e-7} pdej={29*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 29 fins lvt: 0.09 V at tt
Nb1 b1 pu1 vss vss nmos_lvt l=20n nfin=29 asej={29*1.458e-15} adej={29*1.458e-15} psej={29*1.08e-7} pdej={29*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nb2 b2 pu2 vss vss nmos_lvt l=20n nfin=29 asej={29*1.458e-15} adej={29*1.458e-15} psej={29*1.08e-7} pdej={29*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nb3 b3 pu3 vss vss nmos_lvt l=20n nfin=29 asej={29*1.458e-15} adej={29*1.458e-15} psej={29*1.08e-7} pdej={29*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nb4 b4 pu4 vss vss nmos_lvt l=20n nfin=29 asej={29*1.458e-15} adej={29*1.458e-15} psej={29*1.08e-7} pdej={29*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nb5 b5 pu5 vss vss nmos_lvt l=20n nfin=29 asej={29*1.458e-15} adej={29*1.458e-15} psej={29*1.08e-7} pdej={29*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nt0 a0 pu6 b0 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins lvt, two on each lsb pu: 0.30 V at tt
Nt1 a1 pu7 b1 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nt2 a2 pu8 b2 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nt3 a3 pu6 b3 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nt4 a4 pu7 b4 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nt5 a5 pu8 b5 vss nmos_lvt l=20n nfin=16 asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* msb and lsb on: level 3
Nqt0 e0 pu0 vddq vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins lvt, no resistor: falls at ss and rises at ff as the level 2-3 gap does
Nqt1 e1 pu1 vddq vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nqt2 e2 pu2 vddq vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nqt3 e3 pu3 vddq vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nqt4 e4 pu4 vddq vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nqt5 e5 pu5 vddq vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nqb0 vss pu6 e0 vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nqb1 vss pu7 e1 vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nqb2 vss pu8 e2 vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nqb3 vss pu6 e3 vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nqb4 vss pu7 e4 vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
Nqb5 vss pu8 e5 vddq pmos_lvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)}
* leg resistors
Ra0 vddq c0 {2800*rspread} $ 2.8 kohm: 1.06 mA in six at tt, what level 2 draws beyond level 1
Ra1 vddq c1 {2800*rspread}
Ra2 vddq c2 {2800*rspread}
Ra3 vddq c3 {2800*rspread}
Ra4 vddq c4 {2800*rspread}
Ra5 vddq c5 {2800*rspread}
Rd0 vddq a0 {650*rspread} $ 650 ohm: 2.80 mA more at level 0, tt
Rd1 vddq a1 {650*rspread}
Rd2 vddq a2 {650*rspread}
Rd3 vddq a3 {650*rspread}
Rd4 vddq a4 {650*rspread}
Rd5 vddq a5 {650*rspread}
Cw_a0 a0 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_a4 a4 vss {cwire}
Cw_a5 a5 vss {cwire}
Cw_b0 b0 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b3 b3 vss {cwire}
Cw_b4 b4 vss {cwire}
Cw_b5 b5 vss {cwire}
Cw_c0 c0 vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c4 c4 vss {cwire}
Cw_c5 c5 vss {cwire}
Cw_e0 e0 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_e4 e4 vss {cwire}
Cw_e5 e5 vss {cwire}
.ends tx_level
