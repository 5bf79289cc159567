.subckt rx pad wckp wckn ck3 ck15
+ the_0 the_1 the_2 the_3 the_4 che_0 che_1 che_2 che_3 che_4 che_5
+ tme_0 tme_1 tme_2 tme_3 tme_4 cme_0 cme_1 cme_2 cme_3 cme_4 cme_5
+ tle_0 tle_1 tle_2 tle_3 tle_4 cle_0 cle_1 cle_2 cle_3 cle_4 cle_5
+ tho_0 tho_1 tho_2 tho_3 tho_4 cho_0 cho_1 cho_2 cho_3 cho_4 cho_5
+ tmo_0 tmo_1 tmo_2 tmo_3 tmo_4 cmo_0 cmo_1 cmo_2 cmo_3 cmo_4 cmo_5
+ tlo_0 tlo_1 tlo_2 tlo_3 tlo_4 clo_0 clo_1 clo_2 clo_3 clo_4 clo_5
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ w0he w1he w2he w3he
+ w0me w1me w2me w3me
+ w0le w1le w2le w3le
+ w0ho w1ho w2ho w3ho
+ w0mo w1mo w2mo w3mo
+ w0lo w1lo w2lo w3lo
+ vdd vddq vss
+ w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 taps34

* phase detectors first: a deck that instantiates rx first and one that
* instantiates the six detectors first draw the same mismatch for them
xpdhe phe nhe uphe dnhe qhe qbhe dhe vdd vss rx_pd
xpdme pme nme upme dnme qme qbme dme vdd vss rx_pd
xpdle ple nle uple dnle qle qble dle vdd vss rx_pd
xpdho pho nho upho dnho qho qbho dho vdd vss rx_pd
xpdmo pmo nmo upmo dnmo qmo qbmo dmo vdd vss rx_pd
xpdlo plo nlo uplo dnlo qlo qblo dlo vdd vss rx_pd

* termination and converters
xterm pad vref vddq vss rx_term
xdvtce pad vref en_e tpe tne vdd vss rx_dvtc
xdvtco pad vref en_o tpo tno vdd vss rx_dvtc

* H lines and buffers lifted and L lowered (coarse units, split between the two), so that each role's coarse middle sits
* at its own threshold while the mean of its line and buffer stays where M's is
* even lines: tap-2 from the even hold latches, tap-1 from the odd grants
xlhe tne nhe the_0 the_1 the_2 the_3 the_4 che_1 che_2 che_3 che_4 che_5
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbhe qbme qble dnho dnmo dnlo w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 s3he s3me s3le s4he s4me s4le vdd vss rx_tline lift=13
xlme tne nme tme_0 tme_1 tme_2 tme_3 tme_4 cme_1 cme_2 cme_3 cme_4 cme_5
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbhe qbme qble dnho dnmo dnlo w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 s3he s3me s3le s4he s4me s4le vdd vss rx_tline
xlle tne nle tle_0 tle_1 tle_2 tle_3 tle_4 cle_1 cle_2 cle_3 cle_4 cle_5
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbhe qbme qble dnho dnmo dnlo w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 s3he s3me s3le s4he s4me s4le vdd vss rx_tline lift=-13
xbhe tpe phe che_0 che_1 che_2 che_3 che_4 che_5 the_1 the_2 the_3 the_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qhe qme qle upho upmo uplo w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 p3he p3me p3le p4he p4me p4le vdd vss rx_tbuf lift=13
xbme tpe pme cme_0 cme_1 cme_2 cme_3 cme_4 cme_5 tme_1 tme_2 tme_3 tme_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qhe qme qle upho upmo uplo w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 p3he p3me p3le p4he p4me p4le vdd vss rx_tbuf
xble tpe ple cle_0 cle_1 cle_2 cle_3 cle_4 cle_5 tle_1 tle_2 tle_3 tle_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qhe qme qle upho upmo uplo w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 p3he p3me p3le p4he p4me p4le vdd vss rx_tbuf lift=-13

* odd lines: tap-2 from the odd hold latches, tap-1 from the even grants
xlho tno nho tho_0 tho_1 tho_2 tho_3 tho_4 cho_1 cho_2 cho_3 cho_4 cho_5
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbho qbmo qblo dnhe dnme dnle w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 s3ho s3mo s3lo s4ho s4mo s4lo vdd vss rx_tline lift=13
xlmo tno nmo tmo_0 tmo_1 tmo_2 tmo_3 tmo_4 cmo_1 cmo_2 cmo_3 cmo_4 cmo_5
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbho qbmo qblo dnhe dnme dnle w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 s3ho s3mo s3lo s4ho s4mo s4lo vdd vss rx_tline
xllo tno nlo tlo_0 tlo_1 tlo_2 tlo_3 tlo_4 clo_1 clo_2 clo_3 clo_4 clo_5
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qbho qbmo qblo dnhe dnme dnle w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 s3ho s3mo s3lo s4ho s4mo s4lo vdd vss rx_tline lift=-13
xbho tpo pho cho_0 cho_1 cho_2 cho_3 cho_4 cho_5 tho_1 tho_2 tho_3 tho_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qho qmo qlo uphe upme uple w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 p3ho p3mo p3lo p4ho p4mo p4lo vdd vss rx_tbuf lift=13
xbmo tpo pmo cmo_0 cmo_1 cmo_2 cmo_3 cmo_4 cmo_5 tmo_1 tmo_2 tmo_3 tmo_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qho qmo qlo uphe upme uple w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 p3ho p3mo p3lo p4ho p4mo p4lo vdd vss rx_tbuf
xblo tpo plo clo_0 clo_1 clo_2 clo_3 clo_4 clo_5 tlo_1 tlo_2 tlo_3 tlo_4
+ w2_0 w2_1 w2_2 w2_3 w2_4 w1_0 w1_1 w1_2 w1_3 w1_4
+ qho qmo qlo uphe upme uple w3_0 w3_1 w3_2 w4_0 w4_1 w4_2 p3ho p3mo p3lo p4ho p4mo p4lo vdd vss rx_tbuf lift=-13

