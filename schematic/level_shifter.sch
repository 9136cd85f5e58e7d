v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
level_shifter.sch  DVDD to AVDD level shifter with reset state
----------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {M1: pulls X1 low while A is high, 0.4 V overdrive at DVDD 1.08 V, ss, 0 C} 0 -120 0 0 0.2 0.2 {}
T {M2: gate on DVDD and source on A, pulls X2 into the driving gate while A is low} 0 -95 0 0 0.2 0.2 {}
T {M3, M4: narrow long latch loads, overpowered by M1, M2 at slow_cold} 0 -70 0 0 0.2 0.2 {}
T {M5: long weak pull on X1 while DVDD is absent, tens of nA while A is high} 0 -45 0 0 0.2 0.2 {}
T {M6: diode drop in series with M5, keeps that current low at DVDD 1.08 V} 0 -20 0 0 0.2 0.2 {}
T {M7: pulls X2 low once X1 is high, completes the reset state} 0 5 0 0 0.2 0.2 {}
T {M8 to M11: output inverters in a chain from X2, so only X2 carries an output gate} 0 30 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 100 0 0 {name=p1 lab=DVDD}
C {devices/iopin.sym} -300 140 0 0 {name=p2 lab=AVDD}
C {devices/iopin.sym} -300 180 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -300 220 0 0 {name=p4 lab=A}
C {devices/opin.sym} -300 260 0 0 {name=p5 lab=Y}
C {devices/opin.sym} -300 300 0 0 {name=p6 lab=YB}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l1 lab=X1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 330 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 300 0 0 {name=M2 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 1 {name=l5 lab=X2}
C {devices/lab_pin.sym} 440 300 0 0 {name=l6 lab=DVDD}
C {devices/lab_pin.sym} 480 330 0 1 {name=l7 lab=A}
C {devices/lab_pin.sym} 480 300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 300 0 0 {name=M3 l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l9 lab=AVDD}
C {devices/lab_pin.sym} 700 300 0 0 {name=l10 lab=X2}
C {devices/lab_pin.sym} 740 330 0 1 {name=l11 lab=X1}
C {devices/lab_pin.sym} 740 300 0 1 {name=l12 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 300 0 0 {name=M4 l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l13 lab=AVDD}
C {devices/lab_pin.sym} 960 300 0 0 {name=l14 lab=X1}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l15 lab=X2}
C {devices/lab_pin.sym} 1000 300 0 1 {name=l16 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 500 0 0 {name=M5 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 1 {name=l17 lab=R1}
C {devices/lab_pin.sym} 180 500 0 0 {name=l18 lab=DVDD}
C {devices/lab_pin.sym} 220 530 0 1 {name=l19 lab=X1}
C {devices/lab_pin.sym} 220 500 0 1 {name=l20 lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 500 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 1 {name=l21 lab=AVDD}
C {devices/lab_pin.sym} 440 500 0 0 {name=l22 lab=R1}
C {devices/lab_pin.sym} 480 530 0 1 {name=l23 lab=R1}
C {devices/lab_pin.sym} 480 500 0 1 {name=l24 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 500 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 1 {name=l25 lab=X2}
C {devices/lab_pin.sym} 700 500 0 0 {name=l26 lab=X1}
C {devices/lab_pin.sym} 740 530 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 740 500 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=M8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l29 lab=YB}
C {devices/lab_pin.sym} 180 700 0 0 {name=l30 lab=X2}
C {devices/lab_pin.sym} 220 730 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 700 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 700 0 0 {name=M9 l=0.45u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 1 {name=l33 lab=AVDD}
C {devices/lab_pin.sym} 440 700 0 0 {name=l34 lab=X2}
C {devices/lab_pin.sym} 480 730 0 1 {name=l35 lab=YB}
C {devices/lab_pin.sym} 480 700 0 1 {name=l36 lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 700 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 1 {name=l37 lab=Y}
C {devices/lab_pin.sym} 700 700 0 0 {name=l38 lab=YB}
C {devices/lab_pin.sym} 740 730 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 740 700 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 700 0 0 {name=M11 l=0.45u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l41 lab=AVDD}
C {devices/lab_pin.sym} 960 700 0 0 {name=l42 lab=YB}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l43 lab=Y}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l44 lab=AVDD}
T {CW1 to CW3: estimated wire on the latch nodes, 2 fF each} 3000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3000 370 0 1 {name=lw1 lab=X1}
C {devices/lab_pin.sym} 3000 430 0 1 {name=lw2 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3150 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3150 370 0 1 {name=lw3 lab=X2}
C {devices/lab_pin.sym} 3150 430 0 1 {name=lw4 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 400 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3300 370 0 1 {name=lw5 lab=R1}
C {devices/lab_pin.sym} 3300 430 0 1 {name=lw6 lab=VSS}
