.subckt tx_mux2 d0 d1 ck ckb q vdd vss
* d0 held through the high phase
Nml0ipa l0ip d0 vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nml0ipc l0x ck l0ip vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nml0inc l0x ckb l0in vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nml0ina l0in d0 vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nml0op a0 l0x vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: fanout 2 into the next gate
Nml0on a0 l0x vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: equal rise and fall
Nml0fpa l0fp a0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
Nml0fpc l0x ckb l0fp vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
Nml0fnc l0x ck l0fn vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
Nml0fna l0fn a0 vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
* d1 taken at the same rising edge, shown through the low phase
Nmlaipa laip d1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nmlaipc lax ck laip vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nmlainc lax ckb lain vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nmlaina lain d1 vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nmlaop a1 lax vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: fanout 2 into the next gate
Nmlaon a1 lax vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: equal rise and fall
Nmlafpa lafp a1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
Nmlafpc lax ckb lafp vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
Nmlafnc lax ck lafn vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
Nmlafna lafn a1 vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
Nmlbipa lbip a1 vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nmlbipc lbx ckb lbip vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nmlbinc lbx ck lbin vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nmlbina lbin a1 vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: settles well inside the 167 ps half period at ss
Nmlbop b1 lbx vdd vdd pmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: fanout 2 into the next gate
Nmlbon b1 lbx vss vss nmos_rvt l=20n nfin=2 asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: equal rise and fall
Nmlbfpa lbfp b1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
Nmlbfpc lbx ck lbfp vdd pmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
Nmlbfnc lbx ckb lbfn vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
Nmlbfna lbfn b1 vss vss nmos_rvt l=20n nfin=1 asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin keeper: overwritten by the 2-fin input stage
* q = d0 while ck is high, d1 while ck is low
Nms0pa s0p a0 vdd vdd pmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: select edge sets the output edge
Nms0pc m ckb s0p vdd pmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: select edge sets the output edge
Nms0nc m ck s0n vss nmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: select edge sets the output edge
Nms0na s0n a0 vss vss nmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: select edge sets the output edge
Nms1pa s1p b1 vdd vdd pmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: same as the other half
Nms1pc m ck s1p vdd pmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: same as the other half
Nms1nc m ckb s1n vss nmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: same as the other half
Nms1na s1n b1 vss vss nmos_rvt l=20n nfin=3 asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: same as the other half
Nmb1p q m vdd vdd pmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: drives two latch inputs and wire
Nmb1n q m vss vss nmos_rvt l=20n nfin=4 asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={mism*agauss(0,sigvt,1)} $ 4 fins: drives two latch inputs and wire
Cw_l0ip l0ip vss {cwire}
Cw_l0in l0in vss {cwire}
Cw_l0fp l0fp vss {cwire}
Cw_l0fn l0fn vss {cwire}
Cw_l0x l0x vss {cwire}
Cw_a0 a0 vss {cwire}
Cw_laip laip vss {cwire}
Cw_lain lain vss {cwire}
Cw_lafp lafp vss {cwire}
Cw_lafn lafn vss {cwire}
Cw_lax lax vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_lbip lbip vss {cwire}
Cw_lbin lbin vss {cwire}
Cw_lbfp lbfp vss {cwire}
Cw_lbfn lbfn vss {cwire}
Cw_lbx lbx vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_s0p s0p vss {cwire}
Cw_s0n s0n vss {cwire}
Cw_s1p s1p vss {cwire}
Cw_s1n s1n vss {cwire}
Cw_m m vss {cwire}
.ends tx_mux2
