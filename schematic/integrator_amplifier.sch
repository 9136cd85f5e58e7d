v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
integrator_amplifier.sch  folded-cascode integrator amplifier
------------------------------------------------------------} 40 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 20 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} 60 50 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 60 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 60 110 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 60 140 0 0 {name=p5 lab=OUT}
C {devices/iopin.sym} 60 170 0 0 {name=p6 lab=IB_INT}
C {devices/iopin.sym} 60 200 0 0 {name=p7 lab=IB_CAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=M1 w=1400u l=0.5u ng=56 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 1 {name=l1 sig_type=std_logic lab=CASCP}
C {devices/lab_pin.sym} 380 120 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 420 90 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 120 0 1 {name=l4 sig_type=std_logic lab=TAIL}
T {M1: 700 um2 pair for 1/f, gm for 3.5 nV} 340 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 120 0 0 {name=M2 w=1400u l=0.5u ng=56 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 150 0 1 {name=l5 sig_type=std_logic lab=CASCN}
C {devices/lab_pin.sym} 740 120 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 780 90 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 120 0 1 {name=l8 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 120 0 0 {name=M18 w=200u l=0.5u ng=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l9 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 90 0 1 {name=l11 sig_type=std_logic lab=CASCP}
C {devices/lab_pin.sym} 1140 120 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {M18: pair cascodes, gate on VSS, lift the fold node resistance} 1060 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 120 0 0 {name=M19 w=200u l=0.5u ng=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 150 0 1 {name=l13 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 90 0 1 {name=l15 sig_type=std_logic lab=CASCN}
C {devices/lab_pin.sym} 1500 120 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 120 0 0 {name=M3 w=120u l=2u ng=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 150 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l18 sig_type=std_logic lab=IB_INT}
C {devices/lab_pin.sym} 1860 90 0 1 {name=l19 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1860 120 0 1 {name=l20 sig_type=std_logic lab=AVDD}
T {M3: 300 uA tail, 30 x IB_INT} 1780 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 120 0 0 {name=M4 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 150 0 1 {name=l21 sig_type=std_logic lab=IB_INT}
C {devices/lab_pin.sym} 2180 120 0 0 {name=l22 sig_type=std_logic lab=IB_INT}
C {devices/lab_pin.sym} 2220 90 0 1 {name=l23 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2220 120 0 1 {name=l24 sig_type=std_logic lab=AVDD}
T {M4: IB_INT diode, one unit} 2140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 440 0 0 {name=M5 w=540u l=6u ng=54 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 1 {name=l25 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 380 440 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 470 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 440 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M5: 180 uA sinks, 18 units, low Vdsat, long for ro and 1/f} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 440 0 0 {name=M6 w=540u l=6u ng=54 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 410 0 1 {name=l29 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 740 440 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 780 470 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 440 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 440 0 0 {name=M7 w=360u l=2u ng=36 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 410 0 1 {name=l33 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l34 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l35 sig_type=std_logic lab=FOLDP}
C {devices/lab_pin.sym} 1140 440 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M7: NMOS cascodes at 30 uA, wide for low Vdsat at 85 C} 1060 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 440 0 0 {name=M8 w=360u l=2u ng=36 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 410 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1460 440 0 0 {name=l38 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l39 sig_type=std_logic lab=FOLDN}
C {devices/lab_pin.sym} 1500 440 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 440 0 0 {name=M9 w=80u l=1u ng=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 470 0 1 {name=l41 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l42 sig_type=std_logic lab=IB_CAS}
C {devices/lab_pin.sym} 1860 410 0 1 {name=l43 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 1860 440 0 1 {name=l44 sig_type=std_logic lab=AVDD}
T {M9: PMOS cascodes, low Vdsat for 2.52 V swing} 1780 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 440 0 0 {name=M10 w=80u l=1u ng=8 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 470 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2180 440 0 0 {name=l46 sig_type=std_logic lab=IB_CAS}
C {devices/lab_pin.sym} 2220 410 0 1 {name=l47 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 2220 440 0 1 {name=l48 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 760 0 0 {name=M11 w=120u l=2u ng=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 790 0 1 {name=l49 sig_type=std_logic lab=TOPP}
C {devices/lab_pin.sym} 380 760 0 0 {name=l50 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 420 730 0 1 {name=l51 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 420 760 0 1 {name=l52 sig_type=std_logic lab=AVDD}
T {M11: top mirror, wide for low Vdsat} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 760 0 0 {name=M12 w=120u l=2u ng=12 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 790 0 1 {name=l53 sig_type=std_logic lab=TOPN}
C {devices/lab_pin.sym} 740 760 0 0 {name=l54 sig_type=std_logic lab=MIRROR}
C {devices/lab_pin.sym} 780 730 0 1 {name=l55 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 780 760 0 1 {name=l56 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 760 0 0 {name=M13 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 790 0 1 {name=l57 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1100 760 0 0 {name=l58 sig_type=std_logic lab=IB_INT}
C {devices/lab_pin.sym} 1140 730 0 1 {name=l59 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1140 760 0 1 {name=l60 sig_type=std_logic lab=AVDD}
T {M13: one unit into the VBN diode} 1060 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 760 0 0 {name=M14 w=30u l=6u ng=3 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l61 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1460 760 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1500 790 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1500 760 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {M14: VBN diode, one sink unit} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 760 0 0 {name=M15 w=6.6u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 790 0 1 {name=l65 sig_type=std_logic lab=IB_CAS}
C {devices/lab_pin.sym} 1820 760 0 0 {name=l66 sig_type=std_logic lab=IB_CAS}
C {devices/lab_pin.sym} 1860 730 0 1 {name=l67 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 1860 760 0 1 {name=l68 sig_type=std_logic lab=AVDD}
T {M15: IB_CAS diode, sets 0.25 V on the top mirror} 1780 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 760 0 0 {name=M16 w=6.6u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 790 0 1 {name=l69 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 2180 760 0 0 {name=l70 sig_type=std_logic lab=IB_CAS}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l71 sig_type=std_logic lab=AVDD}
C {devices/lab_pin.sym} 2220 760 0 1 {name=l72 sig_type=std_logic lab=AVDD}
T {M16: copy of IB_CAS into the VBNC replica} 2140 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1080 0 0 {name=M17 w=120u l=2u ng=12 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1050 0 1 {name=l73 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 380 1080 0 0 {name=l74 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 420 1110 0 1 {name=l75 sig_type=std_logic lab=FOLDREF}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {M17: VBNC replica of the NMOS cascodes, a third of one at 10 uA} 340 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 1080 0 0 {name=R1 w=1u l=160u body=VSS model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1480 1050 0 1 {name=l81 sig_type=std_logic lab=FOLDREF}
C {devices/lab_pin.sym} 1480 1110 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {R1: fold nodes at twice the sinks' Vdsat, 0.37 to 0.51 V} 1420 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 1080 0 0 {name=C1 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 760 1050 0 1 {name=l77 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 760 1110 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {C1: estimated wire load on the summing node} 700 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1080 0 0 {name=C2 C=5f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 1120 1050 0 1 {name=l79 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1120 1110 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {C2: estimated wire load on the output} 1060 990 0 0 0.2 0.2 {}
