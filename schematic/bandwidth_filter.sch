v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bandwidth_filter.sch  switchable rppd RC filter with reset bypass
----------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {R2 to R8: 25k rppd units, R1 and R9 12.5k halves, w 1u for matching} 0 -120 0 0 0.2 0.2 {}
T {R1 and R9 fixed, R2 bypassed by BYP0, R3 and R4 by BYP1, R5 to R8 by BYP2} 0 -95 0 0 0.2 0.2 {}
T {C1: 2 pF between the fixed halves, a second pole against the VSS ripple residue at 10 MHz} 0 -20 0 0 0.2 0.2 {}
T {M1 to M6: bypass T-gates, 115 to 370 ohm each over 0.8 to 2.5 V, most near 2 V at slow_cold} 0 -70 0 0 0.2 0.2 {}
T {M7, M8: reset bypass, 180 to 410 ohm so the integrator drives the caps} 0 -45 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 140 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -300 180 0 0 {name=p3 lab=BYP2}
C {devices/ipin.sym} -300 220 0 0 {name=p4 lab=BYP1}
C {devices/ipin.sym} -300 260 0 0 {name=p5 lab=BYP0}
C {devices/ipin.sym} -300 300 0 0 {name=p6 lab=BYPB2}
C {devices/ipin.sym} -300 340 0 0 {name=p7 lab=BYPB1}
C {devices/ipin.sym} -300 380 0 0 {name=p8 lab=BYPB0}
C {devices/ipin.sym} -300 420 0 0 {name=p9 lab=RST}
C {devices/ipin.sym} -300 460 0 0 {name=p10 lab=RSTB}
C {devices/iopin.sym} -300 500 0 0 {name=p11 lab=AVDD}
C {devices/iopin.sym} -300 540 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R1 w=1u l=23.95u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l1 lab=IN}
C {devices/lab_pin.sym} 200 230 0 1 {name=l2 lab=N0}
C {sg13g2_pr/rppd.sym} 200 700 0 0 {name=R9 w=1u l=23.95u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 200 670 0 1 {name=l90 lab=N0}
C {devices/lab_pin.sym} 200 730 0 1 {name=l91 lab=N1}
C {sg13g2_pr/cap_cmim.sym} 460 700 0 0 {name=C1 w=36.5u l=36.5u model=cap_cmim m=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 670 0 1 {name=l92 lab=N0}
C {devices/lab_pin.sym} 460 730 0 1 {name=l93 lab=VSS}
C {sg13g2_pr/rppd.sym} 460 200 0 0 {name=R2 w=1u l=47.9u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 460 170 0 1 {name=l3 lab=N1}
C {devices/lab_pin.sym} 460 230 0 1 {name=l4 lab=N2}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R3 w=1u l=47.9u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l5 lab=N2}
C {devices/lab_pin.sym} 720 230 0 1 {name=l6 lab=S1}
C {sg13g2_pr/rppd.sym} 980 200 0 0 {name=R4 w=1u l=47.9u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 980 170 0 1 {name=l7 lab=S1}
C {devices/lab_pin.sym} 980 230 0 1 {name=l8 lab=N3}
C {sg13g2_pr/rppd.sym} 1240 200 0 0 {name=R5 w=1u l=47.9u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l9 lab=N3}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l10 lab=S2}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=R6 w=1u l=47.9u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l11 lab=S2}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l12 lab=S3}
C {sg13g2_pr/rppd.sym} 1760 200 0 0 {name=R7 w=1u l=47.9u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 1760 170 0 1 {name=l13 lab=S3}
C {devices/lab_pin.sym} 1760 230 0 1 {name=l14 lab=S4}
C {sg13g2_pr/rppd.sym} 2020 200 0 0 {name=R8 w=1u l=47.9u model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l15 lab=S4}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l16 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M1 l=0.45u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l17 lab=N1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l18 lab=BYP0}
C {devices/lab_pin.sym} 220 430 0 1 {name=l19 lab=N2}
C {devices/lab_pin.sym} 220 400 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 400 0 0 {name=M2 l=0.45u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 430 0 1 {name=l21 lab=N1}
C {devices/lab_pin.sym} 440 400 0 0 {name=l22 lab=BYPB0}
C {devices/lab_pin.sym} 480 370 0 1 {name=l23 lab=N2}
C {devices/lab_pin.sym} 480 400 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 400 0 0 {name=M3 l=0.45u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l25 lab=N2}
C {devices/lab_pin.sym} 700 400 0 0 {name=l26 lab=BYP1}
C {devices/lab_pin.sym} 740 430 0 1 {name=l27 lab=N3}
C {devices/lab_pin.sym} 740 400 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 400 0 0 {name=M4 l=0.45u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l29 lab=N2}
C {devices/lab_pin.sym} 960 400 0 0 {name=l30 lab=BYPB1}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l31 lab=N3}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l32 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 400 0 0 {name=M5 l=0.45u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l33 lab=N3}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l34 lab=BYP2}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l35 lab=OUT}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=M6 l=0.45u w=32u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l37 lab=N3}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l38 lab=BYPB2}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l39 lab=OUT}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l40 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 400 0 0 {name=M7 l=0.45u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 0 1 {name=l41 lab=IN}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l42 lab=RST}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 400 0 0 {name=M8 l=0.45u w=20u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 430 0 1 {name=l45 lab=IN}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l46 lab=RSTB}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 2040 400 0 1 {name=l48 lab=AVDD}
