* Capacitive DAC, one differential pair of 37-unit arrays

.subckt dunmerge_cdac_driver8 up dn hold bot_p bot_n vref vcm vdd vss

* gate up and dn with hold
xupb_n1 upb up upb_s vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xupb_n2 upb_s hold vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xupb_p1 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78
xupb_p2 upb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78
xdnb_n1 dnb dn dnb_s vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xdnb_n2 dnb_s hold vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xdnb_p1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78
xdnb_p2 dnb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78

* p-side vref gate, low for up and not dn
xp_refb_n1 p_refb up p_refb_s1 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xp_refb_n2 p_refb_s1 hold p_refb_s2 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xp_refb_n3 p_refb_s2 dnb vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xp_refb_p1 p_refb up vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xp_refb_p2 p_refb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xp_refb_p3 p_refb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18

* p-side vss gate, high for dn and not up
xp_ss_n1 p_ss dnb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xp_ss_n2 p_ss up vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xp_ss_p1 p_ss_s dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 as=0.928 ad=0.464 ps=7.56 pd=3.78
xp_ss_p2 p_ss up p_ss_s vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 as=0.928 ad=0.464 ps=7.56 pd=3.78

* n-side vref gate, low for dn and not up
xn_refb_n1 n_refb dn n_refb_s1 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xn_refb_n2 n_refb_s1 hold n_refb_s2 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xn_refb_n3 n_refb_s2 upb vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xn_refb_p1 n_refb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xn_refb_p2 n_refb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xn_refb_p3 n_refb upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18

* n-side vss gate, high for up and not dn
xn_ss_n1 n_ss upb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xn_ss_n2 n_ss dn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xn_ss_p1 n_ss_s upb vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 as=0.928 ad=0.464 ps=7.56 pd=3.78
xn_ss_p2 n_ss dn n_ss_s vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 as=0.928 ad=0.464 ps=7.56 pd=3.78

* vcm gates, one stage from the inputs so the vcm switch opens with the others
xcm_n1 cm hold cm_s vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xcm_n2 cm_s up vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xcm_n3 cm_s dn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xcm_p1 cm hold vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xcm_p2 cm_m up vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xcm_p3 cm dn cm_m vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=2 as=0.754 ad=0.377 ps=6.36 pd=3.18
xcmb_n cmb cm vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78
xcmb_p cmb cm vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 as=0.638 ad=0.638 ps=4.98 pd=4.98

* p-side switches
* 0.57 kohm to vref at ss_hot (switch table), tau 34 ps on 61 fF
xref_p bot_p p_refb vref vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 as=2.61 ad=1.305 ps=19.16 pd=9.58
* 0.37 kohm to vss, several times faster than the vref side
xss_p bot_p p_ss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58
* 0.94 kohm at vcm, settles within the track time only
xcm_pn bot_p cm vcm vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 as=2.175 ad=1.087 ps=16.16 pd=8.08
xcm_pp bot_p cmb vcm vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=2 as=1.044 ad=0.522 ps=8.36 pd=4.18

* n-side switches
* 0.57 kohm to vref at ss_hot (switch table), tau 34 ps on 61 fF
xref_n bot_n n_refb vref vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 as=2.61 ad=1.305 ps=19.16 pd=9.58
* 0.37 kohm to vss, several times faster than the vref side
xss_n bot_n n_ss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 as=0.87 ad=0.435 ps=7.16 pd=3.58
* 0.94 kohm at vcm, settles within the track time only
xcm_nn bot_n cm vcm vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=2 as=2.175 ad=1.087 ps=16.16 pd=8.08
xcm_np bot_n cmb vcm vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=2 as=1.044 ad=0.522 ps=8.36 pd=4.18

* wire loads
cwp_refb p_refb vss 1f
cwn_refb n_refb vss 1f
cwp_ss p_ss vss 1f
cwn_ss n_ss vss 1f
cwcm cm vss 1f
cwcmb cmb vss 1f
.ends dunmerge_cdac_driver8

.subckt dunmerge_cdac_driver4 up dn hold bot_p bot_n vref vcm vdd vss

* gate up and dn with hold
xupb_n1 upb up upb_s vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xupb_n2 upb_s hold vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xupb_p1 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xupb_p2 upb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xdnb_n1 dnb dn dnb_s vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xdnb_n2 dnb_s hold vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xdnb_p1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88
xdnb_p2 dnb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88

* p-side vref gate, low for up and not dn
xp_refb_n1 p_refb up p_refb_s1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xp_refb_n2 p_refb_s1 hold p_refb_s2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xp_refb_n3 p_refb_s2 dnb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xp_refb_p1 p_refb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xp_refb_p2 p_refb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xp_refb_p3 p_refb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18

