v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
feedback_bank.sch  binary cap_cmim feedback bank
------------------------------------------------------------} 40 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 20 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 60 50 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 60 80 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 60 110 0 0 {name=p4 lab=SEL3}
C {devices/ipin.sym} 60 140 0 0 {name=p5 lab=SEL2}
C {devices/ipin.sym} 60 170 0 0 {name=p6 lab=SEL1}
C {devices/ipin.sym} 60 200 0 0 {name=p7 lab=SEL0}
C {devices/ipin.sym} 60 230 0 0 {name=p8 lab=SELB3}
C {devices/ipin.sym} 60 260 0 0 {name=p9 lab=SELB2}
C {devices/ipin.sym} 60 290 0 0 {name=p10 lab=SELB1}
C {devices/ipin.sym} 60 320 0 0 {name=p11 lab=SELB0}
C {devices/iopin.sym} 60 350 0 0 {name=p12 lab=AVDD}
C {devices/iopin.sym} 60 380 0 0 {name=p13 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 120 0 0 {name=C1 w=9.365u l=9.365u model=cap_cmim m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 90 0 1 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 400 150 0 1 {name=l2 sig_type=std_logic lab=PLATE0}
T {C1: 133 fF with perimeter, top plate on IN} 340 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 120 0 0 {name=M1 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 90 0 1 {name=l3 sig_type=std_logic lab=PLATE0}
C {devices/lab_pin.sym} 740 120 0 0 {name=l4 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 780 150 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 120 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {M1: T-gates, 1 kohm against 1 pF is a 1 ns pole} 700 30 0 0 0.2 0.2 {}
T {M3: NMOS alone, since an idle plate returns to VREF, where a PMOS would stay off
and only couple AVDD onto the plate} 1420 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 120 0 0 {name=M2 w=10u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l7 sig_type=std_logic lab=PLATE0}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l8 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 1140 90 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1140 120 0 1 {name=l10 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 120 0 0 {name=M3 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 90 0 1 {name=l11 sig_type=std_logic lab=PLATE0}
C {devices/lab_pin.sym} 1460 120 0 0 {name=l12 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 1500 150 0 1 {name=l13 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1500 120 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 440 0 0 {name=C2 w=13.29u l=13.29u model=cap_cmim m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 410 0 1 {name=l19 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 400 470 0 1 {name=l20 sig_type=std_logic lab=PLATE1}
T {C2: 267 fF with perimeter, top plate on IN} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 440 0 0 {name=M5 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 410 0 1 {name=l21 sig_type=std_logic lab=PLATE1}
C {devices/lab_pin.sym} 740 440 0 0 {name=l22 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 780 470 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 440 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 440 0 0 {name=M6 w=10u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l25 sig_type=std_logic lab=PLATE1}
C {devices/lab_pin.sym} 1100 440 0 0 {name=l26 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 1140 410 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1140 440 0 1 {name=l28 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 440 0 0 {name=M7 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 410 0 1 {name=l29 sig_type=std_logic lab=PLATE1}
C {devices/lab_pin.sym} 1460 440 0 0 {name=l30 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 1500 470 0 1 {name=l31 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1500 440 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 760 0 0 {name=C3 w=18.795u l=18.795u model=cap_cmim m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 730 0 1 {name=l37 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 400 790 0 1 {name=l38 sig_type=std_logic lab=PLATE2}
T {C3: 533 fF with perimeter, top plate on IN} 340 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 760 0 0 {name=M9 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 730 0 1 {name=l39 sig_type=std_logic lab=PLATE2}
C {devices/lab_pin.sym} 740 760 0 0 {name=l40 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 780 790 0 1 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 760 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 760 0 0 {name=M10 w=10u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 790 0 1 {name=l43 sig_type=std_logic lab=PLATE2}
C {devices/lab_pin.sym} 1100 760 0 0 {name=l44 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 1140 730 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1140 760 0 1 {name=l46 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 760 0 0 {name=M11 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l47 sig_type=std_logic lab=PLATE2}
C {devices/lab_pin.sym} 1460 760 0 0 {name=l48 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 1500 790 0 1 {name=l49 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1500 760 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1080 0 0 {name=C4 w=26.62u l=26.62u model=cap_cmim m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1050 0 1 {name=l55 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 400 1110 0 1 {name=l56 sig_type=std_logic lab=PLATE3}
T {C4: 1067 fF with perimeter, top plate on IN} 340 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1080 0 0 {name=M13 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 1050 0 1 {name=l57 sig_type=std_logic lab=PLATE3}
C {devices/lab_pin.sym} 740 1080 0 0 {name=l58 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 780 1110 0 1 {name=l59 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 780 1080 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 1080 0 0 {name=M14 w=10u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 1110 0 1 {name=l61 sig_type=std_logic lab=PLATE3}
C {devices/lab_pin.sym} 1100 1080 0 0 {name=l62 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 1140 1050 0 1 {name=l63 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1140 1080 0 1 {name=l64 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1080 0 0 {name=M15 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 1050 0 1 {name=l65 sig_type=std_logic lab=PLATE3}
C {devices/lab_pin.sym} 1460 1080 0 0 {name=l66 sig_type=std_logic lab=SELB3}
C {devices/lab_pin.sym} 1500 1110 0 1 {name=l67 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1500 1080 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 1400 0 0 {name=C5 C=3f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l73 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {C5: estimated wire load on the summing node} 340 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 760 1400 0 0 {name=C6 C=3f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 760 1370 0 1 {name=l75 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 760 1430 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {C6: estimated wire load on the output} 700 1310 0 0 0.2 0.2 {}
