.subckt rx_tline in out t_0 t_1 t_2 t_3 t_4 w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ s2h s2m s2l s1h s1m s1l vdd vss
* input stage
* 3 fins a polarity: the converter output drives three lines and three buffers (delay table lvt n3)
Nin_p n1 in vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nin_n n1 in vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* threshold node
* pmos 11 fins: about 1.2 ps/fF on n2, so a 0.365 fF unit is a 0.43 ps coarse step and a 0.44 fF unit a 0.51 ps trim step at tt;
* nmos 33 fins: pulls the 28 fF node down within the converter's low phase (11 fins left 5 ps of the last edge)
Nthr_p n2 n1 vdd vdd pmos_lvt l=20n nfin=11
+ asej={11*1.458e-15} adej={11*1.458e-15} psej={11*1.08e-7} pdej={11*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nthr_n n2 n1 vss vss nmos_lvt l=20n nfin=33
+ asej={33*1.458e-15} adej={33*1.458e-15} psej={33*1.08e-7} pdej={33*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* trim
* slvt switch beside the node, 2^k fins for bit k; its cap makes the switched net 2^k units with wire and junction, so an off bit leaves its node-side junction only (about 15 %)
Ntr0 n2 t_0 tr0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ctr0 tr0 vss {0.231f*cspread}
Ntr1 n2 t_1 tr1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ctr1 tr1 vss {0.612f*cspread}
Ntr2 n2 t_2 tr2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ctr2 tr2 vss {1.374f*cspread}
Ntr3 n2 t_3 tr3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ctr3 tr3 vss {2.898f*cspread}
Ntr4 n2 t_4 tr4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ctr4 tr4 vss {5.946f*cspread}
* coarse of the buffer at code 32
* the buffer's bit 5 tied on, its other bits' junctions as one tied-off switch, so line and buffer track over corners
Ncm5 n2 vdd cm5 vss nmos_slvt l=20n nfin=32
+ asej={32*1.458e-15} adej={32*1.458e-15} psej={32*1.08e-7} pdej={32*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ccm5 cm5 vss {9.578f*cspread}
Ncmoff n2 vss cmoff vss nmos_slvt l=20n nfin=31
+ asej={31*1.458e-15} adej={31*1.458e-15} psej={31*1.08e-7} pdej={31*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* restore
* 16 fins: fo5 into the tap-2 driver, restores the slow threshold-node edge (delay table lvt n4 fo4)
Nr1_p n3 n2 vdd vdd pmos_lvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nr1_n n3 n2 vss vss nmos_lvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-2 node
* 44 fins: about 0.23 ps/fF, so a 0.28 fF tap unit moves the path by about 0.08 ps
Nt2_p n4 n3 vdd vdd pmos_lvt l=20n nfin=44
+ asej={44*1.458e-15} adej={44*1.458e-15} psej={44*1.08e-7} pdej={44*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nt2_n n4 n3 vss vss nmos_lvt l=20n nfin=44
+ asej={44*1.458e-15} adej={44*1.458e-15} psej={44*1.08e-7} pdej={44*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-2 banks
* code switch beside the node for bit k (2 fins a unit, shared by the three banks), a select switch (1 fin a unit) behind it for each bank in front of a grounded cap that makes 2^k units of 0.28 fF; an off select leaves its x-side junction (about 18 %)
Nw2c0 n4 w2_0 xw20 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2h0 xw20 s2h w2h0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2h0 w2h0 vss {0.069f*cspread}
Nw2m0 xw20 s2m w2m0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2m0 w2m0 vss {0.069f*cspread}
Nw2l0 xw20 s2l w2l0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2l0 w2l0 vss {0.069f*cspread}
Nw2c1 n4 w2_1 xw21 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2h1 xw21 s2h w2h1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2h1 w2h1 vss {0.288f*cspread}
Nw2m1 xw21 s2m w2m1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2m1 w2m1 vss {0.288f*cspread}
Nw2l1 xw21 s2l w2l1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2l1 w2l1 vss {0.288f*cspread}
Nw2c2 n4 w2_2 xw22 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2h2 xw22 s2h w2h2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2h2 w2h2 vss {0.726f*cspread}
Nw2m2 xw22 s2m w2m2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2m2 w2m2 vss {0.726f*cspread}
Nw2l2 xw22 s2l w2l2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2l2 w2l2 vss {0.726f*cspread}
Nw2c3 n4 w2_3 xw23 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2h3 xw23 s2h w2h3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2h3 w2h3 vss {1.602f*cspread}
Nw2m3 xw23 s2m w2m3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2m3 w2m3 vss {1.602f*cspread}
Nw2l3 xw23 s2l w2l3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2l3 w2l3 vss {1.602f*cspread}
Nw2c4 n4 w2_4 xw24 vss nmos_slvt l=20n nfin=32
+ asej={32*1.458e-15} adej={32*1.458e-15} psej={32*1.08e-7} pdej={32*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2h4 xw24 s2h w2h4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2h4 w2h4 vss {3.354f*cspread}
Nw2m4 xw24 s2m w2m4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2m4 w2m4 vss {3.354f*cspread}
Nw2l4 xw24 s2l w2l4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2l4 w2l4 vss {3.354f*cspread}
* restore
* 16 fins: fo5 into the tap-1 driver
Nr2_p n5 n4 vdd vdd pmos_lvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nr2_n n5 n4 vss vss nmos_lvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-1 node, last before the output
* 44 fins: as the tap-2 node
Nt1_p n6 n5 vdd vdd pmos_lvt l=20n nfin=44
+ asej={44*1.458e-15} adej={44*1.458e-15} psej={44*1.08e-7} pdej={44*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nt1_n n6 n5 vss vss nmos_lvt l=20n nfin=44
+ asej={44*1.458e-15} adej={44*1.458e-15} psej={44*1.08e-7} pdej={44*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-1 banks
* as the tap-2 banks
Nw1c0 n6 w1_0 xw10 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h0 xw10 s1h w1h0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1h0 w1h0 vss {0.069f*cspread}
Nw1m0 xw10 s1m w1m0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1m0 w1m0 vss {0.069f*cspread}
Nw1l0 xw10 s1l w1l0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1l0 w1l0 vss {0.069f*cspread}
Nw1c1 n6 w1_1 xw11 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h1 xw11 s1h w1h1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1h1 w1h1 vss {0.288f*cspread}
Nw1m1 xw11 s1m w1m1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1m1 w1m1 vss {0.288f*cspread}
Nw1l1 xw11 s1l w1l1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1l1 w1l1 vss {0.288f*cspread}
Nw1c2 n6 w1_2 xw12 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h2 xw12 s1h w1h2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1h2 w1h2 vss {0.726f*cspread}
Nw1m2 xw12 s1m w1m2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1m2 w1m2 vss {0.726f*cspread}
Nw1l2 xw12 s1l w1l2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1l2 w1l2 vss {0.726f*cspread}
Nw1c3 n6 w1_3 xw13 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h3 xw13 s1h w1h3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1h3 w1h3 vss {1.602f*cspread}
Nw1m3 xw13 s1m w1m3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1m3 w1m3 vss {1.602f*cspread}
Nw1l3 xw13 s1l w1l3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1l3 w1l3 vss {1.602f*cspread}
Nw1c4 n6 w1_4 xw14 vss nmos_slvt l=20n nfin=32
+ asej={32*1.458e-15} adej={32*1.458e-15} psej={32*1.08e-7} pdej={32*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h4 xw14 s1h w1h4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1h4 w1h4 vss {3.354f*cspread}
Nw1m4 xw14 s1m w1m4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1m4 w1m4 vss {3.354f*cspread}
Nw1l4 xw14 s1l w1l4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1l4 w1l4 vss {3.354f*cspread}
* output
* 4 fins: fo2 edges into the phase detector input, the least delay after the tap-1 node (delay table lvt n4 fo1 4.7 ps tt)
No1_p n7 n6 vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
No1_n n7 n6 vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
No2_p out n7 vdd vdd pmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
No2_n out n7 vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* wire
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
Cw_out out vss {cwire}
Cw_tr0 tr0 vss {cwire}
Cw_tr1 tr1 vss {cwire}
Cw_tr2 tr2 vss {cwire}
Cw_tr3 tr3 vss {cwire}
Cw_tr4 tr4 vss {cwire}
Cw_cm5 cm5 vss {cwire}
Cw_cmoff cmoff vss {cwire}
Cw_xw20 xw20 vss {cwire}
Cw_w2h0 w2h0 vss {cwire}
Cw_w2m0 w2m0 vss {cwire}
Cw_w2l0 w2l0 vss {cwire}
Cw_xw21 xw21 vss {cwire}
Cw_w2h1 w2h1 vss {cwire}
Cw_w2m1 w2m1 vss {cwire}
Cw_w2l1 w2l1 vss {cwire}
Cw_xw22 xw22 vss {cwire}
Cw_w2h2 w2h2 vss {cwire}
Cw_w2m2 w2m2 vss {cwire}
Cw_w2l2 w2l2 vss {cwire}
Cw_xw23 xw23 vss {cwire}
Cw_w2h3 w2h3 vss {cwire}
Cw_w2m3 w2m3 vss {cwire}
Cw_w2l3 w2l3 vss {cwire}
Cw_xw24 xw24 vss {cwire}
Cw_w2h4 w2h4 vss {cwire}
Cw_w2m4 w2m4 vss {cwire}
Cw_w2l4 w2l4 vss {cwire}
Cw_xw10 xw10 vss {cwire}
Cw_w1h0 w1h0 vss {cwire}
Cw_w1m0 w1m0 vss {cwire}
Cw_w1l0 w1l0 vss {cwire}
Cw_xw11 xw11 vss {cwire}
Cw_w1h1 w1h1 vss {cwire}
Cw_w1m1 w1m1 vss {cwire}
Cw_w1l1 w1l1 vss {cwire}
Cw_xw12 xw12 vss {cwire}
Cw_w1h2 w1h2 vss {cwire}
Cw_w1m2 w1m2 vss {cwire}
Cw_w1l2 w1l2 vss {cwire}
Cw_xw13 xw13 vss {cwire}
Cw_w1h3 w1h3 vss {cwire}
Cw_w1m3 w1m3 vss {cwire}
Cw_w1l3 w1l3 vss {cwire}
Cw_xw14 xw14 vss {cwire}
Cw_w1h4 w1h4 vss {cwire}
Cw_w1m4 w1m4 vss {cwire}
Cw_w1l4 w1l4 vss {cwire}
.ends rx_tline