* p-side vss gate, high for dn and not up
xp_ss_n1 p_ss dnb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xp_ss_n2 p_ss up vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xp_ss_p1 p_ss_s dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78
xp_ss_p2 p_ss up p_ss_s vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78

* n-side vref gate, low for dn and not up
xn_refb_n1 n_refb dn n_refb_s1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xn_refb_n2 n_refb_s1 hold n_refb_s2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xn_refb_n3 n_refb_s2 upb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xn_refb_p1 n_refb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xn_refb_p2 n_refb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xn_refb_p3 n_refb upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18

* n-side vss gate, high for up and not dn
xn_ss_n1 n_ss upb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ss_n2 n_ss dn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ss_p1 n_ss_s upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78
xn_ss_p2 n_ss dn n_ss_s vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78

* vcm gates, one stage from the inputs so the vcm switch opens with the others
xcm_n1 cm hold cm_s vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xcm_n2 cm_s up vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xcm_n3 cm_s dn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xcm_p1 cm hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xcm_p2 cm_m up vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xcm_p3 cm dn cm_m vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18
xcmb_n cmb cm vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xcmb_p cmb cm vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78

* p-side switches
* 1.1 kohm to vref at ss_hot (switch table), tau 34 ps on 30 fF
xref_p bot_p p_refb vref vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 as=1.305 ad=0.6525 ps=10.16 pd=5.08
* 0.73 kohm to vss, several times faster than the vref side
xss_p bot_p p_ss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* 1.9 kohm at vcm, settles within the track time only
xcm_pn bot_p cm vcm vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=2 as=1.102 ad=0.551 ps=8.76 pd=4.38
xcm_pp bot_p cmb vcm vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18

* n-side switches
* 1.1 kohm to vref at ss_hot (switch table), tau 34 ps on 30 fF
xref_n bot_n n_refb vref vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 as=1.305 ad=0.6525 ps=10.16 pd=5.08
* 0.73 kohm to vss, several times faster than the vref side
xss_n bot_n n_ss vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
* 1.9 kohm at vcm, settles within the track time only
xcm_nn bot_n cm vcm vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=2 as=1.102 ad=0.551 ps=8.76 pd=4.38
xcm_np bot_n cmb vcm vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 as=0.522 ad=0.522 ps=4.18 pd=4.18

* wire loads
cwp_refb p_refb vss 1f
cwn_refb n_refb vss 1f
cwp_ss p_ss vss 1f
cwn_ss n_ss vss 1f
cwcm cm vss 1f
cwcmb cmb vss 1f
.ends dunmerge_cdac_driver4

.subckt dunmerge_cdac_driver2 up dn hold bot_p bot_n vref vcm vdd vss

* gate up and dn with hold
xupb_n1 upb up upb_s vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xupb_n2 upb_s hold vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xupb_p1 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xupb_p2 upb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xdnb_n1 dnb dn dnb_s vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xdnb_n2 dnb_s hold vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xdnb_p1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xdnb_p2 dnb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* p-side vref gate, low for up and not dn
xp_refb_n1 p_refb up p_refb_s1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xp_refb_n2 p_refb_s1 hold p_refb_s2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xp_refb_n3 p_refb_s2 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xp_refb_p1 p_refb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xp_refb_p2 p_refb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xp_refb_p3 p_refb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* p-side vss gate, high for dn and not up
xp_ss_n1 p_ss dnb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xp_ss_n2 p_ss up vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xp_ss_p1 p_ss_s dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xp_ss_p2 p_ss up p_ss_s vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18

* n-side vref gate, low for dn and not up
xn_refb_n1 n_refb dn n_refb_s1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xn_refb_n2 n_refb_s1 hold n_refb_s2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xn_refb_n3 n_refb_s2 upb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xn_refb_p1 n_refb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_refb_p2 n_refb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_refb_p3 n_refb upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68

* n-side vss gate, high for up and not dn
xn_ss_n1 n_ss upb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ss_n2 n_ss dn vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xn_ss_p1 n_ss_s upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xn_ss_p2 n_ss dn n_ss_s vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18

* vcm gates, one stage from the inputs so the vcm switch opens with the others
xcm_n1 cm hold cm_s vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xcm_n2 cm_s up vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xcm_n3 cm_s dn vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xcm_p1 cm hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xcm_p2 cm_m up vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xcm_p3 cm dn cm_m vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
xcmb_n cmb cm vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68
xcmb_p cmb cm vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78

