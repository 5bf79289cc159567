* select deck: the decision copies of DFE taps 3 and 4 against the earliest and latest decisions (design review C11)
*
* Both phases as in the receiver. rx_ckbuf makes the launches from a 6 GHz clock; each phase's converter
* (the pad through 50 ohm into rx_term) feeds two lines that decide its H detector and one buffer, the
* victims of taps 3 and 4 (code 7); each rx_dcopy takes the other phase's launch, the other phase's
* detector q (on its H, M and L inputs, so that every select moves at once) and the other copy cell's
* tap-3 outputs, as xcpe and xcpo in rx.sp. The rest of each phase's cells are their gates on each net.
*
* Eight launches a phase, k = 0 to 7 (sizes L E L E E L E L). Each phase's decisions alternate in value
* (k odd: a first, up; k even: b first, dn), so a copy a cycle off is wrong, and in size:
*   L, the latest: 0.1 ps, one tap-2 bank at code 1 on the line that loses; both lines at their heaviest
*      codes (trim 31 and coarse 0, which puts the line's halves of both banks on, tap 1 at code 31 with its
*      three banks selected, taps 3 and 4 at 7); the pad +120 mV (the N edges late); the buffer at coarse 0
*      and trim 31 (its halves off, its earliest edge);
*   E, the earliest: about 10 ps, the losing line at trim 31 and the winning one at 0, coarse 62, tap 1 at
*      code 0; the pad -120 mV; the buffer at coarse 63 and trim 0 (its latest edge).
* A latest decision followed by an earliest one stresses a copy's capture at both ends; cycles 4 to 6 of
* each phase are measured, and the pairs (2, 3) even and (5, 6) odd are such pairs for either value.
*
* Printed (ps): select_setup_ps, a select of tap 3 or 4 at 90 % of its swing before its cycle's earliest
* edge reaches its bank (the victim's tap-2 node at 30 % of vdd); select_hold_ps, that cycle's latest edge
* at 90 % before the select leaves its value (10 % of its swing); capture_setup_ps, the copied signal
* settled (90 % of its swing; the other detector's q for tap 3, the other cell's tap-3 copy for tap 4)
* before the copy flops' clock (ckp at 50 %); capture_hold_ps, that clock before the copied signal leaves
* (10 % of its swing); copy_error, the summed distance in vdd of the H copies (the tap-3 copy as it goes to
* the other cell, the tap-4 copy's complement) from the decisions 3 and 4 UI back, read as the cycle's edge
* reaches the line victim's bank (the selects themselves take a kick from that edge through their switches).

.param mism=0
vss vss 0 0
vdd vdd vss {vdd}

* bench timing: clock edges at the source t0 + k per (even) and a UI later (odd)
.param per=166.7e-12 ui=83.35e-12 t0=100e-12 rmp=10e-12
* by corner, told by the supply (ss 0.665, tt 0.7, ff 0.735 V):
* sw, the codes' change after the phase's clock edge at the source: inside the converter's low output,
*   while the deciding lines reset (74 to 114 ps at ss, 34 to 88 at tt, 10 to 70 ps at ff; select deck runs);
* psh, the pad's change, between the odd converter's aperture and the next even one's (the aperture's
*   centre about 76 ps after the source edge at ss, 55 at tt and under 50 at ff, from the converters'
*   edges in the select deck runs);
* etd, the start of a cycle's window for the tap-2 nodes' edges, after the previous cycle's latest edge
*   and before this one's earliest (ss 78 to 172 ps after the source edge, tt 22 to 131, ff -24 to 103)
.param sw={vdd < 0.68 ? 86e-12 : (vdd < 0.72 ? 61e-12 : 35e-12)}
.param psh={vdd < 0.68 ? 52e-12 : (vdd < 0.72 ? 32e-12 : 12e-12)}
.param etd={vdd < 0.68 ? 125e-12 : (vdd < 0.72 ? 80e-12 : 50e-12)}
.param e1={t0+1*per+sw} e2={t0+2*per+sw} e3={t0+3*per+sw} e4={t0+4*per+sw}
.param e5={t0+5*per+sw} e6={t0+6*per+sw} e7={t0+7*per+sw}
.param o1={e1+ui} o2={e2+ui} o3={e3+ui} o4={e4+ui} o5={e5+ui} o6={e6+ui} o7={e7+ui}

* 6 GHz clock at the source, 15 ps edges, two inverters to CMOS edges, into the launch-pulse buffer
vck ck_src vss pulse(0 {vdd} {t0} 15p 15p 68.35p {per})
Nck1p ck_m ck_src vdd vdd pmos_lvt l=20n nfin=4
Nck1n ck_m ck_src vss vss nmos_lvt l=20n nfin=4
Nck2p ck ck_m vdd vdd pmos_lvt l=20n nfin=8
Nck2n ck ck_m vss vss nmos_lvt l=20n nfin=8
vckb ckb_src vss pulse(0 {vdd} {t0+ui} 15p 15p 68.35p {per})
Nckb1p ckb_m ckb_src vdd vdd pmos_lvt l=20n nfin=4
Nckb1n ckb_m ckb_src vss vss nmos_lvt l=20n nfin=4
Nckb2p ckb ckb_m vdd vdd pmos_lvt l=20n nfin=8
Nckb2n ckb ckb_m vss vss nmos_lvt l=20n nfin=8
xckbuf ck ckb vss vss en_e en_o ck3o ck3ob ck15o ck15ob vdd vss rx_ckbuf

* mode bit and the codes of taps 3 and 4 (full, 7), static register outputs
vmode taps34 vss {vdd}
vw3 w3 vss {vdd}
vw4 w4 vss {vdd}

* pad: +-0.24 V at the source through 50 ohm into the 50 ohm termination, +-120 mV about its midpoint;
* a symbol's level is its cycle's size (L high, E low), changing only between odd k-1 and even k
vpad pad_src vss pwl(0 {vdd/2+0.24}
+ {t0+1*per-ui+60e-12+psh} {vdd/2+0.24} {t0+1*per-ui+60e-12+psh+rmp} {vdd/2-0.24}
+ {t0+2*per-ui+60e-12+psh} {vdd/2-0.24} {t0+2*per-ui+60e-12+psh+rmp} {vdd/2+0.24}
+ {t0+3*per-ui+60e-12+psh} {vdd/2+0.24} {t0+3*per-ui+60e-12+psh+rmp} {vdd/2-0.24}
+ {t0+5*per-ui+60e-12+psh} {vdd/2-0.24} {t0+5*per-ui+60e-12+psh+rmp} {vdd/2+0.24}
+ {t0+6*per-ui+60e-12+psh} {vdd/2+0.24} {t0+6*per-ui+60e-12+psh+rmp} {vdd/2-0.24}
+ {t0+7*per-ui+60e-12+psh} {vdd/2-0.24} {t0+7*per-ui+60e-12+psh+rmp} {vdd/2+0.24})
rpad pad_src pad 50
xterm pad vref vdd vss rx_term

* ---- even phase
xdvtce pad vref en_e tpe tne vdd vss rx_dvtc
* codes by cycle k = 0 to 7, 10 ps ramps through 100 ohm: late (tap 1 at 31, the buffer's trim at 31, L)
* 1 0 1 0 0 1 0 1; early (coarse 63 on the buffer and 62 on the lines, E) its complement; trim 31 on line a
* 1 0 1 0 1 1 1 1, on line b 1 1 1 1 0 1 0 1 (else 0);
* the tap-2 bank at code 1 on line a 1 0 1 0 0 0 0 0, on line b 0 0 0 0 0 1 0 1
vlate_e late_e_s vss pwl(0 {vdd} {e1} {vdd} {e1+rmp} 0 {e2} 0 {e2+rmp} {vdd} {e3} {vdd} {e3+rmp} 0 {e5} 0 {e5+rmp} {vdd} {e6} {vdd} {e6+rmp} 0 {e7} 0 {e7+rmp} {vdd})
vearly_e early_e_s vss pwl(0 0 {e1} 0 {e1+rmp} {vdd} {e2} {vdd} {e2+rmp} 0 {e3} 0 {e3+rmp} {vdd} {e5} {vdd} {e5+rmp} 0 {e6} 0 {e6+rmp} {vdd} {e7} {vdd} {e7+rmp} 0)
vtrim_ae trim_ae_s vss pwl(0 {vdd} {e1} {vdd} {e1+rmp} 0 {e2} 0 {e2+rmp} {vdd} {e3} {vdd} {e3+rmp} 0 {e4} 0 {e4+rmp} {vdd})
vtrim_be trim_be_s vss pwl(0 {vdd} {e4} {vdd} {e4+rmp} 0 {e5} 0 {e5+rmp} {vdd} {e6} {vdd} {e6+rmp} 0 {e7} 0 {e7+rmp} {vdd})
vbank_ae bank_ae_s vss pwl(0 {vdd} {e1} {vdd} {e1+rmp} 0 {e2} 0 {e2+rmp} {vdd} {e3} {vdd} {e3+rmp} 0)
vbank_be bank_be_s vss pwl(0 0 {e5} 0 {e5+rmp} {vdd} {e6} {vdd} {e6+rmp} 0 {e7} 0 {e7+rmp} {vdd})
rlate_e late_e_s late_e 100
rearly_e early_e_s early_e 100
rtrim_ae trim_ae_s trim_ae 100
rtrim_be trim_be_s trim_be 100
rbank_ae bank_ae_s bank_ae 100
rbank_be bank_be_s bank_be 100
* deciding lines (line victims): trim 0 or 31, coarse 62 or 0, tap 2 at code 1 with only bank h selectable, tap 1 at 0
* or 31
* with its three banks selected, taps 3 and 4 at 7 on this phase's copies
xdae tne ae trim_ae trim_ae trim_ae trim_ae trim_ae
+ early_e early_e early_e early_e early_e vdd vss vss vss vss late_e late_e late_e late_e late_e bank_ae vss vss
+ vdd vdd vdd w3 w3 w3 w4 w4 w4 s3he s3me s3le s4he s4me s4le vdd vss rx_tline
xdbe tne be trim_be trim_be trim_be trim_be trim_be
+ early_e early_e early_e early_e early_e vdd vss vss vss vss late_e late_e late_e late_e late_e bank_be vss vss
+ vdd vdd vdd w3 w3 w3 w4 w4 w4 s3he s3me s3le s4he s4me s4le vdd vss rx_tline
* buffer victim: coarse 63 or 0, trim 0 or 31, taps 1 and 2 at 0 on the receiver's selects, taps 3 and 4 at 7
xvbe tpe vbe early_e early_e early_e early_e early_e early_e late_e late_e late_e late_e
+ vss vss vss vss vss vss vss vss vss vss
+ qe vss vss upo vss vss w3 w3 w3 w4 w4 w4 p3he p3me p3le p4he p4me p4le vdd vss rx_tbuf
* its next stage, a detector's input (33 fins of gate)
Nlvbe_p vdd vbe vdd vdd pmos_slvt l=20n nfin=9
Nlvbe_n vss vbe vss vss nmos_slvt l=20n nfin=24
xpde ae be upe dne qe qbe de vdd vss rx_pd
* d: two demux flops' d pins
Nlde_p vdd de vdd vdd pmos_lvt l=20n nfin=2
Nlde_n vss de vss vss nmos_lvt l=20n nfin=2
* copies: the other phase's launch and q (n-3) and the other cell's tap-3 copies (n-4), as in rx.sp
xcpe en_o taps34 qo qo qo c3ho c3mo c3lo c3he c3me c3le
+ s3he s3me s3le p3he p3me p3le s4he s4me s4le p4he p4me p4le vdd vss rx_dcopy
* routes of the H copy and selects
cw_c3he c3he vss 1f
cw_s3he s3he vss 1f
cw_p3he p3he vss 1f
cw_s4he s4he vss 1f
cw_p4he p4he vss 1f
* the phase's other cells as their gates (from rx_tline and rx_tbuf): the third line on tn, s3x and s4x;
* two more buffers on tp, p3x and p4x; three lines' tap-1 select buffers on the other phase's dn and two
* buffers' on its up; three lines' tap-2 switches on qb and two buffers' on q
Nltne_p vdd tne vdd vdd pmos_lvt l=20n nfin=19
Nltne_n vss tne vss vss nmos_lvt l=20n nfin=15
Nltpe_p vdd tpe vdd vdd pmos_lvt l=20n nfin=38
Nltpe_n vss tpe vss vss nmos_lvt l=20n nfin=30
Nldno_p vdd dno vdd vdd pmos_slvt l=20n nfin=12
Nldno_n vss dno vss vss nmos_slvt l=20n nfin=24
Nlupo_p vdd upo vdd vdd pmos_slvt l=20n nfin=8
Nlupo_n vss upo vss vss nmos_slvt l=20n nfin=16
Nlqbe vss qbe vss vss nmos_slvt l=20n nfin=93
Nlqe vss qe vss vss nmos_slvt l=20n nfin=62
Nls3he_p vdd s3he vdd vdd pmos_lvt l=20n nfin=1
Nls3he_n vss s3he vss vss nmos_lvt l=20n nfin=1
Nls3he_s vss s3he vss vss nmos_slvt l=20n nfin=7
Nls3me_p vdd s3me vdd vdd pmos_lvt l=20n nfin=1
Nls3me_n vss s3me vss vss nmos_lvt l=20n nfin=1
Nls3me_s vss s3me vss vss nmos_slvt l=20n nfin=7
Nls3le_p vdd s3le vdd vdd pmos_lvt l=20n nfin=1
Nls3le_n vss s3le vss vss nmos_lvt l=20n nfin=1
Nls3le_s vss s3le vss vss nmos_slvt l=20n nfin=7
Nls4he_p vdd s4he vdd vdd pmos_lvt l=20n nfin=1
Nls4he_n vss s4he vss vss nmos_lvt l=20n nfin=1
Nls4he_s vss s4he vss vss nmos_slvt l=20n nfin=7
Nls4me_p vdd s4me vdd vdd pmos_lvt l=20n nfin=1
Nls4me_n vss s4me vss vss nmos_lvt l=20n nfin=1
Nls4me_s vss s4me vss vss nmos_slvt l=20n nfin=7
Nls4le_p vdd s4le vdd vdd pmos_lvt l=20n nfin=1
Nls4le_n vss s4le vss vss nmos_lvt l=20n nfin=1
Nls4le_s vss s4le vss vss nmos_slvt l=20n nfin=7
Nlp3he_p vdd p3he vdd vdd pmos_lvt l=20n nfin=2
Nlp3he_n vss p3he vss vss nmos_lvt l=20n nfin=2
Nlp3he_s vss p3he vss vss nmos_slvt l=20n nfin=14
Nlp3me_p vdd p3me vdd vdd pmos_lvt l=20n nfin=2
Nlp3me_n vss p3me vss vss nmos_lvt l=20n nfin=2
Nlp3me_s vss p3me vss vss nmos_slvt l=20n nfin=14
Nlp3le_p vdd p3le vdd vdd pmos_lvt l=20n nfin=2
Nlp3le_n vss p3le vss vss nmos_lvt l=20n nfin=2
Nlp3le_s vss p3le vss vss nmos_slvt l=20n nfin=14
Nlp4he_p vdd p4he vdd vdd pmos_lvt l=20n nfin=2
Nlp4he_n vss p4he vss vss nmos_lvt l=20n nfin=2
Nlp4he_s vss p4he vss vss nmos_slvt l=20n nfin=14
Nlp4me_p vdd p4me vdd vdd pmos_lvt l=20n nfin=2
Nlp4me_n vss p4me vss vss nmos_lvt l=20n nfin=2
Nlp4me_s vss p4me vss vss nmos_slvt l=20n nfin=14
Nlp4le_p vdd p4le vdd vdd pmos_lvt l=20n nfin=2
Nlp4le_n vss p4le vss vss nmos_lvt l=20n nfin=2
Nlp4le_s vss p4le vss vss nmos_slvt l=20n nfin=14

* ---- odd phase
xdvtco pad vref en_o tpo tno vdd vss rx_dvtc
* codes by cycle k = 0 to 7, 10 ps ramps through 100 ohm: late (tap 1 at 31, the buffer's trim at 31, L)
* 1 0 1 0 0 1 0 1; early (coarse 63 on the buffer and 62 on the lines, E) its complement; trim 31 on line a
* 1 0 1 0 1 1 1 1, on line b 1 1 1 1 0 1 0 1 (else 0);
* the tap-2 bank at code 1 on line a 1 0 1 0 0 0 0 0, on line b 0 0 0 0 0 1 0 1
vlate_o late_o_s vss pwl(0 {vdd} {o1} {vdd} {o1+rmp} 0 {o2} 0 {o2+rmp} {vdd} {o3} {vdd} {o3+rmp} 0 {o5} 0 {o5+rmp} {vdd} {o6} {vdd} {o6+rmp} 0 {o7} 0 {o7+rmp} {vdd})
vearly_o early_o_s vss pwl(0 0 {o1} 0 {o1+rmp} {vdd} {o2} {vdd} {o2+rmp} 0 {o3} 0 {o3+rmp} {vdd} {o5} {vdd} {o5+rmp} 0 {o6} 0 {o6+rmp} {vdd} {o7} {vdd} {o7+rmp} 0)
vtrim_ao trim_ao_s vss pwl(0 {vdd} {o1} {vdd} {o1+rmp} 0 {o2} 0 {o2+rmp} {vdd} {o3} {vdd} {o3+rmp} 0 {o4} 0 {o4+rmp} {vdd})
vtrim_bo trim_bo_s vss pwl(0 {vdd} {o4} {vdd} {o4+rmp} 0 {o5} 0 {o5+rmp} {vdd} {o6} {vdd} {o6+rmp} 0 {o7} 0 {o7+rmp} {vdd})
vbank_ao bank_ao_s vss pwl(0 {vdd} {o1} {vdd} {o1+rmp} 0 {o2} 0 {o2+rmp} {vdd} {o3} {vdd} {o3+rmp} 0)
vbank_bo bank_bo_s vss pwl(0 0 {o5} 0 {o5+rmp} {vdd} {o6} {vdd} {o6+rmp} 0 {o7} 0 {o7+rmp} {vdd})
rlate_o late_o_s late_o 100
rearly_o early_o_s early_o 100
rtrim_ao trim_ao_s trim_ao 100
rtrim_bo trim_bo_s trim_bo 100
rbank_ao bank_ao_s bank_ao 100
rbank_bo bank_bo_s bank_bo 100
* deciding lines (line victims): trim 0 or 31, coarse 62 or 0, tap 2 at code 1 with only bank h selectable, tap 1 at 0
* or 31
* with its three banks selected, taps 3 and 4 at 7 on this phase's copies
xdao tno ao trim_ao trim_ao trim_ao trim_ao trim_ao
+ early_o early_o early_o early_o early_o vdd vss vss vss vss late_o late_o late_o late_o late_o bank_ao vss vss
+ vdd vdd vdd w3 w3 w3 w4 w4 w4 s3ho s3mo s3lo s4ho s4mo s4lo vdd vss rx_tline
xdbo tno bo trim_bo trim_bo trim_bo trim_bo trim_bo
+ early_o early_o early_o early_o early_o vdd vss vss vss vss late_o late_o late_o late_o late_o bank_bo vss vss
+ vdd vdd vdd w3 w3 w3 w4 w4 w4 s3ho s3mo s3lo s4ho s4mo s4lo vdd vss rx_tline
* buffer victim: coarse 63 or 0, trim 0 or 31, taps 1 and 2 at 0 on the receiver's selects, taps 3 and 4 at 7
xvbo tpo vbo early_o early_o early_o early_o early_o early_o late_o late_o late_o late_o
+ vss vss vss vss vss vss vss vss vss vss
+ qo vss vss upe vss vss w3 w3 w3 w4 w4 w4 p3ho p3mo p3lo p4ho p4mo p4lo vdd vss rx_tbuf
* its next stage, a detector's input (33 fins of gate)
Nlvbo_p vdd vbo vdd vdd pmos_slvt l=20n nfin=9
Nlvbo_n vss vbo vss vss nmos_slvt l=20n nfin=24
xpdo ao bo upo dno qo qbo do vdd vss rx_pd
* d: two demux flops' d pins
Nldo_p vdd do vdd vdd pmos_lvt l=20n nfin=2
Nldo_n vss do vss vss nmos_lvt l=20n nfin=2
* copies: the other phase's launch and q (n-3) and the other cell's tap-3 copies (n-4), as in rx.sp
xcpo en_e taps34 qe qe qe c3he c3me c3le c3ho c3mo c3lo
+ s3ho s3mo s3lo p3ho p3mo p3lo s4ho s4mo s4lo p4ho p4mo p4lo vdd vss rx_dcopy
* routes of the H copy and selects
cw_c3ho c3ho vss 1f
cw_s3ho s3ho vss 1f
cw_p3ho p3ho vss 1f
cw_s4ho s4ho vss 1f
cw_p4ho p4ho vss 1f
* the phase's other cells as their gates (from rx_tline and rx_tbuf): the third line on tn, s3x and s4x;
* two more buffers on tp, p3x and p4x; three lines' tap-1 select buffers on the other phase's dn and two
* buffers' on its up; three lines' tap-2 switches on qb and two buffers' on q
Nltno_p vdd tno vdd vdd pmos_lvt l=20n nfin=19
Nltno_n vss tno vss vss nmos_lvt l=20n nfin=15
Nltpo_p vdd tpo vdd vdd pmos_lvt l=20n nfin=38
Nltpo_n vss tpo vss vss nmos_lvt l=20n nfin=30
Nldne_p vdd dne vdd vdd pmos_slvt l=20n nfin=12
Nldne_n vss dne vss vss nmos_slvt l=20n nfin=24
Nlupe_p vdd upe vdd vdd pmos_slvt l=20n nfin=8
Nlupe_n vss upe vss vss nmos_slvt l=20n nfin=16
Nlqbo vss qbo vss vss nmos_slvt l=20n nfin=93
Nlqo vss qo vss vss nmos_slvt l=20n nfin=62
Nls3ho_p vdd s3ho vdd vdd pmos_lvt l=20n nfin=1
Nls3ho_n vss s3ho vss vss nmos_lvt l=20n nfin=1
Nls3ho_s vss s3ho vss vss nmos_slvt l=20n nfin=7
Nls3mo_p vdd s3mo vdd vdd pmos_lvt l=20n nfin=1
Nls3mo_n vss s3mo vss vss nmos_lvt l=20n nfin=1
Nls3mo_s vss s3mo vss vss nmos_slvt l=20n nfin=7
Nls3lo_p vdd s3lo vdd vdd pmos_lvt l=20n nfin=1
Nls3lo_n vss s3lo vss vss nmos_lvt l=20n nfin=1
Nls3lo_s vss s3lo vss vss nmos_slvt l=20n nfin=7
Nls4ho_p vdd s4ho vdd vdd pmos_lvt l=20n nfin=1
Nls4ho_n vss s4ho vss vss nmos_lvt l=20n nfin=1
Nls4ho_s vss s4ho vss vss nmos_slvt l=20n nfin=7
Nls4mo_p vdd s4mo vdd vdd pmos_lvt l=20n nfin=1
Nls4mo_n vss s4mo vss vss nmos_lvt l=20n nfin=1
Nls4mo_s vss s4mo vss vss nmos_slvt l=20n nfin=7
Nls4lo_p vdd s4lo vdd vdd pmos_lvt l=20n nfin=1
Nls4lo_n vss s4lo vss vss nmos_lvt l=20n nfin=1
Nls4lo_s vss s4lo vss vss nmos_slvt l=20n nfin=7
Nlp3ho_p vdd p3ho vdd vdd pmos_lvt l=20n nfin=2
Nlp3ho_n vss p3ho vss vss nmos_lvt l=20n nfin=2
Nlp3ho_s vss p3ho vss vss nmos_slvt l=20n nfin=14
Nlp3mo_p vdd p3mo vdd vdd pmos_lvt l=20n nfin=2
Nlp3mo_n vss p3mo vss vss nmos_lvt l=20n nfin=2
Nlp3mo_s vss p3mo vss vss nmos_slvt l=20n nfin=14
Nlp3lo_p vdd p3lo vdd vdd pmos_lvt l=20n nfin=2
Nlp3lo_n vss p3lo vss vss nmos_lvt l=20n nfin=2
Nlp3lo_s vss p3lo vss vss nmos_slvt l=20n nfin=14
Nlp4ho_p vdd p4ho vdd vdd pmos_lvt l=20n nfin=2
Nlp4ho_n vss p4ho vss vss nmos_lvt l=20n nfin=2
Nlp4ho_s vss p4ho vss vss nmos_slvt l=20n nfin=14
Nlp4mo_p vdd p4mo vdd vdd pmos_lvt l=20n nfin=2
Nlp4mo_n vss p4mo vss vss nmos_lvt l=20n nfin=2
Nlp4mo_s vss p4mo vss vss nmos_slvt l=20n nfin=14
Nlp4lo_p vdd p4lo vdd vdd pmos_lvt l=20n nfin=2
Nlp4lo_n vss p4lo vss vss nmos_lvt l=20n nfin=2
Nlp4lo_s vss p4lo vss vss nmos_slvt l=20n nfin=14

* start states: the termination's midpoint (its 2 pF take nanoseconds from 0 V), the hold latches and the
* copy flops, so that none starts at its metastable point; the first cycles are not measured
.ic v(vref)={vdd/2} v(pad)={vdd/2}
.ic v(upe)=0 v(dne)={vdd} v(upo)=0 v(dno)={vdd}
.ic v(xcpe.f3h_m)={vdd} v(xcpe.f3h_s)=0 v(xcpe.f3m_m)={vdd} v(xcpe.f3m_s)=0 v(xcpe.f3l_m)={vdd} v(xcpe.f3l_s)=0
.ic v(xcpe.f4h_m)={vdd} v(xcpe.f4h_s)=0 v(xcpe.f4m_m)={vdd} v(xcpe.f4m_s)=0 v(xcpe.f4l_m)={vdd} v(xcpe.f4l_s)=0
.ic v(xcpo.f3h_m)={vdd} v(xcpo.f3h_s)=0 v(xcpo.f3m_m)={vdd} v(xcpo.f3m_s)=0 v(xcpo.f3l_m)={vdd} v(xcpo.f3l_s)=0
.ic v(xcpo.f4h_m)={vdd} v(xcpo.f4h_s)=0 v(xcpo.f4m_m)={vdd} v(xcpo.f4m_s)=0 v(xcpo.f4l_m)={vdd} v(xcpo.f4l_s)=0

* ---- measures, even phase, cycles 4 to 6
* cycle 4: tap 3 holds odd cycle 2 (0), tap 4 even cycle 2 (0)
.meas tran nae4 when v(xdae.n4)={0.3*vdd} rise=1 td={t0+4*per+etd}
.meas tran xae4 when v(xdae.n4)={0.9*vdd} rise=1 td={t0+4*per+etd}
.meas tran nbe4 when v(xdbe.n4)={0.3*vdd} rise=1 td={t0+4*per+etd}
.meas tran xbe4 when v(xdbe.n4)={0.9*vdd} rise=1 td={t0+4*per+etd}
.meas tran nvbe4 when v(xvbe.n4)={0.3*vdd} rise=1 td={t0+4*per+etd}
.meas tran xvbe4 when v(xvbe.n4)={0.9*vdd} rise=1 td={t0+4*per+etd}
.meas tran set_s3e4 when v(s3he)={0.9*vdd} rise=1 td={t0+4*per-10e-12}
.meas tran out_s3e4 when v(s3he)={0.9*vdd} fall=1 td={t0+4*per+per-10e-12}
.meas tran su_s3e4 param='(min(nae4,nbe4)-set_s3e4)*1e12'
.meas tran ho_s3e4 param='(out_s3e4-max(xae4,xbe4))*1e12'
.meas tran set_p3e4 when v(p3he)={0.1*vdd} fall=1 td={t0+4*per-10e-12}
.meas tran out_p3e4 when v(p3he)={0.1*vdd} rise=1 td={t0+4*per+per-10e-12}
.meas tran su_p3e4 param='(nvbe4-set_p3e4)*1e12'
.meas tran ho_p3e4 param='(out_p3e4-xvbe4)*1e12'
.meas tran set_s4e4 when v(s4he)={0.9*vdd} rise=1 td={t0+4*per-10e-12}
.meas tran out_s4e4 when v(s4he)={0.9*vdd} fall=1 td={t0+4*per+per-10e-12}
.meas tran su_s4e4 param='(min(nae4,nbe4)-set_s4e4)*1e12'
.meas tran ho_s4e4 param='(out_s4e4-max(xae4,xbe4))*1e12'
.meas tran set_p4e4 when v(p4he)={0.1*vdd} fall=1 td={t0+4*per-10e-12}
.meas tran out_p4e4 when v(p4he)={0.1*vdd} rise=1 td={t0+4*per+per-10e-12}
.meas tran su_p4e4 param='(nvbe4-set_p4e4)*1e12'
.meas tran ho_p4e4 param='(out_p4e4-xvbe4)*1e12'
.meas tran cke4 when v(xcpe.ckp)={0.5*vdd} rise=1 td={t0+4*per-40e-12}
.meas tran in3e4 when v(qo)={0.1*vdd} fall=1 td={t0+2*per+ui+100e-12}
.meas tran lv3e4 when v(qo)={0.1*vdd} rise=1 td={t0+2*per+ui+100e-12}
.meas tran cs3e4 param='(cke4-in3e4)*1e12'
.meas tran ch3e4 param='(lv3e4-cke4)*1e12'
.meas tran in4e4 when v(c3ho)={0.1*vdd} fall=1 td={t0+4*per-100e-12}
.meas tran lv4e4 when v(c3ho)={0.1*vdd} rise=1 td={t0+4*per-100e-12}
.meas tran cs4e4 param='(cke4-in4e4)*1e12'
.meas tran ch4e4 param='(lv4e4-cke4)*1e12'
.meas tran cp3e4 find v(c3he) when v(xdae.n4)={0.3*vdd} rise=1 td={t0+4*per+etd}
.meas tran cp4e4 find v(xcpe.f4h_qb) when v(xdae.n4)={0.3*vdd} rise=1 td={t0+4*per+etd}
* cycle 5: tap 3 holds odd cycle 3 (1), tap 4 even cycle 3 (1)
.meas tran nae5 when v(xdae.n4)={0.3*vdd} rise=1 td={t0+5*per+etd}
.meas tran xae5 when v(xdae.n4)={0.9*vdd} rise=1 td={t0+5*per+etd}
.meas tran nbe5 when v(xdbe.n4)={0.3*vdd} rise=1 td={t0+5*per+etd}
.meas tran xbe5 when v(xdbe.n4)={0.9*vdd} rise=1 td={t0+5*per+etd}
.meas tran nvbe5 when v(xvbe.n4)={0.3*vdd} rise=1 td={t0+5*per+etd}
.meas tran xvbe5 when v(xvbe.n4)={0.9*vdd} rise=1 td={t0+5*per+etd}
.meas tran set_s3e5 when v(s3he)={0.1*vdd} fall=1 td={t0+5*per-10e-12}
.meas tran out_s3e5 when v(s3he)={0.1*vdd} rise=1 td={t0+5*per+per-10e-12}
.meas tran su_s3e5 param='(min(nae5,nbe5)-set_s3e5)*1e12'
.meas tran ho_s3e5 param='(out_s3e5-max(xae5,xbe5))*1e12'
.meas tran set_p3e5 when v(p3he)={0.9*vdd} rise=1 td={t0+5*per-10e-12}
.meas tran out_p3e5 when v(p3he)={0.9*vdd} fall=1 td={t0+5*per+per-10e-12}
.meas tran su_p3e5 param='(nvbe5-set_p3e5)*1e12'
.meas tran ho_p3e5 param='(out_p3e5-xvbe5)*1e12'
.meas tran set_s4e5 when v(s4he)={0.1*vdd} fall=1 td={t0+5*per-10e-12}
.meas tran out_s4e5 when v(s4he)={0.1*vdd} rise=1 td={t0+5*per+per-10e-12}
.meas tran su_s4e5 param='(min(nae5,nbe5)-set_s4e5)*1e12'
.meas tran ho_s4e5 param='(out_s4e5-max(xae5,xbe5))*1e12'
.meas tran set_p4e5 when v(p4he)={0.9*vdd} rise=1 td={t0+5*per-10e-12}
.meas tran out_p4e5 when v(p4he)={0.9*vdd} fall=1 td={t0+5*per+per-10e-12}
.meas tran su_p4e5 param='(nvbe5-set_p4e5)*1e12'
.meas tran ho_p4e5 param='(out_p4e5-xvbe5)*1e12'
.meas tran cke5 when v(xcpe.ckp)={0.5*vdd} rise=1 td={t0+5*per-40e-12}
.meas tran in3e5 when v(qo)={0.9*vdd} rise=1 td={t0+3*per+ui+100e-12}
.meas tran lv3e5 when v(qo)={0.9*vdd} fall=1 td={t0+3*per+ui+100e-12}
.meas tran cs3e5 param='(cke5-in3e5)*1e12'
.meas tran ch3e5 param='(lv3e5-cke5)*1e12'
.meas tran in4e5 when v(c3ho)={0.9*vdd} rise=1 td={t0+5*per-100e-12}
.meas tran lv4e5 when v(c3ho)={0.9*vdd} fall=1 td={t0+5*per-100e-12}
.meas tran cs4e5 param='(cke5-in4e5)*1e12'
.meas tran ch4e5 param='(lv4e5-cke5)*1e12'
.meas tran cp3e5 find v(c3he) when v(xdae.n4)={0.3*vdd} rise=1 td={t0+5*per+etd}
.meas tran cp4e5 find v(xcpe.f4h_qb) when v(xdae.n4)={0.3*vdd} rise=1 td={t0+5*per+etd}
* cycle 6: tap 3 holds odd cycle 4 (0), tap 4 even cycle 4 (0)
.meas tran nae6 when v(xdae.n4)={0.3*vdd} rise=1 td={t0+6*per+etd}
.meas tran xae6 when v(xdae.n4)={0.9*vdd} rise=1 td={t0+6*per+etd}
.meas tran nbe6 when v(xdbe.n4)={0.3*vdd} rise=1 td={t0+6*per+etd}
.meas tran xbe6 when v(xdbe.n4)={0.9*vdd} rise=1 td={t0+6*per+etd}
.meas tran nvbe6 when v(xvbe.n4)={0.3*vdd} rise=1 td={t0+6*per+etd}
.meas tran xvbe6 when v(xvbe.n4)={0.9*vdd} rise=1 td={t0+6*per+etd}
.meas tran set_s3e6 when v(s3he)={0.9*vdd} rise=1 td={t0+6*per-10e-12}
.meas tran out_s3e6 when v(s3he)={0.9*vdd} fall=1 td={t0+6*per+per-10e-12}
.meas tran su_s3e6 param='(min(nae6,nbe6)-set_s3e6)*1e12'
.meas tran ho_s3e6 param='(out_s3e6-max(xae6,xbe6))*1e12'
.meas tran set_p3e6 when v(p3he)={0.1*vdd} fall=1 td={t0+6*per-10e-12}
.meas tran out_p3e6 when v(p3he)={0.1*vdd} rise=1 td={t0+6*per+per-10e-12}
.meas tran su_p3e6 param='(nvbe6-set_p3e6)*1e12'
.meas tran ho_p3e6 param='(out_p3e6-xvbe6)*1e12'
.meas tran set_s4e6 when v(s4he)={0.9*vdd} rise=1 td={t0+6*per-10e-12}
.meas tran out_s4e6 when v(s4he)={0.9*vdd} fall=1 td={t0+6*per+per-10e-12}
.meas tran su_s4e6 param='(min(nae6,nbe6)-set_s4e6)*1e12'
.meas tran ho_s4e6 param='(out_s4e6-max(xae6,xbe6))*1e12'
.meas tran set_p4e6 when v(p4he)={0.1*vdd} fall=1 td={t0+6*per-10e-12}
.meas tran out_p4e6 when v(p4he)={0.1*vdd} rise=1 td={t0+6*per+per-10e-12}
.meas tran su_p4e6 param='(nvbe6-set_p4e6)*1e12'
.meas tran ho_p4e6 param='(out_p4e6-xvbe6)*1e12'
.meas tran cke6 when v(xcpe.ckp)={0.5*vdd} rise=1 td={t0+6*per-40e-12}
.meas tran in3e6 when v(qo)={0.1*vdd} fall=1 td={t0+4*per+ui+100e-12}
.meas tran lv3e6 when v(qo)={0.1*vdd} rise=1 td={t0+4*per+ui+100e-12}
.meas tran cs3e6 param='(cke6-in3e6)*1e12'
.meas tran ch3e6 param='(lv3e6-cke6)*1e12'
.meas tran in4e6 when v(c3ho)={0.1*vdd} fall=1 td={t0+6*per-100e-12}
.meas tran lv4e6 when v(c3ho)={0.1*vdd} rise=1 td={t0+6*per-100e-12}
.meas tran cs4e6 param='(cke6-in4e6)*1e12'
.meas tran ch4e6 param='(lv4e6-cke6)*1e12'
.meas tran cp3e6 find v(c3he) when v(xdae.n4)={0.3*vdd} rise=1 td={t0+6*per+etd}
.meas tran cp4e6 find v(xcpe.f4h_qb) when v(xdae.n4)={0.3*vdd} rise=1 td={t0+6*per+etd}

* ---- measures, odd phase, cycles 4 to 6
* cycle 4: tap 3 holds even cycle 3 (1), tap 4 odd cycle 2 (0)
.meas tran nao4 when v(xdao.n4)={0.3*vdd} rise=1 td={t0+4*per+ui+etd}
.meas tran xao4 when v(xdao.n4)={0.9*vdd} rise=1 td={t0+4*per+ui+etd}
.meas tran nbo4 when v(xdbo.n4)={0.3*vdd} rise=1 td={t0+4*per+ui+etd}
.meas tran xbo4 when v(xdbo.n4)={0.9*vdd} rise=1 td={t0+4*per+ui+etd}
.meas tran nvbo4 when v(xvbo.n4)={0.3*vdd} rise=1 td={t0+4*per+ui+etd}
.meas tran xvbo4 when v(xvbo.n4)={0.9*vdd} rise=1 td={t0+4*per+ui+etd}
.meas tran set_s3o4 when v(s3ho)={0.1*vdd} fall=1 td={t0+4*per+ui-10e-12}
.meas tran out_s3o4 when v(s3ho)={0.1*vdd} rise=1 td={t0+4*per+ui+per-10e-12}
.meas tran su_s3o4 param='(min(nao4,nbo4)-set_s3o4)*1e12'
.meas tran ho_s3o4 param='(out_s3o4-max(xao4,xbo4))*1e12'
.meas tran set_p3o4 when v(p3ho)={0.9*vdd} rise=1 td={t0+4*per+ui-10e-12}
.meas tran out_p3o4 when v(p3ho)={0.9*vdd} fall=1 td={t0+4*per+ui+per-10e-12}
.meas tran su_p3o4 param='(nvbo4-set_p3o4)*1e12'
.meas tran ho_p3o4 param='(out_p3o4-xvbo4)*1e12'
.meas tran set_s4o4 when v(s4ho)={0.9*vdd} rise=1 td={t0+4*per+ui-10e-12}
.meas tran out_s4o4 when v(s4ho)={0.9*vdd} fall=1 td={t0+4*per+ui+per-10e-12}
.meas tran su_s4o4 param='(min(nao4,nbo4)-set_s4o4)*1e12'
.meas tran ho_s4o4 param='(out_s4o4-max(xao4,xbo4))*1e12'
.meas tran set_p4o4 when v(p4ho)={0.1*vdd} fall=1 td={t0+4*per+ui-10e-12}
.meas tran out_p4o4 when v(p4ho)={0.1*vdd} rise=1 td={t0+4*per+ui+per-10e-12}
.meas tran su_p4o4 param='(nvbo4-set_p4o4)*1e12'
.meas tran ho_p4o4 param='(out_p4o4-xvbo4)*1e12'
.meas tran cko4 when v(xcpo.ckp)={0.5*vdd} rise=1 td={t0+4*per+ui-40e-12}
.meas tran in3o4 when v(qe)={0.9*vdd} rise=1 td={t0+3*per+100e-12}
.meas tran lv3o4 when v(qe)={0.9*vdd} fall=1 td={t0+3*per+100e-12}
.meas tran cs3o4 param='(cko4-in3o4)*1e12'
.meas tran ch3o4 param='(lv3o4-cko4)*1e12'
.meas tran in4o4 when v(c3he)={0.1*vdd} fall=1 td={t0+4*per+ui-100e-12}
.meas tran lv4o4 when v(c3he)={0.1*vdd} rise=1 td={t0+4*per+ui-100e-12}
.meas tran cs4o4 param='(cko4-in4o4)*1e12'
.meas tran ch4o4 param='(lv4o4-cko4)*1e12'
.meas tran cp3o4 find v(c3ho) when v(xdao.n4)={0.3*vdd} rise=1 td={t0+4*per+ui+etd}
.meas tran cp4o4 find v(xcpo.f4h_qb) when v(xdao.n4)={0.3*vdd} rise=1 td={t0+4*per+ui+etd}
* cycle 5: tap 3 holds even cycle 4 (0), tap 4 odd cycle 3 (1)
.meas tran nao5 when v(xdao.n4)={0.3*vdd} rise=1 td={t0+5*per+ui+etd}
.meas tran xao5 when v(xdao.n4)={0.9*vdd} rise=1 td={t0+5*per+ui+etd}
.meas tran nbo5 when v(xdbo.n4)={0.3*vdd} rise=1 td={t0+5*per+ui+etd}
.meas tran xbo5 when v(xdbo.n4)={0.9*vdd} rise=1 td={t0+5*per+ui+etd}
.meas tran nvbo5 when v(xvbo.n4)={0.3*vdd} rise=1 td={t0+5*per+ui+etd}
.meas tran xvbo5 when v(xvbo.n4)={0.9*vdd} rise=1 td={t0+5*per+ui+etd}
.meas tran set_s3o5 when v(s3ho)={0.9*vdd} rise=1 td={t0+5*per+ui-10e-12}
.meas tran out_s3o5 when v(s3ho)={0.9*vdd} fall=1 td={t0+5*per+ui+per-10e-12}
.meas tran su_s3o5 param='(min(nao5,nbo5)-set_s3o5)*1e12'
.meas tran ho_s3o5 param='(out_s3o5-max(xao5,xbo5))*1e12'
.meas tran set_p3o5 when v(p3ho)={0.1*vdd} fall=1 td={t0+5*per+ui-10e-12}
.meas tran out_p3o5 when v(p3ho)={0.1*vdd} rise=1 td={t0+5*per+ui+per-10e-12}
.meas tran su_p3o5 param='(nvbo5-set_p3o5)*1e12'
.meas tran ho_p3o5 param='(out_p3o5-xvbo5)*1e12'
.meas tran set_s4o5 when v(s4ho)={0.1*vdd} fall=1 td={t0+5*per+ui-10e-12}
.meas tran out_s4o5 when v(s4ho)={0.1*vdd} rise=1 td={t0+5*per+ui+per-10e-12}
.meas tran su_s4o5 param='(min(nao5,nbo5)-set_s4o5)*1e12'
.meas tran ho_s4o5 param='(out_s4o5-max(xao5,xbo5))*1e12'
.meas tran set_p4o5 when v(p4ho)={0.9*vdd} rise=1 td={t0+5*per+ui-10e-12}
.meas tran out_p4o5 when v(p4ho)={0.9*vdd} fall=1 td={t0+5*per+ui+per-10e-12}
.meas tran su_p4o5 param='(nvbo5-set_p4o5)*1e12'
.meas tran ho_p4o5 param='(out_p4o5-xvbo5)*1e12'
.meas tran cko5 when v(xcpo.ckp)={0.5*vdd} rise=1 td={t0+5*per+ui-40e-12}
.meas tran in3o5 when v(qe)={0.1*vdd} fall=1 td={t0+4*per+100e-12}
.meas tran lv3o5 when v(qe)={0.1*vdd} rise=1 td={t0+4*per+100e-12}
.meas tran cs3o5 param='(cko5-in3o5)*1e12'
.meas tran ch3o5 param='(lv3o5-cko5)*1e12'
.meas tran in4o5 when v(c3he)={0.9*vdd} rise=1 td={t0+5*per+ui-100e-12}
.meas tran lv4o5 when v(c3he)={0.9*vdd} fall=1 td={t0+5*per+ui-100e-12}
.meas tran cs4o5 param='(cko5-in4o5)*1e12'
.meas tran ch4o5 param='(lv4o5-cko5)*1e12'
.meas tran cp3o5 find v(c3ho) when v(xdao.n4)={0.3*vdd} rise=1 td={t0+5*per+ui+etd}
.meas tran cp4o5 find v(xcpo.f4h_qb) when v(xdao.n4)={0.3*vdd} rise=1 td={t0+5*per+ui+etd}
* cycle 6: tap 3 holds even cycle 5 (1), tap 4 odd cycle 4 (0)
.meas tran nao6 when v(xdao.n4)={0.3*vdd} rise=1 td={t0+6*per+ui+etd}
.meas tran xao6 when v(xdao.n4)={0.9*vdd} rise=1 td={t0+6*per+ui+etd}
.meas tran nbo6 when v(xdbo.n4)={0.3*vdd} rise=1 td={t0+6*per+ui+etd}
.meas tran xbo6 when v(xdbo.n4)={0.9*vdd} rise=1 td={t0+6*per+ui+etd}
.meas tran nvbo6 when v(xvbo.n4)={0.3*vdd} rise=1 td={t0+6*per+ui+etd}
.meas tran xvbo6 when v(xvbo.n4)={0.9*vdd} rise=1 td={t0+6*per+ui+etd}
.meas tran set_s3o6 when v(s3ho)={0.1*vdd} fall=1 td={t0+6*per+ui-10e-12}
.meas tran out_s3o6 when v(s3ho)={0.1*vdd} rise=1 td={t0+6*per+ui+per-10e-12}
.meas tran su_s3o6 param='(min(nao6,nbo6)-set_s3o6)*1e12'
.meas tran ho_s3o6 param='(out_s3o6-max(xao6,xbo6))*1e12'
.meas tran set_p3o6 when v(p3ho)={0.9*vdd} rise=1 td={t0+6*per+ui-10e-12}
.meas tran out_p3o6 when v(p3ho)={0.9*vdd} fall=1 td={t0+6*per+ui+per-10e-12}
.meas tran su_p3o6 param='(nvbo6-set_p3o6)*1e12'
.meas tran ho_p3o6 param='(out_p3o6-xvbo6)*1e12'
.meas tran set_s4o6 when v(s4ho)={0.9*vdd} rise=1 td={t0+6*per+ui-10e-12}
.meas tran out_s4o6 when v(s4ho)={0.9*vdd} fall=1 td={t0+6*per+ui+per-10e-12}
.meas tran su_s4o6 param='(min(nao6,nbo6)-set_s4o6)*1e12'
.meas tran ho_s4o6 param='(out_s4o6-max(xao6,xbo6))*1e12'
.meas tran set_p4o6 when v(p4ho)={0.1*vdd} fall=1 td={t0+6*per+ui-10e-12}
.meas tran out_p4o6 when v(p4ho)={0.1*vdd} rise=1 td={t0+6*per+ui+per-10e-12}
.meas tran su_p4o6 param='(nvbo6-set_p4o6)*1e12'
.meas tran ho_p4o6 param='(out_p4o6-xvbo6)*1e12'
.meas tran cko6 when v(xcpo.ckp)={0.5*vdd} rise=1 td={t0+6*per+ui-40e-12}
.meas tran in3o6 when v(qe)={0.9*vdd} rise=1 td={t0+5*per+100e-12}
.meas tran lv3o6 when v(qe)={0.9*vdd} fall=1 td={t0+5*per+100e-12}
.meas tran cs3o6 param='(cko6-in3o6)*1e12'
.meas tran ch3o6 param='(lv3o6-cko6)*1e12'
.meas tran in4o6 when v(c3he)={0.1*vdd} fall=1 td={t0+6*per+ui-100e-12}
.meas tran lv4o6 when v(c3he)={0.1*vdd} rise=1 td={t0+6*per+ui-100e-12}
.meas tran cs4o6 param='(cko6-in4o6)*1e12'
.meas tran ch4o6 param='(lv4o6-cko6)*1e12'
.meas tran cp3o6 find v(c3ho) when v(xdao.n4)={0.3*vdd} rise=1 td={t0+6*per+ui+etd}
.meas tran cp4o6 find v(xcpo.f4h_qb) when v(xdao.n4)={0.3*vdd} rise=1 td={t0+6*per+ui+etd}

* ---- the rows' figures
.meas tran select_setup_ps param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(su_s3e4,su_p3e4),su_s4e4),su_p4e4),su_s3e5),su_p3e5),su_s4e5),su_p4e5),su_s3e6),su_p3e6),su_s4e6),su_p4e6),su_s3o4),su_p3o4),su_s4o4),su_p4o4),su_s3o5),su_p3o5),su_s4o5),su_p4o5),su_s3o6),su_p3o6),su_s4o6),su_p4o6)'
.meas tran select_hold_ps param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(ho_s3e4,ho_p3e4),ho_s4e4),ho_p4e4),ho_s3e5),ho_p3e5),ho_s4e5),ho_p4e5),ho_s3e6),ho_p3e6),ho_s4e6),ho_p4e6),ho_s3o4),ho_p3o4),ho_s4o4),ho_p4o4),ho_s3o5),ho_p3o5),ho_s4o5),ho_p4o5),ho_s3o6),ho_p3o6),ho_s4o6),ho_p4o6)'
.meas tran capture_setup_ps param='min(min(min(min(min(min(min(min(min(min(min(cs3e4,cs4e4),cs3e5),cs4e5),cs3e6),cs4e6),cs3o4),cs4o4),cs3o5),cs4o5),cs3o6),cs4o6)'
.meas tran capture_hold_ps param='min(min(min(min(min(min(min(min(min(min(min(ch3e4,ch4e4),ch3e5),ch4e5),ch3e6),ch4e6),ch3o4),ch4o4),ch3o5),ch4o5),ch3o6),ch4o6)'
.meas tran copy_error param='abs(cp3e4/vdd-0)+abs(cp4e4/vdd-1)+abs(cp3e5/vdd-1)+abs(cp4e5/vdd-0)+abs(cp3e6/vdd-0)+abs(cp4e6/vdd-1)+abs(cp3o4/vdd-1)+abs(cp4o4/vdd-1)+abs(cp3o5/vdd-0)+abs(cp4o5/vdd-0)+abs(cp3o6/vdd-1)+abs(cp4o6/vdd-1)'

* gear with the sparse solver, a 1e12 ohm shunt and reltol 3e-4 (the detector bench's): with trap, and with
* KLU, ngspice stopped with a time step too small as the first 0.1 ps decision resolved; uic, as the lane:
* at ff no operating point is found for the latches and flops
.tran 0.2p 1683.6p 0 1p uic
.option method=gear rshunt=1e12 reltol=3e-4
.end
