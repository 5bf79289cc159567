.subckt rx_dmx d ck q vdd vss
* local clocks
Nclock_invert_p clock_invert ck vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: 2-fin clock pin, 12 pins a ck3o (delay tt rvt n1 fo4 13.5 ps)
Nclock_invert_n clock_invert ck vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: 2-fin clock pin, 12 pins a ck3o (delay tt rvt n1 fo4 13.5 ps)
Nclock_buffer_p clock_buffer clock_invert vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: 4 tg gates, fo3 (delay tt rvt n1 fo4 13.5 ps)
Nclock_buffer_n clock_buffer clock_invert vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: 4 tg gates, fo3 (delay tt rvt n1 fo4 13.5 ps)
* input
Ndata_invert_p data_invert d vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: isolates the master from the driver, 2-fin d pin
Ndata_invert_n data_invert d vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: isolates the master from the driver, 2-fin d pin
* master, open while ck is low
Nmaster_pass_n master clock_invert data_invert vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: writes the master against the 1-fin keeper
Nmaster_pass_p master clock_buffer data_invert vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: writes the master against the 1-fin keeper
Nmaster_out_p master_out master vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper and slave tg only (delay tt rvt n1 fo1 7.8 ps)
Nmaster_out_n master_out master vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper and slave tg only (delay tt rvt n1 fo1 7.8 ps)
Nmaster_keep_p master_keep master_out vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper, minimum
Nmaster_keep_n master_keep master_out vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper, minimum
Nmaster_keep_pass_n master clock_buffer master_keep vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper tg, minimum
Nmaster_keep_pass_p master clock_invert master_keep vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper tg, minimum
* slave, open while ck is high
Nslave_pass_n slave clock_buffer master_out vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: writes the slave against the 1-fin keeper
Nslave_pass_p slave clock_invert master_out vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: writes the slave against the 1-fin keeper
Nslave_out_p slave_out slave vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper and output stage (delay tt rvt n1 fo1 7.8 ps)
Nslave_out_n slave_out slave vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper and output stage (delay tt rvt n1 fo1 7.8 ps)
Nslave_keep_p slave_keep slave_out vdd vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper, minimum
Nslave_keep_n slave_keep slave_out vss vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper, minimum
Nslave_keep_pass_n slave clock_invert slave_keep vss nmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper tg, minimum
Nslave_keep_pass_p slave clock_buffer slave_keep vdd pmos_rvt l=20n nfin=1
+ asej={1*1.458e-15} adej={1*1.458e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 1 fin: keeper tg, minimum
* output
Nq_p q slave_out vdd vdd pmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: next flop's 2-fin d pin and wire (delay tt rvt n2 fo1 6.4 ps)
Nq_n q slave_out vss vss nmos_rvt l=20n nfin=2
+ asej={2*1.458e-15} adej={2*1.458e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
+ delvtrand={mism*agauss(0,sigvt,1)} $ 2 fins: next flop's 2-fin d pin and wire (delay tt rvt n2 fo1 6.4 ps)
Cw_clock_invert clock_invert vss {cwire}
Cw_clock_buffer clock_buffer vss {cwire}
Cw_data_invert data_invert vss {cwire}
Cw_master master vss {cwire}
Cw_master_out master_out vss {cwire}
Cw_master_keep master_keep vss {cwire}
Cw_slave slave vss {cwire}
Cw_slave_out slave_out vss {cwire}
Cw_slave_keep slave_keep vss {cwire}
Cw_q q vss {cwire}
.ends rx_dmx
