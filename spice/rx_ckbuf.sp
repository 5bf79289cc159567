.subckt rx_ckbuf ck ckb ck3 ck15 en_e en_o ck3o ck3ob ck15o ck15ob vdd vss
* launch pulse e: rises with ck, falls a delay line after ck falls
Ninvert_e_p invert_e ck vdd vdd pmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: nand input of 28 fins and the line, fo4 (delay tt rvt n4 fo4 11.5 ps)
Ninvert_e_n invert_e ck vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: nand input of 28 fins and the line, fo4 (delay tt rvt n4 fo4 11.5 ps)
Ndelay_e1_p delay_e1 invert_e vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_e1_n delay_e1 invert_e vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_e2_p delay_e2 delay_e1 vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_e2_n delay_e2 delay_e1 vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_e3_p delay_e3 delay_e2 vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_e3_n delay_e3 delay_e2 vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_e4_p delay_e4 delay_e3 vdd vdd pmos_rvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: drives the 28-fin nand input, fo5
Ndelay_e4_n delay_e4 delay_e3 vss vss nmos_rvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: drives the 28-fin nand input, fo5
Nnand_e_p1 en_e invert_e vdd vdd pmos_rvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 12 fins: launch edge into 6 fF, fo7
Nnand_e_p2 en_e delay_e4 vdd vdd pmos_rvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 12 fins: as nand p1
Nnand_e_n1 en_e invert_e nand_e_mid vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: series pair, falling edge within 15 ps
Nnand_e_n2 nand_e_mid delay_e4 vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: as nand n1
* launch pulse o: rises with ckb, falls a delay line after ckb falls
Ninvert_o_p invert_o ckb vdd vdd pmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: nand input of 28 fins and the line, fo4 (delay tt rvt n4 fo4 11.5 ps)
Ninvert_o_n invert_o ckb vss vss nmos_rvt l=20n nfin=8
+ asej={8*1.458e-15} adej={8*1.458e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 8 fins: nand input of 28 fins and the line, fo4 (delay tt rvt n4 fo4 11.5 ps)
Ndelay_o1_p delay_o1 invert_o vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_o1_n delay_o1 invert_o vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_o2_p delay_o2 delay_o1 vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_o2_n delay_o2 delay_o1 vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_o3_p delay_o3 delay_o2 vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_o3_n delay_o3 delay_o2 vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: delay stage, fo1 (delay tt rvt n2 fo1 6.4 ps, ss 8.9 ps)
Ndelay_o4_p delay_o4 delay_o3 vdd vdd pmos_rvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: drives the 28-fin nand input, fo5
Ndelay_o4_n delay_o4 delay_o3 vss vss nmos_rvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: drives the 28-fin nand input, fo5
Nnand_o_p1 en_o invert_o vdd vdd pmos_rvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 12 fins: launch edge into 6 fF, fo7
Nnand_o_p2 en_o delay_o4 vdd vdd pmos_rvt l=20n nfin=12
+ asej={12*1.458e-15} adej={12*1.458e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 12 fins: as nand p1
Nnand_o_n1 en_o invert_o nand_o_mid vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: series pair, falling edge within 15 ps
Nnand_o_n2 nand_o_mid delay_o4 vss vss nmos_rvt l=20n nfin=16
+ asej={16*1.458e-15} adej={16*1.458e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 16 fins: as nand n1
* ck3 true and complement
Nck3_invert_p ck3_invert ck3 vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: 4-fin load on the 50 ohm line (delay tt rvt n2 fo4 12.1 ps)
Nck3_invert_n ck3_invert ck3 vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: 4-fin load on the 50 ohm line (delay tt rvt n2 fo4 12.1 ps)
Nck3_pass_n ck3_pass vdd ck3 vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: as slow as the inverter, both cross within 1.2 ps
Nck3_pass_p ck3_pass vss ck3 vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: as slow as the inverter, both cross within 1.2 ps
Nck3_cross_invert_p ck3_invert ck3_pass vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: half the input stage, pulls both together
Nck3_cross_invert_n ck3_invert ck3_pass vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: half the input stage, pulls both together
Nck3_cross_pass_p ck3_pass ck3_invert vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: as the other cross inverter
Nck3_cross_pass_n ck3_pass ck3_invert vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: as the other cross inverter
Nck3_out_p ck3o ck3_invert vdd vdd pmos_rvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: 12 flop clock pins of 2 fins, twice the complement's
Nck3_out_n ck3o ck3_invert vss vss nmos_rvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: 12 flop clock pins of 2 fins, twice the complement's
Nck3_outb_p ck3ob ck3_pass vdd vdd pmos_rvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: 6 flop clock pins, half the true output's load
Nck3_outb_n ck3ob ck3_pass vss vss nmos_rvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: 6 flop clock pins, half the true output's load
* ck15 true and complement
Nck15_invert_p ck15_invert ck15 vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: 4-fin load on the 50 ohm line (delay tt rvt n2 fo4 12.1 ps)
Nck15_invert_n ck15_invert ck15 vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: 4-fin load on the 50 ohm line (delay tt rvt n2 fo4 12.1 ps)
Nck15_pass_n ck15_pass vdd ck15 vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: as slow as the inverter, both cross within 1.2 ps
Nck15_pass_p ck15_pass vss ck15 vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: as slow as the inverter, both cross within 1.2 ps
Nck15_cross_invert_p ck15_invert ck15_pass vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: half the input stage, pulls both together
Nck15_cross_invert_n ck15_invert ck15_pass vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: half the input stage, pulls both together
Nck15_cross_pass_p ck15_pass ck15_invert vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: as the other cross inverter
Nck15_cross_pass_n ck15_pass ck15_invert vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: as the other cross inverter
Nck15_out_p ck15o ck15_invert vdd vdd pmos_rvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: 24 flop clock pins of 2 fins, twice the complement's
Nck15_out_n ck15o ck15_invert vss vss nmos_rvt l=20n nfin=6
+ asej={6*1.458e-15} adej={6*1.458e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 6 fins: 24 flop clock pins of 2 fins, twice the complement's
Nck15_outb_p ck15ob ck15_pass vdd vdd pmos_rvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: 12 flop clock pins, half the true output's load
Nck15_outb_n ck15ob ck15_pass vss vss nmos_rvt l=20n nfin=3
+ asej={3*1.458e-15} adej={3*1.458e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 3 fins: 12 flop clock pins, half the true output's load
Cw_invert_e invert_e vss {cwire}
Cw_delay_e1 delay_e1 vss {cwire}
Cw_delay_e2 delay_e2 vss {cwire}
Cw_delay_e3 delay_e3 vss {cwire}
Cw_delay_e4 delay_e4 vss {cwire}
Cw_nand_e_mid nand_e_mid vss {cwire}
Cw_en_e en_e vss {cwire}
Cw_invert_o invert_o vss {cwire}
Cw_delay_o1 delay_o1 vss {cwire}
Cw_delay_o2 delay_o2 vss {cwire}
Cw_delay_o3 delay_o3 vss {cwire}
Cw_delay_o4 delay_o4 vss {cwire}
Cw_nand_o_mid nand_o_mid vss {cwire}
Cw_en_o en_o vss {cwire}
Cw_ck3_invert ck3_invert vss {cwire}
Cw_ck3_pass ck3_pass vss {cwire}
Cw_ck3o ck3o vss {cwire}
Cw_ck3ob ck3ob vss {cwire}
Cw_ck15_invert ck15_invert vss {cwire}
Cw_ck15_pass ck15_pass vss {cwire}
Cw_ck15o ck15o vss {cwire}
Cw_ck15ob ck15ob vss {cwire}
.ends rx_ckbuf