* p-side switches
* 2.3 kohm to vref at ss_hot (switch table), tau 34 ps on 15 fF
xref_p bot_p p_refb vref vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08
* 1.5 kohm to vss, several times faster than the vref side
xss_p bot_p p_ss vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
* 3.7 kohm at vcm, settles within the track time only
xcm_pn bot_p cm vcm vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
xcm_pp bot_p cmb vcm vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38

* n-side switches
* 2.3 kohm to vref at ss_hot (switch table), tau 34 ps on 15 fF
xref_n bot_n n_refb vref vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08
* 1.5 kohm to vss, several times faster than the vref side
xss_n bot_n n_ss vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
* 3.7 kohm at vcm, settles within the track time only
xcm_nn bot_n cm vcm vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15 as=0.551 ad=0.551 ps=4.38 pd=4.38
xcm_np bot_n cmb vcm vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 as=0.261 ad=0.261 ps=2.38 pd=2.38

* wire loads
cwp_refb p_refb vss 1f
cwn_refb n_refb vss 1f
cwp_ss p_ss vss 1f
cwn_ss n_ss vss 1f
cwcm cm vss 1f
cwcmb cmb vss 1f
.ends dunmerge_cdac_driver2

.subckt dunmerge_cdac_driver1 up dn hold bot_p bot_n vref vcm vdd vss

* gate up and dn with hold
xupb_n1 upb up upb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xupb_n2 upb_s hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xupb_p1 upb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xupb_p2 upb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdnb_n1 dnb dn dnb_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdnb_n2 dnb_s hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdnb_p1 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdnb_p2 dnb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* p-side vref gate, low for up and not dn
xp_refb_n1 p_refb up p_refb_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_refb_n2 p_refb_s1 hold p_refb_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_refb_n3 p_refb_s2 dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_refb_p1 p_refb up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_refb_p2 p_refb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_refb_p3 p_refb dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* p-side vss gate, high for dn and not up
xp_ss_n1 p_ss dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_ss_n2 p_ss up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_ss_p1 p_ss_s dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp_ss_p2 p_ss up p_ss_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* n-side vref gate, low for dn and not up
xn_refb_n1 n_refb dn n_refb_s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_refb_n2 n_refb_s1 hold n_refb_s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_refb_n3 n_refb_s2 upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_refb_p1 n_refb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_refb_p2 n_refb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_refb_p3 n_refb upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* n-side vss gate, high for up and not dn
xn_ss_n1 n_ss upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_ss_n2 n_ss dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_ss_p1 n_ss_s upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xn_ss_p2 n_ss dn n_ss_s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* vcm gates, one stage from the inputs so the vcm switch opens with the others
xcm_n1 cm hold cm_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcm_n2 cm_s up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcm_n3 cm_s dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcm_p1 cm hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcm_p2 cm_m up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcm_p3 cm dn cm_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcmb_n cmb cm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcmb_p cmb cm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* p-side switches
* 4.6 kohm to vref at ss_hot (switch table), tau 35 ps on 8 fF
xref_p bot_p p_refb vref vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78
* 2.6 kohm to vss, several times faster than the vref side
xss_p bot_p p_ss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 7.4 kohm at vcm, settles within the track time only
xcm_pn bot_p cm vcm vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xcm_pp bot_p cmb vcm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* n-side switches
* 4.6 kohm to vref at ss_hot (switch table), tau 35 ps on 8 fF
xref_n bot_n n_refb vref vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 as=0.319 ad=0.319 ps=2.78 pd=2.78
* 2.6 kohm to vss, several times faster than the vref side
xss_n bot_n n_ss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 7.4 kohm at vcm, settles within the track time only
xcm_nn bot_n cm vcm vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 as=0.2755 ad=0.2755 ps=2.48 pd=2.48
xcm_np bot_n cmb vcm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* wire loads
cwp_refb p_refb vss 1f
cwn_refb n_refb vss 1f
cwp_ss p_ss vss 1f
cwn_ss n_ss vss 1f
cwcm cm vss 1f
cwcmb cmb vss 1f
.ends dunmerge_cdac_driver1

.subckt dunmerge_cdac topp topn up7 up6 up5 up4 up3 up2 up1 up0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 hold vref vcm vdd vss

