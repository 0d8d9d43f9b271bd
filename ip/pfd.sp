* phase-frequency detector with start hold
.subckt pfd ref fb en up upb dn dnb hold vdd vss

* enable
xmenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* input buffers
* Both inputs get the same two inverters, so the divider's slower edge does not skew the
* detector against the buffered reference.
xmbr1p refm ref vdd vdd sg13_lv_pmos w=2u l=0.13u
xmbr1n refm ref vss vss sg13_lv_nmos w=1u l=0.13u
xmbr2p refi refm vdd vdd sg13_lv_pmos w=6u l=0.13u ; drives both flip-flop gates of this side
xmbr2n refi refm vss vss sg13_lv_nmos w=3u l=0.13u
xmbf1p fbm fb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmbf1n fbm fb vss vss sg13_lv_nmos w=1u l=0.13u
xmbf2p fbi fbm vdd vdd sg13_lv_pmos w=6u l=0.13u ; same as the reference side
xmbf2n fbi fbm vss vss sg13_lv_nmos w=3u l=0.13u

* up flip-flop, D tied high
* bu falls on the rising edge, and rst_b pulls bu straight back up, so the reset loop is three
* gates long (qu, rst_b, bu). au arms whenever refi is low, during a reset too, and rst
* clears it only while refi is still high. The later input of a pair then cannot set its
* flip-flop again when rst_b releases, while the earlier one, low again by then, stays armed
* and takes its next edge as soon as rst_b is back.
xmua1 aum hold vdd vdd sg13_lv_pmos w=6u l=0.13u ; no arming during the start hold
xmua2 au refi aum vdd sg13_lv_pmos w=6u l=0.13u
xmua3 au rst aux vss sg13_lv_nmos w=2u l=0.13u
xmua4 aux refi vss vss sg13_lv_nmos w=2u l=0.13u
xmua5 au hold vss vss sg13_lv_nmos w=0.5u l=0.13u ; keeps au low, so bu stays high
xmub1 bu au vdd vdd sg13_lv_pmos w=1u l=0.13u
xmub2 bu rst_b vdd vdd sg13_lv_pmos w=5u l=0.13u
xmub3 bu refi bum1 vss sg13_lv_nmos w=4u l=0.13u
xmub4 bum1 au bum2 vss sg13_lv_nmos w=4u l=0.13u
xmub5 bum2 rst_b vss vss sg13_lv_nmos w=4u l=0.13u
xmukp bu qu vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; weak keeper for bu high while refi is low
xmuqp qu bu vdd vdd sg13_lv_pmos w=6u l=0.13u
xmuqn qu bu vss vss sg13_lv_nmos w=3u l=0.13u

* down flip-flop, same as up with fb as clock
xmda1 adm hold vdd vdd sg13_lv_pmos w=6u l=0.13u
xmda2 ad fbi adm vdd sg13_lv_pmos w=6u l=0.13u
xmda3 ad rst adx vss sg13_lv_nmos w=2u l=0.13u
xmda4 adx fbi vss vss sg13_lv_nmos w=2u l=0.13u
xmda5 ad hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xmdb1 bd ad vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdb2 bd rst_b vdd vdd sg13_lv_pmos w=5u l=0.13u
xmdb3 bd fbi bdm1 vss sg13_lv_nmos w=4u l=0.13u
xmdb4 bdm1 ad bdm2 vss sg13_lv_nmos w=4u l=0.13u
xmdb5 bdm2 rst_b vss vss sg13_lv_nmos w=4u l=0.13u
xmdkp bd qd vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmdqp qd bd vdd vdd sg13_lv_pmos w=6u l=0.13u
xmdqn qd bd vss vss sg13_lv_nmos w=3u l=0.13u

* reset
* rst_b = nand(qu, qd) pulls both b nodes back up. rst = nor(bu, bd) is the same AND one gate
* earlier, so the armed node of the later input is clear well before rst_b releases.
xmr1n rst_b qu rm vss sg13_lv_nmos w=10u l=0.13u
xmr2n rm qd vss vss sg13_lv_nmos w=10u l=0.13u
xmr1p rst_b qu vdd vdd sg13_lv_pmos w=6u l=0.13u
xmr2p rst_b qd vdd vdd sg13_lv_pmos w=6u l=0.13u
xmr3p rm3 bu vdd vdd sg13_lv_pmos w=2u l=0.13u ; light, rst drives only the two clear stacks
xmr4p rst bd rm3 vdd sg13_lv_pmos w=2u l=0.13u
xmr3n rst bu vss vss sg13_lv_nmos w=0.5u l=0.13u
xmr4n rst bd vss vss sg13_lv_nmos w=0.5u l=0.13u

* output window
* The reset loop takes longer than the wanted overlap, so the outputs are gated off by rst_b
* after a short delay instead of waiting for the flip-flops to clear.
xmw1p rw rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmw1n rw rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmw2p rd rw vdd vdd sg13_lv_pmos w=2u l=0.13u
xmw2n rd rw vss vss sg13_lv_nmos w=1u l=0.13u