* taps 3 and 4: copies of the decisions 3 and 4 UI back (rx_dcopy), each clocked by the other phase's launch
* through the cell's delay line; the even copies take the odd hold latches (n-3) and the odd tap-3 copies
* (even n-4), and the other way
xcpe en_o taps34 qho qmo qlo c3ho c3mo c3lo c3he c3me c3le
+ s3he s3me s3le p3he p3me p3le s4he s4me s4le p4he p4me p4le vdd vss rx_dcopy
xcpo en_e taps34 qhe qme qle c3he c3me c3le c3ho c3mo c3lo
+ s3ho s3mo s3lo p3ho p3mo p3lo s4ho s4mo s4lo p4ho p4mo p4lo vdd vss rx_dcopy

* forwarded clock, launch pulses and demux clocks
xckrx wckp wckn ck ckb vdd vss rx_ckrx
xckbuf ck ckb ck3 ck15 en_e en_o ck3o ck3ob ck15o ck15ob vdd vss rx_ckbuf

* 2:8 demux, each stream 6 -> 3 -> 1.5 GHz; in time order a word is w3 w1 w2 w0
xf1ahe dhe ck3o q1ahe vdd vss rx_dmx
xf1bhe dhe ck3ob q1bhe vdd vss rx_dmx
xf1rhe q1bhe ck3o q1rhe vdd vss rx_dmx
xf2ahe q1ahe ck15o w0he vdd vss rx_dmx
xf2bhe q1ahe ck15ob r1he vdd vss rx_dmx
xf2brhe r1he ck15o w1he vdd vss rx_dmx
xf2che q1rhe ck15o w2he vdd vss rx_dmx
xf2dhe q1rhe ck15ob r3he vdd vss rx_dmx
xf2drhe r3he ck15o w3he vdd vss rx_dmx
xf1ame dme ck3o q1ame vdd vss rx_dmx
xf1bme dme ck3ob q1bme vdd vss rx_dmx
xf1rme q1bme ck3o q1rme vdd vss rx_dmx
xf2ame q1ame ck15o w0me vdd vss rx_dmx
xf2bme q1ame ck15ob r1me vdd vss rx_dmx
xf2brme r1me ck15o w1me vdd vss rx_dmx
xf2cme q1rme ck15o w2me vdd vss rx_dmx
xf2dme q1rme ck15ob r3me vdd vss rx_dmx
xf2drme r3me ck15o w3me vdd vss rx_dmx
xf1ale dle ck3o q1ale vdd vss rx_dmx
xf1ble dle ck3ob q1ble vdd vss rx_dmx
xf1rle q1ble ck3o q1rle vdd vss rx_dmx
xf2ale q1ale ck15o w0le vdd vss rx_dmx
xf2ble q1ale ck15ob r1le vdd vss rx_dmx
xf2brle r1le ck15o w1le vdd vss rx_dmx
xf2cle q1rle ck15o w2le vdd vss rx_dmx
xf2dle q1rle ck15ob r3le vdd vss rx_dmx
xf2drle r3le ck15o w3le vdd vss rx_dmx
xf1aho dho ck3o q1aho vdd vss rx_dmx
xf1bho dho ck3ob q1bho vdd vss rx_dmx
xf1rho q1bho ck3o q1rho vdd vss rx_dmx
xf2aho q1aho ck15o w0ho vdd vss rx_dmx
xf2bho q1aho ck15ob r1ho vdd vss rx_dmx
xf2brho r1ho ck15o w1ho vdd vss rx_dmx
xf2cho q1rho ck15o w2ho vdd vss rx_dmx
xf2dho q1rho ck15ob r3ho vdd vss rx_dmx
xf2drho r3ho ck15o w3ho vdd vss rx_dmx
xf1amo dmo ck3o q1amo vdd vss rx_dmx
xf1bmo dmo ck3ob q1bmo vdd vss rx_dmx
xf1rmo q1bmo ck3o q1rmo vdd vss rx_dmx
xf2amo q1amo ck15o w0mo vdd vss rx_dmx
xf2bmo q1amo ck15ob r1mo vdd vss rx_dmx
xf2brmo r1mo ck15o w1mo vdd vss rx_dmx
xf2cmo q1rmo ck15o w2mo vdd vss rx_dmx
xf2dmo q1rmo ck15ob r3mo vdd vss rx_dmx
xf2drmo r3mo ck15o w3mo vdd vss rx_dmx
xf1alo dlo ck3o q1alo vdd vss rx_dmx
xf1blo dlo ck3ob q1blo vdd vss rx_dmx
xf1rlo q1blo ck3o q1rlo vdd vss rx_dmx
xf2alo q1alo ck15o w0lo vdd vss rx_dmx
xf2blo q1alo ck15ob r1lo vdd vss rx_dmx
xf2brlo r1lo ck15o w1lo vdd vss rx_dmx
xf2clo q1rlo ck15o w2lo vdd vss rx_dmx
xf2dlo q1rlo ck15ob r3lo vdd vss rx_dmx
xf2drlo r3lo ck15o w3lo vdd vss rx_dmx
.ends rx
