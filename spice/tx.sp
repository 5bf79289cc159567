.subckt tx dm_0 dm_1 dm_2 dm_3 dm_4 dm_5 dm_6 dm_7 dl_0 dl_1 dl_2 dl_3 dl_4 dl_5 dl_6 dl_7 ck6 ck3 ck15 pad vdd vddq vss
* clocks
Xck6 ck6 c6 c6b vdd vss tx_ckbuf
Xck3 ck3 c3 c3b vdd vss tx_ckbuf
Xck15 ck15 c15 c15b vdd vss tx_ckbuf
* msb plane: 1.5 GHz stage takes its inputs at the rising edge of ck15
Xma0 dm_0 dm_4 c15 c15b ma0 vdd vss tx_mux2
Xma1 dm_2 dm_6 c15 c15b ma1 vdd vss tx_mux2
Xma2 dm_1 dm_5 c15 c15b ma2 vdd vss tx_mux2
Xma3 dm_3 dm_7 c15 c15b ma3 vdd vss tx_mux2
* 3 GHz stage on the inverted clock: takes its inputs mid-symbol
Xmb0 ma0 ma1 c3b c3 mb0 vdd vss tx_mux2
Xmb1 ma2 ma3 c3b c3 mb1 vdd vss tx_mux2
* 6 GHz stage on the inverted clock
Xmc mb0 mb1 c6b c6 msb vdd vss tx_mux2hr
* lsb plane: 1.5 GHz stage takes its inputs at the rising edge of ck15
Xla0 dl_0 dl_4 c15 c15b la0 vdd vss tx_mux2
Xla1 dl_2 dl_6 c15 c15b la1 vdd vss tx_mux2
Xla2 dl_1 dl_5 c15 c15b la2 vdd vss tx_mux2
Xla3 dl_3 dl_7 c15 c15b la3 vdd vss tx_mux2
* 3 GHz stage on the inverted clock: takes its inputs mid-symbol
Xlb0 la0 la1 c3b c3 lb0 vdd vss tx_mux2
Xlb1 la2 la3 c3b c3 lb1 vdd vss tx_mux2
* 6 GHz stage on the inverted clock
Xlc lb0 lb1 c6b c6 lsb vdd vss tx_mux2hr
* msb drives six slices (two units), lsb three (one unit)
Xp0 msb pu0 pd0 vdd vss tx_predrv
Xp1 msb pu1 pd1 vdd vss tx_predrv
Xp2 msb pu2 pd2 vdd vss tx_predrv
Xp3 msb pu3 pd3 vdd vss tx_predrv
Xp4 msb pu4 pd4 vdd vss tx_predrv
Xp5 msb pu5 pd5 vdd vss tx_predrv
Xp6 lsb pu6 pd6 vdd vss tx_predrv
Xp7 lsb pu7 pd7 vdd vss tx_predrv
Xp8 lsb pu8 pd8 vdd vss tx_predrv
Xs0 pu0 pd0 pad vddq vss tx_sst
Xs1 pu1 pd1 pad vddq vss tx_sst
Xs2 pu2 pd2 pad vddq vss tx_sst
Xs3 pu3 pd3 pad vddq vss tx_sst
Xs4 pu4 pd4 pad vddq vss tx_sst
Xs5 pu5 pd5 pad vddq vss tx_sst
Xs6 pu6 pd6 pad vddq vss tx_sst
Xs7 pu7 pd7 pad vddq vss tx_sst
Xs8 pu8 pd8 pad vddq vss tx_sst
* levelling legs: vddq current the same at every level
Xlv pu0 pu1 pu2 pu3 pu4 pu5 pu6 pu7 pu8 vddq vss tx_level
Cpad pad vss {cpad*cspread} $ pad and esd capacitance of the sending end
Cw_c6 c6 vss {cwire}
Cw_c6b c6b vss {cwire}
Cw_c3 c3 vss {cwire}
Cw_c3b c3b vss {cwire}
Cw_c15 c15 vss {cwire}
Cw_c15b c15b vss {cwire}
Cw_ma0 ma0 vss {cwire}
Cw_ma1 ma1 vss {cwire}
Cw_ma2 ma2 vss {cwire}
Cw_ma3 ma3 vss {cwire}
Cw_mb0 mb0 vss {cwire}
Cw_mb1 mb1 vss {cwire}
Cw_la0 la0 vss {cwire}
Cw_la1 la1 vss {cwire}
Cw_la2 la2 vss {cwire}
Cw_la3 la3 vss {cwire}
Cw_lb0 lb0 vss {cwire}
Cw_lb1 lb1 vss {cwire}
Cw_msb msb vss {cwire}
Cw_lsb lsb vss {cwire}
Cw_pu0 pu0 vss {cwire}
Cw_pu1 pu1 vss {cwire}
Cw_pu2 pu2 vss {cwire}
Cw_pu3 pu3 vss {cwire}
Cw_pu4 pu4 vss {cwire}
Cw_pu5 pu5 vss {cwire}
Cw_pu6 pu6 vss {cwire}
Cw_pu7 pu7 vss {cwire}
Cw_pu8 pu8 vss {cwire}
Cw_pd0 pd0 vss {cwire}
Cw_pd1 pd1 vss {cwire}
Cw_pd2 pd2 vss {cwire}
Cw_pd3 pd3 vss {cwire}
Cw_pd4 pd4 vss {cwire}
Cw_pd5 pd5 vss {cwire}
Cw_pd6 pd6 vss {cwire}
Cw_pd7 pd7 vss {cwire}
Cw_pd8 pd8 vss {cwire}
Cw_pad pad vss {cwire}
.ends tx
