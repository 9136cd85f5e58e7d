v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
sample_bank.sch  A/B sample caps and their switches
------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -330 0 0 {name=p0 lab=AVDD}
C {devices/iopin.sym} -400 -315 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=FILT}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=FOL_BEF}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=FOL_AFT}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=BUSN}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=BUSP}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=ACQ_A_BEF}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=ACQ_A_BEFB}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=ACQ_A_AFT}
C {devices/ipin.sym} -400 -30 0 0 {name=p10 lab=ACQ_A_AFTB}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=ACQ_B_BEF}
C {devices/ipin.sym} -400 30 0 0 {name=p12 lab=ACQ_B_BEFB}
C {devices/ipin.sym} -400 60 0 0 {name=p13 lab=ACQ_B_AFT}
C {devices/ipin.sym} -400 90 0 0 {name=p14 lab=ACQ_B_AFTB}
C {devices/ipin.sym} -400 120 0 0 {name=p15 lab=SEL_A}
C {devices/ipin.sym} -400 150 0 0 {name=p16 lab=SEL_AB}
C {devices/ipin.sym} -400 180 0 0 {name=p17 lab=SEL_B}
C {devices/ipin.sym} -400 210 0 0 {name=p18 lab=SEL_BB}
C {devices/ipin.sym} -400 240 0 0 {name=p19 lab=BUS_A}
C {devices/ipin.sym} -400 270 0 0 {name=p20 lab=BUS_AB}
C {devices/ipin.sym} -400 300 0 0 {name=p21 lab=BUS_B}
C {devices/ipin.sym} -400 330 0 0 {name=p22 lab=BUS_BB}
T {sample caps} 0 -120 0 0 0.2 0.2 {}
T {C*: 4 x 2.5 pF units each, for A/B common centroid; 10 pF keeps kTC and switch charge small} 0 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CABEF1 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=CAP_A_BEF}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CABEF2 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l3 lab=CAP_A_BEF}
C {devices/lab_pin.sym} 100 30 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CABEF3 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l5 lab=CAP_A_BEF}
C {devices/lab_pin.sym} 200 30 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CABEF4 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l7 lab=CAP_A_BEF}
C {devices/lab_pin.sym} 300 30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 550 0 0 0 {name=CAAFT1 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -30 0 1 {name=l11 lab=CAP_A_AFT}
C {devices/lab_pin.sym} 550 30 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 650 0 0 0 {name=CAAFT2 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 -30 0 1 {name=l13 lab=CAP_A_AFT}
C {devices/lab_pin.sym} 650 30 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=CAAFT3 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -30 0 1 {name=l15 lab=CAP_A_AFT}
C {devices/lab_pin.sym} 750 30 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 850 0 0 0 {name=CAAFT4 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -30 0 1 {name=l17 lab=CAP_A_AFT}
C {devices/lab_pin.sym} 850 30 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=CBBEF1 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l21 lab=CAP_B_BEF}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CBBEF2 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l23 lab=CAP_B_BEF}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CBBEF3 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l25 lab=CAP_B_BEF}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CBBEF4 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l27 lab=CAP_B_BEF}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1650 0 0 0 {name=CBAFT1 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -30 0 1 {name=l31 lab=CAP_B_AFT}
C {devices/lab_pin.sym} 1650 30 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1750 0 0 0 {name=CBAFT2 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 -30 0 1 {name=l33 lab=CAP_B_AFT}
C {devices/lab_pin.sym} 1750 30 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1850 0 0 0 {name=CBAFT3 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1850 -30 0 1 {name=l35 lab=CAP_B_AFT}
C {devices/lab_pin.sym} 1850 30 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1950 0 0 0 {name=CBAFT4 model=cap_cmim w=40.77e-6 l=40.77e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 -30 0 1 {name=l37 lab=CAP_B_AFT}
C {devices/lab_pin.sym} 1950 30 0 1 {name=l38 lab=VSS}
T {acquisition switches} 0 200 0 0 0.2 0.2 {}
T {MACQ*: T-gates, Ron under 0.9k against the 25k filter, small gate area for little charge on 10 pF} 0 225 0 0 0.2 0.2 {}
T {Only the NMOS conducts near VREF and only the PMOS near 2.5 V, so the held step rises from near 0 at VREF to about 2.1 mV at 2.5 V} 0 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MACQABEFN l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l41 lab=FILT}
C {devices/lab_pin.sym} 20 330 0 1 {name=l42 lab=CAP_A_BEF}
C {devices/lab_pin.sym} -20 300 0 0 {name=l43 lab=ACQ_A_BEF}
C {devices/lab_pin.sym} 20 300 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 300 0 0 {name=MACQABEFP l=0.45u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 330 0 1 {name=l45 lab=FILT}
C {devices/lab_pin.sym} 170 270 0 1 {name=l46 lab=CAP_A_BEF}
C {devices/lab_pin.sym} 130 300 0 0 {name=l47 lab=ACQ_A_BEFB}
C {devices/lab_pin.sym} 170 300 0 1 {name=l48 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MACQAAFTN l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l49 lab=FILT}
C {devices/lab_pin.sym} 420 330 0 1 {name=l50 lab=CAP_A_AFT}
C {devices/lab_pin.sym} 380 300 0 0 {name=l51 lab=ACQ_A_AFT}
C {devices/lab_pin.sym} 420 300 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 300 0 0 {name=MACQAAFTP l=0.45u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 330 0 1 {name=l53 lab=FILT}
C {devices/lab_pin.sym} 570 270 0 1 {name=l54 lab=CAP_A_AFT}
C {devices/lab_pin.sym} 530 300 0 0 {name=l55 lab=ACQ_A_AFTB}
C {devices/lab_pin.sym} 570 300 0 1 {name=l56 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MACQBBEFN l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l57 lab=FILT}
C {devices/lab_pin.sym} 820 330 0 1 {name=l58 lab=CAP_B_BEF}
C {devices/lab_pin.sym} 780 300 0 0 {name=l59 lab=ACQ_B_BEF}
C {devices/lab_pin.sym} 820 300 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 300 0 0 {name=MACQBBEFP l=0.45u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 970 330 0 1 {name=l61 lab=FILT}
C {devices/lab_pin.sym} 970 270 0 1 {name=l62 lab=CAP_B_BEF}
C {devices/lab_pin.sym} 930 300 0 0 {name=l63 lab=ACQ_B_BEFB}
C {devices/lab_pin.sym} 970 300 0 1 {name=l64 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MACQBAFTN l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l65 lab=FILT}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l66 lab=CAP_B_AFT}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l67 lab=ACQ_B_AFT}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 300 0 0 {name=MACQBAFTP l=0.45u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 330 0 1 {name=l69 lab=FILT}
C {devices/lab_pin.sym} 1370 270 0 1 {name=l70 lab=CAP_B_AFT}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l71 lab=ACQ_B_AFTB}
C {devices/lab_pin.sym} 1370 300 0 1 {name=l72 lab=AVDD}
T {follower input select} 0 450 0 0 0.2 0.2 {}
T {MSEL*: drives only the follower input, so small devices keep junction and charge small} 0 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MSELABEFN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l73 lab=FOL_BEF}
C {devices/lab_pin.sym} 20 580 0 1 {name=l74 lab=CAP_A_BEF}
C {devices/lab_pin.sym} -20 550 0 0 {name=l75 lab=SEL_A}
C {devices/lab_pin.sym} 20 550 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 550 0 0 {name=MSELABEFP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 580 0 1 {name=l77 lab=FOL_BEF}
C {devices/lab_pin.sym} 170 520 0 1 {name=l78 lab=CAP_A_BEF}
C {devices/lab_pin.sym} 130 550 0 0 {name=l79 lab=SEL_AB}
C {devices/lab_pin.sym} 170 550 0 1 {name=l80 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 550 0 0 {name=MSELAAFTN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 1 {name=l81 lab=FOL_AFT}
C {devices/lab_pin.sym} 420 580 0 1 {name=l82 lab=CAP_A_AFT}
C {devices/lab_pin.sym} 380 550 0 0 {name=l83 lab=SEL_A}
C {devices/lab_pin.sym} 420 550 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 550 0 0 {name=MSELAAFTP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 580 0 1 {name=l85 lab=FOL_AFT}
C {devices/lab_pin.sym} 570 520 0 1 {name=l86 lab=CAP_A_AFT}
C {devices/lab_pin.sym} 530 550 0 0 {name=l87 lab=SEL_AB}
C {devices/lab_pin.sym} 570 550 0 1 {name=l88 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 550 0 0 {name=MSELBBEFN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 1 {name=l89 lab=FOL_BEF}
C {devices/lab_pin.sym} 820 580 0 1 {name=l90 lab=CAP_B_BEF}
C {devices/lab_pin.sym} 780 550 0 0 {name=l91 lab=SEL_B}
C {devices/lab_pin.sym} 820 550 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 550 0 0 {name=MSELBBEFP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 970 580 0 1 {name=l93 lab=FOL_BEF}
C {devices/lab_pin.sym} 970 520 0 1 {name=l94 lab=CAP_B_BEF}
C {devices/lab_pin.sym} 930 550 0 0 {name=l95 lab=SEL_BB}
C {devices/lab_pin.sym} 970 550 0 1 {name=l96 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 550 0 0 {name=MSELBAFTN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l97 lab=FOL_AFT}
C {devices/lab_pin.sym} 1220 580 0 1 {name=l98 lab=CAP_B_AFT}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l99 lab=SEL_B}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 550 0 0 {name=MSELBAFTP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 580 0 1 {name=l101 lab=FOL_AFT}
C {devices/lab_pin.sym} 1370 520 0 1 {name=l102 lab=CAP_B_AFT}
C {devices/lab_pin.sym} 1330 550 0 0 {name=l103 lab=SEL_BB}
C {devices/lab_pin.sym} 1370 550 0 1 {name=l104 lab=AVDD}
T {cap to bus} 0 700 0 0 0.2 0.2 {}
T {MBUS*: Ron at most 1k from 0.75 to 2.52 V at 3.0 V, so the cap settles on the 5 pF bus in 60 ns} 0 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MBUSABEFN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l109 lab=BUSN}
C {devices/lab_pin.sym} 20 830 0 1 {name=l110 lab=CAP_A_BEF}
C {devices/lab_pin.sym} -20 800 0 0 {name=l111 lab=BUS_A}
C {devices/lab_pin.sym} 20 800 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 800 0 0 {name=MBUSABEFP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 830 0 1 {name=l113 lab=BUSN}
C {devices/lab_pin.sym} 170 770 0 1 {name=l114 lab=CAP_A_BEF}
C {devices/lab_pin.sym} 130 800 0 0 {name=l115 lab=BUS_AB}
C {devices/lab_pin.sym} 170 800 0 1 {name=l116 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MBUSAAFTN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l117 lab=BUSP}
C {devices/lab_pin.sym} 420 830 0 1 {name=l118 lab=CAP_A_AFT}
C {devices/lab_pin.sym} 380 800 0 0 {name=l119 lab=BUS_A}
C {devices/lab_pin.sym} 420 800 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 800 0 0 {name=MBUSAAFTP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 830 0 1 {name=l121 lab=BUSP}
C {devices/lab_pin.sym} 570 770 0 1 {name=l122 lab=CAP_A_AFT}
C {devices/lab_pin.sym} 530 800 0 0 {name=l123 lab=BUS_AB}
C {devices/lab_pin.sym} 570 800 0 1 {name=l124 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MBUSBBEFN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l125 lab=BUSN}
C {devices/lab_pin.sym} 820 830 0 1 {name=l126 lab=CAP_B_BEF}
C {devices/lab_pin.sym} 780 800 0 0 {name=l127 lab=BUS_B}
C {devices/lab_pin.sym} 820 800 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 800 0 0 {name=MBUSBBEFP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 970 830 0 1 {name=l129 lab=BUSN}
C {devices/lab_pin.sym} 970 770 0 1 {name=l130 lab=CAP_B_BEF}
C {devices/lab_pin.sym} 930 800 0 0 {name=l131 lab=BUS_BB}
C {devices/lab_pin.sym} 970 800 0 1 {name=l132 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MBUSBAFTN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l133 lab=BUSP}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l134 lab=CAP_B_AFT}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l135 lab=BUS_B}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 800 0 0 {name=MBUSBAFTP l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 830 0 1 {name=l137 lab=BUSP}
C {devices/lab_pin.sym} 1370 770 0 1 {name=l138 lab=CAP_B_AFT}
C {devices/lab_pin.sym} 1330 800 0 0 {name=l139 lab=BUS_BB}
C {devices/lab_pin.sym} 1370 800 0 1 {name=l140 lab=AVDD}
