v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
precharge_follower.sch  unity-gain bus precharge follower
------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=BUS}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=VPRE}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=IBIAS}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=RST}
C {devices/ipin.sym} -400 -60 0 0 {name=p9 lab=RSTB}
C {devices/ipin.sym} -400 -30 0 0 {name=p10 lab=FBUS}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=FBUSB}
T {bias} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=IBIAS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=AVDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=AVDD}
T {MPB: 10 uA diode, unit of every PMOS source} 0 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=MPC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 30 0 1 {name=l5 lab=VCN}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l6 lab=AVDD}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 lab=IBIAS}
C {devices/lab_pin.sym} 270 0 0 1 {name=l8 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 150 0 0 {name=MNC l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 120 0 1 {name=l9 lab=VCN}
C {devices/lab_pin.sym} 270 180 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 230 150 0 0 {name=l11 lab=VCN}
C {devices/lab_pin.sym} 270 150 0 1 {name=l12 lab=VSS}
T {MNC: weak diode sets VCN for the wide-swing cascode} 250 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=MNV l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l13 lab=VCP}
C {devices/lab_pin.sym} 520 180 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 480 150 0 0 {name=l15 lab=VCN}
C {devices/lab_pin.sym} 520 150 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MPV l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l17 lab=VCP}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l18 lab=AVDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l19 lab=VCP}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 lab=AVDD}
T {MPV: weak diode leaves 0.6 V on the top sources} 500 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 0 0 0 {name=MPW l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 30 0 1 {name=l21 lab=VSW}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l22 lab=AVDD}
C {devices/lab_pin.sym} 730 0 0 0 {name=l23 lab=IBIAS}
C {devices/lab_pin.sym} 770 0 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 150 0 0 {name=MNW1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 120 0 1 {name=l25 lab=VSW}
C {devices/lab_pin.sym} 770 180 0 1 {name=l26 lab=VSWM}
C {devices/lab_pin.sym} 730 150 0 0 {name=l27 lab=VSW}
C {devices/lab_pin.sym} 770 150 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 300 0 0 {name=MNW2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 1 {name=l29 lab=VSWM}
C {devices/lab_pin.sym} 770 330 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 730 300 0 0 {name=l31 lab=VSWM}
C {devices/lab_pin.sym} 770 300 0 1 {name=l32 lab=VSS}
T {MNW*: two diodes put the pair crossover near 1.7 V} 750 350 0 0 0.2 0.2 {}
T {complementary input} 0 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPT l=1u w=12.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l33 lab=TP}
C {devices/lab_pin.sym} 20 570 0 1 {name=l34 lab=AVDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l35 lab=IBIAS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l36 lab=AVDD}
T {MPT: 16 uA tail, 30 V/us into CC} 0 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 750 0 0 {name=MP1 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 780 0 1 {name=l37 lab=ZA}
C {devices/lab_pin.sym} 270 720 0 1 {name=l38 lab=TP}
C {devices/lab_pin.sym} 230 750 0 0 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 270 750 0 1 {name=l40 lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 750 0 0 {name=MP2 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 780 0 1 {name=l41 lab=ZB}
C {devices/lab_pin.sym} 470 720 0 1 {name=l42 lab=TP}
C {devices/lab_pin.sym} 430 750 0 0 {name=l43 lab=IN}
C {devices/lab_pin.sym} 470 750 0 1 {name=l44 lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 750 0 0 {name=MSW l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 780 0 1 {name=l45 lab=NS}
C {devices/lab_pin.sym} 670 720 0 1 {name=l46 lab=TP}
C {devices/lab_pin.sym} 630 750 0 0 {name=l47 lab=VSW}
C {devices/lab_pin.sym} 670 750 0 1 {name=l48 lab=TP}
T {MP1, MP2, MSW: PMOS pair near gm of the NMOS pair, small area for input capacitance} 250 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 950 0 0 {name=MNS l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 920 0 1 {name=l49 lab=NS}
C {devices/lab_pin.sym} 670 980 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 630 950 0 0 {name=l51 lab=NS}
C {devices/lab_pin.sym} 670 950 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 950 0 0 {name=MNT l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 920 0 1 {name=l53 lab=TN}
C {devices/lab_pin.sym} 870 980 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 830 950 0 0 {name=l55 lab=NS}
C {devices/lab_pin.sym} 870 950 0 1 {name=l56 lab=VSS}
T {MNS, MNT: steered tail current to the NMOS pair, 1 to 1 for roughly constant gm} 650 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 750 0 0 {name=MN1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 720 0 1 {name=l57 lab=XA}
C {devices/lab_pin.sym} 1070 780 0 1 {name=l58 lab=TN}
C {devices/lab_pin.sym} 1030 750 0 0 {name=l59 lab=OUT}
C {devices/lab_pin.sym} 1070 750 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 750 0 0 {name=MN2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 720 0 1 {name=l61 lab=XB}
C {devices/lab_pin.sym} 1270 780 0 1 {name=l62 lab=TN}
C {devices/lab_pin.sym} 1230 750 0 0 {name=l63 lab=IN}
C {devices/lab_pin.sym} 1270 750 0 1 {name=l64 lab=VSS}
T {MN1, MN2: NMOS pair, takes over above the crossover} 1050 800 0 0 0.2 0.2 {}
T {folded summing stage} 0 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MP5 l=1u w=12.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l65 lab=XA}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l66 lab=AVDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l67 lab=IBIAS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1200 0 0 {name=MP6 l=1u w=12.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1230 0 1 {name=l69 lab=XB}
C {devices/lab_pin.sym} 270 1170 0 1 {name=l70 lab=AVDD}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l71 lab=IBIAS}
C {devices/lab_pin.sym} 270 1200 0 1 {name=l72 lab=AVDD}
T {MP5, MP6: 16 uA, equal to the NMOS tail for full slew} 0 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1350 0 0 {name=MP7 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l73 lab=YA}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l74 lab=XA}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l75 lab=VCP}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l76 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1350 0 0 {name=MP8 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1380 0 1 {name=l77 lab=Y}
C {devices/lab_pin.sym} 270 1320 0 1 {name=l78 lab=XB}
C {devices/lab_pin.sym} 230 1350 0 0 {name=l79 lab=VCP}
C {devices/lab_pin.sym} 270 1350 0 1 {name=l80 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MN11 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l81 lab=YA}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l82 lab=ZA}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l83 lab=VCN}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1500 0 0 {name=MN12 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1470 0 1 {name=l85 lab=Y}
C {devices/lab_pin.sym} 270 1530 0 1 {name=l86 lab=ZB}
C {devices/lab_pin.sym} 230 1500 0 0 {name=l87 lab=VCN}
C {devices/lab_pin.sym} 270 1500 0 1 {name=l88 lab=VSS}
T {MP7, MP8, MN11, MN12: cascodes for gain and for low systematic offset} 0 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1650 0 0 {name=MN9 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 1 {name=l89 lab=ZA}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l90 lab=VSS}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l91 lab=YA}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 1650 0 0 {name=MN10 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1620 0 1 {name=l93 lab=ZB}
C {devices/lab_pin.sym} 270 1680 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 230 1650 0 0 {name=l95 lab=YA}
C {devices/lab_pin.sym} 270 1650 0 1 {name=l96 lab=VSS}
T {MN9, MN10: mirror carries 8 to 24 uA over the crossover} 0 1700 0 0 0.2 0.2 {}
T {output stage} 600 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1200 0 0 {name=MPO l=1u w=104u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l97 lab=OUT}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l98 lab=AVDD}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l99 lab=IBIAS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l100 lab=AVDD}
T {MPO: 130 uA pull-up sets rising slew into the 5 pF bus} 600 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MNO l=0.5u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l101 lab=OUT}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l103 lab=Y}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l104 lab=VSS}
T {MNO: gm for the second pole at the bus} 600 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1350 0 0 {name=RZ w=1u l=25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1320 0 1 {name=l105 lab=OUT}
C {devices/lab_pin.sym} 900 1380 0 1 {name=l106 lab=CZ}
C {sg13g2_pr/cap_cmim.sym} 1000 1350 0 0 {name=CC model=cap_cmim w=18.2e-6 l=18.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1320 0 1 {name=l107 lab=Y}
C {devices/lab_pin.sym} 1000 1380 0 1 {name=l108 lab=CZ}
T {CC, RZ: 0.5 pF for 15 MHz at slow_cold, 6.5k zero keeps 60 deg with the bus} 900 1400 0 0 0.2 0.2 {}
T {input reset and bus switch} 0 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1900 0 0 {name=MRN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l109 lab=IN}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l110 lab=VPRE}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l111 lab=RST}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 1900 0 0 {name=MRP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 1930 0 1 {name=l113 lab=IN}
C {devices/lab_pin.sym} 270 1870 0 1 {name=l114 lab=VPRE}
C {devices/lab_pin.sym} 230 1900 0 0 {name=l115 lab=RSTB}
C {devices/lab_pin.sym} 270 1900 0 1 {name=l116 lab=AVDD}
T {MRN, MRP: input reset to VPRE, minimum size for little junction on the input. Only MRN conducts at VPRE, and MRP only couples its opposite gate edge into the input} 0 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1900 0 0 {name=MFN l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1870 0 1 {name=l117 lab=OUT}
C {devices/lab_pin.sym} 520 1930 0 1 {name=l118 lab=BUS}
C {devices/lab_pin.sym} 480 1900 0 0 {name=l119 lab=FBUS}
C {devices/lab_pin.sym} 520 1900 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 1900 0 0 {name=MFP l=0.45u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 1930 0 1 {name=l121 lab=OUT}
C {devices/lab_pin.sym} 770 1870 0 1 {name=l122 lab=BUS}
C {devices/lab_pin.sym} 730 1900 0 0 {name=l123 lab=FBUSB}
C {devices/lab_pin.sym} 770 1900 0 1 {name=l124 lab=AVDD}
T {MFN, MFP: Ron under 0.9k, bus RC well inside the precharge phase} 500 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1900 0 0 {name=CWIN model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 1870 0 1 {name=l125 lab=IN}
C {devices/lab_pin.sym} 1000 1930 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1900 0 0 {name=CWBUS model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 1870 0 1 {name=l127 lab=BUS}
C {devices/lab_pin.sym} 1100 1930 0 1 {name=l128 lab=VSS}
T {CWIN, CWBUS: estimated wire loads} 1000 1950 0 0 0.2 0.2 {}
