.subckt rx pad wckp wckn ck3 ck15
+ che_0 che_1 che_2 che_3 che_4 the_0 the_1 the_2 the_3 the_4
+ cme_0 cme_1 cme_2 cme_3 cme_4 tme_0 tme_1 tme_2 tme_3 tme_4
+ cle_0 cle_1 cle_2 cle_3 cle_4 tle_0 tle_1 tle_2 tle_3 tle_4
+ cho_0 cho_1 cho_2 cho_3 cho_4 tho_0 tho_1 tho_2 tho_3 tho_4
+ cmo_0 cmo_1 cmo_2 cmo_3 cmo_4 tmo_0 tmo_1 tmo_2 tmo_3 tmo_4
+ clo_0 clo_1 clo_2 clo_3 clo_4 tlo_0 tlo_1 tlo_2 tlo_3 tlo_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ dhe dme dle dho dmo dlo
+ vdd vddq vss

* termination and clock
xterm pad vref vddq vss rx_term
xckrx wckp wckn ck ckb vdd vss rx_ckrx
xckbuf ck ckb ck3 ck15 en_e en_o ck3o ck3ob ck15o ck15ob vdd vss rx_ckbuf

* converters
xdvtce pad vref en_e tpe tne vdd vss rx_dvtc
xdvtco pad vref en_o tpo tno vdd vss rx_dvtc

* even lines: tap-2 from the even hold latches, tap-1 from the odd grants
xlhe tne nhe che_0 che_1 che_2 che_3 che_4 the_0 the_1 the_2 the_3 the_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbhe qbme qble dnho dnmo dnlo vdd vss rx_tline
xlme tne nme cme_0 cme_1 cme_2 cme_3 cme_4 tme_0 tme_1 tme_2 tme_3 tme_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbhe qbme qble dnho dnmo dnlo vdd vss rx_tline
xlle tne nle cle_0 cle_1 cle_2 cle_3 cle_4 tle_0 tle_1 tle_2 tle_3 tle_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbhe qbme qble dnho dnmo dnlo vdd vss rx_tline
xbhe tpe phe w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qhe qme qle upho upmo uplo vdd vss rx_tbuf
xbme tpe pme w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qhe qme qle upho upmo uplo vdd vss rx_tbuf
xble tpe ple w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qhe qme qle upho upmo uplo vdd vss rx_tbuf

* odd lines: tap-2 from the odd hold latches, tap-1 from the even grants
xlho tno nho cho_0 cho_1 cho_2 cho_3 cho_4 tho_0 tho_1 tho_2 tho_3 tho_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbho qbmo qblo dnhe dnme dnle vdd vss rx_tline
xlmo tno nmo cmo_0 cmo_1 cmo_2 cmo_3 cmo_4 tmo_0 tmo_1 tmo_2 tmo_3 tmo_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbho qbmo qblo dnhe dnme dnle vdd vss rx_tline
xllo tno nlo clo_0 clo_1 clo_2 clo_3 clo_4 tlo_0 tlo_1 tlo_2 tlo_3 tlo_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbho qbmo qblo dnhe dnme dnle vdd vss rx_tline
xbho tpo pho w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qho qmo qlo uphe upme uple vdd vss rx_tbuf
xbmo tpo pmo w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qho qmo qlo uphe upme uple vdd vss rx_tbuf
xblo tpo plo w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qho qmo qlo uphe upme uple vdd vss rx_tbuf

* phase detectors, retimed on their own launch
xpdhe phe nhe en_e uphe dnhe qhe qbhe dhe vdd vss rx_pd
xpdme pme nme en_e upme dnme qme qbme dme vdd vss rx_pd
xpdle ple nle en_e uple dnle qle qble dle vdd vss rx_pd
xpdho pho nho en_o upho dnho qho qbho dho vdd vss rx_pd
xpdmo pmo nmo en_o upmo dnmo qmo qbmo dmo vdd vss rx_pd
xpdlo plo nlo en_o uplo dnlo qlo qblo dlo vdd vss rx_pd
.ends rx