* bottom-plate drivers, pre-shift groups gated by hold
xdrive_ma up7 dn7 hold bot_p_ma bot_n_ma vref vcm vdd vss dunmerge_cdac_driver8
xdrive_mb up6 dn6 hold bot_p_mb bot_n_mb vref vcm vdd vss dunmerge_cdac_driver8
xdrive_y up5 dn5 vdd bot_p_y bot_n_y vref vcm vdd vss dunmerge_cdac_driver8
xdrive_x up4 dn4 vdd bot_p_x bot_n_x vref vcm vdd vss dunmerge_cdac_driver4
xdrive_p up3 dn3 vdd bot_p_p bot_n_p vref vcm vdd vss dunmerge_cdac_driver2
xdrive_q1 up2 dn2 vdd bot_p_q1 bot_n_q1 vref vcm vdd vss dunmerge_cdac_driver1
xdrive_q2 up1 dn1 vdd bot_p_q2 bot_n_q2 vref vcm vdd vss dunmerge_cdac_driver2
xdrive_r up0 dn0 vdd bot_p_r bot_n_r vref vcm vdd vss dunmerge_cdac_driver4

* p-side units, 9.5 fF each
xcp_ma_1 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_ma_2 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_ma_3 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_ma_4 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_ma_5 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_ma_6 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_ma_7 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_ma_8 topp bot_p_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_mb_1 topp bot_p_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_mb_2 topp bot_p_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_mb_3 topp bot_p_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_mb_4 topp bot_p_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_mb_5 topp bot_p_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_mb_6 topp bot_p_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_mb_7 topp bot_p_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_mb_8 topp bot_p_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_y_1 topp bot_p_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_y_2 topp bot_p_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_y_3 topp bot_p_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_y_4 topp bot_p_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_y_5 topp bot_p_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_y_6 topp bot_p_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_y_7 topp bot_p_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_y_8 topp bot_p_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_x_1 topp bot_p_x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_x_2 topp bot_p_x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_x_3 topp bot_p_x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_x_4 topp bot_p_x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_p_1 topp bot_p_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_p_2 topp bot_p_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_q1_1 topp bot_p_q1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_q2_1 topp bot_p_q2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_q2_2 topp bot_p_q2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_r_1 topp bot_p_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_r_2 topp bot_p_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_r_3 topp bot_p_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp_r_4 topp bot_p_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* n-side units, 9.5 fF each
xcn_ma_1 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_ma_2 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_ma_3 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_ma_4 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_ma_5 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_ma_6 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_ma_7 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_ma_8 topn bot_n_ma sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_mb_1 topn bot_n_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_mb_2 topn bot_n_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_mb_3 topn bot_n_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_mb_4 topn bot_n_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_mb_5 topn bot_n_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_mb_6 topn bot_n_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_mb_7 topn bot_n_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_mb_8 topn bot_n_mb sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_y_1 topn bot_n_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_y_2 topn bot_n_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_y_3 topn bot_n_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_y_4 topn bot_n_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_y_5 topn bot_n_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_y_6 topn bot_n_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_y_7 topn bot_n_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_y_8 topn bot_n_y sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_x_1 topn bot_n_x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_x_2 topn bot_n_x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_x_3 topn bot_n_x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_x_4 topn bot_n_x sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_p_1 topn bot_n_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_p_2 topn bot_n_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_q1_1 topn bot_n_q1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_q2_1 topn bot_n_q2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_q2_2 topn bot_n_q2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_r_1 topn bot_n_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_r_2 topn bot_n_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_r_3 topn bot_n_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn_r_4 topn bot_n_r sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* dummy ring and fill, both plates on vss so they carry no charge
xdp_1 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_2 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_3 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_4 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_5 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_6 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_7 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_8 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_9 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_10 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_11 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_12 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_13 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_14 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_15 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_16 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_17 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_18 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_19 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_20 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_21 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_22 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdp_23 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_1 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_2 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_3 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_4 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_5 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_6 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_7 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_8 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_9 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_10 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_11 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_12 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_13 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_14 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_15 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_16 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_17 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_18 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_19 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_20 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_21 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_22 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xdn_23 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* wire loads
* top plates at 10% of 37 units
cwtopp topp vss 35f
cwtopn topn vss 35f
cwbot_p_ma bot_p_ma vss 5f
cwbot_p_mb bot_p_mb vss 5f
cwbot_p_y bot_p_y vss 5f
cwbot_p_x bot_p_x vss 3f
cwbot_p_p bot_p_p vss 2f
cwbot_p_q1 bot_p_q1 vss 1.5f
cwbot_p_q2 bot_p_q2 vss 2f
cwbot_p_r bot_p_r vss 3f
cwbot_n_ma bot_n_ma vss 5f
cwbot_n_mb bot_n_mb vss 5f
cwbot_n_y bot_n_y vss 5f
cwbot_n_x bot_n_x vss 3f
cwbot_n_p bot_n_p vss 2f
cwbot_n_q1 bot_n_q1 vss 1.5f
cwbot_n_q2 bot_n_q2 vss 2f
cwbot_n_r bot_n_r vss 3f
.ends dunmerge_cdac
