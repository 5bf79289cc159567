.subckt rx_tline in out t_0 t_1 t_2 t_3 t_4 c_1 c_2 c_3 c_4 c_5 w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ s2h s2m s2l s1h s1m s1l w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 s3h s3m s3l s4h s4m s4l vdd vss
+ params: lift=0
* input stage
* 3 fins a polarity: the converter output drives three lines and three buffers (delay table lvt n3)
Nin_p n1 in vdd vdd pmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nin_n n1 in vss vss nmos_lvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* threshold node reset
* a falling input reaches n2 through an inverter of its own, 16/12 fins into a 64-fin pull-down, and
* empties the bank caps beside it: at ss the converter's output is low for about 44 ps, and a reset
* through n1 alone left 10 ps of the last edge
Nrinv_p rr in vdd vdd pmos_lvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nrinv_n rr in vss vss nmos_lvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nrst n2 rr vss vss nmos_lvt l=20n nfin=64
+ asej={64*1.458e-15} adej={64*1.458e-15} psej={64*1.08e-7} pdej={64*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* threshold node
* pmos 13 fins: about 1.0 ps/fF on n2, so a 0.411 fF coarse unit is a 0.41 ps step and a 0.42 fF trim unit a 0.42 ps step at tt;
* nmos 8 fins: the node's own pull-down, the reset device above does the rest
Nthr_p n2 n1 vdd vdd pmos_lvt l=20n nfin=13
+ asej={13*1.458e-15} adej={13*1.458e-15} psej={13*1.08e-7} pdej={13*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nthr_n n2 n1 vss vss nmos_lvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* trim
* slvt switch beside the node in front of a grounded cap, 1 fin and 0.42 fF of switched net (cap, wire and
* junctions) a unit, so an off bit leaves its node-side junction only (about 11 %); each cap is emptied by the
* reset, a fin for two. Bit 0 is a whole unit here; bits 1 to 4 are split with the buffer about the middle
* code, 2^(k-1) units on the line while the bit is set and as many on the buffer while it is clear, so that a
* code moves the threshold by 2^k units and the mean of line and buffer not at all (the tap-1 loop's timing
* then follows no threshold code)
Ntr0 n2 t_0 tr0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ctr0 tr0 vss {0.209f*cspread}
Ntr0r tr0 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ntr1 n2 t_1 tr1 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ctr1 tr1 vss {0.209f*cspread}
Ntr1r tr1 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ntr2 n2 t_2 tr2 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ctr2 tr2 vss {0.568f*cspread}
Ntr2r tr2 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ntr3 n2 t_3 tr3 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ctr3 tr3 vss {1.286f*cspread}
Ntr3r tr3 rr vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ntr4 n2 t_4 tr4 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ctr4 tr4 vss {2.722f*cspread}
Ntr4r tr4 rr vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* coarse, the line's half
* bits 1 to 5 of the buffer's coarse, 2^(k-1) units of 0.411 fF while the bit is clear; 1-fin inverters, static
Ncb1_p cb1 c_1 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ncb1_n cb1 c_1 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ncb2_p cb2 c_2 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ncb2_n cb2 c_2 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ncb3_p cb3 c_3 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ncb3_n cb3 c_3 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ncb4_p cb4 c_4 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ncb4_n cb4 c_4 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ncb5_p cb5 c_5 vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ncb5_n cb5 c_5 vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nco1 n2 cb1 co1 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cco1 co1 vss {0.200f*cspread}
Nco1r co1 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nco2 n2 cb2 co2 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cco2 co2 vss {0.550f*cspread}
Nco2r co2 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nco3 n2 cb3 co3 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cco3 co3 vss {1.250f*cspread}
Nco3r co3 rr vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nco4 n2 cb4 co4 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cco4 co4 vss {2.650f*cspread}
Nco4r co4 rr vss vss nmos_lvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nco5 n2 cb5 co5 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cco5 co5 vss {5.450f*cspread}
Nco5r co5 rr vss vss nmos_lvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* lift
* a tied-on unit of 6.5 - lift/2 coarse units against the buffer's 6.5 + lift/2, so the role's threshold sits
* lift coarse steps above Vref at the middle codes and the pair's mean stays where M's is; a fin a unit
Nlf n2 vdd lf vss nmos_slvt l=20n nfin={max(floor(7-lift/2),1)}
+ asej={max(floor(7-lift/2),1)*1.458e-15} adej={max(floor(7-lift/2),1)*1.458e-15} psej={max(floor(7-lift/2),1)*1.08e-7} pdej={max(floor(7-lift/2),1)*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Clf lf vss {max(0.411*(6.5-lift/2)-0.15-0.061*max(floor(7-lift/2),1),0)*1f*cspread}
Nlfr lf rr vss vss nmos_lvt l=20n nfin={max(floor((7-lift/2)/2),1)}
+ asej={max(floor((7-lift/2)/2),1)*1.458e-15} adej={max(floor((7-lift/2)/2),1)*1.458e-15} psej={max(floor((7-lift/2)/2),1)*1.08e-7} pdej={max(floor((7-lift/2)/2),1)*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* restore
* 16 fins: into the tap-2 driver (88 fins of gate) and both tap banks' resets (54), about fo4.5; restores the
* slow threshold-node edge (delay table lvt n4 fo4)
Nr1_p n3 n2 vdd vdd pmos_lvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nr1_n n3 n2 vss vss nmos_lvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-2 node
* 44 fins: about 0.23 ps/fF, so a 0.35 fF tap unit moves the path by about 0.08 ps
Nt2_p n4 n3 vdd vdd pmos_lvt l=20n nfin=44
+ asej={44*1.458e-15} adej={44*1.458e-15} psej={44*1.08e-7} pdej={44*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nt2_n n4 n3 vss vss nmos_lvt l=20n nfin=44
+ asej={44*1.458e-15} adej={44*1.458e-15} psej={44*1.08e-7} pdej={44*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-2 banks
* code switch beside the node for bit k (2 fins a unit, shared by the three banks), a select switch (1 fin a unit) behind it for each bank in front of a grounded cap that makes 2^k units of 0.35 fF; an off select leaves its x-side junction (about 15 %); n3, high while n4 resets, empties each cap through 1 to 4 fins
Nw2c0 n4 w2_0 xw20 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2h0 xw20 s2h w2h0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2h0 w2h0 vss {0.139f*cspread}
Nw2h0r w2h0 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2m0 xw20 s2m w2m0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2m0 w2m0 vss {0.139f*cspread}
Nw2m0r w2m0 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2l0 xw20 s2l w2l0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2l0 w2l0 vss {0.139f*cspread}
Nw2l0r w2l0 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2c1 n4 w2_1 xw21 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2h1 xw21 s2h w2h1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2h1 w2h1 vss {0.428f*cspread}
Nw2h1r w2h1 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2m1 xw21 s2m w2m1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2m1 w2m1 vss {0.428f*cspread}
Nw2m1r w2m1 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2l1 xw21 s2l w2l1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2l1 w2l1 vss {0.428f*cspread}
Nw2l1r w2l1 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2c2 n4 w2_2 xw22 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2h2 xw22 s2h w2h2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2h2 w2h2 vss {1.006f*cspread}
Nw2h2r w2h2 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2m2 xw22 s2m w2m2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2m2 w2m2 vss {1.006f*cspread}
Nw2m2r w2m2 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2l2 xw22 s2l w2l2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2l2 w2l2 vss {1.006f*cspread}
Nw2l2r w2l2 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2c3 n4 w2_3 xw23 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2h3 xw23 s2h w2h3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2h3 w2h3 vss {2.162f*cspread}
Nw2h3r w2h3 n3 vss vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2m3 xw23 s2m w2m3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2m3 w2m3 vss {2.162f*cspread}
Nw2m3r w2m3 n3 vss vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2l3 xw23 s2l w2l3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2l3 w2l3 vss {2.162f*cspread}
Nw2l3r w2l3 n3 vss vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2c4 n4 w2_4 xw24 vss nmos_slvt l=20n nfin=32
+ asej={32*1.458e-15} adej={32*1.458e-15} psej={32*1.08e-7} pdej={32*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2h4 xw24 s2h w2h4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2h4 w2h4 vss {4.474f*cspread}
Nw2h4r w2h4 n3 vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2m4 xw24 s2m w2m4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2m4 w2m4 vss {4.474f*cspread}
Nw2m4r w2m4 n3 vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw2l4 xw24 s2l w2l4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw2l4 w2l4 vss {4.474f*cspread}
Nw2l4r w2l4 n3 vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-3 and tap-4 banks
* on the tap-2 node beside its banks: code switch beside the node for bit k (2, 4, 8 fins), a select switch
* (1, 2, 4 fins) behind it for each bank in front of a grounded cap that makes 2^k units of 0.30 fF with the
* drains on its net; an off select leaves its x-side junction (about 15 %). Each cap is emptied by the reset
* through 2^k/2 fins (at least 1) gated by rr, as the trim caps, 24 fins on rr: a selected bank then pulls
* the node down from the start of the reset rather than once n2 and n3 have turned (the H line at ss with
* taps 3 and 4 at 7 and tap 2 at 8 reads 0.78 ps after a reset, 0.96 with its caps emptied through the
* switches alone). A bank that is not selected is grounded through 1 fin by its select's complement, made by
* a 1-fin inverter a bank from the select, so that n3 carries no more gates (18 more fins there took 2.7 ps
* from the line at ss). A code of 0 leaves only the code switches' junctions, the same in line and buffer.
* The selects come from the decision copies (rx_dcopy) and settle well before the edge reaches the node
Ns3hi_p s3hb s3h vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns3hi_n s3hb s3h vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns3mi_p s3mb s3m vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns3mi_n s3mb s3m vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns3li_p s3lb s3l vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns3li_n s3lb s3l vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3c0 n4 w3_0 xw30 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3h0 xw30 s3h w3h0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw3h0 w3h0 vss {0.029f*cspread}
Nw3h0e w3h0 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3h0r w3h0 s3hb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3m0 xw30 s3m w3m0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw3m0 w3m0 vss {0.029f*cspread}
Nw3m0e w3m0 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3m0r w3m0 s3mb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3l0 xw30 s3l w3l0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw3l0 w3l0 vss {0.029f*cspread}
Nw3l0e w3l0 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3l0r w3l0 s3lb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3c1 n4 w3_1 xw31 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3h1 xw31 s3h w3h1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw3h1 w3h1 vss {0.268f*cspread}
Nw3h1e w3h1 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3h1r w3h1 s3hb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3m1 xw31 s3m w3m1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw3m1 w3m1 vss {0.268f*cspread}
Nw3m1e w3m1 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3m1r w3m1 s3mb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3l1 xw31 s3l w3l1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw3l1 w3l1 vss {0.268f*cspread}
Nw3l1e w3l1 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3l1r w3l1 s3lb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3c2 n4 w3_2 xw32 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3h2 xw32 s3h w3h2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw3h2 w3h2 vss {0.686f*cspread}
Nw3h2e w3h2 rr vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3h2r w3h2 s3hb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3m2 xw32 s3m w3m2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw3m2 w3m2 vss {0.686f*cspread}
Nw3m2e w3m2 rr vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3m2r w3m2 s3mb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3l2 xw32 s3l w3l2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw3l2 w3l2 vss {0.686f*cspread}
Nw3l2e w3l2 rr vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw3l2r w3l2 s3lb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns4hi_p s4hb s4h vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns4hi_n s4hb s4h vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns4mi_p s4mb s4m vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns4mi_n s4mb s4m vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns4li_p s4lb s4l vdd vdd pmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns4li_n s4lb s4l vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4c0 n4 w4_0 xw40 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4h0 xw40 s4h w4h0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw4h0 w4h0 vss {0.029f*cspread}
Nw4h0e w4h0 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4h0r w4h0 s4hb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4m0 xw40 s4m w4m0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw4m0 w4m0 vss {0.029f*cspread}
Nw4m0e w4m0 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4m0r w4m0 s4mb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4l0 xw40 s4l w4l0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw4l0 w4l0 vss {0.029f*cspread}
Nw4l0e w4l0 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4l0r w4l0 s4lb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4c1 n4 w4_1 xw41 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4h1 xw41 s4h w4h1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw4h1 w4h1 vss {0.268f*cspread}
Nw4h1e w4h1 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4h1r w4h1 s4hb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4m1 xw41 s4m w4m1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw4m1 w4m1 vss {0.268f*cspread}
Nw4m1e w4m1 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4m1r w4m1 s4mb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4l1 xw41 s4l w4l1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw4l1 w4l1 vss {0.268f*cspread}
Nw4l1e w4l1 rr vss vss nmos_lvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4l1r w4l1 s4lb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4c2 n4 w4_2 xw42 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4h2 xw42 s4h w4h2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw4h2 w4h2 vss {0.686f*cspread}
Nw4h2e w4h2 rr vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4h2r w4h2 s4hb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4m2 xw42 s4m w4m2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw4m2 w4m2 vss {0.686f*cspread}
Nw4m2e w4m2 rr vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4m2r w4m2 s4mb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4l2 xw42 s4l w4l2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw4l2 w4l2 vss {0.686f*cspread}
Nw4l2e w4l2 rr vss vss nmos_lvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw4l2r w4l2 s4lb vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw_s3hb s3hb vss {cwire}
Cw_s3mb s3mb vss {cwire}
Cw_s3lb s3lb vss {cwire}
Cw_xw30 xw30 vss {cwire}
Cw_w3h0 w3h0 vss {cwire}
Cw_w3m0 w3m0 vss {cwire}
Cw_w3l0 w3l0 vss {cwire}
Cw_xw31 xw31 vss {cwire}
Cw_w3h1 w3h1 vss {cwire}
Cw_w3m1 w3m1 vss {cwire}
Cw_w3l1 w3l1 vss {cwire}
Cw_xw32 xw32 vss {cwire}
Cw_w3h2 w3h2 vss {cwire}
Cw_w3m2 w3m2 vss {cwire}
Cw_w3l2 w3l2 vss {cwire}
Cw_s4hb s4hb vss {cwire}
Cw_s4mb s4mb vss {cwire}
Cw_s4lb s4lb vss {cwire}
Cw_xw40 xw40 vss {cwire}
Cw_w4h0 w4h0 vss {cwire}
Cw_w4m0 w4m0 vss {cwire}
Cw_w4l0 w4l0 vss {cwire}
Cw_xw41 xw41 vss {cwire}
Cw_w4h1 w4h1 vss {cwire}
Cw_w4m1 w4m1 vss {cwire}
Cw_w4l1 w4l1 vss {cwire}
Cw_xw42 xw42 vss {cwire}
Cw_w4h2 w4h2 vss {cwire}
Cw_w4m2 w4m2 vss {cwire}
Cw_w4l2 w4l2 vss {cwire}
* restore
* 16 fins: fo5 into the tap-1 driver
Nr2_p n5 n4 vdd vdd pmos_lvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nr2_n n5 n4 vss vss nmos_lvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-1 node, the detector's input
* 44 fins: as the tap-2 node; the detector's input (about 2 fF) sits here with no buffer behind it
Nt1_p out n5 vdd vdd pmos_lvt l=20n nfin=44
+ asej={44*1.458e-15} adej={44*1.458e-15} psej={44*1.08e-7} pdej={44*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nt1_n out n5 vss vss nmos_lvt l=20n nfin=44
+ asej={44*1.458e-15} adej={44*1.458e-15} psej={44*1.08e-7} pdej={44*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-1 select buffers
* each bank's select is buffered in the cell: the first inverter gives the complement that drives the
* cancelling devices and falls about 4 ps before the second one's output turns the select switches on
* (8 fins into 31 fins of gate and the next inverter, 3 ps at ss)
Ns1hb_p s1hb s1h vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1hb_n s1hb s1h vss vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1hg_p s1hg s1hb vdd vdd pmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1hg_n s1hg s1hb vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1mb_p s1mb s1m vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1mb_n s1mb s1m vss vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1mg_p s1mg s1mb vdd vdd pmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1mg_n s1mg s1mb vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1lb_p s1lb s1l vdd vdd pmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1lb_n s1lb s1l vss vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1lg_p s1lg s1lb vdd vdd pmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Ns1lg_n s1lg s1lb vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
* tap-1 banks
* as the tap-2 banks, and behind each select switch a device of its size with source and drain on the cap,
* gated by the complement: it takes back the charge that the switch injects as it turns on, which at ss took
* about 25 ps to die away through the switches; n3, high while the threshold node resets, empties each cap
* through 1 to 4 fins, selected or not, as on the tap-2 banks, and is low before a late select arrives;
* both sit on the cap side and add about 0.13 fF a fin, so the unit is about 0.41 fF
Nw1c0 out w1_0 xw10 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h0 xw10 s1hg w1h0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h0d w1h0 s1hb w1h0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h0r w1h0 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1h0 w1h0 vss {0.069f*cspread}
Nw1m0 xw10 s1mg w1m0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1m0d w1m0 s1mb w1m0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1m0r w1m0 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1m0 w1m0 vss {0.069f*cspread}
Nw1l0 xw10 s1lg w1l0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1l0d w1l0 s1lb w1l0 vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1l0r w1l0 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1l0 w1l0 vss {0.069f*cspread}
Nw1c1 out w1_1 xw11 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h1 xw11 s1hg w1h1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h1d w1h1 s1hb w1h1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h1r w1h1 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1h1 w1h1 vss {0.288f*cspread}
Nw1m1 xw11 s1mg w1m1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1m1d w1m1 s1mb w1m1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1m1r w1m1 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1m1 w1m1 vss {0.288f*cspread}
Nw1l1 xw11 s1lg w1l1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1l1d w1l1 s1lb w1l1 vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1l1r w1l1 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1l1 w1l1 vss {0.288f*cspread}
Nw1c2 out w1_2 xw12 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h2 xw12 s1hg w1h2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h2d w1h2 s1hb w1h2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h2r w1h2 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1h2 w1h2 vss {0.726f*cspread}
Nw1m2 xw12 s1mg w1m2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1m2d w1m2 s1mb w1m2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1m2r w1m2 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1m2 w1m2 vss {0.726f*cspread}
Nw1l2 xw12 s1lg w1l2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1l2d w1l2 s1lb w1l2 vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1l2r w1l2 n3 vss vss nmos_slvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1l2 w1l2 vss {0.726f*cspread}
Nw1c3 out w1_3 xw13 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h3 xw13 s1hg w1h3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h3d w1h3 s1hb w1h3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h3r w1h3 n3 vss vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1h3 w1h3 vss {1.602f*cspread}
Nw1m3 xw13 s1mg w1m3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1m3d w1m3 s1mb w1m3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1m3r w1m3 n3 vss vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1m3 w1m3 vss {1.602f*cspread}
Nw1l3 xw13 s1lg w1l3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1l3d w1l3 s1lb w1l3 vss nmos_slvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1l3r w1l3 n3 vss vss nmos_slvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1l3 w1l3 vss {1.602f*cspread}
Nw1c4 out w1_4 xw14 vss nmos_slvt l=20n nfin=32
+ asej={32*1.458e-15} adej={32*1.458e-15} psej={32*1.08e-7} pdej={32*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h4 xw14 s1hg w1h4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h4d w1h4 s1hb w1h4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1h4r w1h4 n3 vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1h4 w1h4 vss {3.354f*cspread}
Nw1m4 xw14 s1mg w1m4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1m4d w1m4 s1mb w1m4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1m4r w1m4 n3 vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1m4 w1m4 vss {3.354f*cspread}
Nw1l4 xw14 s1lg w1l4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1l4d w1l4 s1lb w1l4 vss nmos_slvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Nw1l4r w1l4 n3 vss vss nmos_slvt l=20n nfin=4
+ asej={4*1.458e-15} adej={4*1.458e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)}
Cw1l4 w1l4 vss {3.354f*cspread}
* wire
Cw_n1 n1 vss {cwire}
Cw_rr rr vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_tr0 tr0 vss {cwire}
Cw_tr1 tr1 vss {cwire}
Cw_tr2 tr2 vss {cwire}
Cw_tr3 tr3 vss {cwire}
Cw_tr4 tr4 vss {cwire}
Cw_cb1 cb1 vss {cwire}
Cw_co1 co1 vss {cwire}
Cw_cb2 cb2 vss {cwire}
Cw_co2 co2 vss {cwire}
Cw_cb3 cb3 vss {cwire}
Cw_co3 co3 vss {cwire}
Cw_cb4 cb4 vss {cwire}
Cw_co4 co4 vss {cwire}
Cw_cb5 cb5 vss {cwire}
Cw_co5 co5 vss {cwire}
Cw_lf lf vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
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
Cw_n5 n5 vss {cwire}
Cw_out out vss {cwire}
Cw_s1hb s1hb vss {cwire}
Cw_s1hg s1hg vss {cwire}
Cw_s1mb s1mb vss {cwire}
Cw_s1mg s1mg vss {cwire}
Cw_s1lb s1lb vss {cwire}
Cw_s1lg s1lg vss {cwire}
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