* up and upb
* gu = nand(qu, rd) is split by an inverter and a transmission gate of equal delay, then both
* halves go through equal two-stage drivers; a weak cross-coupled pair aligns the halves
xmug1p gu qu vdd vdd sg13_lv_pmos w=2u l=0.13u
xmug2p gu rd vdd vdd sg13_lv_pmos w=2u l=0.13u
xmug1n gu qu gum vss sg13_lv_nmos w=2u l=0.13u
xmug2n gum rd vss vss sg13_lv_nmos w=2u l=0.13u
xmus1p su1 gu vdd vdd sg13_lv_pmos w=1u l=0.13u
xmus1n su1 gu vss vss sg13_lv_nmos w=0.7u l=0.13u
xmus2p gu vss su2 vdd sg13_lv_pmos w=1u l=0.13u
xmus2n gu vdd su2 vss sg13_lv_nmos w=0.5u l=0.13u
xmum1p mu1 su1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmum1n mu1 su1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmum2p mu2 su2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmum2n mu2 su2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmuk1p mu1 mu2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmuk1n mu1 mu2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmuk2p mu2 mu1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmuk2n mu2 mu1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmuf1p up mu1 vdd vdd sg13_lv_pmos w=8u l=0.13u
xmuf1n up mu1 vss vss sg13_lv_nmos w=4u l=0.13u
xmuf2p upb mu2 vdd vdd sg13_lv_pmos w=8u l=0.13u
xmuf2n upb mu2 vss vss sg13_lv_nmos w=4u l=0.13u

* dn and dnb, same as up
xmdg1p gd qd vdd vdd sg13_lv_pmos w=2u l=0.13u
xmdg2p gd rd vdd vdd sg13_lv_pmos w=2u l=0.13u
xmdg1n gd qd gdm vss sg13_lv_nmos w=2u l=0.13u
xmdg2n gdm rd vss vss sg13_lv_nmos w=2u l=0.13u
xmds1p sd1 gd vdd vdd sg13_lv_pmos w=1u l=0.13u
xmds1n sd1 gd vss vss sg13_lv_nmos w=0.7u l=0.13u
xmds2p gd vss sd2 vdd sg13_lv_pmos w=1u l=0.13u
xmds2n gd vdd sd2 vss sg13_lv_nmos w=0.5u l=0.13u
xmdm1p md1 sd1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmdm1n md1 sd1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmdm2p md2 sd2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xmdm2n md2 sd2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xmdk1p md1 md2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmdk1n md1 md2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdk2p md2 md1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmdk2n md2 md1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xmdf1p dn md1 vdd vdd sg13_lv_pmos w=8u l=0.13u
xmdf1n dn md1 vss vss sg13_lv_nmos w=4u l=0.13u
xmdf2p dnb md2 vdd vdd sg13_lv_pmos w=8u l=0.13u
xmdf2n dnb md2 vss vss sg13_lv_nmos w=4u l=0.13u

* start counter on fb, cleared while en is low
* stage 1 sets on the first rising fb edge, stage 2 arms only after stage 1 is set
xms1a1 s1am en_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xms1a2 s1a fbi s1am vdd sg13_lv_pmos w=0.5u l=0.13u
xms1a3 s1a en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xms1b1 s1b s1a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xms1b2 s1b fbi s1bm vss sg13_lv_nmos w=0.5u l=0.13u
xms1b3 s1bm s1a vss vss sg13_lv_nmos w=0.5u l=0.13u
xms1kp s1b s1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xms1qp s1 s1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xms1qn s1 s1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xms2a0 s2am0 s1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; arms only with stage 1 set
xms2a1 s2am en_b s2am0 vdd sg13_lv_pmos w=0.5u l=0.13u
xms2a2 s2a fbi s2am vdd sg13_lv_pmos w=0.5u l=0.13u
xms2a3 s2a en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xms2b1 s2b s2a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xms2b2 s2b fbi s2bm vss sg13_lv_nmos w=0.5u l=0.13u
xms2b3 s2bm s2a vss vss sg13_lv_nmos w=0.5u l=0.13u
xms2kp s2b s2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xms2qp s2 s2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xms2qn s2 s2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmhop hold s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhon hold s2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire loads, 2 fF + 0.15 fF/um
cw_en_b en_b vss 2.52f
cw_refm refm vss 3.8f
cw_fbm fbm vss 3.8f
cw_refi refi vss 5.15f
cw_fbi fbi vss 5.45f
cw_aum aum vss 3.8f
cw_rst rst vss 3.05f
cw_au au vss 4.03f
cw_bu bu vss 5.27f
cw_rst_b rst_b vss 8.22f
cw_bum1 bum1 vss 3.2f
cw_bum2 bum2 vss 3.2f
cw_qu qu vss 6.39f
cw_adm adm vss 3.8f
cw_ad ad vss 4.03f
cw_bd bd vss 5.27f
cw_bdm1 bdm1 vss 3.2f
cw_bdm2 bdm2 vss 3.2f
cw_qd qd vss 6.39f
cw_rm rm vss 5f
cw_rm3 rm3 vss 2.6f
cw_rw rw vss 2.67f
cw_rd rd vss 3.65f
cw_gu gu vss 3.38f
cw_gum gum vss 2.6f
cw_su1 su1 vss 2.93f
cw_su2 su2 vss 2.9f
cw_mu1 mu1 vss 4.74f
cw_mu2 mu2 vss 4.74f
cw_gd gd vss 3.38f
cw_gdm gdm vss 2.6f
cw_sd1 sd1 vss 2.93f
cw_sd2 sd2 vss 2.9f
cw_md1 md1 vss 4.74f
cw_md2 md2 vss 4.74f
cw_s1am s1am vss 2.15f
cw_s1a s1a vss 2.3f
cw_s1b s1b vss 2.42f
cw_s1bm s1bm vss 2.15f
cw_s1 s1 vss 2.19f
cw_s2am0 s2am0 vss 2.15f
cw_s2am s2am vss 2.15f
cw_s2a s2a vss 2.3f
cw_s2b s2b vss 2.34f
cw_s2bm s2bm vss 2.15f
cw_s2 s2 vss 2.42f
cw_aux aux vss 2.6f
cw_adx adx vss 2.6f
.ends pfd
